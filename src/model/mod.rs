//! The continuous inversion-coefficient model fitted to the char tables.
