use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::arcs::constraint::{conditions, History, Kind};
use crate::arcs::delay::{self, Transitions};
use crate::arcs::pulse::{self, Pulse};
use crate::arcs::pulse_reduce;
use crate::arcs::rest;
use crate::cell::CellDesc;
use crate::deck::write_deck;
use crate::liberty::cell::write_cell;
use crate::liberty::kit::leakage_unit;
use crate::liberty::write::fixed;
use crate::model::{CellModel, Constraint, DelayArc, Family, InputPin, Leakage, OutputPin, PgPin, Storage};
use crate::pool::{self, run_pool, Output, Task};
use crate::resolve::{chosen_grid, constraint_slews, grids, kind_index, paths, resolve, seconds, sharpest_related, Grids, Job, Request};
use crate::table::Table;
use crate::verdict::{verdict_path, Verdict};

// A characterisation that fails leaves a failing verdict with its error in place of the
// per-cell file, so merge lists the cell as left out and keeps the others of the corner.
pub fn characterise(request: &Request) -> Result<PathBuf> {
    let (_, lib_path) = paths(&request.build, request.kit.as_str(), &request.netlist, &request.corner.name, &request.cell);
    let verdict = verdict_path(&lib_path);
    for stale in [&lib_path, &verdict] {
        if stale.exists() {
            std::fs::remove_file(stale)?;
        }
    }
    let outcome = refinement_findings(request, &lib_path).and_then(|_| characterise_cell(request));
    if let Err(error) = &outcome {
        let failed = Verdict::failed(request, &format!("characterisation failed: {error:#}"));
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

// ONE CELL

fn characterise_cell(request: &Request) -> Result<PathBuf> {
    let job = resolve(request)?;
    eprintln!("{} at {}, {} of the {} library", job.cell.cell, job.corner.name, job.kit.corner_kind(&job.corner.name), job.kit.library);
    let deck = write_deck(&job.cell_deck(&request.netlist)?)?;
    let grids = grids(&job)?;
    let mut list = tasks(&job, &grids)?;
    list.retain(|t| family(t).is_none_or(|f| request.families.contains(&f)));
    if !request.only.is_empty() {
        list.retain(|t| matches!(t, Task::Constraint { kind, .. } if request.only.contains(kind)));
    }
    let results = run_pool(&job, &deck, grids.constraint_load()?, list, request.jobs)?;
    let (model_path, lib_path) = paths(&request.build, &job.kit.kit, &request.netlist, &job.corner.name, &job.cell.cell);
    let model = if request.only.is_empty() {
        assemble(&job, &grids, results, &request.run, &request.netlist, &request.families)?
    } else {
        let text = std::fs::read_to_string(&model_path).with_context(|| format!("--only needs the model {} of a whole run", model_path.display()))?;
        let mut model: CellModel = serde_json::from_str(&text).with_context(|| format!("garbled model {}", model_path.display()))?;
        replace_constraints(&mut model, &job, &grids, results, &request.run)?;
        model
    };
    std::fs::create_dir_all(model_path.parent().ok_or_else(|| anyhow!("no folder"))?)?;
    std::fs::write(&model_path, serde_json::to_string_pretty(&model)?)?;
    write_cell(&job.library_header(&request.netlist)?, &model, &lib_path)?;
    Ok(lib_path)
}

// The per-cell Liberty from the tables a characterisation left, with no simulation.
pub fn rewrite_liberty(request: &Request) -> Result<PathBuf> {
    let job = resolve(request)?;
    let (model_path, lib_path) = paths(&request.build, &job.kit.kit, &request.netlist, &job.corner.name, &job.cell.cell);
    let text = std::fs::read_to_string(&model_path).with_context(|| format!("no characterised model {}", model_path.display()))?;
    let model: CellModel = serde_json::from_str(&text).with_context(|| format!("garbled model {}", model_path.display()))?;
    write_cell(&job.library_header(&request.netlist)?, &model, &lib_path)?;
    Ok(lib_path)
}

// TASKS

// Each clock history is a table of its own, searched row by row in one task, so a point
// starts from its neighbours in the same history. The tables go first and the shorter tasks
// fill the free workers.
fn tasks(job: &Job, grids: &Grids) -> Result<Vec<Task>> {
    let cell = &job.cell;
    let mut list = Vec::new();
    for (k, pair) in grids.constraint_axes.iter().enumerate() {
        for kind in [Kind::Recovery, Kind::Removal] {
            let axes = &pair[kind_index(kind)];
            for c in conditions(cell, sharpest_related(axes)?) {
                let slews = (0..axes[0].index.len())
                    .map(|row| (0..axes[1].index.len()).map(|column| constraint_slews(axes, row, column)).collect())
                    .collect();
                list.push(Task::Constraint { kind, pin: k, history: c.history, scan: c.scan, row: 0, slews, start: crate::search::Start::wide(0.0) });
            }
        }
    }
    for p in pulse::pulses(cell) {
        let slews = grids.pulse_axes.get(&p.key()).map(|a| seconds(&a.index)).unwrap_or_default();
        for state in p.side_states(cell)? {
            list.push(Task::Pulse { pulse: p.clone(), state, slews: slews.clone(), loads: grids.pulse_loads.clone(), starts: Vec::new() });
        }
    }
    for scan in cell.scan_states() {
        for (row, slew) in grids.clock_delay.0.iter().enumerate() {
            list.push(Task::ClockDelay { scan, row, slew: *slew, loads: grids.clock_delay.1.clone() });
        }
    }
    if let Some((slews, loads)) = &grids.data_delay {
        for (row, slew) in slews.iter().enumerate() {
            list.push(Task::DataDelay { row, slew: *slew, loads: loads.clone() });
        }
    }
    for (k, axes) in grids.async_delay.iter().enumerate() {
        for state in delay::asynchronous_states(cell, &cell.asynchronous[k]) {
            for (row, slew) in axes.0.iter().enumerate() {
                list.push(Task::AsyncDelay { pin: k, state, row, slew: *slew, loads: axes.1.clone() });
            }
        }
    }
    for pin in cell.inputs() {
        list.push(Task::Capacitance { pin });
    }
    for (asserted, state) in rest::leakage_states(cell) {
        list.push(Task::Leakage { asserted, state });
    }
    if both_pins(cell) {
        for stored in [false, true] {
            list.push(Task::ClearPreset { stored });
        }
    }
    if !cell.is_latch() {
        for (stored, levels) in rest::capture_cases(cell)? {
            list.push(Task::NextState { stored, levels });
        }
    }
    Ok(list)
}

// The family a task belongs to; capacitance and leakage belong to none and always run.
fn family(task: &Task) -> Option<Family> {
    match task {
        Task::Constraint { kind: Kind::Recovery, .. } => Some(Family::Recovery),
        Task::Constraint { kind: Kind::Removal, .. } => Some(Family::Removal),
        Task::Pulse { .. } => Some(Family::Pulse),
        Task::ClockDelay { .. } | Task::DataDelay { .. } => Some(Family::Delay),
        Task::AsyncDelay { .. } => Some(Family::Asynchronous),
        Task::Capacitance { .. } | Task::Leakage { .. } | Task::ClearPreset { .. } | Task::NextState { .. } => None,
    }
}

// ASSEMBLY
// Results by table, in the units the tasks return them.
#[derive(Default)]
struct Sorted {
    // One row over the loads for each scan enable level.
    clock_rows: BTreeMap<usize, Vec<Vec<Transitions>>>,
    data_rows: BTreeMap<usize, Vec<Transitions>>,
    async_rows: BTreeMap<(usize, usize), Vec<Vec<Transitions>>>,
    constraint_tables: ConstraintTables,
    pulse_rows: BTreeMap<String, Vec<Vec<(f64, bool)>>>,
    capacitances: BTreeMap<String, (f64, f64)>,
    leakage: Vec<(String, f64)>,
    // Output levels with both pins asserted, from a stored 0 and a stored 1.
    both_asserted: [Option<Vec<(String, f64)>>; 2],
    // Q after one clock edge, by stored value and data pin levels.
    captures: Vec<(bool, Vec<(String, bool)>, f64)>,
}

fn sort_results(results: Vec<(Task, Output)>) -> Result<Sorted> {
    let mut sorted = Sorted::default();
    for (task, out) in results {
        match (task, out) {
            (Task::ClockDelay { row: slew, .. }, Output::Delay(row)) => {
                sorted.clock_rows.entry(slew).or_default().push(row);
            }
            (Task::DataDelay { row: slew, .. }, Output::Delay(row)) => {
                sorted.data_rows.insert(slew, row);
            }
            (Task::AsyncDelay { pin, row: slew, .. }, Output::Delay(row)) => {
                sorted.async_rows.entry((pin, slew)).or_default().push(row);
            }
            (Task::Constraint { kind, pin, history, scan, .. }, Output::Constraint(values)) => {
                sorted.constraint_tables.insert((pin, kind_index(kind), history_index(history), scan_index(scan)), values);
            }
            (Task::Pulse { pulse, .. }, Output::Pulse(values)) => {
                sorted.pulse_rows.entry(pulse.key()).or_default().push(values);
            }
            (Task::Capacitance { pin }, Output::Capacitance(r, f)) => {
                sorted.capacitances.insert(pin, (r, f));
            }
            (Task::Leakage { .. }, Output::Leakage(when, power)) => sorted.leakage.push((when, power)),
            (Task::ClearPreset { stored }, Output::Levels(levels)) => sorted.both_asserted[usize::from(stored)] = Some(levels),
            (Task::NextState { stored, levels }, Output::Levels(q)) => {
                let volts = pool::only(q).map(|(_, v)| v).ok_or_else(|| anyhow!("a capture returned no single level"))?;
                sorted.captures.push((stored, levels, volts));
            }
            (task, _) => bail!("result does not match its task {:?}", task),
        }
    }
    Ok(sorted)
}

fn assemble(job: &Job, grids: &Grids, results: Vec<(Task, Output)>, run: &str, netlist_kind: &str, families: &[Family]) -> Result<CellModel> {
    let cell = &job.cell;
    let mut sorted = sort_results(results)?;
    let mut notes = Vec::new();
    let outputs = output_pins(cell, grids, &mut sorted, families.contains(&Family::Delay), families.contains(&Family::Asynchronous))?;
    let inputs = input_pins(cell, grids, &mut sorted, &mut notes, families)?;
    let leakage = leakage(job, sorted.leakage)?;
    let storage = storage(cell, &sorted.both_asserted, &sorted.captures, job.corner.vdd)?;
    notes.sort();
    notes.dedup();
    if families.contains(&Family::Pulse) {
        let loads = grids.pulse_loads.iter().map(|c| fixed(c * 1e12)).collect::<Result<Vec<_>>>()?;
        notes.insert(0, format!("pulse loads: {} pF on every output", loads.join(", ")));
    }
    notes.insert(0, format!("constraint load: {} pF on every output", fixed(grids.constraint_load()? * 1e12)?));
    let mut families = families.to_vec();
    families.sort();
    families.dedup();
    if families.len() < Family::ALL.len() {
        let built: Vec<&str> = families.iter().map(|f| f.name()).collect();
        let left: Vec<&str> = Family::ALL.iter().filter(|f| !families.contains(f)).map(|f| f.name()).collect();
        notes.insert(1, format!("narrowed sample: {} built here, {} left to the release build", built.join(", "), left.join(", ")));
    }
    Ok(CellModel {
        cell: cell.cell.clone(),
        kit: job.kit.kit.clone(),
        corner: job.corner.name.clone(),
        netlist: netlist_kind.into(),
        run: run.into(),
        area: job.kit_cell.area,
        pg_pins: pg_pins(cell, job.corner.vdd),
        inputs,
        outputs,
        storage,
        leakage,
        notes,
        families,
    })
}

// DELAY TABLES

fn output_pins(cell: &CellDesc, grids: &Grids, sorted: &mut Sorted, clock: bool, asynchronous: bool) -> Result<Vec<OutputPin>> {
    let clock_axes = delay::axes_ns(&grids.clock_delay.0, &grids.clock_delay.1);
    // A scan flop's clock arcs are the slower of its two scan enable levels at each point.
    let clock_table: Vec<Vec<Transitions>> = if clock {
        let levels = cell.scan_states().len();
        let loads = grids.clock_delay.1.len();
        (0..grids.clock_delay.0.len())
            .map(|i| {
                let states = sorted.clock_rows.remove(&i).ok_or_else(|| anyhow!("clock delay row {i} missing"))?;
                if states.len() != levels {
                    bail!("clock delay row {i} came back at {} of {levels} scan enable levels", states.len());
                }
                (0..loads).map(|load| delay::slowest_state(cell, &states, load)).collect()
            })
            .collect::<Result<_>>()?
    } else {
        Vec::new()
    };
    // A latch's D reaches Q only while GATE is open, and its table rows come with the clock's.
    let data_table = match (&grids.data_delay, clock) {
        (Some((slews, loads)), true) => {
            let rows = (0..slews.len()).map(|i| sorted.data_rows.remove(&i).ok_or_else(|| anyhow!("{} delay row {i} missing", cell.data))).collect::<Result<Vec<_>>>()?;
            Some((rows, delay::axes_ns(slews, loads)))
        }
        _ => None,
    };
    let mut outputs = Vec::new();
    for output in &cell.outputs {
        let mut arcs = Vec::new();
        if clock {
            arcs.push(both_edges(&clock_table, &clock_axes, &output.pin, &cell.clock, "rising_edge", "non_unate")?);
        }
        if let Some((rows, axes)) = &data_table {
            let sense = if output.function == cell.storage.variables[1] { "negative_unate" } else { "positive_unate" };
            arcs.push(both_edges(rows, axes, &output.pin, &cell.data, "combinational", sense)?);
        }
        if asynchronous {
            for k in 0..cell.asynchronous.len() {
                arcs.push(asynchronous_arc(cell, output, k, grids, &sorted.async_rows)?);
            }
        }
        outputs.push(OutputPin { name: output.pin.clone(), function: output.function.clone(), arcs });
    }
    Ok(outputs)
}

// An arc with a rising and a falling table on one grid.
fn both_edges(rows: &[Vec<Transitions>], axes: &[crate::table::Axis], pin: &str, related: &str, timing_type: &str, sense: &str) -> Result<DelayArc> {
    let (cell_rise, rise_transition) = delay::tables(rows, axes, pin, true)?;
    let (cell_fall, fall_transition) = delay::tables(rows, axes, pin, false)?;
    Ok(DelayArc {
        related_pin: related.into(),
        timing_type: timing_type.into(),
        timing_sense: sense.into(),
        cell_rise: Some(cell_rise),
        cell_fall: Some(cell_fall),
        rise_transition: Some(rise_transition),
        fall_transition: Some(fall_transition),
    })
}

// The slowest side state at each point of the clear or preset arc.
fn asynchronous_arc(
    cell: &CellDesc,
    output: &crate::cell::Output,
    k: usize,
    grids: &Grids,
    async_rows: &BTreeMap<(usize, usize), Vec<Vec<Transitions>>>,
) -> Result<DelayArc> {
    let a = &cell.asynchronous[k];
    let (slews, loads) = &grids.async_delay[k];
    let axes = delay::axes_ns(slews, loads);
    let mut rows = Vec::new();
    for slew in 0..slews.len() {
        let states = async_rows.get(&(k, slew)).ok_or_else(|| anyhow!("{} delay row {slew} missing", a.pin))?;
        let row = (0..loads.len()).map(|load| delay::slowest_state(cell, states, load)).collect::<Result<Vec<_>>>()?;
        rows.push(row);
    }
    // An output that the asserted pin pulls low is a clear arc of that output, one it pulls
    // high a preset arc, whatever the pin is called: Q_N of a clear pin has a preset arc.
    let falls = !cell.output_level(output, crate::arcs::forced_value(a));
    let (timing_type, sense) = if falls { ("clear", "positive_unate") } else { ("preset", "negative_unate") };
    let (delay_table, slew_table) = delay::tables(&rows, &axes, &output.pin, !falls)?;
    let mut arc = DelayArc {
        related_pin: a.pin.clone(),
        timing_type: timing_type.into(),
        timing_sense: sense.into(),
        cell_rise: if falls { None } else { Some(delay_table.clone()) },
        cell_fall: if falls { Some(delay_table) } else { None },
        rise_transition: if falls { None } else { Some(slew_table.clone()) },
        fall_transition: if falls { Some(slew_table) } else { None },
    };
    // An open latch follows D again on the release, the arc's other edge, on the same grid.
    if cell.is_latch() {
        let (delay_table, slew_table) = delay::tables(&rows, &axes, &output.pin, falls)?;
        if falls {
            (arc.cell_rise, arc.rise_transition) = (Some(delay_table), Some(slew_table));
        } else {
            (arc.cell_fall, arc.fall_transition) = (Some(delay_table), Some(slew_table));
        }
    }
    Ok(arc)
}

// CONSTRAINT TABLES
// Recovery and removal tables row by row, in ps by (pin, kind, clock history, scan enable).
type ConstraintTables = BTreeMap<(usize, usize, usize, usize), Vec<Vec<f64>>>;

fn history_index(history: History) -> usize {
    match history {
        History::Rest => 0,
        History::Pulse { .. } => 1,
    }
}

// The scan enable level's place in the cell's scan states: SCE low first.
fn scan_index(scan: Option<bool>) -> usize {
    usize::from(scan == Some(true))
}

// The binding value over every searched condition at every point, in ns, with the note that
// says which history set the table's largest entry and, on a scan flop, the note that says
// which scan enable level did.
fn constraint_table(tables: &mut ConstraintTables, grids: &Grids, cell: &CellDesc, k: usize, kind: Kind) -> Result<(Table, Vec<String>)> {
    let axes = grids.constraint_axes[k][kind_index(kind)].clone();
    let pin = &cell.asynchronous[k].pin;
    let label = format!("{pin} {}", kind.timing_type(cell));
    let (rows, columns) = (axes[0].index.len(), axes[1].index.len());
    let mut by_level = Vec::new();
    for scan in cell.scan_states() {
        let level = scan.map(|high| format!(" at {} {}", cell.scan.as_ref().map(|p| p.enable.as_str()).unwrap_or_default(), u8::from(high))).unwrap_or_default();
        let mut by_history = [Vec::new(), Vec::new()];
        for (h, values) in by_history.iter_mut().enumerate() {
            let table = tables
                .remove(&(k, kind_index(kind), h, scan_index(scan)))
                .ok_or_else(|| anyhow!("{label} of history {h}{level} missing"))?;
            if table.len() != rows || table.iter().any(|row| row.len() != columns) {
                bail!("{label} of history {h}{level} does not fill its {rows} by {columns} grid");
            }
            values.extend(table.into_iter().flatten());
        }
        by_level.push(by_history);
    }
    let all: Vec<&Vec<f64>> = by_level.iter().flatten().collect();
    let values = entrywise_largest(&all)?;
    let rest = entrywise_largest(&by_level.iter().map(|l| &l[0]).collect::<Vec<_>>())?;
    let pulse = entrywise_largest(&by_level.iter().map(|l| &l[1]).collect::<Vec<_>>())?;
    let table = Table::new(axes, values.iter().map(|v| v / 1000.0).collect())?;
    let mut notes = vec![history_note(&label, &table, &rest, &pulse)?];
    if let (Some(pins), [low, high]) = (&cell.scan, by_level.as_slice()) {
        let low = entrywise_largest(&low.iter().collect::<Vec<_>>())?;
        let high = entrywise_largest(&high.iter().collect::<Vec<_>>())?;
        notes.push(scan_note(&label, &pins.enable, &table, &low, &high)?);
    }
    Ok((table, notes))
}

// The binding value at each entry over tables of equal length, in ps.
fn entrywise_largest(tables: &[&Vec<f64>]) -> Result<Vec<f64>> {
    let entries = tables.first().map(|t| t.len()).unwrap_or(0);
    (0..entries).map(|i| pulse_reduce::binding(&tables.iter().map(|t| t[i]).collect::<Vec<_>>())).collect()
}

// Two populations of a table's entries, each a side of the binding value: the table's largest
// entry (the first of equals), where it lies, and at how many entries each side is the larger.
struct Sides {
    worst: usize,
    at: Vec<String>,
    first_larger: usize,
    second_larger: usize,
}

fn sides(label: &str, what: &str, table: &Table, first_ps: &[f64], second_ps: &[f64]) -> Result<Sides> {
    if first_ps.len() != table.values.len() || second_ps.len() != table.values.len() {
        bail!("{label}: {} and {} {what} values for {} entries", first_ps.len(), second_ps.len(), table.values.len());
    }
    let mut worst = 0;
    for (i, v) in table.values.iter().enumerate() {
        if *v > table.values[worst] {
            worst = i;
        }
    }
    let columns = table.axes.get(1).map(|a| a.index.len()).unwrap_or(1);
    let mut at = vec![fixed(table.axes[0].index[worst / columns])?];
    if let Some(second) = table.axes.get(1) {
        at.push(fixed(second.index[worst % columns])?);
    }
    let first_larger = first_ps.iter().zip(second_ps).filter(|(a, b)| a > b).count();
    let second_larger = first_ps.iter().zip(second_ps).filter(|(a, b)| b > a).count();
    Ok(Sides { worst, at, first_larger, second_larger })
}

// Which scan enable level sets the largest entry, and at how many entries each one binds.
fn scan_note(label: &str, enable: &str, table: &Table, low_ps: &[f64], high_ps: &[f64]) -> Result<String> {
    let s = sides(label, enable, table, low_ps, high_ps)?;
    let (low, high) = (low_ps[s.worst], high_ps[s.worst]);
    let setter = if high > low {
        format!("{enable} high ({enable} low gives {} ns)", fixed(low / 1000.0)?)
    } else if low > high {
        format!("{enable} low ({enable} high gives {} ns)", fixed(high / 1000.0)?)
    } else {
        format!("both {enable} levels alike")
    };
    Ok(format!(
        "{label} over {enable}: largest entry {} ns at [{}] set by {setter}; {enable} high binds at {} and {enable} low at {} of {} entries",
        fixed(table.values[s.worst])?,
        s.at.join(", "),
        s.second_larger,
        s.first_larger,
        table.values.len()
    ))
}

// Which history sets the largest entry, and at how many entries each one binds.
fn history_note(label: &str, table: &Table, rest_ps: &[f64], pulse_ps: &[f64]) -> Result<String> {
    let s = sides(label, "history", table, rest_ps, pulse_ps)?;
    let (rest, pulse) = (rest_ps[s.worst], pulse_ps[s.worst]);
    let setter = if pulse > rest {
        format!("one clock pulse during the assertion (the clock at rest gives {} ns)", fixed(rest / 1000.0)?)
    } else if rest > pulse {
        format!("the clock at rest (one clock pulse during the assertion gives {} ns)", fixed(pulse / 1000.0)?)
    } else {
        "both clock histories alike".to_string()
    };
    Ok(format!(
        "{label}: largest entry {} ns at [{}] set by {setter}; the pulse binds at {} and the rest at {} of {} entries",
        fixed(table.values[s.worst])?,
        s.at.join(", "),
        s.second_larger,
        s.first_larger,
        table.values.len()
    ))
}

// PULSE WIDTH TABLES

fn pulse_width_table(sorted: &mut Sorted, grids: &Grids, pulse: &Pulse, label: &str, notes: &mut Vec<String>) -> Result<Table> {
    let missing_grid = || match pulse {
        Pulse::AsynchronousLow(pin) => anyhow!("no {pin} pulse grid"),
        _ => anyhow!("no clock pulse grid"),
    };
    let axis = grids.pulse_axes.get(&pulse.key()).ok_or_else(missing_grid)?.clone();
    let rows = sorted.pulse_rows.remove(&pulse.key()).ok_or_else(|| anyhow!("{label} pulse missing"))?;
    pulse::width_table(&rows, &axis, label, notes)
}

// PINS

fn input_pins(cell: &CellDesc, grids: &Grids, sorted: &mut Sorted, notes: &mut Vec<String>, families: &[Family]) -> Result<Vec<InputPin>> {
    let pulses = families.contains(&Family::Pulse);
    let mut inputs = Vec::new();
    for pin in cell.inputs() {
        let (rise, fall) = sorted.capacitances.get(&pin).copied().ok_or_else(|| anyhow!("{pin} capacitance missing"))?;
        let mut constraints = Vec::new();
        if pin == cell.clock && pulses {
            let high = pulse_width_table(sorted, grids, &Pulse::ClockHigh, &format!("{} high", cell.clock), notes)?;
            let low = if pulse::pulses(cell).contains(&Pulse::ClockLow) {
                Some(pulse_width_table(sorted, grids, &Pulse::ClockLow, &format!("{} low", cell.clock), notes)?)
            } else {
                None
            };
            constraints.push(Constraint { related_pin: pin.clone(), timing_type: "min_pulse_width".into(), rise_constraint: Some(high), fall_constraint: low });
        }
        if let Some(k) = cell.asynchronous.iter().position(|a| a.pin == pin) {
            for (kind, family) in [(Kind::Recovery, Family::Recovery), (Kind::Removal, Family::Removal)] {
                if families.contains(&family) {
                    let (values, table_notes) = constraint_table(&mut sorted.constraint_tables, grids, cell, k, kind)?;
                    notes.extend(table_notes);
                    constraints.push(Constraint { related_pin: cell.clock.clone(), timing_type: kind.timing_type(cell).into(), rise_constraint: Some(values), fall_constraint: None });
                }
            }
            if pulses {
                let width = pulse_width_table(sorted, grids, &Pulse::AsynchronousLow(pin.clone()), &format!("{pin} low"), notes)?;
                constraints.push(Constraint { related_pin: pin.clone(), timing_type: "min_pulse_width".into(), rise_constraint: None, fall_constraint: Some(width) });
            }
        }
        inputs.push(InputPin { name: pin.clone(), clock: pin == cell.clock, rise_capacitance: rise * 1e12, fall_capacitance: fall * 1e12, constraints });
    }
    Ok(inputs)
}

fn pg_pins(cell: &CellDesc, vdd: f64) -> Vec<PgPin> {
    cell.supplies
        .iter()
        .map(|(name, s)| PgPin { name: name.clone(), pg_type: s.pg_type.clone(), voltage: cell.supply_voltage(name, vdd).unwrap_or(0.0) })
        .collect()
}

// A cell with both pins takes clear_preset_var1 and var2 from its own simulation of both
// pins asserted, never from the description.
fn both_pins(cell: &CellDesc) -> bool {
    cell.storage.clear.is_some() && cell.storage.preset.is_some()
}

// A flop's next_state is checked against its captures, and the levels are printed for the
// record.
fn storage(cell: &CellDesc, both_asserted: &[Option<Vec<(String, f64)>>; 2], captures: &[(bool, Vec<(String, bool)>, f64)], vdd: f64) -> Result<Storage> {
    if !cell.is_latch() {
        for (stored, levels, volts) in captures {
            let shown = levels.iter().map(|(pin, high)| format!("{pin} {}", u8::from(*high))).collect::<Vec<_>>().join(" ");
            eprintln!("{}: capture from a stored {}, {shown}, {} {volts:.3} V", cell.cell, u8::from(*stored), cell.primary_output().pin);
        }
        rest::next_state_agrees(cell, captures, vdd)?;
    }
    let (clear_preset_var1, clear_preset_var2) = if both_pins(cell) {
        let [Some(zero), Some(one)] = both_asserted else { bail!("{}: no simulation of both pins asserted", cell.cell) };
        let [var1, var2] = rest::clear_preset_vars(cell, zero, one, vdd)?;
        let shown = |levels: &[(String, f64)]| levels.iter().map(|(pin, volts)| format!("{pin} {volts:.3} V")).collect::<Vec<_>>().join(", ");
        eprintln!("{}: both pins asserted give {} from a stored 0 and {} from a stored 1, so clear_preset_var1 {var1} and clear_preset_var2 {var2}", cell.cell, shown(zero), shown(one));
        (Some(var1), Some(var2))
    } else {
        (None, None)
    };
    Ok(Storage {
        group: if cell.is_latch() { "latch" } else { "ff" }.into(),
        variables: cell.storage.variables.clone(),
        clocked_on: cell.storage.clocked_on.clone(),
        next_state: cell.storage.next_state.clone(),
        enable: cell.storage.enable.clone(),
        data_in: cell.storage.data_in.clone(),
        clear: cell.storage.clear.clone(),
        preset: cell.storage.preset.clone(),
        clear_preset_var1,
        clear_preset_var2,
    })
}

// LEAKAGE
// In the kit's leakage_power_unit, sorted by condition.
fn leakage(job: &Job, mut measured: Vec<(String, f64)>) -> Result<Vec<Leakage>> {
    let unit = leakage_unit(&job.kit_header.leakage_power_unit)?;
    measured.sort_by(|a, b| a.0.cmp(&b.0));
    Ok(measured.into_iter().map(|(when, watts)| Leakage { when, value: watts / unit }).collect())
}

// CONSTRAINTS AGAIN
// Constraint tables characterised again replace their groups in a model of a whole run; the
// cell's run comment names both runs.
fn replace_constraints(model: &mut CellModel, job: &Job, grids: &Grids, results: Vec<(Task, Output)>, run: &str) -> Result<()> {
    let mut tables = ConstraintTables::new();
    let mut kinds = Vec::new();
    for (task, out) in results {
        match (task, out) {
            (Task::Constraint { kind, pin, history, scan, .. }, Output::Constraint(values)) => {
                tables.insert((pin, kind_index(kind), history_index(history), scan_index(scan)), values);
                if !kinds.contains(&(pin, kind)) {
                    kinds.push((pin, kind));
                }
            }
            (task, _) => bail!("only constraints are characterised again, not {:?}", task),
        }
    }
    for (k, kind) in kinds {
        let pin = &job.cell.asynchronous[k].pin;
        let (values, table_notes) = constraint_table(&mut tables, grids, &job.cell, k, kind)?;
        for note in table_notes {
            let prefix = note.split(':').next().unwrap_or_default().to_string() + ":";
            match model.notes.iter().position(|n| n.starts_with(&prefix)) {
                Some(at) => model.notes[at] = note,
                None => model.notes.push(note),
            }
        }
        let input = model.inputs.iter_mut().find(|i| &i.name == pin).ok_or_else(|| anyhow!("{pin} missing from the model"))?;
        let group = input
            .constraints
            .iter_mut()
            .find(|c| c.timing_type == kind.timing_type(&job.cell))
            .ok_or_else(|| anyhow!("{pin} {} missing from the model", kind.timing_type(&job.cell)))?;
        group.rise_constraint = Some(values);
    }
    model.run = format!("{}; then {}", model.run, run);
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::resolve::build_grid_path;

    fn user_request(root: &Path, build: &Path) -> Request {
        crate::resolve::test_request(root, build, "tt_025C_1v80")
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
        let verdict: Verdict = serde_json::from_str(&std::fs::read_to_string(verdict_path(&lib)).unwrap()).unwrap();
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

    // The test request's job and grids; its build folder goes once they are read.
    fn plain_job() -> (Job, Grids) {
        let build = tempfile::tempdir().unwrap();
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let job = resolve(&user_request(&root, build.path())).unwrap();
        let grids = grids(&job).unwrap();
        (job, grids)
    }

    // NARROWED SAMPLE

    fn pulse_sample(families: &[Family]) -> (Job, Grids, Vec<(Task, Output)>) {
        let (job, grids) = plain_job();
        let mut list = tasks(&job, &grids).unwrap();
        list.retain(|t| family(t).is_none_or(|f| families.contains(&f)));
        let results = list
            .into_iter()
            .enumerate()
            .map(|(k, task)| {
                let out = match &task {
                    Task::Pulse { slews, .. } => Output::Pulse(slews.iter().map(|_| (0.25, false)).collect()),
                    Task::Capacitance { .. } => Output::Capacitance(1.5e-15, 1.6e-15),
                    Task::Leakage { .. } => Output::Leakage(format!("state{k}"), 1e-9),
                    Task::NextState { levels, .. } => Output::Levels(vec![("Q".into(), if levels[0].1 { 1.8 } else { 0.0 })]),
                    other => panic!("{other:?} was not asked for"),
                };
                (task, out)
            })
            .collect();
        (job, grids, results)
    }

    #[test]
    fn narrowed_sample_keeps_pulses_capacitance_and_leakage() {
        let (job, grids, results) = pulse_sample(&[Family::Pulse]);
        assert!(results.iter().any(|(t, _)| matches!(t, Task::Pulse { .. })));
        let model = assemble(&job, &grids, results, "test", "plain", &[Family::Pulse]).unwrap();
        assert_eq!(model.families, vec![Family::Pulse]);
        assert!(model.outputs.iter().all(|o| o.arcs.is_empty()));
        for input in &model.inputs {
            assert!(input.constraints.iter().all(|c| c.timing_type == "min_pulse_width"), "{}", input.name);
        }
        assert_eq!(model.inputs.iter().filter(|i| !i.constraints.is_empty()).count(), 2);
        assert!(model.notes.contains(&"narrowed sample: pulse built here, recovery, removal, delay, asynchronous left to the release build".to_string()), "{:?}", model.notes);
    }

    // Clock-to-output rows with Q rising at 0.3 ns and falling at 0.4 ns, and Q_N the other way.
    fn clock_delay_results(job: &Job, grids: &Grids) -> Vec<(Task, Output)> {
        let mut list = tasks(job, grids).unwrap();
        list.retain(|t| matches!(t, Task::ClockDelay { .. }));
        list.into_iter()
            .map(|task| {
                let Task::ClockDelay { loads, .. } = &task else { unreachable!() };
                let point = |delay: f64| delay::Transition { delay, slew: 0.1e-9 };
                let mut transitions = delay::Transitions::new();
                for output in &job.cell.outputs {
                    transitions.insert((output.pin.clone(), true), point(0.3e-9));
                    transitions.insert((output.pin.clone(), false), point(0.4e-9));
                }
                let row = loads.iter().map(|_| transitions.clone()).collect();
                (task, Output::Delay(row))
            })
            .collect()
    }

    #[test]
    fn narrowed_sample_with_clock_delays_has_no_clear_arc() {
        let (job, grids, mut results) = pulse_sample(&[Family::Pulse]);
        results.extend(clock_delay_results(&job, &grids));
        let model = assemble(&job, &grids, results, "test", "plain", &[Family::Pulse, Family::Delay]).unwrap();
        for output in &model.outputs {
            assert_eq!(output.arcs.len(), 1, "{}", output.name);
            assert_eq!(output.arcs[0].related_pin, job.cell.clock);
            assert_eq!(output.arcs[0].timing_type, "rising_edge");
        }
        assert!(model.notes.contains(&"narrowed sample: pulse, delay built here, recovery, removal, asynchronous left to the release build".to_string()), "{:?}", model.notes);

        // the asynchronous family without its results fails
        let (job, grids, mut results) = pulse_sample(&[Family::Pulse]);
        results.extend(clock_delay_results(&job, &grids));
        assert!(assemble(&job, &grids, results, "test", "plain", &[Family::Pulse, Family::Delay, Family::Asynchronous]).is_err());
    }

    #[test]
    fn whole_sample_with_only_pulse_results_fails() {
        let (job, grids, results) = pulse_sample(&[Family::Pulse]);
        assert!(assemble(&job, &grids, results, "test", "plain", &Family::ALL).is_err());
    }

    // CLOCK HISTORY

    fn two_by_two(values: Vec<f64>) -> Table {
        let axes = vec![
            crate::table::Axis::new("related_pin_transition", vec![0.01, 0.5]),
            crate::table::Axis::new("constrained_pin_transition", vec![0.02, 1.5]),
        ];
        Table::new(axes, values).unwrap()
    }

    #[test]
    fn history_note_names_the_history_of_the_largest_entry_in_either_order() {
        let rest = [-158.0, 40.0, 124.0, 10.0];
        let pulse = [-138.0, 40.0, 149.0, 5.0];
        let binding = |a: &[f64], b: &[f64]| a.iter().zip(b).map(|(x, y)| x.max(*y) / 1000.0).collect::<Vec<_>>();
        let note = history_note("RESET_B recovery_rising", &two_by_two(binding(&rest, &pulse)), &rest, &pulse).unwrap();
        assert!(note.starts_with("RESET_B recovery_rising: largest entry 0.149000 ns at [0.500000, 0.020000] set by one clock pulse"), "{note}");
        assert!(note.contains("the clock at rest gives 0.124000 ns") && note.ends_with("the pulse binds at 2 and the rest at 1 of 4 entries"), "{note}");
        let note = history_note("RESET_B recovery_rising", &two_by_two(binding(&pulse, &rest)), &pulse, &rest).unwrap();
        assert!(note.contains("set by the clock at rest (one clock pulse during the assertion gives 0.124000 ns)"), "{note}");
        assert!(note.ends_with("the pulse binds at 1 and the rest at 2 of 4 entries"), "{note}");
        let same = history_note("x", &two_by_two(binding(&rest, &rest)), &rest, &rest).unwrap();
        assert!(same.contains("both clock histories alike"), "{same}");
        assert!(history_note("x", &two_by_two(binding(&rest, &pulse)), &rest, &pulse[..3]).is_err());
    }

    #[test]
    fn constraint_table_takes_the_larger_history_and_needs_both() {
        let (job, grids) = plain_job();
        let cell = &job.cell;
        let axes = &grids.constraint_axes[0][kind_index(Kind::Recovery)];
        let (rows, columns) = (axes[0].index.len(), axes[1].index.len());
        let mut filled = ConstraintTables::new();
        let rest = (0..rows).map(|row| (0..columns).map(|c| (row * columns + c) as f64).collect()).collect();
        let pulse = (0..rows).map(|_| (0..columns).map(|c| if c == 0 { 1000.0 } else { -1.0 }).collect()).collect();
        filled.insert((0, 0, 0, 0), rest);
        filled.insert((0, 0, 1, 0), pulse);
        let (table, notes) = constraint_table(&mut filled.clone(), &grids, cell, 0, Kind::Recovery).unwrap();
            let note = &notes[0];
        assert_eq!(table.values[0], 1.0);
        assert_eq!(table.values[1], 0.001);
        assert_eq!(table.values[rows * columns - 1], (rows * columns - 1) as f64 / 1000.0);
        assert!(note.contains("largest entry 1.000000 ns at [0.010000, 0.010000] set by one clock pulse"), "{note}");
        let mut short = filled.clone();
        short.get_mut(&(0, 0, 1, 0)).unwrap().pop();
        let error = constraint_table(&mut short, &grids, cell, 0, Kind::Recovery).unwrap_err().to_string();
        assert!(error.contains(&format!("of history 1 does not fill its {rows} by {columns} grid")), "{error}");
        filled.remove(&(0, 0, 1, 0));
        let error = constraint_table(&mut filled, &grids, cell, 0, Kind::Recovery).unwrap_err().to_string();
        assert!(error.contains("of history 1 missing"), "{error}");
    }

    // The job and grids of another sky130 cell on the plain netlist.
    fn cell_job(cell: &str) -> (Job, Grids) {
        let build = tempfile::tempdir().unwrap();
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let mut request = user_request(&root, build.path());
        request.cell = cell.into();
        let job = resolve(&request).unwrap();
        let grids = grids(&job).unwrap();
        (job, grids)
    }

    fn clear_and_preset_job() -> (Job, Grids) {
        cell_job("sky130_fd_sc_hd__dfbbp_1")
    }

    // SET_B of sky130_fd_sc_hd__dfbbp_1, the second pin: the larger history at each entry
    // whichever table holds it.
    #[test]
    fn set_pin_takes_the_larger_history_in_either_order() {
        let (job, grids) = clear_and_preset_job();
        let set = job.cell.asynchronous.iter().position(|a| a.pin == "SET_B").unwrap();
        assert_eq!(set, 1);
        let axes = &grids.constraint_axes[set][kind_index(Kind::Recovery)];
        let (rows, columns) = (axes[0].index.len(), axes[1].index.len());
        let entries = rows * columns;
        let low: Vec<Vec<f64>> = (0..rows).map(|r| (0..columns).map(|c| -130.0 + (r * columns + c) as f64).collect()).collect();
        let high: Vec<Vec<f64>> = low.iter().map(|row| row.iter().map(|v| v + 25.0).collect()).collect();
        for (rest, pulse, setter) in [(&low, &high, "set by one clock pulse"), (&high, &low, "set by the clock at rest")] {
            let mut tables = ConstraintTables::new();
            tables.insert((set, 0, 0, 0), rest.clone());
            tables.insert((set, 0, 1, 0), pulse.clone());
            let (table, notes) = constraint_table(&mut tables, &grids, &job.cell, set, Kind::Recovery).unwrap();
            let note = &notes[0];
            assert_eq!(table.values.len(), entries);
            for (k, value) in table.values.iter().enumerate() {
                assert!((value - (-105.0 + k as f64) / 1000.0).abs() < 1e-12, "{k}: {value}");
            }
            assert!(note.starts_with("SET_B recovery_rising: largest entry") && note.contains(setter), "{note}");
        }
    }

    fn scan_job() -> (Job, Grids) {
        let build = tempfile::tempdir().unwrap();
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let mut request = user_request(&root, build.path());
        request.kit = crate::corner::KitName::Sg13g2;
        request.corner = crate::corner::parse(request.kit, "typ_1p20V_25C").unwrap();
        request.cell = "sg13g2_sdfbbp_1".into();
        let job = resolve(&request).unwrap();
        let grids = grids(&job).unwrap();
        (job, grids)
    }

    // Each of the four searched conditions of the scan flop holds the largest value in turn,
    // the others unequal, and the table and both notes follow it.
    #[test]
    fn scan_constraint_takes_the_largest_over_histories_and_scan_levels_in_any_order() {
        let (job, grids) = scan_job();
        for (k, kind) in [(0, Kind::Recovery), (1, Kind::Removal)] {
            let axes = &grids.constraint_axes[k][kind_index(kind)];
            let (rows, columns) = (axes[0].index.len(), axes[1].index.len());
            let base: Vec<Vec<f64>> = (0..rows).map(|r| (0..columns).map(|c| -200.0 + (r * columns + c) as f64).collect()).collect();
            let keys = [(0, 0), (1, 0), (0, 1), (1, 1)];
            for largest in 0..keys.len() {
                let mut tables = ConstraintTables::new();
                for (i, (history, scan)) in keys.iter().enumerate() {
                    let offset = if i == largest { 30.0 } else { 5.0 * i as f64 };
                    tables.insert((k, kind_index(kind), *history, *scan), base.iter().map(|row| row.iter().map(|v| v + offset).collect()).collect());
                }
                let (table, notes) = constraint_table(&mut tables, &grids, &job.cell, k, kind).unwrap();
                for (e, value) in table.values.iter().enumerate() {
                    assert!((value - (-170.0 + e as f64) / 1000.0).abs() < 1e-12, "{largest}: {e} {value}");
                }
                let (history, scan) = keys[largest];
                let history_setter = if history == 1 { "set by one clock pulse" } else { "set by the clock at rest" };
                let scan_setter = if scan == 1 { "set by SCE high" } else { "set by SCE low" };
                assert!(notes[0].contains(history_setter), "{largest}: {notes:?}");
                assert!(notes[1].contains(" over SCE: ") && notes[1].contains(scan_setter), "{largest}: {notes:?}");
                assert!(tables.is_empty());
            }
            let mut tables = ConstraintTables::new();
            for (history, scan) in [(0, 0), (1, 0), (0, 1)] {
                tables.insert((k, kind_index(kind), history, scan), base.clone());
            }
            let error = constraint_table(&mut tables, &grids, &job.cell, k, kind).unwrap_err().to_string();
            assert!(error.contains("of history 1 at SCE 1 missing"), "{error}");
        }
    }

    #[test]
    fn scan_note_names_the_level_of_the_largest_entry_in_either_order() {
        let low = [-158.0, 40.0, 124.0, 10.0];
        let high = [-138.0, 40.0, 149.0, 5.0];
        let binding = |a: &[f64], b: &[f64]| a.iter().zip(b).map(|(x, y)| x.max(*y) / 1000.0).collect::<Vec<_>>();
        let note = scan_note("SET_B removal_rising", "SCE", &two_by_two(binding(&low, &high)), &low, &high).unwrap();
        assert!(note.contains("set by SCE high (SCE low gives 0.124000 ns)") && note.ends_with("SCE high binds at 2 and SCE low at 1 of 4 entries"), "{note}");
        let note = scan_note("SET_B removal_rising", "SCE", &two_by_two(binding(&high, &low)), &high, &low).unwrap();
        assert!(note.contains("set by SCE low (SCE high gives 0.124000 ns)") && note.ends_with("SCE high binds at 1 and SCE low at 2 of 4 entries"), "{note}");
        assert!(scan_note("x", "SCE", &two_by_two(binding(&low, &low)), &low, &low).unwrap().contains("both SCE levels alike"));
        assert!(scan_note("x", "SCE", &two_by_two(binding(&low, &high)), &low, &high[..3]).is_err());
    }

    // Every constraint and clock delay task of the scan flop names a scan enable level, and
    // each table and clock row is asked at both.
    #[test]
    fn scan_tasks_cover_both_scan_levels() {
        let (job, grids) = scan_job();
        let list = tasks(&job, &grids).unwrap();
        let constraints: Vec<_> = list.iter().filter(|t| matches!(t, Task::Constraint { .. })).collect();
        assert_eq!(constraints.len(), 2 * 2 * 4);
        assert!(constraints.iter().all(|t| matches!(t, Task::Constraint { scan: Some(_), .. })));
        let high = list.iter().filter(|t| matches!(t, Task::ClockDelay { scan: Some(true), .. })).count();
        let low = list.iter().filter(|t| matches!(t, Task::ClockDelay { scan: Some(false), .. })).count();
        assert_eq!((high, low), (grids.clock_delay.0.len(), grids.clock_delay.0.len()));
        let capacitances: Vec<_> = list.iter().filter_map(|t| if let Task::Capacitance { pin } = t { Some(pin.as_str()) } else { None }).collect();
        assert_eq!(capacitances, ["CLK", "D", "SCD", "SCE", "RESET_B", "SET_B"]);
    }

    // A whole scan flop from made-up results: the clock arcs take the slower SCE level on each
    // edge, SCE high on one and SCE low on the other, and the storage keeps the description's
    // next_state, which the made-up captures follow.
    #[test]
    fn scan_flop_assembles_with_the_slower_scan_level_on_each_clock_edge() {
        let (job, grids) = scan_job();
        let results = |takes_d_always: bool| -> Vec<(Task, Output)> {
            let mut results = Vec::new();
            for task in tasks(&job, &grids).unwrap() {
                let transitions = |rise: f64, fall: f64| -> Transitions {
                    [("Q", true, rise), ("Q", false, fall), ("Q_N", true, fall), ("Q_N", false, rise)]
                        .into_iter()
                        .map(|(pin, rising, delay)| ((pin.to_string(), rising), delay::Transition { delay: delay * 1e-9, slew: 0.05e-9 }))
                        .collect()
                };
                let out = match &task {
                    Task::Constraint { slews, .. } => Output::Constraint(slews.iter().map(|row| row.iter().map(|_| 100.0).collect()).collect()),
                    Task::Pulse { slews, .. } => Output::Pulse(slews.iter().map(|_| (250.0, false)).collect()),
                    Task::ClockDelay { scan, loads, .. } => {
                        let (rise, fall) = if *scan == Some(true) { (0.31, 0.30) } else { (0.30, 0.32) };
                        Output::Delay(loads.iter().map(|_| transitions(rise, fall)).collect())
                    }
                    Task::AsyncDelay { loads, .. } => Output::Delay(loads.iter().map(|_| transitions(0.2, 0.2)).collect()),
                    Task::Capacitance { .. } => Output::Capacitance(1.5e-15, 1.6e-15),
                    Task::Leakage { state, asserted } => Output::Leakage(format!("{asserted:?}{state:?}"), 1e-9),
                    Task::ClearPreset { .. } => Output::Levels(vec![("Q".into(), 1.2), ("Q_N".into(), 0.0)]),
                    Task::NextState { levels, .. } => {
                        let level = |pin: &str| levels.iter().find(|(p, _)| p == pin).unwrap().1;
                        let captured = if level("SCE") && !takes_d_always { level("SCD") } else { level("D") };
                        Output::Levels(vec![("Q".into(), if captured { 1.2 } else { 0.0 })])
                    }
                    other => panic!("{other:?} is not a task of a flop"),
                };
                results.push((task, out));
            }
            results
        };
        let model = assemble(&job, &grids, results(false), "test", "plain", &Family::ALL).unwrap();
        assert_eq!(model.storage.next_state.as_deref(), Some("(SCE&SCD)|(!SCE&D)"));
        assert_eq!((model.storage.clear_preset_var1.as_deref(), model.storage.clear_preset_var2.as_deref()), (Some("H"), Some("L")));
        let inputs: Vec<&str> = model.inputs.iter().map(|i| i.name.as_str()).collect();
        assert_eq!(inputs, ["CLK", "D", "SCD", "SCE", "RESET_B", "SET_B"]);
        let clock = model.outputs[0].arcs.iter().find(|a| a.related_pin == "CLK").unwrap();
        assert!(clock.cell_rise.as_ref().unwrap().values.iter().all(|v| (v - 0.31).abs() < 1e-12));
        assert!(clock.cell_fall.as_ref().unwrap().values.iter().all(|v| (v - 0.32).abs() < 1e-12));
        assert!(model.notes.iter().any(|n| n.starts_with("SET_B removal_rising over SCE: ")), "{:?}", model.notes);

        // a clock row at one SCE level only, and captures that take D with SCE high, fail
        let mut one_level = results(false);
        let at = one_level.iter().position(|(t, _)| matches!(t, Task::ClockDelay { scan: Some(true), .. })).unwrap();
        one_level.remove(at);
        let error = assemble(&job, &grids, one_level, "test", "plain", &Family::ALL).unwrap_err().to_string();
        assert!(error.contains("at 1 of 2 scan enable levels"), "{error}");
        let error = assemble(&job, &grids, results(true), "test", "plain", &Family::ALL).unwrap_err().to_string();
        assert!(error.contains("next_state (SCE&SCD)|(!SCE&D) gives"), "{error}");
    }

    fn latch_job() -> (Job, Grids) {
        cell_job("sky130_fd_sc_hd__dlrtp_1")
    }

    // The latch's recovery on the closing edge takes the larger GATE history at every entry,
    // whichever history holds it.
    #[test]
    fn latch_recovery_takes_the_larger_gate_history_in_either_order() {
        let (job, grids) = latch_job();
        let axes = &grids.constraint_axes[0][kind_index(Kind::Recovery)];
        let (rows, columns) = (axes[0].index.len(), axes[1].index.len());
        let low: Vec<Vec<f64>> = (0..rows).map(|r| (0..columns).map(|c| -370.0 + (r * columns + c) as f64).collect()).collect();
        let high: Vec<Vec<f64>> = low.iter().map(|row| row.iter().map(|v| v + 12.0).collect()).collect();
        for (rest, pulse, setter) in [(&low, &high, "set by one clock pulse"), (&high, &low, "set by the clock at rest")] {
            let mut tables = ConstraintTables::new();
            tables.insert((0, 0, 0, 0), rest.clone());
            tables.insert((0, 0, 1, 0), pulse.clone());
            let (table, notes) = constraint_table(&mut tables, &grids, &job.cell, 0, Kind::Recovery).unwrap();
            let note = &notes[0];
            for (k, value) in table.values.iter().enumerate() {
                assert!((value - (-358.0 + k as f64) / 1000.0).abs() < 1e-12, "{k}: {value}");
            }
            assert!(note.starts_with("RESET_B recovery_falling: largest entry") && note.contains(setter), "{note}");
        }
    }

    // GATE to Q from the opening edge, D to Q while open, and RESET_B's clear arc with the
    // release back to D as its rising edge; GATE's pulse group has no low width.
    #[test]
    fn latch_arcs_and_groups() {
        let (job, grids) = latch_job();
        let mut results = Vec::new();
        for task in tasks(&job, &grids).unwrap() {
            let transitions = |edges: &[bool]| -> Transitions {
                edges.iter().map(|rising| (("Q".to_string(), *rising), delay::Transition { delay: 0.3e-9, slew: 0.05e-9 })).collect()
            };
            let out = match &task {
                Task::Constraint { slews, .. } => Output::Constraint(slews.iter().map(|row| row.iter().map(|_| 100.0).collect()).collect()),
                Task::Pulse { slews, .. } => Output::Pulse(slews.iter().map(|_| (250.0, false)).collect()),
                Task::ClockDelay { loads, .. } | Task::DataDelay { loads, .. } => Output::Delay(loads.iter().map(|_| transitions(&[true, false])).collect()),
                Task::AsyncDelay { state, loads, .. } => {
                    let edges: &[bool] = if state.clock { &[false, true] } else { &[false] };
                    Output::Delay(loads.iter().map(|_| transitions(edges)).collect())
                }
                Task::Capacitance { .. } => Output::Capacitance(1.5e-15, 1.6e-15),
                Task::Leakage { state, .. } => Output::Leakage(format!("{state:?}"), 1e-9),
                Task::ClearPreset { .. } => panic!("a latch with one pin has no clear and preset task"),
                Task::NextState { .. } => panic!("a latch has no next_state to capture"),
            };
            results.push((task, out));
        }
        assert!(!results.iter().any(|(t, _)| matches!(t, Task::Pulse { pulse: Pulse::ClockLow, .. })));
        let model = assemble(&job, &grids, results, "test", "plain", &Family::ALL).unwrap();
        assert_eq!(model.storage.group, "latch");
        assert_eq!((model.storage.enable.as_deref(), model.storage.data_in.as_deref(), model.storage.clocked_on.as_deref()), (Some("GATE"), Some("D"), None));
        let arcs: Vec<String> = model.outputs[0].arcs.iter().map(|a| format!("{} {} {}", a.related_pin, a.timing_type, a.timing_sense)).collect();
        assert_eq!(arcs, ["GATE rising_edge non_unate", "D combinational positive_unate", "RESET_B clear positive_unate"]);
        let clear = &model.outputs[0].arcs[2];
        assert!(clear.cell_fall.is_some() && clear.cell_rise.is_some() && clear.rise_transition.is_some());
        let gate = model.inputs.iter().find(|i| i.name == "GATE").unwrap();
        assert!(gate.clock);
        assert_eq!(gate.constraints.len(), 1);
        assert!(gate.constraints[0].rise_constraint.is_some() && gate.constraints[0].fall_constraint.is_none());
        let reset = model.inputs.iter().find(|i| i.name == "RESET_B").unwrap();
        let types: Vec<&str> = reset.constraints.iter().map(|c| c.timing_type.as_str()).collect();
        assert_eq!(types, ["recovery_falling", "removal_falling", "min_pulse_width"]);
        assert!(reset.constraints.iter().take(2).all(|c| c.related_pin == "GATE"));
    }

    // Each output's arc from each pin, by the edge the asserted pin gives it.
    #[test]
    fn asynchronous_arcs_of_the_clear_and_preset_flop() {
        let (job, grids) = clear_and_preset_job();
        let cell = &job.cell;
        let mut rows = BTreeMap::new();
        for (k, pin) in cell.asynchronous.iter().enumerate() {
            let forced = crate::arcs::forced_value(pin);
            let mut point = Transitions::new();
            for output in &cell.outputs {
                point.insert((output.pin.clone(), cell.output_level(output, forced)), delay::Transition { delay: 0.2e-9, slew: 0.05e-9 });
            }
            let state = vec![point; grids.async_delay[k].1.len()];
            for slew in 0..grids.async_delay[k].0.len() {
                rows.insert((k, slew), vec![state.clone(); 4]);
            }
        }
        let mut found = Vec::new();
        for output in &cell.outputs {
            for k in 0..cell.asynchronous.len() {
                let arc = asynchronous_arc(cell, output, k, &grids, &rows).unwrap();
                assert_eq!(arc.cell_rise.is_some(), arc.timing_type == "preset");
                assert_eq!(arc.cell_fall.is_some(), arc.timing_type == "clear");
                found.push(format!("{} {} {} {}", output.pin, arc.related_pin, arc.timing_type, arc.timing_sense));
            }
        }
        assert_eq!(
            found,
            [
                "Q RESET_B clear positive_unate",
                "Q SET_B preset negative_unate",
                "Q_N RESET_B preset negative_unate",
                "Q_N SET_B clear positive_unate",
            ]
        );
    }

    #[test]
    fn both_clock_histories_are_tasks_of_their_own() {
        let (job, grids) = plain_job();
        let list = tasks(&job, &grids).unwrap();
        let sharpest = grids.constraint_axes[0][0].iter().find(|a| a.variable == "related_pin_transition").unwrap().index[0] * 1e-9;
        for kind in [Kind::Recovery, Kind::Removal] {
            let axes = &grids.constraint_axes[0][kind_index(kind)];
            for history in [History::Rest, History::Pulse { slew: sharpest }] {
                let tables: Vec<&Vec<Vec<(f64, f64)>>> = list
                    .iter()
                    .filter_map(|t| match t {
                        Task::Constraint { kind: k, history: h, slews, .. } if *k == kind && *h == history => Some(slews),
                        _ => None,
                    })
                    .collect();
                assert_eq!(tables.len(), 1, "{kind:?} {history:?}");
                assert_eq!(tables[0].len(), axes[0].index.len());
                assert!(tables[0].iter().all(|row| row.len() == axes[1].index.len()));
                assert_eq!(tables[0][1][2], constraint_slews(axes, 1, 2));
            }
        }
        let tables = list.iter().take_while(|t| matches!(t, Task::Constraint { .. })).count();
        assert_eq!(tables, list.iter().filter(|t| matches!(t, Task::Constraint { .. })).count());
        assert_eq!(tables, 4 * job.cell.asynchronous.len());
    }

    #[test]
    fn unknown_family_fails() {
        assert!(Family::parse("hold").is_err());
        assert_eq!(Family::parse("pulse").unwrap(), Family::Pulse);
    }
}
