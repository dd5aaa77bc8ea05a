// udlex library

pub mod liberty;
