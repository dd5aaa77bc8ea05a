// Command bodies

/// Prints a line of data on stdout, returning the write error.
macro_rules! say {
    ($($argument:tt)*) => {
        $crate::cli::output::say(format_args!($($argument)*))
    };
}

/// Prints a status line on stderr.
macro_rules! note {
    ($($argument:tt)*) => {
        $crate::cli::output::note(format_args!($($argument)*))
    };
}

pub mod characterise;
pub mod edit;
pub mod output;
pub mod simulate;
pub mod study;
