pub mod char;
pub mod design;
pub mod gen;
pub mod layout;
pub mod pdk;
pub mod spice;
