/* Small ccsnoise library for the dc_current reader tests; every value is made up. */
library (kitdc_small) {
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, ff);
    lu_table_template ("ccsn_dc") {
        variable_1 : "input_voltage";
        variable_2 : "output_voltage";
    }
    cell (inv) {
        pin (A) {
            direction : input;
            ccsn_first_stage () {
                is_inverting : "true";
                when : "B";
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : "A";
                ccsn_first_stage () {
                    dc_current ("ccsn_dc") {
                        index_1("0.0, 0.6, 1.2");
                        index_2("-0.5, \
                                 1.5");
                        values("0.04, -0.01", \
                               "0.02, -0.03", \
                               "0.001, -0.05");
                    }
                    is_inverting : "true";
                    stage_type : "both";
                }
            }
        }
    }
}
