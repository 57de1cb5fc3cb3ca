use std::collections::{BTreeMap, VecDeque};
use std::path::{Path, PathBuf};
use std::sync::{Mutex, atomic::{AtomicBool, Ordering}};

use anyhow::{anyhow, bail, Context, Result};
use serde_json::json;

use crate::arcs::constraint::{self, Kind};
use crate::arcs::delay::{self, Transitions};
use crate::arcs::pulse::{self, Pulse};
use crate::arcs::{self, pulse_reduce, rest, Bench, SideState};
use crate::cell::{self, CellDesc};
use crate::corner::{self, Corner, KitName};
use crate::deck;
use crate::kit::{self, KitConfig};
use crate::liberty::kit::{read_kit, KitCell, KitHeader};
use crate::liberty::write::{fixed, write_library, LibraryHeader};
use crate::model::{CellModel, Constraint, DelayArc, InputPin, Leakage, OutputPin, PgPin, Storage};
use crate::netlist;
use crate::spice::{Session, SessionConfig};
use crate::table::{Axis, Table};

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
            None => extract_layout(&request.root, &kit, &request.cell, &request.build)?,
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

// The cell extracted afresh from the kit's layout by extract/extract.tcl.
pub fn extract_layout(root: &Path, kit: &KitConfig, cell: &str, build: &Path) -> Result<(PathBuf, netlist::Subcircuit)> {
    let (mag_dir, magicrc) = kit.layout_paths()?;
    let extraction = netlist::Extraction {
        script: &root.join("extract").join("extract.tcl"),
        mag_dir: &mag_dir,
        magicrc: &magicrc,
        kit_netlist: &kit.netlist_path()?,
    };
    netlist::write_extracted(&extraction, cell, build, kit.kit.as_str())
}

pub fn write_deck(job: &Job, netlist_kind: &str) -> Result<PathBuf> {
    let vdd = job.corner.vdd;
    let supplies: Vec<_> = job
        .cell
        .supplies
        .keys()
        .map(|name| json!({"name": name, "volts": deck::num(job.cell.supply_voltage(name, vdd).unwrap_or(0.0))}))
        .collect();
    let text = deck::render(
        "cell.sp",
        json!({
            "cell": job.cell.cell,
            "corner": job.corner.name,
            "netlist_kind": netlist_kind,
            "models": job.kit.models_path()?.display().to_string(),
            "section": job.kit.section(&job.corner)?,
            "netlist": job.netlist.canonicalize()?.display().to_string(),
            "temp": job.corner.temp,
            "supplies": supplies,
            "inputs": job.cell.inputs(),
            "outputs": job.cell.outputs.iter().map(|o| o.pin.clone()).collect::<Vec<_>>(),
            "ports": job.ports,
        }),
    )?;
    std::fs::create_dir_all(&job.run_dir)?;
    let path = job.run_dir.join("deck.sp");
    std::fs::write(&path, text)?;
    Ok(path.canonicalize()?)
}

// TASKS

// Each task walks a list of points, so a constraint search starts warm from its neighbour.
// Points are in seconds and farads; `row` says where the results go.
#[derive(Clone, Debug)]
pub enum Task {
    Constraint { kind: Kind, pin: usize, row: usize, slews: Vec<(f64, f64)>, start_ps: f64 },
    Pulse { pulse: Pulse, state: SideState, slews: Vec<f64>, start_ps: f64 },
    ClockDelay { row: usize, slew: f64, loads: Vec<f64> },
    AsyncDelay { pin: usize, state: SideState, row: usize, slew: f64, loads: Vec<f64> },
    Capacitance { pin: String },
    Leakage { asserted: bool, state: SideState },
}

#[derive(Debug)]
pub enum Output {
    Constraint(Vec<f64>),
    Pulse(Vec<(f64, bool)>),
    Delay(Vec<Transitions>),
    Capacitance(f64, f64),
    Leakage(String, f64),
}

// Grids in seconds and farads for delays; constraint and pulse axes keep the Liberty
// variable names and ns. A committed refined grid replaces the kit's base grid table by table.
pub struct Grids {
    clock_delay: (Vec<f64>, Vec<f64>),
    async_delay: Vec<(Vec<f64>, Vec<f64>)>,
    // per asynchronous pin: recovery then removal axes
    pub constraint_axes: Vec<[Vec<Axis>; 2]>,
    pub pulse_axes: BTreeMap<String, Axis>,
}

impl Grids {
    // Constraints and pulse widths are searched with every output at the first load of the
    // clock-to-Q table.
    pub fn constraint_load(&self) -> Result<f64> {
        self.clock_delay.1.first().copied().ok_or_else(|| anyhow!("delay grid has no loads"))
    }
}

fn seconds(values: &[f64]) -> Vec<f64> {
    values.iter().map(|v| v * 1e-9).collect()
}

