use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::arcs::constraint::{conditions, Kind};
use crate::arcs::delay::{asynchronous_states, Transitions};
use crate::arcs::pulse::{pulses, Pulse};
use crate::arcs::pulse_reduce;
use crate::cell::CellDesc;
use crate::deck::write_deck;
use crate::model::{CellModel, Family};
use crate::netlist;
use crate::pool::{only, run_pool, shown, Output, Task};
use crate::resolve::{grids, paths, resolve, sharpest_related, Job, Request};
use crate::search::Start;
use crate::table::Table;
use crate::verdict::{verdict_path, Miss, Verdict};

// GATES
// Constraints against their 1 ps bisection, delays and slews against the larger of 5% and 2 ps.
pub const CONSTRAINT_LIMIT_PS: f64 = 5.0;
pub const DELAY_LIMIT_PCT: f64 = 5.0;
pub const DELAY_LIMIT_PS: f64 = 2.0;

// UNSEEN POINTS
// On each axis the point one third into every interval, and two thirds into the first and
// the last. Refinement simulates midpoints and cell centres, so none of these is a point the
// search saw.
pub fn unseen(index: &[f64]) -> Vec<f64> {
    let mut points = Vec::new();
    let last = index.len().saturating_sub(2);
    for (i, pair) in index.windows(2).enumerate() {
        points.push(pair[0] + (pair[1] - pair[0]) / 3.0);
        if i == 0 || i == last {
            points.push(pair[0] + 2.0 * (pair[1] - pair[0]) / 3.0);
        }
    }
    points
}

// Every two-axis point lies off the grid in both axes, because a point on a grid line never
// sees the bilinear cross term inside a cell. Each unseen value of one axis is paired with a
// point one third or two thirds into an interval of the other, walking that axis so that
// every interval is used; the centre of the last cell closes the set.
pub fn points(table: &Table) -> Vec<Vec<f64>> {
    let axes = &table.axes;
    if axes.len() == 1 {
        return unseen(&axes[0].index).into_iter().map(|x| vec![x]).collect();
    }
    let mut list = Vec::new();
    for k in 0..2 {
        let other = &axes[1 - k].index;
        let intervals = other.len() - 1;
        for (j, x) in unseen(&axes[k].index).into_iter().enumerate() {
            let i = j % intervals;
            let share = if j % 2 == 0 { 1.0 / 3.0 } else { 2.0 / 3.0 };
            let y = other[i] + share * (other[i + 1] - other[i]);
            list.push(if k == 0 { vec![x, y] } else { vec![y, x] });
        }
    }
    let centre = |k: usize| {
        let n = axes[k].index.len();
        (axes[k].index[n - 2] + axes[k].index[n - 1]) / 2.0
    };
    list.push(vec![centre(0), centre(1)]);
    list
}

// RANDOM DRAW
// With a seed, replay draws its points at random inside each table's grid, as many as the
// fixed set has. The result is a score for review and never a verdict.
pub struct Draw {
    state: u64,
}

impl Draw {
    pub fn new(seed: u64) -> Draw {
        Draw { state: seed.wrapping_mul(0x9e37_79b9_7f4a_7c15) | 1 }
    }

    // xorshift64*, uniform in [0, 1)
    fn next(&mut self) -> f64 {
        self.state ^= self.state >> 12;
        self.state ^= self.state << 25;
        self.state ^= self.state >> 27;
        (self.state.wrapping_mul(0x2545_f491_4f6c_dd1d) >> 11) as f64 / (1u64 << 53) as f64
    }

    pub fn points(&mut self, table: &Table) -> Vec<Vec<f64>> {
        (0..points(table).len())
            .map(|_| {
                table
                    .axes
                    .iter()
                    .map(|a| {
                        let (low, high) = (a.index[0], a.index[a.index.len() - 1]);
                        low + (high - low) * self.next()
                    })
                    .collect()
            })
            .collect()
    }
}

fn pick(table: &Table, draw: &mut Option<Draw>) -> Vec<Vec<f64>> {
    match draw {
        Some(d) => d.points(table),
        None => points(table),
    }
}

// SURVIVORS OF A DRAW
// A point that a review draw found past the gate stands in the pending list under
// `garace:draw:CELL/NETLIST/CORNER`, as `PIN TIMING_TYPE at PIN X ns, PIN Y ns: ...`, and every
// later draw of that cell and corner replays it, so the row can leave only once it passes.
#[derive(Clone, Debug, PartialEq)]
pub struct Survivor {
    pub pin: String,
    pub timing_type: String,
    pub at: Vec<(String, f64)>,
}

impl Survivor {
    // The point in the table's axis order: the constrained pin's slew and the related pin's.
    pub fn point(&self, table: &Table, pin: &str, related: &str) -> Result<Vec<f64>> {
        table
            .axes
            .iter()
            .map(|axis| {
                let name = match axis.variable.as_str() {
                    "constrained_pin_transition" => pin,
                    "related_pin_transition" => related,
                    other => bail!("draw survivor on an axis {other}"),
                };
                self.at.iter().find(|(n, _)| n == name).map(|(_, v)| *v).ok_or_else(|| anyhow!("draw survivor names no {name} slew"))
            })
            .collect()
    }
}

pub fn survivors(pending: &str, cell: &str, netlist: &str, corner: &str) -> Result<Vec<Survivor>> {
    let key = format!("garace:draw:{cell}/{netlist}/{corner}");
    let mut list = Vec::new();
    for line in pending.lines() {
        let Some(reason) = line.strip_prefix(&key) else { continue };
        let garbled = || anyhow!("garbled draw row: {line}");
        let head = reason.trim().split(": ").next().ok_or_else(garbled)?;
        let (arc, at) = head.split_once(" at ").ok_or_else(garbled)?;
        let (pin, timing_type) = arc.split_once(' ').ok_or_else(garbled)?;
        let mut values = Vec::new();
        for part in at.split(", ") {
            let words: Vec<&str> = part.split_whitespace().collect();
            let [name, value, "ns"] = words.as_slice() else { return Err(garbled()) };
            values.push((name.to_string(), value.parse::<f64>().map_err(|_| garbled())?));
        }
        list.push(Survivor { pin: pin.into(), timing_type: timing_type.into(), at: values });
    }
    Ok(list)
}

// ERRORS

pub fn limit_ps(kind: &str, replayed_ns: f64) -> f64 {
    if kind == "constraint" {
        CONSTRAINT_LIMIT_PS
    } else {
        (replayed_ns.abs() * 1000.0 * DELAY_LIMIT_PCT / 100.0).max(DELAY_LIMIT_PS)
    }
}

// Keeps the worst error per arc kind, measured against its own limit.
pub fn judge(compared: &[(String, Miss)]) -> (bool, BTreeMap<String, Miss>) {
    let mut worst: BTreeMap<String, Miss> = BTreeMap::new();
    let mut passed = !compared.is_empty();
    for (kind, miss) in compared {
        if !(miss.error_ps <= miss.limit_ps) {
            passed = false;
        }
        let keep = match worst.get(kind) {
            Some(w) => miss.error_ps / miss.limit_ps > w.error_ps / w.limit_ps,
            None => true,
        };
        if keep {
            worst.insert(kind.clone(), miss.clone());
        }
    }
    (passed, worst)
}

