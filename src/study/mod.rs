// Studies

pub mod grid;
pub mod tolerance;
