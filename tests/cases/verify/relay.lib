/* A cell whose .op fails while A is high. The !A value is the states bench's own reference from ngspice 45 without models at 1.2 V. */
library (relay) {
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (relay) {
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "A";
      value : 1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A";
      value : 1.44;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
