/* The operating temperature is the only temperature: the name carries none and there is no nom_temperature */
library (sg13g2_stdcell_typ_1p20V) {
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V;
}
