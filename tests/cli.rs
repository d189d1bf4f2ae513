use std::process::Command;

fn hoy(args: &[&str]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_hoy")).args(args).current_dir(env!("CARGO_MANIFEST_DIR")).output().unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stdout).into_owned(), String::from_utf8_lossy(&output.stderr).into_owned())
}

#[test]
fn an_unknown_flag_shows_the_usage_with_its_options_and_no_tip_that_fails() {
    let cases = [
        (&["gen", "tia", "--bogus"][..], "Usage: hoy gen [OPTIONS] --out <OUT> <BLOCK>"),
        (&["char", "--dev", "nfet_g5v0d10v5", "--bogus"][..], "Usage: hoy char [OPTIONS] --dev <DEV>"),
        (&["size", "tia", "specs/qpc_readout.toml", "--bogus", "3"][..], "Usage: hoy size [OPTIONS] <BLOCK> <SPEC>"),
        (&["size", "tia", "specs/qpc_readout.toml", "-x"][..], "Usage: hoy size [OPTIONS] <BLOCK> <SPEC>"),
        (&["verify", "tia", "--bogus", "3"][..], "Usage: hoy verify [OPTIONS] <BLOCK>"),
        (&["verify", "--bogus", "tia"][..], "Usage: hoy verify [OPTIONS] <BLOCK>"),
    ];
    for (args, usage) in cases {
        let (passed, _, stderr) = hoy(args);
        assert!(!passed, "{args:?}");
        assert!(stderr.starts_with("error: unexpected argument"), "{args:?}: {stderr}");
        assert!(stderr.contains(&format!("\n{usage}\n")), "{args:?}: {stderr}");
        assert!(!stderr.contains("as a value") && !stderr.contains("\n\n\n"), "{args:?}: {stderr}");
    }

    // a flag of a similar name is still suggested
    let (_, _, stderr) = hoy(&["verify", "tia", "--jbos", "2"]);
    assert!(stderr.contains("tip: a similar argument exists: '--jobs'") && stderr.contains("Usage: hoy verify [OPTIONS] <BLOCK>"), "{stderr}");
}

#[test]
fn help_gives_ranges_defaults_and_units() {
    let (passed, help, _) = hoy(&["char", "--help"]);
    assert!(passed);
    assert!(help.contains("Usage: hoy char [OPTIONS] --dev <DEV>") && help.contains("each from -40 C to 125 C"), "{help}");

    let (_, help, _) = hoy(&["size", "--help"]);
    assert!(help.contains("Usage: hoy size [OPTIONS] <BLOCK> <SPEC>"), "{help}");
    assert!(help.contains("(2.5p or 2.5pF)") && help.contains("from 0.1 pF to 100 pF"), "{help}");
    assert!(help.contains("Design file to write [default: designs/BLOCK.toml]"), "{help}");

    let (_, help, _) = hoy(&["verify", "--help"]);
    assert!(help.contains("Usage: hoy verify [OPTIONS] <BLOCK>") && help.contains("--mc <N>") && help.contains("--seed <S>"), "{help}");
}
