/* Small kit library for the timing-table tests with one table row short; every value is made up. */
library (nokit) {
  cell (sky130_fd_sc_hd__nand3_1) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (table) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("1.0, 1.0", "1.0");
        }
        cell_fall (table) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("1.0, 1.0", "1.0, 1.0");
        }
      }
    }
  }
  cell (sky130_fd_sc_hd__clkinv_8) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (table) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("2.0, 2.0", "2.0, 2.0");
        }
      }
    }
  }
}
