// udlex library

/// Prints a progress line on stdout. A stdout that its reader closed is no reason to stop
/// a characterisation, so a failed write is dropped instead of panicking.
#[macro_export]
macro_rules! progress {
    ($($argument:tt)*) => {{
        use std::io::Write as _;
        let _ = writeln!(std::io::stdout(), $($argument)*);
    }};
}


pub mod cell;
pub mod function;
pub mod char;
pub mod kit;
pub mod liberty;
pub mod pending;
pub mod sim;
pub mod study;
pub mod table;
pub mod verify;
