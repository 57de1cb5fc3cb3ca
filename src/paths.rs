use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Duration;

use anyhow::{anyhow, bail, Context, Result};

use crate::cell::{self, CellDesc};
use crate::corner::{Corner, KitName};
use crate::kit::{self, KitConfig};
use crate::liberty::parse::{self as liberty, Group};
use crate::map::{fresh_folder, run_tool};
use crate::netlist::{self, Subcircuit};
use crate::stimulus::{ramp, Wave};

pub const LIMIT_PERCENT: f64 = 10.0;

const STAGES: usize = 3;
const MODULE: &str = "garace_chain";
const STA_LIMIT: Duration = Duration::from_secs(120);
const SPICE_LIMIT: Duration = Duration::from_secs(1800);

// BENCH TIMING
// Each clock phase holds a ramp and a quiet time. A Q that has not crossed 50% within its
// phase fails the run rather than being read on the next edge.
const QUIET: f64 = 3.0e-9;
const RESET_HOLD: f64 = 1.0e-9;
const EDGE_TOLERANCE: f64 = 1.0e-12;
const LEVEL_TOLERANCE: f64 = 0.1;

// The JSON report prints four significant digits.
const STA_SLEW_TOLERANCE: f64 = 2.0e-3;

// REPORT

#[derive(Clone, Debug, PartialEq)]
pub struct TimedPath {
    pub clock_slew: f64,
    pub endpoint: String,
    pub rising: bool,
    pub sta: f64,
    pub spice: f64,
}

impl TimedPath {
    pub fn error_percent(&self) -> f64 {
        if !(self.spice > 0.0) || !self.sta.is_finite() {
            return f64::INFINITY;
        }
        100.0 * (self.sta - self.spice).abs() / self.spice
    }

