//! The transient stages of a cell's tables and their time step (the note "Kit and tool facts",
//! section "ngspice 45 with libs.tech/combined/sky130.lib.spice": tie the maximum step to the
//! faster of the input ramp and the output edge). The maximum step of a point is the faster of
//! the input's threshold-to-threshold time and the output's edge, divided by
//! `STEPS_PER_EDGE`. The output edge is not known before a run, so the stages run in order:
//! 1. `fastest_slew`: the fastest slew at every load (the step set by the input, which is then
//!    the faster); deck label `s1`;
//! 2. `slowest_slew`: the slowest slew at every load (the step set by the first stage's output
//!    edges: a slow input can give a fast output edge); deck label `s1b`;
//! 3. `slews_between`: every slew between, the step following each load's faster output edge
//!    guessed between the two (`edge_guess`), the wait the first stage's slowest edge; deck
//!    label `s2`.
//!
//! Each stage runs its points split over the workers (`run_points`); a point that fails the
//! judge (`judge`) is run again with the step from its measured edges, or with its wait
//! doubled, at most `ATTEMPTS` times; then the command stops naming the point. Imports the
//! grid, the deck, the judge and the job.
use super::grid::{Grid, Point, STEPS_PER_EDGE};
use super::job::Job;
use super::judge::{judge, ArcResult, Verdict};
use crate::bail;
use crate::error::{first_few, Result};
use crate::measure;
use crate::sim::wrdata;

/// Runs of one point at most (the first and the re-runs).
pub const ATTEMPTS: usize = 3;
/// The points of a deck whose transient failed with "Timestep too small" run again with their
/// waits longer by this fraction (`Job::run_points`).
pub const NUDGE: f64 = 0.002;
/// First-stage wait after a ramp, before any output edge is known: this plus
/// `FIRST_WAIT_OHMS` times the load (s).
const FIRST_WAIT_BASE: f64 = 5e-10;
const FIRST_WAIT_OHMS: f64 = 60e3;
/// Stage 2's guess of an output edge between the fastest and the slowest slew: this fraction of
/// the straight line between the edges measured there (`edge_guess`).
const EDGE_GUESS: f64 = 0.7;
/// Second-stage wait after a ramp: this plus `WAIT_EDGES` measured output edges (s).
const WAIT_BASE: f64 = 2e-10;
const WAIT_EDGES: f64 = 6.0;
/// What one stage measured: each point as it was last run, and each copy's result there.
pub type Measured = Vec<(Point, Vec<ArcResult>)>;

