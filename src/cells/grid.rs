//! The grid of (slew, load) points and each point's timing (the specification, sections 4.2,
//! 4.3). The header (units, thresholds, slew derate, default limits, nominal process, voltage
//! map) is read at run time from the kit's `sky130_fd_sc_hd__tt_100C_1v80.lib`, and refused,
//! before any run, unless its units and thresholds are the specification's
//! (`liberty::check_spec_header`; the grid reference's header too, since its axes are read in
//! its units); the corner's temperature and supply go into `nom_*`, `operating_conditions` and
//! the library name. The grid is the index axes of the cell's timing tables in the kit file of
//! the corner's grid reference (tt_100C_1v80 for both corners); only axes are read. savt adds
//! the geometric mean between each pair of neighbouring slew index values (`REFINE`), three in
//! the slew axis's last interval (`REFINE_LAST_SLEW`) and two between load index values
//! (`REFINE_LOAD`), so a 7x7 kit grid is written as 15x19. How
//! close OpenSTA's interpolation of the written grid comes to direct runs between its points is
//! gate G2's to judge (section 5.3); its report (reports/g2-unseen.txt) gives the figures with
//! the runs that made them.
//!
//! Each input ramp is linear; its time between the slew thresholds is the index slew times the
//! slew derate (20-80 % and 1.0 on this kit: full swing = slew / 0.6, the kit's "ramp" driver
//! waveform). Imports the Liberty reader (header, axes) and the cell's specification.
use super::spec::CellSpec;
use crate::bail;
use crate::error::Result;
use crate::liberty::{self, header::Header};
use crate::measure::Thresholds;
use std::path::Path;

/// Points inserted between neighbouring kit index values (geometrically spaced): one between
/// slews, `REFINE_LOAD` between loads.
pub const REFINE: usize = 1;
/// Points inserted between neighbouring load index values. A delay that bends with the load
/// (einvp_2's three_state_enable cell_fall at the slowest slews: the output falls while TE is
/// still rising, its time growing about as the cube root of the load, 35 ps to 106 ps across one
/// refined interval at hot150 extracted) left OpenSTA's interpolation 3.49 ps below the checks'
/// run (limit 2.94 ps) at hot150 extracted and 2.33 ps (limit 2 ps) at tt100 plain with one
/// inserted point, once the tables were run at the index less Z's own capacitance (checks run
/// work/checks/g2-20261218-022808-15776: the corner values agreed within 0.23 ps, the bilinear
/// interpolation did not); two are inserted.
pub const REFINE_LOAD: usize = 2;
/// Points inserted in the last interval of the slew axis instead: where the slowest input ramps
/// make an enabled output move before the input's 50 % crossing, the delay bends most (einvp_2's
/// three_state_enable cell_fall runs from +21 ps to -39 ps across the kit's last interval at the
/// lightest loads). One inserted point left OpenSTA's interpolation 2.2-2.35 ps from the checks'
/// runs, past gate G2's 2 ps (checks run work/checks/g2-20261217-155251-27334); two left it 2.88
/// ps (limit 2.37 ps) and 3.86 ps (limit 3.13 ps) off at hot150 once the tables were run at the
/// index less Z's own capacitance, the loads lighter (checks run
/// work/checks/g2-20261218-021706-13965); three are inserted.
pub const REFINE_LAST_SLEW: usize = 3;
/// Maximum time step = the faster edge / this.
pub const STEPS_PER_EDGE: f64 = 10.0;
/// Delay before the first ramp (s).
pub const T_DELAY: f64 = 1e-10;

/// A cell's grid: the refined index axes (Liberty units), the header's thresholds, the
/// scales of its units (seconds and farads per unit) and the output's own capacitance.
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub th: Thresholds,
    pub ts: f64,
    pub cs: f64,
    /// The output pin's own capacitance for a rising and a falling output (F), where savt
    /// writes one (`with_own_capacitance`), else zero. The load index is
    /// total_output_net_capacitance and OpenSTA adds the driver pin's own capacitance (for the
    /// output's edge) to the net, so a point's external load is the index minus it (the
    /// specification, section 4.4).
    pub own: (f64, f64),
}

