library ("garbled") {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell ("ulv_sdff_1") {
    area : 2.268
    pin ("CLK") {
      direction : input;
      capacitance : ;
    }
