// Threshold shift

use anyhow::{bail, Result};

/// Long-term NBTI prediction of the domino paper (section 2, Eq. 1).
pub const B: f64 = 3.9e-3;
pub const N: f64 = 0.16;

pub const SECONDS_PER_YEAR: f64 = 365.25 * 86400.0;

/// dVth = b * (alpha * t)^n in volts, with the constants as the paper gives them.
pub fn dvth(alpha: f64, seconds: f64) -> Result<f64> {
    if !alpha.is_finite() || !(0.0..=1.0).contains(&alpha) {
        bail!("stress probability alpha must lie in [0, 1], got {alpha}");
    }
    if !seconds.is_finite() || seconds < 0.0 {
        bail!("stress time must be at least 0 s, got {seconds}");
    }
    Ok(B * (alpha * seconds).powf(N))
}

pub fn years_to_seconds(years: f64) -> Result<f64> {
    if !years.is_finite() || years < 0.0 {
        bail!("lifetime must be at least 0 years, got {years}");
    }
    Ok(years * SECONDS_PER_YEAR)
}

/// Parse a number given on the command line, naming the option on failure.
pub fn number(option: &str, text: &str) -> Result<f64> {
    match text.trim().parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => bail!("{option} needs a number, got {text:?}"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn hand_value_at_half_stress_and_1e8_seconds() {
        // 3.9e-3 * (0.5e8)^0.16 = 3.9e-3 * 17.05 = 66.5 mV
        let shift = dvth(0.5, 1e8).unwrap();
        assert!((shift - 0.0665).abs() < 0.0001, "{shift}");
    }

    #[test]
    fn no_stress_gives_no_shift() {
        assert_eq!(dvth(0.0, 1e8).unwrap(), 0.0);
        assert_eq!(dvth(0.5, 0.0).unwrap(), 0.0);
    }

    #[test]
    fn alpha_and_time_limits() {
        assert!(dvth(1.0, 1e8).is_ok());
        assert!(dvth(1.0001, 1e8).is_err());
        assert!(dvth(-0.0001, 1e8).is_err());
        assert!(dvth(0.5, -1.0).is_err());
        assert!(dvth(f64::NAN, 1.0).is_err());
        assert!(years_to_seconds(-1.0).is_err());
        assert!((years_to_seconds(3.0).unwrap() - 94_672_800.0).abs() < 1e-3);
    }

    #[test]
    fn garbled_number_fails() {
        assert!(number("--alpha", "0.5x").is_err());
        assert!(number("--alpha", "").is_err());
        assert!(number("--t", "inf").is_err());
        assert_eq!(number("--t", "1e8").unwrap(), 1e8);
    }
}
