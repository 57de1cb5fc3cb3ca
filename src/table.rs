use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Axis {
    pub variable: String,
    pub index: Vec<f64>,
}

// A lookup table of one or two axes. Values are row-major: the first axis is the outer one,
// as Liberty's values() rows are.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Table {
    pub axes: Vec<Axis>,
    pub values: Vec<f64>,
}

// Index values as the tables print them, for comments and grid files too.
pub fn six_decimals(value: f64) -> String {
    format!("{:.6}", value + 0.0)
}

impl Axis {
    #[cfg(test)]
    pub fn new(variable: &str, index: Vec<f64>) -> Axis {
        Axis {
            variable: variable.to_string(),
            index,
        }
    }

    fn check(&self) -> Result<()> {
        if self.variable.is_empty() {
            bail!("table axis has no variable name");
        }
        if self.index.len() < 2 {
            bail!(
                "axis {} has {} index points, at least 2 are needed",
                self.variable,
                self.index.len()
            );
        }
        if let Some(bad) = self.index.iter().find(|x| !x.is_finite()) {
            bail!(
                "axis {} has a non-finite index value {}",
                self.variable,
                bad
            );
        }
        for pair in self.index.windows(2) {
            if pair[1] <= pair[0] {
                bail!(
                    "axis {} is not strictly increasing ({} then {})",
                    self.variable,
                    pair[0],
                    pair[1]
                );
            }
        }
        Ok(())
    }

    // Interval used for a coordinate: the one holding it, or the first or last interval
    // outside the grid, so the fraction runs below 0 or above 1 there.
    fn locate(&self, x: f64) -> (usize, f64) {
        let last = self.index.len() - 2;
        let lower = self.index[1..=last]
            .iter()
            .take_while(|&&point| point <= x)
            .count();
        let (x0, x1) = (self.index[lower], self.index[lower + 1]);
        (lower, (x - x0) / (x1 - x0))
    }
}

impl Table {
    pub fn new(axes: Vec<Axis>, values: Vec<f64>) -> Result<Table> {
        let table = Table { axes, values };
        table.check()?;
        Ok(table)
    }

    #[cfg(test)]
    pub fn from_fn(axes: Vec<Axis>, mut f: impl FnMut(&[f64]) -> Result<f64>) -> Result<Table> {
        check_axes(&axes)?;

        let mut values = Vec::with_capacity(axes.iter().map(|a| a.index.len()).product());
        match axes.as_slice() {
            [only] => {
                for &x in &only.index {
                    values.push(f(&[x])?);
                }
            }
            [outer, inner] => {
                for &x in &outer.index {
                    for &y in &inner.index {
                        values.push(f(&[x, y])?);
                    }
                }
            }
            _ => unreachable!("axis count checked above"),
        }

        Table::new(axes, values)
    }

    pub fn check(&self) -> Result<()> {
        check_axes(&self.axes)?;

        let expected: usize = self.axes.iter().map(|a| a.index.len()).product();
        if self.values.len() != expected {
            bail!(
                "table has {} values, its axes need {}",
                self.values.len(),
                expected
            );
        }
        if let Some(position) = self.values.iter().position(|v| !v.is_finite()) {
            bail!("table value {} is {}", position, self.values[position]);
        }
        Ok(())
    }

    pub fn axis(&self, variable: &str) -> Option<usize> {
        self.axes.iter().position(|a| a.variable == variable)
    }

    pub fn lookup(&self, x: &[f64]) -> Result<f64> {
        self.check()?;
        if x.len() != self.axes.len() {
            bail!(
                "table lookup given {} coordinates for {} axes",
                x.len(),
                self.axes.len()
            );
        }
        if let Some(bad) = x.iter().find(|v| !v.is_finite()) {
            bail!("table lookup coordinate {} is not finite", bad);
        }

        // Bilinear in the index values, linear outside the grid
        match self.axes.as_slice() {
            [only] => {
                let (i, t) = only.locate(x[0]);
                Ok(self.values[i] * (1.0 - t) + self.values[i + 1] * t)
            }
            [outer, inner] => {
                let (i, t) = outer.locate(x[0]);
                let (j, u) = inner.locate(x[1]);
                let width = inner.index.len();
                let at = |row: usize, column: usize| self.values[row * width + column];
                Ok(at(i, j) * (1.0 - t) * (1.0 - u)
                    + at(i, j + 1) * (1.0 - t) * u
                    + at(i + 1, j) * t * (1.0 - u)
                    + at(i + 1, j + 1) * t * u)
            }
            _ => unreachable!("axis count checked above"),
        }
    }

