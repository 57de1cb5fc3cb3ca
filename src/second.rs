use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{anyhow, bail, Context, Result};

use crate::liberty::parse::{numbers, parse_library, Group};
use crate::table::{Axis, Table};

// THE POINTS
// Each point lies between grid points on both axes of a recovery table, where a factor of 2
// or the axes swapped land far outside the bracket. The sg13g2 point reads the committed
// sample with the clock at rest. The sky130 reset point reads the file CI has just built and
// puts one clock pulse in the reset, where the two clock histories lie about 19 ps apart on
// that cell, so a table that ignored the history would fail below its value. The sky130 preset
// point reads the committed sample of the set flop, whose every recovery entry is set by the
// pulse, so it takes the pulse too. The latch point reads the committed sample of
// sky130_fd_sc_hd__dlrtp_1 on GATE's closing edge. On the cell's base-grid build the GATE pulse
// set every entry where the two histories differed, 6 of 9, so the point takes the pulse as well.
struct Point {
    cell: &'static str,
    library: &'static str,
    pin: &'static str,
    netlist: Netlist,
    outputs: &'static [&'static str],
    constrained_ns: f64,
    related_ns: f64,
    history: bool,
    kit: &'static Kit,
}

struct Kit {
    folder: &'static str,
    models: &'static str,
    section: &'static str,
    spiceinit: Option<&'static str>,
    environment: &'static [(&'static str, &'static str)],
    vdd: f64,
    temperature: f64,
    // Supply ports and whether each sits at the supply voltage.
    supplies: &'static [(&'static str, bool)],
}

enum Netlist {
    // A netlist file of the kit, relative to its folder.
    Kit(&'static str),
    // A netlist a run of the project left, relative to the project's root.
    Built(&'static str),
}

const IHP: Kit = Kit {
    folder: "ihp-sg13g2",
    models: "libs.tech/ngspice/models/cornerMOSlv.lib",
    section: "mos_tt",
    spiceinit: Some("libs.tech/ngspice/.spiceinit"),
    environment: &[("PDK", "ihp-sg13g2")],
    vdd: 1.2,
    temperature: 25.0,
    supplies: &[("VDD", true), ("VSS", false)],
};

const SKYWATER: Kit = Kit {
    folder: "sky130A",
    models: "libs.tech/combined/sky130.lib.spice",
    section: "tt",
    spiceinit: None,
    environment: &[],
    vdd: 1.8,
    temperature: 25.0,
    supplies: &[("VGND", false), ("VNB", false), ("VPB", true), ("VPWR", true)],
};

const SG13G2: Point = Point {
    cell: "sg13g2_dfrbp_2",
    library: "liberty/sg13g2/plain/sg13g2_dfrbp_2.typ_1p20V_25C.lib",
    pin: "RESET_B",
    netlist: Netlist::Kit("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"),
    outputs: &["Q", "Q_N"],
    constrained_ns: 0.8,
    related_ns: 0.11,
    history: false,
    kit: &IHP,
};

const SKY130: Point = Point {
    cell: "sky130_fd_sc_hd__dfrtp_1",
    library: "build/cell/sky130/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1.lib",
    pin: "RESET_B",
    netlist: Netlist::Built("build/netlist/sky130/extracted/sky130_fd_sc_hd__dfrtp_1.spice"),
    outputs: &["Q"],
    constrained_ns: 0.08,
    related_ns: 0.0531,
    history: true,
    kit: &SKYWATER,
};

const SKY130_SET: Point = Point {
    cell: "sky130_fd_sc_hd__dfstp_2",
    library: "liberty/sky130/extracted/sky130_fd_sc_hd__dfstp_2.tt_025C_1v80.lib",
    pin: "SET_B",
    netlist: Netlist::Built("build/netlist/sky130/extracted/sky130_fd_sc_hd__dfstp_2.spice"),
    outputs: &["Q"],
    constrained_ns: 0.1,
    related_ns: 0.3,
    history: true,
    kit: &SKYWATER,
};

const SKY130_LATCH: Point = Point {
    cell: "sky130_fd_sc_hd__dlrtp_1",
    library: "liberty/sky130/extracted/sky130_fd_sc_hd__dlrtp_1.tt_025C_1v80.lib",
    pin: "RESET_B",
    netlist: Netlist::Built("build/netlist/sky130/extracted/sky130_fd_sc_hd__dlrtp_1.spice"),
    outputs: &["Q"],
    constrained_ns: 0.1,
    related_ns: 0.8,
    history: true,
    kit: &SKYWATER,
};

const CONSTRAINED_AXIS: &str = "constrained_pin_transition";
const RELATED_AXIS: &str = "related_pin_transition";

// DECK
// Every output carries 1 fF, about the smallest load of the delay grids, as in the bench's
// constraint steps. The 1 ps step is the step study's reference, finer than either kit's.
const LOAD_FARAD: f64 = 1e-15;
const STEP_PS: f64 = 1.0;
const LEAD_NS: f64 = 0.5;
const SETTLE_NS: f64 = 2.0;
const WIDE_NS: f64 = 2.0;
const HISTORY_AWAY_NS: f64 = 1.0;

// CRITERIA
// The specification's limits are restated here rather than taken from the bench, so that a
// wrong limit in the bench cannot hide behind the same figure in its check.
const PUSH_OUT_LIMIT: f64 = 0.10;
const SETTLE_LIMIT: f64 = 0.10;

// A crossing read back this far from the requested edge means the deck is not the one meant.
const EDGE_TOLERANCE_NS: f64 = 0.0005;

// BRACKET
// A table that meets the replay gate lies within the gate and one bisection step of the
// cell's own boundary, so the second simulation must pass that far above the value and fail
// that far below it.
fn margin_ps() -> f64 {
    crate::replay::CONSTRAINT_LIMIT_PS + crate::arcs::RESOLUTION_PS
}

// A table off by a factor of 2 either way, or with its axes swapped, must land outside the
// bracket, or the bracket could not tell it from the right one.
fn distinct(value_ps: f64, swapped_ps: f64, margin_ps: f64) -> Result<()> {
    for (what, other) in [("twice the value", 2.0 * value_ps), ("half the value", value_ps / 2.0), ("the swapped lookup", swapped_ps)] {
        if !((other - value_ps).abs() > margin_ps) {
            bail!("{what}, {other:.3} ps, lies within {margin_ps} ps of the table's {value_ps:.3} ps");
        }
    }
    Ok(())
}

// The table value at the point and the swapped lookup, in ns, once the point is inside the
// grid and off it on both axes and the value tells a factor of 2 and a swapped axis apart.
fn point_value(table: &Table, constrained: f64, related: f64, margin_ps: f64) -> Result<(f64, f64)> {
    for (variable, x) in [(CONSTRAINED_AXIS, constrained), (RELATED_AXIS, related)] {
        let axis = table.axis(variable).ok_or_else(|| anyhow!("the table has no {variable} axis"))?;
        let index = &table.axes[axis].index;
        if !(x > index[0] && x < index[index.len() - 1]) {
            bail!("{x} ns lies outside the {variable} index");
        }
        if index.iter().any(|&p| (p - x).abs() < 1e-9) {
            bail!("{x} ns lies on the {variable} grid");
        }
    }
    let value = table.lookup_named(&[(CONSTRAINED_AXIS, constrained), (RELATED_AXIS, related)])?;
    let swapped = table.lookup_named(&[(CONSTRAINED_AXIS, related), (RELATED_AXIS, constrained)])?;
    distinct(value * 1e3, swapped * 1e3, margin_ps)?;
    Ok((value, swapped))
}

// LIBRARY
#[derive(Debug)]
struct Thresholds {
    input: f64,
    output: f64,
    slew_lower: f64,
    slew_upper: f64,
}

impl Thresholds {
    fn full_ramp(&self, slew: f64) -> f64 {
        slew / (self.slew_upper - self.slew_lower)
    }
}

// The storage group as the library states it. The measured edge is a flop's active clock edge
// or a latch's closing edge, and the clock rests at the level that edge leaves, so a flop's CLK
// rests low and a latch's GATE rests high and open.
#[derive(Debug, Clone, PartialEq)]
struct Storage {
    latch: bool,
    clock: String,
    data: String,
    edge_rises: bool,
}

impl Storage {
    fn kind(&self) -> &'static str {
        if self.latch { "latch" } else { "ff" }
    }

    fn recovery(&self) -> &'static str {
        if self.edge_rises { "recovery_rising" } else { "recovery_falling" }
    }

