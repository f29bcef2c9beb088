/// A two-dimensional table: rows follow index_1 (input slew), columns index_2 (load).
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

fn bracket(index: &[f64], x: f64) -> (usize, f64) {
    if index.len() < 2 {
        return (0, 0.0);
    }
    let mut k = 0;
    while k + 2 < index.len() && x > index[k + 1] {
        k += 1;
    }
    (k, (x - index[k]) / (index[k + 1] - index[k]))
}

impl Table {
    /// Bilinear interpolation as OpenSTA does it, extrapolating from the
    /// outer intervals.
    pub fn interpolate(&self, slew: f64, load: f64) -> f64 {
        let (i, u) = bracket(&self.index_1, slew);
        let (j, v) = bracket(&self.index_2, load);
        let at = |a: usize, b: usize| {
            let row = &self.values[a.min(self.values.len() - 1)];
            row[b.min(row.len() - 1)]
        };
        let (i1, j1) = ((i + 1).min(self.index_1.len() - 1), (j + 1).min(self.index_2.len() - 1));
        let low = at(i, j) + v * (at(i, j1) - at(i, j));
        let high = at(i1, j) + v * (at(i1, j1) - at(i1, j));
        low + u * (high - low)
    }
}

/// Midpoints that refinement simulates: every interval of each axis, at the
/// first, middle and last entries of the other axis.
pub fn midpoints(index_1: &[f64], index_2: &[f64], only_1: &[usize], only_2: &[usize]) -> Vec<Midpoint> {
    let mut out = Vec::new();
    let lines = |index: &[f64]| {
        let mut v = vec![0, index.len() / 2, index.len() - 1];
        v.dedup();
        v
    };
    for &k in only_1 {
        let slew = 0.5 * (index_1[k] + index_1[k + 1]);
        for j in lines(index_2) {
            out.push(Midpoint { axis: 1, interval: k, slew, load: index_2[j] });
        }
    }
    for &k in only_2 {
        let load = 0.5 * (index_2[k] + index_2[k + 1]);
        for i in lines(index_1) {
            out.push(Midpoint { axis: 2, interval: k, slew: index_1[i], load });
        }
    }
    out
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Midpoint {
    pub axis: u8,
    pub interval: usize,
    pub slew: f64,
    pub load: f64,
}

/// Whether an interpolated value misses the simulated one by more than
/// `percent` or `ns`, whichever is larger.
pub fn misses(simulated: f64, interpolated: f64, percent: f64, ns: f64) -> bool {
    let bound = (simulated.abs() * percent / 100.0).max(ns);
    (interpolated - simulated).abs() > bound
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table() -> Table {
        // Every corner differs, and the grid is uneven
        Table {
            index_1: vec![0.01, 0.1, 1.0],
            index_2: vec![0.001, 0.01, 0.1],
            values: vec![vec![1.0, 2.0, 7.0], vec![3.0, 5.0, 11.0], vec![13.0, 17.0, 29.0]],
        }
    }

    #[test]
    fn on_grid() {
        let t = table();
        assert_eq!(t.interpolate(0.1, 0.01), 5.0);
        assert_eq!(t.interpolate(1.0, 0.1), 29.0);
        assert_eq!(t.interpolate(0.01, 0.1), 7.0);
    }

    #[test]
    fn off_grid_both_axes_last_interval() {
        let t = table();
        // slew 0.55 is halfway in the last slew interval, load 0.055 halfway in the last load one
        let by_hand = 0.25 * (5.0 + 11.0 + 17.0 + 29.0);
        assert!((t.interpolate(0.55, 0.055) - by_hand).abs() < 1e-12);
        // a quarter into the first intervals
        let (u, v) = (0.25, 0.25);
        let x = 0.01 + u * 0.09;
        let y = 0.001 + v * 0.009;
        let low = 1.0 + v * (2.0 - 1.0);
        let high = 3.0 + v * (5.0 - 3.0);
        assert!((t.interpolate(x, y) - (low + u * (high - low))).abs() < 1e-12);
    }

    #[test]
    fn off_grid_unequal_fractions_in_the_last_interval() {
        let t = table();
        // a fifth into the last slew interval, seven tenths into the last load interval
        let (u, v): (f64, f64) = (0.2, 0.7);
        let slew = 0.1 + u * 0.9;
        let load = 0.01 + v * 0.09;
        let low = 5.0 + v * (11.0 - 5.0);
        let high = 17.0 + v * (29.0 - 17.0);
        let by_hand = low + u * (high - low);
        assert!((by_hand - 12.44).abs() < 1e-9);
        assert!((t.interpolate(slew, load) - by_hand).abs() < 1e-12);

        // the same point on the transposed table gives another value
        let transposed = Table {
            index_1: t.index_1.clone(),
            index_2: t.index_2.clone(),
            values: (0..3).map(|j| (0..3).map(|i| t.values[i][j]).collect()).collect(),
        };
        assert!((transposed.interpolate(slew, load) - by_hand).abs() > 0.5);
    }

    #[test]
    fn extrapolates_past_last_point() {
        let t = table();
        // past the last load: the last interval's slope continues
        let v = t.interpolate(1.0, 0.19);
        assert!((v - (29.0 + (29.0 - 17.0))).abs() < 1e-9);
    }

    #[test]
    fn misses_just_past_bound() {
        assert!(!misses(100.0, 101.999, 2.0, 0.0008));
        assert!(misses(100.0, 102.0001, 2.0, 0.0008));
        // 0.8 ps floor on a small value
        assert!(!misses(0.010, 0.01079, 2.0, 0.0008));
        assert!(misses(0.010, 0.01081, 2.0, 0.0008));
    }

    #[test]
    fn midpoints_on_first_middle_and_last_lines() {
        let m = midpoints(&[1.0, 2.0, 4.0], &[10.0, 20.0, 40.0], &[1], &[0]);
        let points: Vec<(u8, usize, f64, f64)> = m.iter().map(|p| (p.axis, p.interval, p.slew, p.load)).collect();
        assert_eq!(
            points,
            vec![
                (1, 1, 3.0, 10.0),
                (1, 1, 3.0, 20.0),
                (1, 1, 3.0, 40.0),
                (2, 0, 1.0, 15.0),
                (2, 0, 2.0, 15.0),
                (2, 0, 4.0, 15.0),
            ]
        );
    }

    #[test]
    fn midpoints_of_a_two_point_axis_take_each_line_once() {
        let m = midpoints(&[1.0, 2.0], &[10.0, 20.0], &[0], &[]);
        let loads: Vec<f64> = m.iter().map(|p| p.load).collect();
        assert_eq!(loads, vec![10.0, 20.0]);
    }
}
