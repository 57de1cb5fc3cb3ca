use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use crate::arcs::constraint::{conditions, Condition, Kind};
use crate::arcs::delay::{asynchronous_states, slowest, Transitions};
use crate::arcs::pulse::{pulses, Pulse};
use crate::arcs::pulse_reduce;
use crate::arcs::SideState;
use crate::cell::CellDesc;
use crate::deck::write_deck;
use crate::pool::{only, shown, Output, Pool, Task};
use crate::replay::{limit_ps, CONSTRAINT_LIMIT_PS};
use crate::search::Start;
use crate::resolve::{constraint_slews_at, grids, kind_index, load_grids, resolve, sharpest_related, GridEntry, GridFile, Grids, Job, ProgressEntry, Request};
use crate::table::{six_decimals, Axis};

// LIMITS
// A point that misses the interpolated value by more than 30% of its gate splits its interval,
// for six rounds at most. The judging round after them holds every final midpoint and cell
// centre to the gate itself.
pub const SPLIT_SHARE: f64 = 0.3;
pub const ROUNDS: usize = 6;

// Grid values are rounded to the six decimals that Liberty prints, so the point simulated is
// the point the table holds.
pub fn rounded(x: f64) -> f64 {
    six_decimals(x).parse().unwrap_or(x)
}

pub fn constraint_gate(_: f64) -> f64 {
    CONSTRAINT_LIMIT_PS
}

pub fn delay_gate(value_ns: f64) -> f64 {
    limit_ps("delay", value_ns)
}

fn key(point: &[f64]) -> Vec<u64> {
    point.iter().map(|x| x.to_bits()).collect()
}

// One judged point of the last round: a midpoint of a final interval, or a cell centre.
#[derive(Clone, Debug, PartialEq)]
pub struct Judged {
    pub point: Vec<f64>,
    pub centre: bool,
    pub error_ps: f64,
    pub gate_ps: f64,
}

impl Judged {
    pub fn describe(&self, arc: &str) -> String {
        let at: Vec<String> = self.point.iter().map(|x| six_decimals(*x)).collect();
        let what = if self.centre { "cell centre" } else { "midpoint" };
        format!("{arc} {what} at [{}] off by {:.2} ps against a {:.2} ps gate", at.join(", "), self.error_ps, self.gate_ps)
    }
}

pub struct Refined {
    pub axes: Vec<Vec<f64>>,
    pub missed: Vec<Judged>,
    pub unmet: Vec<Judged>,
    pub rounds: usize,
    pub evaluated: usize,
}

// The gate in ps of a value in ns, over the leading `judged` components of a point's values.
// A constraint point carries each clock history's own value after the binding one, so that
// each history's search starts from its own table; only the binding value is judged.
#[derive(Clone, Copy)]
pub struct Gate<'a> {
    pub ps: &'a dyn Fn(f64) -> f64,
    pub judged: usize,
}

impl<'a> Gate<'a> {
    pub fn all(ps: &'a dyn Fn(f64) -> f64) -> Gate<'a> {
        Gate { ps, judged: usize::MAX }
    }
}

// A point against the table's interpolation, as the largest share of its gate over the
// judged components, with that component's error and gate in ps.
fn judge(value: &[f64], interpolated: &[f64], gate: Gate) -> (f64, f64, f64) {
    let gate_ps = gate.ps;
    let mut worst = (0.0, 0.0, gate_ps(value.first().copied().unwrap_or(0.0)));
    for (v, i) in value.iter().zip(interpolated).take(gate.judged) {
        let error = ((v - i).abs() * 1000.0 * 1e6).round() / 1e6;
        let gate = gate_ps(*v);
        let share = error / gate;
        if !(share <= worst.0) {
            worst = (share, error, gate);
        }
    }
    worst
}

// Every interval's midpoint with the other axis at each of its grid values.
struct Check {
    axis: usize,
    interval: (f64, f64),
    point: Vec<f64>,
    corners: Vec<(Vec<f64>, f64)>,
    centre: bool,
}

// Bilinear in the index values of a finished table, with every component of the values; none
// where a corner was never simulated.
fn interpolate(axes: &[Vec<f64>], cache: &BTreeMap<Vec<u64>, Vec<f64>>, point: &[f64]) -> Option<Vec<f64>> {
    let mut corners: Vec<(Vec<f64>, f64)> = vec![(Vec::new(), 1.0)];
    for (index, x) in axes.iter().zip(point) {
        if index.len() < 2 {
            return None;
        }
        let i = index.windows(2).position(|pair| *x <= pair[1]).unwrap_or(index.len() - 2);
        let (a, b) = (index[i], index[i + 1]);
        let t = (x - a) / (b - a);
        corners = corners
            .into_iter()
            .flat_map(|(corner, weight)| [([corner.as_slice(), &[a]].concat(), weight * (1.0 - t)), ([corner.as_slice(), &[b]].concat(), weight * t)])
            .collect();
    }
    let mut sum: Option<Vec<f64>> = None;
    for (corner, weight) in corners {
        let values = cache.get(&key(&corner))?;
        let total = sum.get_or_insert_with(|| vec![0.0; values.len()]);
        if total.len() != values.len() {
            return None;
        }
        for (s, v) in total.iter_mut().zip(values) {
            *s += weight * v;
        }
    }
    sum
}

fn midpoints(axes: &[Vec<f64>]) -> Vec<Check> {
    let mut list = Vec::new();
    for (k, index) in axes.iter().enumerate() {
        for pair in index.windows(2) {
            let (a, b) = (pair[0], pair[1]);
            let mid = rounded((a + b) / 2.0);
            let t = (mid - a) / (b - a);
            let others: Vec<f64> = if axes.len() == 2 { axes[1 - k].clone() } else { vec![0.0] };
            for other in others {
                let point = |x: f64| if axes.len() == 1 { vec![x] } else if k == 0 { vec![x, other] } else { vec![other, x] };
                list.push(Check { axis: k, interval: (a, b), point: point(mid), corners: vec![(point(a), 1.0 - t), (point(b), t)], centre: false });
            }
        }
    }
    list
}

fn centres(axes: &[Vec<f64>]) -> Vec<Check> {
    let mut list = Vec::new();
    if axes.len() != 2 {
        return list;
    }
    for x in axes[0].windows(2) {
        for y in axes[1].windows(2) {
            let (cx, cy) = (rounded((x[0] + x[1]) / 2.0), rounded((y[0] + y[1]) / 2.0));
            let (tx, ty) = ((cx - x[0]) / (x[1] - x[0]), (cy - y[0]) / (y[1] - y[0]));
            let corners = vec![
                (vec![x[0], y[0]], (1.0 - tx) * (1.0 - ty)),
                (vec![x[1], y[0]], tx * (1.0 - ty)),
                (vec![x[0], y[1]], (1.0 - tx) * ty),
                (vec![x[1], y[1]], tx * ty),
            ];
            list.push(Check { axis: 0, interval: (x[0], x[1]), point: vec![cx, cy], corners, centre: true });
        }
    }
    list
}

// Per-axis refinement of a table of one or two axes, in ns. `eval` simulates a batch of
// points and returns their values in ns. `floor` marks values that sit on the pulse floor,
// so the kink where the floor takes over can be added as a grid point of its own.
#[cfg(test)]
pub fn refine<E>(start: Vec<Vec<f64>>, mut eval: E, floor: Option<&dyn Fn(f64) -> f64>) -> Result<Refined>
where
    E: FnMut(&[Vec<f64>], &[Option<Vec<f64>>]) -> Result<Vec<f64>>,
{
    refine_many(start, |points, guesses| Ok(eval(points, guesses)?.into_iter().map(|v| vec![v]).collect()), &constraint_gate, floor)
}

// The same for several tables on one grid, such as the delays and slews of one transient:
// each value has its own gate in ps.
#[cfg(test)]
pub fn refine_many<E>(start: Vec<Vec<f64>>, eval: E, gate_ps: &dyn Fn(f64) -> f64, floor: Option<&dyn Fn(f64) -> f64>) -> Result<Refined>
where
    E: FnMut(&[Vec<f64>], &[Option<Vec<f64>>]) -> Result<Vec<Vec<f64>>>,
{
    let rounds = Rounds { from: None, budget: None, finished: &mut |_| Ok(()) };
    refine_rounds(start, eval, Gate::all(gate_ps), floor, rounds)?.ok_or_else(|| anyhow!("refinement stopped without a round budget"))
}

// RESUMING
// The state after a finished round: the index vectors then, and every point simulated so far
// with its values in ns. Round 0 is the base grid; round k is the k-th splitting round.
#[derive(Clone, Debug, PartialEq)]
pub struct Finished {
    pub round: usize,
    pub axes: Vec<Vec<f64>>,
    pub evaluated: Vec<(Vec<f64>, Vec<f64>)>,
}

// Where a refinement starts, how many rounds it may finish before it stops, and what it does
// with each finished round.
pub struct Rounds<'a> {
    pub from: Option<Finished>,
    pub budget: Option<usize>,
    pub finished: &'a mut dyn FnMut(&Finished) -> Result<()>,
}

