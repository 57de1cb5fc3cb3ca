use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::arcs::{self, constraint::Kind};
use crate::arcs::pulse;
use crate::cell::{self, CellDesc};
use crate::corner::{self, Corner, KitName};
use crate::deck::{CellDeck, SupplyLevel};
use crate::kit::{self, KitConfig};
use crate::liberty::kit::{read_kit, KitCell, KitHeader};
use crate::liberty::write::LibraryHeader;
use crate::model::Family;
use crate::netlist;
use crate::table::{six_decimals, Axis};

#[derive(Clone)]
pub struct Request {
    pub root: PathBuf,
    pub build: PathBuf,
    pub kit: KitName,
    pub corner: Corner,
    pub cell: String,
    pub netlist: String,
    pub jobs: usize,
    pub run: String,
    // A netlist file to cut the cell from in place of the kit's, such as a damaged copy.
    pub spice: Option<PathBuf>,
    // Constraint kinds to characterise again into an existing model; empty for all.
    pub only: Vec<Kind>,
    // A study, not a library, may be forced past the library's temperature range.
    pub force_range: bool,
    // Arc families to build; every family unless the sample is narrowed.
    pub families: Vec<Family>,
}

// A plain-netlist request for sky130_fd_sc_hd__dfrtp_1 in the tests of every step.
#[cfg(test)]
pub fn test_request(root: &Path, build: &Path, corner: &str) -> Request {
    let kit = KitName::Sky130;
    Request {
        root: root.to_path_buf(),
        build: build.to_path_buf(),
        kit,
        corner: corner::parse(kit, corner).unwrap(),
        cell: "sky130_fd_sc_hd__dfrtp_1".into(),
        netlist: "plain".into(),
        jobs: 1,
        run: "test".into(),
        spice: None,
        only: Vec::new(),
        force_range: false,
        families: Family::ALL.to_vec(),
    }
}

// JOB

pub struct Job {
    pub kit: KitConfig,
    pub corner: Corner,
    pub cell: CellDesc,
    pub kit_cell: KitCell,
    pub kit_header: KitHeader,
    pub netlist: PathBuf,
    pub ports: Vec<String>,
    pub run_dir: PathBuf,
    pub refined: GridFile,
    pub grid_file: PathBuf,
}

pub fn resolve(request: &Request) -> Result<Job> {
    if !request.force_range {
        corner::check_library_range(&request.corner)?;
    }
    let kit = kit::load(&request.root, request.kit)?;
    let cell = cell::load(&request.root, request.kit, &request.cell)?;
    let (netlist, subckt) = match request.netlist.as_str() {
        "plain" => {
            let source = match &request.spice {
                Some(file) => file.clone(),
                None => kit.netlist_path()?,
            };
            netlist::write_plain(&source, &request.cell, &request.build, kit.kit.as_str())?
        }
        "extracted" => match &request.spice {
            Some(file) => netlist::write_copy(file, &request.cell, &request.build, kit.kit.as_str(), "extracted")?,
            None => netlist::extract_layout(&request.root, &kit, &request.cell, &request.build)?,
        },
        other => bail!("netlist kind {other} is neither plain nor extracted"),
    };
    for pin in cell.inputs().iter().chain(cell.outputs.iter().map(|o| &o.pin)).chain(cell.supplies.keys()) {
        if !subckt.ports.contains(pin) {
            bail!("{}: pin {} is not a port of the subcircuit", request.cell, pin);
        }
    }
    if let Some(race) = &cell.race {
        for node in [&race.node, &race.hold_node] {
            if !subckt.text.split_whitespace().any(|w| w == node) {
                bail!("{}: race node {} is not a net of the subcircuit", request.cell, node);
            }
        }
    }
    let (kit_header, mut cells) = read_kit(&kit.reference_liberty()?, &[request.cell.as_str()])?;
    let (_, kit_cell) = cells.pop().ok_or_else(|| anyhow!("{} missing from the kit Liberty", request.cell))?;
    let run_dir = request
        .build
        .join("run")
        .join(format!("{}-{}-{}-{}", kit.kit, request.netlist, request.corner.name, request.cell));
    let grid_file = chosen_grid(&request.root, &request.build, &kit.kit, &request.netlist, &request.cell, &request.corner.name);
    let refined = load_grids(&grid_file)?;
    Ok(Job { kit, corner: request.corner.clone(), cell, kit_cell, kit_header, netlist, ports: subckt.ports, run_dir, refined, grid_file })
}