// The error is kept to 1e-6 ps. Both values sit on the bisection's 0.5 ps steps, and their
// difference in binary floating point can land a few 1e-15 ps past a limit it equals.
pub fn error_ps(table_ns: f64, replayed_ns: f64) -> f64 {
    ((table_ns - replayed_ns).abs() * 1e9).round() / 1e6
}

fn compare(kind: &str, arc: String, table: &Table, point: &[f64], replayed_ns: f64) -> Result<(String, Miss)> {
    let table_ns = table.lookup(point)?;
    let error_ps = error_ps(table_ns, replayed_ns);
    Ok((
        kind.to_string(),
        Miss { arc, point: point.to_vec(), table_ns, replayed_ns, error_ps, limit_ps: limit_ps(kind, replayed_ns) },
    ))
}

// REPLAY
// A replay that stops with an error leaves a failing verdict with its error in place of the
// per-cell file, as a failed characterisation does, so no file stays behind that no gate has
// checked. A draw is a score, and a replay of some families only is a check that writes no
// verdict; both leave the file alone.
pub fn replay(request: &Request, seed: Option<u64>, rows: &[PulseRow]) -> Result<Verdict> {
    let outcome = replay_cell(request, seed, rows);
    if let (Err(error), None, false) = (&outcome, seed, partial(request)) {
        let (_, lib_path) = paths(&request.build, request.kit.as_str(), &request.netlist, &request.corner.name, &request.cell);
        if lib_path.exists() {
            std::fs::remove_file(&lib_path)?;
        }
        let failed = Verdict::failed(request, &format!("replay failed: {error:#}"));
        let verdict = verdict_path(&lib_path);
        std::fs::create_dir_all(verdict.parent().ok_or_else(|| anyhow!("no folder"))?)?;
        std::fs::write(&verdict, serde_json::to_string_pretty(&failed)?)?;
    }
    outcome
}

fn partial(request: &Request) -> bool {
    Family::ALL.iter().any(|f| !request.families.contains(f))
}

fn replay_cell(request: &Request, seed: Option<u64>, rows: &[PulseRow]) -> Result<Verdict> {
    let mut draw = seed.map(Draw::new);
    let (model, lib_path) = read_model(request)?;
    let (job, deck) = reference_job(request)?;
    let survivors = match seed {
        Some(_) => {
            let pending = request.root.join("signoff").join("pending");
            let text = std::fs::read_to_string(&pending).with_context(|| format!("reading {}", pending.display()))?;
            survivors(&text, &request.cell, &request.netlist, &request.corner.name)?
        }
        None => Vec::new(),
    };
    // A narrowed sample holds only the families it names, and each of those must be there.
    let wanted: Vec<Family> = model.families.iter().copied().filter(|f| request.families.contains(f)).collect();
    let mut plan = Plan::default();
    plan_constraints(&mut plan, &job.cell, &model, &wanted, &mut draw, &survivors)?;
    let grids = grids(&job)?;
    let mut own_rows = Vec::new();
    if wanted.contains(&Family::Pulse) {
        plan_pulses(&mut plan, &job.cell, &model, &mut draw, &grids.pulse_loads)?;
        own_rows = plan_rows(rows, request, &job.cell, &model)?;
    }
    if wanted.contains(&Family::Delay) || wanted.contains(&Family::Asynchronous) {
        plan_delays(&mut plan, &job.cell, &model, &wanted, &mut draw)?;
    }

    let results = run_pool(&job, &deck, grids.constraint_load()?, std::mem::take(&mut plan.tasks), request.jobs)?;
    let mut compared = compare_results(&model, &plan, results)?;
    if !own_rows.is_empty() {
        let tasks = own_rows.iter().map(|r| r.task.clone()).collect();
        let results = run_pool(&job, &deck, grids.constraint_load()?, tasks, request.jobs)?;
        compared.extend(compare_rows(&own_rows, results)?);
    }

    let (passed, worst) = judge(&compared);
    let verdict = Verdict {
        cell: request.cell.clone(),
        kit: request.kit.as_str().into(),
        corner: request.corner.name.clone(),
        netlist: request.netlist.clone(),
        run: request.run.clone(),
        points: compared.len(),
        passed,
        worst,
        error: None,
    };
    if partial(request) {
        print!("{}", report(&verdict, &compared));
    } else {
        write_reports(&lib_path, seed, &verdict, &compared)?;
    }
    Ok(verdict)
}

fn read_model(request: &Request) -> Result<(CellModel, PathBuf)> {
    let (model_path, lib_path) = paths(&request.build, request.kit.as_str(), &request.netlist, &request.corner.name, &request.cell);
    let text = std::fs::read_to_string(&model_path).with_context(|| format!("no characterised model {}", model_path.display()))?;
    let model: CellModel = serde_json::from_str(&text).with_context(|| format!("garbled model {}", model_path.display()))?;
    if !lib_path.is_file() {
        bail!("no Liberty {} to replay", lib_path.display());
    }
    Ok((model, lib_path))
}

// The reference netlist is cut or extracted afresh from the kit's files, so a damaged
// characterisation copy shows as a miss here.
fn reference_job(request: &Request) -> Result<(Job, PathBuf)> {
    let mut job = resolve(request)?;
    let reference_build = request.build.join("replay");
    let (reference, _) = match request.netlist.as_str() {
        "plain" => netlist::write_plain(&job.kit.netlist_path()?, &request.cell, &reference_build, &job.kit.kit)?,
        "extracted" => netlist::extract_layout(&request.root, &job.kit, &request.cell, &reference_build)?,
        other => bail!("netlist kind {other} is neither plain nor extracted"),
    };
    job.netlist = reference;
    job.run_dir = request.build.join("run").join(format!("replay-{}-{}-{}-{}", job.kit.kit, request.netlist, job.corner.name, request.cell));
    let deck = write_deck(&job.cell_deck(&request.netlist)?)?;
    Ok((job, deck))
}

// POINTS

struct Planned {
    label: String,
    table: Table,
    point: Vec<f64>,
    kind: &'static str,
    // The pulse's key for a pulse width point, whose result comes from every side state
    pulse: Option<String>,
}

// Constraint tasks carry the index of their planned point as their row; pulse tasks walk the
// points of their table; delay tasks carry the index of their delay point.
#[derive(Default)]
struct Plan {
    planned: Vec<Planned>,
    tasks: Vec<Task>,
    pulse_lists: BTreeMap<String, Vec<Vec<f64>>>,
    delay_points: Vec<(String, Vec<f64>)>,
    // Clock histories, times scan enable levels on a scan flop, searched at each point.
    conditions: usize,
}

fn slews_of(table: &Table, point: &[f64]) -> (f64, f64) {
    let at = |name: &str| table.axis(name).map(|k| point[k] * 1e-9).unwrap_or(0.0);
    (at("constrained_pin_transition"), at("related_pin_transition"))
}

