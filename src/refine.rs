use std::collections::BTreeMap;

use anyhow::{anyhow, bail, Result};

use crate::arcs::constraint::Kind;
use crate::arcs::pulse_reduce;
use crate::characterise::{
    self, clear_states, constraint_slews_at, grids, kind_index, pulse_group, pulse_key, pulses, GridEntry, GridFile, Output, Pool, Request, Task,
};
use crate::table::Axis;

// LIMITS
// A midpoint that misses the interpolated value by more than 30% of the 5 ps constraint
// bound splits its interval; three rounds at most, then one more look that only judges.
pub const SPLIT_PS: f64 = 1.5;
pub const ROUNDS: usize = 3;

fn key(point: &[f64]) -> Vec<u64> {
    point.iter().map(|x| x.to_bits()).collect()
}

pub struct Refined {
    pub axes: Vec<Vec<f64>>,
    pub missed: Vec<(Vec<f64>, f64)>,
    pub evaluated: usize,
}

// Per-axis refinement of a table of one or two axes, in ns. `eval` simulates a batch of
// points and returns their values in ns. `floor` marks values that sit on the pulse floor,
// so the kink where the floor takes over can be added as a grid point of its own.
pub fn refine<E>(start: Vec<Vec<f64>>, mut eval: E, floor: Option<&dyn Fn(f64) -> f64>) -> Result<Refined>
where
    E: FnMut(&[Vec<f64>], &[Option<Vec<f64>>]) -> Result<Vec<f64>>,
{
    refine_many(start, |points, guesses| Ok(eval(points, guesses)?.into_iter().map(|v| vec![v]).collect()), &|_| SPLIT_PS, floor)
}

