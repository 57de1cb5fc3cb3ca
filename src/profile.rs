use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use crate::arcs::constraint::{self, History, Kind};
use crate::arcs::pulse::{self, Pulse};
use crate::arcs::{delay, establish, establish_loaded, rest, Bench, SideState, Trace, SETTLE_LIMIT};
use crate::deck::write_deck;
use crate::pool::start_bench;
use crate::resolve::{constraint_slews, grids, kind_index, resolve, sharpest_related, Request};
use crate::search::Start;
use crate::spice;
use crate::stimulus::{ramp, Wave};
use crate::table::{six_decimals, Axis};

// TRACE
// wrdata writes one accepted time point a line, the time and Q's volts.
pub type Points = Vec<(f64, f64)>;

pub fn parse_trace(text: &str) -> Result<Points> {
    let mut points: Points = Vec::new();
    for (k, line) in text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty()) {
        let numbers: Vec<f64> = line
            .split_whitespace()
            .map(str::parse)
            .collect::<std::result::Result<_, _>>()
            .map_err(|_| anyhow!("trace line {}: {line:?} is not two numbers", k + 1))?;
        let [time, volts] = numbers[..] else { bail!("trace line {}: {line:?} is not two numbers", k + 1) };
        if !(time.is_finite() && volts.is_finite()) {
            bail!("trace line {}: {line:?} is not finite", k + 1);
        }
        if let Some(&(last, _)) = points.last() {
            if time <= last {
                bail!("trace line {}: time {time:e} s does not follow {last:e} s", k + 1);
            }
        }
        points.push((time, volts));
    }
    if points.len() < 2 {
        bail!("trace holds {} time points", points.len());
    }
    Ok(points)
}

pub fn read_trace(path: &Path) -> Result<Points> {
    let text = std::fs::read_to_string(path).with_context(|| format!("no trace at {}", path.display()))?;
    parse_trace(&text).with_context(|| format!("trace {}", path.display()))
}

// SPANS

#[derive(Clone, Debug, PartialEq)]
pub struct Span {
    pub name: &'static str,
    pub from: f64,
    pub to: f64,
    pub steps: usize,
    pub largest: Option<f64>,
}

impl Span {
    pub fn mean_step(&self) -> Option<f64> {
        (self.steps > 0).then(|| (self.to - self.from) / self.steps as f64)
    }
}

// The time Q last enters the band within 10% of the supply around the rail it ends on,
// interpolated between the time points either side, or the window's start if it never leaves.
pub fn settled(points: &[(f64, f64)], vdd: f64) -> Result<f64> {
    let &(_, end) = points.last().ok_or_else(|| anyhow!("empty trace"))?;
    let rail = if end > vdd / 2.0 { vdd } else { 0.0 };
    let band = SETTLE_LIMIT * vdd;
    let inside = |volts: f64| (volts - rail).abs() <= band;
    if !inside(end) {
        bail!("Q ends at {end:.3} V, outside the band of either rail");
    }
    let Some(k) = points.iter().rposition(|&(_, v)| !inside(v)) else { return Ok(points[0].0) };
    let ((t0, v0), (t1, v1)) = (points[k], points[k + 1]);
    let edge = if v0 > rail { rail + band } else { rail - band };
    Ok(t0 + (t1 - t0) * (edge - v0) / (v1 - v0))
}

