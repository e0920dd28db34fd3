/* sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 with the kit's ff group and one group per reachable state. Values are the states bench's own reference from ngspice 45 with sky130.lib.spice tt, .temp 25, 1.8 V and the kit's sky130_fd_sc_hd.spice. */
library (acleak_sky130hd_tt_025C_1v80) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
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
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  cell (sky130_fd_sc_hd__dfrtp_1) {
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
      physical_connection : device_layer;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
      physical_connection : device_layer;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 0.016579;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 0.012389;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 0.018183;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 0.020511;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 0.016612;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 0.012443;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 0.018215;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 0.020565;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 0.018107;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 0.015875;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 0.019554;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 0.023843;
      related_pg_pin : VPWR;
    }
    ff (IQ,IQ_N) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (D) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
}