    fn edge(&self) -> &'static str {
        if self.edge_rises { "rise" } else { "fall" }
    }

    fn clock_rests_high(&self) -> bool {
        !self.edge_rises
    }
}

fn storage(group: &Group) -> Result<Storage> {
    let latch = match group.kind.as_str() {
        "ff" => false,
        "latch" => true,
        other => bail!("{other} is neither ff nor latch"),
    };
    let (clock_attribute, data_attribute) = if latch { ("enable", "data_in") } else { ("clocked_on", "next_state") };
    let expression = |attribute: &str| group.simple(attribute).ok_or_else(|| anyhow!("the {} group has no {attribute}", group.kind));
    let (clock, inverted) = one_pin(expression(clock_attribute)?)?;
    let (data, data_inverted) = one_pin(expression(data_attribute)?)?;
    if data_inverted {
        bail!("the {} group stores the inverse of {data}", group.kind);
    }

    // A latch that opens on a rising enable closes on the falling one.
    let edge_rises = if latch { inverted } else { !inverted };
    Ok(Storage { latch, clock, data, edge_rises })
}

// The pin's part in the flop or latch as its storage group states it. D is driven opposite to
// the value the pin forces, so a capture shows as Q leaving that value, and every other
// asynchronous pin of the group is held at its inactive level.
#[derive(Debug, Clone, PartialEq)]
struct Function {
    storage: Storage,
    pin: String,
    preset: bool,
    active_low: bool,
    // Each other asynchronous pin and whether it idles high.
    others: Vec<(String, bool)>,
}

impl Function {
    fn captured_high(&self) -> bool {
        !self.preset
    }

    fn release_rises(&self) -> bool {
        self.active_low
    }

    fn constraint_group(&self) -> &'static str {
        if self.release_rises() { "rise_constraint" } else { "fall_constraint" }
    }
}

// An expression of one pin, "!PIN" or "PIN", as its name and whether it is inverted.
fn one_pin(expression: &str) -> Result<(String, bool)> {
    let text = expression.trim();
    let (name, inverted) = match text.strip_prefix('!') {
        Some(rest) => (rest.trim(), true),
        None => (text, false),
    };
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("the expression {expression:?} is not one pin or its inverse");
    }
    Ok((name.to_string(), inverted))
}

fn function(group: &Group, pin: &str) -> Result<Function> {
    let storage = storage(group)?;
    let mut found = None;
    let mut others = Vec::new();
    for (attribute, preset) in [("clear", false), ("preset", true)] {
        let Some(expression) = group.simple(attribute) else { continue };
        let (name, active_low) = one_pin(expression)?;
        if name == pin {
            found = Some((preset, active_low));
        } else {
            others.push((name, active_low));
        }
    }
    let (preset, active_low) = found.ok_or_else(|| anyhow!("the {} group names {pin} as neither clear nor preset", storage.kind()))?;
    Ok(Function { storage, pin: pin.to_string(), preset, active_low, others })
}

#[derive(Debug)]
struct Library {
    table: Table,
    thresholds: Thresholds,
    function: Function,
}

impl Library {
    // The clock history pulse takes the table's sharpest clock slew, as the specification sets it.
    fn sharpest_clock_ns(&self) -> Result<f64> {
        let axis = self.table.axis(RELATED_AXIS).ok_or_else(|| anyhow!("the table has no {RELATED_AXIS} axis"))?;
        Ok(self.table.axes[axis].index.iter().copied().fold(f64::INFINITY, f64::min))
    }
}

fn read_library(path: &Path, cell: &str, pin: &str) -> Result<Library> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    library(&text, cell, pin).with_context(|| format!("in {}", path.display()))
}

// The recovery table is the one of the storage group's measured edge on its clock and of the
// pin's release edge, so a library whose clock edge or whose preset or clear sense is wrong
// has no table to read.
fn library(text: &str, cell_name: &str, pin_name: &str) -> Result<Library> {
    let lib = parse_library(text)?;
    let share = |name: &str| -> Result<f64> { Ok(lib.number(name)? / 100.0) };
    let thresholds = Thresholds {
        input: share("input_threshold_pct_rise")?,
        output: share("output_threshold_pct_rise")?,
        slew_lower: share("slew_lower_threshold_pct_rise")?,
        slew_upper: share("slew_upper_threshold_pct_rise")?,
    };
    if !(thresholds.slew_upper > thresholds.slew_lower) {
        bail!("slew thresholds do not rise");
    }

    let cell = lib.child("cell", cell_name).ok_or_else(|| anyhow!("no cell {cell_name}"))?;
    let groups: Vec<&Group> = cell.children("ff").chain(cell.children("latch")).collect();
    let function = match groups.as_slice() {
        [group] => function(group, pin_name)?,
        _ => bail!("{cell_name} has {} ff or latch groups, one is needed", groups.len()),
    };
    let (recovery, clock) = (function.storage.recovery(), function.storage.clock.as_str());
    let pin = cell.child("pin", pin_name).ok_or_else(|| anyhow!("{cell_name} has no pin {pin_name}"))?;
    let timings: Vec<&Group> = pin
        .children("timing")
        .filter(|t| t.simple("timing_type") == Some(recovery) && t.simple("related_pin") == Some(clock))
        .collect();
    let timing = match timings.as_slice() {
        [one] => *one,
        _ => bail!("{pin_name} has {} {recovery} groups on {clock}, one is needed", timings.len()),
    };
    let kind = function.constraint_group();
    let group = timing.children(kind).next().ok_or_else(|| anyhow!("{recovery} has no {kind}"))?;
    let template_name = group.name().ok_or_else(|| anyhow!("{kind} names no template"))?;
    let template = lib.child("lu_table_template", template_name).ok_or_else(|| anyhow!("no template {template_name}"))?;

    let list = |attribute: &str| -> Result<Vec<f64>> {
        let values = group.complex(attribute).ok_or_else(|| anyhow!("{kind} has no {attribute}"))?;
        numbers(&values.join(","))
    };
    let axes = ["1", "2"]
        .iter()
        .map(|n| -> Result<Axis> {
            Ok(Axis { variable: template.required(&format!("variable_{n}"))?.to_string(), index: list(&format!("index_{n}"))? })
        })
        .collect::<Result<Vec<_>>>()?;
    let table = Table::new(axes, list("values")?)?;
    Ok(Library { table, thresholds, function })
}

