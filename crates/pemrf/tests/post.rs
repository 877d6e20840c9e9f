use std::path::Path;
use std::process::{Command, Output};

#[path = "../../post/tests/common/mod.rs"]
mod common;
use common::{tran, Amam};

fn pemrf(arguments: &[&str], signoff_dir: Option<&Path>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_pemrf"));
    command.args(arguments).env_remove("SIGNOFF_DIR");
    if let Some(folder) = signoff_dir {
        command.env("SIGNOFF_DIR", folder);
    }
    command.output().expect("pemrf did not start")
}

/// The `name = number` lines of stdout, each number with six significant digits.
fn printed(output: &Output) -> Vec<(String, f64)> {
    String::from_utf8_lossy(&output.stdout)
        .lines()
        .map(|line| {
            let (name, number) = line
                .split_once(" = ")
                .unwrap_or_else(|| panic!("'{line}' is not name = number"));
            let (mantissa, exponent) = number.split_once('e').unwrap();
            assert_eq!(mantissa.trim_start_matches('-').len(), 7, "{line}");
            assert!(
                exponent.starts_with(['+', '-']) && exponent.len() == 3,
                "{line}"
            );
            (name.to_string(), number.parse().unwrap())
        })
        .collect()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).to_string()
}

#[test]
fn tran_prints_each_figure_once() {
    let folder = tempfile::tempdir().unwrap();
    let path = tran().write(folder.path(), "run.txt");
    let output = pemrf(&["post", "tran", "--file", path.to_str().unwrap()], None);
    assert!(output.status.success(), "{}", stderr(&output));
    let figures = printed(&output);
    let names: Vec<&str> = figures.iter().map(|(name, _)| name.as_str()).collect();
    assert_eq!(names, pemrf_post::tran::NAMES);
    assert!((figures[0].1 - 10.0).abs() < 1e-3, "{figures:?}");
}

#[test]
fn amam_reads_its_file_from_signoff_dir() {
    let folder = tempfile::tempdir().unwrap();
    Amam::new().case().write(folder.path(), "amam.txt");
    let output = pemrf(&["post", "amam"], Some(folder.path()));
    assert!(output.status.success(), "{}", stderr(&output));
    let names: Vec<String> = printed(&output).into_iter().map(|(name, _)| name).collect();
    assert_eq!(names, pemrf_post::amam::NAMES);
}

#[test]
fn missing_file_fails_without_figures() {
    let folder = tempfile::tempdir().unwrap();
    let output = pemrf(&["post", "tran"], Some(folder.path()));
    assert!(!output.status.success());
    assert!(output.stdout.is_empty());
    assert!(stderr(&output).contains("tran.txt"), "{}", stderr(&output));
}

#[test]
fn missing_signoff_dir_fails() {
    let output = pemrf(&["post", "amam"], None);
    assert!(!output.status.success());
    assert!(output.stdout.is_empty());
    assert!(stderr(&output).contains("SIGNOFF_DIR is not set"));
}

#[test]
fn figure_that_cannot_be_computed_is_left_out() {
    let folder = tempfile::tempdir().unwrap();
    let mut case = tran();
    case.remove("isw");
    case.write(folder.path(), "tran.txt");
    let output = pemrf(&["post", "tran"], Some(folder.path()));
    assert!(!output.status.success());
    let names: Vec<String> = printed(&output).into_iter().map(|(name, _)| name).collect();
    assert_eq!(names.len(), 10);
    assert!(!names.iter().any(|name| name == "edge_deg"));
    assert!(
        stderr(&output).contains("edge_deg: no column isw"),
        "{}",
        stderr(&output)
    );
}

#[test]
fn frequency_reaches_the_schedule() {
    // at half the frequency the same rows cover only half of the amam schedule
    let folder = tempfile::tempdir().unwrap();
    let path = Amam::new().case().write(folder.path(), "amam.txt");
    let file = path.to_str().unwrap();
    let output = pemrf(
        &["post", "amam", "--file", file, "--frequency", "1.2e9"],
        None,
    );
    assert!(!output.status.success());
    assert!(
        output.stdout.is_empty(),
        "{}",
        String::from_utf8_lossy(&output.stdout)
    );
    assert!(
        stderr(&output).contains("does not reach"),
        "{}",
        stderr(&output)
    );

    let output = pemrf(&["post", "amam", "--file", file, "--frequency", "0"], None);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("not a positive finite number"));
}

#[test]
fn amam_levels_follow_the_figures() {
    let folder = tempfile::tempdir().unwrap();
    let path = Amam::new().case().write(folder.path(), "amam.txt");
    let output = pemrf(
        &["post", "amam", "--levels", "--file", path.to_str().unwrap()],
        None,
    );
    assert!(output.status.success(), "{}", stderr(&output));
    let figures = printed(&output);
    let names: Vec<&str> = figures.iter().map(|(name, _)| name.as_str()).collect();
    let count = pemrf_post::amam::NAMES.len();
    assert_eq!(names[..count], pemrf_post::amam::NAMES);
    assert_eq!(names[count..], pemrf_post::amam::LEVEL_NAMES);

    // the case's gain of 2 at every level, and its phase of -30 degrees rising 2 a level
    for k in 0..15 {
        let level = 0.10 + 0.05 * k as f64;
        let (_, amplitude) = &figures[count + 2 * k];
        let (_, phase) = &figures[count + 2 * k + 1];
        assert!((amplitude - 2.0 * level).abs() < 1e-4, "{k}: {amplitude}");
        assert!(
            (phase - (-30.0 + 2.0 * k as f64)).abs() < 0.05,
            "{k}: {phase}"
        );
    }
}
