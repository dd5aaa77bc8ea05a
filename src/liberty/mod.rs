// Liberty reading and writing

pub mod check;
pub mod convert;
pub mod edit;
pub mod merge;
pub mod parse;
pub mod stream;
pub mod summary;
pub mod tree;
pub mod units;
pub mod write;

pub use check::{parse_checked, read_checked};
pub use parse::{
    ParseError, decode, numbers, parse_bytes, parse_str, parse_with_offsets, read_file,
};
pub use tree::{Group, Item, Value};
pub use units::Header;
pub use write::{write_file, write_string};
