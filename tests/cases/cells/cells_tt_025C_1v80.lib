/* Small cells on the sky130 devices, header as sky130_fd_sc_hd ships it */
library (cells_tt_025C_1v80) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, "pf");
  voltage_map ("VGND", 0.0);
  voltage_map ("VLOW", 1.2);
  voltage_map ("VPWR", 1.8);
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  cell ("cc_tie") {
    area : 3.7536;
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("HI") { direction : "output"; function : "1"; }
    pin ("LO") { direction : "output"; function : "0"; }
  }
  cell ("cc_hold") {
    area : 2.5024;
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
  }
  cell ("cc_diode") {
    area : 2.5024;
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("DIODE") { direction : "input"; capacitance : 0.002; }
  }
  cell ("cc_diode_under") {
    area : 2.0;
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("DIODE") { direction : "input"; capacitance : 0.002; }
  }
  cell ("cc_diode_over") {
    area : 2.0;
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("DIODE") { direction : "input"; capacitance : 0.002; }
  }
  cell ("cc_diode_garbled") {
    area : 2.0;
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("DIODE") { direction : "input"; capacitance : 0.002; }
  }
  cell ("cc_inv") {
    area : 3.7536;
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("A") { direction : "input"; capacitance : 0.002; }
    pin ("Y") { direction : "output"; function : "(!A)"; }
  }
  cell ("cc_buf4") {
    area : 12.512;
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("A") { direction : "input"; capacitance : 0.002; }
    pin ("X") { direction : "output"; function : "(A)"; }
  }
  cell ("cc_shift") {
    area : 7.5072;
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VLOW") { pg_type : "primary_power"; voltage_name : "VLOW"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("A") { direction : "input"; capacitance : 0.002; }
    pin ("X") { direction : "output"; function : "(A)"; }
  }
  cell ("cc_loop") {
    area : 3.7536;
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("A") { direction : "input"; capacitance : 0.002; }
    pin ("Y") { direction : "output"; function : "(!A)"; }
  }
  cell ("cc_keep") {
    area : 5.0048;
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("SH") { direction : "inout"; driver_type : "bus_hold"; capacitance : 0.002; }
  }
  cell ("cc_pulldown") {
    area : 2.5024;
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("SH") { direction : "inout"; driver_type : "bus_hold"; capacitance : 0.002; }
  }
  cell ("cc_pad") {
    area : 2.5024;
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("PAD") { direction : "inout"; capacitance : 0.002; }
  }
  cell ("cc_keep_en") {
    area : 6.256;
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("EN") { direction : "input"; capacitance : 0.002; }
    pin ("SH") { direction : "inout"; driver_type : "bus_hold"; capacitance : 0.002; }
  }
}
