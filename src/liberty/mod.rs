// Liberty reading and writing

pub mod header;
pub mod kit;
pub mod verilog;
pub mod writer;
