//! `savt extract --methods yfunc`: the threshold voltage and the other parameters of
//! equation 1 (beta, theta1, theta2) of every swept device, as the specification, section 3.7,
//! asks for them. The stage reads the curves of `crate::sweep` and writes `<work>/yfunc.tsv`
//! and the device report.
//!
//! - `curve`: the curve work every method shares (derivative, line fits, argmax, least and
//!   greatest, the window).
//! - `lsq`: equation 1 and its least-squares fit, reported beside the chain under its own name.
//! - `yfunc`: the Y-function chain (regressions 1 to 3, the closing threshold Vth2, the
//!   verification): the one method built.
//! - `synthetic`: the judge of row S1 on the synthetic devices.
//! - `report`: the rows of `yfunc.tsv` and the text of the device report.
//! - here: the method list, its check, and the command `run`.
//!
//! The other methods (ELR, TC, SDL, CC, gm/ID, CTR, H1) are rows D4-D10 on MISSES.md; `METHODS`
//! names each, and each stops with the not-built error until it is built.
//!
//! The stage imports `crate::error`, `crate::kit`, `crate::sweep`, `crate::devices` and
//! `crate::sim` (the runner and the output set). Inside it, a file imports only the files
//! listed above it (`curve` first), and nothing imports this one.
use crate::bail;
use crate::error::Result;
use crate::kit::Kit;
use crate::sim::outputs::Outputs;
use crate::sim::runner::Runner;
use std::path::Path;

pub mod curve;
pub mod lsq;
pub mod yfunc;
pub mod synthetic;
pub mod report;
use report::{report_text, tsv_text};
use yfunc::yfunc_swept;

/// Rows of MISSES.md for the methods that are not built.
pub const METHODS: [(&str, &str); 8] = [
    ("elr", "D4"),
    ("tc", "D5"),
    ("sdl", "D6"),
    ("cc", "D7"),
    ("gmid", "D8"),
    ("ctr", "D9"),
    ("h1", "D10"),
    ("yfunc", "D11"),
];

/// The methods of `METHODS` that are built.
pub const BUILT: [&str; 1] = ["yfunc"];

/// Checks a method list before anything runs: the methods of `BUILT` (`yfunc`) pass; the
/// others stop with the not-built error naming their row; an unknown name is an error that
/// lists the known ones.
pub fn check_methods(methods: &[String]) -> Result<()> {
    if methods.is_empty() {
        bail!("extract: no method given (known: {})", known());
    }
    for m in methods {
        let key = m.trim().to_ascii_lowercase();
        match METHODS.iter().find(|(n, _)| *n == key) {
            Some((name, _)) if BUILT.contains(name) => {}
            Some((name, row)) => {
                return Err(crate::error::not_built(
                    row,
                    &format!("extraction method '{name}'"),
                ));
            }
            None => bail!("extract: unknown method '{m}' (known: {})", known()),
        }
    }
    Ok(())
}

fn known() -> String {
    METHODS
        .iter()
        .map(|(n, _)| *n)
        .collect::<Vec<_>>()
        .join(", ")
}

/// `savt extract`: checks the methods, sweeps (from the cache where it can), runs the chain,
/// writes `<work>/yfunc.tsv` and the report `device-report.txt` in `reports` (default
/// `<work>/reports`), with copies of both in the run folder, as one set (`outputs`): a
/// failure leaves every earlier file as it was. `make reports` copies the report into the
/// committed `reports/`.
pub fn run(
    kit: &Kit,
    cells: &Path,
    methods: &[String],
    temps: &[f64],
    vds: f64,
    work: &Path,
    reports: Option<&Path>,
) -> Result<()> {
    check_methods(methods)?;
    let runner = Runner::new(work, "extract")?;
    let run = runner.run_name();
    let reports = reports.map(Path::to_path_buf).unwrap_or_else(|| work.join("reports"));
    let tsv_path = work.join("yfunc.tsv");
    let report_path = reports.join("device-report.txt");
    let run_tsv = runner.run_dir.join("yfunc.tsv");
    let run_report = runner.run_dir.join("device-report.txt");
    crate::sim::outputs::check_targets(&[&run_tsv, &tsv_path, &report_path, &run_report])?;
    let (_plan, swept) = crate::sweep::sweep_cells(kit, cells, temps, vds, &runner)?;
    let rows = crate::error::all_ok(swept.iter().map(|s| Ok((s, yfunc_swept(s)?))), "devices' Y-function chains")?;
    let tsv = tsv_text(&run, &rows);
    let report = report_text(&run, &runner.run_dir, vds, &rows);
    let mut outputs = Outputs::new();
    outputs.add(&run_tsv, tsv.as_bytes());
    outputs.add(&tsv_path, tsv.as_bytes());
    outputs.add(&report_path, report.as_bytes());
    outputs.add(&run_report, report);
    outputs.commit()?;
    print!("{tsv}");
    println!(
        "savt extract: run folder {}; wrote {} and {}",
        runner.run_dir.display(),
        tsv_path.display(),
        report_path.display()
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn methods_are_checked() {
        assert!(check_methods(&["yfunc".into()]).is_ok());
        for (m, row) in METHODS.iter().filter(|(m, _)| *m != "yfunc") {
            let e = check_methods(&["yfunc".into(), m.to_string()]).unwrap_err();
            assert!(
                e.0.contains(row) && e.0.contains(m) && e.0.contains("not built"),
                "{e}"
            );
        }
        let e = check_methods(&["vt99".into()]).unwrap_err();
        assert!(e.0.contains("unknown method 'vt99'"), "{e}");
        assert!(check_methods(&[]).is_err());
    }
}
