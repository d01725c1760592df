/* Made-up library for etwave garbled-input tests: made-up names and numbers. */
library (etw_small_lib) {
  time_unit : "1ns";
  cell (etw_buf) {
    area : 7.25;
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (scalar) {
          values ("0.05");
        }
      }
    }
  }
}
