use std::fmt::Write as _;

use anyhow::{anyhow, bail, Result};

use crate::arcs::constraint::{self, History, Kind};
use crate::arcs::pulse::{self, Pulse};
use crate::arcs::{Bench, SideState};
use crate::deck::write_deck;
use crate::kit::STEP_CRITERION_PS;
use crate::pool::start_bench;
use crate::resolve::{constraint_slews_at, grids, kind_index, resolve, sharpest_related, Request};
use crate::search::{Start, PREDICTED_BRACKET_PS};

const REFERENCE_PS: f64 = 1.0;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Setting {
    pub print_ps: f64,
    pub largest_ps: f64,
}

impl Setting {
    fn apply(&self, bench: &mut Bench) {
        bench.step = self.print_ps * 1e-12;
        bench.largest_step = self.largest_ps * 1e-12;
    }
}

// Every print step with ngspice's internal step capped by it, then each print step with every
// larger cap.
pub fn settings(print_ps: &[f64], largest_ps: &[f64]) -> Vec<Setting> {
    let mut list: Vec<Setting> = print_ps.iter().map(|&p| Setting { print_ps: p, largest_ps: p }).collect();
    for &print in print_ps {
        for &largest in largest_ps.iter().filter(|&&m| m > print) {
            list.push(Setting { print_ps: print, largest_ps: largest });
        }
    }
    list
}

// A point of the recovery grid, the separation just inside its boundary and the clock-to-Q
// delay there at the 1 ps step.
pub struct Point {
    pub slews_ns: [f64; 2],
    pub separation_ps: f64,
    pub delay: f64,
}

pub struct Row {
    pub setting: Setting,
    // Crossing shift against the 1 ps step at each point; None where Q did not switch.
    pub shifts_ps: Vec<Option<f64>>,
    pub cpu_per_transient: f64,
}

impl Row {
    pub fn worst_ps(&self) -> Option<f64> {
        self.shifts_ps.iter().try_fold(0.0_f64, |worst, shift| shift.map(|s| worst.max(s)))
    }

    pub fn meets(&self) -> bool {
        self.worst_ps().is_some_and(|worst| worst < STEP_CRITERION_PS)
    }
}

// CHOICE
// The largest print step that meets the criterion with the internal step capped by it, then
// the largest cap that meets it at that print step.
pub fn choose(rows: &[Row]) -> Option<&Row> {
    let print = rows
        .iter()
        .filter(|r| r.setting.largest_ps == r.setting.print_ps && r.meets())
        .map(|r| r.setting.print_ps)
        .fold(None, |best: Option<f64>, p| Some(best.map_or(p, |b| b.max(p))))?;
    rows.iter()
        .filter(|r| r.setting.print_ps == print && r.meets())
        .fold(None, |best: Option<&Row>, r| match best {
            Some(b) if b.setting.largest_ps >= r.setting.largest_ps => Some(b),
            _ => Some(r),
        })
}

