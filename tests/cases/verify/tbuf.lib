/* A three-state buffer whose output floats while EN_B is high. Values are the states bench's own reference from ngspice 45 without models at 1.2 V. */
library (tbuf) {
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (tbuf) {
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A&!EN_B";
      value : 1.44;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&!EN_B";
      value : 1.44e-6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A&EN_B";
      value : 0.72;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&EN_B";
      value : 0.72;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
    }
    pin (EN_B) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "EN_B";
    }
  }
}