impl Job<'_> {
    /// Stage 1: the fastest slew at every load; the step is set by the input.
    pub fn fastest_slew(&self, grid: &Grid) -> Result<Measured> {
        let s0 = grid.fastest();
        let first: Vec<Point> = grid
            .run_loads()
            .iter()
            .map(|&l| grid.point(s0, l, FIRST_WAIT_BASE + FIRST_WAIT_OHMS * l * grid.cs, grid.s_in(s0) / STEPS_PER_EDGE))
            .collect();
        self.run_points("s1", &first)
    }

    /// Stage 1b: the slowest slew at every load, its step set by the output edges of stage 1
    /// (a slow input can give a fast output edge).
    pub fn slowest_slew(&self, grid: &Grid, fastest: &Measured) -> Result<Measured> {
        let sn = grid.slowest();
        let last: Vec<Point> = grid
            .run_loads()
            .iter()
            .zip(fastest)
            .map(|(&l, (_, rs))| {
                let (fast, wait_edge) = self.edges(rs);
                grid.point(sn, l, WAIT_BASE + WAIT_EDGES * wait_edge, measure::least(&[grid.s_in(sn), fast]) / STEPS_PER_EDGE)
            })
            .collect();
        self.run_points("s1b", &last)
    }

    /// Stage 2: every slew between. The step follows each load's faster output edge, guessed
    /// between the fastest and the slowest slew (`edge_guess`); a point whose measured edges
    /// are faster than its step allows is run again with the step they need.
    pub fn slews_between(&self, grid: &Grid, fastest: &Measured, slowest: &Measured) -> Result<Measured> {
        let edge_of: Vec<(f64, f64)> = fastest.iter().map(|(_, rs)| self.edges(rs)).collect();
        let edge_last: Vec<(f64, f64)> = slowest.iter().map(|(_, rs)| self.edges(rs)).collect();
        let (s0, sn) = (grid.fastest(), grid.slowest());
        let mut second = Vec::new();
        for &s in &grid.slews[1..grid.slews.len() - 1] {
            for (j, &l) in grid.run_loads().iter().enumerate() {
                let fast = edge_guess(s, s0, sn, edge_of[j].0, edge_last[j].0);
                let tmax = measure::least(&[grid.s_in(s), fast]) / STEPS_PER_EDGE;
                second.push(grid.point(s, l, WAIT_BASE + WAIT_EDGES * edge_of[j].1, tmax));
            }
        }
        self.run_points("s2", &second)
    }

    /// A load's faster output edge (time between thresholds), over copies and edges: the step
    /// of the next stage follows it; and the slowest, which the wait after each edge follows
    /// (over the copies, whose states and kinds differ in speed), so that every copy settles.
    /// A disable copy has no output edge (its output is held): its driving current's fall
    /// (`ArcResult::release_fall`) stands for it in the step and takes no part in the wait (its
    /// settling is judged by the current at the end of the run, `judge`).
    fn edges(&self, rs: &[ArcResult]) -> (f64, f64) {
        let x: Vec<f64> = rs.iter().filter_map(|r| r.transition).map(|t| t * self.th.slew_derate).collect();
        let falls: Vec<f64> = rs.iter().filter_map(|r| r.release_fall).collect();
        (measure::least(&[measure::least(&x), measure::least(&falls)]), measure::greatest(&x))
    }

    /// Runs points (split over decks), re-running those that need it, and returns their results
    /// in order.
    pub fn run_points(&self, stage: &str, points: &[Point]) -> Result<Vec<(Point, Vec<ArcResult>)>> {
        let mut done: Vec<Option<(Point, Vec<ArcResult>)>> = vec![None; points.len()];
        let mut pending: Vec<(usize, Point)> = points.iter().cloned().enumerate().collect();
        let mut reasons: Vec<String> = Vec::new();
        for attempt in 0..ATTEMPTS {
            if pending.is_empty() {
                break;
            }
            let groups = split(&pending, if attempt == 0 { self.jobs } else { 1 });
            let decks = groups
                .iter()
                .enumerate()
                .map(|(g, idx)| {
                    let pts: Vec<Point> = idx.iter().map(|&k| pending[k].1.clone()).collect();
                    self.deck(
                        &format!("tran-{}-{}-{}-{stage}-a{attempt}-g{g}", self.short_name(), self.corner.name, self.kind),
                        &pts,
                    )
                })
                .collect::<Result<Vec<_>>>()?;
            let results = self.run_each(&decks);
            let mut next = Vec::new();
            reasons.clear();
            for ((idx, result), deck) in groups.iter().zip(results).zip(&decks) {
                let entry = match result {
                    Ok(e) => e,
                    // ngspice's step control can fail at an input's corner for one exact
                    // timing ("Timestep too small" at the start of a ramp): the deck's points
                    // run again with their waits `NUDGE` longer, which moves the corner.
                    Err(e) if e.0.to_ascii_lowercase().contains("timestep too small") => {
                        reasons.push(format!("{} (its points run again with waits {} % longer)", e.0, NUDGE * 100.0));
                        for &k in idx {
                            let (slot, p) = &pending[k];
                            let mut q = p.clone();
                            q.wait *= 1.0 + NUDGE;
                            next.push((*slot, q));
                        }
                        continue;
                    }
                    Err(e) => return Err(e),
                };
                let path = entry.join("tran.dat");
                let origin = path.display().to_string();
                let blocks = wrdata::read(&path)?;
                if blocks.len() != idx.len() {
                    bail!("{origin}: {} waveform blocks for {} points", blocks.len(), idx.len());
                }
                self.record_points(deck, &blocks, &origin)?;
                for (&k, b) in idx.iter().zip(&blocks) {
                    let (slot, p) = &pending[k];
                    match judge(self.spec, self.corner.vdd, &self.th, p, b, &origin)? {
                        Verdict::Done(r) => done[*slot] = Some((p.clone(), r)),
                        Verdict::Again(q, why) => {
                            reasons.push(why);
                            next.push((*slot, q));
                        }
                    }
                }
            }
            if !next.is_empty() && attempt + 1 < ATTEMPTS {
                eprintln!("savt: {stage}: running {} point(s) again: {}", next.len(), first_few(&reasons));
            }
            pending = next;
        }
        if !pending.is_empty() {
            bail!("{} point(s) still fail after {ATTEMPTS} runs each: {}", pending.len(), first_few(&reasons));
        }
        Ok(done.into_iter().map(|d| d.unwrap()).collect())
    }
}