// CELL DECK OF A JOB

impl Job {
    // The library-level facts every per-cell file of this job shares.
    pub fn library_header(&self, netlist_kind: &str) -> Result<LibraryHeader> {
        let vdd = self.corner.vdd;
        Ok(LibraryHeader {
            name: format!("garace_{}_{}", self.kit.kit, self.corner.name),
            kit: self.kit_header.clone(),
            corner: self.corner.name.clone(),
            process: 1.0,
            voltage: vdd,
            temperature: self.corner.temp,
            voltage_map: self.cell.supplies.keys().map(|n| (n.clone(), self.cell.supply_voltage(n, vdd).unwrap_or(0.0))).collect(),
            records: vec![
                ("push-out limit".into(), format!("{:.0}% above the delay at a wide margin", arcs::PUSH_OUT_LIMIT * 100.0)),
                ("glitch limit".into(), format!("{:.0}% of the swing", arcs::GLITCH_LIMIT * 100.0)),
                ("criterion".into(), "the more conservative of pass-fail (Q within 10% of its rail at the end of the window) and push-out (glitch for removal)".into()),
                ("bisection resolution".into(), format!("{} ps", arcs::RESOLUTION_PS)),
                (
                    "clock history".into(),
                    "recovery and removal are the larger over two states of the clock while the pin is asserted, at rest since the operating point and one full pulse at the table's sharpest clock slew held at its far level for 1 ns and ending before the first measured edge (high on a flop's clock, low on a latch's GATE, which rests high before its closing edge); each cell group says which state set its largest entry".into(),
                ),
                ("pulse floor".into(), "a searched pulse is never narrower than the full ramp of its edges (20% to 80% time / 0.6); where the cell works at the floor the floor is written and the cell group says so".into()),
                (
                    "constraint load".into(),
                    "every output carries the first load of the cell's clock-to-output table while recovery and removal are searched, and each cell group gives that load".into(),
                ),
                (
                    "pulse loads".into(),
                    "a pulse width is the largest over every load of the kit's clock-to-output index, carried by every output, from the constraint load up; each cell group gives those loads".into(),
                ),

                (
                    "transient step".into(),
                    format!("{} ps print step, {} ps largest internal step", self.kit.step_ps, self.kit.largest_step_ps),
                ),
                ("netlist".into(), netlist_kind.into()),
            ],
        })
    }

    pub fn cell_deck(&self, netlist_kind: &str) -> Result<CellDeck> {
        let vdd = self.corner.vdd;
        let supplies = self
            .cell
            .supplies
            .keys()
            .map(|name| SupplyLevel { name: name.clone(), volts: self.cell.supply_voltage(name, vdd).unwrap_or(0.0) })
            .collect();
        Ok(CellDeck {
            cell: self.cell.cell.clone(),
            corner: self.corner.name.clone(),
            netlist_kind: netlist_kind.to_string(),
            models: self.kit.models_path()?,
            section: self.kit.section(&self.corner)?.to_string(),
            netlist: self.netlist.canonicalize()?,
            temperature: self.corner.temp,
            supplies,
            inputs: self.cell.inputs(),
            outputs: self.cell.outputs.iter().map(|o| o.pin.clone()).collect(),
            ports: self.ports.clone(),
            run_dir: self.run_dir.clone(),
        })
    }
}

