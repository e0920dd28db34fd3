/* no leakage_power_unit */
library (missing_unit) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
}
