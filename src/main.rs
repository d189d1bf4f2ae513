use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

#[derive(Parser)]
#[command(name = "hoy", version, about = "Characterise, size, draw and prove SKY130 thick-oxide analog blocks")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the netlist, GDS and LEF of every drawn cell of a block
    Gen {
        /// Block name, read from designs/BLOCK.toml unless --design says otherwise
        block: String,
        /// Output folder
        #[arg(long)]
        out: PathBuf,
        /// Design file
        #[arg(long)]
        design: Option<PathBuf>,
    },
    /// Characterise devices over corners and temperatures into CSV tables
    Char {
        /// Devices, comma separated (nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po, cap_mim_m3_1)
        #[arg(long)]
        dev: String,
        /// Temperatures in C, comma separated
        #[arg(long, allow_hyphen_values = true, default_value = "-40,27,125")]
        temps: String,
        /// Process corners, comma separated
        #[arg(long, default_value = "tt,ss,ff,sf,fs")]
        corners: String,
        /// Finger widths of the MOS devices in um, comma separated
        #[arg(long, default_value = "5,10")]
        widths: String,
        /// Parallel ngspice runs, one thread each (default: one a core)
        #[arg(long)]
        jobs: Option<usize>,
        /// Output folder
        #[arg(long, default_value = "build/char")]
        out: PathBuf,
        /// Folder for the workers' run folders
        #[arg(long, default_value = "build/run")]
        run_dir: PathBuf,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::Gen { block, out, design } => {
            let design = design.unwrap_or_else(|| PathBuf::from(format!("designs/{block}.toml")));
            hoyampsizer::gen::run(&block, &design, &out)
        }
        Command::Char { dev, temps, corners, widths, jobs, out, run_dir } => {
            characterise(&dev, &temps, &corners, &widths, jobs, out, run_dir)
        }
    };
    match result {
        Ok(written) => {
            for path in written {
                println!("wrote {}", path.display());
            }
            ExitCode::SUCCESS
        }
        Err(error) => {
            eprintln!("hoy: {error:#}");
            ExitCode::FAILURE
        }
    }
}

fn characterise(
    dev: &str,
    temps: &str,
    corners: &str,
    widths: &str,
    jobs: Option<usize>,
    out: PathBuf,
    run_root: PathBuf,
) -> anyhow::Result<Vec<PathBuf>> {
    use hoyampsizer::char;

    let devices = char::parse_devices(dev)?;
    let corners = char::parse_corners(corners)?;
    let temps = char::parse_temps(temps)?;
    let mut plan = char::mos::Plan::standard();
    plan.w_um = char::parse_widths(widths)?;
    let jobs = match jobs {
        Some(0) => anyhow::bail!("--jobs: at least one worker is needed"),
        Some(n) => n,
        None => std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
    };
    let models = hoyampsizer::spice::Models::from_env()?;
    let request = char::Request { devices, corners, temps, out, run_root, jobs, plan };
    char::run(&request, &models, true)
}
