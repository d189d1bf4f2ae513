//! `hoy size`: the read-out sized from its specification and the char tables.

pub mod noise;
pub mod plot;
pub mod spec;
