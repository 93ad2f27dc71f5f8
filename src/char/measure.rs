// Decks, runs and measurements

use crate::kit::Corner;
use crate::liberty::header::Header;
use crate::spice::{deck, run};
use anyhow::{bail, Context, Result};
use indicatif::{ProgressBar, ProgressStyle};
use rayon::prelude::*;
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const ARC_TEMPLATE: &str = include_str!("../../templates/arc.sp");
pub const PINCAP_TEMPLATE: &str = include_str!("../../templates/pincap.sp");

/// What every deck of one cell shares.
pub struct Bench {
    pub cell: String,
    pub corner: Corner,
    pub header: Header,
    /// model section text, loaded in place of `.lib`
    pub models: String,
    pub model_key: String,
    /// aged subcircuit text with its shift parameters
    pub netlist: String,
    pub ports: Vec<String>,
    pub shift_parameters: Vec<String>,
    pub run_root: PathBuf,
    /// multiplies every transient step; 1 except in the step convergence test
    pub step_scale: f64,
}

/// One simulated grid point of one side state.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub slew: f64,
    pub load: f64,
    pub shift: f64,
}

/// Output edges of one point: the input rises first, then falls.
#[derive(Clone, Copy, Debug, Default, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Edges {
    pub rise_delay: f64,
    pub fall_delay: f64,
    pub rise_slew: f64,
    pub fall_slew: f64,
}

/// A deck to run: its text and how many points it holds.
pub struct Job {
    pub text: String,
    pub points: usize,
}

impl Bench {
    fn node(&self, port: &str) -> String {
        match port.to_ascii_uppercase().as_str() {
            "VPWR" | "VPB" => "vpwr".into(),
            "VGND" | "VNB" => "vgnd".into(),
            _ => port.to_string(),
        }
    }

