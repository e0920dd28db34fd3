/* sg13g2_dfrbpq_1 at typ_1p20V_25C with the kit's ff group and one group per reachable state. Values are the states bench's own reference from ngspice 45 with cornerMOSlv.lib mos_tt, .temp 25, 1.2 V and the kit's sg13g2_stdcell.spice. */
library (acleak_sg13g2_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (sg13g2_dfrbpq_1) {
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 413.63;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 412.87;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 412.66;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 411.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 441.23;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 445.57;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 552.25;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 520.88;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 531.03;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 514.72;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 506.58;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 525.23;
      related_pg_pin : VDD;
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
