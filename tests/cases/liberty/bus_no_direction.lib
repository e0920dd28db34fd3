/* A bus bit with no direction of its own or from its bus */
library (bus_no_direction) {
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  type (two) { base_type : array; data_type : bit; bit_width : 2; bit_from : 0; bit_to : 1; }
  cell (ram) {
    bus (ADDR) {
      bus_type : two;
      pin (ADDR[0]) { capacitance : 0.003; }
    }
  }
}
