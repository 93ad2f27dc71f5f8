// Boolean functions and the arcs they give

use anyhow::{bail, Result};
use std::collections::BTreeMap;

use crate::liberty::verilog::Function;

/// One side state of an arc: the other inputs' levels and the output's sense there.
#[derive(Clone, Debug, PartialEq)]
pub struct SideState {
    pub levels: BTreeMap<String, bool>,
    /// true when the output follows the input in this state
    pub positive: bool,
}

impl SideState {
    /// Liberty `when` text, e.g. `B&!C`; "1" for a state with no other input
    pub fn when(&self) -> String {
        if self.levels.is_empty() {
            return "1".into();
        }
        self.levels
            .iter()
            .map(|(pin, high)| if *high { pin.clone() } else { format!("!{pin}") })
            .collect::<Vec<_>>()
            .join("&")
    }
}

/// Every side state in which `output` depends on `input`.
pub fn side_states(function: &Function, inputs: &[String], input: &str) -> Result<Vec<SideState>> {
    if !inputs.iter().any(|name| name == input) {
        bail!("{input} is not an input of the cell");
    }
    let others: Vec<&String> = inputs.iter().filter(|name| *name != input).collect();
    if others.len() > 16 {
        bail!("{} side inputs are too many to enumerate", others.len());
    }
    let mut states = Vec::new();
    for code in 0..(1u32 << others.len()) {
        let mut levels: BTreeMap<String, bool> = others
            .iter()
            .enumerate()
            .map(|(bit, name)| ((*name).clone(), code >> bit & 1 == 1))
            .collect();
        levels.insert(input.to_string(), false);
        let low = function.eval(&levels)?;
        levels.insert(input.to_string(), true);
        let high = function.eval(&levels)?;
        levels.remove(input);
        if low != high {
            states.push(SideState { levels, positive: high });
        }
    }
    Ok(states)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::verilog::parse_function;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn nand3_arcs_have_one_negative_state() {
        let nand3 = parse_function("(!A) | (!B) | (!C)").unwrap();
        let states = side_states(&nand3, &names(&["A", "B", "C"]), "B").unwrap();
        assert_eq!(states.len(), 1);
        assert!(!states[0].positive);
        assert_eq!(states[0].when(), "A&C");
    }

    #[test]
    fn xnor_is_non_unate_and_o21ai_has_three_states() {
        let xnor = parse_function("!(A ^ B)").unwrap();
        let states = side_states(&xnor, &names(&["A", "B"]), "A").unwrap();
        assert_eq!(states.len(), 2);
        assert_ne!(states[0].positive, states[1].positive);
        let o21ai = parse_function("(!A1&!A2) | (!B1)").unwrap();
        let states = side_states(&o21ai, &names(&["A1", "A2", "B1"]), "B1").unwrap();
        assert_eq!(states.len(), 3);
        assert!(states.iter().all(|state| !state.positive));
    }

    #[test]
    fn unknown_input_fails() {
        let inv = parse_function("!A").unwrap();
        assert!(side_states(&inv, &names(&["A"]), "Z").is_err());
        assert!(inv.eval(&BTreeMap::new()).is_err());
    }
}
