// Kit paths and corners

use anyhow::{bail, Result};
use std::path::PathBuf;

pub const KIT: &str = "sky130A";
pub const LIBRARY: &str = "sky130_fd_sc_hd";

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    /// section of libs.tech/combined/sky130.lib.spice
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    /// kit Liberty whose header this corner uses
    pub header: String,
    /// pMOS threshold shift of the corner (V)
    pub dvth: f64,
}

/// Corners of the library; tt_dvNN are tt with every pMOS shifted by NN mV.
pub fn corner(name: &str) -> Result<Corner> {
    let tt = |dvth: f64| Corner {
        name: name.to_string(),
        process: "tt".into(),
        vdd: 1.8,
        temp: 25.0,
        header: "sky130_fd_sc_hd__tt_025C_1v80".into(),
        dvth,
    };
    Ok(match name {
        "tt" => tt(0.0),
        "tt_dv20" => tt(0.020),
        "tt_dv50" => tt(0.050),
        "tt_dv80" => tt(0.080),
        "ss_100C_1v60" => Corner {
            name: name.into(),
            process: "ss".into(),
            vdd: 1.6,
            temp: 100.0,
            header: "sky130_fd_sc_hd__ss_100C_1v60".into(),
            dvth: 0.0,
        },
        "ff_n40C_1v95" => Corner {
            name: name.into(),
            process: "ff".into(),
            vdd: 1.95,
            temp: -40.0,
            header: "sky130_fd_sc_hd__ff_n40C_1v95".into(),
            dvth: 0.0,
        },
        _ => bail!("unknown corner {name:?}: this kit has tt, tt_dv20, tt_dv50, tt_dv80, ss_100C_1v60 and ff_n40C_1v95"),
    })
}

/// Corners whose libraries are written and signed off.
pub const LIBRARY_CORNERS: [&str; 4] = ["tt", "tt_dv20", "tt_dv50", "tt_dv80"];

/// Folder that holds the kit, from PDK_ROOT, which must be set.
pub fn pdk_root() -> Result<PathBuf> {
    match std::env::var_os("PDK_ROOT") {
        Some(root) if !root.is_empty() => Ok(PathBuf::from(root)),
        _ => bail!("PDK_ROOT is not set; set it to the folder that holds {KIT}"),
    }
}

/// Check that a kit name is the one on this machine.
pub fn check_kit(name: &str) -> Result<()> {
    if name != KIT {
        bail!("kit {name:?} is not on this machine; jostle works on {KIT}");
    }
    let root = pdk_root()?.join(KIT);
    if !root.is_dir() {
        bail!("kit {KIT} not found at {}", root.display());
    }
    Ok(())
}

fn kit_file(parts: &[&str]) -> Result<PathBuf> {
    check_kit(KIT)?;
    let mut path = pdk_root()?.join(KIT);
    for part in parts {
        path.push(part);
    }
    Ok(path)
}

pub fn combined_models() -> Result<PathBuf> {
    kit_file(&["libs.tech/combined/sky130.lib.spice"])
}

pub fn cell_netlists() -> Result<PathBuf> {
    kit_file(&["libs.ref", LIBRARY, "spice/sky130_fd_sc_hd.spice"])
}

pub fn liberty(header: &str) -> Result<PathBuf> {
    kit_file(&["libs.ref", LIBRARY, "lib", &format!("{header}.lib")])
}

pub fn lef() -> Result<PathBuf> {
    kit_file(&["libs.ref", LIBRARY, "lef/sky130_fd_sc_hd.lef"])
}

/// Devices of the kit that a cell netlist may instantiate: every nfet and pfet
/// subcircuit of the tt model section, and the resistor and diode that kit
/// cells use.
pub const DEVICES: [&str; 26] = [
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__nfet_01v8_esd",
    "sky130_fd_pr__nfet_03v3_nvt",
    "sky130_fd_pr__nfet_05v0_nvt",
    "sky130_fd_pr__nfet_g5v0d10v5",
    "sky130_fd_pr__nfet_g5v0d16v0",
    "sky130_fd_pr__nfet_g5v0d16v0_base",
    "sky130_fd_pr__nfet_20v0",
    "sky130_fd_pr__nfet_20v0_iso",
    "sky130_fd_pr__nfet_20v0_nvt",
    "sky130_fd_pr__nfet_20v0_zvt",
    "sky130_fd_pr__esd_nfet_05v0_nvt",
    "sky130_fd_pr__esd_nfet_g5v0d10v5",
    "sky130_fd_pr__special_nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__pfet_g5v0d10v5",
    "sky130_fd_pr__pfet_g5v0d16v0",
    "sky130_fd_pr__pfet_g5v0d16v0_base",
    "sky130_fd_pr__pfet_20v0",
    "sky130_fd_pr__esd_pfet_g5v0d10v5",
    "sky130_fd_pr__special_pfet_01v8_hvt",
    "sky130_fd_pr__res_generic_po",
    "sky130_fd_pr__diode_pw2nd_05v5",
];

