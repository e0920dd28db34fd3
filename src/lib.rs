pub mod characterise;
pub mod kit;
pub mod liberty;
pub mod spice;
