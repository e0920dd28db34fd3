library (extra) {
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell (inv) {
    pin (A) {
      direction : input;
    }
  }
  }
  cell (buf) {
    pin (A) {
      direction : input;
    }
  }
}