impl Grid {
    /// The grid of `spec`'s output: the index axes of its timing tables in the kit's grid
    /// reference `grid_lib` (file `grid_path`), refined.
    pub fn new(header: &Header, grid_lib: &liberty::read::Stmt, grid_path: &Path, spec: &CellSpec) -> Result<Grid> {
        let th = header.thresholds;
        let ts = header.time_scale()?;
        let cs = header.cap_scale()?;
        if let Some(v) = header.voltage("VPWR") {
            if (v - header.nom_voltage).abs() > 1e-9 {
                bail!("{}: VPWR voltage_map {v} differs from nom_voltage", header.source.display());
            }
        }
        let (kit_slews, kit_loads) = liberty::axes::timing_axes(grid_lib, grid_path, &spec.name, &spec.output)?;
        let slews = refine_last(&kit_slews, REFINE, REFINE_LAST_SLEW);
        let loads = refine(&kit_loads, REFINE_LOAD);
        Ok(Grid { slews, loads, th, ts, cs, own: (0.0, 0.0) })
    }

    /// The grid with the output's own capacitance for a rising and a falling output (F): every
    /// point's external load is then the index less it. An index at or below the greater of the
    /// two is a total no net can have (OpenSTA adds the pin's own capacitance to every net it
    /// drives): no external load realises it, and its column is not run (`run_loads`; the
    /// tables extrapolate it, `tables::extrapolate_unrun`). Fewer than two columns left to run,
    /// or a capacitance that is not a non-negative number, stops with an error.
    pub fn with_own_capacitance(&self, rise: f64, fall: f64, what: &str) -> Result<Grid> {
        for (edge, c) in [("rise", rise), ("fall", fall)] {
            if !(c >= 0.0 && c.is_finite()) {
                bail!("{what}: output {edge} capacitance {c:.4e} F is not a non-negative number");
            }
        }
        let g = Grid { own: (rise, fall), ..self.clone() };
        if g.run_loads().len() < 2 {
            bail!(
                "{what}: output capacitance {:.4e} F (rise) / {:.4e} F (fall) leaves fewer than two load index values with a positive external load (the greatest index {:.4e} F)",
                rise,
                fall,
                self.loads[self.loads.len() - 1] * self.cs
            );
        }
        Ok(g)
    }

    /// The first load column that is run: the first index above the output's own capacitance
    /// (the greater of rise and fall), so that every copy's external load is positive; 0 where
    /// savt writes no output capacitance.
    pub fn first_run_load(&self) -> usize {
        let own = self.own.0.max(self.own.1);
        self.loads.iter().position(|&l| l * self.cs > own).unwrap_or(self.loads.len())
    }

    /// The load index values that are run (`first_run_load` on).
    pub fn run_loads(&self) -> &[f64] {
        &self.loads[self.first_run_load()..]
    }

    /// The input's time between slew thresholds for a slew index value (s).
    pub fn s_in(&self, slew: f64) -> f64 {
        slew * self.ts * self.th.slew_derate
    }

    /// The point at (slew, load) with its wait after the ramp and its largest step (s).
    pub fn point(&self, slew: f64, load: f64, wait: f64, tmax: f64) -> Point {
        let th = &self.th;
        let s_in = self.s_in(slew);
        Point {
            slew,
            load,
            s_in,
            t_rise: ramp_time(s_in, th.slew_lower_rise, th.slew_upper_rise),
            t_fall: ramp_time(s_in, th.slew_lower_fall, th.slew_upper_fall),
            c_rise: load * self.cs - self.own.0,
            c_fall: load * self.cs - self.own.1,
            wait,
            tmax,
        }
    }

    /// The fastest and the slowest slew of the grid.
    pub fn fastest(&self) -> f64 {
        self.slews[0]
    }
    pub fn slowest(&self) -> f64 {
        self.slews[self.slews.len() - 1]
    }
}

/// The written grid: the kit's index values with `REFINE` geometric points between each pair,
/// rounded to the ten decimals the Liberty is written with (so the simulated point is the
/// written one).
pub fn refine(axis: &[f64], extra: usize) -> Vec<f64> {
    refine_last(axis, extra, extra)
}

/// As `refine`, with `last` points (instead of `extra`) in the last interval.
pub fn refine_last(axis: &[f64], extra: usize, last: usize) -> Vec<f64> {
    let mut out = Vec::new();
    for (k, &x) in axis.iter().enumerate() {
        out.push(round10(x));
        if let Some(&y) = axis.get(k + 1) {
            let extra = if k + 2 == axis.len() { last } else { extra };
            for m in 1..=extra {
                let f = m as f64 / (extra + 1) as f64;
                out.push(round10(x * (y / x).powf(f)));
            }
        }
    }
    out
}

fn round10(x: f64) -> f64 {
    (x * 1e10).round() / 1e10
}

