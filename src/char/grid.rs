// Table index, interpolation and point insertion

use anyhow::{bail, Result};

/// Arc bound of the specification: 5% or 2 ps, whichever is larger.
pub const BOUND_PCT: f64 = 5.0;
pub const BOUND_S: f64 = 2e-12;

/// Aged minus fresh delay must interpolate within this at a midpoint to need
/// no more points, and within the gate to be written at all.
pub const DIFFERENCE_S: f64 = 0.5e-12;
pub const DIFFERENCE_GATE_S: f64 = 1e-12;

pub fn bound(value: f64) -> f64 {
    (BOUND_PCT / 100.0 * value.abs()).max(BOUND_S)
}

/// The kit's 7-point input slew index (s).
pub const SLEW_INDEX: [f64; 7] = [0.01e-9, 0.0230506e-9, 0.0531329e-9, 0.1224745e-9, 0.2823108e-9, 0.6507428e-9, 1.5e-9];

/// A 7-point load index, geometric from 0.5 fF to `largest` as the kit's are.
pub fn load_index(largest: f64) -> Result<Vec<f64>> {
    let smallest = 0.5e-15;
    if !(largest.is_finite() && largest > smallest) {
        bail!("largest load {largest:e} F must exceed 0.5 fF");
    }
    let ratio = (largest / smallest).powf(1.0 / 6.0);
    Ok((0..7).map(|k| if k == 6 { largest } else { smallest * ratio.powi(k) }).collect())
}

/// Interval of `index` used for `x`; the first or last interval outside the range,
/// which gives linear extrapolation as OpenSTA does.
pub fn interval(index: &[f64], x: f64) -> usize {
    let last = index.len() - 2;
    (0..=last).find(|&k| x <= index[k + 1]).unwrap_or(last)
}

/// Which axes to split for a miss of `ratio` times its limit, given the
/// curvature estimates of each axis at the point (NaN where an axis has too
/// few lines to tell). The larger is split. The other is split too when
/// halving the larger alone would leave the miss over its limit and its own
/// share is over half the limit, since the error of an interval falls with
/// its width squared.
pub fn axes(ratio: f64, slew_part: f64, load_part: f64) -> (bool, bool) {
    if !(slew_part.is_finite() && load_part.is_finite()) || !(slew_part > 0.0 || load_part > 0.0) {
        return (true, true);
    }
    let (larger, smaller) = (slew_part.max(load_part), slew_part.min(load_part));
    let total = larger + smaller;
    let both = ratio * (larger / 4.0 + smaller) / total > 1.0 && ratio * smaller / total > 0.5;
    let slew_larger = slew_part >= load_part;
    (slew_larger || both, !slew_larger || both)
}

/// Bilinear interpolation of `values[slew][load]`.
pub fn bilinear(slews: &[f64], loads: &[f64], values: &[Vec<f64>], slew: f64, load: f64) -> Result<f64> {
    if slews.len() < 2 || loads.len() < 2 {
        bail!("a table needs two points on each axis");
    }
    if values.len() != slews.len() || values.iter().any(|row| row.len() != loads.len()) {
        bail!("table shape does not match its index");
    }
    let i = interval(slews, slew);
    let j = interval(loads, load);
    let u = (slew - slews[i]) / (slews[i + 1] - slews[i]);
    let v = (load - loads[j]) / (loads[j + 1] - loads[j]);
    let at = |a: usize, b: usize| values[a][b];
    Ok((1.0 - u) * (1.0 - v) * at(i, j) + u * (1.0 - v) * at(i + 1, j) + (1.0 - u) * v * at(i, j + 1) + u * v * at(i + 1, j + 1))
}