    pub fn name(&self) -> String {
        format!("clock {:.4} ns to {} {}", self.clock_slew * 1e9, self.endpoint, edge_word(self.rising))
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct PathsReport {
    pub cell: String,
    pub corner: String,
    pub library: PathBuf,
    pub paths: Vec<TimedPath>,
    pub text: PathBuf,
}

impl PathsReport {
    // The first path with the largest error; a report without paths has none.
    pub fn worst(&self) -> Option<&TimedPath> {
        let mut worst: Option<&TimedPath> = None;
        for path in &self.paths {
            if worst.is_none_or(|w| path.error_percent() > w.error_percent()) {
                worst = Some(path);
            }
        }
        worst
    }

    pub fn worst_percent(&self) -> f64 {
        self.worst().map_or(f64::INFINITY, TimedPath::error_percent)
    }

    pub fn passed(&self) -> bool {
        self.worst_percent() <= LIMIT_PERCENT
    }

    pub fn verdict(&self) -> String {
        match self.worst() {
            Some(w) => format!(
                "worst {:.2}% on {} (limit {}%): {}",
                w.error_percent(),
                w.name(),
                LIMIT_PERCENT,
                if self.passed() { "pass" } else { "miss" }
            ),
            None => "no timed path was compared: miss".to_string(),
        }
    }

    pub fn render(&self) -> String {
        let mut text = String::new();
        let _ = writeln!(text, "timed paths of {} at {}", self.cell, self.corner);
        let _ = writeln!(text, "library {}", self.library.display());
        let _ = writeln!(text, "sta/paths.tcl in OpenSTA against the same three-flop chain in ngspice");
        let _ = writeln!(text);
        let _ = writeln!(text, "{:<36} {:>10} {:>10} {:>9}", "path", "sta ns", "spice ns", "error %");
        for path in &self.paths {
            let _ = writeln!(
                text,
                "{:<36} {:>10.5} {:>10.5} {:>9.2}",
                path.name(),
                path.sta * 1e9,
                path.spice * 1e9,
                path.error_percent()
            );
        }
        let _ = writeln!(text);
        let _ = writeln!(text, "{}", self.verdict());
        text
    }
}

fn edge_word(rising: bool) -> &'static str {
    if rising {
        "rise"
    } else {
        "fall"
    }
}

// RUN

pub fn run(
    root: &Path,
    build: &Path,
    kit: KitName,
    corner: &Corner,
    cell: &str,
    netlist_kind: &str,
) -> Result<PathsReport> {
    let config = kit::load(root, kit)?;
    let desc = cell::load(root, kit, cell)?;
    let library = build.join("lib").join(kit.as_str()).join(netlist_kind).join(&corner.name).join(format!(
        "garace_{}_{}.lib",
        kit.as_str(),
        corner.name
    ));
    let library = absolute(&library).with_context(|| format!("no library for {} at {}", kit, corner.name))?;
    let netlist_path = build.join("netlist").join(kit.as_str()).join(netlist_kind).join(format!("{cell}.spice"));
    let netlist_path = absolute(&netlist_path)?;
    let subckt = netlist::read(&netlist_path, cell)?;
    let chain = Chain::new(&desc, &subckt, corner.vdd)?;

    let text = std::fs::read_to_string(&library).with_context(|| format!("reading {}", library.display()))?;
    let facts = LibraryFacts::read(&text, &chain)?;

    let folder =
        fresh_folder(&build.join("paths").join(kit.as_str()).join(netlist_kind).join(&corner.name).join(cell))?;
    let folder = absolute(&folder)?;
    let verilog = folder.join("chain.v");
    std::fs::write(&verilog, chain.verilog())?;

    let script = absolute(&root.join("sta").join("paths.tcl"))?;
    let mut arrivals = Vec::new();
    for (k, &slew) in facts.clock_slews.iter().enumerate() {
        let bench = Bench::new(slew);
        let sta_folder = fresh_folder(&folder.join(format!("sta_{k}")))?;
        let sta = Sta { script: &script, library: &library, verilog: &verilog, time_unit: facts.time_unit };
        arrivals.push(sta.arrivals(&chain, slew, 2.0 * bench.half, &sta_folder)?);
    }

    let deck = Deck { config: &config, corner, chain: &chain, netlist: &netlist_path };
    let measured: Vec<Result<Vec<(String, bool, f64)>>> = std::thread::scope(|scope| {
        let handles: Vec<_> = facts
            .clock_slews
            .iter()
            .enumerate()
            .map(|(k, &slew)| {
                let deck = &deck;
                let folder = folder.join(format!("spice_{k}"));
                scope.spawn(move || deck.simulate(&Bench::new(slew), &folder))
            })
            .collect();
        handles.into_iter().map(|h| h.join().unwrap_or_else(|_| Err(anyhow!("an ngspice thread panicked")))).collect()
    });

    let mut paths = Vec::new();
    for ((&slew, sta), spice) in facts.clock_slews.iter().zip(&arrivals).zip(measured) {
        let spice = spice?;
        for (endpoint, rising, delay) in spice {
            let sta = sta
                .iter()
                .find(|(e, r, _)| *e == endpoint && *r == rising)
                .map(|(_, _, t)| *t)
                .ok_or_else(|| anyhow!("STA gave no arrival at {endpoint} {}", edge_word(rising)))?;
            paths.push(TimedPath { clock_slew: slew, endpoint, rising, sta, spice: delay });
        }
    }
    if paths.len() != facts.clock_slews.len() * 2 * (STAGES - 1) {
        bail!("{} paths compared, expected {}", paths.len(), facts.clock_slews.len() * 2 * (STAGES - 1));
    }

    let report = PathsReport {
        cell: cell.to_string(),
        corner: corner.name.clone(),
        library,
        paths,
        text: folder.join("paths.txt"),
    };
    std::fs::write(&report.text, report.render())?;
    Ok(report)
}

fn absolute(path: &Path) -> Result<PathBuf> {
    std::fs::canonicalize(path).with_context(|| format!("{} is missing", path.display()))
}

// Paths go into Tcl braces and SPICE quotes unescaped.
fn plain_path(path: &Path) -> Result<String> {
    let text = path.to_str().ok_or_else(|| anyhow!("{} is not text", path.display()))?;
    if text.contains(|c: char| matches!(c, '{' | '}' | '"' | '\\' | '$' | '[' | ']') || c.is_whitespace()) {
        bail!("path {text} holds a character that Tcl or SPICE would read as syntax");
    }
    Ok(text.to_string())
}

// CHAIN

// The cell's pins as the chain wires them: Q of each flop drives D of the next, every
// flop shares one clock and the asynchronous pins, and the other outputs are left open.
#[derive(Clone, Debug, PartialEq)]
pub struct Chain {
    pub cell: String,
    pub clock: String,
    pub data: String,
    pub clears: Vec<String>,
    pub presets: Vec<String>,
    pub output: String,
    pub open: Vec<String>,
    pub supplies: Vec<(String, f64)>,
    pub ports: Vec<String>,
}

impl Chain {
    pub fn new(desc: &CellDesc, subckt: &Subcircuit, vdd: f64) -> Result<Chain> {
        let output = desc.primary_output();
        if output.function != desc.storage.variables[0] {
            bail!(
                "{}: the chain needs a first output that follows D, {} is {}",
                desc.cell,
                output.pin,
                output.function
            );
        }
        let pins = |action: &str| -> Vec<String> {
            desc.asynchronous.iter().filter(|a| a.action == action).map(|a| a.pin.clone()).collect()
        };
        let clears = pins("clear");
        if clears.is_empty() {
            bail!("{}: the chain starts from a clear and the cell has no clear pin", desc.cell);
        }
        let chain = Chain {
            cell: desc.cell.clone(),
            clock: desc.clock.clone(),
            data: desc.data.clone(),
            clears,
            presets: pins("preset"),
            output: output.pin.clone(),
            open: desc.outputs.iter().skip(1).map(|o| o.pin.clone()).collect(),
            supplies: subckt.ports.iter().filter_map(|p| desc.supply_voltage(p, vdd).map(|v| (p.clone(), v))).collect(),
            ports: subckt.ports.clone(),
        };
        for port in &chain.ports {
            chain.node(port, 0)?;
        }
        for pin in desc.inputs().iter().chain(desc.outputs.iter().map(|o| &o.pin)) {
            if !chain.ports.contains(pin) {
                bail!("{}: pin {} is not a port of the subcircuit", desc.cell, pin);
            }
        }
        Ok(chain)
    }

    fn asynchronous(&self) -> impl Iterator<Item = &String> {
        self.clears.iter().chain(&self.presets)
    }

    pub fn endpoints(&self) -> Vec<String> {
        (1..STAGES).map(|stage| format!("ff{stage}/{}", self.data)).collect()
    }

    // Net between flop `stage` and the next one.
    fn link(stage: usize) -> String {
        format!("q{stage}")
    }

    pub fn verilog(&self) -> String {
        let mut ports = vec![self.clock.clone(), self.data.clone()];
        ports.extend(self.asynchronous().cloned());
        let mut text = String::new();
        let _ = writeln!(text, "module {MODULE} ({}, {});", ports.join(", "), self.output);
        for port in &ports {
            let _ = writeln!(text, "  input {port};");
        }
        let _ = writeln!(text, "  output {};", self.output);
        for stage in 0..STAGES - 1 {
            let _ = writeln!(text, "  wire {};", Chain::link(stage));
        }
        let _ = writeln!(text);
        for stage in 0..STAGES {
            let data = if stage == 0 { self.data.clone() } else { Chain::link(stage - 1) };
            let output = if stage == STAGES - 1 { self.output.clone() } else { Chain::link(stage) };
            let mut pins = vec![format!(".{}({})", self.clock, self.clock), format!(".{}({})", self.data, data)];
            pins.extend(self.asynchronous().map(|a| format!(".{a}({a})")));
            pins.push(format!(".{}({})", self.output, output));
            let _ = writeln!(text, "  {} ff{} ({});", self.cell, stage, pins.join(", "));
        }
        let _ = writeln!(text, "endmodule");
        text
    }

