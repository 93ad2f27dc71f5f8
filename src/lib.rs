// jostle: NBTI-aware characterisation of sky130 cells

pub mod calc;
pub mod char;
pub mod domino;
pub mod histogram;
pub mod judged;
pub mod kit;
pub mod liberty;
pub mod model;
pub mod nbti;
pub mod output;
pub mod spice;
