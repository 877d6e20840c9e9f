use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};
use pemrf_blocks::{classe_pa, Record, Schematic};
use pemrf_cells::centroid_check::{self, Declaration};
use pemrf_cells::spiral::extract as spiral_extract;
use pemrf_cells::spiral::model as spiral_model;
use pemrf_cells::{ring_check, sweep, Primitive};
use pemrf_layout::{gds, lef, spice, Library};
use pemrf_post::switch_tables::{self, Comparison, Tables, Tolerance};
use pemrf_post::{amam, tran, Figure, Table};
use pemrf_sg13g2::layers;
use pemrf_sizing::description::{Description, SwitchForm};
use pemrf_sizing::spice::Control;
use pemrf_sizing::SizingError;

#[derive(Parser)]
#[command(
    name = "pemrf",
    about = "pemrfcells: typed layout primitives for IHP SG13G2"
)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write GDS, SPICE and LEF of every cell of the primitive sweep
    Build {
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// List the cells of the primitive sweep, one per line
    List {
        /// only the cells that declare a guard ring
        #[arg(long)]
        ring: bool,
        /// only the spirals
        #[arg(long, conflicts_with = "ring")]
        spirals: bool,
    },
    /// Run one of the project's own layout checks
    Check {
        #[command(subcommand)]
        check: Check,
    },
    /// Write the extracted netlist of a cell from the project's own measurements
    Extract {
        #[command(subcommand)]
        extract: Extract,
    },
    /// Size a Class E network from a TOML description and write its record
    Size {
        /// the TOML description of one sizing run
        description: PathBuf,
        /// the record, written to stdout when not given
        #[arg(long)]
        out: Option<PathBuf>,
        /// waveforms over one period as CSV
        #[arg(long)]
        waveforms: Option<PathBuf>,
        /// the sized network as an ngspice include, its switch an S element on a pulse
        #[arg(long)]
        spice: Option<PathBuf>,
        /// evaluate the stage at the free values of this sized record, without sizing
        #[arg(long)]
        fixed: Option<PathBuf>,
    },
    /// Print a bench's figures as `name = number` from the waveforms its deck wrote
    Post {
        #[command(subcommand)]
        bench: Bench,
    },
    /// Write the switch and driver tables of a corner for the sizing crate, or use them
    Tables {
        #[command(subcommand)]
        tables: TablesCommand,
    },
    /// Write the schematic of classe_pa as a SPICE netlist from a sizing record
    Block {
        /// the record that pemrf size wrote, with its [block] table
        #[arg(long)]
        record: PathBuf,
        #[arg(long)]
        out: PathBuf,
    },
}

#[derive(Subcommand)]
enum TablesCommand {
    /// One corner's tables from its switch and tran runs, each compared with a second
    /// computation; nothing is written when a comparison fails
    Write {
        #[arg(long)]
        corner: String,
        /// the corner's VDRV in volts, where the gate sweep must end
        #[arg(long)]
        vdrv: f64,
        /// the corner's run folder, with switch/ from benches/tables/run and tran/ from
        /// benches/stage/run of benches/tran.sp
        #[arg(long)]
        folder: PathBuf,
        /// the log of the study deck stage_switch_typ, compared with a corner at its VDRV of 3.0 V
        #[arg(long)]
        study: Option<PathBuf>,
        #[arg(long)]
        out: PathBuf,
    },
    /// A copy of a sizing description with the [switch] and capacitances of a corner's tables
    Describe {
        #[arg(long)]
        description: PathBuf,
        #[arg(long)]
        tables: PathBuf,
        #[arg(long)]
        out: PathBuf,
    },
}

#[derive(Subcommand)]
enum Bench {
    /// The tran bench's figures, from tran.txt
    Tran(PostArguments),
    /// The amam bench's figures, from amam.txt
    Amam {
        #[command(flatten)]
        arguments: PostArguments,
        /// also the amplitude and phase of the fundamental at every level, after the figures
        #[arg(long)]
        levels: bool,
    },
}

#[derive(clap::Args)]
struct PostArguments {
    /// the deck's wrdata file, BENCH.txt in $SIGNOFF_DIR when not given
    #[arg(long)]
    file: Option<PathBuf>,
    /// the drive frequency in Hz
    #[arg(long, default_value_t = pemrf_post::FREQUENCY)]
    frequency: f64,
}