// STUDY
// The corners of the kit's recovery grid and the middle of its first cell, one session, one
// thread. The boundary is searched once at the 1 ps step; every setting then simulates the
// same passing separation.
pub fn study(request: &Request, settings: &[Setting]) -> Result<(Vec<Point>, Vec<Row>)> {
    let job = resolve(request)?;
    let deck = write_deck(&job.cell_deck(&request.netlist)?)?;
    let grids = grids(&job)?;
    let mut bench = start_bench(&job, &deck, grids.constraint_load()?, 0)?;
    let axes = &grids.constraint_axes[0][0];
    let variables: Vec<String> = axes.iter().map(|a| a.variable.clone()).collect();
    let first = |k: usize| axes[k].index[0];
    let last = |k: usize| axes[k].index.last().copied().unwrap_or(0.0);
    let middle = |k: usize| (axes[k].index[0] + axes[k].index.get(1).copied().unwrap_or(axes[k].index[0])) / 2.0;
    let corners = [[first(0), first(1)], [last(0), last(1)], [middle(0), middle(1)]];
    let pin = job.cell.asynchronous.first().ok_or_else(|| anyhow!("{} has no asynchronous pin", job.cell.cell))?.clone();

    let reference = Setting { print_ps: REFERENCE_PS, largest_ps: REFERENCE_PS };
    reference.apply(&mut bench);
    let mut points = Vec::new();
    for slews_ns in corners {
        let (constrained, related) = constraint_slews_at(&variables, &slews_ns);
        let separation_ps = constraint::search(&mut bench, Kind::Recovery, &pin, constrained, related, History::Rest, job.cell.functional(), Start::wide(0.0))?.value_ps;
        let outcome = constraint::simulate(&mut bench, Kind::Recovery, &pin, constrained, related, separation_ps * 1e-12, History::Rest, job.cell.functional(), None)?;
        let delay = match outcome.delay {
            Some(d) if outcome.probe.pass_fail => d,
            _ => bail!("{}: no capture at {separation_ps} ps, the boundary's passing end", pin.pin),
        };
        eprintln!("point {slews_ns:?} ns: boundary {separation_ps} ps, delay {:.4} ps", delay * 1e12);
        points.push(Point { slews_ns, separation_ps, delay });
    }

    let mut rows = Vec::new();
    for setting in settings {
        setting.apply(&mut bench);
        let mut shifts_ps = Vec::new();
        let mut cpu = 0.0;
        for point in &points {
            let (constrained, related) = constraint_slews_at(&variables, &point.slews_ns);
            let before = bench.session.cpu_seconds()?;
            let outcome = constraint::simulate(&mut bench, Kind::Recovery, &pin, constrained, related, point.separation_ps * 1e-12, History::Rest, job.cell.functional(), None)?;
            cpu += bench.session.cpu_seconds()? - before;
            let shift = match outcome.delay {
                Some(d) if outcome.probe.pass_fail => Some((d - point.delay).abs() * 1e12),
                _ => None,
            };
            shifts_ps.push(shift);
        }
        let row = Row { setting: *setting, shifts_ps, cpu_per_transient: cpu / points.len() as f64 };
        eprintln!("print {} ps, largest {} ps: {:?}", setting.print_ps, setting.largest_ps, row.shifts_ps);
        rows.push(row);
    }
    Ok((points, rows))
}

// REPORT
pub fn report(points: &[Point], rows: &[Row]) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "| Point (constrained, related ns) | Boundary | Delay at 1 ps |");
    let _ = writeln!(text, "|---|---|---|");
    for point in points {
        let _ = writeln!(
            text,
            "| {:.6}, {:.6} | {:.0} ps | {:.3} ps |",
            point.slews_ns[0],
            point.slews_ns[1],
            point.separation_ps,
            point.delay * 1e12
        );
    }
    let _ = writeln!(text);
    let _ = writeln!(text, "| Print step | Largest step | Crossing shift at each point | Worst | CPU per transient |");
    let _ = writeln!(text, "|---|---|---|---|---|");
    for row in rows {
        let shifts: Vec<String> = row.shifts_ps.iter().map(|s| s.map_or("no capture".to_string(), |v| format!("{v:.3}"))).collect();
        let worst = row.worst_ps().map_or("no capture".to_string(), |w| format!("{w:.3} ps"));
        let _ = writeln!(
            text,
            "| {} ps | {} ps | {} | {worst} | {:.3} s |",
            row.setting.print_ps,
            row.setting.largest_ps,
            shifts.join(", "),
            row.cpu_per_transient
        );
    }
    match choose(rows) {
        Some(row) => {
            let _ = writeln!(
                text,
                "\nChosen: print step {} ps, largest step {} ps, crossing shift {:.3} ps.",
                row.setting.print_ps,
                row.setting.largest_ps,
                row.worst_ps().unwrap_or(f64::NAN)
            );
        }
        None => {
            let _ = writeln!(text, "\nNo setting meets the {STEP_CRITERION_PS} ps criterion.");
        }
    }
    text
}

