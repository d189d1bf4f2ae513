use std::path::PathBuf;
use std::process::ExitCode;

use clap::error::{ContextKind, ContextValue, ErrorKind};
use clap::{CommandFactory, Parser, Subcommand};

#[derive(Parser)]
#[command(name = "hoy", version, about = "Characterise, size, draw and prove SKY130 thick-oxide analog blocks")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the netlist, GDS and LEF of every drawn cell of a block
    #[command(override_usage = "hoy gen [OPTIONS] --out <OUT> <BLOCK>")]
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
    #[command(override_usage = "hoy char [OPTIONS] --dev <DEV>")]
    Char {
        /// Devices, comma separated (nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po, cap_mim_m3_1)
        #[arg(long)]
        dev: String,
        #[arg(long, allow_hyphen_values = true, default_value = "-40,27,125", help = temps_help())]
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
    /// Size a block from its specification and the char tables, and write its design file
    #[command(override_usage = "hoy size [OPTIONS] <BLOCK> <SPEC>")]
    Size {
        /// Block name (tia)
        block: String,
        /// Specification file
        spec: PathBuf,
        #[arg(long, allow_hyphen_values = true, help = cpar_help())]
        cpar: Option<String>,
        /// Folder of the char tables
        #[arg(long, default_value = "build/char")]
        tables: PathBuf,
        /// Folder for the report and the plot
        #[arg(long, default_value = "build/size")]
        out: PathBuf,
        /// Design file to write [default: designs/BLOCK.toml]
        #[arg(long)]
        design: Option<PathBuf>,
        /// Threads for the search (default: one a core)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Print the model's predictions beside ngspice on the schematic netlists
    #[command(override_usage = "hoy verify [OPTIONS] <BLOCK>")]
    Verify {
        /// Block name (tia)
        block: String,
        /// Specification file
        #[arg(long, default_value = "specs/qpc_readout.toml")]
        spec: PathBuf,
        /// Design file [default: designs/BLOCK.toml]
        #[arg(long)]
        design: Option<PathBuf>,
        /// Folder of the char tables
        #[arg(long, default_value = "build/char")]
        tables: PathBuf,
        /// Open items, whose hoy:verify:tia rows list the known misses
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// Folder for the prediction table and the netlists
        #[arg(long, default_value = "build/verify")]
        out: PathBuf,
        /// Folder for the workers' run folders
        #[arg(long, default_value = "build/run")]
        run_dir: PathBuf,
        /// Parallel ngspice runs (default: one a core)
        #[arg(long)]
        jobs: Option<usize>,
        /// Mismatch samples of the prediction benches after the table, with --seed
        #[arg(long, value_name = "N", allow_hyphen_values = true)]
        mc: Option<String>,
        /// Seed of the first mismatch sample (sample k has seed S + k - 1), with --mc
        #[arg(long, value_name = "S", allow_hyphen_values = true)]
        seed: Option<String>,
    },
    /// Write a block's datasheet from one whole signoff run, with plots from ngspice runs on its netlists
    Datasheet {
        /// Block name (tia)
        block: String,
        /// Folder of the signoff run (default: build/signoff/BLOCK)
        dir: Option<PathBuf>,
        /// The Monte Carlo study that hoy verify --mc writes
        #[arg(long, default_value = hoyampsizer::datasheet::DEFAULT_MONTE_CARLO)]
        mc: PathBuf,
        /// Datasheet to write, with its plots in the folder of the same name (default: doc/BLOCK_datasheet.md)
        #[arg(long)]
        out: Option<PathBuf>,
        /// Specification file
        #[arg(long, default_value = "specs/qpc_readout.toml")]
        spec: PathBuf,
        /// Open items, which give the reason of a row without a figure
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// Folder for the workers' run folders
        #[arg(long, default_value = "build/run")]
        run_dir: PathBuf,
        /// Parallel ngspice runs, one thread each
        #[arg(long, default_value_t = 2)]
        jobs: usize,
    },
}

fn temps_help() -> String {
    let (low, high) = hoyampsizer::char::TEMP_RANGE;
    format!("Temperatures in C, comma separated, each from {low} C to {high} C")
}

fn cpar_help() -> String {
    let (low, high) = hoyampsizer::size::spec::CPAR_RANGE_PF;
    format!("Capacitance on the input from {low} pF to {high} pF, overriding the specification's, with its unit (2.5p or 2.5pF)")
}

fn main() -> ExitCode {
    let cli = match Cli::try_parse() {
        Ok(cli) => cli,
        Err(error) => without_value_tip(error).exit(),
    };
    let result = match cli.command {
        Command::Gen { block, out, design } => {
            let design = design.unwrap_or_else(|| PathBuf::from(format!("designs/{block}.toml")));
            hoyampsizer::gen::run(&block, &design, &out)
        }
        Command::Char { dev, temps, corners, widths, jobs, out, run_dir } => {
            characterise(&dev, &temps, &corners, &widths, jobs, out, run_dir)
        }
        Command::Size { block, spec, cpar, tables, out, design, jobs } => size(&block, spec, cpar, tables, out, design, jobs),
        Command::Datasheet { block, dir, mc, out, spec, pending, run_dir, jobs } => {
            let request = hoyampsizer::datasheet::Request {
                dir: dir.unwrap_or_else(|| PathBuf::from(format!("build/signoff/{block}"))),
                out: out.unwrap_or_else(|| PathBuf::from(format!("doc/{block}_datasheet.md"))),
                root: PathBuf::from("."),
                monte_carlo: mc,
                spec,
                pending,
                run_root: run_dir,
                jobs,
                block,
            };
            hoyampsizer::datasheet::run(&request)
        }
        Command::Verify { block, spec, design, tables, pending, out, run_dir, jobs, mc, seed } => {
            match verify(&block, spec, design, tables, pending, out, run_dir, jobs, mc, seed) {
                Ok((false, written)) => Ok(written),
                Ok((true, written)) => {
                    for path in written {
                        println!("wrote {}", path.display());
                    }
                    eprintln!("hoy: the prediction table holds a miss that signoff/pending does not list, or a listed row that now passes");
                    return ExitCode::FAILURE;
                }
                Err(error) => Err(error),
            }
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

/// clap suggests `-- --flag` for an unknown flag whenever the command takes positionals, but
/// no positional of hoy takes a flag as its value, so that tip would fail again. The error is
/// built again without it, because clap prints an empty line for an emptied list of tips.
fn without_value_tip(error: clap::Error) -> clap::Error {
    if error.kind() != ErrorKind::UnknownArgument {
        return error;
    }
    let mut rebuilt = clap::Error::new(ErrorKind::UnknownArgument).with_cmd(&Cli::command());
    for (kind, value) in error.context() {
        let value = match (kind, value) {
            (ContextKind::Suggested, ContextValue::StyledStrs(tips)) => {
                let kept: Vec<_> = tips.iter().filter(|tip| !tip.to_string().starts_with("to pass '")).cloned().collect();
                if kept.is_empty() {
                    continue;
                }
                ContextValue::StyledStrs(kept)
            }
            _ => value.clone(),
        };
        rebuilt.insert(kind, value);
    }
    rebuilt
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

fn workers(jobs: Option<usize>) -> anyhow::Result<usize> {
    match jobs {
        Some(0) => anyhow::bail!("--jobs: at least one worker is needed"),
        Some(n) => Ok(n),
        None => Ok(std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)),
    }
}

fn block_only(block: &str) -> anyhow::Result<()> {
    if block != "tia" {
        anyhow::bail!("unknown block {block} (hoy sizes and verifies the block tia)");
    }
    Ok(())
}

fn size(block: &str, spec: PathBuf, cpar: Option<String>, tables: PathBuf, out: PathBuf, design: Option<PathBuf>, jobs: Option<usize>) -> anyhow::Result<Vec<PathBuf>> {
    use hoyampsizer::size;

    block_only(block)?;
    let cpar_f = match &cpar {
        Some(text) => Some(size::spec::parse_capacitance(text).map_err(|e| anyhow::anyhow!("--cpar: {e}"))?),
        None => None,
    };
    let mut command = format!("hoy size {block} {}", spec.display());
    if let Some(text) = &cpar {
        command.push_str(&format!(" --cpar {text}"));
    }
    let request = size::Request {
        spec,
        cpar_f,
        tables,
        out,
        design: design.unwrap_or_else(|| PathBuf::from(format!("designs/{block}.toml"))),
        bias: PathBuf::from("designs/bias.toml"),
        jobs: workers(jobs)?,
        run_root: PathBuf::from("build/run"),
        command,
    };
    let started = std::time::Instant::now();
    size::run(&request, &|line| eprintln!("hoy size: {line}, {:.0} s", started.elapsed().as_secs_f64()))
}

#[allow(clippy::too_many_arguments)]
fn verify(block: &str, spec: PathBuf, design: Option<PathBuf>, tables: PathBuf, pending: PathBuf, out: PathBuf, run_root: PathBuf, jobs: Option<usize>, mc: Option<String>, seed: Option<String>) -> anyhow::Result<(bool, Vec<PathBuf>)> {
    use hoyampsizer::verify;

    block_only(block)?;
    let monte_carlo = match (&mc, &seed) {
        (Some(count), Some(first)) => {
            let count = verify::mc::parse_count(count)?;
            let first = verify::mc::parse_seed(first)?;
            verify::mc::seeds(first, count)?;
            Some((count, first))
        }
        (None, None) => None,
        (Some(_), None) => anyhow::bail!("--mc needs --seed, so that the samples can be drawn again"),
        (None, Some(_)) => anyhow::bail!("--seed needs --mc, the number of mismatch samples"),
    };
    let request = verify::Request {
        design: design.unwrap_or_else(|| PathBuf::from(format!("designs/{block}.toml"))),
        spec,
        tables,
        benches: PathBuf::from("benches"),
        pending,
        out,
        run_root,
        jobs: workers(jobs)?,
    };
    let setup = verify::Setup::load(&request)?;
    let (table, failed) = verify::run(&request, &setup)?;
    print!("{table}");
    let mut written = vec![request.out.join(verify::TABLE_FILE)];
    let Some((count, first)) = monte_carlo else { return Ok((failed, written)) };
    let command = format!("hoy verify {block} --mc {count} --seed {first}");
    let (text, mc_failed, path) = verify::mc::run(&request, &setup, count, first, &command)?;
    print!("\n{text}");
    written.push(path);
    Ok((failed || mc_failed, written))
}
