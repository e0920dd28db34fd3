/* Bus and bundle pins: bits and members take what their pin group leaves out
   from the bus or bundle around them. */
library (bus_bundle) {
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  type (addr3) { base_type : array; data_type : bit; bit_width : 3; bit_from : 2; bit_to : 0; downto : true; }
  cell (ram) {
    bus (ADDR) {
      bus_type : addr3;
      direction : input;
      capacitance : 0.002;
      pin (ADDR[0]) { capacitance : 0.003; }
    }
    bus (DOUT) {
      bus_type : addr3;
      direction : output;
      pin (DOUT[2:0]) { function : "CLK"; }
    }
    pin (CLK) { direction : input; clock : true; }
  }
  cell (bank) {
    ff_bank (IQ, IQN, 2) { clocked_on : "CLK"; next_state : "D"; }
    bundle (D) {
      members (D0, D1);
      direction : input;
      pin (D0) { capacitance : 0.001; }
    }
    bundle (Q) {
      members (Q0, Q1);
      direction : output;
      function : "IQ";
      pin (Q0) { }
      pin (Q1) { function : "IQN"; }
    }
    pin (CLK) { direction : input; clock : true; }
  }
}
