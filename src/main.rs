use std::path::PathBuf;

use anyhow::{bail, Result};
use clap::{Args, Parser, Subcommand};

mod arcs;
mod cell;
mod characterise;
mod compare;
mod corner;
mod deck;
mod diff;
mod function;
mod histogram;
mod history;
mod kit;
mod liberty;
mod map;
mod merge;
mod model;
mod netlist;
mod paths;
mod pending;
mod pool;
mod profile;
mod refine;
mod replay;
mod resolve;
mod search;
#[cfg(test)]
mod second;
mod signoff;
mod spice;
mod step;
mod stimulus;
mod table;
mod verdict;

#[derive(Parser)]
#[command(name = "garace", about = "Characterises recovery, removal and pulse width of flops into Liberty")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

// One cell of one kit, as every characterising subcommand takes it.
#[derive(Args)]
struct Place {
    #[arg(long)]
    kit: String,
    #[arg(long)]
    cell: String,
    #[arg(long, default_value = "plain")]
    netlist: String,
    #[arg(long, default_value_t = default_jobs())]
    jobs: usize,
    #[arg(long, default_value = "build")]
    build: PathBuf,
}

// The same at one named corner.
#[derive(Args)]
struct Target {
    /// A corner in the kit's own style, such as ss_125C_1v62 or slow_1p08V_m40C
    #[arg(long)]
    corner: String,
    #[command(flatten)]
    place: Place,
}

