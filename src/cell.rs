use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use crate::corner::KitName;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellDesc {
    pub cell: String,
    pub kind: String,
    pub clock: String,
    pub data: String,
    pub supplies: BTreeMap<String, Supply>,
    pub outputs: Vec<Output>,
    pub asynchronous: Vec<Asynchronous>,
    pub storage: StorageDesc,
    #[serde(default)]
    pub race: Option<Race>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Supply {
    pub voltage: String,
    pub pg_type: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Output {
    pub pin: String,
    pub function: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Asynchronous {
    pub pin: String,
    pub active: String,
    pub action: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StorageDesc {
    pub variables: [String; 2],
    pub clocked_on: Option<String>,
    pub next_state: Option<String>,
    #[serde(default)]
    pub clear: Option<String>,
    #[serde(default)]
    pub preset: Option<String>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Race {
    pub node: String,
    pub hold_node: String,
}

pub fn load(root: &Path, kit: KitName, cell: &str) -> Result<CellDesc> {
    let path = root.join("cells").join(kit.as_str()).join(format!("{cell}.toml"));
    let text = std::fs::read_to_string(&path)
        .with_context(|| format!("no cell description {} for kit {}", path.display(), kit.as_str()))?;
    let desc: CellDesc = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
    desc.check()?;
    if desc.cell != cell {
        bail!("{} describes {}, not {}", path.display(), desc.cell, cell);
    }
    Ok(desc)
}

impl CellDesc {
    fn check(&self) -> Result<()> {
        if self.kind != "ff" {
            bail!("{}: storage kind {} is not built yet", self.cell, self.kind);
        }
        for a in &self.asynchronous {
            if a.active != "low" {
                bail!("{}: {} active {} is not built yet", self.cell, a.pin, a.active);
            }
            if a.action != "clear" && a.action != "preset" {
                bail!("{}: {} action must be clear or preset", self.cell, a.pin);
            }
        }
        if self.outputs.is_empty() {
            bail!("{}: no outputs", self.cell);
        }
        for s in self.supplies.values() {
            if s.voltage != "vdd" && s.voltage != "0" {
                bail!("{}: supply voltage must be vdd or 0", self.cell);
            }
        }
        Ok(())
    }

    pub fn inputs(&self) -> Vec<String> {
        let mut pins = vec![self.clock.clone(), self.data.clone()];
        pins.extend(self.asynchronous.iter().map(|a| a.pin.clone()));
        pins
    }

    pub fn supply_voltage(&self, name: &str, vdd: f64) -> Option<f64> {
        self.supplies
            .get(name)
            .map(|s| if s.voltage == "vdd" { vdd } else { 0.0 })
    }

    // The output's level when the storage holds the given value.
    pub fn output_level(&self, output: &Output, stored: bool) -> bool {
        if output.function == self.storage.variables[1] {
            !stored
        } else {
            stored
        }
    }

    pub fn primary_output(&self) -> &Output {
        &self.outputs[0]
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    #[test]
    fn both_cells_load() {
        let sky = load(&root(), KitName::Sky130, "sky130_fd_sc_hd__dfrtp_1").unwrap();
        assert_eq!(sky.inputs(), ["CLK", "D", "RESET_B"]);
        let race = sky.race.unwrap();
        assert_eq!(race.node, "a_1283_21#");
        assert_eq!(race.hold_node, "a_1108_47#");
        let ihp = load(&root(), KitName::Sg13g2, "sg13g2_dfrbp_2").unwrap();
        assert!(!ihp.output_level(&ihp.outputs[1], true));
        assert!(ihp.output_level(&ihp.outputs[0], true));
    }

    #[test]
    fn unknown_cell_is_an_error() {
        assert!(load(&root(), KitName::Sky130, "sky130_fd_sc_hd__nocell_1").is_err());
    }

    #[test]
    fn set_flops_load_with_their_pins() {
        let preset = load(&root(), KitName::Sky130, "sky130_fd_sc_hd__dfstp_2").unwrap();
        assert_eq!(preset.inputs(), ["CLK", "D", "SET_B"]);
        assert_eq!(preset.asynchronous[0].action, "preset");
        let both = load(&root(), KitName::Sky130, "sky130_fd_sc_hd__dfbbp_1").unwrap();
        assert_eq!(both.inputs(), ["CLK", "D", "RESET_B", "SET_B"]);
        assert!(both.output_level(&both.outputs[1], false));
    }

    // What both pins asserted leave is simulated, so a description may not state it.
    #[test]
    fn clear_preset_var_in_a_description_is_an_error() {
        let text = std::fs::read_to_string(root().join("cells/sky130/sky130_fd_sc_hd__dfbbp_1.toml")).unwrap();
        let stated = text.replace("preset = \"!SET_B\"", "preset = \"!SET_B\"\nclear_preset_var1 = \"H\"");
        assert_ne!(text, stated);
        assert!(toml::from_str::<CellDesc>(&stated).is_err());
    }

    #[test]
    fn garbled_description_is_an_error() {
        let text = "cell = \"x\"\nkind = \"ff\"\nclock = 3\n";
        assert!(toml::from_str::<CellDesc>(text).is_err());
    }
}