// SCHEME STUDY
// The time-step scheme against the 1 ps step at recovery and removal points in both clock
// histories and at a CLK high pulse. Each case's boundary is searched at the 1 ps step; each
// setting then searches it again from there with the prediction's bracket and simulates Q's
// crossing at the 1 ps boundary's passing end. Removal has no crossing there, because Q keeps
// its value, so its boundary alone is compared.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Case {
    Recovery { slews_ns: [f64; 2], history: History },
    Removal { slews_ns: [f64; 2], history: History },
    ClockHigh { slew_ns: f64 },
}

impl Case {
    pub fn label(&self) -> String {
        let history = |h: &History| match h {
            History::Rest => "clock at rest".to_string(),
            History::Pulse { slew } => format!("clock pulse at {:.6} ns", slew * 1e9),
        };
        match self {
            Case::Recovery { slews_ns, history: h } => format!("recovery {:.6}, {:.6} ns, {}", slews_ns[0], slews_ns[1], history(h)),
            Case::Removal { slews_ns, history: h } => format!("removal {:.6}, {:.6} ns, {}", slews_ns[0], slews_ns[1], history(h)),
            Case::ClockHigh { slew_ns } => format!("CLK high pulse {slew_ns:.6} ns, !CLK&!D"),
        }
    }
}

// One case under one setting: the boundary and Q's crossing after the measured edge.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Reading {
    pub boundary_ps: f64,
    pub crossing: Option<f64>,
}

pub struct SchemeRow {
    pub loose_ps: Option<f64>,
    pub readings: Vec<Reading>,
    pub transients: u64,
    pub cpu_seconds: f64,
}

// Shifts against the 1 ps readings: the boundary in ps and the crossing in ps, None where the
// reference or the setting has no crossing.
pub fn shifts(reference: &[Reading], readings: &[Reading]) -> Vec<(f64, Option<f64>)> {
    reference
        .iter()
        .zip(readings)
        .map(|(r, s)| ((s.boundary_ps - r.boundary_ps).abs(), r.crossing.zip(s.crossing).map(|(a, b)| (a - b).abs() * 1e12)))
        .collect()
}

// A setting meets the criterion where every boundary lies within the resolution of the 1 ps
// one and every crossing that the 1 ps step has moves by less than the criterion; a crossing
// lost is a miss. Searches end on whole picoseconds, so a boundary that sits near a half
// picosecond moves by one step under any change of steps, the kit file's own included.
pub fn scheme_meets(reference: &[Reading], readings: &[Reading]) -> bool {
    reference.len() == readings.len()
        && reference.iter().zip(readings).all(|(r, s)| {
            (s.boundary_ps - r.boundary_ps).abs() <= crate::arcs::RESOLUTION_PS
                && match (r.crossing, s.crossing) {
                    (Some(a), Some(b)) => (a - b).abs() * 1e12 < STEP_CRITERION_PS,
                    (None, None) => true,
                    _ => false,
                }
        })
}

fn pulse_state(cell: &crate::cell::CellDesc) -> SideState {
    SideState { stored: true, clock: false, data: false, scan: cell.functional() }
}

// The case's boundary, searched from the start.
fn boundary(bench: &mut Bench, case: &Case, pin: &crate::cell::Asynchronous, variables: &[String], start: Start) -> Result<f64> {
    let found = match case {
        Case::Recovery { slews_ns, history } | Case::Removal { slews_ns, history } => {
            let kind = if matches!(case, Case::Removal { .. }) { Kind::Removal } else { Kind::Recovery };
            let (constrained, related) = constraint_slews_at(variables, slews_ns);
            constraint::search(bench, kind, pin, constrained, related, *history, bench.cell.functional(), start)?
        }
        Case::ClockHigh { slew_ns } => pulse::search(bench, &Pulse::ClockHigh, pulse_state(&bench.cell.clone()), slew_ns * 1e-9, start.ps)?,
    };
    Ok(found.value_ps)
}

