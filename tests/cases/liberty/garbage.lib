library (garbage) {
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell (inv) {
    area : 1.25;
    @@@ ;
  }
}
