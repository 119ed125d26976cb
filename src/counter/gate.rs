use std::fmt::Write as _;

use crate::bail;
use crate::chain::percent;
use crate::error::Result;
use crate::unseen;

/// OpenSTA's path delay against ngspice's, from the specification's use case.
pub const LIMIT_PERCENT: f64 = 10.0;

/// One stage of a timed path: OpenSTA's figures and both simulations of the deck, in seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct StageRow {
    pub instance: String,
    pub cell: String,
    pub input: String,
    pub output: String,
    pub output_rising: bool,
    pub sta_delay: f64,
    pub ngspice_delay: f64,
    pub solver_delay: f64,
    pub sta_slew: f64,
    pub ngspice_slew: f64,
    pub solver_slew: f64,
}

/// One reported path at one corner. The delays run from the startpoint's own threshold
/// crossing to the endpoint's, so an external delay of the constraints is not in them.
#[derive(Clone, Debug, PartialEq)]
pub struct PathResult {
    pub corner: String,
    pub path: String,
    pub startpoint: String,
    pub endpoint: String,
    pub sta: f64,
    pub ngspice: f64,
    pub solver: f64,
    pub stages: Vec<StageRow>,
}

impl PathResult {
    /// OpenSTA against ngspice, in percent; positive where OpenSTA is slower.
    pub fn error(&self) -> f64 {
        percent(self.sta, self.ngspice)
    }

    /// The bound is taken on the smaller of the two, so that either may be read as the reference
    /// and an optimistic OpenSTA gets no more room than a pessimistic one.
    pub fn within(&self) -> bool {
        (self.sta - self.ngspice).abs() <= LIMIT_PERCENT / 100.0 * self.sta.min(self.ngspice)
    }

    /// The solver against ngspice and whether it is within the unseen-point limit, 2.5 %
    /// of the path or 1 ps for each stage, whichever is larger.
    pub fn solver_error(&self) -> (f64, bool) {
        let error = self.solver - self.ngspice;
        let allowed = (unseen::LIMIT_PERCENT / 100.0 * self.ngspice.abs()).max(unseen::LIMIT_PS * 1e-12 * self.stages.len() as f64);
        (error, error.abs() <= allowed)
    }

    fn check(&self) -> Result<()> {
        for (what, value) in [("OpenSTA", self.sta), ("ngspice", self.ngspice), ("the solver", self.solver)] {
            if !(value.is_finite() && value > 0.0) {
                bail!("path {} at {}: {what} gives a path delay of {value:e} s, which cannot be compared", self.path, self.corner);
            }
        }
        Ok(())
    }
}

/// The result of the largest OpenSTA error, the first of equal ones.
pub fn worst(results: &[PathResult]) -> Option<&PathResult> {
    results.iter().reduce(|worst, r| if r.error().abs() > worst.error().abs() { r } else { worst })
}

/// Every path within both limits, or an error naming each miss.
pub fn judge(results: &[PathResult]) -> Result<()> {
    if results.is_empty() {
        bail!("no path was timed");
    }
    let mut misses = Vec::new();
    for r in results {
        r.check()?;
        if !r.within() {
            misses.push(format!(
                "path {} at {} ({} to {}): OpenSTA {:.2} ps against ngspice {:.2} ps ({:+.2} %), apart by more than {LIMIT_PERCENT} % of the smaller",
                r.path,
                r.corner,
                r.startpoint,
                r.endpoint,
                r.sta * 1e12,
                r.ngspice * 1e12,
                r.error()
            ));
        }
        let (error, ok) = r.solver_error();
        if !ok {
            misses.push(format!(
                "path {} at {}: the solver {:.2} ps against ngspice {:.2} ps ({:+.3} ps), outside {} % or {} ps a stage",
                r.path,
                r.corner,
                r.solver * 1e12,
                r.ngspice * 1e12,
                error * 1e12,
                unseen::LIMIT_PERCENT,
                unseen::LIMIT_PS
            ));
        }
    }
    if !misses.is_empty() {
        bail!("{} timed path check(s) missed:\n  {}", misses.len(), misses.join("\n  "));
    }
    Ok(())
}

// REPORTS

fn edge(rising: bool) -> &'static str {
    if rising { "rise" } else { "fall" }
}

fn short(cell: &str) -> &str {
    cell.trim_start_matches("sky130_fd_sc_hd__")
}

/// The paths side by side with ngspice, then every stage of each.
pub fn summary(results: &[PathResult]) -> String {
    let mut out = String::from("| Corner | Path | Startpoint | Endpoint | OpenSTA | ngspice | Error | Solver | Solver error |\n|---|---|---|---|---|---|---|---|---|\n");
    for r in results {
        let (solver_error, _) = r.solver_error();
        writeln!(
            out,
            "| {} | {} | {} | {} | {:.2} ps | {:.2} ps | {:+.2} % | {:.2} ps | {:+.3} ps |",
            r.corner,
            r.path,
            r.startpoint,
            r.endpoint,
            r.sta * 1e12,
            r.ngspice * 1e12,
            r.error(),
            r.solver * 1e12,
            solver_error * 1e12
        )
        .unwrap();
    }
    if let Some(w) = worst(results) {
        writeln!(out, "\nLargest OpenSTA error: {:+.2} % on path {} at {} (limit {LIMIT_PERCENT} %).", w.error(), w.path, w.corner).unwrap();
    }
    for r in results {
        writeln!(out, "\n{} path at {}\n", r.path, r.corner).unwrap();
        out.push_str("| Stage | Arc | Output | OpenSTA delay | ngspice delay | Error | OpenSTA slew | ngspice slew | Error | Solver delay |\n|---|---|---|---|---|---|---|---|---|---|\n");
        for s in &r.stages {
            writeln!(
                out,
                "| {} {} | {}->{} | {} | {:.2} ps | {:.2} ps | {:+.1} % | {:.2} ps | {:.2} ps | {:+.1} % | {:.2} ps |",
                s.instance,
                short(&s.cell),
                s.input,
                s.output,
                edge(s.output_rising),
                s.sta_delay * 1e12,
                s.ngspice_delay * 1e12,
                percent(s.sta_delay, s.ngspice_delay),
                s.sta_slew * 1e12,
                s.ngspice_slew * 1e12,
                percent(s.sta_slew, s.ngspice_slew),
                s.solver_delay * 1e12
            )
            .unwrap();
        }
    }
    out
}

