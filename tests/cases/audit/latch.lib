/* A latch with clear, written the way sg13g2 writes dllr_1: eight groups over D, Q and Q_N with the latch open, four of them with Q equal to Q_N. Two states have no group. Values are hand-written. */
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
  cell (ac_dllr_1) {
    area : 20;
    cell_leakage_power : 53.2143;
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
      value : 44;
      when : "!RESET_B*!Q*Q_N*!D*!GATE_N";
      related_pg_pin : VPWR;
    }
    leakage_power () {
      value : 48;
      when : "!RESET_B*!Q*Q_N*!D*GATE_N";
      related_pg_pin : VPWR;
    }
    leakage_power () {
      value : 53;
      when : "!RESET_B*!Q*Q_N*D*!GATE_N";
      related_pg_pin : VPWR;
    }
    leakage_power () {
      value : 55;
      when : "!RESET_B*!Q*Q_N*D*GATE_N";
      related_pg_pin : VPWR;
    }
    leakage_power () {
      value : 47;
      when : "RESET_B*!GATE_N*!D*!Q*!Q_N";
      related_pg_pin : VPWR;
    }
    leakage_power () {
      value : 47;
      when : "RESET_B*!GATE_N*!D*!Q*Q_N";
      related_pg_pin : VPWR;
    }
    leakage_power () {
      value : 47;
      when : "RESET_B*!GATE_N*!D*Q*!Q_N";
      related_pg_pin : VPWR;
    }
    leakage_power () {
      value : 47;
      when : "RESET_B*!GATE_N*!D*Q*Q_N";
      related_pg_pin : VPWR;
    }
    leakage_power () {
      value : 61;
      when : "RESET_B*!GATE_N*D*!Q*!Q_N";
      related_pg_pin : VPWR;
    }
    leakage_power () {
      value : 61;
      when : "RESET_B*!GATE_N*D*!Q*Q_N";
      related_pg_pin : VPWR;
    }
    leakage_power () {
      value : 61;
      when : "RESET_B*!GATE_N*D*Q*!Q_N";
      related_pg_pin : VPWR;
    }
    leakage_power () {
      value : 61;
      when : "RESET_B*!GATE_N*D*Q*Q_N";
      related_pg_pin : VPWR;
    }
    leakage_power () {
      value : 63;
      when : "D*GATE_N*RESET_B*Q*!Q_N";
      related_pg_pin : VPWR;
    }
    leakage_power () {
      value : 50;
      when : "!D*GATE_N*RESET_B*!Q*Q_N";
      related_pg_pin : VPWR;
    }
    latch (IQ,IQN) {
      clear : "!RESET_B";
      data_in : "D";
      enable : "!GATE_N";
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
    pin (GATE_N) {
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
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
  }
}
