/* The operating voltage is the only voltage: the name carries none and there is no nom_voltage */
library (sg13g2_stdcell_typ_25C) {
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_temperature : 25;
  operating_conditions (typ_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_25C;
}
