//! Specification files.