// DECK
// The pin is asserted from time zero, so the operating point holds the cleared or preset
// state, and D is the opposite value, so a capture shows on Q. The clock rests before its
// measured edge from the operating point, low on a flop and high, open, on a latch. With the
// history, it makes one pulse away from rest and back at the sharpest clock slew, 1 ns away
// between its ramps, and the event follows the pulse's end as it follows time zero without
// it. Separations and times are in ns.
#[derive(Debug)]
struct Timeline {
    // The history pulse's leaving and returning crossings.
    pulse: Option<(f64, f64)>,
    release: f64,
    clock: f64,
    stop: f64,
}

fn timeline(point: &Point, thresholds: &Thresholds, history_slew: f64, separation: f64) -> Timeline {
    let constrained = thresholds.full_ramp(point.constrained_ns);
    let related = thresholds.full_ramp(point.related_ns);
    let (pulse, lead) = if point.history {
        let edge = thresholds.full_ramp(history_slew);
        let leave = LEAD_NS + edge * thresholds.input;
        let back = LEAD_NS + edge + HISTORY_AWAY_NS + edge * thresholds.input;
        (Some((leave, back)), LEAD_NS + 2.0 * edge + HISTORY_AWAY_NS + LEAD_NS)
    } else {
        (None, LEAD_NS)
    };
    let release = lead + constrained.max(related) + (-separation).max(0.0);
    let clock = release + separation;
    let last = (release + constrained * (1.0 - thresholds.input)).max(clock + related * (1.0 - thresholds.input));
    Timeline { pulse, release, clock, stop: last + SETTLE_NS }
}

fn deck(point: &Point, function: &Function, thresholds: &Thresholds, history_slew: f64, models: &Path, ports: &[String], separation: f64) -> Result<String> {
    let kit = point.kit;
    let vdd = kit.vdd;
    let storage = &function.storage;
    let at = timeline(point, thresholds, history_slew, separation);
    let constrained = thresholds.full_ramp(point.constrained_ns);
    let related = thresholds.full_ramp(point.related_ns);
    let level = |high: bool| if high { vdd } else { 0.0 };
    let edge = |rises: bool| if rises { "rise" } else { "fall" };

    // Clock
    let (rest, away) = (level(storage.clock_rests_high()), level(!storage.clock_rests_high()));
    let release_start = at.release - constrained * thresholds.input;
    let clock_start = at.clock - related * thresholds.input;
    let mut clock = format!("0 {rest}");
    if let Some((leave, back)) = at.pulse {
        let ramp = thresholds.full_ramp(history_slew);
        let (leave_start, back_start) = (leave - ramp * thresholds.input, back - ramp * thresholds.input);
        clock += &format!(" {leave_start}n {rest} {}n {away} {back_start}n {away} {}n {rest}", leave_start + ramp, back_start + ramp);
    }
    clock += &format!(" {clock_start}n {rest} {}n {away}", clock_start + related);
    let measured = if at.pulse.is_some() { 2 } else { 1 };

    // Sources and ports
    let pin = &function.pin;
    let (asserted, released) = (level(!function.release_rises()), level(function.release_rises()));
    let mut sources = String::new();
    for (port, high) in kit.supplies {
        sources += &format!("v{} {port} 0 {}\n", port.to_lowercase(), level(*high));
    }
    for (port, high) in &function.others {
        sources += &format!("v{} {port} 0 {}\n", port.to_lowercase(), level(*high));
    }
    for output in point.outputs {
        sources += &format!("c{} {output} 0 {LOAD_FARAD}\n", output.to_lowercase());
    }
    for port in ports {
        let known = [storage.clock.as_str(), storage.data.as_str(), pin.as_str()].contains(&port.as_str())
            || function.others.iter().any(|(p, _)| p == port)
            || kit.supplies.iter().any(|(p, _)| p == port)
            || point.outputs.contains(&port.as_str());
        if !known {
            bail!("{}: port {port} is neither an input, a supply nor an output of the deck", point.cell);
        }
    }

    // Measures
    // A flop's push-out is timed from its clock edge. A latch's is timed from the release,
    // since an open latch passes the release to Q and its closing edge may come after Q moved.
    let (input, output) = (vdd * thresholds.input, vdd * thresholds.output);
    let node = pin.to_lowercase();
    let clock_node = storage.clock.to_lowercase();
    let release = edge(function.release_rises());
    let pulse_measure = if at.pulse.is_some() { format!("meas tran pulse when v({clock_node})={input} {}=1\n", storage.edge()) } else { String::new() };
    let trigger = if storage.latch { format!("v({node}) val={input} {release}=1") } else { format!("v({clock_node}) val={input} {}={measured}", storage.edge()) };
    Ok(format!(
        "* {cell} recovery of {pin} at a separation of {separation} ns\n\
         .lib \"{models}\" {section}\n\
         .include \"cell.spice\"\n\
         .temp {temperature}\n\
         {sources}\
         vd {data} 0 {d}\n\
         vr {pin} 0 pwl(0 {asserted} {release_start}n {asserted} {release_end}n {released})\n\
         vc {clock_pin} 0 pwl({clock})\n\
         x1 {ports} {cell}\n\
         .control\n\
         tran {STEP_PS}p {stop}n\n\
         {pulse_measure}\
         meas tran release when v({node})={input} {release}=1\n\
         meas tran clock when v({clock_node})={input} {clock_edge}={measured}\n\
         meas tran qend find v(q) at={end}n\n\
         meas tran to_q trig {trigger} targ v(q) val={output} {capture}=1\n\
         .endc\n\
         .end\n",
        cell = point.cell,
        section = kit.section,
        temperature = kit.temperature,
        models = models.display(),
        data = storage.data,
        d = level(function.captured_high()),
        release_end = release_start + constrained,
        clock_pin = storage.clock,
        clock_edge = storage.edge(),
        capture = edge(function.captured_high()),
        ports = ports.join(" "),
        stop = at.stop,
        end = at.stop - 0.01,
    ))
}

// Measures as ngspice -b prints them; one whose line is missing failed.
fn measures(stdout: &str) -> Result<BTreeMap<String, f64>> {
    let mut found = BTreeMap::new();
    for line in stdout.lines() {
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim();
        if !["pulse", "release", "clock", "qend", "to_q"].contains(&name) {
            continue;
        }
        let field = rest.split_whitespace().next().unwrap_or("");
        let value: f64 = field.parse().map_err(|_| anyhow!("measure {name} reads {field:?}"))?;
        if found.insert(name.to_string(), value).is_some() {
            bail!("measure {name} printed twice");
        }
    }
    Ok(found)
}

// ngspice may give up on the rounding remainder of the last step, printing "Timestep too
// small" at the stop time with a step under 1e-18 s and leaving its exit status at 1. It has
// simulated the whole window by then and the control block still measures it, so that abort
// is taken as the end of the run. An abort anywhere else is an error. Times are printed to six
// digits.
fn ended_at_stop(output: &str, stop_ns: f64) -> Result<bool> {
    let mut ended = false;
    for line in output.lines().filter(|l| l.contains("Timestep too small")) {
        let number = |key: &str| -> Option<f64> {
            let rest = &line[line.find(key)? + key.len()..];
            rest.split(|c: char| c == ',' || c == ':' || c.is_whitespace()).find(|w| !w.is_empty())?.parse().ok()
        };
        match (number("time = "), number("timestep = ")) {
            (Some(time), Some(step)) if step < 1e-18 && (time * 1e9 - stop_ns).abs() <= 1e-5 * stop_ns => ended = true,
            _ => bail!("the transient stopped before {stop_ns} ns: {}", line.trim()),
        }
    }
    Ok(ended)
}

