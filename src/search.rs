use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Probe {
    pub pass_fail: bool,
    pub second: bool,
}

impl Probe {
    // The push-out or glitch criterion counts only where Q also settled right.
    fn both(&self) -> bool {
        self.pass_fail && self.second
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct SearchOptions {
    pub resolution_ps: f64,
    pub bracket_ps: f64,
    pub max_widenings: usize,
    pub floor_ps: Option<f64>,
    pub max_steps: usize,
}

impl Default for SearchOptions {
    fn default() -> Self {
        SearchOptions {
            resolution_ps: 1.0,
            bracket_ps: 16.0,
            max_widenings: 8,
            floor_ps: None,
            max_steps: 40,
        }
    }
}

// TABLE STARTS
// A table point with its three neighbours before it finished starts from the plane through
// them with a narrow bracket. Any other point starts from its nearest finished neighbour with
// the default bracket, and the table's first point from the task's start with its own bracket:
// narrow where the start is a value interpolated in a finished table, wide otherwise.
pub const PREDICTED_BRACKET_PS: f64 = 2.0;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Start {
    pub ps: f64,
    pub bracket_ps: f64,
}

impl Start {
    pub fn wide(ps: f64) -> Start {
        Start { ps, bracket_ps: SearchOptions::default().bracket_ps }
    }

    pub fn interpolated(ps: f64) -> Start {
        Start { ps, bracket_ps: PREDICTED_BRACKET_PS }
    }
}

// `done` holds the finished rows and the finished part of the current row.
pub fn table_start(done: &[Vec<f64>], row: usize, column: usize, first: Start) -> Start {
    let at = |r: usize, c: usize| done.get(r).and_then(|values| values.get(c)).copied();
    let above = row.checked_sub(1).and_then(|r| at(r, column));
    let left = column.checked_sub(1).and_then(|c| at(row, c));
    let diagonal = row.checked_sub(1).zip(column.checked_sub(1)).and_then(|(r, c)| at(r, c));
    match (above, left, diagonal) {
        (Some(above), Some(left), Some(diagonal)) => Start { ps: above + left - diagonal, bracket_ps: PREDICTED_BRACKET_PS },
        (_, Some(left), _) => Start::wide(left),
        (Some(above), None, _) => Start::wide(above),
        _ => first,
    }
}

// A table's values row by row, each point searched from its table start.
pub fn search_table<P, F: FnMut(&P, Start) -> Result<f64>>(points: &[Vec<P>], first: Start, mut search: F) -> Result<Vec<Vec<f64>>> {
    let mut done: Vec<Vec<f64>> = Vec::with_capacity(points.len());
    for (row, row_points) in points.iter().enumerate() {
        done.push(Vec::with_capacity(row_points.len()));
        for (column, point) in row_points.iter().enumerate() {
            let value = search(point, table_start(&done, row, column, first))?;
            done[row].push(value);
        }
    }
    Ok(done)
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct SearchResult {
    pub value_ps: f64,
    pub pass_fail_ps: f64,
    pub second_ps: f64,
    pub steps: usize,
    pub at_floor: bool,
}

struct Stepper<F> {
    probe: F,
    max_steps: usize,
    taken: Vec<(f64, Probe)>,
}

impl<F: FnMut(f64) -> Result<Probe>> Stepper<F> {
    fn run(&mut self, time_ps: f64) -> Result<Probe> {
        if self.taken.len() >= self.max_steps {
            bail!(
                "search stopped after {} steps without converging",
                self.max_steps
            );
        }
        let result = (self.probe)(time_ps)
            .with_context(|| format!("search step {} at {} ps", self.taken.len() + 1, time_ps))?;
        self.taken.push((time_ps, result));
        Ok(result)
    }

    // Least simulated time at which pass_fail passed with no greater simulated time failing it.
    fn pass_fail_boundary(&self) -> Result<f64> {
        let highest_failure = self
            .taken
            .iter()
            .filter(|(_, p)| !p.pass_fail)
            .map(|(t, _)| *t)
            .fold(f64::NEG_INFINITY, f64::max);
        self.taken
            .iter()
            .filter(|(t, p)| p.pass_fail && *t > highest_failure)
            .map(|(t, _)| *t)
            .reduce(f64::min)
            .with_context(|| {
                format!(
                    "pass-fail criterion failed at {} ps, above every passing step",
                    highest_failure
                )
            })
    }
}

pub fn bisect<F: FnMut(f64) -> Result<Probe>>(
    probe: F,
    start_ps: f64,
    options: &SearchOptions,
) -> Result<SearchResult> {
    check_options(start_ps, options)?;
    let mut stepper = Stepper {
        probe,
        max_steps: options.max_steps,
        taken: Vec::new(),
    };

    // BRACKET
    let mut lo = start_ps - options.bracket_ps / 2.0;
    let mut hi = start_ps + options.bracket_ps / 2.0;
    if let Some(floor) = options.floor_ps {
        if lo < floor {
            lo = floor;
        }
        if hi <= lo {
            hi = lo + options.bracket_ps;
        }
    }

    let mut lo_probe = stepper.run(lo)?;
    if let Some(result) = floor_result(&stepper, lo, &lo_probe, options)? {
        return Ok(result);
    }
    let mut hi_probe = stepper.run(hi)?;

    let mut width = options.bracket_ps;
    let mut widenings = 0;
    loop {
        match (lo_probe.both(), hi_probe.both()) {
            (false, true) => break,
            (true, false) => bail!(
                "search passes at {} ps and fails at {} ps above it: the probe is not monotone",
                lo,
                hi
            ),
            _ if widenings == options.max_widenings => bail!(
                "no bracket found within {} widenings from {} ps (last tried {} to {} ps)",
                options.max_widenings,
                start_ps,
                lo,
                hi
            ),
            (true, true) => {
                hi = lo;
                hi_probe = lo_probe;
                lo -= width;
                if let Some(floor) = options.floor_ps {
                    lo = lo.max(floor);
                }
                lo_probe = stepper.run(lo)?;
                if let Some(result) = floor_result(&stepper, lo, &lo_probe, options)? {
                    return Ok(result);
                }
            }
            (false, false) => {
                lo = hi;
                lo_probe = hi_probe;
                hi += width;
                hi_probe = stepper.run(hi)?;
            }
        }
        width *= 2.0;
        widenings += 1;
    }

    // HALVE
    while hi - lo > options.resolution_ps {
        let middle = 0.5 * (lo + hi);
        if stepper.run(middle)?.both() {
            hi = middle;
        } else {
            lo = middle;
        }
    }

    let pass_fail_ps = stepper.pass_fail_boundary()?;
    Ok(SearchResult {
        value_ps: hi.max(pass_fail_ps),
        pass_fail_ps,
        second_ps: hi,
        steps: stepper.taken.len(),
        at_floor: false,
    })
}

fn floor_result<F>(
    stepper: &Stepper<F>,
    time_ps: f64,
    probe: &Probe,
    options: &SearchOptions,
) -> Result<Option<SearchResult>> {
    match options.floor_ps {
        Some(floor) if time_ps == floor && probe.both() => Ok(Some(SearchResult {
            value_ps: floor,
            pass_fail_ps: floor,
            second_ps: floor,
            steps: stepper.taken.len(),
            at_floor: true,
        })),
        _ => Ok(None),
    }
}

fn check_options(start_ps: f64, options: &SearchOptions) -> Result<()> {
    if !start_ps.is_finite() {
        bail!("search start {} ps is not finite", start_ps);
    }
    if !(options.resolution_ps.is_finite() && options.resolution_ps > 0.0) {
        bail!(
            "search resolution {} ps must be positive",
            options.resolution_ps
        );
    }
    if !(options.bracket_ps.is_finite() && options.bracket_ps > 0.0) {
        bail!("search bracket {} ps must be positive", options.bracket_ps);
    }
    if let Some(floor) = options.floor_ps {
        if !floor.is_finite() {
            bail!("search floor {} ps is not finite", floor);
        }
    }
    if options.max_steps < 2 {
        bail!(
            "search needs at least 2 steps, {} allowed",
            options.max_steps
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::cell::Cell;

    fn step(threshold: f64) -> impl FnMut(f64) -> Result<Probe> {
        move |t| {
            Ok(Probe {
                pass_fail: t > threshold,
                second: t > threshold,
            })
        }
    }

    fn two(pass_fail_threshold: f64, second_threshold: f64) -> impl FnMut(f64) -> Result<Probe> {
        move |t| {
            Ok(Probe {
                pass_fail: t > pass_fail_threshold,
                second: t > second_threshold,
            })
        }
    }

    #[test]
    fn step_threshold_within_resolution() {
        let result = bisect(step(37.3), 30.0, &SearchOptions::default()).unwrap();
        assert!(
            result.value_ps > 37.3 && result.value_ps <= 38.3,
            "{result:?}"
        );
        assert_eq!(result.value_ps, result.second_ps);
        assert!(!result.at_floor);
    }

    #[test]
    fn value_is_a_simulated_passing_point() {
        let seen = Cell::new(Vec::new());
        let probe = |t: f64| {
            let mut times = seen.take();
            times.push(t);
            seen.set(times);
            Ok(Probe {
                pass_fail: t > 37.3,
                second: t > 37.3,
            })
        };
        let result = bisect(probe, 30.0, &SearchOptions::default()).unwrap();
        assert!(seen.take().contains(&result.value_ps));
    }

    #[test]
    fn bracket_just_past_resolution_is_halved_once_more() {
        let wide = SearchOptions {
            bracket_ps: 1.01,
            ..SearchOptions::default()
        };
        let result = bisect(step(10.0), 10.0, &wide).unwrap();
        assert_eq!(result.steps, 3);

        let exact = SearchOptions {
            bracket_ps: 1.0,
            ..SearchOptions::default()
        };
        let result = bisect(step(10.0), 10.0, &exact).unwrap();
        assert_eq!(result.steps, 2);
        assert_eq!(result.value_ps, 10.5);
    }

    #[test]
    fn widenings_are_counted() {
        // From 0 with a 16 ps bracket the high end reaches 8 + 16 * (2^k - 1) after k
        // widenings: 2040 ps after 7, 4088 ps after 8.
        let options = SearchOptions::default();
        let result = bisect(step(4000.0), 0.0, &options).unwrap();
        assert!(
            result.value_ps > 4000.0 && result.value_ps <= 4001.0,
            "{result:?}"
        );

        let error = bisect(step(4100.0), 0.0, &options).unwrap_err();
        assert!(error.to_string().contains("8 widenings"), "{error}");

        // Downward: the low end reaches -8 - 16 * (2^k - 1)
        let result = bisect(step(-4000.0), 0.0, &options).unwrap();
        assert!(
            result.value_ps > -4000.0 && result.value_ps <= -3999.0,
            "{result:?}"
        );
        assert!(bisect(step(-4100.0), 0.0, &options).is_err());
    }

    #[test]
    fn floor_that_passes_is_the_result() {
        let options = SearchOptions {
            floor_ps: Some(10.0),
            ..SearchOptions::default()
        };
        let result = bisect(step(5.0), 12.0, &options).unwrap();
        assert_eq!(result.value_ps, 10.0);
        assert!(result.at_floor);

        // reached by widening down
        let result = bisect(step(5.0), 100.0, &options).unwrap();
        assert_eq!(result.value_ps, 10.0);
        assert!(result.at_floor);
    }

    #[test]
    fn floor_that_fails_searches_above_it() {
        let options = SearchOptions {
            floor_ps: Some(10.0),
            ..SearchOptions::default()
        };
        let lowest = Cell::new(f64::INFINITY);
        let probe = |t: f64| {
            lowest.set(lowest.get().min(t));
            Ok(Probe {
                pass_fail: t > 37.3,
                second: t > 37.3,
            })
        };
        let result = bisect(probe, 12.0, &options).unwrap();
        assert!(
            result.value_ps > 37.3 && result.value_ps <= 38.3,
            "{result:?}"
        );
        assert!(!result.at_floor);
        assert_eq!(lowest.get(), 10.0);

        // just above the threshold: the floor at 11 fails, so the search runs above it
        let options = SearchOptions {
            floor_ps: Some(11.0),
            ..SearchOptions::default()
        };
        let result = bisect(step(11.0), 11.0, &options).unwrap();
        assert!(
            result.value_ps > 11.0 && result.value_ps <= 12.0,
            "{result:?}"
        );
        assert!(!result.at_floor);
    }

    #[test]
    fn probe_error_propagates() {
        let calls = Cell::new(0);
        let probe = |t: f64| {
            calls.set(calls.get() + 1);
            if calls.get() == 4 {
                bail!("ngspice stopped");
            }
            Ok(Probe {
                pass_fail: t > 37.3,
                second: t > 37.3,
            })
        };
        let error = bisect(probe, 30.0, &SearchOptions::default()).unwrap_err();
        assert!(
            format!("{error:#}").contains("ngspice stopped"),
            "{error:#}"
        );
        assert_eq!(calls.get(), 4);
    }

    #[test]
    fn conservative_criterion_is_written() {
        let result = bisect(two(20.0, 45.0), 30.0, &SearchOptions::default()).unwrap();
        assert!(
            result.value_ps > 45.0 && result.value_ps <= 46.0,
            "{result:?}"
        );
        assert!(
            result.pass_fail_ps >= 20.0 && result.pass_fail_ps <= 45.0,
            "{result:?}"
        );
        assert_eq!(result.second_ps, result.value_ps);

        // second passes only where pass_fail passes
        let result = bisect(two(45.0, 20.0), 30.0, &SearchOptions::default()).unwrap();
        assert!(
            result.value_ps > 45.0 && result.value_ps <= 46.0,
            "{result:?}"
        );
        assert!(
            result.pass_fail_ps > 45.0 && result.pass_fail_ps <= 46.0,
            "{result:?}"
        );
    }

    #[test]
    fn non_monotone_probe_ends() {
        let options = SearchOptions::default();
        for seed in 0..50u64 {
            let calls = Cell::new(0usize);
            let probe = |t: f64| {
                calls.set(calls.get() + 1);
                let bits = (t.to_bits() ^ seed.wrapping_mul(0x9e37_79b9_7f4a_7c15))
                    .wrapping_mul(0xbf58_476d_1ce4_e5b9);
                Ok(Probe {
                    pass_fail: bits >> 63 == 1,
                    second: (bits >> 62) & 1 == 1,
                })
            };
            if let Ok(result) = bisect(probe, 30.0, &options) {
                assert!(result.steps <= options.max_steps);
            }
            assert!(calls.get() <= options.max_steps);
        }

        let calls = Cell::new(0usize);
        let alternating = |_: f64| {
            calls.set(calls.get() + 1);
            let pass = calls.get().is_multiple_of(2);
            Ok(Probe {
                pass_fail: pass,
                second: pass,
            })
        };
        assert!(bisect(alternating, 30.0, &options).is_ok());
        assert!(calls.get() <= options.max_steps);

        // a resolution the step count cannot reach
        let limited = SearchOptions {
            resolution_ps: 1e-9,
            max_steps: 12,
            ..SearchOptions::default()
        };
        let error = bisect(step(37.3), 30.0, &limited).unwrap_err();
        assert!(error.to_string().contains("12 steps"), "{error}");
    }

    #[test]
    fn warm_start_is_cheaper_than_cold() {
        let options = SearchOptions::default();
        let warm = bisect(step(37.3), 36.0, &options).unwrap();
        assert!(warm.steps <= 8, "{warm:?}");
        let warm = bisect(step(37.3), 39.0, &options).unwrap();
        assert!(warm.steps <= 8, "{warm:?}");

        let cold = bisect(step(37.3), 237.3, &options).unwrap();
        assert!(cold.steps > 8, "{cold:?}");
        assert!(cold.value_ps > 37.3 && cold.value_ps <= 38.3, "{cold:?}");
    }

    // TABLE STARTS

    fn predicted() -> SearchOptions {
        SearchOptions { bracket_ps: PREDICTED_BRACKET_PS, ..SearchOptions::default() }
    }

    #[test]
    fn prediction_off_by_more_than_its_bracket_widens_to_the_cold_value() {
        let cold = bisect(step(37.3), 0.0, &SearchOptions::default()).unwrap();
        for start in [45.0, 29.0, 38.6, 36.0] {
            let found = bisect(step(37.3), start, &predicted()).unwrap();
            assert!(found.value_ps > 37.3 && found.value_ps <= 38.3, "{start}: {found:?}");
            assert!((found.value_ps - cold.value_ps).abs() < 1.0, "{start}: {found:?} against {cold:?}");
            assert!(found.steps > 3, "{start}: a bracket of 2 ps around it holds no boundary, {found:?}");
        }
    }

    #[test]
    fn exact_prediction_converges_in_fewer_steps() {
        let found = bisect(step(37.3), 37.3, &predicted()).unwrap();
        assert_eq!(found.steps, 3, "{found:?}");
        let wide = bisect(step(37.3), 37.3, &SearchOptions::default()).unwrap();
        assert_eq!(wide.steps, 6, "{wide:?}");
        assert!(found.value_ps > 37.3 && found.value_ps <= 38.3, "{found:?}");
        assert!((found.value_ps - wide.value_ps).abs() < 1.0);
    }

    #[test]
    fn table_start_takes_the_plane_through_three_finished_neighbours() {
        // rising along the row and falling down the column, then the reverse
        let start = table_start(&[vec![10.0, 40.0], vec![-20.0]], 1, 1, Start::wide(0.0));
        assert_eq!(start, Start { ps: 10.0, bracket_ps: PREDICTED_BRACKET_PS });
        let start = table_start(&[vec![10.0, -20.0], vec![40.0]], 1, 1, Start::wide(0.0));
        assert_eq!(start, Start { ps: 10.0, bracket_ps: PREDICTED_BRACKET_PS });
        // unequal steps along both axes, in either order
        let start = table_start(&[vec![5.0, 6.0, 9.0], vec![7.0, 11.0]], 1, 2, Start::wide(0.0));
        assert_eq!(start, Start { ps: 14.0, bracket_ps: PREDICTED_BRACKET_PS });
        let start = table_start(&[vec![5.0, 7.0, 6.0], vec![9.0, 8.0]], 1, 2, Start::wide(0.0));
        assert_eq!(start, Start { ps: 7.0, bracket_ps: PREDICTED_BRACKET_PS });
    }

    #[test]
    fn one_point_table_takes_its_own_start_and_bracket() {
        let points = vec![vec![()]];
        for first in [Start::interpolated(37.1), Start::wide(37.1)] {
            let seen = Cell::new(None);
            search_table(&points, first, |_, start| {
                seen.set(Some(start));
                Ok(0.0)
            })
            .unwrap();
            assert_eq!(seen.get(), Some(first));
        }
        assert_eq!(Start::interpolated(5.0).bracket_ps, PREDICTED_BRACKET_PS);
    }

    // A start off by more than its bracket widens, in either direction, to the same value.
    #[test]
    fn interpolated_start_finds_the_cold_value_within_the_resolution() {
        let cold = bisect(step(37.3), 0.0, &SearchOptions::default()).unwrap();
        for start in [37.0, 37.6, 36.2, 38.4, 31.0, 44.0] {
            let s = Start::interpolated(start);
            let found = bisect(step(37.3), s.ps, &SearchOptions { bracket_ps: s.bracket_ps, ..SearchOptions::default() }).unwrap();
            assert!((found.value_ps - cold.value_ps).abs() < 1.0, "{start}: {found:?} against {cold:?}");
            assert!(found.value_ps > 37.3 && found.value_ps <= 38.3, "{start}: {found:?}");
        }
    }

    #[test]
    fn interpolated_start_below_the_floor_starts_at_the_floor() {
        let options = SearchOptions { bracket_ps: PREDICTED_BRACKET_PS, floor_ps: Some(50.0), ..SearchOptions::default() };
        let lowest = Cell::new(f64::INFINITY);
        let probe = |t: f64| {
            lowest.set(lowest.get().min(t));
            Ok(Probe { pass_fail: t > 60.2, second: t > 60.2 })
        };
        let found = bisect(probe, 49.0, &options).unwrap();
        assert!(found.value_ps > 60.2 && found.value_ps <= 61.2, "{found:?}");
        assert_eq!(lowest.get(), 50.0);
        // a cell that works at the floor returns the floor from one step
        let found = bisect(step(40.0), 49.5, &options).unwrap();
        assert!(found.at_floor && found.value_ps == 50.0 && found.steps == 1, "{found:?}");
    }

    #[test]
    fn table_start_with_fewer_neighbours_takes_the_nearest() {
        let wide = SearchOptions::default().bracket_ps;
        assert_eq!(table_start(&[vec![]], 0, 0, Start::wide(-120.0)), Start { ps: -120.0, bracket_ps: wide });
        // first row: the left neighbour
        assert_eq!(table_start(&[vec![3.0, 8.0]], 0, 2, Start::wide(-120.0)), Start { ps: 8.0, bracket_ps: wide });
        // first column: the point above, not the row above's last point
        assert_eq!(table_start(&[vec![3.0, 8.0, 13.0], vec![]], 1, 0, Start::wide(-120.0)), Start { ps: 3.0, bracket_ps: wide });
        assert_eq!(table_start(&[vec![3.0, 8.0, 13.0], vec![4.0, 9.0, 14.0], vec![]], 2, 0, Start::wide(-120.0)), Start { ps: 4.0, bracket_ps: wide });
    }

    // A smooth table of boundaries, searched row by row from its neighbours and as the rows were
    // searched before, each from the table's start and then from its left neighbour.
    #[test]
    fn table_row_by_row_finds_the_left_neighbour_values_in_fewer_steps() {
        let boundary = |r: usize, c: usize| -150.0 + 21.7 * r as f64 - 2.9 * (r * r) as f64 + 37.1 * c as f64 + 1.3 * (r * c) as f64;
        let points: Vec<Vec<(usize, usize)>> = (0..9).map(|r| (0..12).map(|c| (r, c)).collect()).collect();
        let steps = Cell::new(0);
        let predicted = search_table(&points, Start::wide(0.0), |&(r, c), start| {
            let options = SearchOptions { bracket_ps: start.bracket_ps, ..SearchOptions::default() };
            let found = bisect(step(boundary(r, c)), start.ps, &options)?;
            steps.set(steps.get() + found.steps);
            Ok(found.value_ps)
        })
        .unwrap();
        let predicted_steps = steps.replace(0);

        let mut left = Vec::new();
        for row in &points {
            let mut start = 0.0;
            let mut values = Vec::new();
            for &(r, c) in row {
                let found = bisect(step(boundary(r, c)), start, &SearchOptions::default()).unwrap();
                steps.set(steps.get() + found.steps);
                start = found.value_ps;
                values.push(start);
            }
            left.push(values);
        }
        let left_steps = steps.get();

        for (r, (a, b)) in predicted.iter().zip(&left).enumerate() {
            for (c, (a, b)) in a.iter().zip(b).enumerate() {
                let t = boundary(r, c);
                assert!(*a > t && *a <= t + 1.0 && (a - b).abs() < 1.0, "[{r}][{c}]: {a} and {b} for {t}");
            }
        }
        assert!(2 * predicted_steps < left_steps, "{predicted_steps} steps against {left_steps}");
    }

    #[test]
    fn table_search_error_stops_the_table() {
        let points = vec![vec![1, 2], vec![3, 4]];
        let mut seen = Vec::new();
        let error = search_table(&points, Start::wide(0.0), |&p, _| {
            seen.push(p);
            if p == 3 {
                bail!("ngspice stopped");
            }
            Ok(p as f64)
        })
        .unwrap_err();
        assert!(error.to_string().contains("ngspice stopped"));
        assert_eq!(seen, vec![1, 2, 3]);
        // a garbled neighbour gives a start the search refuses
        let start = table_start(&[vec![1.0, f64::NAN], vec![2.0]], 1, 1, Start::wide(0.0));
        assert!(bisect(step(1.0), start.ps, &SearchOptions { bracket_ps: start.bracket_ps, ..SearchOptions::default() }).is_err());
    }

    #[test]
    fn garbled_options_fail() {
        let zero = SearchOptions {
            resolution_ps: 0.0,
            ..SearchOptions::default()
        };
        assert!(bisect(step(1.0), 0.0, &zero).is_err());
        let negative = SearchOptions {
            bracket_ps: -16.0,
            ..SearchOptions::default()
        };
        assert!(bisect(step(1.0), 0.0, &negative).is_err());
        let zero = SearchOptions {
            bracket_ps: 0.0,
            ..SearchOptions::default()
        };
        assert!(bisect(step(1.0), 0.0, &zero).is_err());
        assert!(bisect(step(1.0), f64::NAN, &SearchOptions::default()).is_err());
    }
}
