use std::collections::BTreeMap;
use std::path::PathBuf;

use anyhow::{anyhow, bail, Result};
use serde_json::json;

use crate::cell::{Asynchronous, CellDesc};
use crate::deck;
use crate::spice::{Measure, Session, Step, StepResult};
use crate::stimulus::{ramp, Edge, Wave};

pub mod constraint;
pub mod delay;
pub mod pulse;
pub mod pulse_reduce;
pub mod rest;

// CRITERIA
// The specification's limits, recorded in every written library's header.
pub const PUSH_OUT_LIMIT: f64 = 0.10;
pub const GLITCH_LIMIT: f64 = 0.10;
pub const SETTLE_LIMIT: f64 = 0.10;
pub const RESOLUTION_PS: f64 = 1.0;

// TIMELINE
// Every stimulus starts with the asynchronous pins asserted, so the DC operating point has
// one solution, and moves the cell into its side state with sharp preamble edges.
pub const START: f64 = 0.5e-9;
pub const PREAMBLE_SLEW: f64 = 0.02e-9;
pub const GAP: f64 = 1.5e-9;
pub const SETTLE: f64 = 2.0e-9;
pub const SETTLE_PER_FARAD: f64 = 20.0e-9 / 1e-12;

// A 50% crossing read back within this of the request is the edge that was asked for.
const EDGE_TOLERANCE: f64 = 0.2e-12;

// TIME-STEP SCHEME
// Where the kit file sets a loose step, ngspice's cap is that step, and the cell deck's grid
// sources, zero-volt pulses on nodes of their own, place a breakpoint every SPACING kit caps
// across each span where a measured input moves and Q answers. After each breakpoint ngspice
// cuts its step to a tenth of the spacing or less and then at most doubles it. On a CLK to Q
// transient of sg13g2_dfrbp_2 its largest step between two breakpoints was 0.512 of their
// distance, so no step inside a span reaches the kit's cap; `garace profile` reports the
// largest step inside the spans of each transient it profiles.
pub const GRID_SOURCES: usize = 2;
pub const SPACING: f64 = 1.8;
pub const RESPONSE: f64 = 0.3e-9;
pub const RESPONSE_PER_FARAD: f64 = 5.0e-9 / 1e-12;
// A timed crossing must lie this far inside its span, so the points around it are dense.
pub const GUARD: f64 = 50e-12;
// Parks a grid source that a step does not use, far past any window.
const PARKED: f64 = 1.0;

pub fn response(load: f64) -> f64 {
    RESPONSE + RESPONSE_PER_FARAD * load
}

// Where a step needs the kit's cap: the input spans, Q's response after each, and the measures
// that time Q.
#[derive(Clone, Debug, PartialEq)]
pub struct Spans {
    pub inputs: Vec<(f64, f64)>,
    pub response: f64,
    pub timed: Vec<String>,
}

pub struct Bench {
    pub session: Session,
    pub cell: CellDesc,
    pub vdd: f64,
    // The print step and ngspice's largest internal step, tran's first and fourth arguments.
    pub step: f64,
    pub largest_step: f64,
    // ngspice's cap outside the spans; None holds the kit's cap across the whole window.
    pub loose_step: Option<f64>,
    // Outputs that a step does not load get this, so no step inherits an earlier step's load.
    pub default_load: f64,
    // Recovery's wide-margin clock-to-Q by pin and both slews. Shared across release slews, a
    // value depended on which point first measured the reference, and refinement, which takes
    // points in any order, kept splitting: one round of the CI sample's recovery table asked
    // 1,371 points, where a reference per point met the split with 275 in all.
    pub references: BTreeMap<ReferenceKey, f64>,
    // Set only by `garace profile`; product runs leave it None.
    pub trace: Option<Trace>,
}

// PROFILE TRACE
// Each step then ends with wrdata, which writes Q at every time point ngspice accepted, and the
// bench keeps the step's waves and window for the span split. ngspice stores accepted points,
// not points at the print step, unless interp is set, and neither kit's start-up file sets it.
pub struct Trace {
    pub path: PathBuf,
    pub waves: Vec<Wave>,
    pub stop: f64,
    // The time-step scheme's spans of the step's last transient; empty under the kit's cap.
    pub dense: Vec<(f64, f64)>,
}

impl Trace {
    // wrdata takes the path as a bare word, and the session runs in the worker's folder.
    pub fn new(path: PathBuf) -> Result<Trace> {
        let text = path.to_string_lossy();
        if !path.is_absolute() || text.chars().any(|c| c.is_whitespace() || c == '"' || c == '\'') {
            bail!("trace path {text:?} is not absolute or holds a space or quote");
        }
        Ok(Trace { path, waves: Vec::new(), stop: 0.0, dense: Vec::new() })
    }
}