// OUTCOME
// Q at the end of the window in volts and the push-out delay in ns, if Q crossed.
struct Outcome {
    end: f64,
    delay: Option<f64>,
}

fn outcome(found: &BTreeMap<String, f64>, at: &Timeline) -> Result<Outcome> {
    let get = |name: &str| found.get(name).copied().ok_or_else(|| anyhow!("measure {name} missing"));
    let mut edges = vec![("release", at.release), ("clock", at.clock)];
    if let Some((leave, _)) = at.pulse {
        edges.push(("pulse", leave));
    }
    for (name, wanted) in edges {
        let seen = get(name)? * 1e9;
        if (seen - wanted).abs() > EDGE_TOLERANCE_NS {
            bail!("{name} edge asked at {wanted} ns crossed at {seen} ns");
        }
    }
    Ok(Outcome { end: get("qend")?, delay: found.get("to_q").map(|d| d * 1e9) })
}

struct Criteria {
    settled: bool,
    in_time: bool,
}

impl Criteria {
    fn pass(&self) -> bool {
        self.settled && self.in_time
    }
}

// Q must settle at the rail of the captured value, high after a clear and low after a preset.
// A missing crossing fails the push-out criterion when Q stayed where the pin put it, and is an
// error when Q reached the captured rail.
fn criteria(outcome: &Outcome, vdd: f64, captured_high: bool, reference: f64) -> Result<Criteria> {
    let rail = if captured_high { vdd } else { 0.0 };
    let settled = (outcome.end - rail).abs() <= SETTLE_LIMIT * vdd;
    match outcome.delay {
        Some(delay) => Ok(Criteria { settled, in_time: delay <= (1.0 + PUSH_OUT_LIMIT) * reference }),
        None if settled => bail!("Q settled at {rail} V without a crossing"),
        None => Ok(Criteria { settled, in_time: false }),
    }
}

// SIMULATION
// One ngspice -b run in a folder of its own, with the kit's .spiceinit where it has one and
// one thread.
struct Run<'a> {
    point: &'a Point,
    root: &'a Path,
    kit: PathBuf,
    thresholds: &'a Thresholds,
    function: &'a Function,
    history_slew: f64,
}

impl Run<'_> {
    fn simulate(&self, separation: f64) -> Result<Outcome> {
        let point = self.point;
        let dir = tempfile::tempdir()?;
        let netlist = match point.netlist {
            Netlist::Kit(file) => self.kit.join(file),
            Netlist::Built(file) => self.root.join(file),
        };
        let cell = crate::netlist::read(&netlist, point.cell)?;
        std::fs::write(dir.path().join("cell.spice"), &cell.text)?;
        let mut init = match point.kit.spiceinit {
            Some(file) => std::fs::read_to_string(self.kit.join(file)).context("reading the kit's .spiceinit")?,
            None => String::new(),
        };
        init.push_str("\nset num_threads=1\n");
        std::fs::write(dir.path().join(".spiceinit"), init)?;
        let models = self.kit.join(point.kit.models);
        std::fs::write(dir.path().join("deck.sp"), deck(point, self.function, self.thresholds, self.history_slew, &models, &cell.ports, separation)?)?;

        let run = Command::new("ngspice")
            .args(["-b", "deck.sp"])
            .current_dir(dir.path())
            .envs(point.kit.environment.iter().copied())
            .env("OMP_NUM_THREADS", "1")
            .output()
            .context("ngspice is not runnable")?;
        let (stdout, stderr) = (String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
        let at = timeline(point, self.thresholds, self.history_slew, separation);
        let ended = ended_at_stop(&format!("{stdout}\n{stderr}"), at.stop).with_context(|| format!("ngspice at {separation} ns"))?;
        if !run.status.success() && !ended {
            bail!("ngspice failed at {separation} ns: {stderr}");
        }
        outcome(&measures(&stdout)?, &at).with_context(|| format!("at a separation of {separation} ns"))
    }
}

fn bracket(point: &Point) -> Result<()> {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let library = read_library(&root.join(point.library), point.cell, point.pin)?;
    let margin = margin_ps() * 1e-3;
    let (value, swapped) = point_value(&library.table, point.constrained_ns, point.related_ns, margin_ps())?;
    let kit = PathBuf::from(std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?).join(point.kit.folder);
    let t = &library.thresholds;
    let function = &library.function;
    let run = Run { point, root: &root, kit, thresholds: t, function, history_slew: library.sharpest_clock_ns()? };
    let vdd = point.kit.vdd;
    let high = function.captured_high();

    // Reference at a wide margin, with the same history
    let wide = t.full_ramp(point.constrained_ns) + t.full_ramp(point.related_ns) + WIDE_NS;
    let reference = run.simulate(wide)?;
    let reference_delay = match reference.delay {
        Some(delay) if delay <= 0.0 => bail!("the push-out reference of {:.1} ps at the wide separation is not a delay", delay * 1e3),
        Some(delay) if criteria(&reference, vdd, high, delay)?.settled => delay,
        _ => bail!("no capture at the wide separation of {wide} ns"),
    };

    // Both sides of the table value
    let above = run.simulate(value + margin)?;
    let below = run.simulate(value - margin)?;
    let (pass, fail) = (criteria(&above, vdd, high, reference_delay)?, criteria(&below, vdd, high, reference_delay)?);

    let pin = point.pin;
    let storage = &function.storage;
    let (clock, data) = (&storage.clock, &storage.data);
    let timed_from = if storage.latch { pin } else { clock.as_str() };
    let show = |o: &Outcome| format!("Q {:.3} V, {timed_from}-to-Q {}", o.end, o.delay.map_or("none".into(), |d| format!("{:.1} ps", d * 1e3)));
    let history = if point.history { format!("one {clock} pulse at {} ns while {pin} is asserted", run.history_slew) } else { format!("{clock} at rest while {pin} is asserted") };
    let capture = if high { format!("{data} high, Q rising") } else { format!("{data} low, Q falling") };
    println!("{}: {} on {clock}, {history}, {capture}", point.cell, storage.recovery());
    println!("table {:.1} ps at {pin} {} ns, {clock} {} ns, {:.1} ps with the axes swapped", value * 1e3, point.constrained_ns, point.related_ns, swapped * 1e3);
    println!("wide {:.0} ps: {}, push-out limit {:.1} ps", wide * 1e3, show(&reference), (1.0 + PUSH_OUT_LIMIT) * reference_delay * 1e3);
    println!("{:.1} ps: {}", (value + margin) * 1e3, show(&above));
    println!("{:.1} ps: {}", (value - margin) * 1e3, show(&below));

    if !pass.pass() {
        bail!("no pass {} ps above the table's {:.1} ps: {}", margin_ps(), value * 1e3, show(&above));
    }
    if fail.pass() {
        bail!("a pass {} ps below the table's {:.1} ps: {}", margin_ps(), value * 1e3, show(&below));
    }
    Ok(())
}

