// Process kit lookup

use anyhow::{Context, Result, anyhow, bail};
use std::path::{Path, PathBuf};

pub const KIT_NAME: &str = "ihp-sg13g2";

#[derive(Clone, Debug)]
pub struct Kit {
    pub root: PathBuf,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    pub section: &'static str,
    pub vdd: f64,
    pub temp: f64,
    pub kit_liberty: &'static str,
}

pub const CORNERS: [Corner; 3] = [
    Corner { name: "tt", section: "mos_tt", vdd: 1.20, temp: 25.0, kit_liberty: "sg13g2_stdcell_typ_1p20V_25C" },
    Corner { name: "ss", section: "mos_ss", vdd: 1.08, temp: 125.0, kit_liberty: "sg13g2_stdcell_slow_1p08V_125C" },
    Corner { name: "ff", section: "mos_ff", vdd: 1.32, temp: -40.0, kit_liberty: "sg13g2_stdcell_fast_1p32V_m40C" },
];

pub fn corner(name: &str) -> Result<Corner> {
    CORNERS
        .iter()
        .find(|corner| corner.name == name)
        .cloned()
        .ok_or_else(|| anyhow!("unknown corner '{name}' (known: tt, ss, ff)"))
}

impl Kit {
    /// Finds the named kit under `pdk_root`. Only ihp-sg13g2 is supported.
    pub fn locate(pdk_root: &Path, name: &str) -> Result<Kit> {
        if name != KIT_NAME {
            bail!("kit '{name}' is not supported: udlex characterises {KIT_NAME} only");
        }
        let root = pdk_root.join(name);
        if !root.is_dir() {
            bail!("kit folder {} does not exist (looked for {KIT_NAME} under PDK_ROOT)", root.display());
        }
        let kit = Kit { root };
        for path in [kit.models(), kit.spiceinit(), kit.netlist(), kit.lef()] {
            if !path.is_file() {
                bail!("kit file {} is missing", path.display());
            }
        }
        Ok(kit)
    }

    /// Finds the kit from `$PDK_ROOT`, always under the name ihp-sg13g2.
    pub fn from_env() -> Result<Kit> {
        let pdk_root = std::env::var_os("PDK_ROOT").ok_or_else(|| anyhow!("PDK_ROOT is not set"))?;
        Kit::locate(Path::new(&pdk_root), KIT_NAME)
    }

    pub fn models(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/models/cornerMOSlv.lib")
    }

    pub fn spiceinit(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/.spiceinit")
    }

    pub fn netlist(&self) -> PathBuf {
        self.root.join("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    }

    pub fn lef(&self) -> PathBuf {
        self.root.join("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
    }

    pub fn liberty(&self, corner: &Corner) -> PathBuf {
        self.root.join(format!("libs.ref/sg13g2_stdcell/lib/{}.lib", corner.kit_liberty))
    }

    /// Copies the kit's `.spiceinit` into a run folder, so ngspice loads the OSDI models.
    pub fn copy_spiceinit(&self, folder: &Path) -> Result<()> {
        let target = folder.join(".spiceinit");
        std::fs::copy(self.spiceinit(), &target)
            .with_context(|| format!("copying {} to {}", self.spiceinit().display(), target.display()))?;
        Ok(())
    }

    pub fn cell_area(&self, cell: &str) -> Result<f64> {
        let text = std::fs::read_to_string(self.lef())?;
        lef_area(&text, cell).ok_or_else(|| anyhow!("cell {cell} has no SIZE in {}", self.lef().display()))
    }
}

/// Subcircuit of one cell, with its port list.
#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub text: String,
}

/// Extracts `.subckt NAME ... .ends` from a SPICE file, joining `+` continuation lines.
pub fn extract_subckt(spice: &str, cell: &str) -> Result<Subckt> {
    let mut lines: Vec<String> = Vec::new();
    for raw in spice.lines() {
        if let Some(rest) = raw.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.push(' ');
                last.push_str(rest.trim());
                continue;
            }
        }
        lines.push(raw.trim_end().to_string());
    }

    let mut inside = false;
    let mut body = Vec::new();
    let mut ports = Vec::new();
    for line in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let keyword = words.first().map(|word| word.to_ascii_lowercase());
        if !inside {
            if keyword.as_deref() == Some(".subckt") && words.get(1).copied() == Some(cell) {
                inside = true;
                ports = words[2..].iter().filter(|word| !word.contains('=')).map(|word| word.to_string()).collect();
                body.push(line.clone());
            }
        } else {
            body.push(line.clone());
            if keyword.as_deref() == Some(".ends") {
                let mut text = body.join("\n");
                text.push('\n');
                return Ok(Subckt { name: cell.to_string(), ports, text });
            }
        }
    }
    if inside {
        bail!("subcircuit {cell} has no .ends");
    }
    bail!("subcircuit {cell} is not in the netlist")
}

fn lef_area(text: &str, cell: &str) -> Option<f64> {
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name] => inside = *name == cell,
            ["SIZE", width, "BY", height, ..] if inside => {
                let width: f64 = width.parse().ok()?;
                let height: f64 = height.parse().ok()?;
                return Some(width * height);
            }
            _ => {}
        }
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn refuses_another_kit_by_name() {
        let error = Kit::locate(Path::new("/opt/pdk"), "nokit").unwrap_err().to_string();
        assert!(error.contains("nokit"), "{error}");
        assert!(error.contains("ihp-sg13g2"), "{error}");
    }

    #[test]
    fn refuses_a_missing_kit_folder() {
        let error = Kit::locate(Path::new("/nonexistent/pdk"), KIT_NAME).unwrap_err().to_string();
        assert!(error.contains("/nonexistent/pdk/ihp-sg13g2"), "{error}");
    }

    #[test]
    fn extracts_a_subcircuit_with_continuations() {
        let spice = "* lib\n.subckt other A Y VDD VSS\nM1 Y A VSS VSS n\n.ends\n\
                     .SUBCKT inv A\n+ Y VDD VSS\nXM1 Y A VSS VSS sg13_lv_nmos w=1u\n+ l=0.13u\n.ENDS\n";
        let subckt = extract_subckt(spice, "inv").unwrap();
        assert_eq!(subckt.ports, ["A", "Y", "VDD", "VSS"]);
        assert!(subckt.text.contains("w=1u l=0.13u"));
        assert!(!subckt.text.contains("other"));
        assert!(extract_subckt(spice, "nand").is_err());
        assert!(extract_subckt(".subckt open A\nM1 A A A A n\n", "open").is_err());
    }

    #[test]
    fn reads_the_area_from_lef() {
        let lef = "MACRO a\n  SIZE 1 BY 2 ;\nEND a\nMACRO b\n  SIZE 13.92 BY 3.78 ;\nEND b\n";
        assert!((lef_area(lef, "b").unwrap() - 52.6176).abs() < 1e-9);
        assert!(lef_area(lef, "c").is_none());
    }
}