impl Finished {
    fn snapshot(round: usize, axes: &[Vec<f64>], cache: &BTreeMap<Vec<u64>, Vec<f64>>) -> Finished {
        let evaluated = cache.iter().map(|(k, v)| (k.iter().map(|x| f64::from_bits(*x)).collect(), v.clone())).collect();
        Finished { round, axes: axes.to_vec(), evaluated }
    }

    // A record that another table, another base grid or a damaged file left is refused, since
    // going on from it would give a grid that no run in one go gives.
    pub fn check(&self, start: &[Vec<f64>]) -> Result<()> {
        let refuse = |why: String| Err(anyhow!("progress record does not match the table: {why}"));
        if self.axes.len() != start.len() {
            return refuse(format!("{} axes against the table's {}", self.axes.len(), start.len()));
        }
        if self.round > ROUNDS {
            return refuse(format!("round {} past the {ROUNDS} rounds", self.round));
        }
        for (k, (axis, base)) in self.axes.iter().zip(start).enumerate() {
            let ordered = axis.windows(2).all(|p| p[0] < p[1]) && axis.iter().all(|x| x.is_finite());
            if !ordered || axis.first() != base.first() || axis.last() != base.last() || base.iter().any(|x| !axis.contains(x)) {
                return refuse(format!("index_{} {:?} is not a refinement of {:?}", k + 1, axis, base));
            }
        }
        let mut cache = BTreeMap::new();
        let width = self.evaluated.first().map(|(_, v)| v.len()).unwrap_or(0);
        for (point, value) in &self.evaluated {
            if point.len() != start.len() || value.is_empty() || value.len() != width || value.iter().chain(point).any(|x| !x.is_finite()) {
                return refuse(format!("point {:?} with values {:?}", point, value));
            }
            if cache.insert(key(point), ()).is_some() {
                return refuse(format!("point {:?} twice", point));
            }
        }
        if let Some(p) = grid_points(&self.axes).into_iter().find(|p| !cache.contains_key(&key(p))) {
            return refuse(format!("grid point {:?} has no value", p));
        }
        Ok(())
    }
}

// Stops after `budget` finished rounds with `None`, once `finished` has seen the last of them.
pub fn refine_rounds<E>(start: Vec<Vec<f64>>, mut eval: E, gate: Gate, floor: Option<&dyn Fn(f64) -> f64>, rounds: Rounds) -> Result<Option<Refined>>
where
    E: FnMut(&[Vec<f64>], &[Option<Vec<f64>>]) -> Result<Vec<Vec<f64>>>,
{
    if start.is_empty() || start.len() > 2 {
        bail!("refinement takes one or two axes");
    }
    let Rounds { from, budget, finished } = rounds;
    if let Some(from) = &from {
        from.check(&start)?;
    }
    if budget == Some(0) {
        return Ok(None);
    }
    let mut left = budget;
    let mut spend = |state: Finished| -> Result<bool> {
        finished(&state)?;
        Ok(match left.as_mut() {
            Some(n) => {
                *n -= 1;
                *n == 0
            }
            None => false,
        })
    };
    // Each point starts from the value that the table finished before it interpolates there.
    // The base grid has no such table and starts cold.
    let mut fill = |known: Option<&Vec<Vec<f64>>>, axes: &Vec<Vec<f64>>, extra: Vec<Vec<f64>>, cache: &mut BTreeMap<Vec<u64>, Vec<f64>>| -> Result<()> {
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
        let guesses: Vec<Option<Vec<f64>>> = missing.iter().map(|p| known.and_then(|table| interpolate(table, cache, p))).collect();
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
    let interpolated = |check: &Check, cache: &BTreeMap<Vec<u64>, Vec<f64>>| -> Vec<f64> {
        let mut sum = vec![0.0; cache[&key(&check.corners[0].0)].len()];
        for (corner, weight) in &check.corners {
            for (s, v) in sum.iter_mut().zip(&cache[&key(corner)]) {
                *s += weight * v;
            }
        }
        sum
    };

    // BASE GRID
    let (mut axes, mut cache, mut rounds) = match from {
        Some(from) => (from.axes, from.evaluated.iter().map(|(p, v)| (key(p), v.clone())).collect(), from.round),
        None => {
            let mut cache = BTreeMap::new();
            fill(None, &start, Vec::new(), &mut cache)?;
            if spend(Finished::snapshot(0, &start, &cache))? {
                return Ok(None);
            }
            (start, cache, 0)
        }
    };

    // SPLITTING ROUNDS
    while rounds < ROUNDS {
        if let (Some(floor), 1) = (floor, axes.len()) {
            let found = kinks(&axes[0], &cache, floor);
            if !found.is_empty() {
                let known = axes.clone();
                axes[0].extend(found);
                axes[0].sort_by(|a, b| a.partial_cmp(b).unwrap_or(std::cmp::Ordering::Equal));
                fill(Some(&known), &axes, Vec::new(), &mut cache)?;
            }
        }
        let checks = midpoints(&axes);
        fill(Some(&axes), &axes, checks.iter().map(|c| c.point.clone()).collect(), &mut cache)?;
        let mut splits: Vec<Vec<f64>> = vec![Vec::new(); axes.len()];
        for check in &checks {
            let (share, _, _) = judge(&cache[&key(&check.point)], &interpolated(check, &cache), gate);
            let mid = rounded((check.interval.0 + check.interval.1) / 2.0);
            if share > SPLIT_SHARE && !splits[check.axis].contains(&mid) {
                splits[check.axis].push(mid);
            }
        }
        if splits.iter().all(|s| s.is_empty()) {
            break;
        }
        rounds += 1;
        let known = axes.clone();
        for (k, points) in splits.into_iter().enumerate() {
            axes[k].extend(points);
            axes[k].sort_by(|a, b| a.partial_cmp(b).unwrap_or(std::cmp::Ordering::Equal));
            axes[k].dedup();
        }
        fill(Some(&known), &axes, Vec::new(), &mut cache)?;
        if spend(Finished::snapshot(rounds, &axes, &cache))? {
            return Ok(None);
        }
    }

    // JUDGING ROUND
    // A midpoint already simulated in a splitting round is not simulated again: its interval
    // and its interpolation are the same, so the search would be too.
    let mut checks = midpoints(&axes);
    checks.extend(centres(&axes));
    fill(Some(&axes), &axes, checks.iter().map(|c| c.point.clone()).collect(), &mut cache)?;
    let (mut missed, mut unmet) = (Vec::new(), Vec::new());
    for check in &checks {
        let (share, error_ps, gate_ps) = judge(&cache[&key(&check.point)], &interpolated(check, &cache), gate);
        let judged = Judged { point: check.point.clone(), centre: check.centre, error_ps, gate_ps };
        if !(share <= 1.0) {
            missed.push(judged);
        } else if share > SPLIT_SHARE {
            unmet.push(judged);
        }
    }
    Ok(Some(Refined { axes, missed, unmet, rounds, evaluated: cache.len() }))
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
            found.push(rounded(high));
        }
    }
    found
}

// What the judging round found: misses past the gate, and points over the split but within it.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Findings {
    pub misses: Vec<String>,
    pub unmet: Vec<String>,
}

impl Findings {
    fn add(&mut self, arc: &str, refined: &Refined) {
        self.misses.extend(refined.missed.iter().map(|j| j.describe(arc)));
        self.unmet.extend(refined.unmet.iter().map(|j| j.describe(arc)));
    }

    // The findings a grid file records, from its comment lines.
    pub fn read(text: &str) -> Findings {
        let lines = |prefix: &str| text.lines().filter_map(|l| l.strip_prefix(prefix)).map(String::from).collect();
        Findings { misses: lines(MISS), unmet: lines(UNMET) }
    }
}

// The finding with the largest error, read from its words.
pub fn worst(lines: &[String]) -> Option<(String, f64)> {
    let error = |line: &str| -> f64 {
        line.split(" off by ").nth(1).and_then(|rest| rest.split_whitespace().next()).and_then(|x| x.parse().ok()).unwrap_or(f64::INFINITY)
    };
    let mut found: Option<(String, f64)> = None;
    for line in lines {
        let e = error(line);
        if found.as_ref().is_none_or(|(_, w)| !(e <= *w)) {
            found = Some((line.clone(), e));
        }
    }
    found
}

const MISS: &str = "# miss: ";
const UNMET: &str = "# unmet: ";

// GRID FILE