fn farads(values: &[f64]) -> Vec<f64> {
    values.iter().map(|v| v * 1e-12).collect()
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

#[derive(Clone, Debug, Default, serde::Serialize, serde::Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct GridFile {
    pub grid: Vec<GridEntry>,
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
    pub fn axes(&self, pin: &str, related: &str, timing_type: &str, table: &str) -> Result<Vec<Axis>> {
        let kit = &self.kit_cell.grid(pin, related, timing_type, table)?.axes;
        let Some(entry) = self.refined.grid.iter().find(|e| e.pin == pin && e.related_pin == related && e.timing_type == timing_type && e.table == table) else {
            return Ok(kit.clone());
        };
        let mut axes = kit.clone();
        axes[0].index = entry.index_1.clone();
        if axes.len() == 2 {
            axes[1].index = entry.index_2.clone();
        } else if !entry.index_2.is_empty() {
            bail!("refined grid of {pin} {timing_type} has an index_2 the kit's table lacks");
        }
        for axis in &axes {
            if axis.index.len() < 2 || axis.index.windows(2).any(|w| w[1] <= w[0]) {
                bail!("refined grid of {pin} {timing_type} is not strictly increasing");
            }
        }
        Ok(axes)
    }
}

pub fn pulse_key(pulse: &Pulse) -> String {
    format!("{:?}", pulse)
}

pub fn pulse_group(cell: &CellDesc, pulse: &Pulse) -> (String, &'static str) {
    match pulse {
        Pulse::ClockHigh => (cell.clock.clone(), "rise_constraint"),
        Pulse::ClockLow => (cell.clock.clone(), "fall_constraint"),
        Pulse::ClearLow(pin) => (pin.clone(), "fall_constraint"),
    }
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
    let mut async_delay = Vec::new();
    let mut constraint_axes = Vec::new();
    for a in &cell.asynchronous {
        let (timing_type, table) = if a.action == "clear" { ("clear", "cell_fall") } else { ("preset", "cell_rise") };
        async_delay.push(delay_axes(&job.axes(q, &a.pin, timing_type, table)?)?);
        let mut pair = Vec::new();
        for kind in [Kind::Recovery, Kind::Removal] {
            let axes = job.axes(&a.pin, &cell.clock, kind.timing_type(), "rise_constraint")?;
            for axis in &axes {
                if axis.variable != "constrained_pin_transition" && axis.variable != "related_pin_transition" {
                    bail!("{} grid axis {} is not a pin transition", kind.timing_type(), axis.variable);
                }
            }
            pair.push(axes);
        }
        let removal = pair.pop().ok_or_else(|| anyhow!("no removal grid"))?;
        let recovery = pair.pop().ok_or_else(|| anyhow!("no recovery grid"))?;
        constraint_axes.push([recovery, removal]);
    }
    let mut pulse_axes = BTreeMap::new();
    for p in pulses(cell) {
        let (pin, table) = pulse_group(cell, &p);
        let axes = job.axes(&pin, &pin, "min_pulse_width", table)?;
        pulse_axes.insert(pulse_key(&p), axes[0].clone());
    }
    Ok(Grids { clock_delay, async_delay, constraint_axes, pulse_axes })
}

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

// (constrained, related) slews in seconds at a point of a two-axis constraint grid.
pub fn constraint_slews(axes: &[Axis], first: usize, second: usize) -> (f64, f64) {
    let variables: Vec<String> = axes.iter().map(|a| a.variable.clone()).collect();
    constraint_slews_at(&variables, &[axes[0].index[first], axes[1].index[second]])
}

// CONSTRAINT TABLES
// Rows of one recovery or removal table, in ps by (pin, timing type, row), into a table in ns.
type ConstraintRows = BTreeMap<(usize, String, usize), Vec<f64>>;

fn constraint_table(rows: &mut ConstraintRows, grids: &Grids, cell: &CellDesc, k: usize, kind: Kind) -> Result<Table> {
    let axes = grids.constraint_axes[k][kind_index(kind)].clone();
    let pin = &cell.asynchronous[k].pin;
    let mut values = Vec::new();
    for row in 0..axes[0].index.len() {
        let r = rows
            .remove(&(k, kind.timing_type().to_string(), row))
            .ok_or_else(|| anyhow!("{pin} {} row {row} missing", kind.timing_type()))?;
        values.extend(r.iter().map(|ps| ps / 1000.0));
    }
    table(axes, values)
}

pub fn clear_states() -> Vec<SideState> {
    let mut states = Vec::new();
    for clock in [false, true] {
        for data in [false, true] {
            states.push(SideState { stored: true, clock, data });
        }
    }
    states
}

pub fn pulses(cell: &CellDesc) -> Vec<Pulse> {
    let mut list = vec![Pulse::ClockHigh, Pulse::ClockLow];
    list.extend(cell.asynchronous.iter().map(|a| Pulse::ClearLow(a.pin.clone())));
    list
}