fn plan_constraints(plan: &mut Plan, cell: &CellDesc, model: &CellModel, wanted: &[Family], draw: &mut Option<Draw>, survivors: &[Survivor]) -> Result<()> {
    for (k, pin) in cell.asynchronous.iter().enumerate() {
        let input = model.inputs.iter().find(|i| i.name == pin.pin).ok_or_else(|| anyhow!("{} missing from the model", pin.pin))?;
        for (kind, family) in [(Kind::Recovery, Family::Recovery), (Kind::Removal, Family::Removal)] {
            if !wanted.contains(&family) {
                continue;
            }
            let table = input
                .constraints
                .iter()
                .find(|c| c.timing_type == kind.timing_type(cell))
                .and_then(|c| c.rise_constraint.clone())
                .ok_or_else(|| anyhow!("{} {} missing", pin.pin, kind.timing_type(cell)))?;
            let mut list = pick(&table, draw);
            if draw.is_some() {
                for survivor in survivors.iter().filter(|s| s.pin == pin.pin && s.timing_type == kind.timing_type(cell)) {
                    let point = survivor.point(&table, &pin.pin, &cell.clock)?;
                    eprintln!("replaying the draw survivor {} {} at [{}]", survivor.pin, survivor.timing_type, shown(&point));
                    list.push(point);
                }
            }
            // Every condition starts from the written table, which holds the binding one.
            let searched = conditions(cell, sharpest_related(&table.axes)?);
            plan.conditions = searched.len();
            for point in list {
                let start = Start::interpolated(table.lookup(&point)? * 1000.0);
                for c in &searched {
                    plan.tasks.push(Task::Constraint { kind, pin: k, history: c.history, scan: c.scan, row: plan.planned.len(), slews: vec![vec![slews_of(&table, &point)]], start });
                }
                plan.planned.push(Planned { label: format!("{} {}", pin.pin, kind.timing_type(cell)), table: table.clone(), point, kind: "constraint", pulse: None });
            }
        }
    }
    Ok(())
}

// Each pulse width is the largest over its side states and over the load range: both ends of
// the kit's clock-to-output loads and the midpoint of each interval between them.
fn plan_pulses(plan: &mut Plan, cell: &CellDesc, model: &CellModel, draw: &mut Option<Draw>, searched_loads: &[f64]) -> Result<()> {
    let loads = replay_loads(searched_loads)?;
    for p in pulses(cell) {
        let table = pulse_table(&p, cell, model)?;
        let list = pick(&table, draw);
        plan.pulse_lists.insert(p.key(), list.clone());
        for point in &list {
            plan.planned.push(Planned { label: format!("{} pulse width", p.label(&cell.clock)), table: table.clone(), point: point.clone(), kind: "constraint", pulse: Some(p.key()) });
        }
        let starts = list.iter().map(|x| Ok(Start::interpolated(table.lookup(x)? * 1000.0))).collect::<Result<Vec<_>>>()?;
        for state in p.side_states(cell)? {
            let slews = list.iter().map(|x| x[0] * 1e-9).collect();
            plan.tasks.push(Task::Pulse { pulse: p.clone(), state, slews, loads: loads.clone(), starts: starts.clone() });
        }
    }
    Ok(())
}

// A width that grows with load all the way to the heaviest one binds at the range's end,
// which no midpoint reaches, so the ends are replayed as well, at slews the search never saw.
pub fn replay_loads(searched: &[f64]) -> Result<Vec<f64>> {
    let (Some(first), Some(last)) = (searched.first(), searched.last()) else {
        bail!("no pulse loads to replay");
    };
    if searched.len() < 2 {
        bail!("{} pulse load leaves no interval to replay in", searched.len());
    }
    let mut loads = vec![*first];
    loads.extend(searched.windows(2).map(|w| (w[0] + w[1]) / 2.0));
    loads.push(*last);
    Ok(loads)
}

// ROWS OF OUR OWN
// A row replays one pulse at one side state, slew and output load against the written width.
// The width is the largest over many such conditions, so a row can lie well under it, and it
// misses only where it needs more than the width plus the replay gate.
#[derive(Clone, Debug, PartialEq, serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PulseRow {
    pub kit: String,
    pub netlist: String,
    pub corner: String,
    pub cell: String,
    // as the cell group names it, "RESET_B low" or "CLK high"
    pub pulse: String,
    pub stored: bool,
    pub clock: bool,
    pub data: bool,
    #[serde(default)]
    pub scan: Option<bool>,
    pub slew_ns: f64,
    pub load_pf: f64,
}

#[derive(serde::Deserialize)]
#[serde(deny_unknown_fields)]
struct RowsFile {
    pulse: Vec<PulseRow>,
}

pub fn read_rows(path: &Path) -> Result<Vec<PulseRow>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let file: RowsFile = toml::from_str(&text).with_context(|| format!("garbled rows file {}", path.display()))?;
    for row in &file.pulse {
        if !(row.slew_ns.is_finite() && row.slew_ns > 0.0 && row.load_pf.is_finite() && row.load_pf >= 0.0) {
            bail!("{}: row of {} {} has slew {} ns and load {} pF", path.display(), row.cell, row.pulse, row.slew_ns, row.load_pf);
        }
    }
    Ok(file.pulse)
}

struct OwnRow {
    label: String,
    table: Table,
    slew_ns: f64,
    task: Task,
}

// The rows of this cell, corner and netlist. A row must name one of the pulse's searched side
// states, so a mistyped state fails instead of replaying something else.
fn plan_rows(rows: &[PulseRow], request: &Request, cell: &CellDesc, model: &CellModel) -> Result<Vec<OwnRow>> {
    let mut list = Vec::new();
    for row in rows.iter().filter(|r| r.kit == request.kit.as_str() && r.netlist == request.netlist && r.corner == request.corner.name && r.cell == request.cell) {
        let p = pulses(cell).into_iter().find(|p| p.label(&cell.clock) == row.pulse).ok_or_else(|| anyhow!("{}: no pulse {:?}", cell.cell, row.pulse))?;
        let state = crate::arcs::SideState { stored: row.stored, clock: row.clock, data: row.data, scan: row.scan };
        if !p.side_states(cell)?.contains(&state) {
            bail!("{}: {:?} is not a searched side state of {}", cell.cell, state, row.pulse);
        }
        let table = pulse_table(&p, cell, model)?;
        let start = Start::interpolated(table.lookup(&[row.slew_ns])? * 1000.0);
        let label = format!("{} pulse width, stored {}, {} {}, {} {}, {} pF", row.pulse, u8::from(row.stored), cell.clock, u8::from(row.clock), cell.data, u8::from(row.data), crate::table::six_decimals(row.load_pf));
        let task = Task::Pulse { pulse: p, state, slews: vec![row.slew_ns * 1e-9], loads: vec![row.load_pf * 1e-12], starts: vec![start] };
        list.push(OwnRow { label, table, slew_ns: row.slew_ns, task });
    }
    Ok(list)
}