pub fn stages_csv(results: &[PathResult]) -> String {
    let mut out = String::from(
        "corner,path,instance,cell,input,output,output_edge,sta_delay_ps,ngspice_delay_ps,solver_delay_ps,sta_slew_ps,ngspice_slew_ps,solver_slew_ps\n",
    );
    for r in results {
        for s in &r.stages {
            writeln!(
                out,
                "{},{},{},{},{},{},{},{:.3},{:.3},{:.3},{:.3},{:.3},{:.3}",
                r.corner,
                r.path,
                s.instance,
                s.cell,
                s.input,
                s.output,
                edge(s.output_rising),
                s.sta_delay * 1e12,
                s.ngspice_delay * 1e12,
                s.solver_delay * 1e12,
                s.sta_slew * 1e12,
                s.ngspice_slew * 1e12,
                s.solver_slew * 1e12
            )
            .unwrap();
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    fn result(corner: &str, sta_ps: f64, ngspice_ps: f64) -> PathResult {
        PathResult {
            corner: corner.to_string(),
            path: "worst".to_string(),
            startpoint: "sleep_b".to_string(),
            endpoint: "tc".to_string(),
            sta: sta_ps * 1e-12,
            ngspice: ngspice_ps * 1e-12,
            solver: ngspice_ps * 1e-12,
            stages: Vec::new(),
        }
    }

    #[test]
    fn ten_percent_holds_on_both_sides() {
        // OpenSTA slower than ngspice, 10 % of ngspice
        assert!(judge(&[result("tt", 1099.0, 1000.0)]).is_ok());
        assert!(judge(&[result("tt", 1101.0, 1000.0)]).is_err());
        // OpenSTA faster, 10 % of OpenSTA: 9.1 % of ngspice
        assert!(judge(&[result("tt", 910.0, 1000.0)]).is_ok());
        let message = judge(&[result("tt", 908.0, 1000.0)]).unwrap_err().to_string();
        assert!(message.contains("-9.20 %"), "{message}");
        assert!(judge(&[result("tt", 900.0, 1000.0)]).is_err());
    }

    #[test]
    fn solver_limit_is_a_percent_or_a_picosecond_a_stage() {
        let stage = StageRow {
            instance: "_1_".into(),
            cell: "c".into(),
            input: "A".into(),
            output: "Y".into(),
            output_rising: true,
            sta_delay: 0.0,
            ngspice_delay: 0.0,
            solver_delay: 0.0,
            sta_slew: 0.0,
            ngspice_slew: 0.0,
            solver_slew: 0.0,
        };
        // 100 ps over four stages: 4 ps allowed, more than 2.5 %
        let mut r = result("tt", 100.0, 100.0);
        r.stages = vec![stage; 4];
        r.solver = 103.9e-12;
        assert!(r.solver_error().1);
        r.solver = 95.9e-12;
        assert!(!r.solver_error().1);
        // 1000 ps: 25 ps allowed
        let mut r = result("tt", 1000.0, 1000.0);
        r.stages = r.stages.clone();
        r.solver = 1024.9e-12;
        assert!(r.solver_error().1);
        r.solver = 1025.1e-12;
        assert!(!r.solver_error().1 && judge(&[r]).is_err());
    }

    #[test]
    fn worst_of_fresh_and_aged_in_either_order() {
        let fresh = result("tt", 1030.0, 1000.0);
        let aged = result("tt_vtp_p80", 950.0, 1000.0);
        assert_eq!(worst(&[fresh.clone(), aged.clone()]).unwrap().corner, "tt_vtp_p80");
        assert_eq!(worst(&[aged.clone(), fresh.clone()]).unwrap().corner, "tt_vtp_p80");
        let aged = result("tt_vtp_p80", 990.0, 1000.0);
        assert_eq!(worst(&[fresh.clone(), aged.clone()]).unwrap().corner, "tt");
        assert_eq!(worst(&[aged, fresh]).unwrap().corner, "tt");
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn a_miss_at_either_corner_fails_and_nothing_timed_fails() {
        let fresh = result("tt", 1030.0, 1000.0);
        let aged = result("tt_vtp_p80", 1200.0, 1000.0);
        let message = judge(&[fresh.clone(), aged]).unwrap_err().to_string();
        assert!(message.contains("tt_vtp_p80") && !message.contains("at tt "), "{message}");
        assert!(judge(&[]).is_err());
        assert!(judge(&[result("tt", 1000.0, 0.0)]).is_err());
        assert!(judge(&[result("tt", f64::NAN, 1000.0)]).is_err());
    }
}
