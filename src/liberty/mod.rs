// Liberty reading and writing

pub mod header;
pub mod kit;
pub mod tables;
pub mod verilog;
pub mod writer;