fn compare_rows(rows: &[OwnRow], results: Vec<(Task, Output)>) -> Result<Vec<(String, Miss)>> {
    if results.len() != rows.len() {
        bail!("{} of {} rows replayed", results.len(), rows.len());
    }
    let mut compared = Vec::new();
    for (task, out) in results {
        let row = rows.iter().find(|r| same_pulse_task(&r.task, &task)).ok_or_else(|| anyhow!("a row result matches no row"))?;
        let Output::Pulse(values) = out else { bail!("{}: a row came back with another result", row.label) };
        let (width_ps, _) = only(values).ok_or_else(|| anyhow!("{}: no single width", row.label))?;
        compared.push(("constraint".to_string(), row_miss(&row.label, &row.table, row.slew_ns, width_ps / 1000.0)?));
    }
    Ok(compared)
}

fn same_pulse_task(a: &Task, b: &Task) -> bool {
    match (a, b) {
        (Task::Pulse { pulse, state, slews, loads, .. }, Task::Pulse { pulse: p, state: s, slews: w, loads: l, .. }) => pulse == p && state == s && slews == w && loads == l,
        _ => false,
    }
}

// Only a need past the written width counts against the gate.
pub fn row_miss(label: &str, table: &Table, slew_ns: f64, replayed_ns: f64) -> Result<Miss> {
    let table_ns = table.lookup(&[slew_ns])?;
    let error_ps = if replayed_ns > table_ns { error_ps(table_ns, replayed_ns) } else { 0.0 };
    Ok(Miss { arc: label.to_string(), point: vec![slew_ns], table_ns, replayed_ns, error_ps, limit_ps: CONSTRAINT_LIMIT_PS })
}

fn pulse_table(p: &Pulse, cell: &CellDesc, model: &CellModel) -> Result<Table> {
    let pin = p.pin(&cell.clock).to_string();
    let input = model.inputs.iter().find(|i| i.name == pin).ok_or_else(|| anyhow!("{pin} missing from the model"))?;
    let group = input.constraints.iter().find(|c| c.timing_type == "min_pulse_width").ok_or_else(|| anyhow!("{pin} min_pulse_width missing"))?;
    match p {
        Pulse::ClockHigh => group.rise_constraint.clone(),
        _ => group.fall_constraint.clone(),
    }
    .ok_or_else(|| anyhow!("{pin} pulse table missing"))
}

// Arcs of one related pin share their points, so one transient serves all their tables. The
// clock's arcs and a latch's D arcs are the delay family and the clear or preset pin's the
// asynchronous family.
fn delay_family(cell: &CellDesc, related: &str) -> Family {
    if related == cell.clock || (cell.is_latch() && related == cell.data) {
        Family::Delay
    } else {
        Family::Asynchronous
    }
}

fn plan_delays(plan: &mut Plan, cell: &CellDesc, model: &CellModel, wanted: &[Family], draw: &mut Option<Draw>) -> Result<()> {
    let mut points: Vec<(String, Vec<f64>)> = Vec::new();
    for output in &model.outputs {
        for arc in &output.arcs {
            let family = delay_family(cell, &arc.related_pin);
            if !model.families.contains(&family) {
                bail!("{}: {} holds a {} arc from {}, a family the model does not list", model.cell, output.name, family.name(), arc.related_pin);
            }
            if !wanted.contains(&family) {
                continue;
            }
            let table = arc.cell_rise.as_ref().or(arc.cell_fall.as_ref()).ok_or_else(|| anyhow!("{} arc has no delay table", output.name))?;
            for point in pick(table, draw) {
                points.push((arc.related_pin.clone(), point));
            }
        }
    }
    for family in [Family::Delay, Family::Asynchronous].iter().filter(|f| wanted.contains(f)) {
        let found = points.iter().any(|(related, _)| delay_family(cell, related) == *family);
        if !found {
            bail!("{}: the model lists the {} family but holds none of its arcs", model.cell, family.name());
        }
    }
    points.sort_by(|a, b| a.0.cmp(&b.0).then(a.1.partial_cmp(&b.1).unwrap_or(std::cmp::Ordering::Equal)));
    points.dedup_by(|a, b| a.0 == b.0 && a.1 == b.1);
    for (k, (related, point)) in points.iter().enumerate() {
        let (slew, load) = (point[0] * 1e-9, point[1] * 1e-12);
        if related == &cell.clock {
            for scan in cell.scan_states() {
                plan.tasks.push(Task::ClockDelay { scan, row: k, slew, loads: vec![load] });
            }
        } else if cell.is_latch() && related == &cell.data {
            plan.tasks.push(Task::DataDelay { row: k, slew, loads: vec![load] });
        } else {
            let pin = cell.asynchronous.iter().position(|a| &a.pin == related).ok_or_else(|| anyhow!("no pin {related}"))?;
            for state in asynchronous_states(cell, &cell.asynchronous[pin]) {
                plan.tasks.push(Task::AsyncDelay { pin, state, row: k, slew, loads: vec![load] });
            }
        }
    }
    plan.delay_points = points;
    Ok(())
}

// COMPARISON

fn compare_results(model: &CellModel, plan: &Plan, results: Vec<(Task, Output)>) -> Result<Vec<(String, Miss)>> {
    let mut compared = Vec::new();
    let mut pulse_widths: BTreeMap<String, Vec<Vec<f64>>> = BTreeMap::new();
    let mut delays: BTreeMap<usize, Vec<Transitions>> = BTreeMap::new();
    let mut histories: BTreeMap<usize, Vec<f64>> = BTreeMap::new();
    for (task, out) in results {
        match (task, out) {
            (Task::Constraint { row, .. }, Output::Constraint(values)) => {
                let planned = plan.planned.get(row).ok_or_else(|| anyhow!("constraint replay {row} was not planned"))?;
                let value = only(values).and_then(only).ok_or_else(|| anyhow!("{} at [{}]: the search returned no single value", planned.label, shown(&planned.point)))?;
                histories.entry(row).or_default().push(value);
            }
            (Task::Pulse { pulse, .. }, Output::Pulse(values)) => {
                pulse_widths.entry(pulse.key()).or_default().push(values.iter().map(|v| v.0).collect());
            }
            (Task::ClockDelay { row, .. }, Output::Delay(t)) | (Task::DataDelay { row, .. }, Output::Delay(t)) | (Task::AsyncDelay { row, .. }, Output::Delay(t)) => {
                let (related, point) = plan.delay_points.get(row).ok_or_else(|| anyhow!("delay replay {row} was not planned"))?;
                let transitions = only(t).ok_or_else(|| anyhow!("{related} delay at [{}]: the task returned no single transient", shown(point)))?;
                delays.entry(row).or_default().push(transitions);
            }
            (task, _) => bail!("result does not match its task {:?}", task),
        }
    }
    compare_constraints(&mut compared, plan, &histories)?;
    compare_pulses(&mut compared, plan, &pulse_widths)?;
    let constraints = compared.iter().filter(|(kind, _)| kind == "constraint").count();
    if constraints != plan.planned.len() {
        bail!("{constraints} of {} planned constraint and pulse points were compared", plan.planned.len());
    }
    compare_delays(&mut compared, model, plan, &delays)?;

    // Results come back in the order the workers finish; a fixed order keeps the report
    // and the worst of equal errors the same from run to run.
    compared.sort_by(|a, b| {
        (a.0.as_str(), a.1.arc.as_str())
            .cmp(&(b.0.as_str(), b.1.arc.as_str()))
            .then(a.1.point.partial_cmp(&b.1.point).unwrap_or(std::cmp::Ordering::Equal))
    });
    Ok(compared)
}

