// Simulation sessions

pub mod records;
pub mod runner;
pub mod session;
pub mod template;
