use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use nuvtro::error::{Context, Result};
use nuvtro::kit::Kit;
use nuvtro::netlist::Shift;
use nuvtro::{bail, benchmark, chain, constraints, counter, offgrid, flow, liberty, pending, physics, reference, unseen};

#[derive(Parser)]
#[command(name = "nuvtro", about = "Threshold-shift ageing views of sky130_fd_sc_hd cells")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

/// What a refinement over several corners reads and where it writes.
#[derive(clap::Args)]
struct Refine {
    #[arg(long)]
    cell: String,
    #[command(flatten)]
    runs: Runs,
}

/// Corners run, the netlists and device tables they read, and where they write.
#[derive(clap::Args)]
struct Runs {
    /// Corners, comma-separated (tt,tt_vtn_m80,...)
    #[arg(long, value_delimiter = ',')]
    corners: Vec<String>,
    /// Folder of the netlists, read as NETLISTS/CORNER/CELL.spice
    #[arg(long)]
    netlists: PathBuf,
    #[arg(long)]
    cache: PathBuf,
    #[arg(long)]
    out: PathBuf,
}

/// The written libraries of every corner.
#[derive(clap::Args)]
struct Libraries {
    /// Folder of the written libraries, read as LIB_DIR/LIBRARY.lib at tt and LIBRARY_vtn_m80.lib and so on
    #[arg(long)]
    lib_dir: PathBuf,
    #[arg(long)]
    library: String,
}

/// The written libraries and the register whose constraint tables are read from them.
#[derive(clap::Args)]
struct Written {
    #[command(flatten)]
    libraries: Libraries,
    /// Register whose constraint tables are read
    #[arg(long)]
    cell: String,
}

