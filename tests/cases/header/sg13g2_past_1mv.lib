/* Operating voltage 1.1 mV above the name and nom_voltage */
library (sg13g2_stdcell_typ_1p20V_25C) {
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2011;
  }
  default_operating_conditions : typ_1p20V_25C;
}
