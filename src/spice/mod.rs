pub mod deck;
pub mod ffi;
pub mod netlist;
pub mod session;