// Three spans of the window at two bounds. A time step belongs to the span it ends in.
pub fn split(points: &[(f64, f64)], names: [&'static str; 3], bounds: [f64; 2]) -> Result<[Span; 3]> {
    let (Some(&(start, _)), Some(&(stop, _))) = (points.first(), points.last()) else { bail!("empty trace") };
    let edges = [start, bounds[0], bounds[1], stop];
    if edges.windows(2).any(|w| w[1] < w[0]) {
        bail!("span bounds {:e} and {:e} s do not lie in order in the window {:e} to {:e} s", bounds[0], bounds[1], start, stop);
    }
    let span = |k: usize| {
        let (from, to) = (edges[k], edges[k + 1]);
        let inside: Vec<f64> = points.windows(2).filter(|w| w[1].0 > from && w[1].0 <= to).map(|w| w[1].0 - w[0].0).collect();
        let largest = inside.iter().copied().reduce(f64::max);
        Span { name: names[k], from, to, steps: inside.len(), largest }
    };
    Ok([span(0), span(1), span(2)])
}

// Lead-in up to the first measured ramp; the edges and Q's transition up to the later of the
// last ramp's end and Q's settling; the settle tail to the window's end.
pub fn spans(points: &[(f64, f64)], lead_end: f64, ramps_end: f64, vdd: f64) -> Result<[Span; 3]> {
    let settled = settled(points, vdd)?;
    split(points, ["lead-in", "edges and Q", "settle tail"], [lead_end, ramps_end.max(settled)])
}

// Start of the first ramp that begins at or after `from`, and the end of the last ramp.
fn ramps(waves: &[Wave], from: f64) -> Result<(f64, f64)> {
    let ramps: Vec<(f64, f64)> = waves
        .iter()
        .flat_map(|w| &w.edges)
        .map(|e| (e.t50 - ramp(e.slew) / 2.0, e.t50 + ramp(e.slew) / 2.0))
        .collect();
    let first = ramps.iter().map(|r| r.0).filter(|&s| s >= from - 1e-15).fold(f64::INFINITY, f64::min);
    let last = ramps.iter().map(|r| r.1).fold(f64::NEG_INFINITY, f64::max);
    if !first.is_finite() {
        bail!("no edge starts after {from:e} s");
    }
    Ok((first, last))
}

// ONE PROFILED STEP

pub struct Profiled {
    pub family: &'static str,
    pub state: String,
    pub point: String,
    pub spans: [Span; 3],
    pub scheme: Scheme,
    pub cpu_seconds: f64,
    pub transients: u64,
}

// The time-step scheme's spans of a profiled transient and the largest step inside them.
#[derive(Clone, Debug, PartialEq)]
pub struct Scheme {
    pub dense: Vec<(f64, f64)>,
    pub largest: Option<f64>,
}

impl Scheme {
    fn of(points: &[(f64, f64)], dense: Vec<(f64, f64)>) -> Scheme {
        let largest = largest_inside(points, &dense);
        Scheme { dense, largest }
    }

    pub fn describe(&self) -> String {
        if self.dense.is_empty() {
            return "the kit's cap across the window".to_string();
        }
        let spans: Vec<String> = self.dense.iter().map(|(from, to)| format!("{:.4} to {:.4} ns", from * 1e9, to * 1e9)).collect();
        let largest = self.largest.map_or("no step".to_string(), |l| format!("largest step {}", picoseconds(l * 1e12)));
        format!("scheme spans {}, {largest} inside", spans.join(" and "))
    }
}

// The largest time step with both ends inside one span.
pub fn largest_inside(points: &[(f64, f64)], dense: &[(f64, f64)]) -> Option<f64> {
    points
        .windows(2)
        .filter(|w| dense.iter().any(|&(from, to)| w[0].0 >= from && w[1].0 <= to))
        .map(|w| w[1].0 - w[0].0)
        .reduce(f64::max)
}

struct Traced {
    points: Points,
    waves: Vec<Wave>,
    dense: Vec<(f64, f64)>,
    cpu_seconds: f64,
    transients: u64,
}

// Each profiled step's trace is kept beside the others, numbered in the order they ran.
struct Traces {
    folder: std::path::PathBuf,
    count: usize,
}

fn traced<T>(bench: &mut Bench, traces: &mut Traces, step: impl FnOnce(&mut Bench) -> Result<T>) -> Result<Traced> {
    traces.count += 1;
    let path = traces.folder.join(format!("profile_trace_{}.txt", traces.count));
    bench.trace = Some(Trace::new(path)?);
    let cpu = bench.session.cpu_seconds()?;
    let transients = spice::transients();
    let outcome = step(bench);
    let trace = bench.trace.take().ok_or_else(|| anyhow!("the trace went missing"))?;
    outcome?;
    let cpu_seconds = bench.session.cpu_seconds()? - cpu;
    let points = read_trace(&trace.path)?;
    let end = points.last().map_or(0.0, |p| p.0);
    if (end - trace.stop).abs() > 1e-6 * trace.stop {
        bail!("trace {} ends at {end:e} s, not at the window's end {:e} s", trace.path.display(), trace.stop);
    }
    Ok(Traced { points, waves: trace.waves, dense: trace.dense, cpu_seconds, transients: spice::transients() - transients })
}

fn middle(axis: &[f64]) -> f64 {
    axis[axis.len() / 2]
}

fn middle_index(axis: &Axis) -> usize {
    axis.index.len() / 2
}

fn ns(seconds: f64) -> String {
    six_decimals(seconds * 1e9)
}

fn pf(farads: f64) -> String {
    six_decimals(farads * 1e12)
}

// STUDY
// One session and one thread. Recovery and removal are searched at the middle of their grid in
// both clock histories, and the pulse at the middle slew, then the passing value is simulated
// again with the trace on.
pub fn study(request: &Request) -> Result<(Vec<Profiled>, u64)> {
    let job = resolve(request)?;
    let deck = write_deck(&job.cell_deck(&request.netlist)?)?;
    let grids = grids(&job)?;
    let load = grids.constraint_load()?;
    let mut bench = start_bench(&job, &deck, load, 0)?;
    let mut traces = Traces { folder: job.run_dir.canonicalize()?, count: 0 };
    let cell = job.cell.clone();
    let vdd = job.corner.vdd;
    let pin = cell.asynchronous.first().ok_or_else(|| anyhow!("{} has no asynchronous pin", cell.cell))?.clone();
    let mut rows = Vec::new();
    let scan = cell.functional();

    // RECOVERY AND REMOVAL
    for kind in [Kind::Recovery, Kind::Removal] {
        let axes = &grids.constraint_axes[0][kind_index(kind)];
        let (constrained, related) = constraint_slews(axes, middle_index(&axes[0]), middle_index(&axes[1]));
        for history in History::both(sharpest_related(axes)?) {
            let found = constraint::search(&mut bench, kind, &pin, constrained, related, history, scan, Start::wide(0.0))?;
            let separation = found.value_ps * 1e-12;
            let stimulus = constraint::stimulus(&cell, kind, &pin, (constrained, related), separation, history, scan)?;
            let step = traced(&mut bench, &mut traces, |b| constraint::simulate(b, kind, &pin, constrained, related, separation, history, scan, None))?;
            let (_, ramps_end) = ramps(&step.waves, stimulus.first)?;
            let state = match history {
                History::Rest => "clock at rest".to_string(),
                History::Pulse { slew } => format!("clock pulse at {} ns", ns(slew)),
            };
            let point = format!(
                "{} {} ns, {} {} ns, separation {:.1} ps, load {} pF",
                pin.pin,
                ns(constrained),
                cell.clock,
                ns(related),
                found.value_ps,
                pf(load)
            );
            eprintln!("{} {state}: boundary {:.1} ps", kind.timing_type(&cell), found.value_ps);
            let spans = spans(&step.points, stimulus.first, ramps_end, vdd)?;
            let family = match kind {
                Kind::Recovery => "recovery",
                Kind::Removal => "removal",
            };
            rows.push(Profiled { family, state, point, spans, scheme: Scheme::of(&step.points, step.dense.clone()), cpu_seconds: step.cpu_seconds, transients: step.transients });
        }
    }

    // PULSE
    let clock_high = Pulse::ClockHigh;
    let state = clock_high.side_states(&cell)?[0];
    let axis = grids.pulse_axes.get(&clock_high.key()).ok_or_else(|| anyhow!("no pulse grid for {}", clock_high.label(&cell.clock)))?;
    let slew = middle(&axis.index) * 1e-9;
    let found = pulse::search(&mut bench, &clock_high, state, slew, pulse::floor(slew) * 1e12)?;
    eprintln!("pulse {}: boundary {:.1} ps", clock_high.label(&cell.clock), found.value_ps);
    let floor = if found.at_floor { " at the floor" } else { "" };
    let step = traced(&mut bench, &mut traces, |b| { let load = b.default_load; pulse::simulate(b, &clock_high, state, slew, load, found.value_ps * 1e-12, None) })?;
    let (_, ready) = establish(&cell, state)?;
    let (lead_end, ramps_end) = ramps(&step.waves, ready)?;
    rows.push(Profiled {
        family: "pulse",
        state: format!("{} from {}, {} stored", clock_high.label(&cell.clock), state.when(&cell)?, u8::from(state.stored)),
        point: format!("slew {} ns, width {:.1} ps{floor}, load {} pF", ns(slew), found.value_ps, pf(load)),
        spans: spans(&step.points, lead_end, ramps_end, vdd)?,
        scheme: Scheme::of(&step.points, step.dense.clone()),
        cpu_seconds: step.cpu_seconds,
        transients: step.transients,
    });

    // DELAY
    let (slews, loads) = &grids.clock_delay;
    let (slew, delay_load) = (middle(slews), middle(loads));
    // The side state clock_to_output starts from, for the end of its preamble
    let state = SideState { stored: false, clock: false, data: true, scan };
    let step = traced(&mut bench, &mut traces, |b| delay::clock_to_output(b, scan, slew, delay_load))?;
    let (_, ready) = establish_loaded(&cell, state, delay_load)?;
    let (lead_end, ramps_end) = ramps(&step.waves, ready)?;
    rows.push(Profiled {
        family: "delay",
        state: format!("{} to Q, a 1 then a 0", cell.clock),
        point: format!("slew {} ns, load {} pF", ns(slew), pf(delay_load)),
        spans: spans(&step.points, lead_end, ramps_end, vdd)?,
        scheme: Scheme::of(&step.points, step.dense.clone()),
        cpu_seconds: step.cpu_seconds,
        transients: step.transients,
    });
    let (slews, loads) = &grids.async_delay[0];
    let (slew, delay_load) = (middle(slews), middle(loads));
    let state = delay::asynchronous_states(&cell, &pin)[0];
    let step = traced(&mut bench, &mut traces, |b| delay::asynchronous_to_output(b, &pin, state, slew, delay_load))?;
    let (_, ready) = establish_loaded(&cell, state, delay_load)?;
    let (lead_end, ramps_end) = ramps(&step.waves, ready)?;
    rows.push(Profiled {
        family: "delay",
        state: format!("{} to Q, {}", pin.pin, state.when(&cell)?),
        point: format!("slew {} ns, load {} pF", ns(slew), pf(delay_load)),
        spans: spans(&step.points, lead_end, ramps_end, vdd)?,
        scheme: Scheme::of(&step.points, step.dense.clone()),
        cpu_seconds: step.cpu_seconds,
        transients: step.transients,
    });

    // CAPACITANCE
    // Q holds its 0 throughout, so the middle span is both clock edges with the charge window
    // between them, and the tail is the charge window after the second edge.
    let step = traced(&mut bench, &mut traces, |b| rest::capacitance(b, &cell.clock))?;
    let (_, ready) = establish(&cell, SideState { stored: false, clock: false, data: false, scan })?;
    let (lead_end, ramps_end) = ramps(&step.waves, ready)?;
    rows.push(Profiled {
        family: "capacitance",
        state: format!("{}, both edges", cell.clock),
        point: format!("slew {} ns, load {} pF", ns(rest::CAPACITANCE_SLEW), pf(load)),
        spans: spans(&step.points, lead_end, ramps_end, vdd)?,
        scheme: Scheme::of(&step.points, step.dense.clone()),
        cpu_seconds: step.cpu_seconds,
        transients: step.transients,
    });

    // LEAKAGE
    // The preamble, the rest before the supply current is averaged, and the averaged window.
    let state = SideState { stored: true, clock: false, data: true, scan };
    let step = traced(&mut bench, &mut traces, |b| rest::leakage(b, None, state))?;
    let (_, ready) = establish(&cell, state)?;
    rows.push(Profiled {
        family: "leakage",
        state: format!("{}, {} stored", state.when(&cell)?, u8::from(state.stored)),
        point: format!("load {} pF", pf(load)),
        spans: split(&step.points, ["preamble", "rest", "averaged"], [ready, ready + rest::REST_FROM])?,
        scheme: Scheme::of(&step.points, step.dense.clone()),
        cpu_seconds: step.cpu_seconds,
        transients: step.transients,
    });

    Ok((rows, spice::transients()))
}

// REPORT
pub fn report(rows: &[Profiled], transients: u64) -> String {
    let mut text = String::new();
    let mut families: Vec<&str> = rows.iter().map(|r| r.family).collect();
    families.dedup();
    for family in families {
        let _ = writeln!(text, "| Family | History or state | Point | Span | Simulated | Time steps | Mean step | Largest step |");
        let _ = writeln!(text, "|---|---|---|---|---|---|---|---|");
        let steps: Vec<&Profiled> = rows.iter().filter(|r| r.family == family).collect();
        for row in &steps {
            for span in &row.spans {
                let mean = span.mean_step().map_or("none".to_string(), |m| picoseconds(m * 1e12));
                let largest = span.largest.map_or("none".to_string(), |m| picoseconds(m * 1e12));
                let _ = writeln!(
                    text,
                    "| {} | {} | {} | {} | {:.3} ns | {} | {mean} | {largest} |",
                    row.family,
                    row.state,
                    row.point,
                    span.name,
                    (span.to - span.from) * 1e9,
                    span.steps
                );
            }
        }
        let _ = writeln!(text);
        for row in &steps {
            let _ = writeln!(text, "{} {}: {:.2} s ngspice CPU, {} transient(s), {}", row.family, row.state, row.cpu_seconds, row.transients, row.scheme.describe());
        }
        let _ = writeln!(text);
    }
    let profiled: u64 = rows.iter().map(|r| r.transients).sum();
    let _ = writeln!(text, "{transients} transients in all, {profiled} of them profiled and the rest searches");
    text
}

// Leakage's steps run to tens of microseconds, where decimals of a picosecond say nothing.
fn picoseconds(value: f64) -> String {
    if value < 1e4 {
        format!("{value:.2} ps")
    } else {
        format!("{value:.0} ps")
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/profile").join(name)
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-15
    }

    // wrdata of v(out) from tests/cases/spice/rc.sp after `tran 10p 6n 0 200p`, its input
    // ramping from 0 to 1 V between 1.0 and 1.1 ns.
    #[test]
    fn q_settling_after_the_last_ramp_ends_the_middle_span() {
        let points = read_trace(&case("rc_settles.txt")).unwrap();
        assert_eq!(points.len(), 50);
        let at = settled(&points, 1.0).unwrap();
        assert!(at > 3.22e-9 && at < 3.42e-9, "{at}");
        assert!((at - 3.3504e-9).abs() < 0.0001e-9, "{at}");
        let spans = spans(&points, 1.0e-9, 1.1e-9, 1.0).unwrap();
        assert!(close(spans[0].to, 1.0e-9) && close(spans[1].to, at) && close(spans[2].to, 6.0e-9));
        assert_eq!(spans.iter().map(|s| s.steps).sum::<usize>(), points.len() - 1);
        assert_eq!([spans[0].steps, spans[1].steps, spans[2].steps], [16, 19, 14]);
    }

    #[test]
    fn still_q_ends_the_middle_span_at_the_last_ramp() {
        let points = read_trace(&case("still.txt")).unwrap();
        assert_eq!(settled(&points, 1.8).unwrap(), 0.0);
        let spans = spans(&points, 1.0e-9, 1.2e-9, 1.8).unwrap();
        assert!(close(spans[1].from, 1.0e-9) && close(spans[1].to, 1.2e-9));
        assert_eq!([spans[0].steps, spans[1].steps, spans[2].steps], [4, 3, 4]);
    }

    #[test]
    fn q_leaving_the_band_again_ends_at_its_final_entry() {
        let points = read_trace(&case("reentry.txt")).unwrap();
        let at = settled(&points, 1.8).unwrap();
        // first entry near 1.2 ns, out again at 1.6 ns, back between 1.8 and 1.9 ns
        assert!(at > 1.8e-9 && at < 1.9e-9, "{at}");
        let spans = spans(&points, 0.9e-9, 1.0e-9, 1.8).unwrap();
        assert!(close(spans[1].to, at));
    }

    #[test]
    fn garbled_or_empty_trace_fails() {
        assert!(read_trace(&case("garbled.txt")).is_err());
        assert!(read_trace(&case("empty.txt")).is_err());
        assert!(parse_trace("0 0\n1e-9 0.1 0.2\n").is_err());
        assert!(parse_trace("0 0\n1e-9 nan\n").is_err());
    }

    #[test]
    fn time_going_back_fails() {
        let error = format!("{:#}", read_trace(&case("backwards.txt")).unwrap_err());
        assert!(error.contains("does not follow"), "{error}");
    }

    #[test]
    fn missing_trace_is_an_error() {
        assert!(read_trace(&case("nokit.txt")).is_err());
    }

    #[test]
    fn q_ending_between_the_rails_fails() {
        assert!(settled(&[(0.0, 0.0), (1e-9, 0.9)], 1.8).is_err());
    }

    #[test]
    fn bounds_out_of_order_fail() {
        let points = [(0.0, 0.0), (1e-9, 0.0), (2e-9, 0.0)];
        assert!(split(&points, ["a", "b", "c"], [1.5e-9, 0.5e-9]).is_err());
        assert!(split(&points, ["a", "b", "c"], [0.5e-9, 2.5e-9]).is_err());
    }

    #[test]
    fn ramps_start_after_the_preamble() {
        let waves = vec![Wave::new("CLK", false).to(true, 1e-9, 0.06e-9).to(false, 3e-9, 0.6e-9), Wave::new("D", false).to(true, 2e-9, 0.06e-9)];
        let (first, last) = ramps(&waves, 1.5e-9).unwrap();
        assert!(close(first, 1.95e-9) && close(last, 3.5e-9));
        assert!(ramps(&waves, 4e-9).is_err());
    }

    // wrdata of Q from `garace profile` at commit 1b81f88 on sky130_fd_sc_hd__dfrtp_1 at
    // tt_025C_1v80, extracted: recovery with the clock at rest, whose report gave the scheme's
    // span as 0.9167 to 2.1494 ns under the kit's 4 ps cap and the 20 ps loose cap.
    #[test]
    fn scheme_span_holds_the_kit_cap_on_a_recorded_transient() {
        let points = read_trace(&case("scheme_recovery.txt")).unwrap();
        let dense = [(0.9167e-9, 2.1494e-9)];
        let inside = largest_inside(&points, &dense).unwrap();
        assert!(inside < 4e-12, "{inside}");
        assert!((inside - 3.82e-12).abs() < 0.01e-12, "{inside}");
        let everywhere = largest_inside(&points, &[(0.0, points.last().unwrap().0)]).unwrap();
        assert!((everywhere - 20e-12).abs() < 1e-15, "{everywhere}");
        let before = largest_inside(&points, &[(0.0, 0.9167e-9)]).unwrap();
        assert!(before > 4e-12, "{before}");
    }

    #[test]
    fn largest_step_inside_spans_in_both_orders() {
        let points = [(0.0, 0.0), (1.0, 0.0), (1.5, 0.0), (4.0, 0.0), (4.25, 0.0), (6.0, 0.0)];
        assert_eq!(largest_inside(&points, &[(0.0, 1.5), (4.0, 6.0)]), Some(1.75));
        assert_eq!(largest_inside(&points, &[(4.0, 6.0), (0.0, 1.5)]), Some(1.75));
        assert_eq!(largest_inside(&points, &[(1.0, 4.0)]), Some(2.5));
        assert_eq!(largest_inside(&points, &[(1.1, 1.4)]), None);
        assert_eq!(largest_inside(&points, &[]), None);
    }
}