// The same for several tables on one grid, such as the delays and slews of one transient:
// each value has its own split threshold in ps.
pub fn refine_many<E>(
    start: Vec<Vec<f64>>,
    mut eval: E,
    threshold_ps: &dyn Fn(f64) -> f64,
    floor: Option<&dyn Fn(f64) -> f64>,
) -> Result<Refined>
where
    E: FnMut(&[Vec<f64>], &[Option<Vec<f64>>]) -> Result<Vec<Vec<f64>>>,
{
    if start.is_empty() || start.len() > 2 {
        bail!("refinement takes one or two axes");
    }
    let mut axes = start;
    let mut cache: BTreeMap<Vec<u64>, Vec<f64>> = BTreeMap::new();
    let mut fill = |axes: &Vec<Vec<f64>>, extra: Vec<Vec<f64>>, cache: &mut BTreeMap<Vec<u64>, Vec<f64>>| -> Result<()> {
        let mut wanted = extra;
        for p in grid_points(axes) {
            wanted.push(p);
        }
        let mut missing: Vec<Vec<f64>> = wanted.into_iter().filter(|p| !cache.contains_key(&key(p))).collect();
        missing.sort_by(|a, b| a.partial_cmp(b).unwrap_or(std::cmp::Ordering::Equal));
        missing.dedup();
        if missing.is_empty() {
            return Ok(());
        }
        // Each point starts from the nearest value known, so a search starts warm.
        let guesses: Vec<Option<Vec<f64>>> = missing
            .iter()
            .map(|p| {
                cache
                    .iter()
                    .map(|(k, v)| {
                        let d: f64 = k.iter().zip(p).map(|(a, b)| (f64::from_bits(*a) - b).powi(2)).sum();
                        (d, v)
                    })
                    .min_by(|a, b| a.0.partial_cmp(&b.0).unwrap_or(std::cmp::Ordering::Equal))
                    .map(|(_, v)| v.clone())
            })
            .collect();
        let values = eval(&missing, &guesses)?;
        if values.len() != missing.len() {
            bail!("refinement asked {} points and got {} values", missing.len(), values.len());
        }
        for (p, v) in missing.into_iter().zip(values) {
            if v.is_empty() || v.iter().any(|x| !x.is_finite()) {
                bail!("refinement point {:?} has no finite value", p);
            }
            cache.insert(key(&p), v);
        }
        Ok(())
    };
    fill(&axes, Vec::new(), &mut cache)?;

    // pulse floor kink
    if let (Some(floor), 1) = (floor, axes.len()) {
        let found = kinks(&axes[0], &cache, floor);
        axes[0].extend(found);
        axes[0].sort_by(|a, b| a.partial_cmp(b).unwrap_or(std::cmp::Ordering::Equal));
        fill(&axes, Vec::new(), &mut cache)?;
    }

    let mut open: Vec<Vec<(f64, f64)>> = axes.iter().map(|a| a.windows(2).map(|w| (w[0], w[1])).collect()).collect();
    let mut missed = Vec::new();
    for round in 0..=ROUNDS {
        if let (Some(floor), 1, true) = (floor, axes.len(), round < ROUNDS) {
            let found: Vec<f64> = kinks(&axes[0], &cache, floor)
                .into_iter()
                .filter(|s| open[0].iter().any(|(a, b)| s > a && s < b))
                .collect();
            if !found.is_empty() {
                for s in &found {
                    if let Some(at) = open[0].iter().position(|(a, b)| s > a && s < b) {
                        let (a, b) = open[0].remove(at);
                        open[0].push((a, *s));
                        open[0].push((*s, b));
                    }
                }
                axes[0].extend(found);
                axes[0].sort_by(|a, b| a.partial_cmp(b).unwrap_or(std::cmp::Ordering::Equal));
                fill(&axes, Vec::new(), &mut cache)?;
            }
        }
        let mut checks = Vec::new();
        for (k, intervals) in open.iter().enumerate() {
            for (a, b) in intervals {
                let mid = (a + b) / 2.0;
                let others: Vec<f64> = if axes.len() == 2 { axes[1 - k].clone() } else { vec![0.0] };
                for other in others {
                    let point = |x: f64| if axes.len() == 1 { vec![x] } else if k == 0 { vec![x, other] } else { vec![other, x] };
                    checks.push((k, (*a, *b), point(mid), point(*a), point(*b)));
                }
            }
        }
        if checks.is_empty() {
            break;
        }
        fill(&axes, checks.iter().map(|c| c.2.clone()).collect(), &mut cache)?;

        let mut splits: Vec<Vec<f64>> = vec![Vec::new(); axes.len()];
        let mut next: Vec<Vec<(f64, f64)>> = vec![Vec::new(); axes.len()];
        for (k, (a, b), mid, left, right) in &checks {
            let (l, r, m) = (&cache[&key(left)], &cache[&key(right)], &cache[&key(mid)]);
            let mut error_ps: f64 = 0.0;
            let mut over = false;
            for c in 0..m.len() {
                let e = (m[c] - (l[c] + r[c]) / 2.0).abs() * 1000.0;
                over |= e > threshold_ps(m[c]);
                error_ps = error_ps.max(e);
            }
            if over {
                if round == ROUNDS {
                    missed.push((mid.clone(), error_ps));
                } else if !splits[*k].contains(&((a + b) / 2.0)) {
                    splits[*k].push((a + b) / 2.0);
                    next[*k].push((*a, (a + b) / 2.0));
                    next[*k].push(((a + b) / 2.0, *b));
                }
            }
        }
        if round == ROUNDS {
            break;
        }
        for (k, points) in splits.into_iter().enumerate() {
            axes[k].extend(points);
            axes[k].sort_by(|a, b| a.partial_cmp(b).unwrap_or(std::cmp::Ordering::Equal));
        }
        fill(&axes, Vec::new(), &mut cache)?;
        open = next;
    }
    Ok(Refined { axes, missed, evaluated: cache.len() })
}