#[derive(Subcommand)]
enum Command {
    /// One cell at one corner into build/cell/<kit>/<netlist>/<corner>/<cell>.lib
    Characterise {
        /// A corner in the kit's own style, such as ss_125C_1v62 or slow_1p08V_m40C
        #[arg(long, conflicts_with_all = ["process", "vdd", "temp"])]
        corner: Option<String>,
        #[arg(long, requires_all = ["vdd", "temp"])]
        process: Option<String>,
        #[arg(long)]
        vdd: Option<f64>,
        #[arg(long, allow_hyphen_values = true)]
        temp: Option<f64>,
        #[command(flatten)]
        place: Place,
        /// Cut the cell from this netlist file instead of the kit's
        #[arg(long)]
        spice: Option<PathBuf>,
        /// Characterise only these constraints again (recovery, removal) into the existing model
        #[arg(long, value_delimiter = ',')]
        only: Vec<String>,
        /// Build only these arc families for a narrowed sample: recovery, removal, pulse, delay
        /// (clock to output) and asynchronous (clear or preset to output); capacitance and
        /// leakage are always built
        #[arg(long, value_delimiter = ',')]
        families: Vec<String>,
    },
    /// Per-axis grid refinement of the constraint, pulse and delay tables into cells/<kit>/grids/<netlist>/
    Refine {
        /// Refine only these table groups (recovery, removal, delay, pulse), keeping the rest
        #[arg(long, value_delimiter = ',')]
        only: Vec<String>,
        /// Split from the committed grid's index vectors instead of the kit's base grid
        #[arg(long)]
        from_grid: bool,
        /// Stop after this many finished rounds, the base grid counting as one, and leave the
        /// table's progress in the grid file for the same command to go on from
        #[arg(long)]
        rounds: Option<usize>,
        #[command(flatten)]
        target: Target,
    },
    /// Fresh ngspice runs at points the search never saw, against the interpolated tables
    Replay {
        /// Draw random points with this seed instead: a score for review, never a verdict
        #[arg(long)]
        seed: Option<u64>,
        /// Replay only these arc families (recovery, removal, pulse, delay, asynchronous): a
        /// check that writes no verdict
        #[arg(long, value_delimiter = ',')]
        families: Vec<String>,
        /// Rows of single pulse conditions to replay against the written widths as well; rows
        /// of other cells, corners and netlists are not this replay's
        #[arg(long)]
        points: Option<PathBuf>,
        #[command(flatten)]
        target: Target,
    },
    /// The per-cell Liberty again from the characterised tables in build/char/
    Liberty {
        #[command(flatten)]
        target: Target,
    },
    /// The per-cell files of one corner into build/lib/<kit>/<netlist>/<corner>/garace_<kit>_<corner>.lib
    Merge {
        #[arg(long)]
        kit: String,
        #[arg(long)]
        corner: String,
        #[arg(long, default_value = "plain")]
        netlist: String,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Yosys maps a design of synth/ with written libraries; every flop and latch must land on a
    /// library cell of its own storage that holds its asynchronous pins
    Map {
        /// A written library; give it again for each further library to map with at once
        #[arg(long, required = true)]
        lib: Vec<PathBuf>,
        /// The design, whose file stem names its top module
        #[arg(long, default_value = "synth/counter.v")]
        design: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// OpenSTA arrivals on a three-flop chain of the cell and on a chain through each of its
    /// asynchronous pins, with the recovery check on that pin, against ngspice, 10% per path
    Paths {
        /// Judge this per-cell file, such as a committed sample, instead of the merged library;
        /// its netlist, report and verdict then go under <build>/samples/
        #[arg(long)]
        lib: Option<PathBuf>,
        #[command(flatten)]
        target: Target,
    },
    /// The Q crossing just inside the recovery boundary at several print and internal steps
    /// against a 1 ps step, for the kit file's step_ps and largest_step_ps
    Step {
        #[arg(long, value_delimiter = ',', default_value = "1,2,5,10,20")]
        steps: Vec<f64>,
        #[arg(long, value_delimiter = ',', default_value = "20,50,100,200")]
        largest: Vec<f64>,
        /// Study the time-step scheme instead: the kit file's steps with each of these caps
        /// outside the spans, at recovery, removal and CLK high pulse points
        #[arg(long, value_delimiter = ',')]
        loose: Option<Vec<f64>>,
        /// Cut the cell from this netlist file instead of the kit's
        #[arg(long)]
        spice: Option<PathBuf>,
        /// Run this study at a temperature outside -40 to 125 C; the report then ends with a
        /// note that the device models are extrapolated there
        #[arg(long)]
        force_range: bool,
        #[command(flatten)]
        target: Target,
    },
    /// Recovery and removal at the largest clock slew with the history pulse at the sharpest
    /// slew and at the point's own slew, which must agree within the resolution
    History {
        #[command(flatten)]
        target: Target,
    },
    /// One typical transient of each arc family split into lead-in, edges and Q's transition,
    /// and settle tail, with the time steps ngspice took in each
    Profile {
        #[command(flatten)]
        target: Target,
    },
    /// Our recovery and removal tables against the kit's at the grid points both share, as Markdown
    Compare {
        /// Compare against this Liberty file of the cell instead of the kit's
        #[arg(long)]
        against: Option<PathBuf>,
        #[command(flatten)]
        target: Target,
    },
    /// Every timing table of one cell in two Liberty files, entry by entry: constraints within
    /// the resolution, delays and slews within the step criterion; fails past either
    Diff {
        before: PathBuf,
        after: PathBuf,
        #[arg(long)]
        cell: String,
        /// The first file is a narrowed copy: compare only its entries, each of which the
        /// second must hold
        #[arg(long)]
        narrowed: bool,
    },
    /// The cell's netlist into build/netlist/<kit>/<netlist>/, cut from the kit's SPICE or
    /// extracted from its layout and checked against the kit's SPICE, with no simulation
    Netlist {
        #[command(flatten)]
        target: Target,
    },
    /// The kit's corners of the specification, shipped then new, for the release build
    Corners {
        #[arg(long)]
        kit: String,
    },
    /// A verdict per cell and corner from signoff's report.json, for the next merge
    Verdicts {
        /// build/signoff/<NAME>/report.json
        #[arg(long)]
        report: PathBuf,
        #[arg(long)]
        kit: String,
        #[arg(long, default_value = "plain")]
        netlist: String,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Prints signoff/pending and fails on an accuracy gate in it or an unlisted cell left out
    Pending {
        #[arg(long, default_value = "signoff/pending")]
        file: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
}

fn default_jobs() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}

fn root() -> Result<PathBuf> {
    let here = std::env::current_dir()?;
    if !here.join("corners").is_dir() || !here.join("cells").is_dir() {
        bail!("run garace from the project's root, where corners/ and cells/ lie");
    }
    Ok(here)
}

// The run that made a file: the command, the commit and the simulator.
fn run_name(args: &[String]) -> String {
    let commit = std::process::Command::new("git")
        .args(["describe", "--always", "--dirty"])
        .output()
        .ok()
        .filter(|o| o.status.success())
        .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string())
        .unwrap_or_else(|| "no commit".into());
    let version = std::process::Command::new("ngspice")
        .arg("--version")
        .output()
        .ok()
        .and_then(|o| {
            String::from_utf8_lossy(&o.stdout)
                .lines()
                .find(|l| l.contains("ngspice-"))
                .and_then(|l| l.split_whitespace().find(|w| w.starts_with("ngspice-")).map(String::from))
        })
        .unwrap_or_else(|| "ngspice".into());
    format!("garace {} at {} with {}", args[1..].join(" "), commit, version)
}

fn print_findings(findings: &refine::Findings) {
    println!("refinement: {} points past the gate, {} over the split", findings.misses.len(), findings.unmet.len());
    for line in &findings.misses {
        println!("miss: {line}");
    }
    for line in &findings.unmet {
        println!("unmet: {line}");
    }
}

// The simulator's cost of this run, for the performance report.
fn print_cost(cell: &str, corner: &str) -> Result<()> {
    eprintln!("ngspice cost of {cell} at {corner}: {} transients, {:.0} s CPU", spice::transients(), spice::child_cpu_seconds()?);
    for (family, cost) in pool::costs()? {
        let per_point = cost.transients_per_point().map(|t| format!(", {t:.2} transients a point")).unwrap_or_default();
        eprintln!("  {family}: {} points, {} transients, {:.0} s CPU{per_point}", cost.points, cost.transients, cost.cpu_seconds);
    }
    Ok(())
}

fn request(target: Target, args: &[String]) -> Result<resolve::Request> {
    let kit_name: corner::KitName = target.place.kit.parse()?;
    let corner = corner::parse(kit_name, &target.corner)?;
    place_request(target.place, corner, args)
}

fn place_request(place: Place, corner: corner::Corner, args: &[String]) -> Result<resolve::Request> {
    Ok(resolve::Request {
        root: root()?,
        build: place.build,
        kit: corner.kit,
        corner,
        cell: place.cell,
        netlist: place.netlist,
        jobs: place.jobs,
        run: run_name(args),
        spice: None,
        only: Vec::new(),
        force_range: false,
        families: model::Family::ALL.to_vec(),
    })
}

fn main() -> Result<()> {
    let args: Vec<String> = std::env::args().collect();
    match Cli::parse().command {
        Command::Characterise { corner, process, vdd, temp, place, spice, only, families } => {
            let only = only
                .iter()
                .map(|k| match k.as_str() {
                    "recovery" => Ok(arcs::constraint::Kind::Recovery),
                    "removal" => Ok(arcs::constraint::Kind::Removal),
                    other => Err(anyhow::anyhow!("--only takes recovery or removal, not {other}")),
                })
                .collect::<Result<Vec<_>>>()?;
            let kit_name: corner::KitName = place.kit.parse()?;
            let corner = match (corner, process, vdd, temp) {
                (Some(name), None, None, None) => corner::parse(kit_name, &name)?,
                (None, Some(p), Some(v), Some(t)) => corner::explicit(kit_name, &p, v, t)?,
                _ => bail!("name a corner, or give --process, --vdd and --temp"),
            };
            let mut request = place_request(place, corner, &args)?;
            request.spice = spice;
            request.only = only;
            if !families.is_empty() {
                request.families = families.iter().map(|f| model::Family::parse(f)).collect::<Result<Vec<_>>>()?;
            }
            // A corner with no committed grid is refined and replayed before the user gets a
            // file, because the kit's base grid alone can miss the replay gate between points.
            let committed = resolve::grid_path(&request.root, kit_name.as_str(), &request.netlist, &request.cell, &request.corner.name);
            let own = resolve::build_grid_path(&request.build, kit_name.as_str(), &request.netlist, &request.cell, &request.corner.name);
            if !committed.exists() && (!own.exists() || refine::unfinished(&own)?) {
                eprintln!("no committed grid for {} at {}: refining into {}", request.cell, request.corner.name, own.display());
                let findings = refine::run(&request, &own, &[], false, None)?.ok_or_else(|| anyhow::anyhow!("refinement stopped"))?;
                print_findings(&findings);
            }
            if committed.exists() && refine::unfinished(&committed)? {
                bail!("{} holds a refinement in progress; `garace refine` goes on from it before the cell is characterised", committed.display());
            }
            let path = characterise::characterise(&request)?;
            if !committed.exists() {
                let verdict = replay::replay(&request, None, &[])?;
                if !verdict.passed {
                    print_cost(&request.cell, &request.corner.name)?;
                    std::fs::remove_file(&path)?;
                    bail!("{} at {} misses the replay gate {}; its Liberty was removed", request.cell, request.corner.name, verdict.misses().join("; "));
                }
            }
            print_cost(&request.cell, &request.corner.name)?;
            println!("{}", path.display());
        }
        Command::Refine { only, from_grid, rounds, target } => {
            let request = request(target, &args)?;
            let target = resolve::grid_path(&request.root, request.kit.as_str(), &request.netlist, &request.cell, &request.corner.name);
            match refine::run(&request, &target, &only, from_grid, rounds)? {
                Some(findings) => print_findings(&findings),
                None => println!("refinement stopped after {} rounds; {} holds its progress", rounds.unwrap_or_default(), target.display()),
            }
            print_cost(&request.cell, &request.corner.name)?;
        }
        Command::Replay { seed, families, points, target } => {
            let rows = match &points {
                Some(path) => replay::read_rows(path)?,
                None => Vec::new(),
            };
            let mut request = request(target, &args)?;
            if !families.is_empty() {
                request.families = families.iter().map(|f| model::Family::parse(f)).collect::<Result<Vec<_>>>()?;
            }
            let verdict = replay::replay(&request, seed, &rows)?;
            print_cost(&request.cell, &request.corner.name)?;
            if seed.is_none() && !verdict.passed {
                bail!("{} at {} misses the replay gate {}", verdict.cell, verdict.corner, verdict.misses().join("; "));
            }
        }
        Command::Pending { file, build } => pending::run(&file, &build)?,
        Command::Verdicts { report, kit, netlist, build } => {
            let kit_name: corner::KitName = kit.parse()?;
            for path in signoff::run(&report, &build, kit_name.as_str(), &netlist)? {
                println!("{}", path.display());
            }
        }
        Command::Step { steps, largest, loose, spice, force_range, target } => {
            let kit_name: corner::KitName = target.place.kit.parse()?;
            let corner = corner::parse(kit_name, &target.corner)?;
            let note = corner::study_note(&corner, force_range)?;
            let mut request = request(target, &args)?;
            request.spice = spice;
            request.force_range = force_range;
            if let Some(loose) = loose {
                print!("{}", step::scheme_report(&step::scheme_study(&request, &loose)?));
            } else {
                let (points, rows) = step::study(&request, &step::settings(&steps, &largest))?;
                print!("{}", step::report(&points, &rows));
            }
            if let Some(note) = note {
                println!("{note}");
            }
            eprintln!("ngspice cost: {} transients", spice::transients());
        }
        Command::Map { lib, design, build } => {
            let report = map::run(&root()?, &lib, &design, &build)?;
            println!("{}", report.summary());
        }
        Command::Paths { lib, target } => {
            let request = request(target, &args)?;
            let run = paths::PathsRun {
                root: &request.root,
                build: &request.build,
                kit: request.kit,
                corner: &request.corner,
                cell: &request.cell,
                netlist: &request.netlist,
                sample: lib.as_deref(),
                jobs: request.jobs,
            };
            let report = paths::run(&run)?;
            print!("{}", report.render());
            println!("{}", report.text.display());
            let written = match run.sample {
                Some(_) => paths::write_sample_verdict(&run, &report)?,
                None => verdict::write_paths(&request.build, request.kit.as_str(), &request.netlist, &request.corner.name, &request.cell, report.passed(), report.verdict())?,
            };
            println!("{}", written.display());
            if !report.passed() {
                bail!("timed-path gate missed: {}", report.verdict());
            }
        }
        Command::History { target } => {
            let request = request(target, &args)?;
            let rows = history::study(&request)?;
            print!("{}", history::report(&rows));
            if let Some(scan) = cell::load(&request.root, request.kit, &request.cell)?.scan {
                println!();
                for line in history::scan_agreement(&rows, &scan.enable)? {
                    println!("- {line}");
                }
            }
            print_cost(&request.cell, &request.corner.name)?;
            if let Some(row) = rows.iter().find(|r| !r.agrees()) {
                bail!("{}: the history pulse at the point's own slew moves the boundary by {:.1} ps", row.arc, row.own_ps - row.sharpest_ps);
            }
        }
        Command::Netlist { target } => {
            let request = request(target, &args)?;
            let job = resolve::resolve(&request)?;
            println!("{}", job.netlist.display());
        }
        Command::Profile { target } => {
            let request = request(target, &args)?;
            let (rows, transients) = profile::study(&request)?;
            print!("{}", profile::report(&rows, transients));
            print_cost(&request.cell, &request.corner.name)?;
        }
        Command::Compare { against, target } => {
            let request = request(target, &args)?;
            print!("{}", compare::run(&request.root, &request.build, request.kit, &request.corner.name, &request.cell, &request.netlist, against.as_deref())?);
        }
        Command::Diff { before, after, cell, narrowed } => {
            let (text, pass) = diff::run(&before, &after, &cell, narrowed)?;
            print!("{text}");
            if !pass {
                bail!("{} and {} differ past a limit", before.display(), after.display());
            }
        }
        Command::Corners { kit } => {
            let config = kit::load(&root()?, kit.parse()?)?;
            println!("{}", config.shipped.corners.iter().chain(&config.new.corners).cloned().collect::<Vec<_>>().join(" "));
        }
        Command::Liberty { target } => {
            let request = request(target, &args)?;
            let path = characterise::rewrite_liberty(&request)?;
            println!("{}", path.display());
        }
        Command::Merge { kit, corner, netlist, build } => {
            let kit_name: corner::KitName = kit.parse()?;
            let corner = corner::parse(kit_name, &corner)?;
            let (output, cells, left_out) = merge::merge_corner(&build, kit_name.as_str(), &netlist, &corner.name)?;
            println!("{}: {}", output.display(), cells.join(" "));
            for row in &left_out {
                println!("left out: {row}");
            }
        }
    }
    Ok(())
}
