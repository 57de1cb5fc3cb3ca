pub mod cell;
pub mod kit;
pub mod parse;
pub mod write;
