/* sg13g2 typical header with the operating voltage written 12 for 1.2 */
library (sg13g2_stdcell_typ_1p20V_25C) {
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 12;
  }
  default_operating_conditions : typ_1p20V_25C;
}
