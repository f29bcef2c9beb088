/// Index of the slowest side state at one point: the largest delay.
pub fn slowest(delays: &[f64]) -> anyhow::Result<usize> {
    if delays.is_empty() {
        anyhow::bail!("no side-state delay to pick from");
    }
    if let Some(bad) = delays.iter().find(|d| !d.is_finite()) {
        anyhow::bail!("a side-state delay is {bad}, not a finite value");
    }
    let mut best = 0;
    for (k, d) in delays.iter().enumerate() {
        if *d > delays[best] {
            best = k;
        }
    }
    Ok(best)
}

/// Largest relative spread between side states at any point of a set of
/// tables (one table a state, same shape).
pub fn spread(tables: &[Vec<Vec<f64>>]) -> f64 {
    let mut worst: f64 = 0.0;
    if tables.is_empty() {
        return 0.0;
    }
    for i in 0..tables[0].len() {
        for j in 0..tables[0][i].len() {
            let values: Vec<f64> = tables.iter().map(|t| t[i][j]).collect();
            let high = values.iter().cloned().fold(f64::MIN, f64::max);
            let low = values.iter().cloned().fold(f64::MAX, f64::min);
            if high.abs() > 0.0 {
                worst = worst.max((high - low) / high.abs());
            }
        }
    }
    worst
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn slowest_in_both_orders() {
        assert_eq!(slowest(&[0.10, 0.12]).unwrap(), 1);
        assert_eq!(slowest(&[0.12, 0.10]).unwrap(), 0);
        assert_eq!(slowest(&[0.05, 0.12, 0.07]).unwrap(), 1);
    }

    #[test]
    fn slowest_with_negative_delays() {
        assert_eq!(slowest(&[-0.02, -0.01]).unwrap(), 1);
        assert_eq!(slowest(&[-0.01, -0.02]).unwrap(), 0);
    }

    #[test]
    fn delays_that_are_not_finite_or_missing_fail() {
        assert!(slowest(&[f64::NAN, 0.2, 0.1]).is_err());
        assert!(slowest(&[0.2, 0.1, f64::NAN]).is_err());
        assert!(slowest(&[0.2, f64::INFINITY]).is_err());
        assert!(slowest(&[]).is_err());
    }

    #[test]
    fn spread_of_states() {
        let a = vec![vec![1.0, 2.0]];
        let b = vec![vec![1.0, 2.1]];
        assert!((spread(&[a.clone(), b.clone()]) - 0.1 / 2.1).abs() < 1e-12);
        assert!((spread(&[b, a]) - 0.1 / 2.1).abs() < 1e-12);
    }
}