pub type Values = BTreeMap<String, Option<f64>>;

// Pin, constrained and related slew, and the history pulse's slew, as bits, and the scan enable.
pub type ReferenceKey = (String, u64, u64, Option<u64>, Option<bool>);

impl Bench {
    // One framed step: the stimulus, the loads, a transient and the template's measures,
    // with every applied edge read back.
    pub fn run(
        &mut self,
        waves: &[Wave],
        loads: &[(String, f64)],
        stop: f64,
        template: &str,
        context: serde_json::Value,
        measures: &[(&str, bool)],
    ) -> Result<Values> {
        self.framed(waves, loads, stop, Cap::Kit, template, &context, measures)
    }

    // The same, with a largest time step for long quiet windows.
    #[allow(clippy::too_many_arguments)]
    pub fn run_stepped(
        &mut self,
        waves: &[Wave],
        loads: &[(String, f64)],
        stop: f64,
        max_step: Option<f64>,
        template: &str,
        context: serde_json::Value,
        measures: &[(&str, bool)],
    ) -> Result<Values> {
        let cap = max_step.map_or(Cap::Kit, Cap::Quiet);
        self.framed(waves, loads, stop, cap, template, &context, measures)
    }

    // The same under the time-step scheme where the kit sets one. A timed crossing outside
    // its span widens that span and runs the step again; a second miss, or a crossing before
    // every span, runs it at the kit's cap across the whole window. Each choice follows from
    // the step's own results, so a value never depends on what the session ran before.
    #[allow(clippy::too_many_arguments)]
    pub fn run_spanned(
        &mut self,
        waves: &[Wave],
        loads: &[(String, f64)],
        stop: f64,
        spans: &Spans,
        template: &str,
        context: serde_json::Value,
        measures: &[(&str, bool)],
    ) -> Result<Values> {
        let Some(loose) = self.loose_step else {
            return self.framed(waves, loads, stop, Cap::Kit, template, &context, measures);
        };
        let mut dense = merged(spans.inputs.iter().map(|&(start, end)| (start, end + spans.response)).collect(), stop);
        for _ in 0..2 {
            let values = self.framed(waves, loads, stop, Cap::Spans { loose, dense: dense.clone() }, template, &context, measures)?;
            let crossings: Vec<f64> = spans.timed.iter().filter_map(|name| values.get(name).copied().flatten()).collect();
            match cover(&dense, &crossings, spans.response, stop) {
                Cover::Held => return Ok(values),
                Cover::Widened(wider) => dense = wider,
                Cover::Outside => break,
            }
        }
        self.framed(waves, loads, stop, Cap::Kit, template, &context, measures)
    }

