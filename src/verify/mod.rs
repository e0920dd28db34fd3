// Checks of written Liberty

pub mod leakage;
