/* stored_clean.lib with a group for !RESET_B&CLK&D&Q, which clear rules out. */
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
  cell (ac_dfrtp_1) {
    area : 25;
    cell_leakage_power : 18.5167;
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
      when : "!RESET_B&!CLK&!D&!Q";
      value : 11;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!RESET_B&CLK&!D&!Q";
      value : 12.1;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!RESET_B&!CLK&D&!Q";
      value : 13.2;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!RESET_B&CLK&D&!Q";
      value : 14.3;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "RESET_B&!CLK&!D&!Q";
      value : 15.4;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "RESET_B&CLK&!D&!Q";
      value : 16.5;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "RESET_B&!CLK&D&!Q";
      value : 17.6;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "RESET_B&CLK&D&!Q";
      value : 18.7;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "RESET_B&!CLK&!D&Q";
      value : 24.2;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "RESET_B&CLK&!D&Q";
      value : 25.3;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "RESET_B&!CLK&D&Q";
      value : 26.4;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "RESET_B&CLK&D&Q";
      value : 27.5;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!RESET_B&CLK&D&Q";
      value : 30;
      related_pg_pin : VPWR;
    }
    ff (IQ, IQ_N) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
  cell (ac_ebufn_2) {
    area : 11;
    cell_leakage_power : 7.15;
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
      when : "!A&!TE_B";
      value : 5.5;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!TE_B&Z";
      value : 6.6;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 7.7;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 8.8;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
    }
  }
}