// Recovery and removal against the binding value over both clock histories, as the tables
// were written.
fn compare_constraints(compared: &mut Vec<(String, Miss)>, plan: &Plan, histories: &BTreeMap<usize, Vec<f64>>) -> Result<()> {
    for (row, values) in histories {
        let planned = plan.planned.get(*row).ok_or_else(|| anyhow!("constraint replay {row} was not planned"))?;
        if values.len() != plan.conditions {
            bail!("{} at [{}]: {} of the {} searched conditions replayed", planned.label, shown(&planned.point), values.len(), plan.conditions);
        }
        compared.push(compare(planned.kind, planned.label.clone(), &planned.table, &planned.point, pulse_reduce::binding(values)? / 1000.0)?);
    }
    Ok(())
}

fn compare_pulses(compared: &mut Vec<(String, Miss)>, plan: &Plan, pulse_widths: &BTreeMap<String, Vec<Vec<f64>>>) -> Result<()> {
    for planned in &plan.planned {
        let Some(key) = &planned.pulse else { continue };
        let states = pulse_widths.get(key).ok_or_else(|| anyhow!("{key} replay missing"))?;
        let list = plan.pulse_lists.get(key).ok_or_else(|| anyhow!("{key} points lost"))?;
        let index = list.iter().position(|p| p == &planned.point).ok_or_else(|| anyhow!("pulse point lost"))?;
        let widths: Vec<f64> = states.iter().map(|s| s[index]).collect();
        compared.push(compare("constraint", planned.label.clone(), &planned.table, &planned.point, pulse_reduce::required(&widths)? / 1000.0)?);
    }
    Ok(())
}

// Delays and slews against the slowest side state, as the tables were written.
fn compare_delays(compared: &mut Vec<(String, Miss)>, model: &CellModel, plan: &Plan, delays: &BTreeMap<usize, Vec<Transitions>>) -> Result<()> {
    for (k, (related, point)) in plan.delay_points.iter().enumerate() {
        let states = delays.get(&k).ok_or_else(|| anyhow!("delay replay {k} missing"))?;
        for output in &model.outputs {
            for arc in output.arcs.iter().filter(|a| &a.related_pin == related) {
                for (rising, delay_table, slew_table) in [(true, &arc.cell_rise, &arc.rise_transition), (false, &arc.cell_fall, &arc.fall_transition)] {
                    let (Some(delay_table), Some(slew_table)) = (delay_table, slew_table) else { continue };
                    // An open latch's release moves Q in one state alone, so each edge takes
                    // the states that have it, and at least one must; on a flop every state must.
                    let key = (output.name.clone(), rising);
                    let mut delays_ns = Vec::new();
                    let mut slews_ns = Vec::new();
                    for t in states.iter().filter_map(|s| s.get(&key)) {
                        delays_ns.push(t.delay * 1e9);
                        slews_ns.push(t.slew * 1e9);
                    }
                    if delays_ns.is_empty() || (model.storage.group != "latch" && delays_ns.len() != states.len()) {
                        bail!("{} edge missing in replay", output.name);
                    }
                    let edge = if rising { "rise" } else { "fall" };
                    compared.push(compare("delay", format!("{} {} cell_{edge}", output.name, related), delay_table, point, pulse_reduce::slowest(&delays_ns)?)?);
                    compared.push(compare("slew", format!("{} {} {edge}_transition", output.name, related), slew_table, point, pulse_reduce::slowest(&slews_ns)?)?);
                }
            }
        }
    }
    Ok(())
}

// REPORTS
// The verdict and the text table beside the per-cell file, or the score of a draw, each with
// histograms of error over limit per kind.
fn write_reports(lib_path: &Path, seed: Option<u64>, verdict: &Verdict, compared: &[(String, Miss)]) -> Result<()> {
    let mut report = report(verdict, compared);
    let mut kinds: BTreeMap<&str, Vec<f64>> = BTreeMap::new();
    for (kind, m) in compared {
        kinds.entry(kind.as_str()).or_default().push(m.error_ps / m.limit_ps);
    }
    for (kind, shares) in &kinds {
        let counts = crate::histogram::bins(shares);
        report.push_str(&format!("histogram of error over limit, {}\n", crate::histogram::text(kind, &counts)));
        let suffix = match seed {
            Some(seed) => format!("score.{seed}.{kind}.png"),
            None => format!("replay.{kind}.png"),
        };
        std::fs::write(lib_path.with_extension(suffix), crate::histogram::png(&counts))?;
    }
    match seed {
        Some(seed) => std::fs::write(lib_path.with_extension(format!("score.{seed}.txt")), &report)?,
        None => {
            std::fs::write(verdict_path(lib_path), serde_json::to_string_pretty(verdict)?)?;
            std::fs::write(lib_path.with_extension("replay.txt"), &report)?;
        }
    }
    print!("{report}");
    Ok(())
}

