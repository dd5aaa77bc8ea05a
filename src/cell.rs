// Cell descriptions

use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cell {
    pub cell: String,
    pub kind: String,
    pub clock: String,
    #[serde(rename = "pin")]
    pub pins: Vec<Pin>,
    pub ff: Option<Flop>,
    #[serde(default)]
    pub idle: BTreeMap<String, u8>,
    pub outputs: BTreeMap<String, Sense>,
    /// The internal node of the kit's netlist that holds the stored value
    pub state_node: Option<String>,
    #[serde(default, rename = "constraint")]
    pub constraints: Vec<Constraint>,
    #[serde(default, rename = "width")]
    pub widths: Vec<WidthPin>,
    pub grid: Option<Grid>,
}

/// Constraint grids in ns, the same slews on both axes of a table.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Grid {
    /// The grid of every constraint table not named in `tables`.
    pub constraint: Option<Vec<f64>>,
    #[serde(default)]
    pub tables: BTreeMap<String, Vec<f64>>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Pin {
    pub name: String,
    pub direction: String,
    #[serde(default)]
    pub clock: bool,
    pub function: Option<String>,
    pub nextstate_type: Option<String>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Flop {
    pub state: [String; 2],
    pub clocked_on: String,
    pub next_state: String,
    pub clear: Option<String>,
    pub preset: Option<String>,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Sense {
    /// The output shows the stored value.
    State,
    /// The output shows its complement.
    Inverse,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Constraint {
    pub pin: String,
    pub related: String,
    pub kinds: Vec<String>,
}

/// Minimum pulse widths of one pin, each level a table over the pin's own slew.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct WidthPin {
    pub pin: String,
    pub levels: Vec<String>,
}

impl Cell {
    pub fn load(path: &Path) -> Result<Cell> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        let cell: Cell = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
        cell.check().with_context(|| format!("in {}", path.display()))?;
        Ok(cell)
    }

    /// Loads `cells/CELL.toml` below the project root.
    pub fn named(root: &Path, name: &str) -> Result<Cell> {
        let cell = Cell::load(&root.join("cells").join(format!("{name}.toml")))?;
        if cell.cell != name {
            bail!("cells/{name}.toml describes {}", cell.cell);
        }
        Ok(cell)
    }

    fn check(&self) -> Result<()> {
        if self.kind != "flop" {
            bail!("cell kind '{}' is not characterised yet", self.kind);
        }
        for name in self.idle.keys().chain(self.outputs.keys()).chain(std::iter::once(&self.clock)) {
            if self.pin(name).is_none() {
                bail!("pin {name} is not among the cell's pins");
            }
        }
        for (name, level) in &self.idle {
            if *level > 1 {
                bail!("idle level of {name} must be 0 or 1");
            }
        }
        if let Some(grid) = &self.grid {
            for name in grid.tables.keys() {
                if !self.table_names().contains(name) {
                    bail!("the grid names {name}, which is not a constraint table of the cell");
                }
            }
            for slews in grid.constraint.iter().chain(grid.tables.values()) {
                let increasing = slews.windows(2).all(|pair| pair[0] < pair[1]);
                if slews.len() < 2 || !increasing || slews.iter().any(|slew| !(*slew > 0.0)) {
                    bail!("a constraint grid must hold two or more positive slews in increasing order");
                }
            }
        }
        for constraint in &self.constraints {
            for name in [&constraint.pin, &constraint.related] {
                if self.pin(name).is_none() {
                    bail!("constraint pin {name} is not among the cell's pins");
                }
            }
            for kind in &constraint.kinds {
                if !matches!(kind.as_str(), "setup_rising" | "hold_rising") {
                    bail!("constraint kind {kind} is not characterised yet");
                }
            }
        }
        for width in &self.widths {
            let clear = self.ff.as_ref().and_then(|flop| flop.clear.as_deref()) == Some(&format!("!{}", width.pin));
            for level in &width.levels {
                let known = match level.as_str() {
                    "high" => width.pin == self.clock,
                    "low" => width.pin == self.clock || clear,
                    _ => false,
                };
                if !known {
                    bail!(
                        "a {level} pulse width on {} is not characterised (the clock takes high and low, an active-low \
                         clear takes low)",
                        width.pin
                    );
                }
            }
        }
        Ok(())
    }

    /// Names of the constraint tables, such as setup_rising:D:rise.
    pub fn table_names(&self) -> Vec<String> {
        let mut names = Vec::new();
        for constraint in &self.constraints {
            for kind in &constraint.kinds {
                for edge in ["rise", "fall"] {
                    names.push(format!("{kind}:{}:{edge}", constraint.pin));
                }
            }
        }
        names
    }

    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|pin| pin.name == name)
    }

    pub fn inputs(&self) -> impl Iterator<Item = &Pin> {
        self.pins.iter().filter(|pin| pin.direction == "input")
    }

    /// The data pin that the clock captures, from `next_state`.
    pub fn data_pin(&self) -> Result<&str> {
        let flop = self.ff.as_ref().context("the cell has no ff group")?;
        match self.pin(&flop.next_state) {
            Some(pin) => Ok(&pin.name),
            None => bail!("next_state '{}' is not a single pin", flop.next_state),
        }
    }

    /// The internal node that holds the stored value, checked before every constraint run.
    pub fn state_node(&self) -> Result<&str> {
        self.state_node.as_deref().with_context(|| format!("cells/{}.toml names no state_node", self.cell))
    }

    /// The output that shows the stored value, used to judge captures.
    pub fn state_output(&self) -> Result<&str> {
        self.outputs
            .iter()
            .find(|(_, sense)| **sense == Sense::State)
            .map(|(name, _)| name.as_str())
            .context("no output shows the stored value")
    }
}

/// The SPICE node name used for a pin in every deck.
pub fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn project() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    #[test]
    fn loads_the_flip_flops() {
        let cell = Cell::named(project(), "sg13g2_dfrbp_1").unwrap();
        assert_eq!(cell.data_pin().unwrap(), "D");
        assert_eq!(cell.state_output().unwrap(), "Q");
        assert_eq!(cell.outputs.len(), 2);
        let cell = Cell::named(project(), "sg13g2_dfrbpq_2").unwrap();
        assert_eq!(cell.outputs.len(), 1);
    }

    #[test]
    fn refuses_a_grid_for_an_unknown_table_or_out_of_order() {
        let text = std::fs::read_to_string(project().join("cells/sg13g2_dfrbp_1.toml")).unwrap();
        let cell: Cell = toml::from_str(&text).unwrap();
        assert!(cell.check().is_ok());
        let renamed = text.replace("\"setup_rising:D:fall\" =", "\"setup_rising:Q:fall\" =");
        let cell: Cell = toml::from_str(&renamed).unwrap();
        assert!(cell.check().unwrap_err().to_string().contains("setup_rising:Q:fall"));
        let unordered = text.replace("constraint = [0.01, 0.055,", "constraint = [0.055, 0.01,");
        let cell: Cell = toml::from_str(&unordered).unwrap();
        assert!(cell.check().is_err());
    }

    #[test]
    fn refuses_an_unknown_pin() {
        let text = std::fs::read_to_string(project().join("cells/sg13g2_dfrbp_1.toml")).unwrap();
        let broken = text.replace("RESET_B = 1", "RESET = 1");
        let cell: Cell = toml::from_str(&broken).unwrap();
        assert!(cell.check().unwrap_err().to_string().contains("RESET"));
    }
}
