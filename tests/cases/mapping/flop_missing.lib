/* Planted input of the mapping gate: ulv_sdff_1 with its pins and no ff group. */
library ("ulv_sdff__tt_025C_1v80") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : 25;
  nom_voltage : 1.8;
  cell ("ulv_sdff_1") {
    area : 2.016;
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.0011;
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0011;
    }
    pin ("SE") {
      direction : input;
      capacitance : 0.0011;
    }
    pin ("SI") {
      direction : input;
      capacitance : 0.0011;
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
    }
  }
}