    // SPICE node on a port of flop `stage`.
    fn node(&self, port: &str, stage: usize) -> Result<String> {
        let node = if port == self.clock || self.asynchronous().any(|a| a == port) {
            port.to_string()
        } else if port == self.data {
            if stage == 0 {
                port.to_string()
            } else {
                Chain::link(stage - 1)
            }
        } else if port == self.output {
            Chain::link(stage)
        } else if self.open.iter().any(|o| o == port) {
            format!("{port}{stage}")
        } else if self.supplies.iter().any(|(s, _)| s == port) {
            port.to_string()
        } else {
            bail!("{}: the chain has no net for port {}", self.cell, port);
        };
        Ok(node.to_ascii_lowercase())
    }

    fn instances(&self) -> Result<String> {
        let mut text = String::new();
        for stage in 0..STAGES {
            let nodes: Vec<String> = self.ports.iter().map(|p| self.node(p, stage)).collect::<Result<_>>()?;
            let _ = writeln!(text, "xff{stage} {} {}", nodes.join(" "), self.cell);
        }
        Ok(text)
    }
}

// BENCH

// One transient: the clears held from time zero and released, then three clock edges.
// D of the first flop is high at the first edge only, so Q of the first flop rises at
// the first edge and falls at the second, and Q of the second one a cycle later.
#[derive(Clone, Debug, PartialEq)]
pub struct Bench {
    pub slew: f64,
    pub half: f64,
    pub release: f64,
    pub edges: [f64; STAGES],
    pub stop: f64,
}

// A watched Q transition: the flop whose Q moves, the clock edge that moves it and its D endpoint.
#[derive(Clone, Debug, PartialEq)]
pub struct Watch {
    pub stage: usize,
    pub edge: usize,
    pub rising: bool,
}

impl Bench {
    pub fn new(slew: f64) -> Bench {
        let full = ramp(slew);
        let half = QUIET + full;
        let release = RESET_HOLD + full;
        let first = release + half;
        let edges = [first, first + 2.0 * half, first + 4.0 * half];
        Bench { slew, half, release, edges, stop: edges[STAGES - 1] + half }
    }

    fn data_at_edge(edge: usize) -> bool {
        edge == 0
    }

    // Levels of every Q just before each clock edge and at the end, from the reset state.
    pub fn levels(&self) -> Vec<[bool; STAGES]> {
        let mut state = [false; STAGES];
        let mut levels = vec![state];
        for edge in 0..STAGES {
            let mut next = state;
            next[0] = Bench::data_at_edge(edge);
            next[1..].copy_from_slice(&state[..STAGES - 1]);
            state = next;
            levels.push(state);
        }
        levels
    }

    fn level_times(&self) -> Vec<f64> {
        let mut times = self.edges.to_vec();
        times.push(self.stop - 0.1 * self.half);
        times
    }

    pub fn watches(&self) -> Vec<Watch> {
        let levels = self.levels();
        let mut watches = Vec::new();
        for stage in 0..STAGES - 1 {
            for (edge, pair) in levels.windows(2).enumerate() {
                if pair[0][stage] != pair[1][stage] {
                    watches.push(Watch { stage, edge, rising: pair[1][stage] });
                }
            }
        }
        watches
    }

