/* Truncated library for the reader tests */
library ("demo_garbled") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  cell ("demo_inv") {
    area : 2.5;
    pin ("A") {
      direction : "input";
    }
