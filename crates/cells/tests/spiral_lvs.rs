use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

use pemrf_cells::{sweep, Primitive, Spiral};
use pemrf_layout::{gds, spice, Cell, Library, Nm, Rect};
use pemrf_sg13g2::layers;

const MATCH: &str = "spiral LVS: match";
const MISMATCH: &str = "spiral LVS: mismatch";
const SHORT: &str = "LA and LB are one net (shorted)";

// one KLayout run at a time, so that the tests keep to one core
static KLAYOUT: Mutex<()> = Mutex::new(());

struct Run {
    code: Option<i32>,
    stdout: String,
    stderr: String,
    report: bool,
}

impl Run {
    fn matched(&self) -> bool {
        self.stdout.lines().any(|line| line == MATCH)
    }

    fn has(&self, text: &str) -> bool {
        self.stdout.contains(text)
    }

    fn show(&self) -> String {
        format!(
            "exit {:?}\nstdout:\n{}\nstderr:\n{}",
            self.code, self.stdout, self.stderr
        )
    }

    fn assert_match(&self) {
        assert!(
            self.code == Some(0) && self.matched() && !self.has(MISMATCH),
            "{}",
            self.show()
        );
        assert!(self.report, "no report written\n{}", self.show());
    }

    fn assert_mismatch(&self, reasons: &[&str]) {
        assert!(self.code == Some(1), "{}", self.show());
        assert!(self.has(MISMATCH) && !self.matched(), "{}", self.show());
        for reason in reasons {
            assert!(self.has(reason), "no {reason:?} in\n{}", self.show());
        }
    }

