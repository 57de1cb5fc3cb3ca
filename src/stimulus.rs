use anyhow::{bail, Result};

// Times in seconds. A slew is the 20% to 80% time of a straight ramp, so the whole ramp
// lasts slew / 0.6.
pub const RAMP_PER_SLEW: f64 = 1.0 / 0.6;

pub fn ramp(slew: f64) -> f64 {
    slew * RAMP_PER_SLEW
}

#[derive(Clone, Debug, PartialEq)]
pub struct Edge {
    pub t50: f64,
    pub slew: f64,
    pub high: bool,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Wave {
    pub pin: String,
    pub start_high: bool,
    pub edges: Vec<Edge>,
}

impl Wave {
    pub fn steady(pin: &str, high: bool) -> Wave {
        Wave { pin: pin.to_string(), start_high: high, edges: Vec::new() }
    }

    pub fn new(pin: &str, start_high: bool) -> Wave {
        Wave::steady(pin, start_high)
    }

    pub fn to(mut self, high: bool, t50: f64, slew: f64) -> Wave {
        self.edges.push(Edge { t50, slew, high });
        self
    }

    pub fn level_at_end(&self) -> bool {
        self.edges.last().map(|e| e.high).unwrap_or(self.start_high)
    }

    // PWL corner points with strictly increasing times. Two edges that touch share their
    // corner point, which is the pulse floor; edges that overlap are refused, because ngspice
    // would quietly turn them into a full-rail pulse of another width.
    pub fn pwl(&self, vdd: f64) -> Result<Vec<(f64, f64)>> {
        let volts = |high: bool| if high { vdd } else { 0.0 };
        let mut points = vec![(0.0, volts(self.start_high))];
        let mut level = self.start_high;
        for edge in &self.edges {
            if edge.high == level {
                bail!("{}: edge at {:.4e} s does not change the level", self.pin, edge.t50);
            }
            if !(edge.slew > 0.0) {
                bail!("{}: edge at {:.4e} s has no slew", self.pin, edge.t50);
            }
            let half = ramp(edge.slew) / 2.0;
            let start = edge.t50 - half;
            let end = edge.t50 + half;
            let last = points.last().copied().unwrap_or((0.0, 0.0));
            let tolerance = 1e-16;
            if start < last.0 - tolerance {
                bail!(
                    "{}: edge at {:.4e} s starts before the previous point at {:.4e} s",
                    self.pin,
                    edge.t50,
                    last.0
                );
            }
            if start <= 0.0 {
                bail!("{}: edge at {:.4e} s starts at or before time zero", self.pin, edge.t50);
            }
            if (start - last.0).abs() > tolerance {
                points.push((start, volts(level)));
            }
            points.push((end, volts(edge.high)));
            level = edge.high;
        }
        for pair in points.windows(2) {
            if pair[1].0 <= pair[0].0 {
                bail!("{}: PWL times are not strictly increasing", self.pin);
            }
        }
        Ok(points)
    }

    pub fn source(&self) -> String {
        format!("vpin_{}", self.pin.to_ascii_lowercase())
    }

    pub fn alter(&self, vdd: f64) -> Result<String> {
        let points = self.pwl(vdd)?;
        let body: Vec<String> = points.iter().map(|(t, v)| format!("{:.6e} {:.6}", t, v)).collect();
        Ok(format!("alter @{}[pwl] = [ {} ]", self.source(), body.join(" ")))
    }

    #[cfg(test)]
    pub fn last_time(&self) -> f64 {
        self.edges.last().map(|e| e.t50 + ramp(e.slew) / 2.0).unwrap_or(0.0)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SLEW: f64 = 0.3e-9;

    fn pulse(width: f64) -> Wave {
        Wave::new("CLK", false).to(true, 2e-9, SLEW).to(false, 2e-9 + width, SLEW)
    }

    #[test]
    fn ramp_time_is_slew_over_point_six() {
        assert!((ramp(0.6e-9) - 1.0e-9).abs() < 1e-18);
    }

    #[test]
    fn pulse_at_two_ramps_has_a_flat_top() {
        let points = pulse(2.0 * ramp(SLEW)).pwl(1.8).unwrap();
        assert_eq!(points.len(), 5);
        assert!((points[2].0 - (2e-9 + 0.25e-9)).abs() < 1e-18);
        assert_eq!(points[2].1, 1.8);
        assert_eq!(points[3].1, 1.8);
    }

    #[test]
    fn pulse_at_one_ramp_shares_its_peak() {
        let points = pulse(ramp(SLEW)).pwl(1.8).unwrap();
        assert_eq!(points.len(), 4);
        assert_eq!(points[2].1, 1.8);
        assert!(points[3].0 > points[2].0);
    }

    #[test]
    fn pulse_at_half_a_ramp_is_refused() {
        assert!(pulse(0.5 * ramp(SLEW)).pwl(1.8).is_err());
    }

    #[test]
    fn edge_that_keeps_the_level_is_refused() {
        let wave = Wave::new("D", true).to(true, 1e-9, SLEW);
        assert!(wave.pwl(1.2).is_err());
    }

    #[test]
    fn edge_through_time_zero_is_refused() {
        let wave = Wave::new("D", false).to(true, 0.1e-9, SLEW);
        assert!(wave.pwl(1.2).is_err());
    }

    #[test]
    fn alter_names_the_pin_source() {
        let line = Wave::new("RESET_B", false).to(true, 1e-9, SLEW).alter(1.62).unwrap();
        assert!(line.starts_with("alter @vpin_reset_b[pwl] = [ 0.000000e0 0.000000 "));
    }
}