    fn waves(&self, chain: &Chain) -> Vec<Wave> {
        let mut clock = Wave::new(&chain.clock, false);
        for (k, &edge) in self.edges.iter().enumerate() {
            clock = clock.to(true, edge, self.slew);
            if k + 1 < STAGES {
                clock = clock.to(false, edge + self.half, self.slew);
            }
        }
        let mut data = Wave::new(&chain.data, false);
        let mut level = false;
        for (k, &edge) in self.edges.iter().enumerate() {
            if Bench::data_at_edge(k) != level {
                level = !level;
                data = data.to(level, edge - self.half / 2.0, self.slew);
            }
        }
        let mut waves = vec![clock, data];
        waves.extend(chain.clears.iter().map(|p| Wave::new(p, false).to(true, self.release, self.slew)));
        waves.extend(chain.presets.iter().map(|p| Wave::steady(p, true)));
        waves
    }
}

fn watch_name(chain: &Chain, watch: &Watch) -> String {
    format!("ff{}_{}_{}", watch.stage + 1, chain.data.to_ascii_lowercase(), edge_word(watch.rising))
}

// LIBRARY

#[derive(Clone, Debug, PartialEq)]
pub struct LibraryFacts {
    // Seconds per library time unit.
    pub time_unit: f64,
    // In seconds: a grid point of the clock-to-Q slew axis and the middle of the next interval.
    pub clock_slews: [f64; 2],
}

impl LibraryFacts {
    pub fn read(text: &str, chain: &Chain) -> Result<LibraryFacts> {
        let library = liberty::parse_library(text)?;
        let time_unit = time_unit(library.required("time_unit")?)?;

        // The bench drives straight ramps whose 20% to 80% time is the slew and measures at 50%.
        let expected = [
            ("input_threshold_pct_rise", 50.0),
            ("input_threshold_pct_fall", 50.0),
            ("output_threshold_pct_rise", 50.0),
            ("output_threshold_pct_fall", 50.0),
            ("slew_lower_threshold_pct_rise", 20.0),
            ("slew_lower_threshold_pct_fall", 20.0),
            ("slew_upper_threshold_pct_rise", 80.0),
            ("slew_upper_threshold_pct_fall", 80.0),
        ];
        for (name, value) in expected {
            let found = library.number(name)?;
            if (found - value).abs() > 1e-9 {
                bail!("library {name} is {found}, the path bench works at {value}");
            }
        }
        if library.simple("slew_derate_from_library").is_some() {
            let derate = library.number("slew_derate_from_library")?;
            if (derate - 1.0).abs() > 1e-9 {
                bail!("library slew_derate_from_library is {derate}, the path bench works at 1");
            }
        }

        let cell =
            library.child("cell", &chain.cell).ok_or_else(|| anyhow!("the library holds no cell {}", chain.cell))?;
        let pin =
            cell.child("pin", &chain.output).ok_or_else(|| anyhow!("{} has no pin {}", chain.cell, chain.output))?;
        let timing = pin
            .children("timing")
            .find(|t| {
                t.simple("related_pin") == Some(chain.clock.as_str()) && t.simple("timing_type") == Some("rising_edge")
            })
            .ok_or_else(|| anyhow!("{}/{} has no rising_edge arc from {}", chain.cell, chain.output, chain.clock))?;
        let table = timing
            .children("cell_rise")
            .next()
            .ok_or_else(|| anyhow!("{}/{} rising_edge has no cell_rise", chain.cell, chain.output))?;
        let index = slew_index(&library, table)?;
        if index.len() < 4 {
            bail!(
                "the clock slew axis of {}/{} has {} points, at least 4 are needed",
                chain.cell,
                chain.output,
                index.len()
            );
        }
        let clock_slews = [index[2] * time_unit, 0.5 * (index[2] + index[3]) * time_unit];
        Ok(LibraryFacts { time_unit, clock_slews })
    }
}

// The input_net_transition index of a table, from the table or else its template.
fn slew_index(library: &Group, table: &Group) -> Result<Vec<f64>> {
    let template_name = table.name().ok_or_else(|| anyhow!("line {}: table has no template", table.line))?;
    let template = library
        .child("lu_table_template", template_name)
        .ok_or_else(|| anyhow!("no lu_table_template {template_name}"))?;
    for axis in ["1", "2"] {
        if template.simple(&format!("variable_{axis}")) == Some("input_net_transition") {
            let name = format!("index_{axis}");
            let values = table
                .complex(&name)
                .or_else(|| template.complex(&name))
                .ok_or_else(|| anyhow!("line {}: table has no {name}", table.line))?;
            return liberty::numbers(&values.join(","));
        }
    }
    bail!("template {template_name} has no input_net_transition axis")
}

fn time_unit(text: &str) -> Result<f64> {
    let text = text.trim();
    let digits = text.find(|c: char| !c.is_ascii_digit()).unwrap_or(text.len());
    let count: f64 = text[..digits].parse().map_err(|_| anyhow!("time_unit {text:?} has no number"))?;
    let scale = match &text[digits..] {
        "ns" => 1e-9,
        "ps" => 1e-12,
        "us" => 1e-6,
        other => bail!("time_unit {text:?} has unit {other:?}"),
    };
    Ok(count * scale)
}

// STA

struct Sta<'a> {
    script: &'a Path,
    library: &'a Path,
    verilog: &'a Path,
    time_unit: f64,
}

impl Sta<'_> {
    // Arrivals at each endpoint for both edges, in seconds.
    fn arrivals(&self, chain: &Chain, slew: f64, period: f64, folder: &Path) -> Result<Vec<(String, bool, f64)>> {
        let driver = format!(
            "set liberty {{{}}}\nset verilog {{{}}}\nset top {}\nset clock_port {}\nset clock_slew {}\nset period {}\n\
             set output_port {}\nset endpoints {{{}}}\nset out {{{}}}\nsource {{{}}}\n",
            plain_path(self.library)?,
            plain_path(self.verilog)?,
            MODULE,
            chain.clock,
            slew / self.time_unit,
            period / self.time_unit,
            chain.output,
            chain.endpoints().join(" "),
            plain_path(folder)?,
            plain_path(self.script)?,
        );
        std::fs::write(folder.join("run.tcl"), driver)?;
        let mut command = Command::new("sta");
        command.args(["-no_init", "-no_splash", "-threads", "1", "-exit", "run.tcl"]);
        run_tool(&mut command, "sta", folder, STA_LIMIT)?;

        let mut arrivals = Vec::new();
        for endpoint in chain.endpoints() {
            for rising in [true, false] {
                let file = folder.join(format!("{}_{}.json", endpoint.replace('/', "_"), edge_word(rising)));
                let text =
                    std::fs::read_to_string(&file).with_context(|| format!("STA wrote no {}", file.display()))?;
                let arrival =
                    sta_arrival(&text, &endpoint, slew).with_context(|| format!("reading {}", file.display()))?;
                arrivals.push((endpoint.clone(), rising, arrival));
            }
        }
        Ok(arrivals)
    }
}

