//! stick: everything between a cell's sources and its geometry before routing.
//! The .sym sticks and the CDL schematic are parsed here, the row template and kit rules are
//! read here, and devices are placed on the template as kit-layer rectangles.
pub mod cdl;
pub mod error;
pub mod geom;
pub mod place;
pub mod sym;
pub mod tech;

pub use error::{Error, Result};
