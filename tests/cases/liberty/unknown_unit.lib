library (unknown_unit) {
  time_unit : "1ns";
  leakage_power_unit : "1qW";
  capacitive_load_unit (1, pf);
}