// Where the floor takes over between two grid points, the kink is where the cell's own width,
// carried on with the slope of the interval to the left, meets the floor.
fn kinks(axis: &[f64], cache: &BTreeMap<Vec<u64>, Vec<f64>>, floor: &dyn Fn(f64) -> f64) -> Vec<f64> {
    let value = |s: f64| cache.get(&key(&[s])).map(|v| v[0]);
    let mut found = Vec::new();
    for (i, pair) in axis.windows(2).enumerate() {
        let (Some(left), Some(right)) = (value(pair[0]), value(pair[1])) else { continue };
        let on_floor = |v: f64, s: f64| (v - floor(s)).abs() < 1e-4;
        if on_floor(left, pair[0]) || !on_floor(right, pair[1]) {
            continue;
        }
        let slope = match i.checked_sub(1).map(|j| axis[j]) {
            Some(before) => match value(before) {
                Some(v) if !on_floor(v, before) => (left - v) / (pair[0] - before),
                _ => 0.0,
            },
            None => 0.0,
        };
        let gap = |s: f64| left + slope * (s - pair[0]) - floor(s);
        if gap(pair[1]) >= 0.0 {
            continue;
        }
        let (mut low, mut high) = (pair[0], pair[1]);
        for _ in 0..40 {
            let middle = (low + high) / 2.0;
            if gap(middle) > 0.0 {
                low = middle;
            } else {
                high = middle;
            }
        }
        let margin = 0.02 * (pair[1] - pair[0]);
        if high > pair[0] + margin && high < pair[1] - margin {
            found.push(high);
        }
    }
    found
}

#[allow(clippy::too_many_arguments)]
fn write_grid_file(
    target: &std::path::Path,
    run: &str,
    only: &str,
    earlier: &str,
    kept: &GridFile,
    entries: &[GridEntry],
    misses: &[String],
    wanted: &dyn Fn(&str) -> bool,
) -> Result<()> {
    let mut all = entries.to_vec();
    for entry in &kept.grid {
        if !all.iter().any(|e| e.pin == entry.pin && e.related_pin == entry.related_pin && e.timing_type == entry.timing_type && e.table == entry.table) {
            all.push(entry.clone());
        }
    }
    let group_of = |line: &str| -> &'static str {
        if line.contains("recovery_rising") {
            "recovery"
        } else if line.contains("removal_rising") {
            "removal"
        } else if line.contains(" pulse") {
            "pulse"
        } else {
            "delay"
        }
    };
    let mut text = String::new();
    for line in earlier.lines().filter(|l| l.starts_with("# Generated by") || l.starts_with("# and by")) {
        text.push_str(line);
        text.push('\n');
    }
    if text.is_empty() {
        text.push_str(&format!("# Generated by `{run}`.\n"));
    } else {
        text.push_str(&format!("# and by `{run}` for {only}.\n"));
    }
    text.push_str("# Refined index vectors in ns; tables not listed keep the kit's base grid.\n");
    for line in earlier.lines().filter_map(|l| l.strip_prefix("# miss: ")) {
        if !wanted(group_of(line)) {
            text.push_str(&format!("# miss: {line}\n"));
        }
    }
    for miss in misses {
        text.push_str(&format!("# miss: {miss}\n"));
    }
    text.push('\n');
    text.push_str(&toml::to_string(&GridFile { grid: all })?);
    if let Some(dir) = target.parent() {
        std::fs::create_dir_all(dir)?;
    }
    std::fs::write(target, text)?;
    Ok(())
}

fn grid_points(axes: &[Vec<f64>]) -> Vec<Vec<f64>> {
    if axes.len() == 1 {
        return axes[0].iter().map(|x| vec![*x]).collect();
    }
    let mut list = Vec::new();
    for x in &axes[0] {
        for y in &axes[1] {
            list.push(vec![*x, *y]);
        }
    }
    list
}

// COMMAND

// Table groups that `--only` can name; the others keep their entries from the grid file.
pub const GROUPS: [&str; 4] = ["recovery", "removal", "delay", "pulse"];