    #[allow(clippy::too_many_arguments)]
    fn framed(
        &mut self,
        waves: &[Wave],
        loads: &[(String, f64)],
        stop: f64,
        cap: Cap,
        template: &str,
        context: &serde_json::Value,
        measures: &[(&str, bool)],
    ) -> Result<Values> {
        let mut commands = Vec::new();
        for pin in self.cell.inputs() {
            let wave = waves
                .iter()
                .find(|w| w.pin == pin)
                .ok_or_else(|| anyhow!("stimulus has no wave for input {pin}"))?;
            commands.push(wave.alter(self.vdd)?);
        }
        let dense: &[(f64, f64)] = match &cap {
            Cap::Spans { dense, .. } => dense,
            _ => &[],
        };
        commands.extend(grid(dense, SPACING * self.largest_step)?);
        for output in &self.cell.outputs {
            let farad = loads.iter().find(|(pin, _)| pin == &output.pin).map(|(_, c)| *c).unwrap_or(self.default_load);
            commands.push(format!("alter cload_{} = {}", output.pin.to_ascii_lowercase(), deck::num(farad)));
        }
        if let Some((pin, _)) = loads.iter().find(|(pin, _)| !self.cell.outputs.iter().any(|o| &o.pin == pin)) {
            bail!("load on {pin}, which is not an output");
        }
        // Long quiet windows take gear integration, because trapezoidal steps of microseconds
        // ring and leave supply currents far above the leakage. An option stays set in the
        // session, so every step names its method; a gear step left behind moved a later
        // recovery step's Q crossing by 0.8 ps.
        commands.push(if matches!(cap, Cap::Quiet(_)) { "option method=gear" } else { "option method=trap" }.into());
        let largest = match &cap {
            Cap::Kit => self.largest_step,
            Cap::Quiet(step) => *step,
            Cap::Spans { loose, .. } => *loose,
        };
        commands.push(transient(self.step, stop, largest));

        let mut edges = Vec::new();
        for wave in waves {
            for (k, edge) in wave.edges.iter().enumerate() {
                if edge.t50 + ramp(edge.slew) / 2.0 > stop {
                    bail!("{}: edge at {:.4e} s ends after the window", wave.pin, edge.t50);
                }
                edges.push((format!("edge_{}_{}", wave.pin.to_ascii_lowercase(), k), wave.pin.clone(), k + 1, edge.t50));
            }
        }
        let edge_context: Vec<_> = edges
            .iter()
            .map(|(name, pin, count, _)| json!({"name": name, "node": pin, "volts": deck::num(self.vdd / 2.0), "count": count}))
            .collect();
        commands.extend(deck::commands("edges.sp", json!({ "edges": edge_context }))?);
        commands.extend(deck::commands(template, context)?);
        if let Some(trace) = &self.trace {
            // A file left by an earlier step must never pass for this one's.
            match std::fs::remove_file(&trace.path) {
                Err(error) if error.kind() != std::io::ErrorKind::NotFound => bail!("{}: {error}", trace.path.display()),
                _ => {}
            }
            commands.push(format!("wrdata {} v({})", trace.path.display(), self.cell.primary_output().pin));
        }

        let mut wanted: Vec<Measure> = edges
            .iter()
            .map(|(name, ..)| Measure { name: name.clone(), optional: false })
            .collect();
        wanted.extend(measures.iter().map(|(name, optional)| Measure { name: name.to_string(), optional: *optional }));
        let result = retried(&mut self.session, commands, wanted, self.step, stop, largest)?;

        for (name, pin, _, t50) in &edges {
            let seen = result.values.get(name).copied().flatten().ok_or_else(|| anyhow!("{name} missing"))?;
            if !edge_as_asked(seen, *t50) {
                bail!("{pin}: edge asked at {:.6e} s crossed 50% at {:.6e} s", t50, seen);
            }
        }
        if let Some(trace) = self.trace.as_mut() {
            trace.waves = waves.to_vec();
            trace.stop = stop;
            trace.dense = dense.to_vec();
        }
        Ok(result.values)
    }

    pub fn rail(&self, high: bool) -> f64 {
        if high {
            self.vdd
        } else {
            0.0
        }
    }

    pub fn settled(&self, volts: f64, high: bool) -> bool {
        (volts - self.rail(high)).abs() <= SETTLE_LIMIT * self.vdd
    }
}

pub fn transient(step: f64, stop: f64, largest: f64) -> String {
    format!("tran {} {} 0 {}", deck::num(step), deck::num(stop), deck::num(largest))
}

enum Cap {
    Kit,
    Quiet(f64),
    Spans { loose: f64, dense: Vec<(f64, f64)> },
}

// SPANS
// Overlapping or touching spans joined, each held inside the window, in time order.
pub fn merged(mut spans: Vec<(f64, f64)>, stop: f64) -> Vec<(f64, f64)> {
    spans.retain(|&(start, end)| end > start && start < stop);
    spans.sort_by(|a, b| a.0.total_cmp(&b.0));
    let mut joined: Vec<(f64, f64)> = Vec::new();
    for (start, end) in spans {
        let end = end.min(stop);
        match joined.last_mut() {
            Some(last) if start <= last.1 => last.1 = last.1.max(end),
            _ => joined.push((start.max(0.0), end)),
        }
    }
    joined
}

#[derive(Debug, PartialEq)]
pub enum Cover {
    Held,
    Widened(Vec<(f64, f64)>),
    Outside,
}

// Whether each crossing lies at least GUARD inside the span it falls in. A span that ends too
// soon is carried to the crossing plus Q's response; a crossing before every span is outside.
// A span that already reaches the window's end holds any crossing in it.
pub fn cover(dense: &[(f64, f64)], crossings: &[f64], response: f64, stop: f64) -> Cover {
    let mut wider = dense.to_vec();
    let mut widened = false;
    for &t in crossings {
        let Some(k) = wider.iter().rposition(|&(start, _)| start <= t) else { return Cover::Outside };
        let end = wider[k].1;
        if t + GUARD <= end || end >= stop {
            continue;
        }
        wider[k].1 = wider[k].1.max(t + response);
        widened = true;
    }
    if widened {
        Cover::Widened(merged(wider, stop))
    } else {
        Cover::Held
    }
}

