use std::ffi::OsStr;
use std::path::PathBuf;
use std::process::Command;

use pemrf_post::fourier::harmonics;
use pemrf_post::{Span, Table, FREQUENCY};

/// A trapezoid of unequal edges and 40 % width through an RC low-pass, which ngspice steps
/// finely at the corners and at T/400 between them. ngspice's fourier takes the last period.
const DECK: &str = "\
harmonic ratio against ngspice's fourier
.param f0=2.4e9 period={1/f0}
vsrc src 0 pulse(0 1 10p 30p 70p 124p {period})
rsrc src out 50
cout out 0 0.2p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set fourgridsize=1024
tran 1.0416667e-12 12.5e-9 0 1.0416667e-12
let out = v(out)
wrdata out.txt out
fourier 2.4e9 out
.endc
.end
";

const PERIODS: usize = 30;

fn locate(program: &str, path: Option<&OsStr>) -> Result<PathBuf, String> {
    let folders = path.ok_or_else(|| format!("{program} is not on PATH (PATH is not set)"))?;
    std::env::split_paths(folders)
        .map(|folder| folder.join(program))
        .find(|candidate| candidate.is_file())
        .ok_or_else(|| format!("{program} is not on PATH"))
}

/// Magnitude and phase in degrees of harmonics 1 and 2 from ngspice's fourier table.
fn fourier_rows(log: &str) -> [(f64, f64); 2] {
    let table = log
        .split("Fourier analysis for out")
        .nth(1)
        .unwrap_or_else(|| panic!("ngspice printed no fourier table:\n{log}"));
    let mut rows = [None, None];
    for line in table.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() != 6 {
            continue;
        }
        let harmonic = fields[0].parse::<usize>();
        if let Ok(h @ 1..=2) = harmonic {
            let number = |i: usize| -> f64 {
                fields[i]
                    .parse()
                    .unwrap_or_else(|_| panic!("'{}' in '{line}' is not a number", fields[i]))
            };
            rows[h - 1] = Some((number(2), number(3)));
        }
    }
    rows.map(|row| row.expect("the fourier table lacks harmonic 1 or 2"))
}

#[test]
fn second_harmonic_agrees_with_ngspice_fourier() {
    let program = locate("ngspice", std::env::var_os("PATH").as_deref()).unwrap();
    let folder = tempfile::tempdir().unwrap();
    std::fs::write(folder.path().join("ratio.sp"), DECK).unwrap();
    let output = Command::new(program)
        .args(["-b", "ratio.sp"])
        .current_dir(folder.path())
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice did not start");
    let log = String::from_utf8_lossy(&output.stdout).to_string()
        + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "ngspice failed:\n{log}");
    let [first, second] = fourier_rows(&log);

    let table = Table::read(&folder.path().join("out.txt")).unwrap();
    let last = Span::periods(PERIODS, PERIODS, 1.0 / FREQUENCY);
    table.check_window(&last).unwrap();
    let ours = harmonics(&table.signal("out").unwrap(), &last, &[1, 2]).harmonics;

    // a ratio of about -13 dBc, so a factor of 2 is 6 dB and a swapped pair 26 dB
    let ratio = 20.0 * (ours[1].amplitude / ours[0].amplitude).log10();
    let reference = 20.0 * (second.0 / first.0).log10();
    assert!(
        (ratio - reference).abs() < 0.005,
        "h2 {ratio:.4} dBc against ngspice's {reference:.4} dBc"
    );
    assert!(
        (ours[0].amplitude / first.0 - 1.0).abs() < 1e-4,
        "fundamental {} V against ngspice's {} V",
        ours[0].amplitude,
        first.0
    );

    // ngspice refers its phases to a sine, so each lies 90 degrees above the DFT's cosine
    // phase, and the difference of the two harmonics holds the sense of rotation
    let relative = ours[1].phase_degrees() - ours[0].phase_degrees();
    let reference = second.1 - first.1;
    let difference = (relative - reference + 180.0).rem_euclid(360.0) - 180.0;
    assert!(
        difference.abs() < 0.05,
        "h2 phase {relative:.3} degrees against ngspice's {reference:.3} degrees"
    );
}