fn write_grid_file(target: &Path, header: &[String], file: &GridFile, findings: &Findings) -> Result<()> {
    let mut text = String::new();
    for line in header {
        text.push_str(line);
        text.push('\n');
    }
    text.push_str("# Refined index vectors in ns; tables not listed keep the kit's base grid.\n");
    text.push_str("# A miss is past the accuracy gate and takes the cell out; an unmet point is over the split.\n");
    if !file.progress.is_empty() {
        text.push_str("# A [[progress]] entry is a table not yet refined; the same command goes on from its last round.\n");
    }
    for (prefix, lines) in [(MISS, &findings.misses), (UNMET, &findings.unmet)] {
        for line in lines {
            text.push_str(&format!("{prefix}{line}\n"));
        }
    }
    text.push('\n');
    let mut grid = file.grid.clone();
    for entry in &mut grid {
        for value in entry.index_1.iter_mut().chain(entry.index_2.iter_mut()) {
            *value = rounded(*value);
        }
    }
    text.push_str(&toml::to_string(&GridFile { grid, progress: Vec::new() })?);
    for entry in &file.progress {
        text.push('\n');
        text.push_str(&progress_text(entry)?);
    }
    if let Some(dir) = target.parent() {
        std::fs::create_dir_all(dir)?;
    }
    std::fs::write(target, text)?;
    Ok(())
}

// Points and values one to a line. Debug prints every f64 so that it reads back to the same
// bits, which the resumed run needs to find its points again.
fn progress_text(entry: &ProgressEntry) -> Result<String> {
    #[derive(serde::Serialize)]
    struct Records<'a> {
        progress: &'a [ProgressEntry],
    }
    let head = ProgressEntry { points: Vec::new(), values: Vec::new(), ..entry.clone() };
    let mut text = toml::to_string(&Records { progress: std::slice::from_ref(&head) })?;
    for (name, rows) in [("points", &entry.points), ("values", &entry.values)] {
        if rows.is_empty() {
            continue;
        }
        text.push_str(&format!("{name} = [\n"));
        for row in rows {
            let cells: Vec<String> = row.iter().map(|x| format!("{x:?}")).collect();
            text.push_str(&format!("    [{}],\n", cells.join(", ")));
        }
        text.push_str("]\n");
    }
    Ok(text)
}

fn same_table(a: (&str, &str, &str, &str), b: (&str, &str, &str, &str)) -> bool {
    a == b
}

fn entry_key(e: &GridEntry) -> (&str, &str, &str, &str) {
    (&e.pin, &e.related_pin, &e.timing_type, &e.table)
}

fn record_key(r: &ProgressEntry) -> (&str, &str, &str, &str) {
    (&r.pin, &r.related_pin, &r.timing_type, &r.table)
}

fn axes_of(index_1: &[f64], index_2: &[f64]) -> Vec<Vec<f64>> {
    let mut axes = vec![index_1.to_vec()];
    if !index_2.is_empty() {
        axes.push(index_2.to_vec());
    }
    axes
}

// A table waiting for its first round has no round and no points.
fn waiting(entry: &GridEntry) -> ProgressEntry {
    ProgressEntry {
        pin: entry.pin.clone(),
        related_pin: entry.related_pin.clone(),
        timing_type: entry.timing_type.clone(),
        table: entry.table.clone(),
        base_1: entry.index_1.clone(),
        base_2: entry.index_2.clone(),
        ..ProgressEntry::default()
    }
}

fn note_round(record: &mut ProgressEntry, state: &Finished) {
    record.round = Some(state.round);
    record.index_1 = state.axes[0].clone();
    record.index_2 = state.axes.get(1).cloned().unwrap_or_default();
    record.points = state.evaluated.iter().map(|(p, _)| p.clone()).collect();
    record.values = state.evaluated.iter().map(|(_, v)| v.clone()).collect();
}

// The round to go on from, or none for a table that waits for its base grid.
pub fn resumed(record: &ProgressEntry, start: &[Vec<f64>]) -> Result<Option<Finished>> {
    let base = axes_of(&record.base_1, &record.base_2);
    if base != start {
        bail!("progress record was made from other axes {:?}, not the table's {:?}; remove it to refine the table afresh", base, start);
    }
    let Some(round) = record.round else {
        if !(record.index_1.is_empty() && record.index_2.is_empty() && record.points.is_empty() && record.values.is_empty()) {
            bail!("progress record holds points but no round");
        }
        return Ok(None);
    };
    if record.points.len() != record.values.len() {
        bail!("progress record holds {} points and {} values", record.points.len(), record.values.len());
    }
    if start.len() == 1 && !record.index_2.is_empty() {
        bail!("progress record holds an index_2 for a table of one axis");
    }
    let axes = axes_of(&record.index_1, &record.index_2);
    let finished = Finished { round, axes, evaluated: record.points.iter().cloned().zip(record.values.iter().cloned()).collect() };
    finished.check(start)?;
    Ok(Some(finished))
}

// Whether a grid file holds a table whose refinement has not finished.
pub fn unfinished(path: &Path) -> Result<bool> {
    Ok(!load_grids(path)?.progress.is_empty())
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

enum Arc {
    Constraint(Kind, usize),
    Delay(Source),
    Pulse(Pulse),
}

// The pin a delay arc is related to: the clock, a latch's D, or an asynchronous pin by index.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Source {
    Clock,
    Data,
    Asynchronous(usize),
}

// One table to refine: its grid entry holds the base axes it starts from.
struct Planned {
    group: &'static str,
    label: String,
    entry: GridEntry,
    axes: Vec<Axis>,
    arc: Arc,
}

// The file is written again after every finished round and every table, with a progress
// record for each table not yet done, so a run that stops keeps what it found and the same
// command goes on from there. With `from_grid` the splitting starts from the grid file's index
// vectors, so a table whose bench changed is refined again where it needs more points; the
// judging round is the same. `budget` stops the run after that many finished rounds, the base
// grid counting as one, and returns no findings.
pub fn run(request: &Request, target: &Path, only: &[String], from_grid: bool, budget: Option<usize>) -> Result<Option<Findings>> {
    for group in only {
        if !GROUPS.contains(&group.as_str()) {
            bail!("--only takes {}, not {group}", GROUPS.join(", "));
        }
    }
    let wanted = |group: &str| only.is_empty() || only.iter().any(|g| g == group);
    let text = if target.exists() { std::fs::read_to_string(target)? } else { String::new() };
    let file = load_grids(target)?;
    let mut job = resolve(request)?;
    job.grid_file = target.to_path_buf();
    job.refined = if from_grid { GridFile { grid: file.grid.clone(), progress: Vec::new() } } else { GridFile::default() };
    let base = grids(&job)?;
    let plans: Vec<Planned> = planned(&job, &base)?.into_iter().filter(|p| wanted(p.group)).collect();

    // RECORDS
    let keys: Vec<_> = plans.iter().map(|p| entry_key(&p.entry)).collect();
    let (mut records, kept) = split_records(&file.progress, &keys).with_context(|| format!("{}", target.display()))?;
    let resuming = !records.is_empty();
    if !resuming {
        records = plans.iter().map(|p| waiting(&p.entry)).collect();
    }
    let mut froms = Vec::new();
    for plan in &plans {
        let start = axes_of(&plan.entry.index_1, &plan.entry.index_2);
        match records.iter().find(|r| same_table(record_key(r), entry_key(&plan.entry))) {
            Some(record) => froms.push(Some(resumed(record, &start).with_context(|| format!("{} in {}", plan.label, target.display()))?)),
            None => {
                if !file.grid.iter().any(|e| same_table(entry_key(e), entry_key(&plan.entry))) {
                    bail!("{}: {} has neither a grid entry nor a progress record", target.display(), plan.label);
                }
                froms.push(None);
            }
        }
    }

    // HEADER AND FINDINGS
    let header: Vec<String> = {
        let earlier = if resuming || !only.is_empty() { text.as_str() } else { "" };
        let mut lines: Vec<String> = earlier.lines().filter(|l| l.starts_with("# Generated by") || l.starts_with("# and by")).map(String::from).collect();
        if lines.is_empty() {
            lines.push(format!("# Generated by `{}`.", request.run));
        } else if resuming {
            lines.push(format!("# and by `{}`, going on from the last finished round.", request.run));
        } else {
            lines.push(format!("# and by `{}` for {}.", request.run, only.join(", ")));
        }
        lines
    };
    let earlier = Findings::read(&text);
    let split = |keep: bool| Findings {
        misses: earlier.misses.iter().filter(|l| wanted(group_of(l)) == keep).cloned().collect(),
        unmet: earlier.unmet.iter().filter(|l| wanted(group_of(l)) == keep).cloned().collect(),
    };
    let others = split(false);
    let mut findings = if resuming { split(true) } else { Findings::default() };

    // A run of every group drops, once done, the entries of tables the cell no longer has.
    let save = |entries: &[GridEntry], records: &[ProgressEntry], findings: &Findings| -> Result<()> {
        let mut grid = entries.to_vec();
        if !(records.is_empty() && only.is_empty()) {
            for entry in &file.grid {
                if !grid.iter().any(|g| same_table(entry_key(g), entry_key(entry))) {
                    grid.push(entry.clone());
                }
            }
        }
        let all = Findings {
            misses: others.misses.iter().chain(&findings.misses).cloned().collect(),
            unmet: others.unmet.iter().chain(&findings.unmet).cloned().collect(),
        };
        let progress = records.iter().chain(&kept).cloned().collect();
        write_grid_file(target, &header, &GridFile { grid, progress }, &all)
    };
    let mut entries: Vec<GridEntry> = Vec::new();
    save(&entries, &records, &findings)?;

    // TABLES
    let deck = write_deck(&job.cell_deck(&request.netlist)?)?;
    let default_load = job
        .axes(&job.cell.primary_output().pin, &job.cell.clock, "rising_edge", "cell_rise")?
        .iter()
        .find(|a| a.variable == "total_output_net_capacitance")
        .map(|a| a.index[0] * 1e-12)
        .ok_or_else(|| anyhow!("no load axis"))?;
    let pool = Pool::new(&job, &deck, default_load, request.jobs);
    let mut spent = 0;
    for (plan, from) in plans.iter().zip(froms) {
        let Some(from) = from else {
            if let Some(done) = file.grid.iter().find(|e| same_table(entry_key(e), entry_key(&plan.entry))) {
                entries.push(done.clone());
            }
            continue;
        };
        let index = records.iter().position(|r| same_table(record_key(r), entry_key(&plan.entry))).ok_or_else(|| anyhow!("{} lost its progress record", plan.label))?;
        let left = budget.map(|b: usize| b.saturating_sub(spent));
        let refined = {
            let mut finished = |state: &Finished| -> Result<()> {
                note_round(&mut records[index], state);
                spent += 1;
                // The file first, so a run stopped on this line keeps the round it reports.
                save(&entries, &records, &findings)?;
                eprintln!("{}: round {} finished, {} points, saved", plan.label, state.round, state.evaluated.len());
                Ok(())
            };
            let rounds = Rounds { from, budget: left, finished: &mut finished };
            refine_table(&pool, plan, rounds)?
        };
        let Some(refined) = refined else {
            eprintln!("{}: stopped after {spent} finished rounds; the same command goes on from {}", plan.label, target.display());
            return Ok(None);
        };
        eprintln!("{}: {:?} after {} rounds and {} points", plan.label, refined.axes, refined.rounds, refined.evaluated);
        findings.add(&plan.label, &refined);
        entries.push(GridEntry { index_1: refined.axes[0].clone(), index_2: refined.axes.get(1).cloned().unwrap_or_default(), ..plan.entry.clone() });
        records.remove(index);
        save(&entries, &records, &findings)?;
    }
    save(&entries, &records, &findings)?;
    Ok(Some(findings))
}

