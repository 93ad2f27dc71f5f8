// Liberty reading and writing

pub mod header;
pub mod verilog;
pub mod writer;
