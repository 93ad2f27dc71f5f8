// Cell views shared by char and the Liberty writer

use serde::{Deserialize, Serialize};

/// One NLDM table in SI units: index_1 input slew (s), index_2 load (F), values in s.
#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct Table {
    pub slew: Vec<f64>,
    pub load: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Clone, Copy, Debug, Serialize, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "snake_case")]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

/// Liberty `timing_type` of an arc.
#[derive(Clone, Copy, Debug, Default, Serialize, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "snake_case")]
pub enum TimingType {
    #[default]
    Combinational,
    /// the edge that turns a three-state output on: cell_rise is Z to 1, cell_fall Z to 0
    ThreeStateEnable,
    /// the edge that turns it off: cell_rise is 0 to Z, cell_fall 1 to Z, and no slew
    ThreeStateDisable,
}

impl TimingType {
    pub fn liberty(self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::ThreeStateEnable => "three_state_enable",
            TimingType::ThreeStateDisable => "three_state_disable",
        }
    }
}

/// A timing arc as written to Liberty.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ArcView {
    pub related_pin: String,
    pub pin: String,
    pub sense: Sense,
    #[serde(default)]
    pub timing_type: TimingType,
    /// Liberty `when`, absent for the table that holds the slowest side state
    pub when: Option<String>,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

#[derive(Clone, Copy, Debug, Serialize, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "snake_case")]
pub enum Direction {
    Input,
    Output,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct PinView {
    pub name: String,
    pub direction: Direction,
    /// Liberty function of an output, in the kit's notation
    pub function: Option<String>,
    /// rise and fall capacitance of an input, or of a three-state output
    /// with its driver off (F)
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    /// largest load of the output's tables (F)
    pub max_capacitance: Option<f64>,
    /// of an input, the largest input slew of its tables; of an output, the
    /// kit cell's own limit on the output slew (s)
    pub max_transition: Option<f64>,
    /// Liberty `three_state` of an output: the condition that turns it off
    #[serde(default)]
    pub three_state: Option<String>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct PgPin {
    pub name: String,
    /// primary_power, primary_ground, nwell or pwell
    pub pg_type: String,
}

/// Everything the Liberty writer needs of one cell at one shift.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CellView {
    pub name: String,
    /// um^2
    pub area: f64,
    /// Liberty `cell_footprint`, the kit cell's own
    #[serde(default)]
    pub footprint: Option<String>,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<PinView>,
    pub arcs: Vec<ArcView>,
    pub dont_use: bool,
}
