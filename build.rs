// ----------------------------------------------------------------------
// build.rs    Locate libngspice through pkg-config
// ----------------------------------------------------------------------

fn main() {
    println!("cargo:rerun-if-changed=build.rs");
    println!("cargo:rerun-if-env-changed=PKG_CONFIG_PATH");

    if let Err(error) = pkg_config::Config::new().atleast_version("40").probe("ngspice") {
        panic!("libngspice not found by pkg-config (package ngspice): {error}");
    }
}