#[derive(Subcommand)]
enum Command {
    /// Write the aged netlist of a cell at a corner (tt, tt_vtn_p80, tt_vtp_m20, ...)
    Netlist {
        #[arg(long)]
        cell: String,
        #[arg(long)]
        corner: String,
        #[arg(long)]
        out: PathBuf,
    },
    /// Sweep (or load) the device tables of every transistor in the given netlists
    Tables {
        #[arg(long)]
        cache: PathBuf,
        netlists: Vec<PathBuf>,
    },
    /// Write the library header from the shipped tt Liberty
    Header {
        #[arg(long)]
        corner: String,
        #[arg(long)]
        library: String,
        #[arg(long)]
        out: PathBuf,
    },
    /// Refine the axes of a cell over several corners together into OUT/CELL.axes
    Axes(Refine),
    /// Refine the setup, hold and pulse width axes of a register over several corners together into OUT/CELL.constraints
    ConstraintAxes(Refine),
    /// Write the fixed list of constraint points off every grid of a register
    ConstraintPoints {
        #[arg(long)]
        cell: String,
        #[arg(long)]
        out: PathBuf,
    },
    /// Written setup, hold and pulse width tables against solver searches at the fixed points off their grids
    Offgrid {
        #[arg(long)]
        points: PathBuf,
        #[command(flatten)]
        written: Written,
        #[arg(long)]
        netlists: PathBuf,
        #[arg(long)]
        cache: PathBuf,
        /// Pending list, whose misses:NAME rows name tables left out
        #[arg(long)]
        pending: PathBuf,
        #[arg(long)]
        out: PathBuf,
    },
    /// Characterise one cell at one corner on its refined axes into OUT/CELL.lib
    Characterise {
        #[arg(long)]
        cell: String,
        #[arg(long)]
        corner: String,
        #[arg(long)]
        netlist: PathBuf,
        /// Folder that 'nuvtro axes' wrote
        #[arg(long)]
        axes: PathBuf,
        #[arg(long)]
        cache: PathBuf,
        #[arg(long)]
        out: PathBuf,
    },
    /// Solver against ngspice at the fixed unseen points; --seed adds a random draw that is scored only
    Unseen {
        #[arg(long)]
        points: PathBuf,
        #[arg(long)]
        cache: PathBuf,
        #[arg(long)]
        out: PathBuf,
        #[arg(long)]
        seed: Option<u64>,
        #[arg(long, default_value_t = 20)]
        extra: usize,
    },
    /// A register's written setup, hold and pulse widths at the middle of each table against the same search in ngspice
    Constraints {
        #[arg(long)]
        lib: PathBuf,
        #[arg(long)]
        cell: String,
        #[arg(long)]
        corner: String,
        /// Folder of the netlists, read as NETLISTS/CORNER/CELL.spice
        #[arg(long)]
        netlists: PathBuf,
        /// Folder that 'nuvtro axes' wrote
        #[arg(long)]
        axes: PathBuf,
        #[arg(long)]
        cache: PathBuf,
        /// Pending list whose misses:NAME rows hold a comparison open
        #[arg(long)]
        pending: PathBuf,
        #[arg(long)]
        out: PathBuf,
    },
    /// Write the fixed unseen-point list from the shipped index grids
    UnseenPoints {
        #[arg(long)]
        out: PathBuf,
        cells: Vec<String>,
    },
    /// Print the pending list and fail on any row that holds an accuracy check, and on any
    /// misses row whose constraint table is still in the written library of its corner
    Pending {
        file: PathBuf,
        #[command(flatten)]
        written: Written,
    },
    /// Time the five-stage chain in OpenSTA on a library and in ngspice on the plain netlists
    /// Map the counter with Yosys to the library of every corner and check each map
    Map {
        #[arg(long)]
        rtl: PathBuf,
        /// Yosys script template
        #[arg(long, default_value = "synth/counter.ys")]
        script: PathBuf,
        #[command(flatten)]
        libraries: Libraries,
        #[arg(long)]
        out: PathBuf,
    },
    /// Time the mapped counter's paths in OpenSTA at each corner and run each path in ngspice and in the solver
    Counter {
        /// The counter as Yosys mapped it to the tt library
        #[arg(long)]
        netlist: PathBuf,
        #[arg(long)]
        sdc: PathBuf,
        #[arg(long, default_value = "sta/worst_path.tcl")]
        script: PathBuf,
        #[command(flatten)]
        libraries: Libraries,
        #[command(flatten)]
        runs: Runs,
    },
    Chain {
        #[arg(long)]
        lib: PathBuf,
        #[arg(long)]
        netlists: PathBuf,
        #[arg(long, default_value = "tests/cases/chain")]
        case: PathBuf,
        #[arg(long)]
        out: PathBuf,
    },
    /// Derates of every arc at the eight shift corners against the shift-physics rules
    Physics {
        #[arg(long)]
        lib_dir: PathBuf,
        #[arg(long)]
        library: String,
        #[arg(long)]
        netlists: PathBuf,
        #[arg(long)]
        out: PathBuf,
    },
    /// Run the fixed arc, register and ring decks in the solver and in ngspice, one thread a transient
    Bench {
        /// Folder of the netlists, read as NETLISTS/tt/CELL.spice
        #[arg(long)]
        netlists: PathBuf,
        #[arg(long)]
        cache: PathBuf,
        #[arg(long)]
        out: PathBuf,
    },
    /// Print a fingerprint of the kit files and the ngspice that results depend on
    Fingerprint,
    /// Error statistics per arc class from signoff's reference table against the kit's tt tables; a table older than --lib fails
    Reference {
        #[arg(long)]
        csv: PathBuf,
        #[arg(long)]
        lib: PathBuf,
        #[arg(long)]
        out: PathBuf,
        #[arg(long)]
        report: PathBuf,
        #[arg(long)]
        run: String,
    },
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Netlist { cell, corner, out } => flow::write_cell_netlist(&Kit::from_env()?, &cell, &corner, &out),
        Command::Tables { cache, netlists } => {
            if netlists.is_empty() {
                bail!("tables: no netlist given");
            }
            let named = netlists.iter().map(|p| Ok((p.clone(), flow::cell_of(p)?))).collect::<Result<Vec<_>>>()?;
            let models = flow::models_for(&named, &Kit::from_env()?, &cache)?;
            println!("nuvtro: {} device tables in {}", models.devices.len(), cache.display());
            Ok(())
        }
        Command::Header { corner, library, out } => {
            // Every shift corner takes the tt header, under its own library name.
            Shift::from_corner(&corner)?;
            flow::write_header(&Kit::from_env()?, &library, &out)
        }
        Command::Axes(Refine { cell, runs: Runs { corners, netlists, cache, out } }) => {
            if flow::refine_axes(&Kit::from_env()?, &cell, &corners, &netlists, &cache, &out)? {
                println!("nuvtro: axes of {cell} written to {}", out.join(format!("{cell}.axes")).display());
            }
            Ok(())
        }
        Command::ConstraintAxes(Refine { cell, runs: Runs { corners, netlists, cache, out } }) => {
            flow::refine_constraint_axes(&Kit::from_env()?, &cell, &corners, &netlists, &cache, &out)?;
            println!("nuvtro: constraint axes of {cell} written to {}", out.join(format!("{cell}.constraints")).display());
            Ok(())
        }
        Command::ConstraintPoints { cell, out } => flow::write_constraint_points(&Kit::from_env()?, &cell, &out),
        Command::Offgrid { points, written: Written { libraries: Libraries { lib_dir, library }, cell }, netlists, cache, pending, out } => {
            let started = std::time::Instant::now();
            let run = flow::check_offgrid(&Kit::from_env()?, &points, &lib_dir, &library, &cell, &netlists, &cache, &pending, &out)?;
            println!(
                "Constraint tables of {cell} read between their points against solver searches (bound {} % or {} ps; a negative error is optimistic):",
                constraints::BOUND_PERCENT,
                constraints::BOUND_PS
            );
            print!("{}", nuvtro::offgrid::summary(&run.outcomes));
            for o in run.outcomes.iter().filter(|o| !o.verdict.passes() || o.verdict == nuvtro::offgrid::Verdict::LeftOutListed) {
                let ps = |x: Option<f64>| x.map_or("-".to_string(), |x| format!("{:.3}", x * 1e12));
                println!("  {}: table {} ps, search {} ps, {}", o.point.name, ps(o.table), ps(o.search), o.verdict.word());
            }
            println!("{} points, {} searches in {:.1} s, table written to {}", run.outcomes.len(), run.searches, started.elapsed().as_secs_f64(), out.join("report.csv").display());
            nuvtro::offgrid::verdict(&run.outcomes)
        }
        Command::Characterise { cell, corner, netlist, axes, cache, out } => {
            let kit = Kit::from_env()?;
            if flow::characterise_cell(&kit, &cell, &corner, &netlist, &axes, &cache, &out)? {
                println!("nuvtro: {cell} at {corner} written to {}", out.join(format!("{cell}.lib")).display());
            }
            Ok(())
        }
        Command::Unseen { points, cache, out, seed, extra } => unseen_command(&points, &cache, &out, seed, extra),
        Command::Constraints { lib, cell, corner, netlists, axes, cache, pending, out } => {
            let started = std::time::Instant::now();
            let run = flow::compare_constraints(&Kit::from_env()?, &lib, &cell, &corner, &netlists, &axes, &cache, &pending, &out)?;
            println!(
                "Constraints of {cell} in {} against ngspice at {:.5} pF (bound {} % or {} ps):",
                lib.display(),
                run.load * 1e12,
                constraints::BOUND_PERCENT,
                constraints::BOUND_PS
            );
            for comparison in &run.comparisons {
                println!("  {}", comparison.line());
            }
            println!(
                "{} ngspice runs in {:.1} s, table written to {}",
                run.ngspice_runs,
                started.elapsed().as_secs_f64(),
                out.join("report.csv").display()
            );
            constraints::verdict(&run.comparisons)
        }
        Command::UnseenPoints { out, cells } => {
            if cells.is_empty() {
                bail!("unseen-points: no cell given");
            }
            flow::write_points(&Kit::from_env()?, &cells, &out)
        }
        Command::Map { rtl, script, libraries, out } => {
            let mapped = counter::synth::map_corners(&script, &rtl, &libraries.lib_dir, &libraries.library, &offgrid::CORNERS, &out)?;
            let table = counter::synth::counts_table(&mapped);
            std::fs::write(out.join("cells.md"), &table).context(out.join("cells.md").display())?;
            println!("Counter cells mapped by Yosys with each library:");
            print!("{table}");
            Ok(())
        }
        Command::Counter { netlist, sdc, script, libraries, runs: Runs { corners, netlists, cache, out } } => {
            let results = counter::run(&Kit::from_env()?, &netlist, &sdc, &script, &libraries.lib_dir, &libraries.library, &corners, &netlists, &cache, &out)?;
            print!("{}", counter::gate::summary(&results));
            println!("per-stage table written to {}", out.join("stages.csv").display());
            counter::gate::judge(&results)?;
            println!("counter: every timed path within {} % of ngspice, and the solver within the unseen-point limit", counter::gate::LIMIT_PERCENT);
            Ok(())
        }
        Command::Chain { lib, netlists, case, out } => {
            let rows = chain::run(&Kit::from_env()?, &case, &lib, &netlists, &out)?;
            println!("Five-stage chain, OpenSTA on {} against ngspice (a score, not a gate):", lib.display());
            print!("{}", chain::summary(&rows)?);
            println!("table written to {}", out.join("chain.csv").display());
            Ok(())
        }
        Command::Physics { lib_dir, library, netlists, out } => {
            let check = physics::run(&lib_dir, &library, &netlists, &out)?;
            print!("{}", physics::summary(&check));
            println!("table written to {}", check.csv.display());
            check.verdict()
        }
        Command::Bench { netlists, cache, out } => {
            let rows = benchmark::run(&Kit::from_env()?, &netlists, &cache, &out)?;
            println!("Solver (wall time of the transient) against ngspice (its own analysis time, models loaded before), one transient at a time on one thread:");
            print!("{}", benchmark::table(&rows));
            let csv = out.join("bench.csv");
            std::fs::write(&csv, benchmark::csv(&rows)).context(csv.display())?;
            println!("table written to {}", csv.display());
            Ok(())
        }
        Command::Fingerprint => {
            print!("{}", flow::fingerprint(&Kit::from_env()?)?);
            Ok(())
        }
        Command::Reference { csv, lib, out, report, run } => {
            reference::check_fresh(&csv, &lib)?;
            let summary = reference::run(&csv, &lib, &out, &report, &run)?;
            let rows = summary.last().map_or(0, |line| line.count);
            println!("nuvtro: {rows} reference rows, errors and classes in {}, report in {}", out.display(), report.display());
            Ok(())
        }
        Command::Pending { file, written: Written { libraries: Libraries { lib_dir, library }, cell } } => {
            let text = std::fs::read_to_string(&file).context(file.display())?;
            let rows = pending::parse(&text)?;
            let accuracy: Vec<_> = rows.iter().filter(|r| pending::is_accuracy(r)).collect();
            println!("nuvtro: {} open rows in {}", rows.len(), file.display());
            for row in &accuracy {
                println!("  accuracy check on the list, line {}: {}", row.line, row.key);
            }
            let misses = rows.iter().filter(|r| r.key.starts_with("misses:constraint_")).count();
            let others = rows.iter().filter(|r| r.key.starts_with("misses:") && !r.key.starts_with("misses:constraint_")).count();
            let problems = pending::misses_problems(&rows, &cell, |corner| liberty::read_liberty(&physics::library_path(&lib_dir, &library, corner)));
            println!(
                "nuvtro: {misses} constraint misses rows checked against the libraries of {library} in {}, {others} misses rows of other kinds not read here",
                lib_dir.display()
            );
            for problem in &problems {
                println!("  misses row that cannot stand, {problem}");
            }
            let mut failures = Vec::new();
            if !accuracy.is_empty() {
                failures.push(format!("{} pending rows hold an accuracy check open", accuracy.len()));
            }
            if !problems.is_empty() {
                failures.push(format!("{} misses rows cannot stand", problems.len()));
            }
            if !failures.is_empty() {
                bail!("{}", failures.join(", and "));
            }
            Ok(())
        }
    }
}

