// Bounds on input size shared by the readers, the audit and the states bench

/// Levels of group nesting a Liberty file may reach, the library group counted. Real
/// libraries nest about seven, and the limit keeps the recursive drop and clone of a
/// hostile tree off the end of the stack.
pub const MAX_NESTING: usize = 256;

/// Levels an expression tree may reach, so that the recursive walks stay well inside a
/// test thread's stack.
pub const MAX_DEPTH: usize = 256;

/// Variables of one truth table, 2^24 rows.
pub const MAX_TABLE_VARS: usize = 24;

/// Inputs of a cell that the audit and the states bench enumerate state by state. The
/// bench simulates every state that the audit judges, one `.op` each, so both stop at the
/// same count, and 2^16 states lie far above the six inputs of the largest cell in either kit.
pub const MAX_INPUTS: usize = 16;

/// Largest magnitude the states bench reads as a solved value. ngspice prints 1e38 and the
/// like for a node it could not solve.
pub const LARGEST_VALUE: f64 = 1e30;
