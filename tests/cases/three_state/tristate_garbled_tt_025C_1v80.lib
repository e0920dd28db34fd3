/* sky130_fd_sc_hd three-state buffer, header as the kit ships it, with a three_state cut short */
library ("tristate_garbled_tt_025C_1v80") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, "pf");
  voltage_map ("VGND", 0.0);
  voltage_map ("VNB", 0.0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  cell ("sky130_fd_sc_hd__ebufn_1") {
    area : 10.0096;
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VNB") { pg_type : "pwell"; physical_connection : "device_layer"; voltage_name : "VNB"; }
    pg_pin ("VPB") { pg_type : "nwell"; physical_connection : "device_layer"; voltage_name : "VPB"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("A") { direction : "input"; capacitance : 0.001; }
    pin ("TE_B") { direction : "input"; capacitance : 0.002; }
    pin ("Z") { direction : "output"; function : "(A)"; three_state : "(TE_B &"; capacitance : 0.002; }
  }
}
