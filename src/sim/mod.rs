// Simulation sessions

pub mod clear;
pub mod constraint;
pub mod partial;
pub mod plan;
pub mod points;
pub mod progress;
pub mod pulse_width;
pub mod records;
pub mod resume;
pub mod runner;
pub mod search;
pub mod session;
pub mod start;
pub mod template;
