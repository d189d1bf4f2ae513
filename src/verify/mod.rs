//! `hoy verify`: predictions beside ngspice on the schematic netlists.

pub mod bench;
