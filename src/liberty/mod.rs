// Liberty reading and writing

pub mod tree;

pub use tree::{Group, Item, Value};