// The progress records of the tables a command refines, and the others, which it carries
// along untouched so that another group's refinement can wait half done in the same file.
fn split_records(progress: &[ProgressEntry], planned: &[(&str, &str, &str, &str)]) -> Result<(Vec<ProgressEntry>, Vec<ProgressEntry>)> {
    for (i, record) in progress.iter().enumerate() {
        if progress[..i].iter().any(|r| same_table(record_key(r), record_key(record))) {
            let (pin, related, timing_type, table) = record_key(record);
            bail!("two progress records of {pin} {related} {timing_type} {table}");
        }
    }
    Ok(progress.iter().cloned().partition(|r| planned.iter().any(|key| same_table(*key, record_key(r)))))
}

fn group_of(line: &str) -> &'static str {
    if line.contains("recovery_rising") {
        "recovery"
    } else if line.contains("removal_rising") {
        "removal"
    } else if line.contains(" pulse") {
        "pulse"
    } else {
        "delay"
    }
}

// Grid values as the Liberty prints them, so the points refined are the points written.
fn start(axes: &[Axis]) -> Vec<Vec<f64>> {
    axes.iter().map(|a| a.index.iter().map(|x| rounded(*x)).collect()).collect()
}

// Every table of the cell in the order they are refined: recovery, removal, delays, pulses.
fn planned(job: &Job, base: &Grids) -> Result<Vec<Planned>> {
    let cell = &job.cell;
    let mut list = Vec::new();
    let entry = |pin: &str, related: &str, timing_type: &str, table: &str, axes: &[Axis]| {
        let start = start(axes);
        GridEntry {
            pin: pin.into(),
            related_pin: related.into(),
            timing_type: timing_type.into(),
            table: table.into(),
            index_1: start[0].clone(),
            index_2: start.get(1).cloned().unwrap_or_default(),
        }
    };
    for (kind, group) in [(Kind::Recovery, "recovery"), (Kind::Removal, "removal")] {
        for (k, pin) in cell.asynchronous.iter().enumerate() {
            let axes: Vec<Axis> = base.constraint_axes[k][kind_index(kind)].clone();
            let label = format!("{} {}", pin.pin, kind.timing_type(cell));
            list.push(Planned { group, label, entry: entry(&pin.pin, &cell.clock, kind.timing_type(cell), "rise_constraint", &axes), axes, arc: Arc::Constraint(kind, k) });
        }
    }

    // Delays and slews share a transient, so each arc refines as one grid.
    let q = cell.primary_output().pin.clone();
    let mut arcs: Vec<(String, &'static str, &'static str, Source)> = vec![(cell.clock.clone(), "rising_edge", "cell_rise", Source::Clock)];
    if cell.is_latch() {
        arcs.push((cell.data.clone(), "combinational", "cell_rise", Source::Data));
    }
    for (k, pin) in cell.asynchronous.iter().enumerate() {
        let (timing_type, table) = if pin.action == "clear" { ("clear", "cell_fall") } else { ("preset", "cell_rise") };
        arcs.push((pin.pin.clone(), timing_type, table, Source::Asynchronous(k)));
    }
    for (related, timing_type, table, source) in arcs {
        let axes = job.kit_cell.grid(&q, &related, timing_type, table)?.axes.clone();
        if axes.len() != 2 || axes[0].variable != "input_net_transition" || axes[1].variable != "total_output_net_capacitance" {
            bail!("{q} {timing_type} grid is not slew by load");
        }
        let label = format!("{q} {related} {timing_type}");
        list.push(Planned { group: "delay", label, entry: entry(&q, &related, timing_type, table, &axes), axes, arc: Arc::Delay(source) });
    }

    for p in pulses(cell) {
        let (pin, table) = p.group(cell);
        let axis = base.pulse_axes.get(&p.key()).ok_or_else(|| anyhow!("no pulse grid"))?.clone();
        let label = format!("{} pulse width", p.label(&cell.clock));
        list.push(Planned { group: "pulse", label, entry: entry(&pin, &pin, "min_pulse_width", table, std::slice::from_ref(&axis)), axes: vec![axis], arc: Arc::Pulse(p) });
    }
    Ok(list)
}

fn refine_table(pool: &Pool, plan: &Planned, rounds: Rounds) -> Result<Option<Refined>> {
    let start = axes_of(&plan.entry.index_1, &plan.entry.index_2);
    let binding = Gate { ps: &constraint_gate, judged: 1 };
    match &plan.arc {
        Arc::Constraint(kind, k) => refine_rounds(start, constraint_eval(plan, *kind, *k, pool)?, binding, None, rounds),
        Arc::Delay(source) => refine_rounds(start, delay_eval(&plan.label, *source, pool), Gate::all(&delay_gate), None, rounds),
        Arc::Pulse(p) => {
            let floor = |slew_ns: f64| slew_ns / 0.6;
            refine_rounds(start, pulse_eval(&plan.label, p, pool)?, binding, Some(&floor), rounds)
        }
    }
}

// The start of side state `i` from a point's interpolated values, which hold the binding value
// and then each state's own. Values from a record without the states start from the binding.
fn side_start(guess: &Option<Vec<f64>>, i: usize) -> Start {
    match guess {
        Some(values) => Start::interpolated(values.get(1 + i).or(values.first()).copied().unwrap_or(0.0) * 1000.0),
        None => Start::wide(0.0),
    }
}

// CONSTRAINT GRIDS

// Each point is the binding value over the searched conditions, as the table is written, then
// each condition's own value: both clock histories, at both scan enable levels on a scan flop.
fn constraint_eval<'a>(plan: &'a Planned, kind: Kind, k: usize, pool: &'a Pool) -> Result<impl FnMut(&[Vec<f64>], &[Option<Vec<f64>>]) -> Result<Vec<Vec<f64>>> + 'a> {
    let variables: Vec<String> = plan.axes.iter().map(|a| a.variable.clone()).collect();
    let searched = conditions(pool.cell(), sharpest_related(&plan.axes)?);
    Ok(move |points: &[Vec<f64>], guesses: &[Option<Vec<f64>>]| -> Result<Vec<Vec<f64>>> {
        let mut tasks = Vec::new();
        for (row, (p, g)) in points.iter().zip(guesses).enumerate() {
            for (i, c) in searched.iter().enumerate() {
                tasks.push(Task::Constraint { kind, pin: k, history: c.history, scan: c.scan, row, slews: vec![vec![constraint_slews_at(&variables, p)]], start: side_start(g, i) });
            }
        }
        constraint_values(&plan.label, points, &searched, pool.run(tasks)?)
    })
}

