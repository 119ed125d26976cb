use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

use super::mapped::{self, Design};
use crate::bail;
use crate::error::{Context, Result};
use crate::liberty;
use crate::netlist::write_atomic;
use crate::physics;

const PROGRAM: &str = "yosys";
const PLACEHOLDERS: [&str; 4] = ["{liberty}", "{rtl}", "{dont_use}", "{netlist}"];

/// The one abc warning a clean map prints, once per abc run. It is about abc's own
/// network after the registers are cut out, not about the library.
pub const KEPT_ABC_LINE: &str = "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").";

/// Instance and cell of each isolation cell that the counter's RTL places.
pub const ISOLATION: [(&str, &str); 3] = [
    ("iso_en", "sky130_fd_sc_hd__lpflow_inputiso0n_1"),
    ("iso_clr", "sky130_fd_sc_hd__lpflow_inputiso1p_1"),
    ("iso_tc", "sky130_fd_sc_hd__lpflow_isobufsrc_2"),
];

const CELL_PREFIX: &str = "sky130_fd_sc_hd__";

#[derive(Clone, Debug)]
pub struct Mapped {
    pub library: PathBuf,
    pub design: Design,
    pub counts: BTreeMap<String, usize>,
    pub kept_abc_lines: usize,
}

// SCRIPT

fn script_path(path: &Path) -> Result<String> {
    let text = std::path::absolute(path).context(path.display())?.display().to_string();
    if text.contains(|c: char| c.is_whitespace() || "\"{}".contains(c)) {
        bail!("path {text} cannot go into a Yosys script as it stands");
    }
    Ok(text)
}

pub fn script(template: &str, liberty: &Path, rtl: &Path, netlist: &Path, dont_use: &[&str]) -> Result<String> {
    let mut rest = template;
    while let Some(at) = rest.find('{') {
        let end = rest[at..].find('}').map_or(rest.len(), |e| at + e + 1);
        let name = &rest[at..end];
        if !PLACEHOLDERS.contains(&name) {
            bail!("Yosys script template holds {name}, which nuvtro does not fill");
        }
        rest = &rest[end..];
    }
    for name in PLACEHOLDERS {
        if !template.contains(name) {
            bail!("Yosys script template lacks {name}");
        }
    }

    let dont_use: Vec<String> = dont_use.iter().map(|cell| format!("-dont_use {cell}")).collect();
    Ok(template
        .replace("{liberty}", &script_path(liberty)?)
        .replace("{rtl}", &script_path(rtl)?)
        .replace("{netlist}", &script_path(netlist)?)
        .replace("{dont_use}", &dont_use.join(" ")))
}

/// The file that the script's write_verilog command writes.
fn netlist_of(script: &str) -> Result<PathBuf> {
    let mut found = None;
    for line in script.lines() {
        let words: Vec<&str> = line.split('#').next().unwrap_or("").split_whitespace().collect();
        if words.first() == Some(&"write_verilog") {
            if found.is_some() {
                bail!("more than one write_verilog command");
            }
            match words.last() {
                Some(path) if words.len() > 1 && !path.starts_with('-') => found = Some(PathBuf::from(path)),
                _ => bail!("write_verilog names no file"),
            }
        }
    }
    found.ok_or_else(|| crate::err!("no write_verilog command, so no netlist is written"))
}

// YOSYS RUN

/// Runs a Yosys script quietly with its whole log in LOG. Whatever Yosys or abc print on stderr
/// is added to the end of LOG, because abc's library reader prints some of its errors there only.
pub fn run_yosys(script: &Path, log: &Path) -> Result<()> {
    let text = std::fs::read_to_string(script).context(format!("Yosys script {}", script.display()))?;
    let netlist = netlist_of(&text).context(format!("Yosys script {}", script.display()))?;
    if netlist.exists() {
        std::fs::remove_file(&netlist).context(netlist.display())?;
    }

    // abc leaves its temporary folders behind when it fails, so they go beside the log.
    let scratch = std::path::absolute(log.with_extension("tmp")).context(log.display())?;
    std::fs::create_dir_all(&scratch).context(scratch.display())?;
    let output = match Command::new(PROGRAM).arg("-q").arg("-l").arg(log).arg("-s").arg(script).env("TMPDIR", &scratch).output() {
        Ok(output) => output,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => {
            bail!("{PROGRAM} was not found on PATH, so Yosys script {} cannot run", script.display())
        }
        Err(e) => bail!("starting {PROGRAM} on script {}: {e}", script.display()),
    };
    let stderr = String::from_utf8_lossy(&output.stderr);
    let mut full = std::fs::read_to_string(log).unwrap_or_default();
    for (stream, bytes) in [("stderr", &output.stderr), ("stdout", &output.stdout)] {
        if !bytes.is_empty() {
            full.push_str(&format!("\n-- {PROGRAM} {stream} --\n{}", String::from_utf8_lossy(bytes)));
        }
    }
    write_atomic(log, &full)?;

    if !output.status.success() {
        bail!("Yosys script {} ended with {}: {}", script.display(), output.status, failure(&full, &stderr));
    }
    if !netlist.exists() {
        bail!("Yosys script {} ran but wrote no netlist {}", script.display(), netlist.display());
    }
    let _ = std::fs::remove_dir(&scratch);
    Ok(())
}

