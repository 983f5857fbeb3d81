//! The one error type of the generator: a message that names the file and line where it can.
use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub struct Error(pub String);

pub type Result<T> = std::result::Result<T, Error>;

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

/// An error at FILE:LINE.
pub fn at(file: &str, line: usize, msg: impl fmt::Display) -> Error {
    Error(format!("{file}:{line}: {msg}"))
}

/// An error about a whole file or the cell.
pub fn err(msg: impl fmt::Display) -> Error {
    Error(msg.to_string())
}
