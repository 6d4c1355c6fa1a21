/* Small ccsnoise library with garbled dc_current tables; every value is made up. */
library (kitdc_garbled) {
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, ff);
    lu_table_template ("ccsn_dc") {
        variable_1 : "input_voltage";
        variable_2 : "output_voltage";
    }
    lu_table_template ("ccsn_swapped") {
        variable_1 : "output_voltage";
        variable_2 : "input_voltage";
    }
    cell (bad_number) {
        pin (A) {
            direction : input;
            ccsn_first_stage () {
                is_inverting : "true";
                dc_current ("ccsn_dc") {
                    index_1("0.0, 1.2");
                    index_2("0.0, 1.2");
                    values("0.04, -0.01", \
                           "0.0x2, -0.03");
                }
            }
        }
    }
    cell (short_row) {
        pin (A) {
            direction : input;
            ccsn_first_stage () {
                is_inverting : "true";
                dc_current ("ccsn_dc") {
                    index_1("0.0, 1.2");
                    index_2("0.0, 1.2");
                    values("0.04, -0.01", \
                           "0.02");
                }
            }
        }
    }
    cell (missing_row) {
        pin (A) {
            direction : input;
            ccsn_first_stage () {
                is_inverting : "true";
                dc_current ("ccsn_dc") {
                    index_1("0.0, 0.6, 1.2");
                    index_2("0.0, 1.2");
                    values("0.05, -0.01", \
                           "0.02, -0.03");
                }
            }
        }
    }
    cell (falling_index) {
        pin (A) {
            direction : input;
            ccsn_first_stage () {
                is_inverting : "true";
                dc_current ("ccsn_dc") {
                    index_1("1.2, 0.0");
                    index_2("0.0, 1.2");
                    values("0.04, -0.01", \
                           "0.02, -0.03");
                }
            }
        }
    }
    cell (swapped_template) {
        pin (A) {
            direction : input;
            ccsn_first_stage () {
                is_inverting : "true";
                dc_current ("ccsn_swapped") {
                    index_1("0.0, 1.2");
                    index_2("0.0, 1.2");
                    values("0.04, -0.01", \
                           "0.02, -0.03");
                }
            }
        }
    }
    cell (unknown_template) {
        pin (A) {
            direction : input;
            ccsn_first_stage () {
                is_inverting : "true";
                dc_current ("ccsn_none") {
                    index_1("0.0, 1.2");
                    index_2("0.0, 1.2");
                    values("0.04, -0.01", \
                           "0.02, -0.03");
                }
            }
        }
    }
}
