use serde::{Deserialize, Serialize};

use crate::table::Table;

// CHARACTERISED CELL
// What one characterisation run leaves in build/char/<kit>/<netlist>/<corner>/<cell>.json.
// Times are in ns, capacitances in pF and leakage in the kit's leakage_power_unit, so the
// Liberty writer prints them as they are.

// ARC FAMILIES
// A narrowed characterisation builds only some families, for a CI sample that must fit its
// budget; capacitance and leakage are always built.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Family {
    Recovery,
    Removal,
    Pulse,
    Delay,
    Asynchronous,
}

impl Family {
    // Delay is clock to output; asynchronous is the clear or preset pin to output.
    pub const ALL: [Family; 5] = [Family::Recovery, Family::Removal, Family::Pulse, Family::Delay, Family::Asynchronous];

    pub fn name(self) -> &'static str {
        match self {
            Family::Recovery => "recovery",
            Family::Removal => "removal",
            Family::Pulse => "pulse",
            Family::Delay => "delay",
            Family::Asynchronous => "asynchronous",
        }
    }

    pub fn parse(text: &str) -> anyhow::Result<Family> {
        Family::ALL.into_iter().find(|f| f.name() == text).ok_or_else(|| anyhow::anyhow!("no arc family {text:?}: recovery, removal, pulse, delay or asynchronous"))
    }
}

fn every_family() -> Vec<Family> {
    Family::ALL.to_vec()
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct CellModel {
    pub cell: String,
    pub kit: String,
    pub corner: String,
    pub netlist: String,
    pub run: String,
    pub area: f64,
    pub pg_pins: Vec<PgPin>,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
    pub storage: Storage,
    pub leakage: Vec<Leakage>,
    pub notes: Vec<String>,
    #[serde(default = "every_family")]
    pub families: Vec<Family>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
    pub voltage: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct InputPin {
    pub name: String,
    pub clock: bool,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    pub constraints: Vec<Constraint>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct OutputPin {
    pub name: String,
    pub function: String,
    pub arcs: Vec<DelayArc>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct DelayArc {
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
}

// A constraint group on an input pin: recovery, removal, setup, hold or min_pulse_width.
// A pulse-width group has related_pin equal to its own pin and a one-axis table.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Constraint {
    pub related_pin: String,
    pub timing_type: String,
    pub rise_constraint: Option<Table>,
    pub fall_constraint: Option<Table>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Storage {
    pub group: String,
    pub variables: [String; 2],
    pub clocked_on: Option<String>,
    pub next_state: Option<String>,
    pub enable: Option<String>,
    pub data_in: Option<String>,
    pub clear: Option<String>,
    pub preset: Option<String>,
    pub clear_preset_var1: Option<String>,
    pub clear_preset_var2: Option<String>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Leakage {
    pub when: String,
    pub value: f64,
}
