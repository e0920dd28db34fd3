library (cut) {
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell (inv) {
    leakage_power () {
      value : 0.5;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00
