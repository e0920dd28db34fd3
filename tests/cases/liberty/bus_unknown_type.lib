/* A bus whose bus_type names no type group */
library (bus_unknown_type) {
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  cell (ram) {
    bus (ADDR) {
      bus_type : addr9;
      direction : input;
    }
  }
}