/// Quadratic interpolation through the three characterised shifts nearest `shift`.
pub fn quadratic(shifts: &[f64], values: &[f64], shift: f64) -> Result<f64> {
    if shifts.len() != values.len() || shifts.len() < 3 {
        bail!("quadratic interpolation needs three shifts with a value each");
    }
    let (lowest, highest) = (shifts[0], shifts[shifts.len() - 1]);
    if shift < lowest - 1e-12 || shift > highest + 1e-12 {
        bail!("shift {:.1} mV lies outside the characterised {:.1} to {:.1} mV", shift * 1e3, lowest * 1e3, highest * 1e3);
    }
    let three = nearest_three(shifts, shift)?;
    let mut sum = 0.0;
    for &k in &three {
        let mut weight = 1.0;
        for &m in &three {
            if m != k {
                weight *= (shift - shifts[m]) / (shifts[k] - shifts[m]);
            }
        }
        sum += weight * values[k];
    }
    Ok(sum)
}

/// Indices of the three shifts nearest `shift`, ascending; a tie goes to the lower shift.
pub fn nearest_three(shifts: &[f64], shift: f64) -> Result<[usize; 3]> {
    if shifts.len() < 3 {
        bail!("quadratic interpolation needs three shifts, got {}", shifts.len());
    }
    let mut order: Vec<usize> = (0..shifts.len()).collect();
    order.sort_by(|&a, &b| (shifts[a] - shift).abs().total_cmp(&(shifts[b] - shift).abs()).then(a.cmp(&b)));
    let mut three = [order[0], order[1], order[2]];
    three.sort();
    Ok(three)
}

/// Estimated midpoint error of linear interpolation in cell (i, j) along each
/// axis: a parabola through three neighbouring grid points on that axis, taken
/// at the interval's midpoint, against the straight line, the larger of the
/// cell's two edges.
pub fn curvature(slews: &[f64], loads: &[f64], values: &[Vec<f64>], i: usize, j: usize) -> (f64, f64) {
    let along = |index: &[f64], line: &dyn Fn(usize) -> f64, k: usize| -> f64 {
        if index.len() < 3 {
            return 0.0;
        }
        let start = if k + 2 < index.len() { k } else { k - 1 };
        let xs = [index[start], index[start + 1], index[start + 2]];
        let ys = [line(start), line(start + 1), line(start + 2)];
        let middle = 0.5 * (index[k] + index[k + 1]);
        let mut parabola = 0.0;
        for a in 0..3 {
            let mut weight = 1.0;
            for b in 0..3 {
                if a != b {
                    weight *= (middle - xs[b]) / (xs[a] - xs[b]);
                }
            }
            parabola += weight * ys[a];
        }
        let straight = line(k) + (line(k + 1) - line(k)) * (middle - index[k]) / (index[k + 1] - index[k]);
        (parabola - straight).abs()
    };
    let mut along_slew: f64 = 0.0;
    let mut along_load: f64 = 0.0;
    for column in [j, j + 1] {
        along_slew = along_slew.max(along(slews, &|s| values[s][column], i));
    }
    for row in [i, i + 1] {
        along_load = along_load.max(along(loads, &|l| values[row][l], j));
    }
    (along_slew, along_load)
}

/// Arithmetic midpoints of every interval.
pub fn midpoints(index: &[f64]) -> Vec<f64> {
    index.windows(2).map(|pair| 0.5 * (pair[0] + pair[1])).collect()
}

/// The index with the midpoints of the flagged intervals added.
pub fn insert(index: &[f64], flagged: &[usize]) -> Vec<f64> {
    let mut out = index.to_vec();
    for &k in flagged {
        if k + 1 < index.len() {
            out.push(0.5 * (index[k] + index[k + 1]));
        }
    }
    out.sort_by(f64::total_cmp);
    out.dedup_by(|a, b| (*a - *b).abs() <= 1e-6 * b.abs());
    out
}

