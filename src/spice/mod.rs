// SPICE netlists, decks and ngspice

pub mod age;
pub mod deck;
pub mod netlist;
pub mod run;