pub fn run(request: &Request, target: &std::path::Path, only: &[String]) -> Result<Vec<String>> {
    for group in only {
        if !GROUPS.contains(&group.as_str()) {
            bail!("--only takes {}, not {group}", GROUPS.join(", "));
        }
    }
    let wanted = |group: &str| only.is_empty() || only.iter().any(|g| g == group);
    let kept = if only.is_empty() { GridFile::default() } else { characterise::load_grids(target)? };
    let mut job = characterise::resolve(request)?;
    job.grid_file = target.to_path_buf();
    job.refined = GridFile::default();
    let base = grids(&job)?;
    let deck = characterise::write_deck(&job, &request.netlist)?;
    let default_load = job
        .axes(&job.cell.primary_output().pin, &job.cell.clock, "rising_edge", "cell_rise")?
        .iter()
        .find(|a| a.variable == "total_output_net_capacitance")
        .map(|a| a.index[0] * 1e-12)
        .ok_or_else(|| anyhow!("no load axis"))?;
    let cell = job.cell.clone();
    let mut entries = Vec::new();
    let mut misses = Vec::new();
    let pool = Pool::new(&job, &deck, default_load, request.jobs);
    let only_text = only.join(", ");
    let earlier = if only.is_empty() { String::new() } else { std::fs::read_to_string(target).unwrap_or_default() };
    // The file is written again after every table, so a run that stops keeps what it found.
    let save = |entries: &Vec<GridEntry>, misses: &Vec<String>| -> Result<()> {
        write_grid_file(target, &request.run, &only_text, &earlier, &kept, entries, misses, &wanted)
    };

    for (k, pin) in cell.asynchronous.iter().enumerate() {
        for kind in [Kind::Recovery, Kind::Removal] {
            let group = if kind == Kind::Recovery { "recovery" } else { "removal" };
            if !wanted(group) {
                continue;
            }
            let axes: Vec<Axis> = base.constraint_axes[k][kind_index(kind)].clone();
            let variables: Vec<String> = axes.iter().map(|a| a.variable.clone()).collect();
            let eval = |points: &[Vec<f64>], guesses: &[Option<Vec<f64>>]| -> Result<Vec<f64>> {
                let tasks = points
                    .iter()
                    .zip(guesses)
                    .enumerate()
                    .map(|(row, (p, g))| Task::Constraint {
                        kind,
                        pin: k,
                        row,
                        slews: vec![constraint_slews_at(&variables, p)],
                        start_ps: g.as_ref().map(|v| v[0] * 1000.0).unwrap_or(0.0),
                    })
                    .collect();
                let mut results = pool.run(tasks)?;
                results.sort_by_key(|(t, _)| match t {
                    Task::Constraint { row, .. } => *row,
                    _ => usize::MAX,
                });
                results
                    .into_iter()
                    .map(|(_, out)| match out {
                        Output::Constraint(v) => Ok(v[0] / 1000.0),
                        _ => bail!("constraint refinement got another result"),
                    })
                    .collect()
            };
            let refined = refine(axes.iter().map(|a| a.index.clone()).collect(), eval, None)?;
            eprintln!("{} {}: {:?} after {} points", pin.pin, kind.timing_type(), refined.axes, refined.evaluated);
            for (point, error) in &refined.missed {
                misses.push(format!("{} {} at {:?} still misses by {:.2} ps", pin.pin, kind.timing_type(), point, error));
            }
            entries.push(GridEntry {
                pin: pin.pin.clone(),
                related_pin: cell.clock.clone(),
                timing_type: kind.timing_type().into(),
                table: "rise_constraint".into(),
                index_1: refined.axes[0].clone(),
                index_2: refined.axes[1].clone(),
            });
            save(&entries, &misses)?;
        }
    }

    // delays and slews share a transient, so the arc refines as one grid
    let q = cell.primary_output().pin.clone();
    let mut arcs: Vec<(String, &'static str, &'static str, Option<usize>)> = vec![(cell.clock.clone(), "rising_edge", "cell_rise", None)];
    for (k, pin) in cell.asynchronous.iter().enumerate() {
        let (timing_type, table) = if pin.action == "clear" { ("clear", "cell_fall") } else { ("preset", "cell_rise") };
        arcs.push((pin.pin.clone(), timing_type, table, Some(k)));
    }
    for (related, timing_type, table, asynchronous) in arcs {
        if !wanted("delay") {
            break;
        }
        let axes = job.kit_cell.grid(&q, &related, timing_type, table)?.axes.clone();
        if axes[0].variable != "input_net_transition" || axes[1].variable != "total_output_net_capacitance" {
            bail!("{q} {timing_type} grid is not slew by load");
        }
        let eval = |points: &[Vec<f64>], _: &[Option<Vec<f64>>]| -> Result<Vec<Vec<f64>>> {
            let mut tasks = Vec::new();
            for (row, p) in points.iter().enumerate() {
                let (slew, loads) = (p[0] * 1e-9, vec![p[1] * 1e-12]);
                match asynchronous {
                    None => tasks.push(Task::ClockDelay { row, slew, loads }),
                    Some(k) => {
                        for state in clear_states() {
                            tasks.push(Task::AsyncDelay { pin: k, state, row, slew, loads: loads.clone() });
                        }
                    }
                }
            }
            let results = pool.run(tasks)?;
            let mut values: Vec<Vec<Vec<f64>>> = vec![Vec::new(); points.len()];
            for (task, out) in results {
                let row = match task {
                    Task::ClockDelay { row, .. } | Task::AsyncDelay { row, .. } => row,
                    _ => bail!("delay refinement got another task"),
                };
                let Output::Delay(mut list) = out else { bail!("delay refinement got another result") };
                let transitions = list.remove(0);
                let mut flat = Vec::new();
                for (_, t) in transitions.iter() {
                    flat.push(t.delay * 1e9);
                    flat.push(t.slew * 1e9);
                }
                values[row].push(flat);
            }
            // the slowest side state, component by component
            values
                .into_iter()
                .map(|states| {
                    let n = states.first().map(|s| s.len()).unwrap_or(0);
                    (0..n).map(|c| pulse_reduce::slowest(&states.iter().map(|s| s[c]).collect::<Vec<_>>())).collect()
                })
                .collect()
        };
        let threshold = |v: f64| 0.3 * (v.abs() * 1000.0 * 0.05).max(2.0);
        let refined = refine_many(axes.iter().map(|a| a.index.clone()).collect(), eval, &threshold, None)?;
        eprintln!("{q} {related} {timing_type}: {:?} after {} points", refined.axes, refined.evaluated);
        for (point, error) in &refined.missed {
            misses.push(format!("{q} {related} {timing_type} at {:?} still misses by {:.2} ps", point, error));
        }
        entries.push(GridEntry {
            pin: q.clone(),
            related_pin: related.clone(),
            timing_type: timing_type.into(),
            table: table.into(),
            index_1: refined.axes[0].clone(),
            index_2: refined.axes[1].clone(),
        });
        save(&entries, &misses)?;
    }

    for p in pulses(&cell) {
        if !wanted("pulse") {
            break;
        }
        let (pin, table) = pulse_group(&cell, &p);
        let axis = base.pulse_axes.get(&pulse_key(&p)).ok_or_else(|| anyhow!("no pulse grid"))?.clone();
        let states = p.side_states();
        let eval = |points: &[Vec<f64>], _: &[Option<Vec<f64>>]| -> Result<Vec<f64>> {
            let slews: Vec<f64> = points.iter().map(|x| x[0] * 1e-9).collect();
            let tasks = states.iter().map(|state| Task::Pulse { pulse: p.clone(), state: *state, slews: slews.clone(), start_ps: 0.0 }).collect();
            let results = pool.run(tasks)?;
            let mut widths: Vec<Vec<f64>> = vec![Vec::new(); points.len()];
            for (_, out) in results {
                match out {
                    Output::Pulse(values) => {
                        for (i, (w, _)) in values.into_iter().enumerate() {
                            widths[i].push(w);
                        }
                    }
                    _ => bail!("pulse refinement got another result"),
                }
            }
            widths.iter().map(|w| Ok(pulse_reduce::required(w)? / 1000.0)).collect()
        };
        let floor = |slew_ns: f64| slew_ns / 0.6;
        let refined = refine(vec![axis.index.clone()], eval, Some(&floor))?;
        eprintln!("{pin} {:?} pulse: {:?} after {} points", p, refined.axes, refined.evaluated);
        for (point, error) in &refined.missed {
            misses.push(format!("{pin} {:?} pulse at {:?} still misses by {:.2} ps", p, point, error));
        }
        entries.push(GridEntry {
            pin: pin.clone(),
            related_pin: pin.clone(),
            timing_type: "min_pulse_width".into(),
            table: table.into(),
            index_1: refined.axes[0].clone(),
            index_2: Vec::new(),
        });
        save(&entries, &misses)?;
    }

    save(&entries, &misses)?;
    Ok(misses)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn batch(f: impl Fn(&[f64]) -> f64) -> impl FnMut(&[Vec<f64>], &[Option<Vec<f64>>]) -> Result<Vec<f64>> {
        move |points: &[Vec<f64>], _: &[Option<Vec<f64>>]| Ok(points.iter().map(|p| f(p)).collect())
    }

    #[test]
    fn linear_table_gains_no_point() {
        let refined = refine(vec![vec![0.0, 0.5, 1.5], vec![0.0, 1.0]], batch(|p| 0.2 * p[0] - 0.1 * p[1] + 0.3), None).unwrap();
        assert_eq!(refined.axes, vec![vec![0.0, 0.5, 1.5], vec![0.0, 1.0]]);
        assert!(refined.missed.is_empty());
    }

    #[test]
    fn curved_axis_splits_only_that_axis() {
        let refined = refine(vec![vec![0.0, 1.0], vec![0.0, 1.0]], batch(|p| 0.02 * p[0] * p[0] + 0.001 * p[1]), None).unwrap();
        assert!(refined.axes[0].len() > 2);
        assert_eq!(refined.axes[1], vec![0.0, 1.0]);
    }

    #[test]
    fn split_threshold_just_past_the_limit() {
        // x^2 on [0, 1] misses its midpoint by c/4: 1.49 ps stays, 1.51 ps splits.
        let stays = refine(vec![vec![0.0, 1.0]], batch(|p| 4.0 * 1.49e-3 * p[0] * p[0]), None).unwrap();
        assert_eq!(stays.axes[0].len(), 2);
        let splits = refine(vec![vec![0.0, 1.0]], batch(|p| 4.0 * 1.51e-3 * p[0] * p[0]), None).unwrap();
        assert!(splits.axes[0].len() > 2);
    }

    #[test]
    fn table_that_still_misses_after_three_rounds_is_a_miss() {
        let refined = refine(vec![vec![0.0, 1.0]], batch(|p| (p[0] - 0.37).abs()), None).unwrap();
        assert!(!refined.missed.is_empty());
        assert!(refined.axes[0].len() <= 2 + 1 + 2 + 4);
    }

    #[test]
    fn pulse_floor_kink_becomes_a_grid_point() {
        let floor = |s: f64| s / 0.6;
        let width = |p: &[f64]| (0.28f64).max(floor(p[0]));
        let refined = refine(vec![vec![0.01, 0.5, 1.5]], batch(width), Some(&floor)).unwrap();
        assert!(refined.axes[0].iter().any(|s| (s - 0.168).abs() < 0.01));
        assert!(refined.missed.is_empty());
    }

    #[test]
    fn sloped_pulse_kink_is_placed_on_the_crossing() {
        // The cell's own width falls with slew; the floor meets it at s = 0.1995 ns.
        let floor = |s: f64| s / 0.6;
        let width = |p: &[f64]| (0.36 - 0.14 * p[0]).max(floor(p[0]));
        let refined = refine(vec![vec![0.01, 0.05, 0.5, 1.5]], batch(width), Some(&floor)).unwrap();
        let kink = 0.36 / (1.0 / 0.6 + 0.14);
        assert!(refined.axes[0].iter().any(|s| (s - kink).abs() < 1e-4), "{:?}", refined.axes[0]);
        assert!(refined.missed.is_empty());
    }

    #[test]
    fn failing_evaluation_is_an_error() {
        let eval = |_: &[Vec<f64>], _: &[Option<Vec<f64>>]| -> Result<Vec<f64>> { bail!("ngspice failed") };
        assert!(refine(vec![vec![0.0, 1.0]], eval, None).is_err());
        let short = |_: &[Vec<f64>], _: &[Option<Vec<f64>>]| -> Result<Vec<f64>> { Ok(vec![]) };
        assert!(refine(vec![vec![0.0, 1.0]], short, None).is_err());
    }
}