#[test]
#[ignore = "simulates the kit's transistors for about a minute; make second runs it"]
fn sample_recovery_point_is_bracketed_by_a_second_simulation() -> Result<()> {
    bracket(&SG13G2)
}

#[test]
#[ignore = "reads the CI sample that make sample builds and simulates for about a minute; make second runs it"]
fn recovery_point_after_a_clock_pulse_is_bracketed_by_a_second_simulation() -> Result<()> {
    bracket(&SKY130)
}

#[test]
#[ignore = "reads the committed set flop sample and its extracted netlist and simulates for about a minute; make second runs it"]
fn preset_recovery_point_is_bracketed_by_a_second_simulation() -> Result<()> {
    bracket(&SKY130_SET)
}

#[test]
#[ignore = "reads the committed latch sample and its extracted netlist and simulates for about a minute; make second runs it"]
fn latch_recovery_point_is_bracketed_by_a_second_simulation() -> Result<()> {
    bracket(&SKY130_LATCH)
}

// BRACKET TESTS
fn grid(values: Vec<f64>, constrained_outer: bool) -> Table {
    let constrained = Axis::new(CONSTRAINED_AXIS, vec![0.1, 1.0]);
    let related = Axis::new(RELATED_AXIS, vec![0.1, 1.0]);
    let axes = if constrained_outer { vec![constrained, related] } else { vec![related, constrained] };
    Table::new(axes, values).unwrap()
}

#[test]
fn margin_is_the_replay_gate_and_one_step() {
    assert_eq!(margin_ps(), 6.0);
}

#[test]
fn factor_of_two_just_past_the_margin() {
    assert!(distinct(12.0, 100.0, 6.0).is_err());
    assert!(distinct(12.5, 100.0, 6.0).is_ok());
    assert!(distinct(-12.0, 100.0, 6.0).is_err());
    assert!(distinct(-12.5, 100.0, 6.0).is_ok());
}

#[test]
fn swapped_lookup_just_past_the_margin_on_either_side() {
    assert!(distinct(100.0, 106.0, 6.0).is_err());
    assert!(distinct(100.0, 106.5, 6.0).is_ok());
    assert!(distinct(100.0, 94.0, 6.0).is_err());
    assert!(distinct(100.0, 93.5, 6.0).is_ok());
}

#[test]
fn axes_are_found_by_name_on_a_table_whose_corners_differ() {
    let outer = grid(vec![0.050, 0.020, 0.400, 0.300], true);
    let inner = grid(vec![0.050, 0.400, 0.020, 0.300], false);
    let close = |a: (f64, f64), b: (f64, f64)| (a.0 - b.0).abs() < 1e-12 && (a.1 - b.1).abs() < 1e-12;
    let (value, swapped) = point_value(&outer, 0.8, 0.2, 6.0).unwrap();
    assert!(close(point_value(&inner, 0.8, 0.2, 6.0).unwrap(), (value, swapped)));
    assert!(close(point_value(&outer, 0.2, 0.8, 6.0).unwrap(), (swapped, value)));
    assert!((value - 0.3128).abs() < 1e-4, "{value}");
    assert!((swapped - 0.0595).abs() < 1e-4, "{swapped}");
}

#[test]
fn symmetric_table_cannot_show_a_swap() {
    let table = grid(vec![0.050, 0.300, 0.300, 0.400], true);
    let error = point_value(&table, 0.8, 0.2, 6.0).unwrap_err().to_string();
    assert!(error.contains("swapped"), "{error}");
}

#[test]
fn point_on_or_outside_the_grid_is_refused() {
    let table = grid(vec![0.050, 0.020, 0.400, 0.300], true);
    assert!(point_value(&table, 1.0, 0.2, 6.0).is_err());
    assert!(point_value(&table, 0.8, 0.1, 6.0).is_err());
    assert!(point_value(&table, 1.2, 0.2, 6.0).is_err());
    assert!(point_value(&table, 0.8, 0.05, 6.0).is_err());
}

// LIBRARY TESTS
fn sample() -> String {
    std::fs::read_to_string(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(SG13G2.library)).unwrap()
}

#[test]
fn committed_sample_gives_a_point_that_tells_the_faults_apart() {
    let lib = library(&sample(), SG13G2.cell, SG13G2.pin).unwrap();
    let (value, swapped) = point_value(&lib.table, SG13G2.constrained_ns, SG13G2.related_ns, margin_ps()).unwrap();
    assert!(value > 0.2 && value < 0.4, "{value}");
    assert!(swapped > 0.05 && swapped < 0.1, "{swapped}");
    assert_eq!(lib.thresholds.input, 0.5);
    assert_eq!(lib.thresholds.output, 0.5);
    assert!(lib.sharpest_clock_ns().unwrap() > 0.0);
}

#[test]
fn committed_sky130_sample_gives_a_history_point_that_tells_the_faults_apart() {
    let text = std::fs::read_to_string(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("liberty/sky130/extracted/sky130_fd_sc_hd__dfrtp_1.tt_025C_1v80.lib")).unwrap();
    let lib = library(&text, SKY130.cell, SKY130.pin).unwrap();
    point_value(&lib.table, SKY130.constrained_ns, SKY130.related_ns, margin_ps()).unwrap();
    assert_eq!(lib.sharpest_clock_ns().unwrap(), 0.01);
}

#[test]
fn committed_set_flop_sample_gives_a_preset_point_that_tells_the_faults_apart() {
    let text = std::fs::read_to_string(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(SKY130_SET.library)).unwrap();
    let lib = library(&text, SKY130_SET.cell, SKY130_SET.pin).unwrap();
    point_value(&lib.table, SKY130_SET.constrained_ns, SKY130_SET.related_ns, margin_ps()).unwrap();
    assert_eq!(lib.function, preset());
    assert_eq!(lib.sharpest_clock_ns().unwrap(), 0.01);
}

#[test]
fn missing_library_fails() {
    let dir = tempfile::tempdir().unwrap();
    let error = read_library(&dir.path().join("sg13g2_dfrbp_2.lib"), SG13G2.cell, SG13G2.pin).unwrap_err();
    assert!(format!("{error:#}").contains("reading"), "{error:#}");
}

#[test]
fn library_without_the_recovery_table_or_the_cell_fails() {
    let text = sample().replace("recovery_rising", "removal_rising");
    let error = library(&text, SG13G2.cell, SG13G2.pin).unwrap_err().to_string();
    assert!(error.contains("0 recovery_rising"), "{error}");
    assert!(library(&sample(), "nokit_dfrtp_1", SG13G2.pin).is_err());
    assert!(library(&sample(), SG13G2.cell, "SET_B").is_err());
}

// LATCH LIBRARY TESTS
// A latch library in the layout the bench writes, with a recovery and a removal table on
// GATE's closing edge. Its values only need to differ by corner.
const LATCH: &str = r#"library (x) {
  input_threshold_pct_rise : 50.000000;
  output_threshold_pct_rise : 50.000000;
  slew_lower_threshold_pct_rise : 20.000000;
  slew_upper_threshold_pct_rise : 80.000000;
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.010000, 1.500000");
    index_2 ("0.010000, 1.500000");
  }
  cell ("sky130_fd_sc_hd__dlrtp_1") {
    latch ("IQ", "IQ_N") {
      enable : "GATE";
      data_in : "D";
      clear : "!RESET_B";
    }
    pin ("RESET_B") {
      direction : input;
      timing () {
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.010000, 1.500000");
          index_2 ("0.010000, 1.500000");
          values ("-0.030000, 0.020000", \
                  "-0.400000, -0.370000");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : removal_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.010000, 1.500000");
          index_2 ("0.010000, 1.500000");
          values ("0.050000, 0.000000", \
                  "0.440000, 0.390000");
        }
      }
    }
  }
}
"#;

