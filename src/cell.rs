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
    pub enable: Option<String>,
    #[serde(default)]
    pub data_in: Option<String>,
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
        let storage = &self.storage;
        match self.kind.as_str() {
            "ff" => {
                if storage.clocked_on.as_deref() != Some(self.clock.as_str()) || storage.next_state.is_none() {
                    bail!("{}: a flop needs clocked_on on {} and a next_state", self.cell, self.clock);
                }
                if storage.enable.is_some() || storage.data_in.is_some() {
                    bail!("{}: a flop has no enable or data_in", self.cell);
                }
            }
            "latch" => {
                if storage.enable.as_deref() != Some(self.clock.as_str()) || storage.data_in.as_deref() != Some(self.data.as_str()) {
                    bail!("{}: a latch needs enable on {} and data_in on {}", self.cell, self.clock, self.data);
                }
                if storage.clocked_on.is_some() || storage.next_state.is_some() {
                    bail!("{}: a latch has no clocked_on or next_state", self.cell);
                }
            }
            other => bail!("{}: storage kind {other} is neither ff nor latch", self.cell),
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

    // A latch is transparent while its enable is high, and its arcs sit on the closing edge.
    pub fn is_latch(&self) -> bool {
        self.kind == "latch"
    }

    // An open latch passes D, so a state with the enable high and the stored value other than
    // D cannot be held.
    pub fn holds(&self, stored: bool, clock: bool, data: bool) -> bool {
        !(self.is_latch() && clock && stored != data)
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
    fn latch_loads_with_its_enable_and_data_in() {
        let latch = load(&root(), KitName::Sky130, "sky130_fd_sc_hd__dlrtp_1").unwrap();
        assert!(latch.is_latch());
        assert_eq!(latch.inputs(), ["GATE", "D", "RESET_B"]);
        assert!(latch.holds(true, true, true) && latch.holds(true, false, false));
        assert!(!latch.holds(true, true, false) && !latch.holds(false, true, true));
        let flop = load(&root(), KitName::Sky130, "sky130_fd_sc_hd__dfrtp_1").unwrap();
        assert!(!flop.is_latch() && flop.holds(true, true, false));
    }

    // A latch described with a flop's storage, or a flop with a latch's, is refused.
    #[test]
    fn storage_that_does_not_fit_the_kind_is_an_error() {
        let latch = std::fs::read_to_string(root().join("cells/sky130/sky130_fd_sc_hd__dlrtp_1.toml")).unwrap();
        let clocked = latch.replace("enable = \"GATE\"\ndata_in = \"D\"", "clocked_on = \"GATE\"\nnext_state = \"D\"");
        assert_ne!(latch, clocked);
        assert!(toml::from_str::<CellDesc>(&clocked).unwrap().check().is_err());
        let wrong_enable = latch.replace("enable = \"GATE\"", "enable = \"D\"");
        assert!(toml::from_str::<CellDesc>(&wrong_enable).unwrap().check().is_err());
        let flop = std::fs::read_to_string(root().join("cells/sky130/sky130_fd_sc_hd__dfrtp_1.toml")).unwrap();
        let as_latch = flop.replace("kind = \"ff\"", "kind = \"latch\"");
        assert!(toml::from_str::<CellDesc>(&as_latch).unwrap().check().is_err());
        let unknown = flop.replace("kind = \"ff\"", "kind = \"sram\"");
        assert!(toml::from_str::<CellDesc>(&unknown).unwrap().check().is_err());
    }

    #[test]
    fn garbled_description_is_an_error() {
        let text = "cell = \"x\"\nkind = \"ff\"\nclock = 3\n";
        assert!(toml::from_str::<CellDesc>(text).is_err());
    }
}
