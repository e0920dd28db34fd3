/* Small library in the shapes both kits use */
library (small) {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "10uW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, "ff");
  nom_voltage : 1.5;
  nom_temperature : 25
  voltage_map ("VDD", 1.5);
  voltage_map (VSS, 0)
  default_operating_conditions : typical;
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 1.5;
  }
  // line comment
  lu_table_template (delay_2x2)
  {
    variable_1 : input_net_transition;
    index_1 ("1, 2");
  }
  cell (and2) {
    area : 4.5;
    cell_leakage_power : 2.5;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    leakage_power () {
      when : "!A&!B";
      value : 1.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A B";
      value : 3.5;
    }
    pin (A, B) {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("1, 2");
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" \
          );
        }
      }
    }
  }
  cell (dff) {
    type (bus2) { base_type : array; data_type : bit; bit_width : 2; bit_from : 0; bit_to : 1; }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    bus (Q) {
      bus_type : bus2;
      pin (Q[0]) { direction : output; function : "IQ"; }
      pin (Q[1]) { direction : output; function : "IQN"; }
    }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    statetable ("CLK D", "M") {
      table : "L - : - : N ,\
               H L : - : L ";
    }
  }
}