fn constraint_values(label: &str, points: &[Vec<f64>], searched: &[Condition], results: Vec<(Task, Output)>) -> Result<Vec<Vec<f64>>> {
    let mut values: Vec<Vec<Option<f64>>> = vec![vec![None; searched.len()]; points.len()];
    for (task, out) in results {
        match (task, out) {
            (Task::Constraint { row, history, scan, .. }, Output::Constraint(v)) => {
                let point = points.get(row).ok_or_else(|| anyhow!("{label}: a result for point {row} of {}", points.len()))?;
                let i = searched
                    .iter()
                    .position(|c| *c == Condition { history, scan })
                    .ok_or_else(|| anyhow!("{label} at [{}]: a result for another clock history or scan enable", shown(point)))?;
                values[row][i] = Some(only(v).and_then(only).ok_or_else(|| anyhow!("{label} at [{}]: the search returned no single value", shown(point)))?);
            }
            _ => bail!("constraint refinement got another result"),
        }
    }
    values
        .iter()
        .zip(points)
        .map(|(row, point)| {
            let found: Vec<f64> = row.iter().flatten().copied().collect();
            if found.len() != searched.len() {
                bail!("{label} at [{}] came back with {} of {} searched conditions", shown(point), found.len(), searched.len());
            }
            let mut value = vec![pulse_reduce::binding(&found)? / 1000.0];
            value.extend(found.iter().map(|v| v / 1000.0));
            Ok(value)
        })
        .collect()
}

// DELAY GRIDS

fn delay_eval<'a>(label: &'a str, source: Source, pool: &'a Pool) -> impl FnMut(&[Vec<f64>], &[Option<Vec<f64>>]) -> Result<Vec<Vec<f64>>> + 'a {
    move |points: &[Vec<f64>], _: &[Option<Vec<f64>>]| -> Result<Vec<Vec<f64>>> {
        let mut tasks = Vec::new();
        for (row, p) in points.iter().enumerate() {
            let (slew, loads) = (p[0] * 1e-9, vec![p[1] * 1e-12]);
            match source {
                Source::Clock => {
                    for scan in pool.cell().scan_states() {
                        tasks.push(Task::ClockDelay { scan, row, slew, loads: loads.clone() });
                    }
                }
                Source::Data => tasks.push(Task::DataDelay { row, slew, loads }),
                Source::Asynchronous(k) => {
                    let pin = pool.cell().asynchronous.get(k).ok_or_else(|| anyhow!("{label}: no asynchronous pin {k}"))?;
                    for state in asynchronous_states(pool.cell(), pin) {
                        tasks.push(Task::AsyncDelay { pin: k, state, row, slew, loads: loads.clone() });
                    }
                }
            }
        }
        delay_values(pool.cell(), label, points, pool.run(tasks)?)
    }
}

// The slowest side state of each output edge, as delay and slew in ns by edge. An open latch's
// release moves Q in one state alone, so each edge takes the states that have it.
fn delay_values(cell: &CellDesc, label: &str, points: &[Vec<f64>], results: Vec<(Task, Output)>) -> Result<Vec<Vec<f64>>> {
    let mut states: Vec<Vec<Transitions>> = vec![Vec::new(); points.len()];
    for (task, out) in results {
        let row = match task {
            Task::ClockDelay { row, .. } | Task::DataDelay { row, .. } | Task::AsyncDelay { row, .. } => row,
            _ => bail!("delay refinement got another task"),
        };
        let point = points.get(row).ok_or_else(|| anyhow!("{label}: a result for point {row} of {}", points.len()))?;
        let Output::Delay(list) = out else { bail!("delay refinement got another result") };
        let transitions = only(list).ok_or_else(|| anyhow!("{label} at [{}]: the delay task returned no single transient", shown(point)))?;
        states[row].push(transitions);
    }
    let mut edges = None;
    let mut values = Vec::new();
    for (row, found) in states.iter().enumerate() {
        if found.is_empty() {
            bail!("{label} at [{}]: no delay came back", shown(&points[row]));
        }
        let merged = slowest(cell, &found.iter().collect::<Vec<_>>())?;
        let keys: Vec<_> = merged.keys().cloned().collect();
        if edges.get_or_insert_with(|| keys.clone()) != &keys {
            bail!("{label} at [{}]: other output edges than the first point", shown(&points[row]));
        }
        values.push(merged.values().flat_map(|t| [t.delay * 1e9, t.slew * 1e9]).collect());
    }
    Ok(values)
}

// PULSE GRIDS

// Each point is the required width over the side states, then each state's own width.
fn pulse_eval<'a>(label: &'a str, p: &'a Pulse, pool: &'a Pool) -> Result<impl FnMut(&[Vec<f64>], &[Option<Vec<f64>>]) -> Result<Vec<Vec<f64>>> + 'a> {
    let states = p.side_states(pool.cell())?;
    let loads = crate::resolve::pulse_loads(pool.job())?;
    Ok(move |points: &[Vec<f64>], guesses: &[Option<Vec<f64>>]| -> Result<Vec<Vec<f64>>> {
        let slews: Vec<f64> = points.iter().map(|x| x[0] * 1e-9).collect();
        let tasks = states
            .iter()
            .enumerate()
            .map(|(i, state)| Task::Pulse { pulse: p.clone(), state: *state, slews: slews.clone(), loads: loads.clone(), starts: guesses.iter().map(|g| side_start(g, i)).collect() })
            .collect();
        pulse_values(label, points, &states, pool.run(tasks)?)
    })
}

