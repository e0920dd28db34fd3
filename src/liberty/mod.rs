pub mod expr;
pub mod parse;
pub mod view;
pub mod write;
