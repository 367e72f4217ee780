// ----------------------------------------------------------------------
// mod.rs      Cell characterisation
// ----------------------------------------------------------------------

pub mod record;

#[derive(clap::Args)]
pub struct Args {}
pub fn run(_args: Args) -> anyhow::Result<()> { anyhow::bail!("not built") }