fn latch_library(text: &str) -> Result<Library> {
    library(text, SKY130_LATCH.cell, SKY130_LATCH.pin)
}

#[test]
fn latch_group_gives_the_recovery_table_of_the_closing_edge() {
    let lib = latch_library(LATCH).unwrap();
    assert_eq!(lib.function, latch_clear());
    assert_eq!(lib.function.storage.recovery(), "recovery_falling");
    assert!(lib.function.captured_high() && lib.function.release_rises());
    let corner = lib.table.lookup_named(&[(CONSTRAINED_AXIS, 1.5), (RELATED_AXIS, 0.01)]).unwrap();
    assert!((corner - 0.02).abs() < 1e-12, "{corner}");
    assert_eq!(lib.sharpest_clock_ns().unwrap(), 0.01);
}

#[test]
fn latch_with_the_wrong_edge_has_no_table_to_read() {
    let opens_low = LATCH.replace("enable : \"GATE\"", "enable : \"!GATE\"");
    let error = latch_library(&opens_low).unwrap_err().to_string();
    assert!(error.contains("0 recovery_rising groups on GATE"), "{error}");

    let rising = LATCH.replace("recovery_falling", "recovery_rising");
    let error = latch_library(&rising).unwrap_err().to_string();
    assert!(error.contains("0 recovery_falling groups on GATE"), "{error}");

    let as_flop = LATCH.replace("latch (", "ff (").replace("enable :", "clocked_on :").replace("data_in :", "next_state :");
    let error = latch_library(&as_flop).unwrap_err().to_string();
    assert!(error.contains("0 recovery_rising groups on GATE"), "{error}");
}

#[test]
fn latch_without_its_group_or_table_is_refused() {
    let start = LATCH.find("    latch (").unwrap();
    let end = start + LATCH[start..].find("}\n").unwrap() + 2;
    let bare = format!("{}{}", &LATCH[..start], &LATCH[end..]);
    let error = latch_library(&bare).unwrap_err().to_string();
    assert!(error.contains("0 ff or latch groups"), "{error}");

    let both = format!("{}{}{}", &LATCH[..end], LATCH[start..end].replace("latch (", "ff (").replace("enable :", "clocked_on :").replace("data_in :", "next_state :"), &LATCH[end..]);
    let error = latch_library(&both).unwrap_err().to_string();
    assert!(error.contains("2 ff or latch groups"), "{error}");

    let error = latch_library(&LATCH.replace("recovery_falling", "removal_falling")).unwrap_err().to_string();
    assert!(error.contains("0 recovery_falling groups on GATE"), "{error}");
    let error = latch_library(&LATCH.replace("related_pin : \"GATE\"", "related_pin : \"CLK\"")).unwrap_err().to_string();
    assert!(error.contains("0 recovery_falling groups on GATE"), "{error}");
    assert!(latch_library(&LATCH.replace("enable : \"GATE\";", "")).is_err());
    assert!(latch_library(&LATCH.replace("data_in : \"D\";", "")).is_err());
}

#[test]
fn garbled_latch_library_fails() {
    assert!(latch_library(LATCH).is_ok());
    assert!(latch_library(&LATCH[..LATCH.len() / 2]).is_err());
    assert!(latch_library(&LATCH.replacen("-0.030000", "-0.o30000", 1)).is_err());
    assert!(latch_library(&LATCH.replacen("-0.030000, ", "", 1)).is_err());
    assert!(latch_library(&LATCH.replace("enable : \"GATE\"", "enable : \"GATE&D\"")).is_err());
    assert!(latch_library(&LATCH.replace("data_in : \"D\"", "data_in : \"!D\"")).is_err());
    assert!(latch_library(&LATCH.replace("clear : \"!RESET_B\"", "clear : \"!RESET_B|D\"")).is_err());
}

// FUNCTION TESTS
fn flop(attributes: &str) -> Group {
    let text = format!("library (x) {{ cell (c) {{ ff (\"IQ\", \"IQ_N\") {{ clocked_on : \"CLK\"; next_state : \"D\"; {attributes} }} }} }}");
    parse_library(&text).unwrap().child("cell", "c").unwrap().children("ff").next().unwrap().clone()
}

#[test]
fn preset_beside_a_clear_holds_the_clear_inactive() {
    let ff = flop("clear : \"!RESET_B\"; preset : \"!SET_B\";");
    let set = function(&ff, "SET_B").unwrap();
    assert_eq!(set, Function { others: vec![("RESET_B".into(), true)], ..preset() });
    assert!(!set.captured_high() && set.release_rises());
    assert_eq!(set.constraint_group(), "rise_constraint");
    let reset = function(&ff, "RESET_B").unwrap();
    assert!(reset.captured_high() && !reset.preset);
    assert_eq!(reset.others, vec![("SET_B".to_string(), true)]);
}

#[test]
fn active_high_pin_is_released_falling_and_idles_low() {
    let ff = flop("clear : \"RESET\"; preset : \"!SET_B\";");
    let reset = function(&ff, "RESET").unwrap();
    assert!(!reset.release_rises());
    assert_eq!(reset.constraint_group(), "fall_constraint");
    assert_eq!(function(&ff, "SET_B").unwrap().others, vec![("RESET".to_string(), false)]);
}

#[test]
fn pin_outside_the_ff_group_or_an_expression_of_two_pins_is_refused() {
    assert!(function(&flop("clear : \"!RESET_B\";"), "SET_B").is_err());
    assert!(function(&flop("clear : \"!RESET_B&!SET_B\";"), "RESET_B").is_err());
    assert!(function(&flop("clear : \"!\";"), "RESET_B").is_err());
}

#[test]
fn storage_edge_follows_the_group_and_its_sense() {
    let group = |kind: &str, attributes: &str| {
        let text = format!("library (x) {{ cell (c) {{ {kind} (\"IQ\", \"IQ_N\") {{ {attributes} clear : \"!RESET_B\"; }} }} }}");
        parse_library(&text).unwrap().child("cell", "c").unwrap().children(kind).next().unwrap().clone()
    };
    let rising = storage(&group("ff", "clocked_on : \"CLK\"; next_state : \"D\";")).unwrap();
    assert_eq!(rising, clocked());
    assert_eq!((rising.recovery(), rising.edge(), rising.clock_rests_high()), ("recovery_rising", "rise", false));
    let falling = storage(&group("ff", "clocked_on : \"!CLK\"; next_state : \"D\";")).unwrap();
    assert_eq!((falling.recovery(), falling.clock_rests_high()), ("recovery_falling", true));

    let open_high = storage(&group("latch", "enable : \"GATE\"; data_in : \"D\";")).unwrap();
    assert_eq!(open_high, gated());
    assert_eq!((open_high.recovery(), open_high.edge(), open_high.clock_rests_high()), ("recovery_falling", "fall", true));
    let open_low = storage(&group("latch", "enable : \"!GATE_N\"; data_in : \"D\";")).unwrap();
    assert_eq!((open_low.recovery(), open_low.clock.as_str(), open_low.clock_rests_high()), ("recovery_rising", "GATE_N", false));

    assert!(storage(&group("latch", "clocked_on : \"GATE\"; next_state : \"D\";")).is_err());
    assert!(storage(&group("ff", "enable : \"CLK\"; data_in : \"D\";")).is_err());
    assert!(storage(&group("statetable", "enable : \"GATE\"; data_in : \"D\";")).is_err());
}

