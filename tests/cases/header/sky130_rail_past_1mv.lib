/* VPWR in voltage_map 1.1 mV below the other sources */
library (sky130_fd_sc_hd__tt_025C_1v80) {
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.8;
  nom_temperature : 25;
  voltage_map (VPWR, 1.7989);
  voltage_map (VGND, 0);
  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : tt_025C_1v80;
}
