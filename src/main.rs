use anyhow::{Context, Result, bail};
use jointdelaywatch::bench::baseline::{Baseline, lookup};
use jointdelaywatch::bench::{diff, report};
use std::io::Write;
use clap::{Parser, Subcommand};
use jointdelaywatch::bench::pending;
use jointdelaywatch::characterise::flow;
use jointdelaywatch::kit::{self, extract, settings::Settings};
use jointdelaywatch::liberty;
use std::path::PathBuf;

#[derive(Parser)]
#[command(name = "jointdelaywatch", about = "Characterises sky130_fd_sc_hd cells with ngspice and writes Liberty")]
struct Cli {
    /// Settings file
    #[arg(long, default_value = "jointdelaywatch.toml")]
    settings: PathBuf,
    /// Folder for everything generated
    #[arg(long, default_value = "build")]
    build: PathBuf,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Extract the cells' kit layouts with Magic into BUILD/extracted
    Extract {
        /// rc or c; default from the settings
        #[arg(long)]
        mode: Option<String>,
        cells: Vec<String>,
    },
    /// Characterise a corner and write BUILD/lib/sky130_fd_sc_hd__CORNER.lib
    Liberty {
        corner: String,
        /// Worker threads, one ngspice process each
        #[arg(long)]
        jobs: Option<usize>,
        /// Only these cells, written to sky130_fd_sc_hd__CORNER.only-CELLS.lib
        #[arg(long, value_delimiter = ',')]
        cells: Option<Vec<String>>,
        /// Run named in the file's first line
        #[arg(long, default_value = "jointdelaywatch liberty")]
        note: String,
    },
    /// Step-control accuracy: the four corners of every table against a
    /// reference run at reltol 1e-6 with a fixed 1 ps maximum step
    StepCheck {
        corner: String,
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Print a section of the kit's sky130.lib.spice as whole-path includes
    Section { section: String },
    /// Print what the bench reads from the kit's Liberty header
    Header,
    /// Check that each when-less delay and transition of a written Liberty
    /// file is the largest of its side states, within the arcs bound of 5% or 2 ps
    WorstCheck { lib: PathBuf },
    /// Compare each three_state_disable delay table of a written Liberty
    /// file with the kit's of its corner: median and worst error in ps
    DisableCheck { lib: PathBuf },
    /// Characterise a corner, rerun it on exactly its index points, and
    /// write BASELINES/CORNER.tsv: the run's inputs and every table
    Baseline {
        corner: String,
        #[arg(long)]
        jobs: Option<usize>,
        /// Only these cells
        #[arg(long, value_delimiter = ',')]
        cells: Option<Vec<String>>,
        #[arg(long, default_value = "baselines")]
        baselines: PathBuf,
    },
    /// Rerun a corner's baseline with a change and print every changed
    /// input with the largest move it caused, then every value past its
    /// tolerance. Exits 1 when a value moved past its tolerance or a table
    /// could not be paired, 2 when it could not run.
    Diff {
        corner: String,
        /// Model library in place of the kit's sky130.lib.spice
        #[arg(long)]
        models: Option<PathBuf>,
        /// An ngspice option, NAME=VALUE; may be given more than once
        #[arg(long = "option")]
        options: Vec<String>,
        /// Section of the model library in place of the corner's
        #[arg(long)]
        process: Option<String>,
        #[arg(long)]
        jobs: Option<usize>,
        #[arg(long, default_value = "baselines")]
        baselines: PathBuf,
    },
    /// Compare two baselines, such as a rebuilt one against the committed
    /// one, as diff does
    Compare { old: PathBuf, new: PathBuf },
    /// Histograms of the error against the kit's tables per arc class, from
    /// signoff's reference file: the text on standard output, the plot in
    /// BUILD/report/kit_error_CORNER.svg
    Report {
        corner: String,
        /// The reference file; default that of signoff/ci.toml in BUILD
        #[arg(long)]
        reference: Option<PathBuf>,
        /// The run that made the reference file, named in the report
        #[arg(long)]
        run: String,
    },
    /// Print the pending list and fail when an accuracy figure stands on it
    Pending {
        #[arg(default_value = "signoff/pending")]
        list: PathBuf,
    },
}

/// The cells of a run, its file name and its note. A run narrowed to fewer
/// cells than the settings list writes a file whose name lists them, so that
/// it never takes the place of the corner's whole library.
fn narrowed(all: &[String], chosen: Option<Vec<String>>, corner: &str, note: &str) -> (Vec<String>, String, String) {
    let whole = format!("sky130_fd_sc_hd__{corner}.lib");
    let Some(mut chosen) = chosen else { return (all.to_vec(), whole, note.to_string()) };
    let mut seen = std::collections::HashSet::new();
    chosen.retain(|c| seen.insert(c.clone()));
    let mut sorted_chosen = chosen.clone();
    sorted_chosen.sort();
    sorted_chosen.dedup();
    let mut sorted_all = all.to_vec();
    sorted_all.sort();
    if sorted_chosen == sorted_all {
        return (all.to_vec(), whole, note.to_string());
    }
    let short: Vec<&str> = chosen.iter().map(|c| c.strip_prefix("sky130_fd_sc_hd__").unwrap_or(c)).collect();
    let file = format!("sky130_fd_sc_hd__{corner}.only-{}.lib", short.join("-"));
    let note = format!("{note}, narrowed to {}", short.join(", "));
    (chosen, file, note)
}

/// Prints a comparison and exits 1 when it flags a value or a table
fn finish(comparison: &diff::Comparison) -> Result<()> {
    let mut out = std::io::stdout();
    out.write_all(comparison.report().as_bytes())?;
    out.flush()?;
    if comparison.flagged() {
        std::process::exit(1);
    }
    Ok(())
}

fn main() {
    // A closed pipe (`jointdelaywatch header | head`) ends the program quietly
    // instead of a panic in println
    unsafe {
        libc::signal(libc::SIGPIPE, libc::SIG_DFL);
    }
    if let Err(e) = run() {
        eprintln!("jointdelaywatch: {e:#}");
        std::process::exit(2);
    }
}

fn run() -> Result<()> {
    let cli = Cli::parse();
    if let Command::Liberty { jobs: Some(0), .. }
    | Command::StepCheck { jobs: Some(0), .. }
    | Command::Baseline { jobs: Some(0), .. }
    | Command::Diff { jobs: Some(0), .. } = &cli.command
    {
        bail!("--jobs 0 leaves no worker to run ngspice; give 1 or more");
    }
    let root = std::env::current_dir()?;
    if let Command::Pending { list } = &cli.command {
        let rows = pending::check(list)?;
        for row in &rows {
            println!("{:<44} {}", row.key, row.reason);
        }
        println!("{} pending rows", rows.len());
        return Ok(());
    }
    if let Command::WorstCheck { lib } = &cli.command {
        let shortfalls = jointdelaywatch::bench::worst_check::check_liberty(lib, 5.0, 0.002)?;
        for line in &shortfalls {
            println!("{line}");
        }
        if !shortfalls.is_empty() {
            eprintln!("worst-check: {} when-less table(s) or group(s) off the largest of their side states of their sense", shortfalls.len());
            std::process::exit(1);
        }
        println!("worst-check: every when-less delay and transition is the largest of its side states of its sense");
        return Ok(());
    }
    if let Command::Compare { old, new } = &cli.command {
        let (old, new) = (Baseline::read(old)?, Baseline::read(new)?);
        return finish(&diff::compare(&old, &new));
    }
    if let Command::Report { corner, reference, run } = &cli.command {
        let csv = reference.clone().unwrap_or_else(|| report::reference_csv(&cli.build, corner));
        let classes = report::summarise(&report::read(&csv)?);
        let dir = cli.build.join("report");
        std::fs::create_dir_all(&dir).with_context(|| format!("cannot make {}", dir.display()))?;
        let plot = dir.join(format!("kit_error_{corner}.svg"));
        jointdelaywatch::run::cache::write_whole(&plot, &report::svg(run, corner, &classes))?;
        print!("{}", report::text(run, corner, &classes));
        eprintln!("read {}; plot in {}", csv.display(), plot.display());
        return Ok(());
    }
    let settings = Settings::load(&cli.settings)?;
    let kit = kit::Kit::open(&settings.kit)?;
    match cli.command {
        Command::Extract { mode, cells } => {
            let _lock = jointdelaywatch::run::lock::BuildLock::take(&cli.build)?;
            let mode = mode.unwrap_or_else(|| settings.extraction.clone());
            let cells = if cells.is_empty() { settings.cells.clone() } else { cells };
            let dir = cli.build.join("extracted");
            for cell in &cells {
                let started = std::time::Instant::now();
                let done = extract::extract(&kit, &root, cell, &mode, &dir)?;
                let seconds = started.elapsed().as_secs_f64();
                if done.reasons.is_empty() {
                    eprintln!("{cell} ({mode}): every manifest entry holds, Magic skipped, netlist made from Magic's outputs in {seconds:.1} s");
                } else {
                    eprintln!("extracted {cell} ({mode}) in {seconds:.1} s, because {}: {}", done.reasons.join("; "), done.netlist.display());
                }
                for change in &done.remade {
                    eprintln!("{cell}: the post-processing of Magic's outputs changed {change}");
                }
            }
        }
        Command::Liberty { corner, jobs, cells, note } => {
            let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
            let started = std::time::Instant::now();
            settings.corner(&corner)?;
            let (cells, file, note) = narrowed(&settings.cells, cells, &corner, &note);
            let opts = flow::Options { root: &root, build: &cli.build, corner: &corner, jobs, cells: Some(cells), grids: None };
            let run = flow::characterise(&settings, &opts)?;
            let cells = &run.cells;
            for cell in cells {
                for arc in cell.arcs.iter().filter(|a| a.states.len() > 1) {
                    eprintln!(
                        "side states of {} {} to {}: {} states, largest spread {:.1}%",
                        cell.name,
                        arc.related,
                        arc.pin,
                        arc.states.len(),
                        100.0 * arc.spread
                    );
                }
            }
            let text = liberty::write(&run.header, settings.corner(&corner)?, cells, &note)?;
            let dir = cli.build.join("lib");
            std::fs::create_dir_all(&dir)?;
            let path = dir.join(file);
            jointdelaywatch::run::cache::write_whole(&path, &text)?;
            let summary = flow::summary(&run, &path, started.elapsed().as_secs_f64(), jobs);
            let summary_path = cli.build.join("runs/summary.txt");
            jointdelaywatch::run::cache::write_whole(&summary_path, &summary)?;
            eprintln!(
                "wrote {} ({} cells, {} points simulated, {} refinement misses left, {:.1} s on {} workers); summary in {}",
                path.display(),
                cells.len(),
                run.simulated,
                run.misses.len(),
                started.elapsed().as_secs_f64(),
                jobs,
                summary_path.display()
            );
        }
        Command::StepCheck { corner, cells, jobs } => {
            let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
            flow::step_check(&settings, &root, &cli.build, &corner, &cells, jobs)?;
        }
        Command::Section { section } => {
            for line in kit::expand_section(&kit.models(), &section)? {
                println!("{line}");
            }
        }
        Command::DisableCheck { lib } => {
            let (kit_lib, found) = jointdelaywatch::bench::disable::check(&lib, &kit)?;
            println!("| cell | pin | related | when | table | points | median (ps) | worst (ps) | worst at slew (ns), load (pF) |");
            println!("|---|---|---|---|---|---|---|---|---|");
            for table in &found {
                println!("{}", table.row());
            }
            println!("disable-check: {} tables of {} against {}", found.len(), lib.display(), kit_lib.display());
        }
        Command::Baseline { corner, jobs, cells, baselines } => {
            let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
            let entry = settings.corner(&corner)?.clone();
            let (cells, _, _) = narrowed(&settings.cells, cells, &corner, "");
            let mut options = flow::Options { root: &root, build: &cli.build, corner: &corner, jobs, cells: Some(cells.clone()), grids: None };
            let library = flow::characterise(&settings, &options)?;
            let grids = flow::Grids::of(&library.cells);
            eprintln!("rerunning the library's index points with refinement off");
            options.grids = Some(&grids);
            let rerun = flow::characterise(&settings, &options)?;
            let written = Baseline::of_run(&settings, &entry, &cells, &library);
            let baseline = Baseline::of_run(&settings, &entry, &cells, &rerun);
            let check = diff::compare(&written, &baseline);
            if check.flagged() {
                bail!("the rerun does not repeat the library's tables:\n{}", check.report());
            }
            match &check.unexplained {
                None => eprintln!("the rerun repeats every value of the library's {} tables", baseline.tables.len()),
                Some(m) => eprintln!("the rerun repeats the library's {} tables within tolerance, the largest difference {:.3e} times its tolerance", baseline.tables.len(), m.ratio),
            }
            std::fs::create_dir_all(&baselines).with_context(|| format!("cannot make {}", baselines.display()))?;
            let path = lookup(&baselines, &corner);
            let note = format!("made by `jointdelaywatch baseline {corner}` on {}", cells.join(", "));
            jointdelaywatch::run::cache::write_whole(&path, &baseline.render(&note))?;
            eprintln!("wrote {} ({} tables)", path.display(), baseline.tables.len());
        }
        Command::Diff { corner, models, options, process, jobs, baselines } => {
            let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
            let change = diff::Change { models, options, process };
            let (old, new) = diff::rerun(&settings, &change, &root, &cli.build, &corner, jobs, &baselines)?;
            let dir = cli.build.join("diff");
            std::fs::create_dir_all(&dir).with_context(|| format!("cannot make {}", dir.display()))?;
            let path = lookup(&dir, &corner);
            jointdelaywatch::run::cache::write_whole(&path, &new.render(&format!("made by `jointdelaywatch diff {corner}`")))?;
            eprintln!("the rerun's tables are in {}", path.display());
            return finish(&diff::compare(&old, &new));
        }
        Command::Pending { .. } | Command::WorstCheck { .. } | Command::Compare { .. } | Command::Report { .. } => unreachable!(),
        Command::Header => {
            let header = kit::Header::read(&kit.header())?;
            for (k, v) in &header.simple {
                println!("{k} = {v}");
            }
            println!("thresholds = {:?}", header.thresholds);
            println!("waveform = {:?}", header.waveform);
            for t in &header.templates {
                println!("template {} {}", t.kind, t.name);
            }
        }
    }
    Ok(())
}
