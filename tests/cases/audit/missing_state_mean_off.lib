/* clean.lib with the nand2 group of A&B left out. */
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
    cell_leakage_power : 16.5;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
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
    cell_leakage_power : 9.5;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    leakage_power () {
      when : "!A&!B";
      value : 5.5;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 8.8;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 6.6;
      related_pg_pin : VPWR;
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
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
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