/// The first ERROR line of a failed run, and the first line that abc printed on stderr alone.
fn failure(log: &str, stderr: &str) -> String {
    let echoed = |line: &str| line.starts_with("ERROR") || line.starts_with("Warning") || line.starts_with("** cmd error");
    let error = log.lines().find(|l| l.starts_with("ERROR")).or_else(|| log.lines().rev().find(|l| !l.trim().is_empty()));
    let mut reason = error.unwrap_or("no output").trim().to_string();
    if let Some(line) = stderr.lines().map(str::trim).find(|l| !l.is_empty() && !echoed(l)) {
        reason.push_str(&format!(" ({line})"));
    }
    reason
}

// LOG CHECK

/// Why a log line fails the map, or None for a line that may stand.
fn log_problem(line: &str) -> Option<&'static str> {
    let lower = line.to_ascii_lowercase();
    if lower.contains("cached merged scl") {
        // Yosys keys its SCL cache on the library's path, so a library rewritten in place
        // would be mapped from its old contents. The script turns the cache off.
        Some("abc read a cached copy of the library, which may be stale")
    } else if lower.contains("scl_libertyreadgenlib() skipped") && !lower.contains("skipped sequential cell") && !lower.contains("due to dont_use attribute") {
        Some("abc left out a library cell")
    } else if lower.contains("warning") || lower.contains("error") || lower.contains("failed") {
        Some("a warning, error or failure")
    } else {
        None
    }
}

/// Fails on the first line of a Yosys log that warns, errs or reports a library cell that abc
/// could not read, naming its line. Returns how many times the kept abc line appeared.
pub fn check_log(log: &str) -> Result<usize> {
    let mut kept = 0;
    let mut ended = false;
    for (index, line) in log.lines().enumerate() {
        let line = line.trim_end();
        if line == KEPT_ABC_LINE {
            kept += 1;
        } else if let Some(why) = log_problem(line) {
            bail!("Yosys log line {}: {why}: {}", index + 1, line.trim());
        }
        ended |= line.starts_with("End of script.");
    }
    if !ended {
        bail!("the Yosys log has no 'End of script.' line, so the script did not run to its end");
    }
    Ok(kept)
}

// DESIGN CHECK

/// Fails on any instance of a cell from outside the library, on logic that Yosys left unmapped,
/// and on an isolation instance that is missing, of the wrong cell, or added by abc.
pub fn check_design(design: &Design, library_cells: &[String], isolation: &[(&str, &str)]) -> Result<()> {
    let mut problems = Vec::new();
    for instance in &design.instances {
        if instance.cell.starts_with('$') {
            problems.push(format!("instance {} is Yosys's internal cell {}, so its logic is unmapped", instance.name, instance.cell));
        } else if !library_cells.contains(&instance.cell) {
            problems.push(format!("instance {} is {}, which the library does not hold", instance.name, instance.cell));
        }
    }

    for (name, cell) in isolation {
        match design.instances.iter().find(|i| i.name == *name) {
            None => problems.push(format!("isolation instance {name} ({cell}) is missing")),
            Some(instance) if instance.cell != *cell => {
                problems.push(format!("isolation instance {name} is {}, not {cell}", instance.cell))
            }
            Some(_) => {}
        }
    }
    for instance in &design.instances {
        let placed = isolation.iter().any(|(name, _)| instance.name == *name);
        if !placed && isolation.iter().any(|(_, cell)| instance.cell == *cell) {
            problems.push(format!("instance {} uses isolation cell {} as logic", instance.name, instance.cell));
        }
    }

    if !problems.is_empty() {
        bail!("module {}: {}", design.module, problems.join("; "));
    }
    Ok(())
}