// Q's crossing after the measured edge at one separation or width; removal keeps Q, so none.
fn crossing(bench: &mut Bench, case: &Case, pin: &crate::cell::Asynchronous, variables: &[String], at_ps: f64) -> Result<Option<f64>> {
    match case {
        Case::Recovery { slews_ns, history } => {
            let (constrained, related) = constraint_slews_at(variables, slews_ns);
            let outcome = constraint::simulate(bench, Kind::Recovery, pin, constrained, related, at_ps * 1e-12, *history, bench.cell.functional(), None)?;
            Ok(outcome.delay.filter(|_| outcome.probe.pass_fail))
        }
        Case::Removal { .. } => Ok(None),
        Case::ClockHigh { slew_ns } => {
            let load = bench.default_load;
            let outcome = pulse::simulate(bench, &Pulse::ClockHigh, pulse_state(&bench.cell.clone()), slew_ns * 1e-9, load, at_ps * 1e-12, None)?;
            Ok(outcome.delay.filter(|_| outcome.probe.pass_fail))
        }
    }
}

pub struct SchemeStudy {
    pub cases: Vec<Case>,
    pub reference: Vec<Reading>,
    pub rows: Vec<SchemeRow>,
    pub step_ps: f64,
    pub cap_ps: f64,
}

pub fn scheme_study(request: &Request, loose_ps: &[f64]) -> Result<SchemeStudy> {
    let job = resolve(request)?;
    let deck = write_deck(&job.cell_deck(&request.netlist)?)?;
    let grids = grids(&job)?;
    let mut bench = start_bench(&job, &deck, grids.constraint_load()?, 0)?;
    let pin = job.cell.asynchronous.first().ok_or_else(|| anyhow!("{} has no asynchronous pin", job.cell.cell))?.clone();
    let recovery = &grids.constraint_axes[0][kind_index(Kind::Recovery)];
    let removal = &grids.constraint_axes[0][kind_index(Kind::Removal)];
    let variables: Vec<String> = recovery.iter().map(|a| a.variable.clone()).collect();
    if removal.iter().map(|a| a.variable.clone()).collect::<Vec<_>>() != variables {
        bail!("recovery and removal grids order their slews differently");
    }
    let middle = |axes: &[crate::table::Axis], k: usize| (axes[k].index[0] + axes[k].index.get(1).copied().unwrap_or(axes[k].index[0])) / 2.0;
    let first = |k: usize| recovery[k].index[0];
    let last = |k: usize| recovery[k].index.last().copied().unwrap_or(0.0);
    let pulse = History::Pulse { slew: sharpest_related(recovery)? };
    let recovery_middle = [middle(recovery, 0), middle(recovery, 1)];
    let removal_middle = [middle(removal, 0), middle(removal, 1)];
    let clock_axis = grids.pulse_axes.get(&Pulse::ClockHigh.key()).ok_or_else(|| anyhow!("no CLK high pulse grid"))?;
    let cases = vec![
        Case::Recovery { slews_ns: [first(0), first(1)], history: History::Rest },
        Case::Recovery { slews_ns: [last(0), last(1)], history: History::Rest },
        Case::Recovery { slews_ns: recovery_middle, history: History::Rest },
        Case::Recovery { slews_ns: recovery_middle, history: pulse },
        Case::Removal { slews_ns: removal_middle, history: History::Rest },
        Case::Removal { slews_ns: removal_middle, history: pulse },
        Case::ClockHigh { slew_ns: middle(std::slice::from_ref(clock_axis), 0) },
    ];

    // REFERENCE AT 1 PS
    bench.step = REFERENCE_PS * 1e-12;
    bench.largest_step = REFERENCE_PS * 1e-12;
    bench.loose_step = None;
    let mut reference = Vec::new();
    for case in &cases {
        let boundary_ps = boundary(&mut bench, case, &pin, &variables, Start::wide(0.0)).map_err(|error| error.context(format!("{} at the 1 ps step", case.label())))?;
        let reading = Reading { boundary_ps, crossing: crossing(&mut bench, case, &pin, &variables, boundary_ps)? };
        eprintln!("{}: boundary {} ps at the 1 ps step", case.label(), reading.boundary_ps);
        reference.push(reading);
    }

    // KIT STEPS, WITH EACH LOOSE STEP
    bench.step = job.kit.step_ps * 1e-12;
    bench.largest_step = job.kit.largest_step_ps * 1e-12;
    let mut rows = Vec::new();
    for loose in std::iter::once(None).chain(loose_ps.iter().map(|&l| Some(l))) {
        bench.loose_step = loose.map(|ps| ps * 1e-12);
        let transients = bench.session.transients();
        let before = bench.session.cpu_seconds()?;
        let mut readings = Vec::new();
        for (case, r) in cases.iter().zip(&reference) {
            let boundary_ps = boundary(&mut bench, case, &pin, &variables, Start { ps: r.boundary_ps, bracket_ps: PREDICTED_BRACKET_PS })?;
            readings.push(Reading { boundary_ps, crossing: crossing(&mut bench, case, &pin, &variables, r.boundary_ps)? });
        }
        let row = SchemeRow { loose_ps: loose, readings, transients: bench.session.transients() - transients, cpu_seconds: bench.session.cpu_seconds()? - before };
        eprintln!("loose {:?} ps: {:?}", loose, shifts(&reference, &row.readings));
        rows.push(row);
    }
    Ok(SchemeStudy { cases, reference, rows, step_ps: job.kit.step_ps, cap_ps: job.kit.largest_step_ps })
}