// The model a characterisation leaves, and its per-cell Liberty.
pub fn paths(build: &Path, kit: &str, netlist: &str, corner: &str, cell: &str) -> (PathBuf, PathBuf) {
    let model = build.join("char").join(kit).join(netlist).join(corner).join(format!("{cell}.json"));
    let lib = build.join("cell").join(kit).join(netlist).join(corner).join(format!("{cell}.lib"));
    (model, lib)
}

// REFINED GRIDS

#[derive(Clone, Debug, serde::Serialize, serde::Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct GridEntry {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub table: String,
    pub index_1: Vec<f64>,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub index_2: Vec<f64>,
}

// A table that a refinement has not finished: the base axes it started from and, once a round
// is finished, that round's index vectors and every point simulated so far with its values in
// ns. Refinement removes the entry when the table is done.
#[derive(Clone, Debug, Default, serde::Serialize, serde::Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ProgressEntry {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub table: String,
    pub base_1: Vec<f64>,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub base_2: Vec<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub round: Option<usize>,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub index_1: Vec<f64>,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub index_2: Vec<f64>,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub points: Vec<Vec<f64>>,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub values: Vec<Vec<f64>>,
}

#[derive(Clone, Debug, Default, serde::Serialize, serde::Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct GridFile {
    #[serde(default)]
    pub grid: Vec<GridEntry>,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub progress: Vec<ProgressEntry>,
}

// Plain and extracted netlists keep their own grids, since their curvature differs.
pub fn grid_path(root: &Path, kit: &str, netlist: &str, cell: &str, corner: &str) -> PathBuf {
    root.join("cells").join(kit).join("grids").join(netlist).join(format!("{cell}.{corner}.toml"))
}

// A user-named corner has no committed grid; its refinement goes under build/.
pub fn build_grid_path(build: &Path, kit: &str, netlist: &str, cell: &str, corner: &str) -> PathBuf {
    build.join("grids").join(kit).join(netlist).join(format!("{cell}.{corner}.toml"))
}

pub fn chosen_grid(root: &Path, build: &Path, kit: &str, netlist: &str, cell: &str, corner: &str) -> PathBuf {
    let committed = grid_path(root, kit, netlist, cell, corner);
    if committed.exists() {
        committed
    } else {
        build_grid_path(build, kit, netlist, cell, corner)
    }
}

pub fn load_grids(path: &Path) -> Result<GridFile> {
    if !path.exists() {
        return Ok(GridFile::default());
    }
    let text = std::fs::read_to_string(path)?;
    toml::from_str(&text).with_context(|| format!("garbled grid file {}", path.display()))
}

impl Job {
    // Every index value is taken as the Liberty prints it, six decimals, so the point simulated
    // is the point written (the kit's sky130 grids hold values such as 0.0230506 ns and
    // 0.00132718 pF).
    pub fn axes(&self, pin: &str, related: &str, timing_type: &str, table: &str) -> Result<Vec<Axis>> {
        let mut axes = self.kit_cell.grid(pin, related, timing_type, table)?.axes.clone();
        let refined = self.refined.grid.iter().find(|e| e.pin == pin && e.related_pin == related && e.timing_type == timing_type && e.table == table);
        if let Some(entry) = refined {
            axes[0].index = entry.index_1.clone();
            if axes.len() == 2 {
                axes[1].index = entry.index_2.clone();
            } else if !entry.index_2.is_empty() {
                bail!("refined grid of {pin} {timing_type} has an index_2 the kit's table lacks");
            }
        }
        for axis in &mut axes {
            for value in &mut axis.index {
                *value = six_decimals(*value).parse()?;
            }
            if axis.index.len() < 2 || axis.index.windows(2).any(|w| w[1] <= w[0]) {
                bail!("grid of {pin} {timing_type} is not strictly increasing at six decimals");
            }
        }
        Ok(axes)
    }
}