#[test]
fn swapped_sense_leaves_no_table_to_read() {
    let text = sample().replace("clear : \"!RESET_B\"", "clear : \"RESET_B\"");
    let error = library(&text, SG13G2.cell, SG13G2.pin).unwrap_err().to_string();
    assert!(error.contains("no fall_constraint"), "{error}");
}

// The first entry of the recovery table, found in the text, so the test does not depend on the
// sample's values.
fn first_recovery_entry(text: &str) -> (usize, usize) {
    let group = text.find("timing_type : recovery_rising").unwrap();
    let values = group + text[group..].find("values (\"").unwrap() + "values (\"".len();
    let end = values + text[values..].find(", ").unwrap();
    (values, end)
}

#[test]
fn garbled_library_fails() {
    let text = sample();
    let cell = SG13G2.cell;
    let pin = SG13G2.pin;
    assert!(library(&text, cell, pin).is_ok());
    assert!(library(&text[..text.len() / 2], cell, pin).is_err());
    let (start, end) = first_recovery_entry(&text);
    let garbled = format!("{}{}{}", &text[..start], text[start..end].replacen('.', ".o", 1), &text[end..]);
    assert!(library(&garbled, cell, pin).is_err());
    let short = format!("{}{}", &text[..start], &text[end + 2..]);
    assert!(library(&short, cell, pin).is_err());
    assert!(library(&text.replace("input_threshold_pct_rise", "input_threshold_pct_ris"), cell, pin).is_err());
}

// DECK TESTS
fn half_way() -> Thresholds {
    Thresholds { input: 0.5, output: 0.5, slew_lower: 0.2, slew_upper: 0.8 }
}

fn ports(point: &Point, function: &Function) -> Vec<String> {
    let mut list = vec![function.storage.clock.clone(), function.storage.data.clone(), point.pin.to_string()];
    list.extend(point.kit.supplies.iter().map(|(p, _)| p.to_string()));
    list.extend(point.outputs.iter().map(|p| p.to_string()));
    list
}

fn clocked() -> Storage {
    Storage { latch: false, clock: "CLK".into(), data: "D".into(), edge_rises: true }
}

fn gated() -> Storage {
    Storage { latch: true, clock: "GATE".into(), data: "D".into(), edge_rises: false }
}

fn clear() -> Function {
    Function { storage: clocked(), pin: "RESET_B".into(), preset: false, active_low: true, others: vec![] }
}

fn preset() -> Function {
    Function { storage: clocked(), pin: "SET_B".into(), preset: true, active_low: true, others: vec![] }
}

fn latch_clear() -> Function {
    Function { storage: gated(), ..clear() }
}

#[test]
fn edges_start_after_the_lead_for_either_sign() {
    let t = half_way();
    for separation in [0.3, -0.3] {
        let at = timeline(&SG13G2, &t, 0.01, separation);
        assert!(at.pulse.is_none());
        assert!((at.clock - at.release - separation).abs() < 1e-12);
        assert!(at.release - t.full_ramp(SG13G2.constrained_ns) / 2.0 >= LEAD_NS - 1e-12);
        assert!(at.clock - t.full_ramp(SG13G2.related_ns) / 2.0 >= LEAD_NS - 1e-12);
        assert!(at.stop >= at.release.max(at.clock) + SETTLE_NS);
    }
    let text = deck(&SG13G2, &clear(), &t, 0.01, Path::new("models.lib"), &ports(&SG13G2, &clear()), 0.3).unwrap();
    assert!(text.contains("val=0.6 rise=1 targ v(q) val=0.6"), "{text}");
    assert!(text.contains("vc CLK 0 pwl(0 0 "), "{text}");
}

#[test]
fn history_pulse_sits_in_the_reset_and_ends_before_the_event() {
    let t = half_way();
    let slew = 0.01;
    let edge = t.full_ramp(slew);
    for separation in [0.3, -0.3, 2.5] {
        let at = timeline(&SKY130, &t, slew, separation);
        let (leave, back) = at.pulse.unwrap();
        assert!(leave - edge / 2.0 >= LEAD_NS - 1e-12);
        assert!(((back - edge / 2.0) - (leave + edge / 2.0) - HISTORY_AWAY_NS).abs() < 1e-12);
        let first = (at.release - t.full_ramp(SKY130.constrained_ns) / 2.0).min(at.clock - t.full_ramp(SKY130.related_ns) / 2.0);
        assert!(back + edge / 2.0 + LEAD_NS <= first + 1e-12, "the pulse reaches the event at {separation}");
    }
    let text = deck(&SKY130, &clear(), &t, slew, Path::new("models.lib"), &ports(&SKY130, &clear()), 0.1).unwrap();
    assert!(text.contains("trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1"), "{text}");
    assert!(text.contains("\nmeas tran pulse when v(clk)=0.9 rise=1"), "{text}");
    assert!(text.contains("vvpwr VPWR 0 1.8") && text.contains("vvgnd VGND 0 0"), "{text}");
    assert!(text.contains("vd D 0 1.8\nvr RESET_B 0 pwl(0 0 "), "{text}");
}

#[test]
fn preset_deck_drives_d_low_and_times_q_falling() {
    let t = half_way();
    let text = deck(&SKY130_SET, &preset(), &t, 0.01, Path::new("models.lib"), &ports(&SKY130_SET, &preset()), 0.1).unwrap();
    assert!(text.contains("vd D 0 0\nvr SET_B 0 pwl(0 0 "), "{text}");
    assert!(text.contains("\nmeas tran release when v(set_b)=0.9 rise=1"), "{text}");
    assert!(text.contains("trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 fall=1"), "{text}");

    let mut both = preset();
    both.others.push(("RESET_B".into(), true));
    let mut list = ports(&SKY130_SET, &preset());
    list.push("RESET_B".into());
    let text = deck(&SKY130_SET, &both, &t, 0.01, Path::new("models.lib"), &list, 0.1).unwrap();
    assert!(text.contains("vreset_b RESET_B 0 1.8\n"), "{text}");
}

// The crossings of one source's ramps through a level, as times in ns and whether each rises.
fn crossings(text: &str, source: &str, level: f64) -> Vec<(f64, bool)> {
    let line = text.lines().find(|l| l.starts_with(&format!("{source} "))).unwrap();
    let list = &line[line.find("pwl(").unwrap() + 4..line.rfind(')').unwrap()];
    let numbers: Vec<f64> = list.split_whitespace().map(|f| f.trim_end_matches('n').parse().unwrap()).collect();
    let points: Vec<(f64, f64)> = numbers.chunks(2).map(|p| (p[0], p[1])).collect();
    points
        .windows(2)
        .filter(|w| (w[0].1 - level) * (w[1].1 - level) < 0.0)
        .map(|w| (w[0].0 + (level - w[0].1) / (w[1].1 - w[0].1) * (w[1].0 - w[0].0), w[1].1 > w[0].1))
        .collect()
}