// The data arrival at the endpoint from one `report_checks -format json`, in seconds. The
// clock slew that STA applied at the launching flop must be the one asked for.
pub fn sta_arrival(text: &str, endpoint: &str, clock_slew: f64) -> Result<f64> {
    let report: serde_json::Value = serde_json::from_str(text).context("STA report is not JSON")?;
    let checks = report.get("checks").and_then(|c| c.as_array()).ok_or_else(|| anyhow!("STA report has no checks"))?;
    let [check] = checks.as_slice() else {
        bail!("STA report holds {} paths to {endpoint}, expected one", checks.len());
    };
    let field = |name: &str| check.get(name).and_then(|v| v.as_str()).ok_or_else(|| anyhow!("STA path has no {name}"));
    if field("endpoint")? != endpoint {
        bail!("STA path ends at {}, expected {endpoint}", field("endpoint")?);
    }
    if field("source_clock_edge")? != "rise" {
        bail!("STA path to {endpoint} starts on a {} clock edge", field("source_clock_edge")?);
    }
    let last = |name: &str| {
        check
            .get(name)
            .and_then(|p| p.as_array())
            .and_then(|p| p.last())
            .ok_or_else(|| anyhow!("STA path to {endpoint} has no {name}"))
    };
    let number = |point: &serde_json::Value, name: &str| {
        point.get(name).and_then(|v| v.as_f64()).ok_or_else(|| anyhow!("STA path to {endpoint}: a point has no {name}"))
    };

    let launch = last("source_clock_path")?;
    let seen = number(launch, "slew")?;
    if !((seen - clock_slew).abs() <= STA_SLEW_TOLERANCE * clock_slew) {
        bail!("STA sees clock slew {seen:.4e} s at the launching flop, the bench drives {clock_slew:.4e} s");
    }
    let end = last("source_path")?;
    if end.get("pin").and_then(|p| p.as_str()) != Some(endpoint) {
        bail!("STA path to {endpoint} does not end on that pin");
    }
    let arrival = number(end, "arrival")?;
    if !(arrival > 0.0 && arrival.is_finite()) {
        bail!("STA arrival at {endpoint} is {arrival}");
    }
    Ok(arrival)
}

// SPICE

struct Deck<'a> {
    config: &'a KitConfig,
    corner: &'a Corner,
    chain: &'a Chain,
    netlist: &'a Path,
}

impl Deck<'_> {
    fn render(&self, bench: &Bench) -> Result<(String, Vec<String>)> {
        let chain = self.chain;
        let vdd = self.corner.vdd;
        let mid = format!("{:.6e}", 0.5 * vdd);
        let mut names = Vec::new();
        let mut text = String::new();
        let _ = writeln!(
            text,
            "* garace timed paths: {} {} in a chain at {}, clock slew {:.4} ns",
            STAGES,
            chain.cell,
            self.corner.name,
            bench.slew * 1e9
        );
        let _ = writeln!(
            text,
            ".lib \"{}\" {}",
            plain_path(&self.config.models_path()?)?,
            self.config.section(self.corner)?
        );
        let _ = writeln!(text, ".include \"{}\"", plain_path(self.netlist)?);
        let _ = writeln!(text, ".temp {}", self.corner.temp);

        let _ = writeln!(text, "\n* SUPPLIES");
        for (name, volts) in &chain.supplies {
            let _ =
                writeln!(text, "vsupply_{} {} 0 {:.6e}", name.to_ascii_lowercase(), name.to_ascii_lowercase(), volts);
        }

        let _ = writeln!(text, "\n* STIMULUS");
        for wave in bench.waves(chain) {
            let points = wave.pwl(vdd)?;
            let _ = writeln!(text, "vpin_{0} {0} 0 pwl(", wave.pin.to_ascii_lowercase());
            for (t, v) in points {
                let _ = writeln!(text, "+ {t:.6e} {v:.6}");
            }
            let _ = writeln!(text, "+ )");
        }

        let _ = writeln!(text, "\n* CHAIN");
        text.push_str(&chain.instances()?);

        let _ = writeln!(text, "\n.control");
        let _ = writeln!(text, "set num_threads=1");
        let _ = writeln!(text, "tran {:.6e} {:.6e}", self.config.step_ps * 1e-12, bench.stop);
        let clock = chain.clock.to_ascii_lowercase();
        for k in 1..=STAGES {
            let name = format!("clock_{k}");
            let _ = writeln!(text, "meas tran {name} when v({clock})={mid} rise={k}");
            names.push(name);
        }
        for (k, time) in bench.level_times().iter().enumerate() {
            for stage in 0..STAGES {
                let name = format!("level_q{stage}_{k}");
                let _ = writeln!(text, "meas tran {name} find v({}) at={time:.6e}", Chain::link(stage));
                names.push(name);
            }
        }
        for watch in bench.watches() {
            let name = watch_name(chain, &watch);
            let _ = writeln!(
                text,
                "meas tran {name} trig v({clock}) val={mid} rise={} targ v({}) val={mid} {}=1 td={:.6e}",
                watch.edge + 1,
                Chain::link(watch.stage),
                edge_word(watch.rising),
                bench.edges[watch.edge]
            );
            names.push(name);
        }
        for name in &names {
            let _ = writeln!(text, "echo garace_value {name} $&{name}");
        }
        let _ = writeln!(text, ".endc\n.end");
        Ok((text, names))
    }

    // Delays from the clock's 50% point to each watched Q's 50% point, in seconds, after
    // the applied clock edges and every Q level have been read back.
    fn simulate(&self, bench: &Bench, folder: &Path) -> Result<Vec<(String, bool, f64)>> {
        fresh_folder(folder)?;
        let (deck, names) = self.render(bench)?;
        std::fs::write(folder.join("deck.sp"), deck)?;
        if let Some(init) = self.config.spiceinit_path()? {
            std::fs::copy(&init, folder.join(".spiceinit"))?;
        }
        let mut command = Command::new("ngspice");
        command.args(["-b", "deck.sp"]).envs(&self.config.spice_env).env("OMP_NUM_THREADS", "1");
        run_tool(&mut command, "ngspice", folder, SPICE_LIMIT)?;
        let stdout = std::fs::read_to_string(folder.join("ngspice.log"))?;
        let stderr = std::fs::read_to_string(folder.join("ngspice.err"))?;
        let values =
            spice_values(&stdout, &stderr, &names).with_context(|| format!("ngspice in {}", folder.display()))?;
        check_bench(bench, self.chain, self.corner.vdd, &values)
    }
}