// GRIDS OF A JOB
// Grids in seconds and farads for delays; constraint and pulse axes keep the Liberty
// variable names and ns. A committed refined grid replaces the kit's base grid table by table.
pub struct Grids {
    pub clock_delay: (Vec<f64>, Vec<f64>),
    // a latch's D to output while GATE is open
    pub data_delay: Option<(Vec<f64>, Vec<f64>)>,
    pub async_delay: Vec<(Vec<f64>, Vec<f64>)>,
    // per asynchronous pin: recovery then removal axes
    pub constraint_axes: Vec<[Vec<Axis>; 2]>,
    pub pulse_axes: BTreeMap<String, Axis>,
    // in farads
    pub pulse_loads: Vec<f64>,
}

impl Grids {
    // Recovery and removal are searched with every output at the first load of the
    // clock-to-output table.
    pub fn constraint_load(&self) -> Result<f64> {
        self.clock_delay.1.first().copied().ok_or_else(|| anyhow!("delay grid has no loads"))
    }
}

// PULSE LOADS
// A pulse width is searched at every load of the kit's own clock-to-output index, the first of
// which is the constraint load. A refined grid only adds loads between these, so the set spans
// the delay table's whole load axis at every corner.
pub fn pulse_loads(job: &Job) -> Result<Vec<f64>> {
    let cell = &job.cell;
    let axes = &job.kit_cell.grid(&cell.primary_output().pin, &cell.clock, "rising_edge", "cell_rise")?.axes;
    let axis = axes.iter().find(|a| a.variable == "total_output_net_capacitance").ok_or_else(|| anyhow!("clock-to-output grid has no total_output_net_capacitance"))?;
    let mut loads = Vec::new();
    for value in &axis.index {
        loads.push(six_decimals(*value).parse::<f64>()? * 1e-12);
    }
    if loads.is_empty() || loads.windows(2).any(|w| w[1] <= w[0]) {
        bail!("the kit's clock-to-output loads are not strictly increasing");
    }
    Ok(loads)
}

pub fn seconds(values: &[f64]) -> Vec<f64> {
    values.iter().map(|v| v * 1e-9).collect()
}

fn farads(values: &[f64]) -> Vec<f64> {
    values.iter().map(|v| v * 1e-12).collect()
}

pub fn grids(job: &Job) -> Result<Grids> {
    let cell = &job.cell;
    let q = &cell.primary_output().pin;
    let delay_axes = |axes: &[Axis]| -> Result<(Vec<f64>, Vec<f64>)> {
        let slew = axes.iter().find(|a| a.variable == "input_net_transition").ok_or_else(|| anyhow!("delay grid has no input_net_transition"))?;
        let load = axes.iter().find(|a| a.variable == "total_output_net_capacitance").ok_or_else(|| anyhow!("delay grid has no total_output_net_capacitance"))?;
        Ok((seconds(&slew.index), farads(&load.index)))
    };
    let clock_delay = delay_axes(&job.axes(q, &cell.clock, "rising_edge", "cell_rise")?)?;
    let data_delay = if cell.is_latch() { Some(delay_axes(&job.axes(q, &cell.data, "combinational", "cell_rise")?)?) } else { None };
    let mut async_delay = Vec::new();
    let mut constraint_axes = Vec::new();
    for a in &cell.asynchronous {
        let (timing_type, table) = if a.action == "clear" { ("clear", "cell_fall") } else { ("preset", "cell_rise") };
        async_delay.push(delay_axes(&job.axes(q, &a.pin, timing_type, table)?)?);
        let mut pair = Vec::new();
        for kind in [Kind::Recovery, Kind::Removal] {
            let axes = job.axes(&a.pin, &cell.clock, kind.timing_type(cell), "rise_constraint")?;
            for axis in &axes {
                if axis.variable != "constrained_pin_transition" && axis.variable != "related_pin_transition" {
                    bail!("{} grid axis {} is not a pin transition", kind.timing_type(cell), axis.variable);
                }
            }
            pair.push(axes);
        }
        let removal = pair.pop().ok_or_else(|| anyhow!("no removal grid"))?;
        let recovery = pair.pop().ok_or_else(|| anyhow!("no recovery grid"))?;
        constraint_axes.push([recovery, removal]);
    }
    let mut pulse_axes = BTreeMap::new();
    for p in pulse::pulses(cell) {
        let (pin, table) = p.group(cell);
        let axes = job.axes(&pin, &pin, "min_pulse_width", table)?;
        pulse_axes.insert(p.key(), axes[0].clone());
    }
    let pulse_loads = pulse_loads(job)?;
    if clock_delay.1.first() != pulse_loads.first() {
        bail!("the clock-to-output grid starts at another load than the kit's index");
    }
    Ok(Grids { clock_delay, data_delay, async_delay, constraint_axes, pulse_axes, pulse_loads })
}

