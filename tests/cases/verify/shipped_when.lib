/* Shipped-style groups whose when names the output pin and ORs several states. */
library (shipped_when) {
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (nand2) {
    leakage_power () {
      value : 10;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 20;
      when : "A&!B&Y+!A&B&Y";
    }
    leakage_power () {
      value : 30;
      when : "A&B&!Y";
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
  cell (nor2) {
    leakage_power () {
      value : 60;
      when : "A&!Y";
    }
    leakage_power () {
      value : 70;
      when : "A&B";
    }
    leakage_power () {
      value : 80;
      when : "!A&!B&!Y";
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
    }
  }
}