pub fn check_bench(
    bench: &Bench,
    chain: &Chain,
    vdd: f64,
    values: &BTreeMap<String, f64>,
) -> Result<Vec<(String, bool, f64)>> {
    let value = |name: &str| values.get(name).copied().ok_or_else(|| anyhow!("ngspice gave no {name}"));
    for (k, &edge) in bench.edges.iter().enumerate() {
        let seen = value(&format!("clock_{}", k + 1))?;
        if (seen - edge).abs() > EDGE_TOLERANCE {
            bail!("clock edge {} asked at {edge:.6e} s crossed 50% at {seen:.6e} s", k + 1);
        }
    }
    for (k, levels) in bench.levels().iter().enumerate() {
        for (stage, &high) in levels.iter().enumerate() {
            let volts = value(&format!("level_q{stage}_{k}"))?;
            let rail = if high { vdd } else { 0.0 };
            if (volts - rail).abs() > LEVEL_TOLERANCE * vdd {
                bail!("Q of ff{stage} is at {volts:.3} V at check {k}, expected {rail} V");
            }
        }
    }
    let mut delays = Vec::new();
    for watch in bench.watches() {
        let delay = value(&watch_name(chain, &watch))?;
        if !(delay > 0.0 && delay < bench.half) {
            bail!("{}: delay {delay:.4e} s lies outside the clock phase", watch_name(chain, &watch));
        }
        delays.push((format!("ff{}/{}", watch.stage + 1, chain.data), watch.rising, delay));
    }
    Ok(delays)
}