    fn common(&self, related: &str, pin: &str, sides: &BTreeMap<String, bool>) -> BTreeMap<&'static str, String> {
        let vdd = self.corner.vdd;
        let ports: Vec<String> = self.ports.iter().map(|p| self.node(p)).collect();
        let shifts: Vec<String> = self.shift_parameters.iter().map(|name| format!("{name}={{shift}}")).collect();
        let sides: Vec<String> = sides
            .iter()
            .map(|(name, high)| format!("vside_{name} {name} 0 {}", if *high { vdd } else { 0.0 }))
            .collect();
        BTreeMap::from([
            ("cell", self.cell.clone()),
            ("related", related.to_string()),
            ("pin", pin.to_string()),
            ("models", self.models.clone()),
            ("netlist", self.netlist.clone()),
            ("temp", format!("{}", self.corner.temp)),
            ("vdd", format!("{vdd}")),
            ("sides", sides.join("\n")),
            ("ports", ports.join(" ")),
            ("shifts", shifts.join(" ")),
        ])
    }

    /// Time from the first input edge until the output has settled, generous for
    /// the weakest kit driver at the largest load.
    pub fn settle(slew: f64, load: f64, ramp_per_slew: f64) -> f64 {
        0.3e-9 + 1.5 * slew * ramp_per_slew + 80e3 * load
    }

    /// Largest transient step: the measurement interpolates between time points,
    /// so the step follows the fastest edge expected at the point.
    pub fn step(slew: f64, load: f64) -> f64 {
        ((slew + 20e3 * load) / 10.0).clamp(1e-12, 10e-12)
    }

    /// A delay and slew deck over `points` for the arc `related` to `pin`, the
    /// output rising on the input's rise when `positive`.
    pub fn arc_deck(&self, related: &str, pin: &str, sides: &BTreeMap<String, bool>, positive: bool, points: &[Point]) -> Result<Job> {
        let h = &self.header;
        let vdd = self.corner.vdd;
        let ramp_per_slew = ramp_per_slew(h)?;
        let mut lines = Vec::new();
        for (k, point) in points.iter().enumerate() {
            let first = 0.1e-9;
            let second = first + Self::settle(point.slew, point.load, ramp_per_slew);
            let stop = second + Self::settle(point.slew, point.load, ramp_per_slew);
            let (out_first, out_second) = if positive { ("rise", "fall") } else { ("fall", "rise") };
            let threshold = |edge: &str| if edge == "rise" { h.output_threshold_rise } else { h.output_threshold_fall } * vdd;
            let slew_pair = |edge: &str| {
                if edge == "rise" {
                    (h.slew_lower_rise * vdd, h.slew_upper_rise * vdd)
                } else {
                    (h.slew_upper_fall * vdd, h.slew_lower_fall * vdd)
                }
            };
            let (a1, b1) = slew_pair(out_first);
            let (a2, b2) = slew_pair(out_second);
            lines.push(format!(
                "alterparam slew={:e}\nalterparam cload={:e}\nalterparam shift={}\nalterparam tfirst={first:e}\nalterparam tsecond={second:e}\nreset\ntran {:e} {stop:e}\n\
                 meas tran jm{k}_d1 trig v({related}) val={:.4} rise=1 targ v({pin}) val={:.4} {out_first}=1\n\
                 meas tran jm{k}_s1 trig v({pin}) val={a1:.4} {out_first}=1 targ v({pin}) val={b1:.4} {out_first}=1\n\
                 meas tran jm{k}_d2 trig v({related}) val={:.4} fall=1 targ v({pin}) val={:.4} {out_second}=1 td={second:e}\n\
                 meas tran jm{k}_s2 trig v({pin}) val={a2:.4} {out_second}=1 td={second:e} targ v({pin}) val={b2:.4} {out_second}=1 td={second:e}\n\
                 meas tran jm{k}_v1 find v({pin}) at={second:e}\n\
                 meas tran jm{k}_v2 find v({pin}) at={:e}",
                point.slew,
                point.load,
                point.shift,
                Self::step(point.slew, point.load) * self.step_scale,
                h.input_threshold_rise * vdd,
                threshold(out_first),
                h.input_threshold_fall * vdd,
                threshold(out_second),
                stop - 1e-12,
            ));
        }
        let mut values = self.common(related, pin, sides);
        values.insert("ramp_per_slew", format!("{ramp_per_slew}"));
        values.insert("points", lines.join("\n"));
        Ok(Job { text: deck::fill(ARC_TEMPLATE, &values)?, points: points.len() })
    }

    /// Read the edges of an arc deck's points; a missing or unsettled point is an error.
    pub fn arc_results(&self, stdout: &str, positive: bool, count: usize) -> Result<Vec<Edges>> {
        let found = run::measures(stdout, "jm")?;
        let vdd = self.corner.vdd;
        let mut out = Vec::with_capacity(count);
        for k in 0..count {
            let get = |name: &str| {
                found.get(&format!("jm{k}_{name}")).copied().with_context(|| format!("measurement jm{k}_{name} missing from the ngspice output"))
            };
            let (d1, s1, d2, s2, v1, v2) = (get("d1")?, get("s1")?, get("d2")?, get("s2")?, get("v1")?, get("v2")?);
            // the output must have reached its rail before each next edge
            let (rail1, rail2) = if positive { (vdd, 0.0) } else { (0.0, vdd) };
            if (v1 - rail1).abs() > 0.01 * vdd || (v2 - rail2).abs() > 0.01 * vdd {
                bail!("point {k}: output not settled ({v1:.3} V and {v2:.3} V against rails {rail1} V and {rail2} V)");
            }
            if d1 <= 0.0 && d1.abs() > 1e-9 || s1 <= 0.0 || s2 <= 0.0 {
                bail!("point {k}: unphysical delay or slew ({d1:e}, {s1:e}, {s2:e})");
            }
            let edges = if positive {
                Edges { rise_delay: d1, rise_slew: s1, fall_delay: d2, fall_slew: s2 }
            } else {
                Edges { fall_delay: d1, fall_slew: s1, rise_delay: d2, rise_slew: s2 }
            };
            out.push(edges);
        }
        Ok(out)
    }

    /// A pin capacitance deck: charge delivered by the input source over each
    /// swing, at every shift.
    pub fn pincap_deck(&self, related: &str, pin: &str, sides: &BTreeMap<String, bool>, slew: f64, load: f64, shifts: &[f64]) -> Result<Job> {
        let h = &self.header;
        let ramp = slew * ramp_per_slew(h)?;
        let settle = 0.3e-9 + 1.5 * ramp + 80e3 * load;
        let second = 0.1e-9 + settle;
        let stop = second + settle;
        let mut lines = Vec::new();
        for (k, shift) in shifts.iter().enumerate() {
            lines.push(format!(
                "alterparam shift={shift}\nreset\ntran {:e} {stop:e}\n\
                 meas tran jc{k}_qr integ i(vin) from=0 to={second:e}\n\
                 meas tran jc{k}_qf integ i(vin) from={second:e} to={stop:e}",
                Self::step(slew, load) * self.step_scale
            ));
        }
        let mut values = self.common(related, pin, sides);
        values.insert("ramp", format!("{ramp:e}"));
        values.insert("cload", format!("{load:e}"));
        values.insert("tsecond", format!("{second:e}"));
        values.insert("points", lines.join("\n"));
        Ok(Job { text: deck::fill(PINCAP_TEMPLATE, &values)?, points: shifts.len() })
    }

    /// (rise, fall) capacitance for each shift, in farads.
    pub fn pincap_results(&self, stdout: &str, count: usize) -> Result<Vec<(f64, f64)>> {
        let found = run::measures(stdout, "jc")?;
        let vdd = self.corner.vdd;
        (0..count)
            .map(|k| {
                let get = |name: &str| {
                    found.get(&format!("jc{k}_{name}")).copied().with_context(|| format!("measurement jc{k}_{name} missing from the ngspice output"))
                };
                // the source delivers negative current into the pin on a rise
                let rise = get("qr")?.abs() / vdd;
                let fall = get("qf")?.abs() / vdd;
                if !(rise > 0.0 && fall > 0.0) {
                    bail!("shift {k}: zero charge on the input");
                }
                Ok((rise, fall))
            })
            .collect()
    }
}