// CONSTRAINT SLEWS

pub fn kind_index(kind: Kind) -> usize {
    match kind {
        Kind::Recovery => 0,
        Kind::Removal => 1,
    }
}

// (constrained, related) slews in seconds at a point given in ns, by axis variable.
pub fn constraint_slews_at(variables: &[String], point: &[f64]) -> (f64, f64) {
    if variables[0] == "constrained_pin_transition" {
        (point[0] * 1e-9, point[1] * 1e-9)
    } else {
        (point[1] * 1e-9, point[0] * 1e-9)
    }
}

// The sharpest related-pin slew of a constraint grid in seconds, which the clock's history
// pulse takes.
pub fn sharpest_related(axes: &[Axis]) -> Result<f64> {
    let axis = axes.iter().find(|a| a.variable == "related_pin_transition").ok_or_else(|| anyhow!("constraint grid has no related_pin_transition axis"))?;
    let sharpest = axis.index.iter().copied().fold(f64::INFINITY, f64::min);
    if !(sharpest.is_finite() && sharpest > 0.0) {
        bail!("related_pin_transition axis has no positive slew");
    }
    Ok(sharpest * 1e-9)
}

// (constrained, related) slews in seconds at a point of a two-axis constraint grid.
pub fn constraint_slews(axes: &[Axis], first: usize, second: usize) -> (f64, f64) {
    let variables: Vec<String> = axes.iter().map(|a| a.variable.clone()).collect();
    constraint_slews_at(&variables, &[axes[0].index[first], axes[1].index[second]])
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn committed_grid_comes_first() {
        let root = tempfile::tempdir().unwrap();
        let build = root.path().join("build");
        let chosen = chosen_grid(root.path(), &build, "sky130", "extracted", "cell_a", "tt_025C_1v80");
        assert_eq!(chosen, build.join("grids/sky130/extracted/cell_a.tt_025C_1v80.toml"));
        let committed = grid_path(root.path(), "sky130", "extracted", "cell_a", "tt_025C_1v80");
        assert_eq!(committed, root.path().join("cells/sky130/grids/extracted/cell_a.tt_025C_1v80.toml"));
        std::fs::create_dir_all(committed.parent().unwrap()).unwrap();
        std::fs::write(&committed, "grid = []\n").unwrap();
        assert_eq!(chosen_grid(root.path(), &build, "sky130", "extracted", "cell_a", "tt_025C_1v80"), committed);
        // the plain grid of the same cell and corner is another file
        assert!(chosen_grid(root.path(), &build, "sky130", "plain", "cell_a", "tt_025C_1v80").starts_with(&build));
    }

    #[test]
    fn grid_values_are_taken_at_six_decimals() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let build = tempfile::tempdir().unwrap();
        let mut job = resolve(&test_request(&root, build.path(), "ss_100C_1v60")).unwrap();
        // The kit's own index values, as a grid file written before grids were rounded holds them.
        job.refined = GridFile {
            grid: vec![GridEntry {
                pin: "Q".into(),
                related_pin: "CLK".into(),
                timing_type: "rising_edge".into(),
                table: "cell_rise".into(),
                index_1: vec![0.01, 0.0230506, 0.0531329, 1.5],
                index_2: vec![0.0005, 0.00132718, 0.00352281, 0.174876],
            }],
            ..GridFile::default()
        };
        let axes = job.axes("Q", "CLK", "rising_edge", "cell_rise").unwrap();
        assert!(axes[0].index.contains(&0.023051) && !axes[0].index.contains(&0.0230506));
        assert!(axes[1].index.contains(&0.001327) && !axes[1].index.contains(&0.00132718));
        for axis in &axes {
            assert!(axis.index.iter().all(|v| six_decimals(*v).parse::<f64>().unwrap() == *v));
        }
    }

    // A refined load between the kit's own is a delay table point, not a pulse load.
    #[test]
    fn pulse_loads_are_the_kits_clock_to_output_index() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let build = tempfile::tempdir().unwrap();
        let mut job = resolve(&test_request(&root, build.path(), "tt_025C_1v80")).unwrap();
        let kit: Vec<f64> = job.kit_cell.grid("Q", "CLK", "rising_edge", "cell_rise").unwrap().axes[1].index.clone();
        let mut refined = kit.clone();
        refined.insert(1, (kit[0] + kit[1]) / 2.0);
        job.refined = GridFile {
            grid: vec![GridEntry { pin: "Q".into(), related_pin: "CLK".into(), timing_type: "rising_edge".into(), table: "cell_rise".into(), index_1: vec![0.01, 1.5], index_2: refined }],
            ..GridFile::default()
        };
        let loads = pulse_loads(&job).unwrap();
        assert_eq!(loads.len(), kit.len());
        assert!((loads[0] - 0.0005e-12).abs() < 1e-24 && (loads[loads.len() - 1] - 0.174876e-12).abs() < 1e-24);
        let grids = grids(&job).unwrap();
        assert_eq!(grids.pulse_loads, loads);
        assert_eq!(grids.constraint_load().unwrap(), loads[0]);
        assert_eq!(grids.clock_delay.1.len(), kit.len() + 1);
    }

    #[test]
    fn garbled_grid_file_fails() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("g.toml");
        std::fs::write(&path, "[[grid]]\npin = 3\n").unwrap();
        assert!(load_grids(&path).is_err());
    }

    #[test]
    fn sharpest_related_slew_is_read_from_its_own_axis() {
        let axes = vec![
            Axis { variable: "constrained_pin_transition".into(), index: vec![0.005, 0.5] },
            Axis { variable: "related_pin_transition".into(), index: vec![0.02, 1.5] },
        ];
        assert!((sharpest_related(&axes).unwrap() - 0.02e-9).abs() < 1e-24);
        let mut swapped = axes.clone();
        swapped.reverse();
        assert!((sharpest_related(&swapped).unwrap() - 0.02e-9).abs() < 1e-24);
        assert!(sharpest_related(&axes[..1]).is_err());
    }

    #[test]
    fn constraint_slews_follow_the_axis_names() {
        let sky = vec![
            Axis { variable: "related_pin_transition".into(), index: vec![0.01, 0.5] },
            Axis { variable: "constrained_pin_transition".into(), index: vec![0.02, 1.5] },
        ];
        let close = |a: (f64, f64), b: (f64, f64)| (a.0 - b.0).abs() < 1e-18 && (a.1 - b.1).abs() < 1e-18;
        assert!(close(constraint_slews(&sky, 1, 0), (0.02e-9, 0.5e-9)));
        let ihp = vec![
            Axis { variable: "constrained_pin_transition".into(), index: vec![0.01, 0.5] },
            Axis { variable: "related_pin_transition".into(), index: vec![0.02, 1.5] },
        ];
        assert!(close(constraint_slews(&ihp, 1, 0), (0.5e-9, 0.02e-9)));
    }
}
