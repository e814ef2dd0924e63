//! The bound on a transient by count (the specification, section 2.5: a run that does not
//! converge stops with an error naming the run): each deck sets its own bound on accepted time
//! points, one per point, and quits at it. Imports the error type.
use crate::bail;
use crate::error::Result;

/// Bound on a transient by count (the specification, section 2.5: a run that does not converge
/// stops with an error naming the run): a deck's `stop after` is `BOUND_FACTOR` times what its
/// most demanding point needs (stop time over largest step, plus every corner of its sources)
/// plus `BOUND_EXTRA`. A point that reaches it makes the deck say so and quit
/// (`sim::ngspice::BOUND_MARK`).
pub const BOUND_FACTOR: f64 = 4.0;
pub const BOUND_EXTRA: usize = 1000;

/// The bound on accepted time points of one transient (see `BOUND_FACTOR`).
pub fn time_point_bound(t_stop: f64, tmax: f64, corners: usize) -> usize {
    (BOUND_FACTOR * ((t_stop / tmax).ceil() + corners as f64)) as usize + BOUND_EXTRA
}

/// Largest bound a deck may set: ngspice writes a vector value of a million or more with an
/// exponent, which `stop after` does not read as a count.
pub const BOUND_MAX: usize = 999_999;

/// A bound within `BOUND_MAX`, or an error naming the deck.
pub fn checked_bound(b: usize, deck: &str) -> Result<usize> {
    if b > BOUND_MAX {
        bail!("deck {deck}: a point would need a bound of {b} time points, more than {BOUND_MAX}; not run");
    }
    Ok(b)
}

/// The bounds a deck sets, one per point: its `compose vbound values ... 0` line (the last 0
/// ends the list), or its one `stop after N` line.
pub fn deck_bounds(text: &str) -> Option<Vec<usize>> {
    for l in text.lines() {
        let t = l.trim();
        if let Some(rest) = t.strip_prefix("compose vbound values ") {
            let mut v = rest.split_whitespace().map(|n| n.parse::<usize>().ok()).collect::<Option<Vec<_>>>()?;
            if v.pop() != Some(0) || v.is_empty() {
                return None;
            }
            return Some(v);
        }
        if let Some(n) = t.strip_prefix("stop after ").and_then(|n| n.trim().parse().ok()) {
            return Some(vec![n]);
        }
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_bound_is_four_times_what_a_point_needs_and_stays_a_plain_count() {
        // 1 over 0.25 is 4 steps, plus 15 corners: 4 * 19 + 1000; 1.1 over 0.25 needs 5.
        assert_eq!(time_point_bound(1.0, 0.25, 15), 4 * 19 + BOUND_EXTRA);
        assert_eq!(time_point_bound(1.1, 0.25, 0), 4 * 5 + BOUND_EXTRA);
        assert_eq!(checked_bound(BOUND_MAX, "d").unwrap(), BOUND_MAX);
        let e = checked_bound(BOUND_MAX + 1, "d").unwrap_err();
        assert!(e.0.contains("deck d") && e.0.contains("1000000"), "{e}");
        assert_eq!(deck_bounds("x\ncompose vbound values 10 20 0\n"), Some(vec![10, 20]));
        assert_eq!(deck_bounds("stop after 7\n"), Some(vec![7]));
        assert_eq!(deck_bounds("compose vbound values 10 20\n"), None);
        assert_eq!(deck_bounds("compose vbound values 1e6 0\n"), None);
        assert_eq!(deck_bounds("tran 1 2\n"), None);
    }
}
