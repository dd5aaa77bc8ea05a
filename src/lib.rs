// udlex library

pub mod cell;
pub mod char;
pub mod kit;
pub mod liberty;
pub mod pending;
pub mod sim;
pub mod table;
pub mod verify;