/// The kit device of that name, in the list's spelling (SPICE names ignore case).
pub fn device(model: &str) -> Option<&'static str> {
    DEVICES.iter().copied().find(|name| name.eq_ignore_ascii_case(model))
}

/// Kit cells of the library, in the order they are written.
pub const KIT_CELLS: [&str; 9] = [
    "sky130_fd_sc_hd__nand3_1",
    "sky130_fd_sc_hd__o21ai_2",
    "sky130_fd_sc_hd__mux2i_1",
    "sky130_fd_sc_hd__xnor2_1",
    "sky130_fd_sc_hd__clkinv_8",
    "sky130_fd_sc_hd__ebufn_2",
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__nand2_1",
    "sky130_fd_sc_hd__buf_1",
];

/// The project's own cells, from `cells/NAME.spice`.
pub const OWN_CELLS: [&str; 2] = ["domino_or4", "domino_or8"];

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    #[test]
    fn unknown_corner_and_kit_fail() {
        assert!(corner("nokit").is_err());
        assert!(check_kit("nokit").is_err());
        assert!(check_kit(KIT).is_ok());
        assert_eq!(corner("tt_dv50").unwrap().dvth, 0.05);
        assert_eq!(corner("tt").unwrap().header, "sky130_fd_sc_hd__tt_025C_1v80");
    }

    /// Names defined by `.subckt` or `.model` lines of a SPICE file.
    fn defined(path: &Path) -> Vec<String> {
        let text = std::fs::read_to_string(path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()));
        text.lines()
            .filter_map(|line| {
                let mut words = line.split_whitespace();
                let head = words.next()?.to_ascii_lowercase();
                (head == ".subckt" || head == ".model").then(|| words.next().map(|name| name.to_ascii_lowercase())).flatten()
            })
            .collect()
    }

    #[test]
    fn every_listed_device_is_defined_by_the_kit() {
        let combined = combined_models().unwrap();
        let folder = combined.parent().unwrap();
        let mut names = Vec::new();
        for file in ["continuous/models_fet.spice", "continuous/models_resistors.spice", "continuous/models_diodes.spice"] {
            names.extend(defined(&folder.join(file)));
        }

        // the special transistors come from files that corners/tt.spice includes
        let corner_file = folder.join("corners/tt.spice");
        for line in std::fs::read_to_string(&corner_file).unwrap().lines() {
            if let Some(included) = line.trim().strip_prefix(".include") {
                let included = folder.join("corners").join(included.trim().trim_matches('"'));
                if included.file_name().is_some_and(|name| name.to_string_lossy().starts_with("sky130_fd_pr__special_")) {
                    names.extend(defined(&included));
                }
            }
        }
        for device in DEVICES {
            println!("{device}: {}", names.contains(&device.to_string()));
            assert!(names.contains(&device.to_string()), "{device} is not defined by the kit's tt models");
        }
    }

    #[test]
    fn every_device_of_the_kit_cells_is_listed() {
        let text = std::fs::read_to_string(cell_netlists().unwrap()).unwrap();
        let mut used: Vec<&str> = text.split_whitespace().filter(|word| word.to_ascii_lowercase().starts_with("sky130_fd_pr__")).collect();
        used.sort();
        used.dedup();
        println!("kit cells use {used:?}");
        assert!(used.len() >= 4);
        for model in used {
            assert!(device(model).is_some(), "{model} is used by a kit cell but not listed");
        }
        assert_eq!(device("SKY130_FD_PR__PFET_01V8_HVT"), Some("sky130_fd_pr__pfet_01v8_hvt"));
        assert_eq!(device("sky130_fd_pr__pfet_nokit"), None);
    }
}