fn tasks(job: &Job, grids: &Grids) -> Vec<Task> {
    let cell = &job.cell;
    let mut list = Vec::new();
    for (k, pair) in grids.constraint_axes.iter().enumerate() {
        for kind in [Kind::Recovery, Kind::Removal] {
            let axes = &pair[kind_index(kind)];
            for row in 0..axes[0].index.len() {
                let slews = (0..axes[1].index.len()).map(|column| constraint_slews(axes, row, column)).collect();
                list.push(Task::Constraint { kind, pin: k, row, slews, start_ps: 0.0 });
            }
        }
    }
    for p in pulses(cell) {
        let slews = pulse_grid(cell, grids, &p);
        for state in p.side_states() {
            list.push(Task::Pulse { pulse: p.clone(), state, slews: slews.clone(), start_ps: 0.0 });
        }
    }
    for (row, slew) in grids.clock_delay.0.iter().enumerate() {
        list.push(Task::ClockDelay { row, slew: *slew, loads: grids.clock_delay.1.clone() });
    }
    for (k, axes) in grids.async_delay.iter().enumerate() {
        for state in clear_states() {
            for (row, slew) in axes.0.iter().enumerate() {
                list.push(Task::AsyncDelay { pin: k, state, row, slew: *slew, loads: axes.1.clone() });
            }
        }
    }
    for pin in cell.inputs() {
        list.push(Task::Capacitance { pin });
    }
    for (asserted, state) in rest::leakage_states() {
        list.push(Task::Leakage { asserted, state });
    }
    list
}

fn pulse_grid(_cell: &CellDesc, grids: &Grids, pulse: &Pulse) -> Vec<f64> {
    grids.pulse_axes.get(&pulse_key(pulse)).map(|a| seconds(&a.index)).unwrap_or_default()
}

pub fn run_task(bench: &mut Bench, task: &Task) -> Result<Output> {
    let cell = bench.cell.clone();
    match task {
        Task::Constraint { kind, pin, slews, start_ps, .. } => {
            let asynchronous = &cell.asynchronous[*pin];
            let mut values = Vec::new();
            let mut start = *start_ps;
            for (constrained, related) in slews {
                let found = constraint::search(bench, *kind, asynchronous, *constrained, *related, start)?;
                start = found.value_ps;
                values.push(found.value_ps);
            }
            Ok(Output::Constraint(values))
        }
        Task::Pulse { pulse, state, slews, start_ps } => {
            let mut values = Vec::new();
            let mut start = *start_ps;
            for slew in slews {
                let found = pulse::search(bench, pulse, *state, *slew, start)?;
                start = found.value_ps;
                values.push((found.value_ps, found.at_floor));
            }
            Ok(Output::Pulse(values))
        }
        Task::ClockDelay { slew, loads, .. } => {
            let mut row = Vec::new();
            for load in loads {
                row.push(delay::clock_to_output(bench, *slew, *load)?);
            }
            Ok(Output::Delay(row))
        }
        Task::AsyncDelay { pin, state, slew, loads, .. } => {
            let mut row = Vec::new();
            for load in loads {
                row.push(delay::asynchronous_to_output(bench, &cell.asynchronous[*pin], *state, *slew, *load)?);
            }
            Ok(Output::Delay(row))
        }
        Task::Capacitance { pin } => {
            let (rise, fall) = rest::capacitance(bench, pin)?;
            Ok(Output::Capacitance(rise, fall))
        }
        Task::Leakage { asserted, state } => {
            let (when, power) = rest::leakage(bench, *asserted, *state)?;
            Ok(Output::Leakage(when, power))
        }
    }
}

// POOL
// One ngspice session per worker, each in its own run folder. The first error stops the
// other workers after their current task, and the cell is not written.
pub fn run_pool(job: &Job, deck: &Path, default_load: f64, list: Vec<Task>, jobs: usize) -> Result<Vec<(Task, Output)>> {
    Pool::new(job, deck, default_load, jobs).run(list)
}

// Workers keep their sessions between batches, so a refinement round does not pay the model
// load again.
pub struct Pool<'a> {
    job: &'a Job,
    deck: PathBuf,
    default_load: f64,
    benches: Vec<Mutex<Option<Bench>>>,
}