// MAPPING

/// Names of the library's cells, each read in full so that a cell we cannot read fails here.
fn library_cells(library: &liberty::Group) -> Result<(Vec<String>, bool)> {
    let mut cells = Vec::new();
    let mut register = false;
    for group in library.groups_of("cell") {
        cells.push(liberty::read_cell(group)?.name);
        register |= group.groups_of("ff").next().is_some();
    }
    if cells.is_empty() {
        bail!("the library holds no cell");
    }
    Ok((cells, register))
}

pub fn map(template: &Path, rtl: &Path, liberty: &Path, out: &Path) -> Result<Mapped> {
    let library = liberty::read_liberty(liberty)?;
    let (cells, register) = library_cells(&library).context(liberty.display())?;
    let mut missing: Vec<&str> = ISOLATION.iter().map(|(_, cell)| *cell).filter(|cell| !cells.iter().any(|c| c == cell)).collect();
    if !register {
        missing.insert(0, "a flip-flop");
    }
    if !missing.is_empty() {
        bail!("library {} cannot map the counter, as it lacks {}", liberty.display(), missing.join(", "));
    }

    let template_text = std::fs::read_to_string(template).context(format!("Yosys script template {}", template.display()))?;
    let netlist = out.join("counter.v");
    let script_file = out.join("counter.ys");
    let log = out.join("yosys.log");
    let isolation_cells: Vec<&str> = ISOLATION.iter().map(|(_, cell)| *cell).collect();
    let text = script(&template_text, liberty, rtl, &netlist, &isolation_cells).context(template.display())?;
    write_atomic(&script_file, &text)?;
    run_yosys(&script_file, &log)?;

    let log_text = std::fs::read_to_string(&log).context(log.display())?;
    let kept_abc_lines = check_log(&log_text).context(log.display())?;
    let netlist_text = std::fs::read_to_string(&netlist).context(netlist.display())?;
    let design = mapped::read(&netlist_text).context(netlist.display())?;
    check_design(&design, &cells, &ISOLATION).context(netlist.display())?;
    let counts = design.cell_counts();
    Ok(Mapped { library: liberty.to_path_buf(), design, counts, kept_abc_lines })
}

/// Maps the counter with the library of every corner, each into its own folder of OUT.
pub fn map_corners(template: &Path, rtl: &Path, lib_dir: &Path, library: &str, corners: &[&str], out: &Path) -> Result<Vec<(String, Mapped)>> {
    if corners.is_empty() {
        bail!("no corner to map the counter at");
    }
    let mut results = Vec::new();
    for corner in corners {
        let lib = physics::library_path(lib_dir, library, corner);
        let mapped = map(template, rtl, &lib, &out.join(corner)).context(format!("counter map with {}", lib.display()))?;
        let total: usize = mapped.counts.values().sum();
        eprintln!("nuvtro: counter at {corner}: {total} cells from {}, abc's combinational-network line {} times", lib.display(), mapped.kept_abc_lines);
        results.push((corner.to_string(), mapped));
    }
    Ok(results)
}

