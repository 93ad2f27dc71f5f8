// Threshold shift

use anyhow::{bail, Result};

/// Long-term NBTI prediction of the domino paper (section 2, Eq. 1).
pub const B: f64 = 3.9e-3;
pub const N: f64 = 0.16;

pub const SECONDS_PER_YEAR: f64 = 365.25 * 86400.0;

/// Largest shift the model is taken to give (V). A larger one is far outside
/// the shifts that the paper fits and that jostle characterises.
pub const LARGEST_SHIFT: f64 = 1.0;

/// dVth = b * (alpha * t)^n in volts, with the constants as the paper gives them.
pub fn dvth(alpha: f64, seconds: f64) -> Result<f64> {
    if !alpha.is_finite() || !(0.0..=1.0).contains(&alpha) {
        bail!("stress probability alpha must lie in [0, 1], got {alpha}");
    }
    if seconds.is_infinite() && seconds > 0.0 {
        bail!("stress time is infinite");
    }
    if !seconds.is_finite() || seconds < 0.0 {
        bail!("stress time must be at least 0 s, got {seconds}");
    }
    let shift = B * (alpha * seconds).powf(N);
    if shift > LARGEST_SHIFT {
        bail!("the shift of {shift:.4e} V at alpha {alpha} and {seconds:e} s is above {LARGEST_SHIFT} V, outside the model");
    }
    Ok(shift)
}

/// Stress time in seconds after which a pMOS at stress probability `alpha` reaches `shift` (V).
pub fn time_to_shift(shift: f64, alpha: f64) -> f64 {
    (shift / B).powf(1.0 / N) / alpha
}

pub fn years_to_seconds(years: f64) -> Result<f64> {
    if !years.is_finite() || years < 0.0 {
        bail!("lifetime must be at least 0 years, got {years}");
    }
    let seconds = years * SECONDS_PER_YEAR;
    if seconds.is_infinite() {
        bail!("a lifetime of {years:e} years is an infinite stress time in seconds");
    }
    Ok(seconds)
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
    fn a_shift_above_one_volt_is_outside_the_model() {
        // 1 V at alpha 1 is reached at (1 / b)^(1 / n) seconds
        let limit = (1.0 / B).powf(1.0 / N);
        println!("1 V at {limit:e} s");
        assert!(dvth(1.0, limit * 0.999).unwrap() < 1.0);
        let message = dvth(1.0, limit * 1.001).unwrap_err().to_string();
        assert!(message.contains("is above 1 V, outside the model"), "{message}");
        assert!(dvth(0.5, 1e300).unwrap_err().to_string().contains("outside the model"));
        assert_eq!(dvth(0.0, 1e300).unwrap(), 0.0);
    }

    #[test]
    fn the_time_to_a_shift_gives_that_shift_back() {
        // 66.5 mV at alpha 0.5 is reached near 1e8 s
        let seconds = time_to_shift(dvth(0.5, 1e8).unwrap(), 0.5);
        assert!((seconds / 1e8 - 1.0).abs() < 1e-9, "{seconds}");
        assert!((time_to_shift(0.08, 1.0) * 0.5 - time_to_shift(0.08, 2.0)).abs() < 1e-3);
    }

    #[test]
    fn an_infinite_time_is_named() {
        assert_eq!(dvth(0.5, f64::INFINITY).unwrap_err().to_string(), "stress time is infinite");
        assert!(dvth(0.5, f64::NEG_INFINITY).unwrap_err().to_string().contains("at least 0 s"));
        let message = years_to_seconds(1e302).unwrap_err().to_string();
        assert_eq!(message, "a lifetime of 1e302 years is an infinite stress time in seconds");
        assert!(years_to_seconds(1e300).unwrap().is_finite());
    }

    #[test]
    fn garbled_number_fails() {
        assert!(number("--alpha", "0.5x").is_err());
        assert!(number("--alpha", "").is_err());
        assert!(number("--t", "inf").is_err());
        assert_eq!(number("--t", "1e8").unwrap(), 1e8);
    }
}
