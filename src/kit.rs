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

pub fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()))
}

/// Check that a kit name is the one on this machine.
pub fn check_kit(name: &str) -> Result<()> {
    if name != KIT {
        bail!("kit {name:?} is not on this machine; jostle works on {KIT}");
    }
    let root = pdk_root().join(KIT);
    if !root.is_dir() {
        bail!("kit {KIT} not found at {}", root.display());
    }
    Ok(())
}

pub fn combined_models() -> PathBuf {
    pdk_root().join(KIT).join("libs.tech/combined/sky130.lib.spice")
}

pub fn cell_netlists() -> PathBuf {
    pdk_root().join(KIT).join("libs.ref").join(LIBRARY).join("spice/sky130_fd_sc_hd.spice")
}

pub fn liberty(header: &str) -> PathBuf {
    pdk_root().join(KIT).join("libs.ref").join(LIBRARY).join("lib").join(format!("{header}.lib"))
}

pub fn lef() -> PathBuf {
    pdk_root().join(KIT).join("libs.ref").join(LIBRARY).join("lef/sky130_fd_sc_hd.lef")
}

/// Kit cells of the library, in the order they are written.
pub const KIT_CELLS: [&str; 5] = [
    "sky130_fd_sc_hd__nand3_1",
    "sky130_fd_sc_hd__clkinv_8",
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__nand2_1",
    "sky130_fd_sc_hd__buf_1",
];

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unknown_corner_and_kit_fail() {
        assert!(corner("nokit").is_err());
        assert!(check_kit("nokit").is_err());
        assert!(check_kit(KIT).is_ok());
        assert_eq!(corner("tt_dv50").unwrap().dvth, 0.05);
        assert_eq!(corner("tt").unwrap().header, "sky130_fd_sc_hd__tt_025C_1v80");
    }
}