/// Cell counts of each corner's map, a row a corner.
pub fn counts_table(mapped: &[(String, Mapped)]) -> String {
    let cells: BTreeSet<&String> = mapped.iter().flat_map(|(_, m)| m.counts.keys()).collect();
    let short = |cell: &str| cell.strip_prefix(CELL_PREFIX).unwrap_or(cell).to_string();
    let mut text = format!("| Corner | {} | Total |\n", cells.iter().map(|c| short(c)).collect::<Vec<_>>().join(" | "));
    text.push_str(&format!("|---|{}---:|\n", "---:|".repeat(cells.len())));
    for (corner, result) in mapped {
        let counts: Vec<String> = cells.iter().map(|c| result.counts.get(*c).copied().unwrap_or(0).to_string()).collect();
        let total: usize = result.counts.values().sum();
        text.push_str(&format!("| {corner} | {} | {total} |\n", counts.join(" | ")));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::counter::mapped::Instance;

    const TEMPLATE: &str = "read_liberty -lib {liberty}\nread_verilog {rtl}\nabc -liberty {liberty} {dont_use}\nwrite_verilog -noattr {netlist}\n";

    fn filled() -> Result<String> {
        script(TEMPLATE, Path::new("/lib/a.lib"), Path::new("/rtl/counter.v"), Path::new("/out/counter.v"), &["iso_a", "iso_b"])
    }

    #[test]
    fn fills_the_template() {
        let text = filled().unwrap();
        assert_eq!(text, "read_liberty -lib /lib/a.lib\nread_verilog /rtl/counter.v\nabc -liberty /lib/a.lib -dont_use iso_a -dont_use iso_b\nwrite_verilog -noattr /out/counter.v\n");
        assert_eq!(netlist_of(&text).unwrap(), PathBuf::from("/out/counter.v"));
    }

    #[test]
    fn unfilled_or_absent_placeholders_fail() {
        let unknown = script(&TEMPLATE.replace("{dont_use}", "{dont_use} {constraints}"), Path::new("/a"), Path::new("/b"), Path::new("/c"), &[]);
        assert!(unknown.unwrap_err().to_string().contains("{constraints}"));
        let open = script(&format!("{TEMPLATE}stat {{liberty"), Path::new("/a"), Path::new("/b"), Path::new("/c"), &[]);
        assert!(open.unwrap_err().to_string().contains("{liberty"));
        let absent = script(&TEMPLATE.replace(" {netlist}", " out.v"), Path::new("/a"), Path::new("/b"), Path::new("/c"), &[]);
        assert!(absent.unwrap_err().to_string().contains("{netlist}"));
        assert!(script(TEMPLATE, Path::new("/my lib.lib"), Path::new("/b"), Path::new("/c"), &[]).is_err());
    }

    #[test]
    fn a_script_must_write_one_netlist() {
        assert!(netlist_of("read_verilog a.v\nstat\n").is_err());
        assert!(netlist_of("write_verilog -noattr\n").is_err());
        assert!(netlist_of("write_verilog a.v\nwrite_verilog b.v\n").is_err());
        assert!(netlist_of("# write_verilog a.v\n").is_err());
    }

    #[test]
    fn a_failed_run_names_its_error_and_abc_stderr() {
        let log = "ABC: + read_lib /lib/a.lib\nERROR: ABC script did not complete successfully\n";
        let stderr = "Reading SCL library from file \"/lib/a.lib\" has failed. \n** cmd error: aborting 'source abc.script'\nERROR: ABC script did not complete successfully\n";
        assert_eq!(failure(log, stderr), "ERROR: ABC script did not complete successfully (Reading SCL library from file \"/lib/a.lib\" has failed.)");
        assert_eq!(failure("", ""), "no output");
    }

    // LOG

    fn log(lines: &[&str]) -> String {
        let mut text = String::from("1. Executing Liberty frontend: /lib/a.lib\n");
        for line in lines {
            text.push_str(line);
            text.push('\n');
        }
        text.push_str("End of script. Logfile hash: a43d982188, time: 0.35s\n");
        text
    }

    #[test]
    fn the_kept_abc_line_is_counted() {
        assert_eq!(check_log(&log(&[KEPT_ABC_LINE, "ABC: + dc2 ", KEPT_ABC_LINE])).unwrap(), 2);
        assert_eq!(check_log(&log(&["Found and reported 0 problems."])).unwrap(), 0);
    }

    #[test]
    fn the_kept_log_of_a_tt_map_passes() {
        assert_eq!(check_log(include_str!("../../tests/cases/counter/yosys_tt.txt")).unwrap(), 2);
    }

    #[test]
    fn warnings_and_errors_fail_naming_the_line() {
        let warned = check_log(&log(&[KEPT_ABC_LINE, "Warning: made-up warning about pin A."])).unwrap_err().to_string();
        assert!(warned.contains("line 3") && warned.contains("made-up"), "{warned}");
        let near = check_log(&log(&["ABC: Warning: The network is combinational (run \"fraig\")."])).unwrap_err().to_string();
        assert!(near.contains("line 2"), "{near}");
        let error = check_log(&log(&["ERROR: Module `\\cellx' referenced in module `\\counter' is not part of the design."])).unwrap_err().to_string();
        assert!(error.contains("line 2") && error.contains("cellx"), "{error}");
        assert!(check_log(&log(&["ABC: Error: Current library is not available."])).is_err());
    }

    #[test]
    fn library_trouble_in_abc_fails() {
        let parse = check_log(&log(&["ABC: File \"/lib/a.lib\". Line   1465. Failed to parse entry \"\"."])).unwrap_err().to_string();
        assert!(parse.contains("line 2"), "{parse}");
        let skipped = "ABC: Scl_LibertyReadGenlib() skipped cell \"sky130_fd_sc_hd__nand2_1\" without logic function.";
        assert!(check_log(&log(&[skipped])).unwrap_err().to_string().contains("left out"));
        let cached = "ABC: using cached merged SCL: /tmp/yosys-liberty-scl-cache-0/yosys_merged_8a20e64f.scl (1 files)";
        assert!(check_log(&log(&[cached])).unwrap_err().to_string().contains("stale"));
        let fine = [
            "ABC: Scl_LibertyReadGenlib() skipped sequential cell \"sky130_fd_sc_hd__dfxtp_1\".",
            "ABC: Scl_LibertyReadGenlib() skipped cell \"sky130_fd_sc_hd__lpflow_isobufsrc_2\" due to dont_use attribute.",
        ];
        assert_eq!(check_log(&log(&fine)).unwrap(), 0);
    }

    #[test]
    fn a_cut_or_empty_log_fails() {
        let whole = log(&[KEPT_ABC_LINE]);
        let cut = &whole[..whole.find("End of script").unwrap()];
        assert!(check_log(cut).unwrap_err().to_string().contains("End of script"));
        assert!(check_log("").is_err());
    }

    // DESIGN

    const NAND: &str = "sky130_fd_sc_hd__nand2_1";
    const FLOP: &str = "sky130_fd_sc_hd__dfxtp_1";

    fn instance(name: &str, cell: &str) -> Instance {
        Instance { name: name.to_string(), cell: cell.to_string(), pins: BTreeMap::new() }
    }

    fn design(extra: &[(&str, &str)]) -> Design {
        let mut instances: Vec<Instance> = ISOLATION.iter().map(|(n, c)| instance(n, c)).collect();
        instances.push(instance("_1_", NAND));
        instances.push(instance("count_reg[0]", FLOP));
        instances.extend(extra.iter().map(|(n, c)| instance(n, c)));
        Design { module: "counter".to_string(), instances, ..Design::default() }
    }

    fn cells() -> Vec<String> {
        let mut cells: Vec<String> = ISOLATION.iter().map(|(_, c)| c.to_string()).collect();
        cells.extend([NAND.to_string(), FLOP.to_string()]);
        cells
    }

    fn problem(design: &Design) -> String {
        check_design(design, &cells(), &ISOLATION).unwrap_err().to_string()
    }

    #[test]
    fn a_clean_design_passes() {
        check_design(&design(&[]), &cells(), &ISOLATION).unwrap();
    }

    #[test]
    fn foreign_and_unmapped_cells_fail() {
        let foreign = problem(&design(&[("_2_", "sky130_fd_sc_hd__nor2_1")]));
        assert!(foreign.contains("_2_") && foreign.contains("nor2_1") && foreign.contains("does not hold"), "{foreign}");
        let unmapped = problem(&design(&[("_3_", "$_DFF_P_")]));
        assert!(unmapped.contains("$_DFF_P_") && unmapped.contains("unmapped"), "{unmapped}");
        assert!(check_design(&design(&[]), &cells()[1..], &ISOLATION).is_err(), "a library without the first isolation cell");
    }

    #[test]
    fn isolation_instances_are_checked() {
        let mut missing = design(&[]);
        missing.instances.retain(|i| i.name != "iso_clr");
        assert!(problem(&missing).contains("iso_clr"));

        let mut wrong = design(&[]);
        wrong.instances[0].cell = ISOLATION[2].1.to_string();
        let text = problem(&wrong);
        assert!(text.contains("iso_en is sky130_fd_sc_hd__lpflow_isobufsrc_2"), "{text}");

        let fourth = problem(&design(&[("_4_", ISOLATION[0].1)]));
        assert!(fourth.contains("_4_") && fourth.contains("as logic"), "{fourth}");
        assert!(check_design(&Design::default(), &cells(), &ISOLATION).is_err());
    }

    #[test]
    fn counts_table_has_a_row_a_corner() {
        let at = |nand: usize| Mapped {
            library: PathBuf::new(),
            design: Design::default(),
            counts: BTreeMap::from([(FLOP.to_string(), 4), (NAND.to_string(), nand)]),
            kept_abc_lines: 2,
        };
        let table = counts_table(&[("tt".to_string(), at(16)), ("tt_vtp_p80".to_string(), at(15))]);
        let lines: Vec<&str> = table.lines().collect();
        assert_eq!(lines[0], "| Corner | dfxtp_1 | nand2_1 | Total |");
        assert_eq!(lines[2], "| tt | 4 | 16 | 20 |");
        assert_eq!(lines[3], "| tt_vtp_p80 | 4 | 15 | 19 |");
    }
}