// Values from the `echo garace_value NAME VALUE` lines. Any error line, a missing or
// repeated value or one that is not a number fails the run.
pub fn spice_values(stdout: &str, stderr: &str, names: &[String]) -> Result<BTreeMap<String, f64>> {
    for line in stdout.lines().chain(stderr.lines()) {
        let text = line.trim_start();
        if text.len() >= 5 && text[..5].eq_ignore_ascii_case("error") {
            bail!("ngspice reported: {}", line.trim());
        }
    }
    let mut values = BTreeMap::new();
    for line in stdout.lines() {
        let mut words = line.split_whitespace();
        if words.next() != Some("garace_value") {
            continue;
        }
        let name = words.next().ok_or_else(|| anyhow!("value line without a name: {line:?}"))?;
        let text = words.next().ok_or_else(|| anyhow!("ngspice gave no value for {name}"))?;
        if words.next().is_some() {
            bail!("value line with extra words: {line:?}");
        }
        let number: f64 = text.parse().map_err(|_| anyhow!("{name} is not a number: {text:?}"))?;
        if !number.is_finite() {
            bail!("{name} is {text}");
        }
        if values.insert(name.to_string(), number).is_some() {
            bail!("ngspice printed {name} twice");
        }
    }
    for name in names {
        if !values.contains_key(name) {
            bail!("ngspice gave no value for {name}");
        }
    }
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn case(name: &str) -> String {
        std::fs::read_to_string(root().join("tests/cases/paths").join(name)).unwrap()
    }

    fn path(endpoint: &str, sta: f64, spice: f64) -> TimedPath {
        TimedPath { clock_slew: 0.1e-9, endpoint: endpoint.to_string(), rising: true, sta, spice }
    }

    fn report(paths: Vec<TimedPath>) -> PathsReport {
        PathsReport {
            cell: "case_dfr".into(),
            corner: "case".into(),
            library: "x.lib".into(),
            paths,
            text: "x.txt".into(),
        }
    }

    fn case_chain() -> Chain {
        Chain {
            cell: "case_dfr".into(),
            clock: "CLK".into(),
            data: "D".into(),
            clears: vec!["RESET_B".into()],
            presets: vec![],
            output: "Q".into(),
            open: vec![],
            supplies: vec![("VDD".into(), 1.5), ("VSS".into(), 0.0)],
            ports: ["CLK", "D", "RESET_B", "Q", "VDD", "VSS"].map(String::from).to_vec(),
        }
    }

    // WORST PATH

    #[test]
    fn worst_path_in_both_orders() {
        let small = path("ff1/D", 1.05e-9, 1.0e-9);
        let large = path("ff2/D", 0.92e-9, 1.0e-9);
        for paths in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            let report = report(paths);
            assert_eq!(report.worst().unwrap().endpoint, "ff2/D");
            assert!((report.worst_percent() - 8.0).abs() < 1e-9);
            assert!(report.passed());
        }
    }

    #[test]
    fn limit_is_ten_percent() {
        assert!(!report(vec![path("ff1/D", 1.1001e-9, 1.0e-9)]).passed());
        assert!(report(vec![path("ff1/D", 1.0999e-9, 1.0e-9)]).passed());
        assert!(!report(vec![path("ff1/D", 0.8999e-9, 1.0e-9)]).passed());
        assert!(report(vec![path("ff1/D", 0.9001e-9, 1.0e-9)]).passed());
    }

    #[test]
    fn one_missing_path_fails_the_whole_report() {
        assert!(!report(vec![]).passed());
        assert!(!report(vec![path("ff1/D", 1.0e-9, 1.0e-9), path("ff2/D", 1.0e-9, 0.0)]).passed());
        assert!(!report(vec![path("ff1/D", f64::NAN, 1.0e-9), path("ff2/D", 1.0e-9, 1.0e-9)]).passed());
        assert!(!report(vec![path("ff1/D", 1.0e-9, f64::NAN)]).passed());
    }

    // STA OUTPUT

    #[test]
    fn sta_report_gives_the_arrival() {
        let arrival = sta_arrival(&case("sta_ff1_D_rise.json"), "ff1/D", 0.25e-9).unwrap();
        assert!((arrival - 0.265e-9).abs() < 1e-15);
    }

    #[test]
    fn garbled_sta_report_fails() {
        assert!(sta_arrival(&case("sta_garbled.json"), "ff1/D", 0.25e-9).is_err());
        assert!(sta_arrival("{\"checks\": [\n]\n}", "ff1/D", 0.25e-9).is_err());
        assert!(sta_arrival("", "ff1/D", 0.25e-9).is_err());
    }

    #[test]
    fn sta_report_for_another_pin_fails() {
        assert!(sta_arrival(&case("sta_ff1_D_rise.json"), "ff2/D", 0.25e-9).is_err());
    }

    #[test]
    fn ideal_clock_without_slew_fails() {
        let error = sta_arrival(&case("sta_ff1_D_rise.json"), "ff1/D", 0.1e-9).unwrap_err();
        assert!(error.to_string().contains("clock slew"), "{error}");
    }

    // NGSPICE OUTPUT

    fn names() -> Vec<String> {
        ["clock_1", "ff1_d_rise"].map(String::from).to_vec()
    }

    #[test]
    fn ngspice_values_are_read() {
        let values = spice_values(&case("ngspice_good.out"), "", &names()).unwrap();
        assert_eq!(values["ff1_d_rise"], 2.82146e-10);
    }

    #[test]
    fn garbled_ngspice_output_fails() {
        assert!(spice_values(&case("ngspice_garbled.out"), "", &names()).is_err());
        assert!(
            spice_values(&case("ngspice_good.out"), "Error: measure  ff1_d_rise  : out of interval", &names()).is_err()
        );
        assert!(spice_values("garace_value clock_1 5e-9\n", "", &names()).is_err());
        assert!(spice_values(
            "garace_value clock_1 5e-9\ngarace_value ff1_d_rise 2e-10\ngarace_value ff1_d_rise 2e-10\n",
            "",
            &names()
        )
        .is_err());
        assert!(spice_values("garace_value clock_1 5e-9\ngarace_value ff1_d_rise nan\n", "", &names()).is_err());
    }

    // BENCH

    #[test]
    fn bench_watches_each_edge_once() {
        let bench = Bench::new(0.2e-9);
        let watches = bench.watches();
        assert_eq!(
            watches,
            vec![
                Watch { stage: 0, edge: 0, rising: true },
                Watch { stage: 0, edge: 1, rising: false },
                Watch { stage: 1, edge: 1, rising: true },
                Watch { stage: 1, edge: 2, rising: false },
            ]
        );
        assert_eq!(bench.levels().last().unwrap(), &[false, false, true]);
        let chain = case_chain();
        for wave in bench.waves(&chain) {
            let points = wave.pwl(1.5).unwrap();
            assert!(points.last().unwrap().0 < bench.stop, "{}", wave.pin);
        }
    }

    #[test]
    fn bench_reads_back_its_edges_and_levels() {
        let bench = Bench::new(0.2e-9);
        let chain = case_chain();
        let mut values = BTreeMap::new();
        for (k, edge) in bench.edges.iter().enumerate() {
            values.insert(format!("clock_{}", k + 1), *edge);
        }
        for (k, levels) in bench.levels().iter().enumerate() {
            for (stage, high) in levels.iter().enumerate() {
                values.insert(format!("level_q{stage}_{k}"), if *high { 1.5 } else { 0.0 });
            }
        }
        for watch in bench.watches() {
            values.insert(watch_name(&chain, &watch), 0.3e-9);
        }
        let delays = check_bench(&bench, &chain, 1.5, &values).unwrap();
        assert_eq!(delays.len(), 4);
        assert_eq!(delays[3], ("ff2/D".to_string(), false, 0.3e-9));

        let mut stuck = values.clone();
        stuck.insert("level_q2_3".into(), 0.2);
        assert!(check_bench(&bench, &chain, 1.5, &stuck).is_err());
        let mut late = values.clone();
        late.insert("clock_2".into(), bench.edges[1] + 2e-12);
        assert!(check_bench(&bench, &chain, 1.5, &late).is_err());
        let mut missing = values.clone();
        missing.remove("ff1_d_fall");
        assert!(check_bench(&bench, &chain, 1.5, &missing).is_err());
    }

    #[test]
    fn deck_names_every_measure_it_echoes() {
        let config = kit::load(&root(), KitName::Sg13g2).unwrap();
        let corner = crate::corner::parse(KitName::Sg13g2, "typ_1p20V_25C").unwrap();
        let chain = case_chain();
        let deck = Deck { config: &config, corner: &corner, chain: &chain, netlist: Path::new("/tmp/case.spice") };
        let (text, names) = deck.render(&Bench::new(0.2e-9)).unwrap();
        assert_eq!(names.len(), STAGES + (STAGES + 1) * STAGES + 4);
        for name in &names {
            assert!(text.contains(&format!("meas tran {name} ")), "{name}");
            assert!(text.contains(&format!("echo garace_value {name} $&{name}\n")), "{name}");
        }
        assert!(text.contains("xff1 clk q0 reset_b q1 vdd vss case_dfr\n"));
        assert!(text.contains("set num_threads=1\n"));
    }

    // CHAIN

    #[test]
    fn kit_cells_wire_into_a_chain() {
        let pdk = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the kit netlist tests"));
        let ihp =
            netlist::read(&pdk.join("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"), "sg13g2_dfrbp_2")
                .unwrap();
        let desc = cell::load(&root(), KitName::Sg13g2, "sg13g2_dfrbp_2").unwrap();
        let chain = Chain::new(&desc, &ihp, 1.2).unwrap();
        assert!(chain.instances().unwrap().contains("xff1 q1 q_n1 clk q0 reset_b vdd vss sg13g2_dfrbp_2\n"));
        assert_eq!(chain.endpoints(), ["ff1/D", "ff2/D"]);

        let sky = netlist::read(
            &pdk.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
            "sky130_fd_sc_hd__dfrtp_1",
        )
        .unwrap();
        let desc = cell::load(&root(), KitName::Sky130, "sky130_fd_sc_hd__dfrtp_1").unwrap();
        let chain = Chain::new(&desc, &sky, 1.62).unwrap();
        assert!(chain
            .instances()
            .unwrap()
            .contains("xff2 clk q1 reset_b vgnd vnb vpb vpwr q2 sky130_fd_sc_hd__dfrtp_1\n"));
        assert!(chain.supplies.contains(&("VPB".to_string(), 1.62)));
        assert!(chain
            .verilog()
            .contains("  sky130_fd_sc_hd__dfrtp_1 ff2 (.CLK(CLK), .D(q1), .RESET_B(RESET_B), .Q(Q));\n"));
    }

    #[test]
    fn unknown_port_fails() {
        let mut chain = case_chain();
        chain.ports.push("SCE".into());
        assert!(chain.instances().is_err());
    }

    // LIBRARY

    #[test]
    fn library_gives_clock_slews() {
        let facts = LibraryFacts::read(&case("chain_cell.lib"), &case_chain()).unwrap();
        assert_eq!(facts.time_unit, 1e-9);
        assert!((facts.clock_slews[0] - 0.4e-9).abs() < 1e-18);
        assert!((facts.clock_slews[1] - 0.6e-9).abs() < 1e-18);
    }

    #[test]
    fn library_with_other_thresholds_fails() {
        let text =
            case("chain_cell.lib").replace("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 70");
        assert!(LibraryFacts::read(&text, &case_chain()).is_err());
    }

    #[test]
    fn library_without_the_cell_fails() {
        let mut chain = case_chain();
        chain.cell = "case_nocell".into();
        assert!(LibraryFacts::read(&case("chain_cell.lib"), &chain).is_err());
    }

    #[test]
    fn missing_library_fails() {
        let build = tempfile::tempdir().unwrap();
        let corner = crate::corner::parse(KitName::Sg13g2, "typ_1p20V_25C").unwrap();
        assert!(run(&root(), build.path(), KitName::Sg13g2, &corner, "sg13g2_dfrbp_2", "plain").is_err());
    }

    #[test]
    fn time_units() {
        assert_eq!(time_unit("1ns").unwrap(), 1e-9);
        assert_eq!(time_unit("1ps").unwrap(), 1e-12);
        assert!(time_unit("ns").is_err());
        assert!(time_unit("1fortnight").is_err());
    }

    // HAND CALCULATION

    // ff0/Q drives ff1/D alone, so STA loads it with the D pin's rise_capacitance (0.003 pF)
    // for a rising Q and its fall_capacitance (0.002 pF) for a falling Q. At a clock slew of
    // 0.25 ns, halfway between the 0.1 and 0.4 ns rows of tests/cases/paths/chain_cell.lib:
    //   cell_rise at 0.003 pF, halfway between 0.001 and 0.005 pF:
    //     0.1 ns row  0.220 + 0.5 * (0.250 - 0.220) = 0.235
    //     0.4 ns row  0.280 + 0.5 * (0.310 - 0.280) = 0.295
    //     0.235 + 0.5 * (0.295 - 0.235) = 0.265 ns
    //   cell_fall at 0.002 pF, a quarter of the way from 0.001 to 0.005 pF:
    //     0.1 ns row  0.200 + 0.25 * (0.220 - 0.200) = 0.205
    //     0.4 ns row  0.250 + 0.25 * (0.270 - 0.250) = 0.255
    //     0.205 + 0.5 * (0.255 - 0.205) = 0.230 ns
    #[test]
    fn sta_arrival_matches_hand_interpolation() {
        let folder = tempfile::tempdir().unwrap();
        let folder = absolute(folder.path()).unwrap();
        let chain = case_chain();
        let verilog = folder.join("chain.v");
        std::fs::write(&verilog, chain.verilog()).unwrap();
        let library = absolute(&root().join("tests/cases/paths/chain_cell.lib")).unwrap();
        let script = absolute(&root().join("sta/paths.tcl")).unwrap();
        let sta = Sta { script: &script, library: &library, verilog: &verilog, time_unit: 1e-9 };
        let arrivals = sta.arrivals(&chain, 0.25e-9, 10e-9, &folder).unwrap();

        let rise = 0.235 + 0.5 * (0.295 - 0.235);
        let fall = 0.205 + 0.5 * (0.255 - 0.205);
        let expected = [("ff1/D", true, rise), ("ff1/D", false, fall), ("ff2/D", true, rise), ("ff2/D", false, fall)];
        assert_eq!(arrivals.len(), expected.len());
        for ((endpoint, rising, arrival), (want_endpoint, want_rising, want_ns)) in arrivals.iter().zip(expected) {
            assert_eq!((endpoint.as_str(), *rising), (want_endpoint, want_rising));
            assert!(
                (arrival - want_ns * 1e-9).abs() < 0.5e-12,
                "{endpoint} {rising}: {arrival:e} against {want_ns} ns"
            );
        }
    }

    #[test]
    fn missing_sta_script_fails() {
        let folder = tempfile::tempdir().unwrap();
        let folder = absolute(folder.path()).unwrap();
        let chain = case_chain();
        let verilog = folder.join("chain.v");
        std::fs::write(&verilog, chain.verilog()).unwrap();
        let library = absolute(&root().join("tests/cases/paths/chain_cell.lib")).unwrap();
        let script = folder.join("nokit.tcl");
        let sta = Sta { script: &script, library: &library, verilog: &verilog, time_unit: 1e-9 };
        assert!(sta.arrivals(&chain, 0.25e-9, 10e-9, &folder).is_err());
    }
}
