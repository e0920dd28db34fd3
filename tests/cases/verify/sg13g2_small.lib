/* sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor2_1 as `acleak characterise --kit sg13g2` writes them at typ_1p20V_25C. */
library (acleak_sg13g2_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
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
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 60.0938;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A";
      value : 40.6588;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 79.5287;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00374914;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 77.3711;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A&!B";
      value : 47.1808;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&!B";
      value : 38.3106;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A&B";
      value : 64.9354;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&B";
      value : 159.057;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00238313;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00286906;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A | !B";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sg13g2_nor2_1) {
    area : 7.2576;
    cell_leakage_power : 79.0307;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A&!B";
      value : 81.3175;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&!B";
      value : 70.3317;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A&B";
      value : 100.712;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&B";
      value : 63.7613;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00277787;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00220194;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A&!B";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
