use anyhow::{Result, bail};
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
    if let Command::Liberty { jobs: Some(0), .. } | Command::StepCheck { jobs: Some(0), .. } = &cli.command {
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
            eprintln!("worst-check: {} table(s) below their slowest or largest side state", shortfalls.len());
            std::process::exit(1);
        }
        println!("worst-check: every when-less delay and transition is the largest of its side states");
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
            let opts = flow::Options { root: &root, build: &cli.build, corner: &corner, jobs, cells: Some(cells) };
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
        Command::Pending { .. } | Command::WorstCheck { .. } => unreachable!(),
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
