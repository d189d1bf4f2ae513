//! Prediction benches run on the schematic netlists.