fn pulse_values(label: &str, points: &[Vec<f64>], states: &[SideState], results: Vec<(Task, Output)>) -> Result<Vec<Vec<f64>>> {
    let mut widths: Vec<Vec<Option<f64>>> = vec![vec![None; states.len()]; points.len()];
    for (task, out) in results {
        match (task, out) {
            (Task::Pulse { state, .. }, Output::Pulse(values)) => {
                let i = states.iter().position(|s| *s == state).ok_or_else(|| anyhow!("{label}: a result for another side state"))?;
                if values.len() != points.len() {
                    bail!("{label}: {} widths for {} points", values.len(), points.len());
                }
                for (row, (w, _)) in values.into_iter().enumerate() {
                    widths[row][i] = Some(w);
                }
            }
            _ => bail!("pulse refinement got another result"),
        }
    }
    widths
        .iter()
        .zip(points)
        .map(|(row, point)| {
            let found: Vec<f64> = row.iter().flatten().copied().collect();
            if found.len() != states.len() {
                bail!("{label} at [{}] came back with {} of {} side states", shown(point), found.len(), states.len());
            }
            let mut value = vec![pulse_reduce::required(&found)? / 1000.0];
            value.extend(found.iter().map(|w| w / 1000.0));
            Ok(value)
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::constraint::History;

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

    // x^2 on [0, 1] misses its midpoint by c/4 ns, against the gate at the midpoint's value.
    fn delay_axis(base: f64, c: f64) -> Vec<f64> {
        let eval = |points: &[Vec<f64>], _: &[Option<Vec<f64>>]| -> Result<Vec<Vec<f64>>> { Ok(points.iter().map(|p| vec![base + c * p[0] * p[0]]).collect()) };
        refine_many(vec![vec![0.0, 1.0]], eval, &delay_gate, None).unwrap().axes.remove(0)
    }

    #[test]
    fn delay_split_threshold_just_inside_and_just_past() {
        // On the 2 ps floor the split is at 0.6 ps: 0.59 ps stays, 0.61 ps splits.
        assert_eq!(delay_axis(0.01, 4.0 * 0.00059), vec![0.0, 1.0]);
        assert!(delay_axis(0.01, 4.0 * 0.00061).len() > 2);
        // Near 1 ns, 5% of the value rules: 15.125 ps against 50.76 ps stays, 15.325 ps against
        // 50.77 ps splits.
        assert_eq!(delay_axis(1.0, 0.0605), vec![0.0, 1.0]);
        assert!(delay_axis(1.0, 0.0613).len() > 2);
    }

    #[test]
    fn worst_component_in_either_order() {
        // Two kinks that six rounds cannot meet, one twice the other.
        let run = |order: [f64; 2]| {
            let eval = move |points: &[Vec<f64>], _: &[Option<Vec<f64>>]| -> Result<Vec<Vec<f64>>> {
                Ok(points.iter().map(|p| order.iter().map(|scale| scale * (p[0] - 0.37).abs()).collect()).collect())
            };
            refine_many(vec![vec![0.0, 1.0]], eval, &constraint_gate, None).unwrap()
        };
        let (large, small) = (run([1.0, 0.0]), run([0.5, 0.0]));
        let errors = |r: &Refined| r.missed.iter().map(|j| j.error_ps).collect::<Vec<_>>();
        assert_ne!(errors(&large), errors(&small));
        for refined in [run([1.0, 0.5]), run([0.5, 1.0])] {
            assert_eq!(refined.axes, large.axes);
            assert_eq!(errors(&refined), errors(&large));
        }
    }

    #[test]
    fn kink_that_six_rounds_cannot_meet_is_a_miss() {
        let refined = refine(vec![vec![0.0, 1.0]], batch(|p| (p[0] - 0.37).abs()), None).unwrap();
        assert_eq!(refined.rounds, ROUNDS);
        assert!(!refined.missed.is_empty());
        assert!(refined.axes[0].len() <= 2 + 2 * ROUNDS);
    }

    #[test]
    fn gentle_kink_ends_over_the_split_within_the_gate() {
        let refined = refine(vec![vec![0.0, 1.0]], batch(|p| 0.4 * (p[0] - 0.37).abs()), None).unwrap();
        assert!(refined.missed.is_empty(), "{:?}", refined.missed);
        assert!(!refined.unmet.is_empty());
        assert!(refined.unmet.iter().all(|j| j.error_ps > 1.5 && j.error_ps <= 5.0));
    }

    // Zero on every grid line, so no midpoint sees it; the centre is off by c/16.
    fn bump(c: f64) -> impl Fn(&[f64]) -> f64 {
        move |p: &[f64]| c * p[0] * (1.0 - p[0]) * p[1] * (1.0 - p[1])
    }

    #[test]
    fn cell_centre_at_the_gate_is_unmet_and_just_past_it_a_miss() {
        let at = refine(vec![vec![0.0, 1.0], vec![0.0, 1.0]], batch(bump(16.0 * 0.005)), None).unwrap();
        assert_eq!(at.axes, vec![vec![0.0, 1.0], vec![0.0, 1.0]]);
        assert!(at.missed.is_empty());
        assert_eq!(at.unmet.len(), 1);
        assert!(at.unmet[0].centre && (at.unmet[0].error_ps - 5.0).abs() < 1e-9);
        let past = refine(vec![vec![0.0, 1.0], vec![0.0, 1.0]], batch(bump(16.0 * 0.00501)), None).unwrap();
        assert_eq!(past.missed.len(), 1);
        assert!(past.missed[0].centre);
        let under = refine(vec![vec![0.0, 1.0], vec![0.0, 1.0]], batch(bump(16.0 * 0.0015)), None).unwrap();
        assert!(under.missed.is_empty() && under.unmet.is_empty());
    }

    #[test]
    fn delay_gate_is_the_larger_of_five_percent_and_two_ps() {
        assert_eq!(delay_gate(0.02), 2.0);
        assert!((delay_gate(-0.1) - 5.0).abs() < 1e-12);
        assert!((delay_gate(0.041) - 2.05).abs() < 1e-12);
    }

    #[test]
    fn judge_keeps_the_worst_share_in_either_order() {
        let gate = |v: f64| delay_gate(v);
        let (share, error, _) = judge(&[0.1, 1.0], &[0.103, 1.004], Gate::all(&gate));
        assert!((share - 0.6).abs() < 1e-9 && (error - 3.0).abs() < 1e-9);
        let (share, error, _) = judge(&[1.0, 0.1], &[1.004, 0.103], Gate::all(&gate));
        assert!((share - 0.6).abs() < 1e-9 && (error - 3.0).abs() < 1e-9);
    }

    #[test]
    fn new_grid_values_print_as_liberty_does() {
        assert_eq!(rounded(0.07125000000000001), 0.07125);
        assert_eq!(format!("{}", rounded(0.28950000000019827)), "0.2895");
        let refined = refine(vec![vec![0.01, 1.5]], batch(|p| 0.02 * p[0] * p[0]), None).unwrap();
        assert!(refined.axes[0].iter().all(|x| *x == rounded(*x)), "{:?}", refined.axes[0]);
    }

    #[test]
    fn grid_file_and_floor_note_print_index_values_as_liberty_does() {
        use crate::liberty::write::{tests, write_library};
        let (odd, long) = (0.07125000000000001, 0.28950000000019827);

        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("grid.toml");
        let entry = GridEntry {
            pin: "CLK".into(),
            related_pin: "CLK".into(),
            timing_type: "min_pulse_width".into(),
            table: "rise_constraint".into(),
            index_1: vec![0.01, odd, long, 1.5],
            index_2: Vec::new(),
        };
        write_grid_file(&path, &["# Generated by `test`.".into()], &GridFile { grid: vec![entry], progress: Vec::new() }, &Findings::default()).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains("index_1 = [0.01, 0.07125, 0.2895, 1.5]"), "{text}");
        let grid = load_grids(&path).unwrap();
        let printed: Vec<String> = grid.grid[0].index_1.iter().map(|x| six_decimals(*x)).collect();
        assert_eq!(printed, ["0.010000", "0.071250", "0.289500", "1.500000"]);

        // the cell works at the floor at the long slew only
        let axis = Axis { variable: "related_pin_transition".into(), index: vec![0.01, long, 1.5] };
        let rows = vec![vec![(280.0, false), (482.5, true), (2500.0, true)], vec![(270.0, false), (400.0, false), (2400.0, false)]];
        let mut notes = Vec::new();
        let table = crate::arcs::pulse::width_table(&rows, &axis, "CLK high", &mut notes).unwrap();
        assert_eq!(notes, ["CLK high pulse width at 0.289500 ns slew is the pulse floor", "CLK high pulse width at 1.500000 ns slew is the pulse floor"]);
        let mut model = tests::flop("sky130_fd_sc_hd__dfrtp_1", "r1");
        let clock = model.inputs.iter_mut().find(|i| i.clock).unwrap();
        let group = clock.constraints.iter_mut().find(|c| c.timing_type == "min_pulse_width").unwrap();
        group.rise_constraint = Some(table.clone());
        group.fall_constraint = Some(table);
        model.notes = notes;
        let liberty = write_library(&tests::header(), &[model]).unwrap();
        assert!(liberty.contains("index_1 (\"0.010000, 0.289500, 1.500000\")"), "{liberty}");
        assert!(liberty.contains("/* CLK high pulse width at 0.289500 ns slew is the pulse floor */"), "{liberty}");
    }

    #[test]
    fn worst_finding_in_either_order() {
        let a = "X midpoint at [0.1] off by 6.50 ps against a 5.00 ps gate".to_string();
        let b = "Y cell centre at [0.1, 0.2] off by 7.25 ps against a 5.00 ps gate".to_string();
        assert_eq!(worst(&[a.clone(), b.clone()]).unwrap().1, 7.25);
        assert_eq!(worst(&[b.clone(), a.clone()]).unwrap().1, 7.25);
        assert!(worst(&[]).is_none());
        assert_eq!(worst(&[a, "Z garbled".to_string()]).unwrap().1, f64::INFINITY);
    }

    #[test]
    fn grid_file_findings_read_back() {
        let text = "# Generated by `x`.\n# miss: RESET_B recovery_rising midpoint at [0.1, 0.2] off by 6.00 ps against a 5.00 ps gate\n# unmet: CLK pulse at [0.3] off by 2.00 ps\n";
        let findings = Findings::read(text);
        assert_eq!(findings.misses.len(), 1);
        assert_eq!(findings.unmet, vec!["CLK pulse at [0.3] off by 2.00 ps".to_string()]);
        assert_eq!(Findings::read("[[grid]]\n"), Findings::default());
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

    // RESUMING

    // Curved along both axes, so the table takes several splitting rounds.
    fn curved(p: &[f64]) -> Vec<f64> {
        vec![0.03 * p[0] * p[0] + 0.01 * (3.0 * p[1]).sin() + p[0] * p[1] / 3.0]
    }

    // Every point asked, and the outcome, of a refinement from `from` with `budget`.
    fn counted(from: Option<Finished>, budget: Option<usize>, fail_after: Option<usize>) -> (Result<Option<Refined>>, Vec<Vec<f64>>, Vec<Finished>) {
        let mut asked = Vec::new();
        let mut saved: Vec<Finished> = Vec::new();
        let done = std::cell::Cell::new(0);
        let eval = |points: &[Vec<f64>], _: &[Option<Vec<f64>>]| -> Result<Vec<Vec<f64>>> {
            if fail_after.is_some_and(|n| done.get() > n) {
                bail!("ngspice stopped");
            }
            asked.extend(points.iter().cloned());
            Ok(points.iter().map(|p| curved(p)).collect())
        };
        let mut finished = |state: &Finished| -> Result<()> {
            done.set(state.round + 1);
            saved.push(state.clone());
            Ok(())
        };
        let outcome = refine_rounds(vec![vec![0.0, 1.0, 2.0], vec![0.0, 1.5]], eval, Gate::all(&constraint_gate), None, Rounds { from, budget, finished: &mut finished });
        (outcome, asked, saved)
    }

    fn same_refinement(a: &Refined, b: &Refined) {
        assert_eq!((&a.axes, a.rounds, a.evaluated), (&b.axes, b.rounds, b.evaluated));
        assert_eq!((&a.missed, &a.unmet), (&b.missed, &b.unmet));
    }

    #[test]
    fn refinement_stopped_after_a_round_resumes_to_the_grid_of_one_run() {
        let (whole, asked, saved) = counted(None, None, None);
        let whole = whole.unwrap().unwrap();
        assert!(whole.rounds >= 2, "{:?}", whole.axes);
        assert_eq!(saved.last().unwrap().round, whole.rounds);

        // a budget of two rounds: the base grid and the first splitting round
        let (stopped, first, records) = counted(None, Some(2), None);
        assert!(stopped.unwrap().is_none());
        let record = records.last().unwrap().clone();
        assert_eq!((records.len(), record.round), (2, 1));
        let (rest, second, _) = counted(Some(record.clone()), None, None);
        same_refinement(&rest.unwrap().unwrap(), &whole);
        let mut both = [first, second].concat();
        both.sort_by(|a, b| a.partial_cmp(b).unwrap());
        let mut once = asked.clone();
        once.sort_by(|a, b| a.partial_cmp(b).unwrap());
        assert_eq!(both, once, "a resumed run simulates exactly the points of one run");
        assert!(record.evaluated.iter().all(|(p, v)| *v == curved(p)));

        // an evaluator that fails in the second round leaves the first round's record
        let (failed, _, records) = counted(None, None, Some(1));
        assert!(failed.is_err());
        assert_eq!(records.last().unwrap(), &record);
    }

    #[test]
    fn round_budget_just_past_each_limit() {
        let (none, asked, saved) = counted(None, Some(0), None);
        assert!(none.unwrap().is_none() && asked.is_empty() && saved.is_empty());
        let (base, _, saved) = counted(None, Some(1), None);
        assert!(base.unwrap().is_none());
        assert_eq!(saved.len(), 1);
        assert_eq!(saved[0].axes, vec![vec![0.0, 1.0, 2.0], vec![0.0, 1.5]]);
        let whole = counted(None, None, None).0.unwrap().unwrap();
        let (enough, _, _) = counted(None, Some(whole.rounds + 2), None);
        same_refinement(&enough.unwrap().unwrap(), &whole);
        let (short, _, _) = counted(None, Some(whole.rounds + 1), None);
        assert!(short.unwrap().is_none(), "the last splitting round spends the budget before the judging round");
    }

    fn record_of(state: &Finished) -> ProgressEntry {
        let entry = GridEntry {
            pin: "RESET_B".into(),
            related_pin: "CLK".into(),
            timing_type: "recovery_rising".into(),
            table: "rise_constraint".into(),
            index_1: vec![0.0, 1.0, 2.0],
            index_2: vec![0.0, 1.5],
        };
        let mut record = waiting(&entry);
        note_round(&mut record, state);
        record
    }

    // A run of the delay group leaves the recovery table's half-done record as it was.
    #[test]
    fn records_of_other_groups_are_carried_along_and_a_twin_fails() {
        let state = Finished { round: 1, axes: vec![vec![0.0, 1.0, 2.0], vec![0.0, 1.5]], evaluated: Vec::new() };
        let recovery = record_of(&state);
        let mut delay = recovery.clone();
        (delay.pin, delay.timing_type, delay.table) = ("Q".into(), "rising_edge".into(), "cell_rise".into());
        let progress = vec![recovery.clone(), delay.clone()];
        let (mine, kept) = split_records(&progress, &[record_key(&delay)]).unwrap();
        assert_eq!((mine, kept), (vec![delay.clone()], vec![recovery.clone()]));
        let (mine, kept) = split_records(&progress, &[record_key(&recovery), record_key(&delay)]).unwrap();
        assert_eq!((mine.len(), kept.len()), (2, 0));
        let (mine, kept) = split_records(&progress, &[]).unwrap();
        assert_eq!((mine.len(), kept.len()), (0, 2));
        assert!(split_records(&[recovery.clone(), delay, recovery], &[]).is_err());
    }

    #[test]
    fn progress_record_reads_back_from_the_grid_file_and_finishes_the_table() {
        let whole = counted(None, None, None).0.unwrap().unwrap();
        let (_, _, records) = counted(None, Some(2), None);
        let state = records.last().unwrap();
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("cell.tt.toml");
        let file = GridFile { grid: Vec::new(), progress: vec![record_of(state)] };
        write_grid_file(&path, &["# Generated by `test`.".into()], &file, &Findings::default()).unwrap();
        assert!(unfinished(&path).unwrap());
        let read = load_grids(&path).unwrap();
        assert_eq!(read, file);
        let start = vec![vec![0.0, 1.0, 2.0], vec![0.0, 1.5]];
        let from = resumed(&read.progress[0], &start).unwrap().unwrap();
        assert_eq!(&from, state);
        same_refinement(&counted(Some(from), None, None).0.unwrap().unwrap(), &whole);

        // a table that waits for its base grid
        let waits = waiting(&GridEntry { pin: "CLK".into(), related_pin: "CLK".into(), timing_type: "min_pulse_width".into(), table: "rise_constraint".into(), index_1: vec![0.01, 1.5], index_2: Vec::new() });
        assert_eq!(resumed(&waits, &[vec![0.01, 1.5]]).unwrap(), None);
        write_grid_file(&path, &[], &GridFile { grid: Vec::new(), progress: Vec::new() }, &Findings::default()).unwrap();
        assert!(!unfinished(&path).unwrap());
    }

    #[test]
    fn garbled_or_mismatched_progress_record_fails() {
        let (_, _, records) = counted(None, Some(2), None);
        let good = record_of(records.last().unwrap());
        let start = vec![vec![0.0, 1.0, 2.0], vec![0.0, 1.5]];
        assert!(resumed(&good, &start).is_ok());
        let refused = |change: &dyn Fn(&mut ProgressEntry), start: &[Vec<f64>], words: &str| {
            let mut record = good.clone();
            change(&mut record);
            let error = format!("{:#}", resumed(&record, start).unwrap_err());
            assert!(error.contains(words), "{error}");
        };
        refused(&|_| {}, &[vec![0.0, 1.0, 2.5], vec![0.0, 1.5]], "other axes");
        refused(&|_| {}, &[vec![0.0, 1.5], vec![0.0, 1.0, 2.0]], "other axes");
        refused(&|r| r.base_2.clear(), &start, "other axes");
        refused(&|r| r.index_1.retain(|x| *x != 1.0), &start, "is not a refinement");
        refused(&|r| r.index_2.reverse(), &start, "is not a refinement");
        refused(&|r| r.round = Some(ROUNDS + 1), &start, "past the");
        refused(&|r| { r.values.pop(); }, &start, "points and");
        refused(&|r| { r.points.remove(0); r.values.remove(0); }, &start, "has no value");
        refused(&|r| r.values[0] = vec![f64::NAN], &start, "with values");
        refused(&|r| r.values[0] = vec![0.1, 0.2], &start, "with values");
        refused(&|r| { let p = r.points[0].clone(); r.points.push(p); let v = r.values[0].clone(); r.values.push(v); }, &start, "twice");
        refused(&|r| r.round = None, &start, "no round");
        let mut last = good.clone();
        last.round = Some(ROUNDS);
        assert!(resumed(&last, &start).is_ok());

        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("g.toml");
        std::fs::write(&path, "[[progress]]\npin = \"RESET_B\"\nround = \"one\"\n").unwrap();
        assert!(load_grids(&path).is_err());
        std::fs::write(&path, "[[progress]]\npin = \"RESET_B\"\nrelated_pin = \"CLK\"\ntiming_type = \"recovery_rising\"\ntable = \"rise_constraint\"\nbase_1 = [0.0]\ncache = []\n").unwrap();
        assert!(load_grids(&path).is_err());
    }

    #[test]
    fn empty_search_result_names_its_point() {
        let points = vec![vec![0.1, 0.2], vec![0.3, 0.4]];
        let task = |row: usize| Task::Constraint { kind: Kind::Recovery, pin: 0, history: History::Rest, scan: None, row, slews: vec![vec![(1e-10, 2e-10)]], start: Start::wide(0.0) };
        let ok = vec![(task(0), Output::Constraint(vec![vec![120.0]])), (task(1), Output::Constraint(vec![vec![80.0]]))];
        assert_eq!(constraint_values("RESET_B recovery_rising", &points, &[Condition { history: History::Rest, scan: None }], ok).unwrap(), vec![vec![0.12, 0.12], vec![0.08, 0.08]]);
        for empty in [vec![], vec![vec![]], vec![vec![1.0, 2.0]]] {
            let results = vec![(task(0), Output::Constraint(vec![vec![120.0]])), (task(1), Output::Constraint(empty))];
            let error = constraint_values("RESET_B recovery_rising", &points, &[Condition { history: History::Rest, scan: None }], results).unwrap_err().to_string();
            assert!(error.contains("RESET_B recovery_rising at [0.300000, 0.400000]"), "{error}");
        }
        let delay = Task::ClockDelay { scan: None, row: 1, slew: 3e-10, loads: vec![4e-13] };
        let flop = crate::cell::load(&std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")), crate::corner::KitName::Sky130, "sky130_fd_sc_hd__dfrtp_1").unwrap();
        let error = delay_values(&flop, "Q CLK rising_edge", &points, vec![(delay, Output::Delay(Vec::new()))]).unwrap_err().to_string();
        assert!(error.contains("Q CLK rising_edge at [0.300000, 0.400000]"), "{error}");
    }

    // WARM STARTS

    #[test]
    fn later_points_start_from_the_finished_table_and_the_base_grid_cold() {
        let plane = |p: &[f64]| vec![0.1 + 0.02 * p[0] * p[0] - 0.03 * p[1], 7.0 * p[1]];
        let mut asked: Vec<(Vec<f64>, Option<Vec<f64>>)> = Vec::new();
        let eval = |points: &[Vec<f64>], guesses: &[Option<Vec<f64>>]| -> Result<Vec<Vec<f64>>> {
            asked.extend(points.iter().cloned().zip(guesses.iter().cloned()));
            Ok(points.iter().map(|p| plane(p)).collect())
        };
        let gate = Gate { ps: &constraint_gate, judged: 1 };
        let refined = refine_rounds(vec![vec![0.0, 1.0], vec![0.0, 1.0]], eval, gate, None, Rounds { from: None, budget: None, finished: &mut |_| Ok(()) }).unwrap().unwrap();
        assert!(refined.rounds >= 1);
        let (base, later): (Vec<_>, Vec<_>) = asked.iter().partition(|(p, _)| p.iter().all(|x| *x == 0.0 || *x == 1.0));
        assert_eq!(base.len(), 4);
        assert!(base.iter().all(|(_, g)| g.is_none()));
        for (p, guess) in later {
            let guess = guess.as_ref().unwrap_or_else(|| panic!("{p:?} started cold"));
            // the side component is linear, so its interpolation is exact
            assert!((guess[1] - plane(p)[1]).abs() < 1e-12, "{p:?}: {guess:?}");
            assert!((guess[0] - plane(p)[0]).abs() < 0.006, "{p:?}: {guess:?}");
        }
    }

    #[test]
    fn only_the_judged_components_split() {
        let eval = |points: &[Vec<f64>], _: &[Option<Vec<f64>>]| -> Result<Vec<Vec<f64>>> { Ok(points.iter().map(|p| vec![0.1 * p[0], (p[0] - 0.37).abs()]).collect()) };
        let gate = Gate { ps: &constraint_gate, judged: 1 };
        let refined = refine_rounds(vec![vec![0.0, 1.0]], eval, gate, None, Rounds { from: None, budget: None, finished: &mut |_| Ok(()) }).unwrap().unwrap();
        assert_eq!(refined.axes, vec![vec![0.0, 1.0]]);
        assert!(refined.missed.is_empty() && refined.unmet.is_empty());
    }

    #[test]
    fn interpolation_is_bilinear_and_needs_every_corner() {
        let mut cache = BTreeMap::new();
        for (p, v) in [([0.0, 0.0], 1.0), ([2.0, 0.0], 3.0), ([0.0, 1.0], 5.0), ([2.0, 1.0], 11.0)] {
            cache.insert(key(&p), vec![v, -v]);
        }
        let axes = vec![vec![0.0, 2.0], vec![0.0, 1.0]];
        assert_eq!(interpolate(&axes, &cache, &[1.0, 0.5]), Some(vec![5.0, -5.0]));
        assert_eq!(interpolate(&axes, &cache, &[0.5, 1.0]), Some(vec![6.5, -6.5]));
        cache.remove(&key(&[2.0, 1.0]));
        assert_eq!(interpolate(&axes, &cache, &[1.0, 0.5]), None);
        assert_eq!(interpolate(&[vec![0.0]], &cache, &[0.0]), None);
    }

    #[test]
    fn each_side_state_starts_from_its_own_value() {
        let guess = Some(vec![0.125, 0.1, 0.125]);
        assert_eq!(side_start(&guess, 0), Start::interpolated(100.0));
        assert_eq!(side_start(&guess, 1), Start::interpolated(125.0));
        assert_eq!(side_start(&Some(vec![0.125]), 1), Start::interpolated(125.0));
        assert_eq!(side_start(&None, 0), Start::wide(0.0));
    }

    // The scan flop's clock point comes back once per SCE level, and each edge takes the slower.
    #[test]
    fn scan_clock_delay_takes_the_slower_level_on_each_edge_in_either_order() {
        let cell = crate::cell::load(&std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")), crate::corner::KitName::Sg13g2, "sg13g2_sdfbbp_1").unwrap();
        let points = vec![vec![0.1, 0.01]];
        let at = |scan: bool, rise: f64, fall: f64| {
            let transitions: Transitions = [("Q", true, rise), ("Q", false, fall), ("Q_N", true, fall), ("Q_N", false, rise)]
                .into_iter()
                .map(|(pin, rising, delay)| ((pin.to_string(), rising), crate::arcs::delay::Transition { delay: delay * 1e-9, slew: 0.05e-9 }))
                .collect();
            (Task::ClockDelay { scan: Some(scan), row: 0, slew: 1e-10, loads: vec![1e-14] }, Output::Delay(vec![transitions]))
        };
        for results in [vec![at(false, 0.30, 0.32), at(true, 0.31, 0.30)], vec![at(true, 0.31, 0.30), at(false, 0.30, 0.32)]] {
            let values = delay_values(&cell, "Q CLK rising_edge", &points, results).unwrap();
            let delays: Vec<f64> = values[0].iter().step_by(2).copied().collect();
            assert_eq!(delays.iter().map(|d| (d * 1000.0).round()).collect::<Vec<_>>(), [320.0, 310.0, 310.0, 320.0]);
        }
    }

    #[test]
    fn clock_histories_are_placed_by_their_own_history_in_either_order() {
        let points = vec![vec![0.1, 0.2]];
        let histories: Vec<Condition> = History::both(1e-11).into_iter().map(|history| Condition { history, scan: None }).collect();
        let task = |c: Condition| Task::Constraint { kind: Kind::Recovery, pin: 0, history: c.history, scan: c.scan, row: 0, slews: vec![vec![(1e-10, 2e-10)]], start: Start::wide(0.0) };
        let rest = || (task(histories[0]), Output::Constraint(vec![vec![100.0]]));
        let pulse = || (task(histories[1]), Output::Constraint(vec![vec![125.0]]));
        for results in [vec![rest(), pulse()], vec![pulse(), rest()]] {
            assert_eq!(constraint_values("RESET_B recovery_rising", &points, &histories, results).unwrap(), vec![vec![0.125, 0.1, 0.125]]);
        }
        let error = constraint_values("RESET_B recovery_rising", &points, &histories, vec![rest()]).unwrap_err().to_string();
        assert!(error.contains("1 of 2 searched conditions"), "{error}");
    }

    #[test]
    fn pulse_widths_are_placed_by_their_side_state_in_either_order() {
        let points = vec![vec![0.1], vec![0.5]];
        let states = [SideState { stored: false, clock: false, data: true, scan: None }, SideState { stored: true, clock: false, data: false, scan: None }];
        let task = |state: SideState| Task::Pulse { pulse: Pulse::ClockHigh, state, slews: vec![1e-10, 5e-10], loads: vec![5e-16], starts: Vec::new() };
        let first = || (task(states[0]), Output::Pulse(vec![(300.0, false), (900.0, true)]));
        let second = || (task(states[1]), Output::Pulse(vec![(320.0, false), (850.0, false)]));
        for results in [vec![first(), second()], vec![second(), first()]] {
            assert_eq!(pulse_values("CLK high pulse width", &points, &states, results).unwrap(), vec![vec![0.32, 0.3, 0.32], vec![0.9, 0.9, 0.85]]);
        }
        let error = pulse_values("CLK high pulse width", &points, &states, vec![first()]).unwrap_err().to_string();
        assert!(error.contains("CLK high pulse width at [0.100000] came back with 1 of 2 side states"), "{error}");
    }

    #[test]
    fn failing_evaluation_is_an_error() {
        let eval = |_: &[Vec<f64>], _: &[Option<Vec<f64>>]| -> Result<Vec<f64>> { bail!("ngspice failed") };
        assert!(refine(vec![vec![0.0, 1.0]], eval, None).is_err());
        let short = |_: &[Vec<f64>], _: &[Option<Vec<f64>>]| -> Result<Vec<f64>> { Ok(vec![]) };
        assert!(refine(vec![vec![0.0, 1.0]], short, None).is_err());
    }
}
