use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};
use pemrf_cells::{ring_check, sweep, Primitive};
use pemrf_layout::{gds, lef, spice, Library};
use pemrf_sg13g2::layers;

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
    },
    /// Run one of the project's own layout checks
    Check {
        #[command(subcommand)]
        check: Check,
    },
}

#[derive(Subcommand)]
enum Check {
    /// Every active device of a cell that declares a ring lies inside a closed substrate-tap ring
    Rings {
        #[arg(long, default_value = "build/gds")]
        gds: PathBuf,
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
}

fn create_dir(path: &Path) -> Result<(), Failure> {
    fs::create_dir_all(path).map_err(|e| Failure::Io(path.display().to_string(), e))
}

fn build(out: &Path) -> Result<(), Failure> {
    // start from empty folders, so that no view of a cell left the sweep stays behind
    for folder in ["gds", "spice", "lef"] {
        let path = out.join(folder);
        if path.exists() {
            fs::remove_dir_all(&path).map_err(|e| Failure::Io(path.display().to_string(), e))?;
        }
        create_dir(&path)?;
    }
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
        Command::List { ring } => {
            for p in sweep() {
                if !ring || p.declares_ring() {
                    println!("{}", p.name());
                }
            }
            ExitCode::SUCCESS
        }
        Command::Check {
            check: Check::Rings { gds },
        } => {
            if check_rings(&gds) {
                ExitCode::SUCCESS
            } else {
                ExitCode::FAILURE
            }
        }
    }
}
