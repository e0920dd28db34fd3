/* Resistor cells at 1.2 V with V^2/R written as their leakage: bleeder has no output, tiehi and decap have no input. */
library (supply) {
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (bleeder) {
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!SHORT";
      value : 1440;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "SHORT";
      value : 1584;
      related_pg_pin : VDD;
    }
    pin (SHORT) {
      direction : input;
    }
  }
  cell (tiehi) {
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 1438.56;
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      function : "1";
    }
  }
  cell (decap) {
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 720;
      related_pg_pin : VDD;
    }
  }
}