/// Rail-to-rail ramp time per second of table slew. The decks drive both input
/// edges with one ramp, so a header whose rise and fall slew thresholds differ
/// is refused rather than measured on the wrong edge.
pub fn ramp_per_slew(header: &Header) -> Result<f64> {
    let rise = header.slew_upper_rise - header.slew_lower_rise;
    let fall = header.slew_upper_fall - header.slew_lower_fall;
    if (rise - fall).abs() > 1e-9 {
        bail!("rise and fall slew thresholds span {:.1}% and {:.1}% of the swing; jostle drives both edges with one ramp", rise * 100.0, fall * 100.0);
    }
    Ok(header.slew_derate / rise)
}

/// Key of a deck's cached output: the deck text and the model file's path and size.
pub fn cache_key(text: &str, model_key: &str) -> String {
    let mut hash = Sha256::new();
    hash.update(text.as_bytes());
    hash.update(model_key.as_bytes());
    hash.finalize().iter().map(|byte| format!("{byte:02x}")).collect()
}

/// Run the decks on the current rayon pool, each worker in its own run folder,
/// and return their outputs in order. A deck whose text was run before is read
/// from the cache.
pub fn run_all(jobs: &[Job], model_key: &str, run_root: &Path, label: &str) -> Result<Vec<String>> {
    let cache = run_root.join("cache");
    std::fs::create_dir_all(&cache)?;
    let total: usize = jobs.iter().map(|job| job.points).sum();
    let bar = ProgressBar::new(total as u64);
    bar.set_style(ProgressStyle::with_template("{msg} [{bar:30}] {pos}/{len} points, {elapsed}").unwrap_or(ProgressStyle::default_bar()));
    bar.set_message(format!("{label}: {} decks", jobs.len()));
    let outputs: Vec<Result<String>> = jobs
        .par_iter()
        .map(|job| {
            let key = cache_key(&job.text, model_key);
            let cached = cache.join(format!("{key}.out"));
            if let Ok(text) = std::fs::read_to_string(&cached) {
                bar.inc(job.points as u64);
                return Ok(text);
            }
            let worker = rayon::current_thread_index().unwrap_or(0);
            let folder = run_root.join(format!("worker{worker}"));
            let started = std::time::Instant::now();
            let stdout = run::ngspice(&job.text, &folder)?;
            let seconds = started.elapsed().as_secs_f64();
            std::fs::write(&cached, &stdout)?;
            // record deck times for the benchmark
            use std::io::Write;
            if let Ok(mut log) = std::fs::OpenOptions::new().create(true).append(true).open(run_root.join("times.tsv")) {
                let _ = writeln!(log, "{seconds:.3}\t{}", job.points);
            }
            bar.inc(job.points as u64);
            Ok(stdout)
        })
        .collect();
    bar.finish_and_clear();
    outputs.into_iter().collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::header;

    fn bench() -> Bench {
        let corner = crate::kit::corner("tt").unwrap();
        Bench {
            cell: "sky130_fd_sc_hd__inv_1".into(),
            header: header::read_header(&crate::kit::liberty(&corner.header)).unwrap(),
            corner,
            models: String::new(),
            model_key: String::new(),
            netlist: String::new(),
            ports: vec!["A".into(), "VGND".into(), "VNB".into(), "VPB".into(), "VPWR".into(), "Y".into()],
            shift_parameters: vec!["dvth_x0".into()],
            run_root: PathBuf::from("unused"),
            step_scale: 1.0,
        }
    }

    fn output(v1: f64, v2: f64) -> String {
        format!(
            "Circuit: test\njm0_d1              =  2.0e-11 targ=  1e-10 trig=  8e-11\njm0_s1 = 1.5e-11\njm0_d2 = 3.0e-11\njm0_s2 = 2.5e-11\njm0_v1 = {v1}\njm0_v2 = {v2}\n"
        )
    }

    #[test]
    fn negative_arc_takes_the_fall_first() {
        let edges = bench().arc_results(&output(0.0, 1.8), false, 1).unwrap();
        assert_eq!(edges[0], Edges { fall_delay: 2.0e-11, fall_slew: 1.5e-11, rise_delay: 3.0e-11, rise_slew: 2.5e-11 });
        let edges = bench().arc_results(&output(1.8, 0.0), true, 1).unwrap();
        assert_eq!(edges[0], Edges { rise_delay: 2.0e-11, rise_slew: 1.5e-11, fall_delay: 3.0e-11, fall_slew: 2.5e-11 });
    }

    #[test]
    fn settling_limit_is_one_percent_of_the_supply() {
        assert!(bench().arc_results(&output(0.0179, 1.8), false, 1).is_ok());
        assert!(bench().arc_results(&output(0.0181, 1.8), false, 1).is_err());
        assert!(bench().arc_results(&output(0.0, 1.7819), false, 1).is_err());
    }

    #[test]
    fn missing_or_garbled_measurements_fail() {
        let text = output(0.0, 1.8);
        let missing = text.replace("jm0_s2 = 2.5e-11\n", "");
        assert!(bench().arc_results(&missing, false, 1).is_err());
        let garbled = text.replace("jm0_s2 = 2.5e-11", "jm0_s2 = failed");
        assert!(bench().arc_results(&garbled, false, 1).is_err());
        assert!(bench().arc_results(&text, false, 2).is_err());
        assert!(bench().pincap_results("jc0_qr = -3.6e-15\n", 1).is_err());
        let caps = bench().pincap_results("jc0_qr = -3.6e-15\njc0_qf = 3.2e-15\n", 1).unwrap();
        assert!((caps[0].0 - 2.0e-15).abs() < 1e-20 && (caps[0].1 - 3.2e-15 / 1.8).abs() < 1e-20);
    }

    #[test]
    fn one_ramp_serves_both_edges_only_when_thresholds_match() {
        let mut header = bench().header;
        assert!((ramp_per_slew(&header).unwrap() - 1.0 / 0.6).abs() < 1e-12);
        header.slew_upper_fall = 0.8001;
        assert!(ramp_per_slew(&header).is_err());
        header.slew_upper_fall = 0.8;
        header.slew_lower_rise = 0.1999;
        assert!(ramp_per_slew(&header).is_err());
    }

    #[test]
    fn deck_carries_thresholds_and_shift_parameters() {
        let sides = BTreeMap::new();
        let job = bench().arc_deck("A", "Y", &sides, false, &[Point { slew: 1e-11, load: 5e-16, shift: 0.05 }]).unwrap();
        assert!(job.text.starts_with("* jostle delay and slew deck"));
        assert!(job.text.contains("xdut A vgnd vgnd vpwr vpwr Y sky130_fd_sc_hd__inv_1 dvth_x0={shift}"));
        assert!(job.text.contains("alterparam shift=0.05"));
        assert!(job.text.contains("trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1"));
        assert!(job.text.contains("trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1"));
    }
}
