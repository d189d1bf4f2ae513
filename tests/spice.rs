use std::collections::BTreeSet;
use std::path::PathBuf;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Duration;

use anyhow::bail;
use hoyampsizer::spice::pool::Pool;
use hoyampsizer::spice::{self, Columns, Run};

#[test]
fn numbers_that_ngspice_prints_for_broken_models_are_refused() {
    assert_eq!(spice::parse_number("1.5e-3").unwrap(), 1.5e-3);
    assert_eq!(spice::parse_number("-2").unwrap(), -2.0);
    for text in ["nan", "-nan", "NaN", "inf", "-inf", "abc", "", "1.0.0"] {
        assert!(spice::parse_number(text).is_err(), "{text} was read as a number");
    }
}

fn fake_run(output: &str) -> Run {
    Run { deck: PathBuf::from("probe.sp"), log: PathBuf::from("probe.log"), output: output.to_string() }
}

#[test]
fn printed_values_are_read_and_a_broken_one_fails() {
    let run = fake_run("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ngain = 4.5e+01\n@m.x1[gm] = 1e-4\n");
    let values = run.values().unwrap();
    assert_eq!(values.len(), 2, "{values:?}");
    assert_eq!(values["gain"], 45.0);
    assert_eq!(values["@m.x1[gm]"], 1e-4);

    let error = fake_run("gain = 4.5e+01\nn3_high = -nan\n").values().unwrap_err();
    let text = format!("{error:#}");
    assert!(text.contains("n3_high = -nan") && text.contains("probe.log"), "{text}");
}

#[test]
fn showmod_output_is_read_per_model() {
    let run = fake_run(" BSIM4v5 models (Berkeley Short Channel IGFET Model-4)\n      model      x1:nhv_model.18\n\n         ef                  0.89\n       lmin                 1e-06\n");
    let models = run.showmod();
    assert_eq!(models.len(), 1);
    assert_eq!(models[0].0, "x1:nhv_model.18");
    assert_eq!(models[0].1["ef"], 0.89);
    assert_eq!(models[0].1["lmin"], 1e-6);
}

#[test]
fn wrdata_columns_read_and_garbled_files_fail() {
    let folder = tempfile::tempdir().unwrap();
    let write = |name: &str, text: &str| {
        let path = folder.path().join(name);
        std::fs::write(&path, text).unwrap();
        path
    };
    let good = Columns::read(&write("good.txt", " v-sweep  @m[id]  @m[gm]\n 0.0 1e-12 2e-11\n 0.01 2e-12 3e-11\n")).unwrap();
    assert_eq!(good.names, ["v-sweep", "@m[id]", "@m[gm]"]);
    assert_eq!(good.rows[1], vec![0.01, 2e-12, 3e-11]);
    assert_eq!(good.index("@m[gm]").unwrap(), 2);
    assert!(good.index("@m[cgg]").is_err());

    let cases = [
        ("ragged.txt", " a b\n 1 2\n 3\n", "1 values under 2 names"),
        ("nan.txt", " a b\n 1 nan\n", "line 2"),
        ("header_only.txt", " a b\n", "no rows"),
        ("empty.txt", "", "empty"),
    ];
    for (name, text, expected) in cases {
        let error = Columns::read(&write(name, text)).unwrap_err();
        assert!(format!("{error:#}").contains(expected), "{name}: {error:#}");
    }
    assert!(Columns::read(&folder.path().join("missing.txt")).is_err());
}

#[test]
fn a_deck_that_ngspice_rejects_fails_naming_deck_and_log() {
    let folder = tempfile::tempdir().unwrap();
    let error = spice::run(folder.path(), "broken", "* broken deck\nV1 a 0 1\nQnothing a b\n.control\nop\n.endc\n.end\n").unwrap_err();
    let text = format!("{error:#}");
    assert!(text.contains("broken.sp") && text.contains("broken.log"), "{text}");
    assert!(folder.path().join("broken.log").is_file());

    let run = spice::run(folder.path(), "fine", "* fine deck\nV1 a 0 2\nR1 a 0 1k\n.control\nop\nlet current = abs(i(v1))\nprint current\n.endc\n.end\n").unwrap();
    assert_eq!(run.values().unwrap()["current"], 2e-3);
    assert_eq!(std::fs::read_to_string(folder.path().join(".spiceinit")).unwrap(), "set num_threads=1\n");
}

#[test]
fn pool_keeps_the_order_of_its_jobs_and_gives_each_worker_its_own_folder() {
    let root = tempfile::tempdir().unwrap();
    let pool = Pool::new(root.path(), "probe", 3).quiet();
    let busy: Mutex<BTreeSet<PathBuf>> = Mutex::new(BTreeSet::new());
    let jobs: Vec<u64> = (0..12).collect();
    let results = pool
        .run(&jobs, |j| format!("job {j}"), |folder, job| {
            assert!(busy.lock().unwrap().insert(folder.to_path_buf()), "two jobs in {}", folder.display());
            // later jobs finish first
            std::thread::sleep(Duration::from_millis(30 - 2 * job));
            busy.lock().unwrap().remove(folder);
            Ok(job * 10)
        })
        .unwrap();
    assert_eq!(results, jobs.iter().map(|j| j * 10).collect::<Vec<_>>());
    for k in 1..=3 {
        assert!(root.path().join(format!("probe-{k}")).is_dir());
    }
    assert!(!root.path().join("probe-4").exists());
}

#[test]
fn pool_stops_after_a_failure_and_reports_the_first_in_list_order() {
    let root = tempfile::tempdir().unwrap();
    let started = AtomicUsize::new(0);
    let jobs: Vec<usize> = (0..10).collect();
    let error = Pool::new(root.path(), "one", 1)
        .quiet()
        .run(&jobs, |j| format!("job {j}"), |_, job| {
            started.fetch_add(1, Ordering::SeqCst);
            if *job == 2 {
                bail!("deck two broke");
            }
            Ok(())
        })
        .unwrap_err();
    assert_eq!(format!("{error:#}"), "job 2: deck two broke");
    assert_eq!(started.load(Ordering::SeqCst), 3, "jobs started after the failure");

    // Job 5 fails first in time, job 4 first in the list.
    let jobs: Vec<usize> = (0..6).collect();
    let error = Pool::new(root.path(), "three", 3)
        .quiet()
        .run(&jobs, |j| format!("job {j}"), |_, job| {
            match job {
                4 => {
                    std::thread::sleep(Duration::from_millis(200));
                    bail!("slow failure")
                }
                5 => bail!("fast failure"),
                _ => Ok(()),
            }
        })
        .unwrap_err();
    assert_eq!(format!("{error:#}"), "job 4: slow failure");

    // And the other way round: job 4 fails first in time and in the list.
    let error = Pool::new(root.path(), "three", 3)
        .quiet()
        .run(&jobs, |j| format!("job {j}"), |_, job| {
            match job {
                4 => bail!("fast failure"),
                5 => {
                    std::thread::sleep(Duration::from_millis(200));
                    bail!("slow failure")
                }
                _ => Ok(()),
            }
        })
        .unwrap_err();
    assert_eq!(format!("{error:#}"), "job 4: fast failure");
}
