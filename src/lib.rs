pub mod audit;
pub mod characterise;
pub mod kit;
pub mod liberty;
pub mod pending;
pub mod spice;
pub mod study;
pub mod verify;
