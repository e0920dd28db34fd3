pub mod cover;
pub mod expr;
pub mod model;
pub mod parse;
pub mod sequential;
pub mod view;
pub mod write;