fn unseen_command(points: &PathBuf, cache: &PathBuf, out: &PathBuf, seed: Option<u64>, extra: usize) -> Result<()> {
    let kit = Kit::from_env()?;
    let text = std::fs::read_to_string(points).context(points.display())?;
    let fixed = unseen::parse_points(&text).context(points.display())?;
    std::fs::create_dir_all(out).context(out.display())?;
    // The gate writes its netlists under its own folder, so make's netlists keep their times.
    let build = out.clone();

    let run = flow::run_unseen(&kit, &fixed, cache, &build, &out.join("fixed"))?;
    std::fs::write(out.join("fixed.csv"), unseen::report_csv(&run.outcomes))?;
    println!("Unseen points, solver against ngspice (limit {} % or {} ps):", unseen::LIMIT_PERCENT, unseen::LIMIT_PS);
    print!("{}", unseen::summary(&run.outcomes));
    println!(
        "{} transients in {:.1} s: {} ngspice sessions took {:.1} s and the solver {:.1} s of the workers' time",
        run.timing.transients, run.timing.wall_seconds, run.timing.sessions, run.timing.ngspice_seconds, run.timing.solver_seconds
    );
    let failed: Vec<_> = run.outcomes.iter().filter(|o| !o.passes()).collect();

    if let Some(seed) = seed {
        let cells: Vec<String> = {
            let mut c: Vec<String> = fixed.iter().map(|p| p.cell.clone()).collect();
            c.sort();
            c.dedup();
            c
        };
        let shipped = flow::shipped_library(&kit)?;
        let arcs = flow::arcs_with_grids(&kit, &shipped, &cells)?;
        let drawn = unseen::random_points(&arcs, extra, seed);
        let random = flow::run_unseen(&kit, &drawn, cache, &build, &out.join(format!("seed{seed}")))?;
        std::fs::write(out.join(format!("seed{seed}.csv")), unseen::report_csv(&random.outcomes))?;
        let held = random.outcomes.iter().filter(|o| o.passes()).count();
        println!("Random draw, seed {seed} (a score, not a gate): {held} of {} points within the limit", random.outcomes.len());
        print!("{}", unseen::summary(&random.outcomes));
    }

    if !failed.is_empty() {
        for o in &failed {
            println!("  miss: {} delay {:+.3} ps, transition {:+.3} ps", o.point.csv(), o.delay().0 * 1e12, o.transition().0 * 1e12);
        }
        bail!("{} of {} unseen points miss the solver limit", failed.len(), run.outcomes.len());
    }
    println!("all {} unseen points within the limit", run.outcomes.len());
    Ok(())
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("nuvtro: error: {e}");
            ExitCode::FAILURE
        }
    }
}
