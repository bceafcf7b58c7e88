/* reader tests: the file stops inside a cell, so its braces do not balance */
library (liberty_truncated) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (small_inv) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