pub fn scheme_report(study: &SchemeStudy) -> String {
    let SchemeStudy { cases, reference, rows, step_ps, cap_ps } = study;
    let mut text = String::new();
    let _ = writeln!(text, "| Case | Boundary at 1 ps | Q crossing at 1 ps |");
    let _ = writeln!(text, "|---|---|---|");
    for (case, r) in cases.iter().zip(reference) {
        let crossing = r.crossing.map_or("none".to_string(), |c| format!("{:.3} ps", c * 1e12));
        let _ = writeln!(text, "| {} | {:.0} ps | {crossing} |", case.label(), r.boundary_ps);
    }
    let _ = writeln!(text);
    let _ = writeln!(text, "| Setting | Boundary shifts | Crossing shifts | Worst crossing shift | Meets | Transients | CPU |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|");
    for row in rows {
        let setting = match row.loose_ps {
            None => format!("{step_ps} ps print, {cap_ps} ps cap across the window"),
            Some(loose) => format!("{step_ps} ps print, {cap_ps} ps cap in the spans, {loose} ps outside"),
        };
        let list = shifts(reference, &row.readings);
        let boundaries: Vec<String> = list.iter().map(|(b, _)| format!("{b:.0}")).collect();
        let crossings: Vec<String> = list.iter().map(|(_, c)| c.map_or("none".to_string(), |v| format!("{v:.3}"))).collect();
        let worst = list.iter().filter_map(|(_, c)| *c).fold(0.0_f64, f64::max);
        let meets = if scheme_meets(reference, &row.readings) { "yes" } else { "no" };
        let _ = writeln!(
            text,
            "| {setting} | {} ps | {} ps | {worst:.3} ps | {meets} | {} | {:.1} s |",
            boundaries.join(", "),
            crossings.join(", "),
            row.transients,
            row.cpu_seconds
        );
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(print_ps: f64, largest_ps: f64, shifts: &[Option<f64>]) -> Row {
        Row { setting: Setting { print_ps, largest_ps }, shifts_ps: shifts.to_vec(), cpu_per_transient: 0.1 }
    }

    #[test]
    fn criterion_just_inside_and_just_past() {
        assert!(row(10.0, 10.0, &[Some(0.249), Some(0.1)]).meets());
        assert!(!row(10.0, 10.0, &[Some(0.1), Some(0.251)]).meets());
        assert!(!row(10.0, 10.0, &[Some(0.25)]).meets());
        assert!(!row(10.0, 10.0, &[Some(0.1), None]).meets());
    }

    #[test]
    fn worst_shift_in_both_orders() {
        assert_eq!(row(5.0, 5.0, &[Some(0.2), Some(0.1)]).worst_ps(), Some(0.2));
        assert_eq!(row(5.0, 5.0, &[Some(0.1), Some(0.2)]).worst_ps(), Some(0.2));
        assert_eq!(row(5.0, 5.0, &[Some(0.1), None]).worst_ps(), None);
    }

    #[test]
    fn settings_pair_each_print_step_with_larger_caps() {
        let list = settings(&[2.0, 10.0], &[10.0, 50.0]);
        let pairs: Vec<(f64, f64)> = list.iter().map(|s| (s.print_ps, s.largest_ps)).collect();
        assert_eq!(pairs, vec![(2.0, 2.0), (10.0, 10.0), (2.0, 10.0), (2.0, 50.0), (10.0, 50.0)]);
    }

    #[test]
    fn choice_takes_the_largest_print_step_then_the_largest_cap() {
        let rows = vec![
            row(2.0, 2.0, &[Some(0.05)]),
            row(10.0, 10.0, &[Some(0.2)]),
            row(20.0, 20.0, &[Some(0.3)]),
            row(10.0, 50.0, &[Some(0.24)]),
            row(10.0, 100.0, &[Some(0.26)]),
            row(2.0, 200.0, &[Some(0.01)]),
        ];
        let chosen = choose(&rows).unwrap();
        assert_eq!(chosen.setting, Setting { print_ps: 10.0, largest_ps: 50.0 });
        let reversed: Vec<Row> = rows.iter().rev().map(|r| row(r.setting.print_ps, r.setting.largest_ps, &r.shifts_ps)).collect();
        assert_eq!(choose(&reversed).unwrap().setting, Setting { print_ps: 10.0, largest_ps: 50.0 });
    }

    #[test]
    fn no_choice_when_nothing_meets() {
        assert!(choose(&[row(10.0, 10.0, &[Some(0.3)]), row(5.0, 5.0, &[None])]).is_none());
        assert!(choose(&[]).is_none());
    }

    fn reading(boundary_ps: f64, crossing_ps: Option<f64>) -> Reading {
        Reading { boundary_ps, crossing: crossing_ps.map(|c| c * 1e-12) }
    }

    #[test]
    fn scheme_criterion_just_inside_and_just_past() {
        let reference = vec![reading(237.0, Some(300.0)), reading(-252.0, None)];
        assert!(scheme_meets(&reference, &[reading(237.0, Some(300.249)), reading(-252.0, None)]));
        assert!(scheme_meets(&reference, &[reading(237.0, Some(299.751)), reading(-252.0, None)]));
        assert!(!scheme_meets(&reference, &[reading(237.0, Some(300.251)), reading(-252.0, None)]));
        assert!(!scheme_meets(&reference, &[reading(237.0, Some(299.749)), reading(-252.0, None)]));
    }

    #[test]
    fn scheme_boundary_past_the_resolution_or_crossing_lost_is_a_miss() {
        let reference = vec![reading(237.0, Some(300.0)), reading(-252.0, None)];
        assert!(scheme_meets(&reference, &[reading(238.0, Some(300.0)), reading(-253.0, None)]));
        assert!(!scheme_meets(&reference, &[reading(239.0, Some(300.0)), reading(-252.0, None)]));
        assert!(!scheme_meets(&reference, &[reading(237.0, Some(300.0)), reading(-250.0, None)]));
        assert!(!scheme_meets(&reference, &[reading(237.0, None), reading(-252.0, None)]));
        assert!(!scheme_meets(&reference, &[reading(237.0, Some(300.0))]));
    }

    #[test]
    fn scheme_shifts_in_both_orders() {
        let low = vec![reading(10.0, Some(100.0))];
        let high = vec![reading(12.0, Some(100.5))];
        let forward = shifts(&low, &high);
        let backward = shifts(&high, &low);
        assert_eq!(forward[0].0, 2.0);
        assert_eq!(backward[0].0, 2.0);
        assert!((forward[0].1.unwrap() - 0.5).abs() < 1e-9 && (backward[0].1.unwrap() - 0.5).abs() < 1e-9);
    }
}