/// Stage 2's guess of the faster output edge at input slew `s`, from the edges `e0` and `en`
/// measured at the grid's fastest and slowest slews `s0` and `sn`: `EDGE_GUESS` of the straight
/// line between them (the output edge grows about linearly with the input slew once the slew
/// dominates, more slowly before: the line lies above the edge there), never below the smaller
/// of the two. The step it sets is checked against the edges measured (`judge`).
pub fn edge_guess(s: f64, s0: f64, sn: f64, e0: f64, en: f64) -> f64 {
    let f = ((s - s0) / (sn - s0)).clamp(0.0, 1.0);
    (EDGE_GUESS * (e0 + f * (en - e0))).max(e0.min(en))
}

/// Splits points into at most `n` groups of about equal simulation cost (stop time over step),
/// keeping each group's points in order.
fn split(points: &[(usize, Point)], n: usize) -> Vec<Vec<usize>> {
    let n = n.max(1).min(points.len().max(1));
    let cost = |p: &Point| p.t_stop() / p.tmax;
    let mut order: Vec<usize> = (0..points.len()).collect();
    order.sort_by(|&a, &b| cost(&points[b].1).partial_cmp(&cost(&points[a].1)).unwrap());
    let mut groups: Vec<(f64, Vec<usize>)> = vec![(0.0, Vec::new()); n];
    for k in order {
        let g = groups
            .iter_mut()
            .min_by(|a, b| a.0.partial_cmp(&b.0).unwrap())
            .unwrap();
        g.0 += cost(&points[k].1);
        g.1.push(k);
    }
    groups
        .into_iter()
        .filter(|g| !g.1.is_empty())
        .map(|mut g| {
            g.1.sort();
            g.1
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_edge_guess_follows_the_line_between_the_slews_and_never_drops_below_the_ends() {
        // 20 ps at 0.01 ns, 470 ps at 1.51 ns: the line at the middle, 245 ps, times 0.7.
        let g = edge_guess(0.76, 0.01, 1.51, 20e-12, 470e-12);
        assert!((g - 0.7 * 245e-12).abs() < 1e-18, "{g}");
        // Near the fastest slew: never below the smaller measured edge.
        assert_eq!(edge_guess(0.01, 0.01, 1.51, 20e-12, 470e-12), 20e-12);
        // An edge that shrinks with the slew: never below the slowest slew's.
        let g = edge_guess(1.4, 0.01, 1.51, 100e-12, 60e-12);
        assert!(g >= 60e-12 && g <= 100e-12, "{g}");
        // Outside the range the ends hold.
        assert_eq!(edge_guess(2.0, 0.01, 1.51, 20e-12, 470e-12), 0.7 * 470e-12);
    }

    #[test]
    fn split_balances_and_keeps_order() {
        let p = |tmax: f64| Point {
            slew: 0.1,
            load: 0.001,
            s_in: 1e-10,
            t_rise: 1e-10,
            t_fall: 1e-10,
            c_rise: 1e-15,
            c_fall: 1e-15,
            wait: 1e-9,
            tmax,
        };
        let pts: Vec<(usize, Point)> = [1e-12, 1e-11, 1e-12, 1e-11].iter().map(|&t| p(t)).enumerate().collect();
        let g = split(&pts, 2);
        assert_eq!(g.len(), 2);
        assert!(g.iter().all(|x| x.windows(2).all(|w| w[0] < w[1])));
        let mut all: Vec<usize> = g.concat();
        all.sort();
        assert_eq!(all, vec![0, 1, 2, 3]);
        // The two costly points go to different groups.
        assert!(g.iter().all(|x| x.iter().filter(|&&k| pts[k].1.tmax == 1e-12).count() == 1));
        assert_eq!(split(&pts[..1], 2).len(), 1);
    }
}
