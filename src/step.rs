use std::fmt::Write as _;

use anyhow::{anyhow, bail, Result};

use crate::arcs::constraint::{self, History, Kind};
use crate::arcs::Bench;
use crate::deck::write_deck;
use crate::kit::STEP_CRITERION_PS;
use crate::pool::start_bench;
use crate::resolve::{constraint_slews_at, grids, resolve, Request};
use crate::search::Start;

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
        let separation_ps = constraint::search(&mut bench, Kind::Recovery, &pin, constrained, related, History::Rest, Start::wide(0.0))?.value_ps;
        let outcome = constraint::simulate(&mut bench, Kind::Recovery, &pin, constrained, related, separation_ps * 1e-12, History::Rest, None)?;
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
            let outcome = constraint::simulate(&mut bench, Kind::Recovery, &pin, constrained, related, point.separation_ps * 1e-12, History::Rest, None)?;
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
}