// A short text table: every compared point, then the worst per kind.
pub fn report(verdict: &Verdict, compared: &[(String, Miss)]) -> String {
    let mut out = format!(
        "replay {} {} {} netlist, {} points: {}\n",
        verdict.cell,
        verdict.corner,
        verdict.netlist,
        verdict.points,
        if verdict.passed { "PASS" } else { "FAIL" }
    );
    out.push_str(&format!("{:<44} {:<22} {:>10} {:>10} {:>8} {:>6}\n", "arc", "point", "table ns", "ngspice ns", "err ps", "limit"));
    for (_, m) in compared {
        let point: Vec<String> = m.point.iter().map(|x| format!("{:.4}", x)).collect();
        out.push_str(&format!("{:<44} {:<22} {:>10.4} {:>10.4} {:>8.2} {:>6.1}\n", m.arc, point.join(","), m.table_ns, m.replayed_ns, m.error_ps, m.limit_ps));
    }
    for (kind, m) in &verdict.worst {
        out.push_str(&format!("worst {kind}: {:.2} ps against {:.1} ps at {} [{}]\n", m.error_ps, m.limit_ps, m.arc, shown(&m.point)));
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::constraint::History;
    use crate::table::Axis;

    fn miss(error_ps: f64, limit_ps: f64) -> Miss {
        Miss { arc: "a".into(), point: vec![0.1], table_ns: 0.0, replayed_ns: 0.0, error_ps, limit_ps }
    }

    #[test]
    fn unseen_points_fall_in_every_interval() {
        let points = unseen(&[0.0, 3.0, 6.0, 9.0]);
        assert_eq!(points, vec![1.0, 2.0, 4.0, 7.0, 8.0]);
        for pair in [0.0, 3.0, 6.0, 9.0].windows(2) {
            assert!(points.iter().any(|p| *p > pair[0] && *p < pair[1]));
        }
    }

    #[test]
    fn draw_survivors_are_read_for_their_own_cell_and_corner() {
        let pending = "garace:draw:cell_a/plain/ss_125C_1v62  RESET_B recovery_rising at RESET_B 1.339 ns, CLK 0.0995 ns: 5.00 ps\n\
                       garace:draw:cell_a/extracted/ss_125C_1v62  RESET_B recovery_rising at RESET_B 1.0 ns, CLK 0.5 ns: 6 ps\n";
        let list = survivors(pending, "cell_a", "plain", "ss_125C_1v62").unwrap();
        assert_eq!(list.len(), 1);
        let table = Table::new(
            vec![
                Axis { variable: "related_pin_transition".into(), index: vec![0.01, 1.5] },
                Axis { variable: "constrained_pin_transition".into(), index: vec![0.01, 1.5] },
            ],
            vec![0.1, 0.2, 0.3, 0.4],
        )
        .unwrap();
        assert_eq!(list[0].point(&table, "RESET_B", "CLK").unwrap(), vec![0.0995, 1.339]);
        assert!(survivors(pending, "cell_b", "plain", "ss_125C_1v62").unwrap().is_empty());
        assert!(survivors("garace:draw:cell_a/plain/ss_125C_1v62  RESET_B recovery_rising at RESET_B 1.339, CLK 0.0995 ns: x\n", "cell_a", "plain", "ss_125C_1v62").is_err());
        assert!(survivors("garace:draw:cell_a/plain/ss_125C_1v62  found one\n", "cell_a", "plain", "ss_125C_1v62").is_err());
    }

    #[test]
    fn two_axis_points_lie_off_the_grid_and_use_every_interval() {
        let (x, y) = (vec![0.0, 3.0, 9.0, 12.0], vec![1.0, 2.0, 4.0]);
        let table = Table::new(vec![Axis { variable: "x".into(), index: x.clone() }, Axis { variable: "y".into(), index: y.clone() }], vec![0.0; 12]).unwrap();
        let list = points(&table);
        assert_eq!(list.len(), (3 + 2) + (2 + 2) + 1);
        assert!(list.contains(&vec![10.5, 3.0]), "no centre of the last cell in {list:?}");
        let off = |v: f64, index: &[f64]| index.iter().all(|g| (v - g).abs() > 1e-9);
        assert!(list.iter().all(|p| off(p[0], &x) && off(p[1], &y)), "{list:?}");
        for (k, index) in [&x, &y].into_iter().enumerate() {
            for pair in index.windows(2) {
                let inside = list.iter().filter(|p| p[k] > pair[0] && p[k] < pair[1]).count();
                assert!(inside >= 2, "interval {pair:?} of axis {k} has {inside} points");
            }
        }
    }

    #[test]
    fn random_draw_stays_inside_the_grid_and_repeats_with_its_seed() {
        let table = Table::new(
            vec![Axis { variable: "x".into(), index: vec![0.01, 0.5, 1.5] }, Axis { variable: "y".into(), index: vec![0.02, 0.4] }],
            vec![0.0; 6],
        )
        .unwrap();
        let first = Draw::new(7).points(&table);
        assert_eq!(first, Draw::new(7).points(&table));
        assert_ne!(first, Draw::new(8).points(&table));
        assert_eq!(first.len(), points(&table).len());
        for p in &first {
            assert!(p[0] >= 0.01 && p[0] <= 1.5 && p[1] >= 0.02 && p[1] <= 0.4);
        }
    }

    fn request(build: &Path) -> Request {
        crate::resolve::test_request(&PathBuf::from(env!("CARGO_MANIFEST_DIR")), build, "ss_125C_1v62")
    }

    #[test]
    fn replay_that_errors_leaves_a_failing_verdict_and_no_liberty() {
        let build = tempfile::tempdir().unwrap();
        let request = request(build.path());
        let (model, lib) = paths(build.path(), "sky130", "plain", "ss_125C_1v62", "sky130_fd_sc_hd__dfrtp_1");
        for file in [&model, &lib] {
            std::fs::create_dir_all(file.parent().unwrap()).unwrap();
        }
        std::fs::write(&model, "{ \"cell\": 3").unwrap();
        std::fs::write(&lib, "library (unchecked) { }\n").unwrap();
        assert!(replay(&request, None, &[]).is_err());
        assert!(!lib.exists(), "an unchecked per-cell file is left behind");
        let verdict: Verdict = serde_json::from_str(&std::fs::read_to_string(verdict_path(&lib)).unwrap()).unwrap();
        assert!(!verdict.passed && verdict.points == 0);
        assert!(verdict.error.as_deref().unwrap_or_default().starts_with("replay failed: garbled model"), "{verdict:?}");

        // a draw is a score, and leaves the file to the gate
        std::fs::write(&lib, "library (unchecked) { }\n").unwrap();
        assert!(replay(&request, Some(1), &[]).is_err());
        assert!(lib.exists());

        // so does a replay of one family, which writes no verdict
        std::fs::remove_file(verdict_path(&lib)).unwrap();
        let mut one = request.clone();
        one.families = vec![Family::Recovery];
        assert!(replay(&one, None, &[]).is_err());
        assert!(lib.exists() && !verdict_path(&lib).exists());
    }

    #[test]
    fn missing_and_garbled_models_fail_before_any_simulation() {
        let build = tempfile::tempdir().unwrap();
        let request = request(build.path());
        let error = replay(&request, None, &[]).unwrap_err().to_string();
        assert!(error.contains("no characterised model"), "{error}");
        let (model, _) = paths(build.path(), "sky130", "plain", "ss_125C_1v62", "sky130_fd_sc_hd__dfrtp_1");
        std::fs::create_dir_all(model.parent().unwrap()).unwrap();
        std::fs::write(&model, "{ \"cell\": 3").unwrap();
        let error = replay(&request, None, &[]).unwrap_err().to_string();
        assert!(error.contains("garbled model"), "{error}");
    }

    #[test]
    fn constraint_gate_just_past_the_limit() {
        assert!(judge(&[("constraint".into(), miss(4.9, CONSTRAINT_LIMIT_PS))]).0);
        assert!(!judge(&[("constraint".into(), miss(5.1, CONSTRAINT_LIMIT_PS))]).0);
    }

    #[test]
    fn misses_name_only_the_kinds_past_their_limit() {
        let (passed, worst) = judge(&[
            ("delay".into(), Miss { arc: "Q CLK cell_rise".into(), ..miss(1.0, 2.0) }),
            ("constraint".into(), Miss { arc: "RESET_B recovery_rising".into(), ..miss(48.0, CONSTRAINT_LIMIT_PS) }),
        ]);
        let verdict = Verdict {
            cell: "c".into(),
            kit: "sky130".into(),
            corner: "tt_025C_1v80".into(),
            netlist: "extracted".into(),
            run: "r".into(),
            points: 2,
            passed,
            worst,
            error: None,
        };
        assert_eq!(verdict.misses(), ["at RESET_B recovery_rising [0.100000], constraint 48.00 ps against 5.0 ps"]);
    }

    #[test]
    fn error_of_exactly_the_limit_passes() {
        // 0.2025 - 0.1975 ns is 5.000000000000004 ps in binary floating point
        assert!((0.2025f64 - 0.1975) * 1000.0 > 5.0);
        assert_eq!(error_ps(0.2025, 0.1975), 5.0);
        assert_eq!(error_ps(0.1975, 0.2025), 5.0);
        assert!(judge(&[("constraint".into(), miss(error_ps(0.2025, 0.1975), CONSTRAINT_LIMIT_PS))]).0);
        assert!(!judge(&[("constraint".into(), miss(error_ps(0.20251, 0.1975), CONSTRAINT_LIMIT_PS))]).0);
        assert_eq!(error_ps(0.2025, 0.19749), 5.01);
    }

    #[test]
    fn delay_limit_is_the_larger_of_five_percent_and_two_ps() {
        assert_eq!(limit_ps("delay", 0.010), 2.0);
        assert!((limit_ps("delay", 0.100) - 5.0).abs() < 1e-12);
        assert!((limit_ps("slew", -0.100) - 5.0).abs() < 1e-12);
    }

    #[test]
    fn worst_is_kept_in_either_order() {
        let a = ("delay".to_string(), miss(1.0, 2.0));
        let b = ("delay".to_string(), miss(3.0, 4.0));
        assert_eq!(judge(&[a.clone(), b.clone()]).1["delay"].error_ps, 3.0);
        assert_eq!(judge(&[b, a]).1["delay"].error_ps, 3.0);
    }

    #[test]
    fn nothing_compared_is_no_pass() {
        assert!(!judge(&[]).0);
    }

    #[test]
    fn not_a_number_fails() {
        assert!(!judge(&[("delay".into(), miss(f64::NAN, 2.0))]).0);
    }

    #[test]
    fn narrowed_model_plans_only_its_families() {
        let cell = crate::cell::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")), crate::corner::KitName::Sky130, "sky130_fd_sc_hd__dfrtp_1").unwrap();
        let mut model = crate::liberty::write::tests::flop("sky130_fd_sc_hd__dfrtp_1", "test");
        for input in &mut model.inputs {
            input.constraints.retain(|c| c.timing_type == "min_pulse_width");
        }
        let mut plan = Plan::default();
        assert!(plan_constraints(&mut plan, &cell, &model, &Family::ALL, &mut None, &[]).is_err());
        model.families = vec![Family::Pulse];
        let mut plan = Plan::default();
        plan_constraints(&mut plan, &cell, &model, &[Family::Pulse], &mut None, &[]).unwrap();
        assert!(plan.tasks.is_empty());

        // a replay of recovery alone plans recovery points and no removal point
        let model = crate::liberty::write::tests::flop("sky130_fd_sc_hd__dfrtp_1", "test");
        let mut plan = Plan::default();
        plan_constraints(&mut plan, &cell, &model, &[Family::Recovery], &mut None, &[]).unwrap();
        assert!(!plan.planned.is_empty());
        assert!(plan.planned.iter().all(|p| p.label.ends_with("recovery_rising")));
    }

    #[test]
    fn constraint_points_take_the_larger_history_and_need_both() {
        let cell = crate::cell::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")), crate::corner::KitName::Sky130, "sky130_fd_sc_hd__dfrtp_1").unwrap();
        let model = crate::liberty::write::tests::flop("sky130_fd_sc_hd__dfrtp_1", "test");
        let mut plan = Plan::default();
        plan_constraints(&mut plan, &cell, &model, &[Family::Recovery], &mut None, &[]).unwrap();
        assert_eq!(plan.tasks.len(), 2 * plan.planned.len());
        let value = |history: &History, order: bool| match (history, order) {
            (History::Rest, true) | (History::Pulse { .. }, false) => 100.0,
            _ => 125.0,
        };
        for order in [true, false] {
            let results: Vec<(Task, Output)> = plan
                .tasks
                .iter()
                .map(|t| match t {
                    Task::Constraint { history, .. } => (t.clone(), Output::Constraint(vec![vec![value(history, order)]])),
                    other => panic!("{other:?}"),
                })
                .collect();
            let compared = compare_results(&model, &plan, results).unwrap();
            assert!(compared.iter().all(|(_, m)| m.replayed_ns == 0.125), "{order}");
        }
        let mut results: Vec<(Task, Output)> = plan.tasks.iter().map(|t| (t.clone(), Output::Constraint(vec![vec![100.0]]))).collect();
        results.pop();
        let error = compare_results(&model, &plan, results).unwrap_err().to_string();
        assert!(error.contains("1 of the 2 searched conditions"), "{error}");
    }

    #[test]
    fn empty_replay_result_names_its_point() {
        let cell = crate::cell::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")), crate::corner::KitName::Sky130, "sky130_fd_sc_hd__dfrtp_1").unwrap();
        let model = crate::liberty::write::tests::flop("sky130_fd_sc_hd__dfrtp_1", "test");
        let mut plan = Plan::default();
        plan_constraints(&mut plan, &cell, &model, &[Family::Recovery], &mut None, &[]).unwrap();
        let last = plan.tasks.len() - 1;
        let results: Vec<(Task, Output)> = plan.tasks.iter().enumerate().map(|(i, t)| (t.clone(), Output::Constraint(if i == last { vec![] } else { vec![vec![100.0]] }))).collect();
        let planned = plan.planned.last().unwrap();
        let error = compare_results(&model, &plan, results).unwrap_err().to_string();
        assert!(error.contains(&format!("{} at [{}]", planned.label, shown(&planned.point))), "{error}");

        let mut plan = Plan::default();
        plan_delays(&mut plan, &cell, &model, &[Family::Delay], &mut None).unwrap();
        let results: Vec<(Task, Output)> = plan.tasks.iter().map(|t| (t.clone(), Output::Delay(Vec::new()))).collect();
        let error = compare_results(&model, &plan, results).unwrap_err().to_string();
        assert!(error.contains(&format!("CLK delay at [{}]", shown(&plan.delay_points[0].1))), "{error}");
    }

    #[test]
    fn delay_families_plan_only_their_own_arcs() {
        let cell = crate::cell::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")), crate::corner::KitName::Sky130, "sky130_fd_sc_hd__dfrtp_1").unwrap();
        let model = crate::liberty::write::tests::flop("sky130_fd_sc_hd__dfrtp_1", "test");
        for (wanted, clock, clear) in [(vec![Family::Delay], true, false), (vec![Family::Asynchronous], false, true), (vec![Family::Delay, Family::Asynchronous], true, true)] {
            let mut plan = Plan::default();
            plan_delays(&mut plan, &cell, &model, &wanted, &mut None).unwrap();
            assert_eq!(plan.tasks.iter().any(|t| matches!(t, Task::ClockDelay { .. })), clock, "{wanted:?}");
            assert_eq!(plan.tasks.iter().any(|t| matches!(t, Task::AsyncDelay { .. })), clear, "{wanted:?}");
        }

        // a family listed without its arcs fails
        let mut clock_only = model.clone();
        for output in &mut clock_only.outputs {
            output.arcs.retain(|a| a.related_pin == cell.clock);
        }
        let mut plan = Plan::default();
        assert!(plan_delays(&mut plan, &cell, &clock_only, &[Family::Delay, Family::Asynchronous], &mut None).is_err());
        let mut plan = Plan::default();
        plan_delays(&mut plan, &cell, &clock_only, &[Family::Delay], &mut None).unwrap();

        // clear arcs in a model that does not list their family fail, as in a model written
        // before the two delay families were apart
        let mut unlisted = model.clone();
        unlisted.families.retain(|f| *f != Family::Asynchronous);
        let mut plan = Plan::default();
        assert!(plan_delays(&mut plan, &cell, &unlisted, &[Family::Delay], &mut None).is_err());
    }

    #[test]
    fn pulse_replay_loads_are_the_ends_and_the_midpoints() {
        let loads = replay_loads(&[5e-16, 2.5e-14, 1.7e-13]).unwrap();
        assert_eq!(loads.len(), 4);
        assert_eq!((loads[0], loads[3]), (5e-16, 1.7e-13));
        assert!((loads[1] - 1.275e-14).abs() < 1e-27 && (loads[2] - 9.75e-14).abs() < 1e-27);
        assert!(replay_loads(&[5e-16]).is_err());
        assert!(replay_loads(&[]).is_err());
    }

    // ROWS

    fn rows_in(text: &str) -> Result<Vec<PulseRow>> {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("rows.toml");
        std::fs::write(&path, text).unwrap();
        read_rows(&path)
    }

    const ROW: &str = "[[pulse]]\nkit = \"sky130\"\nnetlist = \"plain\"\ncorner = \"ss_125C_1v62\"\ncell = \"sky130_fd_sc_hd__dfrtp_1\"\npulse = \"RESET_B low\"\nstored = true\nclock = true\ndata = true\nslew_ns = 0.0214\nload_pf = 0.05\n";

    #[test]
    fn committed_rows_read() {
        let rows = read_rows(&PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/replay/pulses.toml")).unwrap();
        assert!(rows.iter().any(|r| r.netlist == "extracted" && r.corner == "tt_025C_1v80" && r.pulse == "RESET_B low" && r.clock && r.load_pf == 0.05));
    }

    #[test]
    fn missing_and_garbled_rows_fail() {
        assert!(read_rows(Path::new("/nonexistent/rows.toml")).is_err());
        assert!(rows_in(&ROW.replace("load_pf = 0.05", "")).is_err());
        assert!(rows_in(&ROW.replace("load_pf = 0.05", "load_pf = -0.05")).is_err());
        assert!(rows_in(&ROW.replace("slew_ns = 0.0214", "slew_ns = 0.0")).is_err());
        assert!(rows_in(&ROW.replace("stored = true", "stored = 1")).is_err());
        assert!(rows_in(&format!("{ROW}width = 3\n")).is_err());
        assert_eq!(rows_in(ROW).unwrap().len(), 1);
    }

    #[test]
    fn rows_plan_their_own_cell_and_refuse_a_state_not_searched() {
        let build = tempfile::tempdir().unwrap();
        let request = request(build.path());
        let cell = crate::cell::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")), crate::corner::KitName::Sky130, "sky130_fd_sc_hd__dfrtp_1").unwrap();
        let model = crate::liberty::write::tests::flop("sky130_fd_sc_hd__dfrtp_1", "test");
        let row = rows_in(ROW).unwrap().remove(0);
        let planned = plan_rows(std::slice::from_ref(&row), &request, &cell, &model).unwrap();
        assert_eq!(planned.len(), 1);
        match &planned[0].task {
            Task::Pulse { loads, slews, state, .. } => {
                assert!((loads[0] - 0.05e-12).abs() < 1e-27 && loads.len() == 1);
                assert!((slews[0] - 0.0214e-9).abs() < 1e-24 && slews.len() == 1);
                assert!(state.clock && state.stored && state.data);
            }
            other => panic!("{other:?}"),
        }
        let other_corner = PulseRow { corner: "tt_025C_1v80".into(), ..row.clone() };
        assert!(plan_rows(&[other_corner], &request, &cell, &model).unwrap().is_empty());
        // a clear pulse starts from a stored one
        assert!(plan_rows(&[PulseRow { stored: false, ..row.clone() }], &request, &cell, &model).is_err());
        assert!(plan_rows(&[PulseRow { pulse: "SET_B low".into(), ..row }], &request, &cell, &model).is_err());
    }

    // The row's table rises from 0.5 to 0.7 ns over its slews; off the grid at 0.0214 ns.
    #[test]
    fn a_row_misses_only_past_the_written_width_plus_the_gate() {
        let table = Table::new(vec![Axis::new("related_pin_transition", vec![0.01, 0.5, 1.5])], vec![0.26, 0.5, 0.7]).unwrap();
        let written = table.lookup(&[0.0214]).unwrap();
        assert!((written - (0.26 + 0.24 * 0.0114 / 0.49)).abs() < 1e-12);
        let judged = |replayed_ns: f64| row_miss("RESET_B low", &table, 0.0214, replayed_ns).unwrap();
        assert_eq!(judged(written - 0.040).error_ps, 0.0);
        assert!(judge(&[("constraint".into(), judged(written + 0.0049))]).0);
        assert!(judge(&[("constraint".into(), judged(written + 0.005))]).0);
        assert!(!judge(&[("constraint".into(), judged(written + 0.0051))]).0);
    }

    #[test]
    fn every_planned_pulse_point_is_compared() {
        let cell = crate::cell::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")), crate::corner::KitName::Sky130, "sky130_fd_sc_hd__dfrtp_1").unwrap();
        let mut model = crate::liberty::write::tests::flop("sky130_fd_sc_hd__dfrtp_1", "test");
        model.families = vec![Family::Pulse];
        let mut plan = Plan::default();
        plan_pulses(&mut plan, &cell, &model, &mut None, &[5e-16, 1.7e-13]).unwrap();
        assert!(!plan.planned.is_empty());
        let results = |without: Option<&str>| -> Vec<(Task, Output)> {
            plan.tasks
                .iter()
                .filter(|task| !matches!(task, Task::Pulse { pulse, .. } if Some(pulse.key().as_str()) == without))
                .map(|task| match task {
                    Task::Pulse { slews, .. } => (task.clone(), Output::Pulse(slews.iter().map(|_| (300.0, false)).collect())),
                    other => panic!("{other:?}"),
                })
                .collect()
        };
        let compared = compare_results(&model, &plan, results(None)).unwrap();
        assert_eq!(compared.len(), plan.planned.len());
        assert!(compared.iter().all(|(_, miss)| miss.arc.ends_with("pulse width")));

        // a pulse whose every side state is missing leaves its points uncompared
        let key = plan.planned[0].pulse.clone().unwrap();
        assert!(compare_results(&model, &plan, results(Some(&key))).is_err());
    }
}