/// Union of indices, for one index shared by every shift and state of an arc.
pub fn union(indices: &[Vec<f64>]) -> Vec<f64> {
    let mut out: Vec<f64> = indices.iter().flatten().copied().collect();
    out.sort_by(f64::total_cmp);
    out.dedup_by(|a, b| (*a - *b).abs() <= 1e-6 * b.abs());
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    // corners all differ: f = 1 + 2 s + 3 l + 5 s l on s in {0, 1, 3}, l in {0, 2, 5}
    fn table() -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
        let slews = vec![0.0, 1.0, 3.0];
        let loads = vec![0.0, 2.0, 5.0];
        let values = slews.iter().map(|&s| loads.iter().map(|&l| 1.0 + 2.0 * s + 3.0 * l + 5.0 * s * l).collect()).collect();
        (slews, loads, values)
    }

    #[test]
    fn bilinear_on_and_off_grid() {
        let (s, l, v) = table();
        assert_eq!(bilinear(&s, &l, &v, 1.0, 2.0).unwrap(), 1.0 + 2.0 + 6.0 + 10.0);
        // off the grid in both axes, first interval: the function is bilinear, so exact
        let f = |a: f64, b: f64| 1.0 + 2.0 * a + 3.0 * b + 5.0 * a * b;
        assert!((bilinear(&s, &l, &v, 0.4, 1.5).unwrap() - f(0.4, 1.5)).abs() < 1e-12);
        // last interval of both axes
        assert!((bilinear(&s, &l, &v, 2.5, 4.0).unwrap() - f(2.5, 4.0)).abs() < 1e-12);
        // outside: linear extrapolation from the last interval
        assert!((bilinear(&s, &l, &v, 4.0, 6.0).unwrap() - f(4.0, 6.0)).abs() < 1e-12);
    }

    #[test]
    fn bilinear_weights_follow_the_axes() {
        // a table that is not bilinear, so swapped axes would show
        let s = vec![0.0, 1.0];
        let l = vec![0.0, 10.0];
        let v = vec![vec![1.0, 2.0], vec![4.0, 8.0]];
        assert!((bilinear(&s, &l, &v, 0.25, 5.0).unwrap() - (0.75 * 0.5 * 1.0 + 0.25 * 0.5 * 4.0 + 0.75 * 0.5 * 2.0 + 0.25 * 0.5 * 8.0)).abs() < 1e-12);
        assert!((bilinear(&s, &l, &v, 0.75, 2.5).unwrap() - (0.25 * 0.75 * 1.0 + 0.75 * 0.75 * 4.0 + 0.25 * 0.25 * 2.0 + 0.75 * 0.25 * 8.0)).abs() < 1e-12);
    }

    #[test]
    fn bad_tables_fail() {
        let (s, l, mut v) = table();
        v[1].pop();
        assert!(bilinear(&s, &l, &v, 0.5, 0.5).is_err());
        assert!(bilinear(&s[..1], &l, &v[..1], 0.5, 0.5).is_err());
    }

    #[test]
    fn quadratic_in_shift_uses_nearest_three() {
        let shifts = [0.0, 0.02, 0.05, 0.08];
        let f = |x: f64| 100.0 + 40.0 * x + 300.0 * x * x;
        let values: Vec<f64> = shifts.iter().map(|&x| f(x)).collect();
        for x in [0.01, 0.035, 0.07, 0.08] {
            assert!((quadratic(&shifts, &values, x).unwrap() - f(x)).abs() < 1e-9, "{x}");
        }
        // a cubic term tells which three shifts were used
        let g = |x: f64| 1e5 * x * x * x;
        let values: Vec<f64> = shifts.iter().map(|&x| g(x)).collect();
        let near_top = quadratic(&shifts, &values, 0.07).unwrap();
        let from_top = quadratic(&shifts[1..], &values[1..], 0.07).unwrap();
        assert!((near_top - from_top).abs() < 1e-9);
        assert!(quadratic(&shifts, &values, 0.081).is_err());
        assert!(quadratic(&shifts, &values, -0.001).is_err());
        assert!(quadratic(&shifts[..2], &values[..2], 0.01).is_err());
    }

    #[test]
    fn bound_switches_at_40_ps() {
        assert_eq!(bound(10e-12), 2e-12);
        assert!((bound(41e-12) - 2.05e-12).abs() < 1e-18);
        assert_eq!(bound(39e-12), 2e-12);
    }

    #[test]
    fn curvature_finds_the_bent_axis() {
        let slews = vec![0.0, 1.0, 2.0, 3.0];
        let loads = vec![0.0, 1.0, 2.0];
        // quadratic in slew, linear in load
        let bent_slew: Vec<Vec<f64>> = slews.iter().map(|&s| loads.iter().map(|&l| s * s + l).collect()).collect();
        let (along_slew, along_load) = curvature(&slews, &loads, &bent_slew, 2, 1);
        assert!((along_slew - 0.25).abs() < 1e-12 && along_load.abs() < 1e-12, "{along_slew} {along_load}");
        // quadratic in load, linear in slew; last interval of both axes
        let bent_load: Vec<Vec<f64>> = slews.iter().map(|&s| loads.iter().map(|&l| s + 3.0 * l * l).collect()).collect();
        let (along_slew, along_load) = curvature(&slews, &loads, &bent_load, 2, 1);
        assert!(along_slew.abs() < 1e-12 && (along_load - 0.75).abs() < 1e-12, "{along_slew} {along_load}");
    }

    #[test]
    fn the_larger_curvature_is_split_and_the_other_when_needed() {
        // one axis explains the miss
        assert_eq!(axes(1.5, 3.0, 0.0), (true, false));
        assert_eq!(axes(1.5, 0.0, 3.0), (false, true));
        // unequal parts in both orders
        assert_eq!(axes(1.2, 3.0, 1.0), (true, false));
        assert_eq!(axes(1.2, 1.0, 3.0), (false, true));
        // halving the larger leaves 1.75 / 4 of the miss: just past the limit at 4 / 1.75
        let edge = 4.0 / 1.75;
        assert_eq!(axes(edge * 1.01, 3.0, 1.0), (true, true));
        assert_eq!(axes(edge * 0.99, 3.0, 1.0), (true, false));
        assert_eq!(axes(edge * 1.01, 1.0, 3.0), (true, true));
        assert_eq!(axes(edge * 0.99, 1.0, 3.0), (false, true));
        // a large miss leaves the small axis alone while its share is under half the limit
        assert_eq!(axes(4.41, 0.045, 0.002), (true, false));
        assert_eq!(axes(4.41, 0.002, 0.045), (false, true));
        let share = 0.5 * 47.0 / 2.0;
        assert_eq!(axes(share * 1.01, 45.0, 2.0), (true, true));
        assert_eq!(axes(share * 0.99, 45.0, 2.0), (true, false));
        // no estimate, or an axis too short to tell, splits both
        assert_eq!(axes(2.0, 0.0, 0.0), (true, true));
        assert_eq!(axes(2.0, f64::NAN, 3.0), (true, true));
        assert_eq!(axes(2.0, 3.0, f64::NAN), (true, true));
    }

    #[test]
    fn insertion_and_union() {
        let index = vec![1.0, 2.0, 4.0];
        assert_eq!(insert(&index, &[1]), vec![1.0, 2.0, 3.0, 4.0]);
        assert_eq!(insert(&index, &[0, 1, 5]), vec![1.0, 1.5, 2.0, 3.0, 4.0]);
        assert_eq!(union(&[vec![1.0, 3.0], vec![1.0, 2.0]]), vec![1.0, 2.0, 3.0]);
        assert_eq!(midpoints(&index), vec![1.5, 3.0]);
        let loads = load_index(0.1465e-12).unwrap();
        assert_eq!(loads.len(), 7);
        assert!((loads[6] - 0.1465e-12).abs() < 1e-20 && loads[0] == 0.5e-15);
        assert!(load_index(0.1e-15).is_err());
    }
}
