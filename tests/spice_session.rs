// ----------------------------------------------------------------------
// spice_session.rs  libngspice session against small decks
// ----------------------------------------------------------------------

use alder_leak::spice::session::Session;

// One libngspice instance a process, so every case runs in this one test, in order.
#[test]
fn session_runs_and_refuses_errors() {
    let run_dir = std::env::temp_dir().join(format!("alder-leak-session-{}", std::process::id()));
    let mut session = Session::start(&run_dir, "set num_threads=1\nset ngbehavior=hsa\n").unwrap();
    assert!(Session::start(&run_dir, "").is_err(), "second session in one process");

    // rc step response
    session
        .load("* rc step\nV1 in 0 pwl(0 0 1n 1)\nR1 in out 1k\nC1 out 0 1p\n.end\n")
        .unwrap();
    session.command("tran 10p 5n").unwrap();
    let time = session.vector("time").unwrap();
    let out = session.vector("out").unwrap();
    assert_eq!(time.len(), out.len());
    let end = *out.last().unwrap();
    // 4 ns after the ramp ends: 1 - exp(-3.5) within the ramp's smoothing
    assert!((end - (1.0 - (-3.5f64).exp())).abs() < 0.02, "v(out) = {end}");
    assert!(session.vector_names().unwrap().iter().any(|name| name == "v1#branch"));

    // missing vector
    assert!(session.vector("nosuchvector").is_err());

    // command that prints an error
    let error = session.command("print nosuchvector").unwrap_err();
    assert!(error.to_string().contains("error"), "{error}");

    // deck naming a model that does not exist
    let error = session
        .load("* bad model\nM1 d g 0 0 nokit_nfet w=1u l=1u\nV1 d 0 1\nV2 g 0 1\n.end\n")
        .and_then(|_| session.command("op"))
        .unwrap_err();
    assert!(error.to_string().to_lowercase().contains("nokit_nfet") || error.to_string().contains("error"), "{error}");

    assert!(session.log().len() > 3);
    std::fs::remove_dir_all(&run_dir).ok();
}
