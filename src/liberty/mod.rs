// Liberty reading and writing

pub mod convert;
pub mod edit;
pub mod merge;
pub mod parse;
pub mod tree;
pub mod units;
pub mod write;

pub use parse::{ParseError, numbers, parse_str, read_file};
pub use tree::{Group, Item, Value};
pub use units::Header;
pub use write::{write_file, write_string};
