// Simulation sessions

pub mod command;
pub mod constraint;
pub mod points;
pub mod progress;
pub mod records;
pub mod runner;
pub mod session;
pub mod start;
pub mod template;