#[derive(Subcommand)]
enum Check {
    /// Every active device of a cell that declares a ring lies inside a closed substrate-tap ring
    Rings {
        #[arg(long, default_value = "build/gds")]
        gds: PathBuf,
    },
    /// Every CentroidPair of the sweep is drawn in its declared pattern, with the centres of
    /// its two devices less than one grid step apart
    Centroids {
        #[arg(long, default_value = "build/gds")]
        gds: PathBuf,
    },
}

#[derive(Subcommand)]
enum Extract {
    /// One spiral cell, from the output of lvs/spiral.lvs and the netlist of
    /// lvs/spiral_capacitance.tcl
    Spiral {
        /// the cell, which names the netlist's subcircuit
        #[arg(long)]
        cell: String,
        /// what lvs/spiral.lvs printed on the cell
        #[arg(long)]
        rule: PathBuf,
        /// Magic's netlist of the cell
        #[arg(long)]
        magic: PathBuf,
        #[arg(long)]
        out: PathBuf,
    },
}

#[derive(Debug, thiserror::Error)]
enum Failure {
    #[error("{0}: {1}")]
    Primitive(String, pemrf_cells::CheckError),
    #[error(transparent)]
    Gds(#[from] gds::GdsError),
    #[error(transparent)]
    Lef(#[from] lef::LefError),
    #[error(transparent)]
    Spice(#[from] spice::SpiceError),
    #[error("{0}: {1}")]
    Io(String, std::io::Error),
    #[error("{0}: {1}")]
    Sizing(String, pemrf_sizing::SizingError),
}

fn create_dir(path: &Path) -> Result<(), Failure> {
    fs::create_dir_all(path).map_err(|e| Failure::Io(path.display().to_string(), e))
}

fn build(out: &Path) -> Result<(), Failure> {
    // start from empty folders, so that no view of a cell left the sweep stays behind
    for folder in ["gds", "spice", "lef", "models"] {
        let path = out.join(folder);
        if path.exists() {
            fs::remove_dir_all(&path).map_err(|e| Failure::Io(path.display().to_string(), e))?;
        }
        create_dir(&path)?;
    }
    let model_path = out.join("models").join("spiral.spice");
    fs::write(&model_path, spiral_model::model_file())
        .map_err(|e| Failure::Io(model_path.display().to_string(), e))?;
    for primitive in sweep() {
        let name = primitive.name();
        let cell = primitive
            .cell()
            .map_err(|e| Failure::Primitive(name.clone(), e))?;
        let mut library = Library::new(name.clone());
        library.add(cell.clone());

        gds::write(
            &library,
            &name,
            &out.join("gds").join(format!("{name}.gds")),
        )?;
        let header = format!(
            "{name}, a {} of the primitive sweep, written by pemrf build",
            primitive.kind()
        );
        let netlist = spice::netlist(&library, &name, &header)?;
        let spice_path = out.join("spice").join(format!("{name}.spice"));
        fs::write(&spice_path, netlist)
            .map_err(|e| Failure::Io(spice_path.display().to_string(), e))?;
        lef::write(
            &cell,
            &layers::METALS,
            &out.join("lef").join(format!("{name}.lef")),
        )?;
        println!("{name}");
    }
    Ok(())
}

fn size(
    description: &Path,
    out: Option<&Path>,
    waveforms: Option<&Path>,
    spice: Option<&Path>,
    fixed: Option<&Path>,
) -> Result<(), Failure> {
    let name = description.display().to_string();
    let sizing = |e| Failure::Sizing(name.clone(), e);
    let mut read = Description::read(description).map_err(sizing)?;
    if let Some(record) = fixed {
        read.fix_from_record_file(record).map_err(sizing)?;
    }
    let record = read.run().map_err(sizing)?;
    let text = record.toml(&name);

    // the waveforms and the include are formed before the record is written, so that a
    // failing one leaves no record behind
    let table = match waveforms {
        Some(path) => Some((path, record.csv().map_err(sizing)?)),
        None => None,
    };
    let include = match (spice, &read.switch) {
        (Some(path), SwitchForm::Simple(switch)) => {
            let analysis = record.sized.steady.analysis();
            let text = pemrf_sizing::spice::include_file(analysis, switch, &Control::Pulse)
                .map_err(sizing)?;
            Some((path, text))
        }
        (Some(_), SwitchForm::Table { .. }) => {
            return Err(sizing(SizingError::Description(
                "--spice needs the simple form of the switch, which an S element on a \
                 pulse can follow"
                    .into(),
            )))
        }
        (None, _) => None,
    };
    match out {
        Some(path) => {
            fs::write(path, &text).map_err(|e| Failure::Io(path.display().to_string(), e))?
        }
        None => print!("{text}"),
    }
    for (path, content) in table.into_iter().chain(include) {
        fs::write(path, content).map_err(|e| Failure::Io(path.display().to_string(), e))?;
    }
    Ok(())
}

fn block(record_path: &Path, out: &Path) -> Result<(), String> {
    // an earlier run's netlist must not outlive a failed one
    if let Err(e) = fs::remove_file(out) {
        if e.kind() != std::io::ErrorKind::NotFound {
            return Err(format!("{}: {e}", out.display()));
        }
    }
    let record = Record::read(record_path).map_err(|e| e.to_string())?;
    let schematic = Schematic::new(&record).map_err(|e| e.to_string())?;
    let header = format!(
        "{}, the Class E stage, written by pemrf block from {}\n{}",
        classe_pa::CELL,
        record_path.display(),
        record.source.trim_start_matches('#').trim()
    );
    let netlist = schematic.netlist(&header).map_err(|e| e.to_string())?;
    let summary = schematic.summary(&record).map_err(|e| e.to_string())?;
    fs::write(out, netlist).map_err(|e| format!("{}: {e}", out.display()))?;
    for line in summary {
        println!("{line}");
    }
    Ok(())
}

fn extract_spiral(cell: &str, rule: &Path, magic: &Path, out: &Path) -> Result<(), String> {
    // an earlier run's netlist must not outlive a failed one
    if let Err(e) = fs::remove_file(out) {
        if e.kind() != std::io::ErrorKind::NotFound {
            return Err(format!("{}: {e}", out.display()));
        }
    }
    let netlist = spiral_extract::spiral_cell(cell, rule, magic).map_err(|e| e.to_string())?;
    fs::write(out, netlist).map_err(|e| format!("{}: {e}", out.display()))
}

fn read_text(path: &Path) -> Result<String, String> {
    fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))
}

fn figure(figures: &[Figure], name: &str) -> Result<f64, String> {
    figures
        .iter()
        .find(|figure| figure.name == name)
        .ok_or_else(|| format!("pemrf post tran gives no {name}"))?
        .value
        .clone()
        .map_err(|e| format!("tran {name}: {e}"))
}

fn write_tables(
    corner: &str,
    vdrv: f64,
    folder: &Path,
    study: Option<&Path>,
    out: &Path,
) -> Result<(), String> {
    let read = |path: PathBuf, scale: &str| {
        Table::read_scaled(&path, scale).map_err(|e| format!("{}: {e}", path.display()))
    };
    let switch = folder.join("switch");
    let conductance = read(switch.join("on_conductance.txt"), "v-sweep")?;
    let capacitance = read(switch.join("capacitance.txt"), "drain_v")?;
    let tran_path = folder.join("tran").join("tran.txt");
    let tran_table = read(tran_path.clone(), "time")?;
    let tables = Tables::new(
        corner,
        vdrv,
        &conductance,
        &capacitance,
        &tran_table,
        pemrf_post::FREQUENCY,
    )
    .map_err(|e| format!("{}: {e}", folder.display()))?;

    // the capacitances against the charge of the deck's drain ramp
    let switch_log = read_text(&switch.join("run.log"))?;
    let logged = |log: &str, name: &str, path: &Path| {
        switch_tables::log_value(log, name).map_err(|e| format!("{}: {e}", path.display()))
    };
    let compare = |name: &str, value: f64, reference: String, second: f64, tolerance| Comparison {
        name: name.to_string(),
        value,
        reference,
        second,
        tolerance,
    };
    let switch_log_path = switch.join("run.log");
    let mut comparisons = vec![
        compare(
            "switch_capacitance",
            tables.output_equivalent,
            "the drain ramp's output_ramp_f".into(),
            logged(&switch_log, "output_ramp_f", &switch_log_path)?,
            Tolerance::Percent(2.0),
        ),
        compare(
            "gate_drain_capacitance",
            tables.gate_drain_equivalent,
            "the drain ramp's gate_drain_ramp_f".into(),
            logged(&switch_log, "gate_drain_ramp_f", &switch_log_path)?,
            Tolerance::Percent(2.0),
        ),
    ];

    // the gate against the tran bench's own figures of the same run
    let figures = tran::figures(&tran_table, pemrf_post::FREQUENCY)
        .map_err(|e| format!("{}: {e}", tran_path.display()))?;
    let (low, high) = switch_tables::levels(&tables.gate);
    comparisons.push(compare(
        "duty_pct",
        tables.duty_pct(),
        "tran duty_pct".into(),
        figure(&figures, "duty_pct")?,
        Tolerance::Absolute(0.5),
    ));
    comparisons.push(compare(
        "gate_high_v",
        high,
        "tran vgs_peak_v".into(),
        figure(&figures, "vgs_peak_v")?,
        Tolerance::Percent(2.0),
    ));
    let window =
        pemrf_post::Span::periods(tran::WINDOW.0, tran::WINDOW.1, 1.0 / pemrf_post::FREQUENCY);
    let gate = tran_table.signal("gate").map_err(|e| e.to_string())?;
    let least = gate
        .time
        .iter()
        .zip(gate.values)
        .filter(|(t, _)| **t >= window.start && **t <= window.end)
        .fold(f64::INFINITY, |least, (_, v)| least.min(*v));
    comparisons.push(compare(
        "gate_low_v",
        low,
        "the least gate of periods 21 to 30".into(),
        least,
        Tolerance::Absolute(0.005),
    ));

    // the study deck at typ
    if let Some(path) = study {
        let log = read_text(path)?;
        comparisons.push(compare(
            "on_resistance_ohm",
            tables.on_resistance(),
            "stage_switch_typ ron_ohm".into(),
            logged(&log, "ron_ohm", path)?,
            Tolerance::Percent(0.5),
        ));
        comparisons.push(compare(
            "switch_capacitance",
            tables.output_equivalent,
            "stage_switch_typ cout_ff".into(),
            1e-15 * logged(&log, "cout_ff", path)?,
            Tolerance::Percent(1.0),
        ));
        comparisons.push(compare(
            "gate_drain_capacitance",
            tables.gate_drain_equivalent,
            "stage_switch_typ cgd_ff".into(),
            1e-15 * logged(&log, "cgd_ff", path)?,
            Tolerance::Percent(1.0),
        ));
    }

    let mut passed = true;
    for comparison in &comparisons {
        println!("{corner}: {}", comparison.line());
        passed &= comparison.within();
    }
    if !passed {
        return Err(format!(
            "a comparison is beyond its tolerance, so {} was not written",
            out.display()
        ));
    }
    let command = format!(
        "`make sizing-tables` (pemrf tables write --corner {corner} --vdrv {vdrv:?} --folder {}), do not edit",
        folder.display()
    );
    fs::write(out, tables.toml(&command)).map_err(|e| format!("{}: {e}", out.display()))
}

fn describe_tables(description: &Path, tables: &Path, out: &Path) -> Result<(), String> {
    let text = switch_tables::describe(&read_text(description)?, &read_text(tables)?)
        .map_err(|e| format!("{} with {}: {e}", description.display(), tables.display()))?;
    fs::write(out, text).map_err(|e| format!("{}: {e}", out.display()))
}

type Figures = fn(&Table, f64) -> pemrf_post::Result<Vec<Figure>>;

/// Prints every figure that could be computed, and fails if any could not.
fn post(bench: &str, figures: Figures, arguments: &PostArguments) -> bool {
    let path = match (&arguments.file, std::env::var_os("SIGNOFF_DIR")) {
        (Some(path), _) => path.clone(),
        (None, Some(folder)) => PathBuf::from(folder).join(format!("{bench}.txt")),
        (None, None) => {
            eprintln!("pemrf post {bench}: SIGNOFF_DIR is not set and no --file was given");
            return false;
        }
    };
    let computed = Table::read(&path).and_then(|table| figures(&table, arguments.frequency));
    let computed = match computed {
        Ok(computed) => computed,
        Err(e) => {
            eprintln!("pemrf post {bench}: {}: {e}", path.display());
            return false;
        }
    };
    let mut passed = true;
    for figure in &computed {
        match &figure.value {
            Ok(value) => println!("{}", pemrf_post::line(figure.name, *value)),
            Err(e) => {
                eprintln!(
                    "pemrf post {bench}: {}: {}: {e}",
                    path.display(),
                    figure.name
                );
                passed = false;
            }
        }
    }
    passed
}

fn check_rings(folder: &Path) -> bool {
    let mut passed = true;
    let ringed: Vec<Primitive> = sweep().into_iter().filter(|p| p.declares_ring()).collect();
    if ringed.is_empty() {
        eprintln!("no cell of the sweep declares a ring, so there is nothing to check");
        return false;
    }
    for primitive in ringed {
        let path = folder.join(format!("{}.gds", primitive.name()));
        match ring_check::check_file(&path) {
            Ok(report) => {
                println!("{report}");
                passed &= report.passed();
            }
            Err(e) => {
                println!("ring check of {}: error: {e}", primitive.name());
                passed = false;
            }
        }
    }
    println!("ring check: {}", if passed { "PASS" } else { "FAIL" });
    passed
}

fn check_centroids(folder: &Path) -> bool {
    let pairs: Vec<_> = sweep()
        .into_iter()
        .filter_map(|p| match p {
            Primitive::CentroidPair(pair) => Some(pair),
            _ => None,
        })
        .collect();
    if pairs.is_empty() {
        eprintln!("no cell of the sweep is a centroid pair, so there is nothing to check");
        return false;
    }
    let mut passed = true;
    for pair in pairs {
        let name = pair.name();
        let declaration = Declaration {
            first: "GA".to_string(),
            second: "GB".to_string(),
            pattern: pair.pattern.clone(),
        };
        let path = folder.join(format!("{name}.gds"));
        match centroid_check::check_file(&path, &declaration) {
            Ok(report) => {
                println!("{report}");
                passed &= report.passed();
            }
            Err(e) => {
                println!("centroid check of {name}: error: {e}");
                passed = false;
            }
        }
    }
    println!("centroid check: {}", if passed { "PASS" } else { "FAIL" });
    passed
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match cli.command {
        Command::Build { out } => match build(&out) {
            Ok(()) => ExitCode::SUCCESS,
            Err(e) => {
                eprintln!("pemrf build: {e}");
                ExitCode::FAILURE
            }
        },
        Command::List { ring, spirals } => {
            for p in sweep() {
                let spiral = matches!(p, Primitive::Spiral(_));
                if (!ring || p.declares_ring()) && (!spirals || spiral) {
                    println!("{}", p.name());
                }
            }
            ExitCode::SUCCESS
        }
        Command::Extract {
            extract:
                Extract::Spiral {
                    cell,
                    rule,
                    magic,
                    out,
                },
        } => match extract_spiral(&cell, &rule, &magic, &out) {
            Ok(()) => ExitCode::SUCCESS,
            Err(e) => {
                eprintln!("pemrf extract spiral: {cell}: {e}");
                ExitCode::FAILURE
            }
        },
        Command::Size {
            description,
            out,
            waveforms,
            spice,
            fixed,
        } => match size(
            &description,
            out.as_deref(),
            waveforms.as_deref(),
            spice.as_deref(),
            fixed.as_deref(),
        ) {
            Ok(()) => ExitCode::SUCCESS,
            Err(e) => {
                eprintln!("pemrf size: {e}");
                ExitCode::FAILURE
            }
        },
        Command::Post { bench } => {
            let passed = match &bench {
                Bench::Tran(arguments) => post("tran", tran::figures, arguments),
                Bench::Amam { arguments, levels } => {
                    post("amam", amam::figures, arguments)
                        && (!levels || post("amam", amam::level_figures, arguments))
                }
            };
            if passed {
                ExitCode::SUCCESS
            } else {
                ExitCode::FAILURE
            }
        }
        Command::Tables { tables } => {
            let done = match tables {
                TablesCommand::Write {
                    corner,
                    vdrv,
                    folder,
                    study,
                    out,
                } => write_tables(&corner, vdrv, &folder, study.as_deref(), &out),
                TablesCommand::Describe {
                    description,
                    tables,
                    out,
                } => describe_tables(&description, &tables, &out),
            };
            match done {
                Ok(()) => ExitCode::SUCCESS,
                Err(e) => {
                    eprintln!("pemrf tables: {e}");
                    ExitCode::FAILURE
                }
            }
        }
        Command::Block { record, out } => match block(&record, &out) {
            Ok(()) => ExitCode::SUCCESS,
            Err(e) => {
                eprintln!("pemrf block: {e}");
                ExitCode::FAILURE
            }
        },
        Command::Check {
            check: Check::Rings { gds },
        } => {
            if check_rings(&gds) {
                ExitCode::SUCCESS
            } else {
                ExitCode::FAILURE
            }
        }
        Command::Check {
            check: Check::Centroids { gds },
        } => {
            if check_centroids(&gds) {
                ExitCode::SUCCESS
            } else {
                ExitCode::FAILURE
            }
        }
    }
}
