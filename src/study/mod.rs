// Studies

pub mod tolerance;
