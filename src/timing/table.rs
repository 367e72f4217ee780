// ----------------------------------------------------------------------
// table.rs    NLDM grids, look-up and the added-point rule
// ----------------------------------------------------------------------

use std::collections::BTreeSet;

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

// ----------------------------------------------------------------------
// Look-up
// ----------------------------------------------------------------------

/// Position of `x` on `axis`: the interval index and the fraction across it. Outside the axis
/// the first or last interval is extended, as OpenSTA does.
fn locate(axis: &[f64], x: f64) -> Result<(usize, f64)> {
    if axis.len() < 2 {
        bail!("an axis needs at least two points, not {}", axis.len());
    }
    if axis.windows(2).any(|pair| !(pair[1] > pair[0])) {
        bail!("axis {axis:?} is not strictly increasing");
    }
    let last = axis.len() - 2;
    let index = axis.windows(2).position(|pair| x <= pair[1]).unwrap_or(last).min(last);
    Ok((index, (x - axis[index]) / (axis[index + 1] - axis[index])))
}

/// Bilinear look-up of `values[i][j]` over `index_1[i]` and `index_2[j]`.
pub fn interpolate(index_1: &[f64], index_2: &[f64], values: &[Vec<f64>], x: f64, y: f64) -> Result<f64> {
    if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
        bail!("table of {} rows does not fit its {} by {} index", values.len(), index_1.len(), index_2.len());
    }
    let (i, u) = locate(index_1, x)?;
    let (j, v) = locate(index_2, y)?;
    let low = values[i][j] + (values[i][j + 1] - values[i][j]) * v;
    let high = values[i + 1][j] + (values[i + 1][j + 1] - values[i + 1][j]) * v;
    Ok(low + (high - low) * u)
}

// ----------------------------------------------------------------------
// Added points
// ----------------------------------------------------------------------

/// The between-point bound and the most points an axis may take.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Rule {
    pub relative: f64,
    pub absolute_s: f64,
    pub max_points: usize,
}

/// 5 % or 2 ps, whichever is larger, and 12 points an axis.
pub const RULE: Rule = Rule { relative: 0.05, absolute_s: 2e-12, max_points: 12 };

impl Rule {
    /// The allowed difference at a measured value.
    pub fn bound(&self, measured_s: f64) -> f64 {
        (self.relative * measured_s.abs()).max(self.absolute_s)
    }

    /// Look-up error over the bound; above 1 the point misses.
    pub fn ratio(&self, looked_up_s: f64, measured_s: f64) -> f64 {
        (looked_up_s - measured_s).abs() / self.bound(measured_s)
    }

    pub fn misses(&self, looked_up_s: f64, measured_s: f64) -> bool {
        self.ratio(looked_up_s, measured_s) > 1.0
    }
}

/// Arithmetic midpoint of every interval.
pub fn midpoints(axis: &[f64]) -> Vec<f64> {
    axis.windows(2).map(|pair| 0.5 * (pair[0] + pair[1])).collect()
}

/// The axis with the midpoints of the flagged intervals added, worst first, until the axis holds
/// `rule.max_points`. Each flag is an interval index with its worst ratio.
pub fn add_points(axis: &[f64], flagged: &[(usize, f64)], rule: &Rule) -> Result<Vec<f64>> {
    let mut order: Vec<(usize, f64)> = flagged.to_vec();
    order.sort_by(|a, b| b.1.total_cmp(&a.1).then(a.0.cmp(&b.0)));
    let mut chosen = BTreeSet::new();
    for (interval, _) in order {
        if interval + 1 >= axis.len() {
            bail!("interval {interval} is not on an axis of {} points", axis.len());
        }
        if axis.len() + chosen.len() >= rule.max_points {
            break;
        }
        chosen.insert(interval);
    }
    let mut grown = Vec::with_capacity(axis.len() + chosen.len());
    for (index, point) in axis.iter().enumerate() {
        grown.push(*point);
        if chosen.contains(&index) {
            grown.push(0.5 * (point + axis[index + 1]));
        }
    }
    Ok(grown)
}

#[cfg(test)]
mod tests {
    use super::*;

