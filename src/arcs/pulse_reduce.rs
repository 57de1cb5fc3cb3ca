use anyhow::{bail, Result};

// A pulse must work in every side state, so the required width is the largest.
pub fn required(widths_ps: &[f64]) -> Result<f64> {
    largest(widths_ps, "minimum pulse width")
}

pub fn slowest(delays: &[f64]) -> Result<f64> {
    largest(delays, "delay")
}

// Recovery and removal must hold over every clock history, so the binding value is the largest.
pub fn binding(constraints_ps: &[f64]) -> Result<f64> {
    largest(constraints_ps, "constraint")
}

fn largest(values: &[f64], what: &str) -> Result<f64> {
    let Some(&first) = values.first() else {
        bail!("{} has no side states to reduce", what);
    };
    if let Some(bad) = values.iter().find(|v| !v.is_finite()) {
        bail!("{} over side states has a value of {}", what, bad);
    }
    Ok(values.iter().copied().fold(first, f64::max))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pulse_reduce_required_takes_largest_in_both_orders() {
        assert_eq!(required(&[120.0, 80.0]).unwrap(), 120.0);
        assert_eq!(required(&[80.0, 120.0]).unwrap(), 120.0);
    }

    #[test]
    fn pulse_reduce_required_three_values() {
        assert_eq!(required(&[80.0, 150.0, 120.0]).unwrap(), 150.0);
        assert_eq!(required(&[150.0, 80.0, 120.0]).unwrap(), 150.0);
        assert_eq!(required(&[80.0, 120.0, 150.0]).unwrap(), 150.0);
        assert_eq!(required(&[95.0]).unwrap(), 95.0);
    }

    #[test]
    fn pulse_reduce_required_refuses_empty_and_nan() {
        assert!(required(&[]).is_err());
        assert!(required(&[f64::NAN]).is_err());
        assert!(required(&[120.0, f64::NAN]).is_err());
        assert!(required(&[f64::NAN, 120.0]).is_err());
        assert!(required(&[80.0, f64::INFINITY]).is_err());
    }

    #[test]
    fn pulse_reduce_slowest_takes_largest_in_both_orders() {
        assert_eq!(slowest(&[310.0, 290.0]).unwrap(), 310.0);
        assert_eq!(slowest(&[290.0, 310.0]).unwrap(), 310.0);
        assert_eq!(slowest(&[290.0, 330.0, 310.0]).unwrap(), 330.0);
    }

    #[test]
    fn binding_constraint_is_the_largest_in_both_orders() {
        assert_eq!(binding(&[-158.0, -138.0]).unwrap(), -138.0);
        assert_eq!(binding(&[-138.0, -158.0]).unwrap(), -138.0);
        assert_eq!(binding(&[124.0, 149.0]).unwrap(), 149.0);
        assert_eq!(binding(&[149.0, 124.0]).unwrap(), 149.0);
        assert!(binding(&[]).is_err());
        assert!(binding(&[124.0, f64::NAN]).is_err());
    }

    #[test]
    fn pulse_reduce_slowest_refuses_empty_and_nan() {
        assert!(slowest(&[]).is_err());
        assert!(slowest(&[310.0, f64::NAN]).is_err());
        assert!(slowest(&[f64::NAN, 310.0]).is_err());
    }
}
