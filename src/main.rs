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
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::Gen { block, out, design } => {
            let design = design.unwrap_or_else(|| PathBuf::from(format!("designs/{block}.toml")));
            hoyampsizer::gen::run(&block, &design, &out)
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