#[test]
fn latch_deck_releases_the_clear_into_an_open_gate_and_closes_it_after() {
    let t = half_way();
    let slew = 0.01;
    let function = latch_clear();
    let list = ports(&SKY130_LATCH, &function);
    let close = |a: f64, b: f64| (a - b).abs() < 1e-9;
    for separation in [-0.25, 0.1] {
        let at = timeline(&SKY130_LATCH, &t, slew, separation);
        let text = deck(&SKY130_LATCH, &function, &t, slew, Path::new("models.lib"), &list, separation).unwrap();
        assert!(text.contains("vd D 0 1.8\n"), "{text}");
        assert!(text.contains("vc GATE 0 pwl(0 1.8 ") && text.contains("vr RESET_B 0 pwl(0 0 "), "{text}");

        // GATE open from time zero, one low pulse, then the closing edge
        let gate = crossings(&text, "vc", 0.9);
        let release = crossings(&text, "vr", 0.9);
        let (leave, back) = at.pulse.unwrap();
        assert_eq!(gate.iter().map(|c| c.1).collect::<Vec<_>>(), [false, true, false], "{text}");
        assert!(close(gate[0].0, leave) && close(gate[1].0, back) && close(gate[2].0, at.clock), "{gate:?}");
        assert_eq!(release.len(), 1);
        assert!(release[0].1 && close(release[0].0, at.release), "{release:?}");
        assert!(close(at.clock - at.release, separation));

        // the pulse ends before either measured ramp starts
        let first = (at.release - t.full_ramp(SKY130_LATCH.constrained_ns) / 2.0).min(at.clock - t.full_ramp(SKY130_LATCH.related_ns) / 2.0);
        assert!(back + t.full_ramp(slew) / 2.0 < first, "{text}");

        assert!(text.contains("\nmeas tran pulse when v(gate)=0.9 fall=1\n"), "{text}");
        assert!(text.contains("\nmeas tran clock when v(gate)=0.9 fall=2\n"), "{text}");
        assert!(text.contains("\nmeas tran release when v(reset_b)=0.9 rise=1\n"), "{text}");
        assert!(text.contains("\nmeas tran to_q trig v(reset_b) val=0.9 rise=1 targ v(q) val=0.9 rise=1\n"), "{text}");
    }
}

#[test]
fn latch_deck_without_the_history_keeps_gate_open_until_it_closes() {
    let t = half_way();
    let point = Point { history: false, ..SKY130_LATCH };
    let function = latch_clear();
    let text = deck(&point, &function, &t, 0.01, Path::new("models.lib"), &ports(&point, &function), -0.25).unwrap();
    let gate = crossings(&text, "vc", 0.9);
    assert_eq!(gate.len(), 1);
    assert!(!gate[0].1 && (gate[0].0 - timeline(&point, &t, 0.01, -0.25).clock).abs() < 1e-9, "{text}");
    assert!(text.contains("\nmeas tran clock when v(gate)=0.9 fall=1\n") && !text.contains("\nmeas tran pulse"), "{text}");
}

#[test]
fn unknown_port_is_refused() {
    let mut list = ports(&SKY130, &clear());
    list.push("SET_B".into());
    assert!(deck(&SKY130, &clear(), &half_way(), 0.01, Path::new("models.lib"), &list, 0.1).is_err());
}

#[test]
fn measures_are_read_and_a_garbled_one_fails() {
    let stdout = "qend                =  1.200000e+00\nto_q                =  2.598974e-10 targ=  2.326564e-09 trig=  2.066667e-09\nTotal analysis time (seconds) = 1.0\n";
    let found = measures(stdout).unwrap();
    assert_eq!(found["qend"], 1.2);
    assert_eq!(found["to_q"], 2.598974e-10);
    assert_eq!(found.len(), 2);
    assert!(measures("qend = failed\n").is_err());
    assert!(measures("qend = 1.2\nqend = 1.2\n").is_err());
}

#[test]
fn moved_edge_or_missing_measure_fails() {
    let at = Timeline { pulse: None, release: 2.0, clock: 2.3, stop: 5.0 };
    let mut found: BTreeMap<String, f64> = [("release", 2.0e-9), ("clock", 2.3e-9), ("qend", 1.2)].iter().map(|(k, v)| (k.to_string(), *v)).collect();
    assert!(outcome(&found, &at).unwrap().delay.is_none());
    found.insert("clock".into(), 2.301e-9);
    assert!(outcome(&found, &at).is_err());
    found.insert("clock".into(), 2.3e-9);
    found.remove("qend");
    assert!(outcome(&found, &at).is_err());

    // a history pulse must be there and where it was asked
    found.insert("qend".into(), 1.2);
    let pulsed = Timeline { pulse: Some((0.51, 1.52)), ..at };
    assert!(outcome(&found, &pulsed).is_err());
    found.insert("pulse".into(), 0.51e-9);
    assert!(outcome(&found, &pulsed).is_ok());
    found.insert("pulse".into(), 0.512e-9);
    assert!(outcome(&found, &pulsed).is_err());
}

#[test]
fn abort_on_the_last_step_ends_the_run_and_any_other_fails() {
    let end = "doAnalyses: TRAN:  Timestep too small; time = 6.03333e-09, timestep = 1.25e-24: trouble with node \"vr#branch\"\n\ntran simulation(s) aborted\n";
    assert!(ended_at_stop(end, 6.033333333333333).unwrap());
    assert!(!ended_at_stop("qend = 1.8\n", 6.033333333333333).unwrap());
    assert!(ended_at_stop(end, 7.0).is_err());
    assert!(ended_at_stop(&end.replace("1.25e-24", "1.25e-15"), 6.033333333333333).is_err());
    assert!(ended_at_stop(&end.replace("6.03333e-09", "garbled"), 6.033333333333333).is_err());
}

// CRITERIA TESTS
const VDD: f64 = 1.2;

#[test]
fn push_out_just_past_ten_percent() {
    let at = |delay: f64| criteria(&Outcome { end: VDD, delay: Some(delay) }, VDD, true, 0.2).unwrap();
    assert!(at(0.2199).pass());
    assert!(!at(0.2201).pass());
    assert!(!at(0.2201).in_time && at(0.2201).settled);
}

#[test]
fn settling_just_past_ten_percent_of_the_rail() {
    let at = |end: f64| criteria(&Outcome { end, delay: Some(0.2) }, VDD, true, 0.2).unwrap();
    assert!(at(1.081).pass());
    assert!(!at(1.079).pass());
    assert!(!at(1.079).settled && at(1.079).in_time);
}

#[test]
fn missing_crossing_fails_when_q_stayed_low_and_is_an_error_when_it_rose() {
    let low = criteria(&Outcome { end: 0.0, delay: None }, VDD, true, 0.2).unwrap();
    assert!(!low.settled && !low.in_time);
    assert!(criteria(&Outcome { end: VDD, delay: None }, VDD, true, 0.2).is_err());
}

#[test]
fn preset_capture_settles_low_and_a_q_left_high_fails() {
    let at = |end: f64| criteria(&Outcome { end, delay: Some(0.2) }, VDD, false, 0.2).unwrap();
    assert!(at(0.119).pass());
    assert!(!at(0.121).settled);
    assert!(!at(VDD).settled);
    let high = criteria(&Outcome { end: VDD, delay: None }, VDD, false, 0.2).unwrap();
    assert!(!high.settled && !high.in_time);
    assert!(criteria(&Outcome { end: 0.0, delay: None }, VDD, false, 0.2).is_err());
}