// The grid sources' alter lines: a breakpoint every `spacing` across each span, and every
// unused source parked. A zero-volt pulse with rise, width and fall of one spacing and a
// period of three has a corner every spacing for its count of periods.
pub fn grid(dense: &[(f64, f64)], spacing: f64) -> Result<Vec<String>> {
    if dense.len() > GRID_SOURCES {
        bail!("{} dense spans, more than the deck's {GRID_SOURCES} grid sources", dense.len());
    }
    if !(spacing > 0.0) {
        bail!("grid spacing {spacing:e} s is not positive");
    }
    let mut lines = Vec::new();
    for k in 0..GRID_SOURCES {
        let (start, periods) = match dense.get(k) {
            Some(&(start, end)) => (start, ((end - start) / (3.0 * spacing)).ceil().max(1.0) as u64),
            None => (PARKED, 1),
        };
        let h = deck::num(spacing);
        lines.push(format!("alter @vgrid_{k}[pulse] = [ 0 0 {} {h} {h} {h} {} {periods} ]", deck::num(start), deck::num(3.0 * spacing)));
    }
    Ok(lines)
}

// ngspice can abort a transient with "Timestep too small" (seen on the sg13g2 PSP models at a
// 2 ps print step); the same step is simulated again with both steps halved, then quartered.
// A third abort is an error.
pub fn retried(session: &mut Session, mut commands: Vec<String>, measures: Vec<Measure>, step: f64, stop: f64, largest: f64) -> Result<StepResult> {
    let tran = commands.iter().position(|c| c.starts_with("tran ")).ok_or_else(|| anyhow!("no tran line"))?;
    let mut attempt = 0;
    loop {
        match session.run(&Step { commands: commands.clone(), measures: measures.clone() }) {
            Ok(result) => return Ok(result),
            Err(error) if attempt < 2 && format!("{error:#}").contains("Timestep too small") => {
                attempt += 1;
                let share = f64::from(1 << attempt);
                commands[tran] = transient(step / share, stop, largest / share);
            }
            Err(error) => return Err(error),
        }
    }
}

pub fn edge_as_asked(seen: f64, asked: f64) -> bool {
    (seen - asked).abs() <= EDGE_TOLERANCE
}

// CRITERIA CHECKS
// A delay passes the push-out criterion within 10% of its wide-margin reference; with no
// reference yet (the reference step itself) any delay passes, and no delay never does.
pub fn within_push_out(reference: Option<f64>, delay: Option<f64>) -> bool {
    match (reference, delay) {
        (Some(r), Some(d)) => d <= (1.0 + PUSH_OUT_LIMIT) * r,
        (None, Some(_)) => true,
        _ => false,
    }
}

pub fn within_glitch(excursion: f64, vdd: f64) -> bool {
    excursion < GLITCH_LIMIT * vdd
}

// CAPTURE
// Q at the end of the window, its extremes after `watch`, and its first crossing after it.
pub struct Capture {
    pub end: f64,
    pub highest: f64,
    pub lowest: f64,
    pub crossing: Option<f64>,
}

impl Bench {
    pub fn capture(&mut self, waves: &[Wave], dense_from: f64, watch: f64, stop: f64) -> Result<Capture> {
        self.capture_loaded(waves, self.default_load, dense_from, watch, stop)
    }

    // The same with `load` on every output.
    pub fn capture_loaded(&mut self, waves: &[Wave], load: f64, dense_from: f64, watch: f64, stop: f64) -> Result<Capture> {
        let context = json!({
            "q": self.cell.primary_output().pin,
            "at_end": deck::num(stop - 10e-12),
            "watch": deck::num(watch),
            "stop": deck::num(stop),
            "mid": deck::num(self.vdd / 2.0),
        });
        let last = waves.iter().flat_map(|w| w.edges.iter()).map(|e| e.t50 + ramp(e.slew) / 2.0).fold(dense_from, f64::max);
        let spans = Spans { inputs: vec![(dense_from, last)], response: response(load), timed: vec!["tq".into()] };
        let loads: Vec<(String, f64)> = self.cell.outputs.iter().map(|o| (o.pin.clone(), load)).collect();
        let values = self.run_spanned(waves, &loads, stop, &spans, "capture.sp", context, &[("qend", false), ("qmax", false), ("qmin", false), ("tq", true)])?;
        Ok(Capture {
            end: value(&values, "qend")?,
            highest: value(&values, "qmax")?,
            lowest: value(&values, "qmin")?,
            crossing: values.get("tq").copied().flatten(),
        })
    }

    // Whether Q, which starts on the other rail, switched to the level wanted. A switch
    // without a crossing is an error, never a result.
    pub fn switched(&self, capture: &Capture, high: bool) -> Result<bool> {
        let switched = self.settled(capture.end, high);
        if switched && capture.crossing.is_none() {
            bail!("{}: Q switched but its crossing is missing", self.cell.cell);
        }
        Ok(switched)
    }
}

