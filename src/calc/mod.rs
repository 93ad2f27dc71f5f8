// Readers for delay calculation

pub mod vcd;
pub mod verilog;