    #[cfg(test)]
    pub fn lookup_named(&self, coords: &[(&str, f64)]) -> Result<f64> {
        if coords.len() != self.axes.len() {
            bail!(
                "table lookup given {} named coordinates for axes {}",
                coords.len(),
                self.axis_names()
            );
        }

        let mut x = Vec::with_capacity(self.axes.len());
        for axis in &self.axes {
            let mut matching = coords.iter().filter(|(name, _)| *name == axis.variable);
            let (_, value) = matching.next().ok_or_else(|| {
                anyhow::anyhow!(
                    "table lookup has no coordinate for axis {} (axes {})",
                    axis.variable,
                    self.axis_names()
                )
            })?;
            if matching.next().is_some() {
                bail!("table lookup names axis {} twice", axis.variable);
            }
            x.push(*value);
        }
        self.lookup(&x)
    }

    #[cfg(test)]
    fn axis_names(&self) -> String {
        self.axes
            .iter()
            .map(|a| a.variable.as_str())
            .collect::<Vec<_>>()
            .join(", ")
    }
}

fn check_axes(axes: &[Axis]) -> Result<()> {
    if axes.is_empty() || axes.len() > 2 {
        bail!("table has {} axes, one or two are supported", axes.len());
    }
    for axis in axes {
        axis.check()?;
    }
    if axes.len() == 2 && axes[0].variable == axes[1].variable {
        bail!("table names axis {} twice", axes[0].variable);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    // v = 3*x1^2 + 7*x2 + x1*x2 + 1 on x1 = 1, 2, 4 and x2 = 10, 20, 40, 80
    //   x1 = 1:  84  164  324  644
    //   x1 = 2: 103  193  373  733
    //   x1 = 4: 159  269  489  929
    fn curved() -> Table {
        let f = |x1: f64, x2: f64| 3.0 * x1 * x1 + 7.0 * x2 + x1 * x2 + 1.0;
        Table::from_fn(
            vec![
                Axis::new("x1", vec![1.0, 2.0, 4.0]),
                Axis::new("x2", vec![10.0, 20.0, 40.0, 80.0]),
            ],
            |x| Ok(f(x[0], x[1])),
        )
        .unwrap()
    }

    fn transposed(table: &Table) -> Table {
        let rows = table.axes[0].index.len();
        let columns = table.axes[1].index.len();
        let mut values = Vec::new();
        for column in 0..columns {
            for row in 0..rows {
                values.push(table.values[row * columns + column]);
            }
        }
        Table::new(vec![table.axes[1].clone(), table.axes[0].clone()], values).unwrap()
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-9
    }

    // Points and the bilinear values worked from the grid above
    fn cases() -> Vec<(f64, f64, f64)> {
        vec![
            // grid point
            (2.0, 40.0, 373.0),
            // off the grid in both axes: (84 + 164 + 103 + 193) / 4
            (1.5, 15.0, 136.0),
            // last interval of each axis, t = 0.75, u = 0.25:
            // 0.25*0.75*373 + 0.25*0.25*733 + 0.75*0.75*489 + 0.75*0.25*929
            (3.5, 50.0, 565.0),
            // below both, t = u = -0.5:
            // 1.5*1.5*84 - 1.5*0.5*164 - 0.5*1.5*103 + 0.25*193
            (0.5, 5.0, 37.0),
            // above both, t = u = 1.5 on the last intervals:
            // 0.25*373 - 0.75*733 - 0.75*489 + 2.25*929
            (5.0, 100.0, 1267.0),
            // below x1, above x2, t = -0.5 on [1, 2], u = 1.5 on [40, 80]:
            // -0.75*324 + 2.25*644 + 0.25*373 - 0.75*733
            (0.5, 100.0, 749.5),
        ]
    }

    #[test]
    fn lookup_is_bilinear_with_extrapolation() {
        let table = curved();
        assert_eq!(table.values[0], 84.0);
        assert_eq!(table.values[11], 929.0);
        for (x1, x2, expected) in cases() {
            let got = table.lookup(&[x1, x2]).unwrap();
            assert!(close(got, expected), "({x1}, {x2}): {got} != {expected}");
        }
    }

    #[test]
    fn lookup_named_ignores_axis_order() {
        let forward = curved();
        let backward = transposed(&forward);
        assert_eq!(backward.axis("x2"), Some(0));
        assert_eq!(backward.axis("x1"), Some(1));
        assert_eq!(backward.axis("x3"), None);

        for (x1, x2, expected) in cases() {
            for table in [&forward, &backward] {
                let a = table.lookup_named(&[("x1", x1), ("x2", x2)]).unwrap();
                let b = table.lookup_named(&[("x2", x2), ("x1", x1)]).unwrap();
                assert!(close(a, expected), "({x1}, {x2}): {a} != {expected}");
                assert!(close(b, expected), "({x1}, {x2}): {b} != {expected}");
            }
        }
    }

    #[test]
    fn lookup_named_refuses_missing_and_extra_names() {
        let table = curved();
        assert!(table.lookup_named(&[("x1", 1.0)]).is_err());
        assert!(table.lookup_named(&[("x1", 1.0), ("x3", 1.0)]).is_err());
        assert!(table.lookup_named(&[("x1", 1.0), ("x1", 2.0)]).is_err());
        assert!(table
            .lookup_named(&[("x1", 1.0), ("x2", 10.0), ("x3", 1.0)])
            .is_err());
    }

    #[test]
    fn lookup_refuses_wrong_coordinate_count() {
        let table = curved();
        assert!(table.lookup(&[1.0]).is_err());
        assert!(table.lookup(&[1.0, 2.0, 3.0]).is_err());
        assert!(table.lookup(&[f64::NAN, 20.0]).is_err());
    }

    #[test]
    fn one_axis_is_linear() {
        let table = Table::new(
            vec![Axis::new("x", vec![0.0, 1.0, 3.0])],
            vec![10.0, 20.0, 60.0],
        )
        .unwrap();
        assert!(close(table.lookup(&[0.5]).unwrap(), 15.0));
        assert!(close(table.lookup(&[2.0]).unwrap(), 40.0));
        assert!(close(table.lookup(&[-1.0]).unwrap(), 0.0));
        assert!(close(table.lookup(&[4.0]).unwrap(), 80.0));
        assert!(close(table.lookup_named(&[("x", 4.0)]).unwrap(), 80.0));
    }

    #[test]
    fn garbled_tables_fail() {
        let x = || Axis::new("x", vec![1.0, 2.0, 3.0]);
        let y = || Axis::new("y", vec![1.0, 2.0]);

        assert!(Table::new(vec![x(), y()], vec![0.0; 6]).is_ok());
        assert!(Table::new(vec![x(), y()], vec![0.0; 5]).is_err());
        assert!(Table::new(vec![x(), y()], vec![0.0; 7]).is_err());
        assert!(Table::new(vec![], vec![0.0]).is_err());
        assert!(Table::new(vec![x(), y(), y()], vec![0.0; 12]).is_err());

        let flat = Axis::new("x", vec![1.0, 2.0, 2.0]);
        assert!(Table::new(vec![flat, y()], vec![0.0; 6]).is_err());
        let falling = Axis::new("x", vec![1.0, 3.0, 2.0]);
        assert!(Table::new(vec![falling, y()], vec![0.0; 6]).is_err());
        let single = Axis::new("y", vec![1.0]);
        assert!(Table::new(vec![x(), single], vec![0.0; 3]).is_err());
        let twice = Axis::new("x", vec![1.0, 2.0]);
        assert!(Table::new(vec![x(), twice], vec![0.0; 6]).is_err());

        let mut values = vec![0.0; 6];
        values[4] = f64::NAN;
        assert!(Table::new(vec![x(), y()], values).is_err());
        let mut values = vec![0.0; 6];
        values[0] = f64::INFINITY;
        assert!(Table::new(vec![x(), y()], values).is_err());
    }

    #[test]
    fn garbled_table_fails_at_lookup() {
        let mut table = curved();
        table.values.pop();
        assert!(table.lookup(&[1.0, 10.0]).is_err());
    }

    #[test]
    fn from_fn_fills_row_major_and_returns_first_error() {
        let axes = vec![
            Axis::new("x", vec![1.0, 2.0]),
            Axis::new("y", vec![10.0, 20.0, 30.0]),
        ];
        let table = Table::from_fn(axes.clone(), |p| Ok(p[0] * 100.0 + p[1])).unwrap();
        assert_eq!(table.values, vec![110.0, 120.0, 130.0, 210.0, 220.0, 230.0]);

        let mut calls = 0;
        let failed = Table::from_fn(axes.clone(), |p| {
            calls += 1;
            if p[1] == 20.0 {
                bail!("probe at {:?} failed", p);
            }
            Ok(0.0)
        });
        let message = failed.unwrap_err().to_string();
        assert!(message.contains("[1.0, 20.0]"), "{message}");
        assert_eq!(calls, 2);

        assert!(Table::from_fn(axes, |_| Ok(f64::NAN)).is_err());
    }
}
