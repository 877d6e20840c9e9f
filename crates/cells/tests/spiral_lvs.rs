use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

use pemrf_cells::spiral::Stack;
use pemrf_cells::{sweep, Primitive, Spiral};
use pemrf_layout::{
    gds, spice, um, Cell, Direction, Geometry, Instance, Library, Nm, Orientation, Point, PortUse,
    Rect,
};
use pemrf_sg13g2::layers;

const MATCH: &str = "spiral LVS: match";
const MISMATCH: &str = "spiral LVS: mismatch";
const SHORT: &str = "LA and LB are one net (shorted)";
const TURNS: &str = "the turn count nr_r is";
const NAMED: [&str; 7] = [
    "the turn count nr_r is",
    "the width w is",
    "the spacing s is",
    "the inner diameter d is",
    "the TopMetal1 stack tm1 is",
    "the underpass metal is",
    "the shield is",
];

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

    fn found(&self) -> Vec<&str> {
        self.stdout
            .lines()
            .filter(|l| l.starts_with("spiral at "))
            .collect()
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

    /// Only `named` of the device's parameters is said to differ.
    fn assert_names_only(&self, named: &str) {
        for other in NAMED.iter().filter(|n| **n != named) {
            assert!(!self.has(other), "{other:?} named in\n{}", self.show());
        }
    }

    fn assert_error(&self, text: &str) {
        assert!(
            self.code == Some(2) && !self.matched() && !self.has(MISMATCH),
            "{}",
            self.show()
        );
        let expected = format!("spiral LVS: error: {text}");
        assert!(self.has(&expected), "no {expected:?} in\n{}", self.show());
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

/// Writes `drawn` as GDS and `schematic` as SPICE, as `pemrf build` does, the last cell of
/// each being the top.
fn write_library(drawn: &[Cell], schematic: &[Cell], folder: &Path) -> (PathBuf, PathBuf) {
    let top = &drawn[drawn.len() - 1];
    let layout = folder.join(format!("{}.gds", top.name));
    let mut library = Library::new(top.name.clone());
    for cell in drawn {
        library.add(cell.clone());
    }
    gds::write(&library, &top.name, &layout).unwrap();

    let top = &schematic[schematic.len() - 1];
    let netlist_path = folder.join(format!("{}.spice", top.name));
    let mut library = Library::new(top.name.clone());
    for cell in schematic {
        library.add(cell.clone());
    }
    let header = format!("{}, written by the spiral LVS test", top.name);
    let netlist = spice::netlist(&library, &top.name, &header).unwrap();
    fs::write(&netlist_path, netlist).unwrap();
    (layout, netlist_path)
}

fn write(drawn: &Cell, schematic: &Cell, folder: &Path) -> (PathBuf, PathBuf) {
    write_library(
        std::slice::from_ref(drawn),
        std::slice::from_ref(schematic),
        folder,
    )
}

fn lvs(drawn: &Cell, schematic: &Cell) -> Run {
    let folder = tempfile::tempdir().unwrap();
    let (layout, netlist) = write(drawn, schematic, folder.path());
    klayout(Path::new("klayout"), &layout, &netlist, folder.path())
}

/// The rule run on `cell` against its own schematic with `from` replaced by `to`.
fn lvs_edited(cell: &Cell, from: &str, to: &str) -> Run {
    let folder = tempfile::tempdir().unwrap();
    let (layout, netlist) = write(cell, cell, folder.path());
    let text = fs::read_to_string(&netlist).unwrap();
    assert!(text.contains(from), "no {from:?} in\n{text}");
    fs::write(&netlist, text.replacen(from, to, 1)).unwrap();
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

fn shielded() -> Spiral {
    let mut spiral = stage();
    spiral.shield = true;
    spiral
}

/// The measured parameters as the rule prints them, taken from the schematic line.
fn parameters(spiral: &Spiral) -> String {
    let device = spiral.device().unwrap();
    ["nr_r", "w", "s", "d", "tm1", "underpass", "shield"]
        .iter()
        .map(|name| {
            let (k, v) = device.params.iter().find(|(k, _)| k == name).unwrap();
            format!("{k}={v}")
        })
        .collect::<Vec<_>>()
        .join(" ")
}

/// The centre of the IND marker, which is the centre of the winding.
fn centre(cell: &Cell) -> Point {
    cell.shapes_on(layers::IND)
        .find_map(|s| s.geometry.bbox())
        .unwrap()
        .centre()
}

/// A rectangle given off the winding's centre.
fn off_centre(cell: &Cell, x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
    let c = centre(cell);
    Rect::new(c.x + x0, c.y + y0, c.x + x1, c.y + y1)
}

/// Adds TopMetal2 on the top half axis from `y0` to `y1` off the centre, 2 um wide.
fn widen(cell: &mut Cell, y0: Nm, y1: Nm) {
    let r = off_centre(cell, -1_000, y0, 1_000, y1);
    cell.rect(layers::TOPMETAL2, r);
}

fn drawn_as(spiral: &Spiral, name: &str) -> Cell {
    let mut cell = spiral.cell().unwrap();
    cell.name = name.to_string();
    cell
}

fn port(cell: &Cell, name: &str) -> Rect {
    cell.ports.iter().find(|p| p.name == name).unwrap().rect
}

#[test]
fn sweep_spirals_match_and_print_their_measured_line() {
    for spiral in spirals() {
        let cell = spiral.cell().unwrap();
        let run = lvs(&cell, &cell);
        run.assert_match();
        let c = centre(&cell);
        let line = format!(
            "spiral at ({}, {}): {} LA=LA LB=LB SUB=SUB",
            um(c.x),
            um(c.y),
            parameters(&spiral)
        );
        assert_eq!(run.found(), [line.as_str()], "{}", run.show());
    }
}

#[test]
fn schematic_parameters_that_differ_are_named() {
    let stacked = spirals()
        .into_iter()
        .find(|s| s.stack == Stack::TopMetal2TopMetal1 && s.shield)
        .unwrap();
    let cases = [
        (
            stage(),
            "nr_r=4",
            "nr_r=5",
            "the turn count nr_r is 4 in the layout and 5 in the schematic",
        ),
        (
            stage(),
            "w=20u",
            "w=21u",
            "the width w is 20 um in the layout and 21 um in the schematic",
        ),
        (
            stage(),
            "s=5u",
            "s=4u",
            "the spacing s is 5 um in the layout and 4 um in the schematic",
        ),
        (
            stage(),
            "d=160u",
            "d=170u",
            "the inner diameter d is 160 um in the layout and 170 um in the schematic",
        ),
        (
            stage(),
            "tm1=0",
            "tm1=1",
            "the TopMetal1 stack tm1 is 0 in the layout and 1 in the schematic",
        ),
        (
            stacked.clone(),
            "tm1=1",
            "tm1=0",
            "the TopMetal1 stack tm1 is 1 in the layout and 0 in the schematic",
        ),
        (
            stage(),
            "underpass=6",
            "underpass=5",
            "the underpass metal is 6 (TopMetal1) in the layout and 5 (Metal5) in the schematic",
        ),
        (
            stage(),
            "shield=0",
            "shield=1",
            "the shield is 0 in the layout and 1 in the schematic",
        ),
        (
            stacked,
            "shield=1",
            "shield=0",
            "the shield is 1 in the layout and 0 in the schematic",
        ),
    ];
    for (spiral, from, to, reason) in cases {
        let run = lvs_edited(&spiral.cell().unwrap(), from, to);
        run.assert_mismatch(&[reason]);
        run.assert_names_only(&reason[..reason.find(" is ").unwrap() + 3]);
    }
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
fn one_turn_fewer_in_the_layout_fails_on_the_turn_count() {
    for spiral in spirals() {
        let (fewer, full) = pair(&spiral, |s, step| s.turns = (s.turns as f64 + step) as u32);
        let run = lvs(&drawn_as(&fewer, &full.name()), &full.cell().unwrap());
        let reason = format!(
            "{TURNS} {} in the layout and {} in the schematic",
            fewer.turns, full.turns
        );
        run.assert_mismatch(&[&reason]);
        run.assert_names_only(TURNS);
        assert!(run.found()[0].contains(&format!("nr_r={} ", fewer.turns)));
    }
}

#[test]
fn narrower_winding_is_a_width_mismatch() {
    for spiral in spirals() {
        let (narrow, wide) = pair(&spiral, |s, step| s.width += step);
        let run = lvs(&drawn_as(&narrow, &wide.name()), &wide.cell().unwrap());
        let reason = format!(
            "the width w is {} um in the layout and {} um in the schematic",
            narrow.width, wide.width
        );
        run.assert_mismatch(&[&reason]);
        assert!(!run.has(TURNS), "{}", run.show());
    }
}

#[test]
fn one_grid_step_of_width_is_a_mismatch() {
    let cell = stage().cell().unwrap();
    for (width, reason) in [
        (
            "w=20.005u",
            "the width w is 20 um in the layout and 20.005 um",
        ),
        (
            "w=19.995u",
            "the width w is 20 um in the layout and 19.995 um",
        ),
    ] {
        lvs_edited(&cell, "w=20u", width).assert_mismatch(&[reason]);
    }
    lvs_edited(&cell, "w=20u", "w=20.002u").assert_error("XL1: w 20.002 um is off the 5 nm grid");
}

#[test]
fn swapped_ports_are_a_mismatch() {
    let run = lvs_edited(&stage().cell().unwrap(), "XL1 LA LB SUB", "XL1 LB LA SUB");
    run.assert_mismatch(&["net LA of the layout takes the place of net LB"]);
}

#[test]
fn without_the_marker_la_and_lb_are_shorted() {
    for spiral in spirals() {
        let mut cell = spiral.cell().unwrap();
        let schematic = cell.clone();
        cell.shapes.retain(|s| s.layer != layers::IND);
        let run = lvs(&cell, &schematic);
        run.assert_mismatch(&[SHORT, "no IND marker"]);
        assert!(run.found().is_empty(), "{}", run.show());
    }
}

#[test]
fn strap_between_the_leads_is_a_short() {
    let mut cell = stage().cell().unwrap();
    let schematic = cell.clone();
    let (la, lb) = (port(&cell, "LA"), port(&cell, "LB"));
    let strap = Rect::new(lb.x0.min(la.x0), la.y0 - 2_000, lb.x1.max(la.x1), la.y0);
    cell.rect(layers::TOPMETAL2, strap);
    let run = lvs(&cell, &schematic);
    run.assert_mismatch(&[SHORT]);
    assert!(!run.has("no IND marker"), "{}", run.show());
}

#[test]
fn missing_bridge_vias_open_the_winding() {
    let spiral = stage();
    let g = spiral.geometry().unwrap();
    let mut cell = spiral.cell().unwrap();
    let schematic = cell.clone();
    let r = g.inner_edge(0);
    let bridge = off_centre(&cell, r, -g.pitch(), r + g.width, g.pitch());
    let before = cell.shapes.len();
    cell.shapes.retain(|s| {
        s.layer != layers::TOPVIA2 || !s.geometry.bbox().is_some_and(|b| bridge.contains(&b))
    });
    assert!(cell.shapes.len() < before);
    let run = lvs(&cell, &schematic);
    run.assert_mismatch(&["the winding is open between LA and LB inside the marker"]);
}

#[test]
fn missing_vias_under_lb_open_the_port() {
    let mut cell = stage().cell().unwrap();
    let schematic = cell.clone();
    let lb = port(&cell, "LB");
    let before = cell.shapes.len();
    cell.shapes.retain(|s| {
        s.layer != layers::TOPVIA2 || !s.geometry.bbox().is_some_and(|b| lb.contains(&b))
    });
    assert!(cell.shapes.len() < before);
    let run = lvs(&cell, &schematic);
    run.assert_mismatch(&["pin LB of the schematic is not a pin of the layout"]);
    assert!(run.found()[0].contains(" LB=$"), "{}", run.show());
}

#[test]
fn strap_across_a_spacing_shorts_a_turn() {
    let spiral = stage();
    let g = spiral.geometry().unwrap();
    let mut cell = spiral.cell().unwrap();
    let schematic = cell.clone();
    let outer = g.inner_edge(0);
    let strap = off_centre(&cell, -outer, 20_000, -outer + g.pitch(), 22_000);
    cell.rect(layers::TOPMETAL2, strap);
    let run = lvs(&cell, &schematic);
    run.assert_mismatch(&[
        "TopMetal2 inside the marker is in 3 pieces for 4 turns, so the kit's deck reads nr_r=3",
        "the winding branches or closes a loop between LA and LB inside the marker",
    ]);
}

#[test]
fn uneven_widths_fail_in_either_order() {
    let spiral = stage();
    let g = spiral.geometry().unwrap();
    let outer = g.inner_edge(0);
    let inner = g.inner_edge(g.turns - 1);

    // the outermost crossing widened outwards, then the innermost inwards
    for (y0, y1) in [
        (outer + g.width, outer + g.width + 1_000),
        (inner - 1_000, inner),
    ] {
        let mut cell = spiral.cell().unwrap();
        let schematic = cell.clone();
        widen(&mut cell, y0, y1);
        let run = lvs(&cell, &schematic);
        run.assert_mismatch(&["widths on the measured half axes differ, 20 um to 21 um"]);
    }
}

#[test]
fn uneven_spacings_fail_in_either_order() {
    let spiral = stage();
    let g = spiral.geometry().unwrap();
    let second = g.inner_edge(1);

    // the second turn widened into the gap outside it, then into the gap inside it
    for (y0, y1) in [
        (second + g.width, second + g.width + 1_000),
        (second - 1_000, second),
    ] {
        let mut cell = spiral.cell().unwrap();
        let schematic = cell.clone();
        widen(&mut cell, y0, y1);
        let run = lvs(&cell, &schematic);
        run.assert_mismatch(&["spacings on the measured half axes differ, 4 um to 5 um"]);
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
fn lower_metals_under_the_underpass_set_its_metal() {
    let spiral = stage();
    let g = spiral.geometry().unwrap();
    let lb = port(&spiral.cell().unwrap(), "LB");
    let last = g.inner_edge(g.turns - 1);
    let stack = [
        (layers::TOPVIA1, layers::METAL5, "5 (Metal5)"),
        (layers::VIA4, layers::METAL4, "4 (Metal4)"),
    ];

    // Metal5 joined under the landing at the inner end, then Metal4 under that
    for depth in 1..=stack.len() {
        let mut cell = spiral.cell().unwrap();
        let schematic = cell.clone();
        let c = centre(&cell);
        let landing = Rect::new(lb.x0, c.y - last - g.width, lb.x1, c.y - last);
        for (via, metal, _) in &stack[..depth] {
            cell.rect(*metal, landing);
            cell.rect(*via, landing.grow(-2_000));
        }
        let run = lvs(&cell, &schematic);
        let reason = format!(
            "the underpass metal is {} in the layout and 6 (TopMetal1) in the schematic",
            stack[depth - 1].2
        );
        run.assert_mismatch(&[&reason]);
        run.assert_names_only("the underpass metal is");
    }
}

#[test]
fn topmetal1_under_one_turn_is_no_stack() {
    let spiral = stage();
    let g = spiral.geometry().unwrap();
    let outer = g.inner_edge(0);
    let mut cell = spiral.cell().unwrap();
    let schematic = cell.clone();
    let strap = off_centre(&cell, -2_000, outer, 2_000, outer + g.width);
    cell.rect(layers::TOPMETAL1, strap);
    let run = lvs(&cell, &schematic);
    run.assert_mismatch(&[
        "TopMetal1 lies under only part of the winding on the measured half axes",
        "1 piece of TopMetal1 or TopMetal2 inside the marker not joined to the winding",
    ]);
}

#[test]
fn shield_strip_off_the_ring_fails() {
    let spiral = shielded();
    let g = spiral.geometry().unwrap();
    let mut cell = spiral.cell().unwrap();
    let schematic = cell.clone();
    let c = centre(&cell);

    // the middle strip of the top sector stops 1.5 um short of the ring
    let ring = c.y + g.marker() + 1_000;
    let strip = cell
        .shapes
        .iter_mut()
        .filter(|s| s.layer == layers::METAL1)
        .find(|s| {
            s.geometry.bbox().is_some_and(|b| {
                b.y1 == ring && b.x0 <= c.x && b.x1 > c.x - 3_000 && b.height() < g.marker()
            })
        })
        .unwrap();
    let b = strip.geometry.bbox().unwrap();
    strip.geometry = Geometry::Rect(Rect::new(b.x0, b.y0, b.x1, b.y1 - 1_500));
    let run = lvs(&cell, &schematic);
    run.assert_mismatch(&["1 piece of Metal1 under the marker not joined to the tap ring"]);
}

#[test]
fn missing_tap_ring_fails() {
    let mut cell = stage().cell().unwrap();
    let schematic = cell.clone();
    cell.shapes.retain(|s| s.layer != layers::ACTIV);
    let run = lvs(&cell, &schematic);
    run.assert_mismatch(&["no substrate tap ring around the marker"]);
}

/// Where a point of a cell lands in an instance at `at`, unturned or turned by 90 degrees
/// counterclockwise.
fn placed(p: Point, at: Point, turn: bool) -> Point {
    let p = if turn { Point::new(-p.y, p.x) } else { p };
    Point::new(p.x + at.x, p.y + at.y)
}

#[test]
fn spiral_in_a_block_reports_the_block_nets_and_centre() {
    let spiral = stage();
    let cell = spiral.cell().unwrap();
    let at = Point::new(500_000, 200_000);
    let nets = [("LA", "RFOUT"), ("LB", "DRAIN"), ("SUB", "VSS")];

    // each lead carried on by the block's own TopMetal2
    for turn in [false, true] {
        let mut block = Cell::new("block");
        block.instances.push(Instance {
            name: "I1".to_string(),
            cell: cell.name.clone(),
            at,
            orientation: if turn {
                Orientation::R90
            } else {
                Orientation::R0
            },
            connections: nets
                .iter()
                .map(|(p, n)| (p.to_string(), n.to_string()))
                .collect(),
        });
        for (name, net) in nets {
            let r = port(&cell, name);
            let (a, b) = (
                placed(Point::new(r.x0, r.y0), at, turn),
                placed(Point::new(r.x1, r.y1), at, turn),
            );
            let r = Rect::new(a.x.min(b.x), a.y.min(b.y), a.x.max(b.x), a.y.max(b.y));
            let conductor = if name == "SUB" {
                layers::METAL1_C
            } else {
                let outwards = if turn {
                    r.grow_xy(5_000, 0).shift(5_000, 0)
                } else {
                    r.grow_xy(0, 5_000).shift(0, -5_000)
                };
                block.rect(layers::TOPMETAL2, outwards);
                layers::TOPMETAL2_C
            };
            block.port(net, conductor, r, Direction::InOut, PortUse::Signal);
        }
        let folder = tempfile::tempdir().unwrap();
        let cells = [cell.clone(), block];
        let (layout, netlist) = write_library(&cells, &cells, folder.path());
        let run = klayout(Path::new("klayout"), &layout, &netlist, folder.path());
        run.assert_match();
        let c = placed(centre(&cell), at, turn);
        let line = format!(
            "spiral at ({}, {}): {} LA=RFOUT LB=DRAIN SUB=VSS",
            um(c.x),
            um(c.y),
            parameters(&spiral)
        );
        assert_eq!(run.found(), [line.as_str()], "{}", run.show());
    }
}

#[test]
fn missing_layout_fails() {
    let cell = stage().cell().unwrap();
    let folder = tempfile::tempdir().unwrap();
    let (_, netlist) = write(&cell, &cell, folder.path());
    let absent = folder.path().join("absent.gds");
    let run = klayout(Path::new("klayout"), &absent, &netlist, folder.path());
    run.assert_error("layout");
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
        run.assert_error("");
    }
}

#[test]
fn missing_or_garbled_schematic_fails() {
    let cell = stage().cell().unwrap();
    let folder = tempfile::tempdir().unwrap();
    let (layout, _) = write(&cell, &cell, folder.path());
    let absent = folder.path().join("absent.spice");
    let run = klayout(Path::new("klayout"), &layout, &absent, folder.path());
    run.assert_error("");

    for (from, to, error) in [
        (" d=160u", "", "XL1: inductor2 has no d"),
        (" shield=0", "", "XL1: inductor2 has no shield"),
        ("nr_r=4", "nr_r=3.5", "XL1: nr_r 3.5 is not a whole number"),
        ("nr_r=4", "nr_r=0", "XL1: nr_r 0 is outside 1 to 1000"),
        ("tm1=0", "tm1=2", "XL1: tm1 2 is outside 0 to 1"),
        (
            "underpass=6",
            "underpass=7",
            "XL1: underpass 7 is outside 1 to 6",
        ),
        ("shield=0", "shield=-1", "XL1: shield -1 is outside 0 to 1"),
        ("w=20u", "w=0u", "XL1: w 0 um is not positive"),
        (
            "w=20u",
            "w=20uu",
            "XL1 (line 3): inductor2 parameter w has no number, 20uu",
        ),
        (
            "nr_r=4",
            "nr_r=4x",
            "XL1 (line 3): inductor2 parameter nr_r has no number, 4x",
        ),
        (
            "shield=0",
            "shield=no",
            "XL1 (line 3): inductor2 parameter shield has no number, no",
        ),
        (
            "s=5u",
            "s=",
            "XL1 (line 3): inductor2 parameter s has no number, d=160u",
        ),
        (
            "shield=0",
            "shield=0 csub=0",
            "XL1: inductor2 has no parameter csub",
        ),
        (
            "shield=0",
            "shield=0 5u",
            "XL1 (line 3): inductor2 parameter 5u is not name=value",
        ),
        (
            " SUB inductor2",
            " inductor2",
            "XL1: inductor2 has 2 nets, not 3",
        ),
    ] {
        let run = lvs_edited(&cell, from, to);
        run.assert_error(error);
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
