// Checks of written Liberty against simulations of their own

pub mod leakage;