/// One (slew, load) point with its run settings.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    /// Index values in Liberty units (time, capacitance).
    pub slew: f64,
    pub load: f64,
    /// The input's time between slew thresholds (s) and its full ramps (s).
    pub s_in: f64,
    pub t_rise: f64,
    pub t_fall: f64,
    /// External load (F) of the copies whose output rises and of those whose output falls: the
    /// index less the output's own capacitance for that edge (`Grid::own`).
    pub c_rise: f64,
    pub c_fall: f64,
    /// Wait after the ramp (s).
    pub wait: f64,
    /// Maximum time step (s).
    pub tmax: f64,
}

impl Point {
    /// The end of the slower ramp.
    pub fn t_ramped(&self) -> f64 {
        T_DELAY + self.t_rise.max(self.t_fall)
    }
    pub fn t_stop(&self) -> f64 {
        self.t_ramped() + self.wait
    }
    /// The pulse width the sources are given: longer than the run, so each makes one edge.
    pub fn t_high(&self) -> f64 {
        2.0 * self.t_stop()
    }
}

/// The input's full ramp time for a slew index value (s).
pub fn ramp_time(s_in: f64, lower: f64, upper: f64) -> f64 {
    s_in / (upper - lower)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn refine_keeps_every_kit_value_and_adds_geometric_means() {
        let r = refine(&[0.01, 0.04, 0.16], 1);
        assert_eq!(r, vec![0.01, 0.02, 0.04, 0.08, 0.16]);
        assert_eq!(refine(&[0.01, 0.04], 0), vec![0.01, 0.04]);
        let k = [0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184];
        let r = refine(&k, 1);
        assert_eq!(r.len(), 13);
        for (i, x) in k.iter().enumerate() {
            assert_eq!(r[2 * i], *x);
        }
        assert!(r.windows(2).all(|w| w[0] < w[1]));
        // Two points in the last interval: a third and two thirds of its way, geometrically.
        let r = refine_last(&[0.01, 0.04, 0.32], 1, 2);
        assert_eq!(r, vec![0.01, 0.02, 0.04, 0.08, 0.16, 0.32]);
        assert_eq!(refine_last(&[0.01, 0.04], 1, 1), refine(&[0.01, 0.04], 1));
    }

    #[test]
    fn the_external_load_is_the_index_less_the_own_capacitance_of_the_edge() {
        let th = crate::measure::tests::hd_thresholds();
        let g = Grid { slews: vec![0.01, 1.5], loads: vec![0.003, 0.1], th, ts: 1e-9, cs: 1e-12, own: (0.0, 0.0) };
        let p = g.point(0.01, 0.003, 0.0, 1e-12);
        assert_eq!((p.c_rise, p.c_fall), (3e-15, 3e-15));
        // Unequal rise and fall capacitance, in either order: each edge takes its own.
        let r = g.with_own_capacitance(2.6e-15, 2.4e-15, "x").unwrap().point(0.01, 0.1, 0.0, 1e-12);
        assert!((r.c_rise - (1e-13 - 2.6e-15)).abs() < 1e-27 && (r.c_fall - (1e-13 - 2.4e-15)).abs() < 1e-27, "{r:?}");
        let f = g.with_own_capacitance(2.4e-15, 2.6e-15, "x").unwrap().point(0.01, 0.1, 0.0, 1e-12);
        assert_eq!((f.c_rise, f.c_fall), (r.c_fall, r.c_rise));
        // Every column is run without an own capacitance; the one at 3 fF is not once the fall
        // capacitance reaches it (no positive external load), whichever edge has the greater.
        assert_eq!((g.first_run_load(), g.run_loads()), (0, &[0.003, 0.1][..]));
        let g3 = Grid { loads: vec![0.003, 0.05, 0.1], ..g.clone() };
        for (r, f) in [(2.4e-15, 3e-15), (3e-15, 2.4e-15)] {
            let h = g3.with_own_capacitance(r, f, "x").unwrap();
            assert_eq!((h.first_run_load(), h.run_loads()), (1, &[0.05, 0.1][..]));
        }
        assert_eq!(g3.with_own_capacitance(2.99e-15, 2.4e-15, "x").unwrap().first_run_load(), 0);
        // Fewer than two columns left: refused; a negative capacitance: refused.
        let e = g.with_own_capacitance(2.4e-15, 3e-15, "x").unwrap_err();
        assert!(e.0.contains("fewer than two load index values"), "{}", e.0);
        assert!(g.with_own_capacitance(-1e-16, 1e-15, "x").is_err());
    }

    #[test]
    fn ramp_is_the_slew_over_the_threshold_span() {
        // 20-80 %: full swing = slew / 0.6 (the kit's "ramp": 0.5 -> 0.8333).
        assert!((ramp_time(0.5, 0.2, 0.8) - 0.5 / 0.6).abs() < 1e-15);
    }
}