    fn assert_failed(&self) {
        assert!(
            self.code.is_some_and(|code| code != 0) && !self.matched(),
            "{}",
            self.show()
        );
    }
}

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn klayout(program: &Path, layout: &Path, schematic: &Path, folder: &Path) -> Run {
    let rule = root().join("lvs/spiral.lvs");
    let report = folder.join("spiral.lvsdb");
    let _turn = KLAYOUT.lock().unwrap_or_else(|e| e.into_inner());
    let output = Command::new(program)
        .arg("-b")
        .arg("-r")
        .arg(&rule)
        .arg("-rd")
        .arg(format!("input={}", layout.display()))
        .arg("-rd")
        .arg(format!("schematic={}", schematic.display()))
        .arg("-rd")
        .arg(format!("report={}", report.display()))
        .output()
        .unwrap_or_else(|e| panic!("cannot run {}: {e}", program.display()));
    Run {
        code: output.status.code(),
        stdout: String::from_utf8_lossy(&output.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
        report: report.is_file(),
    }
}

/// Writes the layout of `drawn` and the schematic of `schematic` as `pemrf build` does.
fn write(drawn: &Cell, schematic: &Cell, folder: &Path) -> (PathBuf, PathBuf) {
    let layout = folder.join(format!("{}.gds", drawn.name));
    let mut library = Library::new(drawn.name.clone());
    library.add(drawn.clone());
    gds::write(&library, &drawn.name, &layout).unwrap();

    let netlist_path = folder.join(format!("{}.spice", schematic.name));
    let mut library = Library::new(schematic.name.clone());
    library.add(schematic.clone());
    let header = format!("{}, written by the spiral LVS test", schematic.name);
    let netlist = spice::netlist(&library, &schematic.name, &header).unwrap();
    fs::write(&netlist_path, netlist).unwrap();
    (layout, netlist_path)
}

fn lvs(drawn: &Cell, schematic: &Cell) -> Run {
    let folder = tempfile::tempdir().unwrap();
    let (layout, netlist) = write(drawn, schematic, folder.path());
    klayout(Path::new("klayout"), &layout, &netlist, folder.path())
}

fn spirals() -> Vec<Spiral> {
    let all: Vec<Spiral> = sweep()
        .into_iter()
        .filter_map(|p| match p {
            Primitive::Spiral(s) => Some(s),
            _ => None,
        })
        .collect();
    assert_eq!(all.len(), 4);
    all
}

fn stage() -> Spiral {
    Spiral::new(4, 20.0, 5.0, 160.0)
}

/// The device parameters as the rule prints them, taken from the schematic line.
fn parameters(spiral: &Spiral) -> String {
    let device = spiral.device().unwrap();
    device.params[..4]
        .iter()
        .map(|(k, v)| format!("{k}={v}"))
        .collect::<Vec<_>>()
        .join(" ")
}

/// The centre of the IND marker, which is the centre of the winding.
fn centre(cell: &Cell) -> (Nm, Nm) {
    let marker = cell
        .shapes_on(layers::IND)
        .find_map(|s| s.geometry.bbox())
        .unwrap();
    let c = marker.centre();
    (c.x, c.y)
}

/// Adds TopMetal2 on the positive x axis from `x0` to `x1` off the centre, 2 um high.
fn widen(cell: &mut Cell, x0: Nm, x1: Nm) {
    let (cx, cy) = centre(cell);
    cell.rect(
        layers::TOPMETAL2,
        Rect::new(cx + x0, cy - 1_000, cx + x1, cy + 1_000),
    );
}

fn drawn_as(spiral: &Spiral, name: &str) -> Cell {
    let mut cell = spiral.cell().unwrap();
    cell.name = name.to_string();
    cell
}

#[test]
fn sweep_spirals_match_with_their_drawn_parameters() {
    for spiral in spirals() {
        let cell = spiral.cell().unwrap();
        let run = lvs(&cell, &cell);
        run.assert_match();
        let found: Vec<&str> = run
            .stdout
            .lines()
            .filter(|l| l.starts_with("spiral at "))
            .collect();
        assert_eq!(found.len(), 1, "{}", run.show());
        assert!(
            found[0].ends_with(&parameters(&spiral)),
            "{}: {}",
            spiral.name(),
            run.show()
        );
    }
}

#[test]
fn without_the_marker_la_and_lb_are_shorted() {
    for spiral in spirals() {
        let mut cell = spiral.cell().unwrap();
        let schematic = cell.clone();
        cell.shapes.retain(|s| s.layer != layers::IND);
        let run = lvs(&cell, &schematic);
        run.assert_mismatch(&[SHORT, "no IND marker"]);
    }
}

#[test]
fn strap_between_the_pads_is_a_short() {
    let mut cell = stage().cell().unwrap();
    let schematic = cell.clone();
    let pad = |name: &str| cell.ports.iter().find(|p| p.name == name).unwrap().rect;
    let (la, lb) = (pad("LA"), pad("LB"));
    let strap = Rect::new(lb.x0.min(la.x0), la.y0 - 2_000, lb.x1.max(la.x1), la.y0);
    cell.rect(layers::TOPMETAL2, strap);
    let run = lvs(&cell, &schematic);
    run.assert_mismatch(&[SHORT]);
    assert!(!run.has("no IND marker"), "{}", run.show());
}

/// A layout that is `spiral` changed by `change`, and the schematic it is compared with. At
/// the edge of the model's range the schematic takes the other side, so that both stay legal.
fn pair(spiral: &Spiral, change: impl Fn(&mut Spiral, f64)) -> (Spiral, Spiral) {
    let mut layout = spiral.clone();
    change(&mut layout, -1.0);
    if layout.check().is_ok() {
        return (layout, spiral.clone());
    }
    let mut schematic = spiral.clone();
    change(&mut schematic, 1.0);
    (spiral.clone(), schematic)
}

#[test]
fn one_turn_fewer_is_a_turns_mismatch() {
    for spiral in spirals() {
        let (fewer, full) = pair(&spiral, |s, step| s.turns = (s.turns as f64 + step) as u32);
        let run = lvs(&drawn_as(&fewer, &full.name()), &full.cell().unwrap());
        let reason = format!(
            "turns is {} in the layout and {} in the schematic",
            fewer.turns, full.turns
        );
        run.assert_mismatch(&[&reason]);
    }
}

#[test]
fn narrower_winding_is_a_width_mismatch() {
    for spiral in spirals() {
        let (narrow, wide) = pair(&spiral, |s, step| s.width += step);
        let run = lvs(&drawn_as(&narrow, &wide.name()), &wide.cell().unwrap());
        let reason = format!(
            "width is {} um in the layout and {} um in the schematic",
            narrow.width, wide.width
        );
        run.assert_mismatch(&[&reason]);
        assert!(!run.has("turns is"), "{}", run.show());
    }
}

#[test]
fn one_grid_step_of_width_is_a_mismatch() {
    let cell = stage().cell().unwrap();
    let folder = tempfile::tempdir().unwrap();
    let (layout, netlist) = write(&cell, &cell, folder.path());
    let text = fs::read_to_string(&netlist).unwrap();
    let cases = [
        (
            "width=20.005u",
            Some("width is 20 um in the layout and 20.005 um"),
        ),
        (
            "width=19.995u",
            Some("width is 20 um in the layout and 19.995 um"),
        ),
        ("width=20.002u", None),
    ];
    for (width, reason) in cases {
        assert!(text.contains("width=20u"));
        fs::write(&netlist, text.replace("width=20u", width)).unwrap();
        let run = klayout(Path::new("klayout"), &layout, &netlist, folder.path());
        match reason {
            Some(reason) => run.assert_mismatch(&[reason]),
            None => {
                run.assert_failed();
                assert!(run.has("off the 5 nm grid"), "{}", run.show());
            }
        }
    }
}

#[test]
fn swapped_ports_are_a_mismatch() {
    let cell = stage().cell().unwrap();
    let folder = tempfile::tempdir().unwrap();
    let (layout, netlist) = write(&cell, &cell, folder.path());
    let text = fs::read_to_string(&netlist).unwrap();
    assert!(text.contains("XL1 LA LB SUB spiral"));
    fs::write(&netlist, text.replace("XL1 LA LB SUB", "XL1 LB LA SUB")).unwrap();
    let run = klayout(Path::new("klayout"), &layout, &netlist, folder.path());
    run.assert_mismatch(&["net LA of the layout takes the place of net LB"]);
}

#[test]
fn uneven_widths_fail_in_either_order() {
    let spiral = stage();
    let g = spiral.geometry().unwrap();
    let outer = g.inner_edge(0);
    let inner = g.inner_edge(g.turns - 1);

    // the outermost crossing widened outwards, then the innermost inwards
    for (x0, x1) in [
        (outer + g.width, outer + g.width + 1_000),
        (inner - 1_000, inner),
    ] {
        let mut cell = spiral.cell().unwrap();
        let schematic = cell.clone();
        widen(&mut cell, x0, x1);
        let run = lvs(&cell, &schematic);
        run.assert_mismatch(&["widths along the x axis differ, 20 um to 21 um"]);
    }
}

#[test]
fn uneven_spacings_fail_in_either_order() {
    let spiral = stage();
    let g = spiral.geometry().unwrap();
    let second = g.inner_edge(1);

    // the second turn widened into the gap outside it, then into the gap inside it
    for (x0, x1) in [
        (second + g.width, second + g.width + 1_000),
        (second - 1_000, second),
    ] {
        let mut cell = spiral.cell().unwrap();
        let schematic = cell.clone();
        widen(&mut cell, x0, x1);
        let run = lvs(&cell, &schematic);
        run.assert_mismatch(&["spacings along the x axis differ, 4 um to 5 um"]);
    }
}

#[test]
fn off_grid_crossing_fails() {
    let spiral = stage();
    let g = spiral.geometry().unwrap();
    let outer = g.inner_edge(0) + g.width;
    let mut cell = spiral.cell().unwrap();
    let schematic = cell.clone();
    widen(&mut cell, outer, outer + 2);
    let run = lvs(&cell, &schematic);
    run.assert_mismatch(&["widths of 20.002 um off the 5 nm grid"]);
}

#[test]
fn missing_tap_ring_fails() {
    let mut cell = stage().cell().unwrap();
    let schematic = cell.clone();
    cell.shapes.retain(|s| s.layer != layers::ACTIV);
    let run = lvs(&cell, &schematic);
    run.assert_mismatch(&["no substrate tap ring beside the marker"]);
}

#[test]
fn missing_layout_fails() {
    let cell = stage().cell().unwrap();
    let folder = tempfile::tempdir().unwrap();
    let (_, netlist) = write(&cell, &cell, folder.path());
    let absent = folder.path().join("absent.gds");
    let run = klayout(Path::new("klayout"), &absent, &netlist, folder.path());
    run.assert_failed();
    assert!(run.has("spiral LVS: error:"), "{}", run.show());
}

#[test]
fn garbled_layout_fails() {
    let cell = stage().cell().unwrap();
    let folder = tempfile::tempdir().unwrap();
    let (layout, netlist) = write(&cell, &cell, folder.path());

    // a few bytes of a fixed xorshift sequence, then the first half of a good file
    let mut state: u32 = 0x2545_f491;
    let noise: Vec<u8> = (0..13)
        .map(|_| {
            state ^= state << 13;
            state ^= state >> 17;
            state ^= state << 5;
            state as u8
        })
        .collect();
    let good = fs::read(&layout).unwrap();
    for bytes in [noise, good[..good.len() / 2].to_vec()] {
        fs::write(&layout, bytes).unwrap();
        let run = klayout(Path::new("klayout"), &layout, &netlist, folder.path());
        run.assert_failed();
        assert!(run.has("spiral LVS: error:"), "{}", run.show());
    }
}

#[test]
fn missing_or_unparsed_schematic_fails() {
    let cell = stage().cell().unwrap();
    let folder = tempfile::tempdir().unwrap();
    let (layout, netlist) = write(&cell, &cell, folder.path());
    let absent = folder.path().join("absent.spice");
    let run = klayout(Path::new("klayout"), &layout, &absent, folder.path());
    run.assert_failed();

    let text = fs::read_to_string(&netlist).unwrap();
    for (from, to) in [
        (" diameter=160u", ""),
        ("turns=4", "turns=3.5"),
        (" SUB spiral", " spiral"),
    ] {
        assert!(text.contains(from));
        fs::write(&netlist, text.replace(from, to)).unwrap();
        let run = klayout(Path::new("klayout"), &layout, &netlist, folder.path());
        run.assert_failed();
        assert!(run.has("spiral LVS: error: XL1"), "{}", run.show());
    }
}

#[test]
#[should_panic(expected = "cannot run")]
fn missing_klayout_fails_the_test() {
    let cell = stage().cell().unwrap();
    let folder = tempfile::tempdir().unwrap();
    let (layout, netlist) = write(&cell, &cell, folder.path());
    let absent = folder.path().join("bin/klayout");
    klayout(&absent, &layout, &netlist, folder.path());
}
