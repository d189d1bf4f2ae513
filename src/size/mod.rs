//! `hoy size`: the read-out sized from its specification and the char tables.

pub mod circuit;
pub mod search;
pub mod sizer;
pub mod noise;
pub mod plot;
pub mod report;
pub mod spec;