    // Corners 1, 3, 7 and 15 all differ, so a swapped axis or interval shows.
    fn table() -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
        let index_1 = vec![0.0, 1.0, 3.0];
        let index_2 = vec![0.0, 2.0, 6.0];
        let values = vec![vec![1.0, 2.0, 3.0], vec![4.0, 6.0, 7.0], vec![10.0, 12.0, 15.0]];
        (index_1, index_2, values)
    }

    #[test]
    fn grid_points_read_back() {
        let (index_1, index_2, values) = table();
        for (i, x) in index_1.iter().enumerate() {
            for (j, y) in index_2.iter().enumerate() {
                assert_eq!(interpolate(&index_1, &index_2, &values, *x, *y).unwrap(), values[i][j]);
            }
        }
    }

    #[test]
    fn off_grid_in_both_axes_and_in_the_last_interval() {
        let (index_1, index_2, values) = table();
        // last interval of both axes: x 2 is half-way from 1 to 3, y 5 three quarters from 2 to 6
        let low = 6.0 + (7.0 - 6.0) * 0.75;
        let high = 12.0 + (15.0 - 12.0) * 0.75;
        let expected = low + (high - low) * 0.5;
        assert!((interpolate(&index_1, &index_2, &values, 2.0, 5.0).unwrap() - expected).abs() < 1e-12);
        // first interval of x, last of y, and the transpose differs
        let first = 2.0 + (3.0 - 2.0) * 0.25;
        let second = 6.0 + (7.0 - 6.0) * 0.25;
        let expected = first + (second - first) * 0.5;
        assert!((interpolate(&index_1, &index_2, &values, 0.5, 3.0).unwrap() - expected).abs() < 1e-12);
        assert!((interpolate(&index_1, &index_2, &values, 3.0, 0.5).unwrap() - 10.5).abs() < 1e-12);
    }

    #[test]
    fn beyond_the_axis_extends_the_end_interval() {
        let (index_1, index_2, values) = table();
        assert!((interpolate(&index_1, &index_2, &values, 4.0, 0.0).unwrap() - 13.0).abs() < 1e-12);
    }

    #[test]
    fn garbled_tables_fail() {
        let (index_1, index_2, values) = table();
        assert!(interpolate(&index_1, &index_2[..2], &values, 1.0, 1.0).is_err());
        assert!(interpolate(&[0.0, 0.0, 1.0], &index_2, &values, 1.0, 1.0).is_err());
        assert!(interpolate(&[0.0], &index_2, &values[..1], 0.0, 1.0).is_err());
    }

    #[test]
    fn rule_just_inside_and_outside_five_percent() {
        let measured = 100e-12;
        assert!(!RULE.misses(104.99e-12, measured));
        assert!(RULE.misses(105.01e-12, measured));
        assert!(!RULE.misses(95.01e-12, measured));
        assert!(RULE.misses(94.99e-12, measured));
    }

    #[test]
    fn rule_just_inside_and_outside_two_ps() {
        let measured = 10e-12;
        assert!(!RULE.misses(11.99e-12, measured));
        assert!(RULE.misses(12.01e-12, measured));
        assert!(!RULE.misses(-11.99e-12 + 20e-12, measured));
        // a negative delay takes the same floor
        assert!(!RULE.misses(-61.9e-12, -63e-12));
        assert!(RULE.misses(-59.8e-12, -63e-12));
    }

    #[test]
    fn worst_interval_first_up_to_the_cap() {
        let axis: Vec<f64> = (0..10).map(|index| index as f64).collect();
        let flagged = [(2, 1.5), (7, 3.0), (4, 2.0)];
        let grown = add_points(&axis, &flagged, &RULE).unwrap();
        assert_eq!(grown.len(), 12);
        assert!(grown.contains(&7.5) && grown.contains(&4.5) && !grown.contains(&2.5));
        let reversed = [(4, 2.0), (7, 3.0), (2, 1.5)];
        assert_eq!(add_points(&axis, &reversed, &RULE).unwrap(), grown);
        let full: Vec<f64> = (0..12).map(|index| index as f64).collect();
        assert_eq!(add_points(&full, &[(3, 9.0)], &RULE).unwrap(), full);
        assert!(add_points(&axis, &[(9, 2.0)], &RULE).is_err());
    }

    #[test]
    fn midpoints_are_arithmetic() {
        assert_eq!(midpoints(&[0.01, 0.03, 0.07]), vec![0.02, 0.05]);
    }
}
