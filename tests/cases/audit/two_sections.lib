/* clean.lib with no pg_pin in any cell, nand2_1 missing `!A&B` and `A&B` (its cell_leakage_power the mean of the two states left), and inv_1's cell_leakage_power 16.6 against a mean of 16.5. */
library (cases_tt_025C_1v80) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : tt_025C_1v80;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  cell (ac_inv_1) {
    area : 3.75;
    cell_leakage_power : 16.6;
    leakage_power () {
      when : "!A";
      value : 11;
    }
    leakage_power () {
      when : "A";
      value : 22;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (ac_nand2_1) {
    area : 3.75;
    cell_leakage_power : 7.15;
    leakage_power () {
      when : "!A&!B";
      value : 5.5;
    }
    leakage_power () {
      when : "A&!B";
      value : 8.8;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
  cell (ac_nor2_1) {
    area : 3.75;
    cell_leakage_power : 8.5625;
    leakage_power () {
      when : "!A&!B&Y";
      value : 6.6;
    }
    leakage_power () {
      when : "A&!B&!Y+!A&B&!Y";
      value : 7.5;
    }
    leakage_power () {
      when : "A&B&!Y";
      value : 12.65;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A+B)";
    }
  }
}