pub fn value(values: &Values, name: &str) -> Result<f64> {
    values.get(name).copied().flatten().ok_or_else(|| anyhow!("measure {name} missing"))
}

pub fn settle_time(load: f64) -> f64 {
    SETTLE + SETTLE_PER_FARAD * load
}

// SIDE STATES
// The cell's stored value, clock level and data level before the event under test. On a scan
// flop `data` is the level of the pin that `scan`, the scan enable, selects, and the other data
// pin is held opposite to it, so a capture of the wrong pin shows on Q.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct SideState {
    pub stored: bool,
    pub clock: bool,
    pub data: bool,
    pub scan: Option<bool>,
}

impl SideState {
    pub fn when(&self, cell: &CellDesc) -> Result<String> {
        let term = |pin: &str, high: bool| if high { pin.to_string() } else { format!("!{pin}") };
        let mut terms = vec![term(&cell.clock, self.clock)];
        terms.extend(self.data_levels(cell)?.iter().map(|(pin, high)| term(pin, *high)));
        Ok(terms.join("&"))
    }

    // Levels of D, and on a scan flop of SCD and SCE, in the description's pin order.
    pub fn data_levels(&self, cell: &CellDesc) -> Result<Vec<(String, bool)>> {
        let (selected, other) = cell.selected(self.scan)?;
        let mut levels = vec![(selected.to_string(), self.data)];
        if let (Some(other), Some(scan), Some(pins)) = (other, self.scan, &cell.scan) {
            levels.push((other.to_string(), !self.data));
            levels.push((pins.enable.clone(), scan));
        }
        let order = cell.inputs();
        levels.sort_by_key(|(pin, _)| order.iter().position(|p| p == pin));
        Ok(levels)
    }
}

// DATA WAVES
// The selected data pin's wave with, on a scan flop, the other data pin mirrored and the scan
// enable held at its level.
pub fn data_waves(cell: &CellDesc, scan: Option<bool>, selected: Wave) -> Result<Vec<Wave>> {
    let (pin, other) = cell.selected(scan)?;
    if selected.pin != pin {
        bail!("{}: {} is not the data pin selected, {pin}", cell.cell, selected.pin);
    }
    let mut waves = Vec::new();
    if let (Some(other), Some(scan), Some(pins)) = (other, scan, &cell.scan) {
        let mirrored = selected.edges.iter().map(|e| Edge { high: !e.high, ..e.clone() }).collect();
        waves.push(Wave { pin: other.to_string(), start_high: !selected.start_high, edges: mirrored });
        waves.push(Wave::steady(&pins.enable, scan));
    }
    waves.insert(0, selected);
    Ok(waves)
}

// The selected data pin's wave out of a stimulus, with its mirror and the scan enable.
pub fn take_data(cell: &CellDesc, scan: Option<bool>, waves: &mut Vec<Wave>) -> Result<Wave> {
    let (pin, other) = cell.selected(scan)?;
    if let (Some(other), Some(pins)) = (other, &cell.scan) {
        take(waves, other)?;
        take(waves, &pins.enable)?;
    }
    take(waves, pin)
}

// Waves that leave the cell in the side state at the returned time, with every
// asynchronous pin inactive.
pub fn establish(cell: &CellDesc, state: SideState) -> Result<(Vec<Wave>, f64)> {
    establish_loaded(cell, state, 0.0)
}

// The same, with the preamble spaced for an output load in farads. The pins are released
// one after another in the description's order, so the last one released sets the stored
// value, and a clock edge loads the other value only where the state needs it.
pub fn establish_loaded(cell: &CellDesc, state: SideState, load: f64) -> Result<(Vec<Wave>, f64)> {
    if !cell.holds(state.stored, state.clock, state.data) {
        bail!("{}: an open latch cannot hold {} with {} at {}", cell.cell, u8::from(state.stored), cell.data, u8::from(state.data));
    }
    let (selected, _) = cell.selected(state.scan)?;
    let gap = GAP + SETTLE_PER_FARAD * load;
    let mut t = START;
    let mut waves: Vec<Wave> = Vec::new();
    for (k, pin) in cell.asynchronous.iter().enumerate() {
        if k > 0 {
            t += gap;
        }
        waves.push(Wave::new(&pin.pin, false).to(true, t, PREAMBLE_SLEW));
    }
    let released = cell.asynchronous.last().map(forced_value).unwrap_or(false);

    let mut clock = Wave::new(&cell.clock, false);
    let mut data = Wave::new(selected, state.stored);
    t += gap;
    if state.stored != released || state.clock {
        clock = clock.to(true, t, PREAMBLE_SLEW);
        t += gap;
    }
    if clock.level_at_end() != state.clock {
        clock = clock.to(state.clock, t, PREAMBLE_SLEW);
        t += gap;
    }
    if data.level_at_end() != state.data {
        data = data.to(state.data, t, PREAMBLE_SLEW);
        t += gap;
    }
    waves.push(clock);
    waves.extend(data_waves(cell, state.scan, data)?);
    Ok((waves, t))
}