impl<'a> Pool<'a> {
    pub fn new(job: &'a Job, deck: &Path, default_load: f64, jobs: usize) -> Pool<'a> {
        Pool { job, deck: deck.to_path_buf(), default_load, benches: (0..jobs.max(1)).map(|_| Mutex::new(None)).collect() }
    }

    // Tasks are dealt to the workers in turn, not taken from a shared queue, so each ngspice
    // session sees the same steps in the same order on every run with the same --jobs. A
    // session's history can move a bisection step that lies within its tolerance of the
    // boundary, and the committed samples must come out equal when CI builds them again.
    pub fn run(&self, list: Vec<Task>) -> Result<Vec<(Task, Output)>> {
        let job = self.job;
        let total = list.len();
        let workers = self.benches.len().min(total.max(1));
        let mut dealt: Vec<VecDeque<Task>> = (0..workers).map(|_| VecDeque::new()).collect();
        for (k, task) in list.into_iter().enumerate() {
            dealt[k % workers].push_back(task);
        }
        let queues: Vec<Mutex<VecDeque<Task>>> = dealt.into_iter().map(Mutex::new).collect();
        let results = Mutex::new(Vec::new());
        let errors = Mutex::new(Vec::new());
        let stop = AtomicBool::new(false);
        std::thread::scope(|scope| {
            for worker in 0..workers {
                let queue = &queues[worker];
                let results = &results;
                let errors = &errors;
                let stop = &stop;
                let slot = &self.benches[worker];
                scope.spawn(move || {
                    let outcome = (|| -> Result<()> {
                        let mut bench = slot.lock().map_err(|_| anyhow!("bench poisoned"))?;
                        loop {
                            if stop.load(Ordering::SeqCst) {
                                return Ok(());
                            }
                            let task = match queue.lock().map_err(|_| anyhow!("queue poisoned"))?.pop_front() {
                                Some(t) => t,
                                None => return Ok(()),
                            };
                            if bench.is_none() {
                                *bench = Some(start_bench(job, &self.deck, self.default_load, worker)?);
                            }
                            let b = bench.as_mut().ok_or_else(|| anyhow!("no bench"))?;
                            let out = run_task(b, &task).with_context(|| format!("{:?}", task))?;
                            let mut done = results.lock().map_err(|_| anyhow!("results poisoned"))?;
                            done.push((task, out));
                            eprintln!("{} {}: {}/{} tasks", job.cell.cell, job.corner.name, done.len(), total);
                        }
                    })();
                    if let Err(e) = outcome {
                        stop.store(true, Ordering::SeqCst);
                        if let Ok(mut list) = errors.lock() {
                            list.push(format!("worker {worker}: {e:#}"));
                        }
                    }
                });
            }
        });
        let errors = errors.into_inner().map_err(|_| anyhow!("errors poisoned"))?;
        if !errors.is_empty() {
            bail!("{} at {}: {}", job.cell.cell, job.corner.name, errors.join("\n"));
        }
        results.into_inner().map_err(|_| anyhow!("results poisoned"))
    }
}

pub fn start_bench(job: &Job, deck: &Path, default_load: f64, worker: usize) -> Result<Bench> {
    let dir = job.run_dir.join(format!("w{worker}"));
    std::fs::create_dir_all(&dir)?;
    if let Some(init) = job.kit.spiceinit_path()? {
        std::fs::copy(&init, dir.join(".spiceinit"))?;
    }
    let mut config = SessionConfig::new(deck.to_path_buf(), dir.clone());
    config.env = job.kit.spice_env.iter().map(|(k, v)| (k.clone(), v.clone())).collect();
    let mut session = Session::start(config)?;
    session.keep_log(dir.join("session.log"))?;
    Ok(Bench { session, cell: job.cell.clone(), vdd: job.corner.vdd, step: job.kit.step_ps * 1e-12, largest_step: job.kit.largest_step_ps * 1e-12, default_load, references: BTreeMap::new() })
}

// ASSEMBLY

fn table(axes: Vec<Axis>, values: Vec<f64>) -> Result<Table> {
    Table::new(axes, values)
}

fn axes_ns(slews: &[f64], loads: &[f64]) -> Vec<Axis> {
    vec![
        Axis { variable: "input_net_transition".into(), index: slews.iter().map(|s| s * 1e9).collect() },
        Axis { variable: "total_output_net_capacitance".into(), index: loads.iter().map(|c| c * 1e12).collect() },
    ]
}

fn delay_tables(rows: &[Vec<Transitions>], axes: &[Axis], pin: &str, rising: bool) -> Result<(Table, Table)> {
    let mut delays = Vec::new();
    let mut slews = Vec::new();
    for row in rows {
        for point in row {
            let t = point.get(&(pin.to_string(), rising)).ok_or_else(|| anyhow!("{pin} edge missing"))?;
            delays.push(t.delay * 1e9);
            slews.push(t.slew * 1e9);
        }
    }
    Ok((table(axes.to_vec(), delays)?, table(axes.to_vec(), slews)?))
}

fn assemble(job: &Job, grids: &Grids, results: Vec<(Task, Output)>, run: &str, netlist_kind: &str) -> Result<CellModel> {
    let cell = &job.cell;
    let mut notes = vec![format!("constraint load: {} pF on every output", fixed(grids.constraint_load()? * 1e12)?)];

    // delays
    let mut clock_rows: BTreeMap<usize, Vec<Transitions>> = BTreeMap::new();
    let mut async_rows: BTreeMap<(usize, usize), Vec<Vec<Transitions>>> = BTreeMap::new();
    let mut constraint_rows = ConstraintRows::new();
    let mut pulse_rows: BTreeMap<String, Vec<Vec<(f64, bool)>>> = BTreeMap::new();
    let mut caps: BTreeMap<String, (f64, f64)> = BTreeMap::new();
    let mut leakage = Vec::new();
    for (task, out) in results {
        match (task, out) {
            (Task::ClockDelay { row: slew, .. }, Output::Delay(row)) => {
                clock_rows.insert(slew, row);
            }
            (Task::AsyncDelay { pin, row: slew, .. }, Output::Delay(row)) => {
                async_rows.entry((pin, slew)).or_default().push(row);
            }
            (Task::Constraint { kind, pin, row, .. }, Output::Constraint(values)) => {
                constraint_rows.insert((pin, kind.timing_type().to_string(), row), values);
            }
            (Task::Pulse { pulse, .. }, Output::Pulse(values)) => {
                pulse_rows.entry(format!("{:?}", pulse)).or_default().push(values);
            }
            (Task::Capacitance { pin }, Output::Capacitance(r, f)) => {
                caps.insert(pin, (r, f));
            }
            (Task::Leakage { .. }, Output::Leakage(when, power)) => leakage.push((when, power)),
            (task, _) => bail!("result does not match its task {:?}", task),
        }
    }

    // outputs
    let clock_axes = axes_ns(&grids.clock_delay.0, &grids.clock_delay.1);
    let clock_table: Vec<Vec<Transitions>> = (0..grids.clock_delay.0.len())
        .map(|i| clock_rows.remove(&i).ok_or_else(|| anyhow!("clock delay row {i} missing")))
        .collect::<Result<_>>()?;
    let mut outputs = Vec::new();
    for output in &cell.outputs {
        let (cell_rise, rise_transition) = delay_tables(&clock_table, &clock_axes, &output.pin, true)?;
        let (cell_fall, fall_transition) = delay_tables(&clock_table, &clock_axes, &output.pin, false)?;
        let mut arcs = vec![DelayArc {
            related_pin: cell.clock.clone(),
            timing_type: "rising_edge".into(),
            timing_sense: "non_unate".into(),
            cell_rise: Some(cell_rise),
            cell_fall: Some(cell_fall),
            rise_transition: Some(rise_transition),
            fall_transition: Some(fall_transition),
        }];
        for (k, a) in cell.asynchronous.iter().enumerate() {
            let (slews, loads) = &grids.async_delay[k];
            let axes = axes_ns(slews, loads);
            // The slowest side state at each point: largest delay, and largest slew.
            let mut rows = Vec::new();
            for slew in 0..slews.len() {
                let states = async_rows.get(&(k, slew)).ok_or_else(|| anyhow!("{} delay row {slew} missing", a.pin))?;
                let mut row = Vec::new();
                for load in 0..loads.len() {
                    let mut merged = Transitions::new();
                    let keys: Vec<_> = states[0][load].keys().cloned().collect();
                    for key in keys {
                        let delays: Vec<f64> = states.iter().map(|s| s[load][&key].delay).collect();
                        let slews_: Vec<f64> = states.iter().map(|s| s[load][&key].slew).collect();
                        merged.insert(key, delay::Transition { delay: pulse_reduce::slowest(&delays)?, slew: pulse_reduce::slowest(&slews_)? });
                    }
                    row.push(merged);
                }
                rows.push(row);
            }
            let falls = cell.output_level(output, false) == false;
            let (timing_type, sense) = match (a.action.as_str(), falls) {
                ("clear", true) | ("preset", false) => ("clear", "positive_unate"),
                _ => ("preset", "negative_unate"),
            };
            let (delay_table, slew_table) = delay_tables(&rows, &axes, &output.pin, !falls)?;
            arcs.push(DelayArc {
                related_pin: a.pin.clone(),
                timing_type: timing_type.into(),
                timing_sense: sense.into(),
                cell_rise: if falls { None } else { Some(delay_table.clone()) },
                cell_fall: if falls { Some(delay_table) } else { None },
                rise_transition: if falls { None } else { Some(slew_table.clone()) },
                fall_transition: if falls { Some(slew_table) } else { None },
            });
        }
        outputs.push(OutputPin { name: output.pin.clone(), function: output.function.clone(), arcs });
    }

    // pulse widths: the largest over side states at each slew
    let mut pulse_table = |key: &Pulse, axis: &Axis, label: &str| -> Result<Table> {
        let rows = pulse_rows.remove(&format!("{:?}", key)).ok_or_else(|| anyhow!("{label} pulse missing"))?;
        let mut values = Vec::new();
        for i in 0..axis.index.len() {
            let widths: Vec<f64> = rows.iter().map(|r| r[i].0).collect();
            let width = pulse_reduce::required(&widths)?;
            if rows.iter().any(|r| r[i].1 && (r[i].0 - width).abs() < 1e-9) {
                notes.push(format!("{label} pulse width at {} ns slew is the pulse floor", fixed(axis.index[i])?));
            }
            values.push(width / 1000.0);
        }
        table(vec![axis.clone()], values)
    };
    let clock_high_axis = grids.pulse_axes.get(&pulse_key(&Pulse::ClockHigh)).ok_or_else(|| anyhow!("no clock pulse grid"))?.clone();
    let clock_low_axis = grids.pulse_axes.get(&pulse_key(&Pulse::ClockLow)).ok_or_else(|| anyhow!("no clock pulse grid"))?.clone();
    let high = pulse_table(&Pulse::ClockHigh, &clock_high_axis, &format!("{} high", cell.clock))?;
    let low = pulse_table(&Pulse::ClockLow, &clock_low_axis, &format!("{} low", cell.clock))?;

    let mut inputs = Vec::new();
    for pin in cell.inputs() {
        let (rise, fall) = caps.get(&pin).copied().ok_or_else(|| anyhow!("{pin} capacitance missing"))?;
        let mut constraints = Vec::new();
        if pin == cell.clock {
            constraints.push(Constraint { related_pin: pin.clone(), timing_type: "min_pulse_width".into(), rise_constraint: Some(high.clone()), fall_constraint: Some(low.clone()) });
        }
        if let Some(k) = cell.asynchronous.iter().position(|a| a.pin == pin) {
            for kind in [Kind::Recovery, Kind::Removal] {
                let values = constraint_table(&mut constraint_rows, grids, cell, k, kind)?;
                constraints.push(Constraint { related_pin: cell.clock.clone(), timing_type: kind.timing_type().into(), rise_constraint: Some(values), fall_constraint: None });
            }
            let grid = grids.pulse_axes.get(&pulse_key(&Pulse::ClearLow(pin.clone()))).ok_or_else(|| anyhow!("no {pin} pulse grid"))?.clone();
            let width = pulse_table(&Pulse::ClearLow(pin.clone()), &grid, &format!("{pin} low"))?;
            constraints.push(Constraint { related_pin: pin.clone(), timing_type: "min_pulse_width".into(), rise_constraint: None, fall_constraint: Some(width) });
        }
        inputs.push(InputPin { name: pin.clone(), clock: pin == cell.clock, rise_capacitance: rise * 1e12, fall_capacitance: fall * 1e12, constraints });
    }

    let unit = leakage_unit(&job.kit_header.leakage_power_unit)?;
    leakage.sort_by(|a, b| a.0.cmp(&b.0));
    let leakage: Vec<Leakage> = leakage.into_iter().map(|(when, watts)| Leakage { when, value: watts / unit }).collect();

    let storage = Storage {
        group: "ff".into(),
        variables: cell.storage.variables.clone(),
        clocked_on: cell.storage.clocked_on.clone(),
        next_state: cell.storage.next_state.clone(),
        enable: None,
        data_in: None,
        clear: cell.storage.clear.clone(),
        preset: cell.storage.preset.clone(),
        clear_preset_var1: cell.storage.clear_preset_var1.clone(),
        clear_preset_var2: cell.storage.clear_preset_var2.clone(),
    };
    let pg_pins = cell
        .supplies
        .iter()
        .map(|(name, s)| PgPin { name: name.clone(), pg_type: s.pg_type.clone(), voltage: cell.supply_voltage(name, job.corner.vdd).unwrap_or(0.0) })
        .collect();
    notes.sort();
    notes.dedup();
    Ok(CellModel {
        cell: cell.cell.clone(),
        kit: job.kit.kit.clone(),
        corner: job.corner.name.clone(),
        netlist: netlist_kind.into(),
        run: run.into(),
        area: job.kit_cell.area,
        pg_pins,
        inputs,
        outputs,
        storage,
        leakage,
        notes,
    })
}

// Constraint tables characterised again replace their groups in a model of a whole run; the
// cell's run comment names both runs.
fn replace_constraints(model: &mut CellModel, job: &Job, grids: &Grids, results: Vec<(Task, Output)>, run: &str) -> Result<()> {
    let mut rows = ConstraintRows::new();
    let mut kinds = Vec::new();
    for (task, out) in results {
        match (task, out) {
            (Task::Constraint { kind, pin, row, .. }, Output::Constraint(values)) => {
                rows.insert((pin, kind.timing_type().to_string(), row), values);
                if !kinds.contains(&(pin, kind)) {
                    kinds.push((pin, kind));
                }
            }
            (task, _) => bail!("only constraints are characterised again, not {:?}", task),
        }
    }
    for (k, kind) in kinds {
        let pin = &job.cell.asynchronous[k].pin;
        let values = constraint_table(&mut rows, grids, &job.cell, k, kind)?;
        let input = model.inputs.iter_mut().find(|i| &i.name == pin).ok_or_else(|| anyhow!("{pin} missing from the model"))?;
        let group = input
            .constraints
            .iter_mut()
            .find(|c| c.timing_type == kind.timing_type())
            .ok_or_else(|| anyhow!("{pin} {} missing from the model", kind.timing_type()))?;
        group.rise_constraint = Some(values);
    }
    model.run = format!("{}; then {}", model.run, run);
    Ok(())
}

// "1nW" gives 1e-9.
pub fn leakage_unit(text: &str) -> Result<f64> {
    let t = text.trim().trim_matches('"');
    let digits: String = t.chars().take_while(|c| c.is_ascii_digit() || *c == '.').collect();
    let rest = &t[digits.len()..];
    let number: f64 = if digits.is_empty() { 1.0 } else { digits.parse()? };
    let scale = match rest {
        "W" => 1.0,
        "mW" => 1e-3,
        "uW" => 1e-6,
        "nW" => 1e-9,
        "pW" => 1e-12,
        "fW" => 1e-15,
        _ => bail!("leakage_power_unit {text} is not understood"),
    };
    Ok(number * scale)
}

pub fn library_header(job: &Job, netlist_kind: &str) -> Result<LibraryHeader> {
    let vdd = job.corner.vdd;
    Ok(LibraryHeader {
        name: format!("garace_{}_{}", job.kit.kit, job.corner.name),
        kit: job.kit_header.clone(),
        corner: job.corner.name.clone(),
        process: 1.0,
        voltage: vdd,
        temperature: job.corner.temp,
        voltage_map: job.cell.supplies.keys().map(|n| (n.clone(), job.cell.supply_voltage(n, vdd).unwrap_or(0.0))).collect(),
        records: vec![
            ("push-out limit".into(), format!("{:.0}% above the delay at a wide margin", arcs::PUSH_OUT_LIMIT * 100.0)),
            ("glitch limit".into(), format!("{:.0}% of the swing", arcs::GLITCH_LIMIT * 100.0)),
            ("criterion".into(), "the more conservative of pass-fail (Q within 10% of its rail at the end of the window) and push-out (glitch for removal)".into()),
            ("bisection resolution".into(), format!("{} ps", arcs::RESOLUTION_PS)),
            ("pulse floor".into(), "a searched pulse is never narrower than the full ramp of its edges (20% to 80% time / 0.6); where the cell works at the floor the floor is written and the cell group says so".into()),
            (
                "constraint load".into(),
                "every output carries the first load of the cell's clock-to-output table while constraints and pulse widths are searched, and each cell group gives that load".into(),
            ),
            (
                "transient step".into(),
                format!("{} ps print step, {} ps largest internal step", job.kit.step_ps, job.kit.largest_step_ps),
            ),
            ("netlist".into(), netlist_kind.into()),
        ],
    })
}

pub fn paths(build: &Path, kit: &str, netlist: &str, corner: &str, cell: &str) -> (PathBuf, PathBuf) {
    let model = build.join("char").join(kit).join(netlist).join(corner).join(format!("{cell}.json"));
    let lib = build.join("cell").join(kit).join(netlist).join(corner).join(format!("{cell}.lib"));
    (model, lib)
}

// A characterisation that fails leaves a failing verdict with its error in place of the
// per-cell file, so merge lists the cell as left out and keeps the others of the corner.
pub fn characterise(request: &Request) -> Result<PathBuf> {
    let (_, lib_path) = paths(&request.build, request.kit.as_str(), &request.netlist, &request.corner.name, &request.cell);
    let verdict = crate::replay::verdict_path(&lib_path);
    for stale in [&lib_path, &verdict] {
        if stale.exists() {
            std::fs::remove_file(stale)?;
        }
    }
    let outcome = refinement_findings(request, &lib_path).and_then(|_| characterise_cell(request));
    if let Err(error) = &outcome {
        let failed = crate::replay::Verdict::failed(request, &format!("characterisation failed: {error:#}"));
        std::fs::create_dir_all(verdict.parent().ok_or_else(|| anyhow!("no folder"))?)?;
        std::fs::write(&verdict, serde_json::to_string_pretty(&failed)?)?;
    }
    outcome
}

// REFINEMENT FINDINGS
// The grid's judging round is copied beside the per-cell file. A point past the gate takes
// the cell out at this corner, so no Liberty is written until a refinement meets it.
fn refinement_findings(request: &Request, lib_path: &Path) -> Result<()> {
    let grid = chosen_grid(&request.root, &request.build, request.kit.as_str(), &request.netlist, &request.cell, &request.corner.name);
    let text = if grid.exists() { std::fs::read_to_string(&grid).with_context(|| format!("reading {}", grid.display()))? } else { String::new() };
    let findings = crate::refine::Findings::read(&text);
    let record = lib_path.with_extension("refinement.txt");
    std::fs::create_dir_all(record.parent().ok_or_else(|| anyhow!("no folder"))?)?;
    let mut lines = vec![format!("grid {}", grid.display())];
    lines.extend(findings.misses.iter().map(|l| format!("miss: {l}")));
    lines.extend(findings.unmet.iter().map(|l| format!("unmet: {l}")));
    std::fs::write(&record, lines.join("\n") + "\n")?;
    eprintln!("{}: {} points past the gate, {} over the split", grid.display(), findings.misses.len(), findings.unmet.len());
    if let Some((line, error)) = crate::refine::worst(&findings.misses) {
        bail!("refinement leaves {} points past the gate, the worst {error:.2} ps ({line}); see {}", findings.misses.len(), record.display());
    }
    Ok(())
}

fn characterise_cell(request: &Request) -> Result<PathBuf> {
    let job = resolve(request)?;
    eprintln!("{} at {}, {} of the {} library", job.cell.cell, job.corner.name, job.kit.corner_kind(&job.corner.name), job.kit.library);
    let deck = write_deck(&job, &request.netlist)?;
    let grids = grids(&job)?;
    let mut list = tasks(&job, &grids);
    if !request.only.is_empty() {
        list.retain(|t| matches!(t, Task::Constraint { kind, .. } if request.only.contains(kind)));
    }
    let results = run_pool(&job, &deck, grids.constraint_load()?, list, request.jobs)?;
    let (model_path, lib_path) = paths(&request.build, &job.kit.kit, &request.netlist, &job.corner.name, &job.cell.cell);
    let model = if request.only.is_empty() {
        assemble(&job, &grids, results, &request.run, &request.netlist)?
    } else {
        let text = std::fs::read_to_string(&model_path).with_context(|| format!("--only needs the model {} of a whole run", model_path.display()))?;
        let mut model: CellModel = serde_json::from_str(&text).with_context(|| format!("garbled model {}", model_path.display()))?;
        replace_constraints(&mut model, &job, &grids, results, &request.run)?;
        model
    };
    std::fs::create_dir_all(model_path.parent().ok_or_else(|| anyhow!("no folder"))?)?;
    std::fs::write(&model_path, serde_json::to_string_pretty(&model)?)?;
    write_liberty(&job, &request.netlist, &model, &lib_path)?;
    Ok(lib_path)
}

pub fn write_liberty(job: &Job, netlist_kind: &str, model: &CellModel, path: &Path) -> Result<()> {
    let text = write_library(&library_header(job, netlist_kind)?, std::slice::from_ref(model))?;
    std::fs::create_dir_all(path.parent().ok_or_else(|| anyhow!("no folder"))?)?;
    std::fs::write(path, text)?;
    Ok(())
}

// The per-cell Liberty from the tables a characterisation left, with no simulation.
pub fn rewrite_liberty(request: &Request) -> Result<PathBuf> {
    let job = resolve(request)?;
    let (model_path, lib_path) = paths(&request.build, &job.kit.kit, &request.netlist, &job.corner.name, &job.cell.cell);
    let text = std::fs::read_to_string(&model_path).with_context(|| format!("no characterised model {}", model_path.display()))?;
    let model: CellModel = serde_json::from_str(&text).with_context(|| format!("garbled model {}", model_path.display()))?;
    write_liberty(&job, &request.netlist, &model, &lib_path)?;
    Ok(lib_path)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn user_request(root: &Path, build: &Path) -> Request {
        let kit = KitName::Sky130;
        Request {
            root: root.to_path_buf(),
            build: build.to_path_buf(),
            kit,
            corner: crate::corner::parse(kit, "tt_025C_1v80").unwrap(),
            cell: "sky130_fd_sc_hd__dfrtp_1".into(),
            netlist: "plain".into(),
            jobs: 1,
            run: "test".into(),
            spice: None,
            only: Vec::new(),
            force_range: false,
        }
    }

    const GRID: &str = "[[grid]]\npin = \"CLK\"\nrelated_pin = \"CLK\"\ntiming_type = \"min_pulse_width\"\ntable = \"rise_constraint\"\nindex_1 = [0.01, 1.5]\nindex_2 = []\n";

    #[test]
    fn grid_with_a_point_past_the_gate_gives_no_liberty() {
        let (root, build) = (tempfile::tempdir().unwrap(), tempfile::tempdir().unwrap());
        let request = user_request(root.path(), build.path());
        let grid = build_grid_path(build.path(), "sky130", "plain", &request.cell, "tt_025C_1v80");
        std::fs::create_dir_all(grid.parent().unwrap()).unwrap();
        std::fs::write(&grid, format!("# miss: CLK ClockHigh pulse midpoint at [0.755000] off by 5.50 ps against a 5.00 ps gate\n# unmet: CLK ClockHigh pulse midpoint at [0.3] off by 2.00 ps against a 5.00 ps gate\n{GRID}")).unwrap();
        let error = format!("{:#}", characterise(&request).unwrap_err());
        assert!(error.contains("1 points past the gate, the worst 5.50 ps"), "{error}");
        let (_, lib) = paths(build.path(), "sky130", "plain", "tt_025C_1v80", &request.cell);
        assert!(!lib.exists());
        let verdict: crate::replay::Verdict = serde_json::from_str(&std::fs::read_to_string(crate::replay::verdict_path(&lib)).unwrap()).unwrap();
        assert!(!verdict.passed && verdict.error.unwrap().contains("5.50 ps"));
        let record = std::fs::read_to_string(lib.with_extension("refinement.txt")).unwrap();
        assert!(record.contains("miss: CLK ClockHigh") && record.contains("unmet: CLK ClockHigh"), "{record}");
    }

    #[test]
    fn unmet_points_alone_are_recorded_and_pass() {
        let (root, build) = (tempfile::tempdir().unwrap(), tempfile::tempdir().unwrap());
        let request = user_request(root.path(), build.path());
        let grid = build_grid_path(build.path(), "sky130", "plain", &request.cell, "tt_025C_1v80");
        std::fs::create_dir_all(grid.parent().unwrap()).unwrap();
        std::fs::write(&grid, format!("# unmet: CLK ClockHigh pulse midpoint at [0.3] off by 5.00 ps against a 5.00 ps gate\n{GRID}")).unwrap();
        let (_, lib) = paths(build.path(), "sky130", "plain", "tt_025C_1v80", &request.cell);
        refinement_findings(&request, &lib).unwrap();
        assert!(std::fs::read_to_string(lib.with_extension("refinement.txt")).unwrap().contains("unmet: CLK"));
    }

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
    fn garbled_grid_file_fails() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("g.toml");
        std::fs::write(&path, "[[grid]]\npin = 3\n").unwrap();
        assert!(load_grids(&path).is_err());
    }

    #[test]
    fn leakage_units_of_both_kits() {
        assert_eq!(leakage_unit("1nW").unwrap(), 1e-9);
        assert_eq!(leakage_unit("\"1pW\"").unwrap(), 1e-12);
        assert!(leakage_unit("1nA").is_err());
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
