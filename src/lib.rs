// udlex library

pub mod cell;
pub mod kit;
pub mod liberty;
pub mod sim;
pub mod table;
pub mod verify {
    pub mod math;
}