// The value an asserted pin forces into the storage: 0 for a clear, 1 for a preset.
pub fn forced_value(pin: &Asynchronous) -> bool {
    pin.action == "preset"
}

pub fn take(waves: &mut Vec<Wave>, pin: &str) -> Result<Wave> {
    let at = waves.iter().position(|w| w.pin == pin).ok_or_else(|| anyhow!("no wave for {pin}"))?;
    Ok(waves.remove(at))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::corner::KitName;
    use std::path::PathBuf;

    fn cell() -> CellDesc {
        crate::cell::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")), KitName::Sky130, "sky130_fd_sc_hd__dfrtp_1").unwrap()
    }

    fn level(waves: &[Wave], pin: &str) -> bool {
        waves.iter().find(|w| w.pin == pin).unwrap().level_at_end()
    }

    #[test]
    fn every_side_state_is_reached() {
        let cell = cell();
        for stored in [false, true] {
            for clock in [false, true] {
                for data in [false, true] {
                    let (waves, ready) = establish(&cell, SideState { stored, clock, data, scan: None }).unwrap();
                    assert_eq!(level(&waves, "CLK"), clock);
                    assert_eq!(level(&waves, "D"), data);
                    assert!(level(&waves, "RESET_B"));
                    for w in &waves {
                        assert!(w.last_time() < ready);
                        w.pwl(1.8).unwrap();
                    }
                }
            }
        }
    }

    // An open latch passes D, so the stored value is D's; the other states are refused.
    #[test]
    fn latch_reaches_only_the_states_it_can_hold() {
        let latch = crate::cell::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")), KitName::Sky130, "sky130_fd_sc_hd__dlrtp_1").unwrap();
        for stored in [false, true] {
            for clock in [false, true] {
                for data in [false, true] {
                    let state = SideState { stored, clock, data, scan: None };
                    let reached = establish(&latch, state);
                    assert_eq!(reached.is_ok(), !clock || stored == data, "{state:?}");
                    if let Ok((waves, _)) = reached {
                        assert_eq!((level(&waves, "GATE"), level(&waves, "D")), (clock, data));
                    }
                }
            }
        }
    }

    // On the scan flop the selected pin carries the state's data level, the other data pin the
    // opposite level, and SCE its own level, from the operating point on.
    #[test]
    fn scan_flop_reaches_every_side_state_at_both_scan_levels() {
        let cell = crate::cell::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")), KitName::Sg13g2, "sg13g2_sdfbbp_1").unwrap();
        for scan in [false, true] {
            let (selected, left) = if scan { ("SCD", "D") } else { ("D", "SCD") };
            for (stored, clock, data) in [(false, false, true), (true, true, false), (true, false, true)] {
                let state = SideState { stored, clock, data, scan: Some(scan) };
                let (waves, ready) = establish(&cell, state).unwrap();
                assert_eq!((level(&waves, "CLK"), level(&waves, selected), level(&waves, left)), (clock, data, !data), "{state:?}");
                let enable = waves.iter().find(|w| w.pin == "SCE").unwrap();
                assert!(enable.edges.is_empty() && enable.start_high == scan);
                assert!(level(&waves, "RESET_B") && level(&waves, "SET_B"));
                for w in &waves {
                    assert!(w.last_time() < ready);
                    w.pwl(1.2).unwrap();
                }
            }
        }
        let when = SideState { stored: false, clock: false, data: true, scan: Some(true) }.when(&cell).unwrap();
        assert_eq!(when, "!CLK&!D&SCD&SCE");
        assert!(establish(&cell, SideState { stored: false, clock: false, data: true, scan: None }).is_err());
    }

    #[test]
    fn stored_one_needs_a_clock_edge_with_data_high() {
        let (waves, _) = establish(&cell(), SideState { stored: true, clock: false, data: false, scan: None }).unwrap();
        let clock = waves.iter().find(|w| w.pin == "CLK").unwrap();
        let data = waves.iter().find(|w| w.pin == "D").unwrap();
        assert!(data.start_high);
        assert!(clock.edges[0].high);
        assert!(clock.edges[0].t50 < data.edges[0].t50);
    }

    #[test]
    fn push_out_just_past_ten_percent() {
        assert!(within_push_out(Some(100e-12), Some(109.9e-12)));
        assert!(!within_push_out(Some(100e-12), Some(110.1e-12)));
        assert!(!within_push_out(Some(100e-12), None));
        assert!(within_push_out(None, Some(1e-9)));
    }

    #[test]
    fn glitch_just_past_ten_percent_of_the_swing() {
        assert!(within_glitch(0.161, 1.62));
        assert!(!within_glitch(0.163, 1.62));
    }

    fn bench(vdd: f64) -> (Bench, tempfile::TempDir) {
        let dir = tempfile::tempdir().unwrap();
        let deck = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/spice/rc.sp");
        let session = Session::start(crate::spice::SessionConfig::new(deck, dir.path().to_path_buf())).unwrap();
        (Bench { session, cell: cell(), vdd, step: 10e-12, largest_step: 10e-12, loose_step: None, default_load: 1e-15, references: BTreeMap::new(), trace: None }, dir)
    }

    #[test]
    fn settled_within_ten_percent_of_the_rail() {
        let (bench, _dir) = bench(1.2);
        assert!(bench.settled(1.081, true) && !bench.settled(1.079, true));
        assert!(bench.settled(0.119, false) && !bench.settled(0.121, false));
    }

    #[test]
    fn switch_without_a_crossing_is_an_error() {
        let (bench, _dir) = bench(1.8);
        let capture = |end: f64, crossing: Option<f64>| Capture { end, highest: end, lowest: 0.0, crossing };
        assert!(bench.switched(&capture(1.75, Some(2e-9)), true).unwrap());
        assert!(bench.switched(&capture(1.75, None), true).is_err());
        assert!(!bench.switched(&capture(0.9, None), true).unwrap());
        assert!(!bench.switched(&capture(0.05, None), true).unwrap());
    }

    fn fake_session(dir: &std::path::Path, mode: &str) -> Session {
        let cases = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/spice");
        let mut config = crate::spice::SessionConfig::new(cases.join("rc.sp"), dir.to_path_buf());
        config.ngspice = cases.join("fake_ngspice.sh").display().to_string();
        config.env = vec![("FAKE_MODE".into(), mode.into()), ("FAKE_VALUES".into(), "tq=1e-09".into()), ("FAKE_MISSING".into(), String::new())];
        Session::start(config).unwrap()
    }

    #[test]
    fn aborted_transient_runs_again_with_both_steps_halved() {
        let dir = tempfile::tempdir().unwrap();
        let mut session = fake_session(dir.path(), "abort_at_4ps");
        let log = dir.path().join("session.log");
        session.keep_log(log.clone()).unwrap();
        let commands = vec![transient(4e-12, 5e-9, 4e-12), "meas tran tq when v(out)=0.5 rise=1".to_string()];
        let measures = vec![Measure { name: "tq".into(), optional: false }];
        let result = retried(&mut session, commands, measures, 4e-12, 5e-9, 4e-12).unwrap();
        assert_eq!(result.values["tq"], Some(1e-9));
        let text = std::fs::read_to_string(&log).unwrap();
        assert!(text.contains("> tran 2.000000e-12 5.000000e-9 0 2.000000e-12"), "{text}");
    }

    #[test]
    fn third_abort_is_an_error() {
        let dir = tempfile::tempdir().unwrap();
        let mut session = fake_session(dir.path(), "abort");
        let commands = vec![transient(4e-12, 5e-9, 4e-12)];
        let measures = vec![Measure { name: "tq".into(), optional: false }];
        let error = retried(&mut session, commands, measures, 4e-12, 5e-9, 4e-12).unwrap_err();
        assert!(format!("{error:#}").contains("Timestep too small"), "{error:#}");
    }

    #[test]
    fn edge_read_back_at_twenty_nanoseconds() {
        let asked = 20e-9;
        assert!(edge_as_asked(asked + 0.19e-12, asked));
        assert!(edge_as_asked(asked - 0.19e-12, asked));
        assert!(!edge_as_asked(asked + 0.21e-12, asked));
        assert!(!edge_as_asked(asked - 0.21e-12, asked));
    }

    #[test]
    fn trace_path_must_be_one_absolute_word() {
        assert!(Trace::new(PathBuf::from("/tmp/run/trace.txt")).is_ok());
        assert!(Trace::new(PathBuf::from("run/trace.txt")).is_err());
        assert!(Trace::new(PathBuf::from("/tmp/my run/trace.txt")).is_err());
    }

    #[test]
    fn when_names_clock_and_data() {
        let state = SideState { stored: false, clock: true, data: false, scan: None };
        assert_eq!(state.when(&cell()).unwrap(), "CLK&!D");
    }

    // SPANS
    const NS: f64 = 1e-9;

    #[test]
    fn spans_join_where_they_overlap_or_touch_and_stay_in_the_window() {
        let joined = merged(vec![(3.0 * NS, 4.0 * NS), (1.0 * NS, 2.0 * NS), (2.0 * NS, 2.5 * NS), (3.5 * NS, 9.0 * NS)], 6.0 * NS);
        assert_eq!(joined, vec![(1.0 * NS, 2.5 * NS), (3.0 * NS, 6.0 * NS)]);
        assert_eq!(merged(vec![(2.0 * NS, 1.0 * NS), (7.0 * NS, 8.0 * NS)], 6.0 * NS), vec![]);
        assert_eq!(merged(vec![(-1.0 * NS, 1.0 * NS)], 6.0 * NS), vec![(0.0, 1.0 * NS)]);
    }

    #[test]
    fn crossing_just_inside_the_guard_holds() {
        let dense = [(1.0 * NS, 2.0 * NS)];
        let inside = 2.0 * NS - GUARD - 1e-15;
        assert_eq!(cover(&dense, &[inside], 0.3 * NS, 6.0 * NS), Cover::Held);
        assert_eq!(cover(&dense, &[], 0.3 * NS, 6.0 * NS), Cover::Held);
    }

    #[test]
    fn crossing_just_past_the_guard_widens_its_span() {
        let dense = [(1.0 * NS, 2.0 * NS), (4.0 * NS, 4.5 * NS)];
        let late = 2.0 * NS - GUARD + 1e-15;
        assert_eq!(cover(&dense, &[late], 0.3 * NS, 6.0 * NS), Cover::Widened(vec![(1.0 * NS, late + 0.3 * NS), (4.0 * NS, 4.5 * NS)]));
    }

    #[test]
    fn widened_span_that_reaches_the_next_joins_it() {
        let dense = [(1.0 * NS, 2.0 * NS), (2.5 * NS, 3.0 * NS)];
        let got = cover(&dense, &[2.3 * NS], 0.3 * NS, 6.0 * NS);
        assert_eq!(got, Cover::Widened(vec![(1.0 * NS, 3.0 * NS)]));
    }

    #[test]
    fn two_late_crossings_give_the_same_spans_in_either_order() {
        let dense = [(1.0 * NS, 2.0 * NS), (4.0 * NS, 4.5 * NS)];
        let crossings = [2.2 * NS, 4.6 * NS];
        let forward = cover(&dense, &crossings, 0.3 * NS, 6.0 * NS);
        let backward = cover(&dense, &[crossings[1], crossings[0]], 0.3 * NS, 6.0 * NS);
        assert_eq!(forward, backward);
        assert_eq!(forward, Cover::Widened(vec![(1.0 * NS, crossings[0] + 0.3 * NS), (4.0 * NS, crossings[1] + 0.3 * NS)]));
    }

    #[test]
    fn crossing_before_every_span_is_outside() {
        assert_eq!(cover(&[(1.0 * NS, 2.0 * NS)], &[0.5 * NS], 0.3 * NS, 6.0 * NS), Cover::Outside);
        assert_eq!(cover(&[], &[0.5 * NS], 0.3 * NS, 6.0 * NS), Cover::Outside);
    }

    #[test]
    fn span_at_the_window_end_holds_a_late_crossing() {
        assert_eq!(cover(&[(1.0 * NS, 6.0 * NS)], &[5.99 * NS], 0.3 * NS, 6.0 * NS), Cover::Held);
    }

    #[test]
    fn grid_places_a_corner_every_spacing_and_parks_the_rest() {
        let lines = grid(&[(1.0 * NS, 1.1 * NS)], 10e-12).unwrap();
        assert_eq!(lines.len(), GRID_SOURCES);
        assert_eq!(lines[0], "alter @vgrid_0[pulse] = [ 0 0 1.000000e-9 1.000000e-11 1.000000e-11 1.000000e-11 3.000000e-11 4 ]");
        assert!(lines[1].starts_with("alter @vgrid_1[pulse] = [ 0 0 1.000000e0 "), "{}", lines[1]);
        let parked = grid(&[], 10e-12).unwrap();
        assert!(parked.iter().all(|l| l.contains(" 0 0 1.000000e0 ")));
    }

    #[test]
    fn too_many_spans_or_no_spacing_is_refused() {
        assert!(grid(&[(1.0 * NS, 1.1 * NS), (2.0 * NS, 2.1 * NS), (3.0 * NS, 3.1 * NS)], 10e-12).is_err());
        assert!(grid(&[(1.0 * NS, 1.1 * NS)], 0.0).is_err());
        assert!(grid(&[(1.0 * NS, 1.1 * NS)], f64::NAN).is_err());
    }
}
