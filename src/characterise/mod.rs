pub mod capacitance;
pub mod function;
pub mod job;
pub mod results;
pub mod run;
pub mod states;
pub mod sweep;
pub mod worker;
