use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

use pemrf_cells::spiral::extract::{self, measurements};
use pemrf_cells::spiral::model::{lumped, CORNERS, FREQUENCY};
use pemrf_cells::Spiral;
use pemrf_layout::{gds, spice, Cell, Geometry, Library};
use pemrf_sg13g2::layers;

// one flow at a time, so that KLayout and Magic keep to one core
static FLOW: Mutex<()> = Mutex::new(());

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

struct Run {
    code: Option<i32>,
    stderr: String,
    folder: PathBuf,
    netlist: Option<String>,
}

impl Run {
    fn show(&self) -> String {
        format!("exit {:?}\nstderr:\n{}", self.code, self.stderr)
    }

    fn netlist(&self) -> &str {
        assert_eq!(self.code, Some(0), "{}", self.show());
        self.netlist.as_deref().expect("the flow wrote no netlist")
    }

    fn assert_failed(&self, causes: &[&str]) {
        assert!(
            self.code.is_some_and(|code| code != 0),
            "the flow passed\n{}",
            self.show()
        );
        assert!(self.netlist.is_none(), "a failed flow left a netlist");
        for cause in causes {
            assert!(
                self.stderr.contains(cause),
                "no {cause:?} in\n{}",
                self.show()
            );
        }
    }
}

/// Writes the layout of `drawn` and the schematic of `schematic` as `pemrf build` does.
fn write(drawn: &Cell, schematic: &Cell, folder: &Path) -> (PathBuf, PathBuf) {
    let layout = folder.join(format!("{}.gds", drawn.name));
    let mut library = Library::new(drawn.name.clone());
    library.add(drawn.clone());
    gds::write(&library, &drawn.name, &layout).unwrap();

    let netlist = folder.join(format!("{}.spice", schematic.name));
    let mut library = Library::new(schematic.name.clone());
    library.add(schematic.clone());
    let header = format!("{}, written by the extraction test", schematic.name);
    fs::write(
        &netlist,
        spice::netlist(&library, &schematic.name, &header).unwrap(),
    )
    .unwrap();
    (layout, netlist)
}

/// Runs lvs/extract on the layout and schematic, with `tools` overriding the programs.
fn flow_with(layout: &Path, schematic: &Path, folder: &Path, tools: &[(&str, &Path)]) -> Run {
    let run_folder = folder.join("run");
    let out = folder.join("extracted.spice");
    let _turn = FLOW.lock().unwrap_or_else(|e| e.into_inner());
    let mut command = Command::new(root().join("lvs/extract"));
    command
        .args([layout, schematic, &run_folder, &out])
        .env("PEMRF", env!("CARGO_BIN_EXE_pemrf"));
    for (name, path) in tools {
        command.env(name, path);
    }
    let output = command.output().expect("cannot run lvs/extract");
    Run {
        code: output.status.code(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
        folder: run_folder,
        netlist: fs::read_to_string(&out).ok(),
    }
}

fn flow(drawn: &Cell, schematic: &Cell, folder: &Path) -> Run {
    let (layout, netlist) = write(drawn, schematic, folder);
    flow_with(&layout, &netlist, folder, &[])
}

fn stage() -> Spiral {
    Spiral::new(4, 20.0, 5.0, 160.0)
}

fn instance_line(netlist: &str) -> &str {
    netlist
        .lines()
        .find(|l| l.starts_with("XL1 "))
        .expect("no inductor2 instance")
}

#[test]
fn stage_spiral_keeps_its_drawn_parameters_and_magics_capacitance() {
    let folder = tempfile::tempdir().unwrap();
    let cell = stage().cell().unwrap();
    let run = flow(&cell, &cell, folder.path());
    let netlist = run.netlist();
    assert!(
        netlist.starts_with(&format!(
            "* {}, extracted by pemrf extract spiral",
            cell.name
        )),
        "{netlist}"
    );
    assert_eq!(
        instance_line(netlist),
        "XL1 LA LB SUB inductor2 w=20u s=5u d=160u nr_r=4 tm1=0 underpass=6 shield=0 csub=0"
    );

    // both ends' shares add up to Magic's capacitance of the winding and the model's fringe
    let rule = fs::read_to_string(run.folder.join("rule.txt")).unwrap();
    let measured = &measurements(&rule).unwrap()[0];
    let magic = fs::read_to_string(run.folder.join("magic.spice")).unwrap();
    let model = lumped(&measured.spiral(), &CORNERS[0], FREQUENCY).unwrap();
    let total = extract::magic_capacitance(&magic, measured).unwrap()
        + model.oxide_fringe
        + model.underpass_fringe;
    let share = |name: &str| -> f64 {
        let line = netlist
            .lines()
            .find(|l| l.starts_with(&format!("{name} ")))
            .unwrap_or_else(|| panic!("no {name} in\n{netlist}"));
        line.split_whitespace().last().unwrap().parse().unwrap()
    };
    let shares = share("CA") + share("CB");
    assert!(
        (shares / total - 1.0).abs() < 1e-5,
        "{shares} against {total}"
    );
}

#[test]
fn spiral_without_its_marker_fails() {
    let folder = tempfile::tempdir().unwrap();
    let schematic = stage().cell().unwrap();
    let mut cell = schematic.clone();
    cell.shapes.retain(|s| s.layer != layers::IND);
    let run = flow(&cell, &schematic, folder.path());
    run.assert_failed(&["lvs/spiral.lvs exited 1", "no IND marker"]);
    refused_by_pemrf(&run, "no IND marker");
}

/// pemrf extract spiral must refuse the rule's output of a failed run on its own, whatever
/// exit code the rule gave.
fn refused_by_pemrf(run: &Run, cause: &str) {
    let magic = root().join("tests/cases/extract/magic.spice");
    let message = extract::spiral_cell("spiral", &run.folder.join("rule.txt"), &magic)
        .unwrap_err()
        .to_string();
    assert!(message.contains(cause), "no {cause:?} in {message}");
}

/// Ends the lead of port `name` 2 um inside the marker, with its pad left outside on its own.
fn shorten_lead(cell: &mut Cell, name: &str) {
    let edge = cell
        .shapes_on(layers::IND)
        .find_map(|s| s.geometry.bbox())
        .unwrap()
        .y0;
    let pad = cell.ports.iter().find(|p| p.name == name).unwrap().rect;
    let inside = edge + 2_000;
    let mut moved = 0;
    for shape in &mut cell.shapes {
        if shape.layer != layers::TOPMETAL2 && shape.layer != layers::TOPMETAL1 {
            continue;
        }
        match &mut shape.geometry {
            Geometry::Rect(r) if (r.x0, r.x1, r.y0) == (pad.x0, pad.x1, pad.y0) && r.y1 > edge => {
                r.y0 = inside;
                moved += 1;
            }
            Geometry::Polygon(polygon) => {
                for point in &mut polygon.points {
                    if point.y == pad.y0 && (pad.x0..=pad.x1).contains(&point.x) {
                        point.y = inside;
                        moved += 1;
                    }
                }
            }
            _ => {}
        }
    }
    assert!(moved > 0, "no lead of {name} reaches the pad");
    cell.rect(layers::TOPMETAL2, pad);
}

#[test]
fn lead_short_of_the_marker_edge_fails() {
    for name in ["LA", "LB"] {
        let folder = tempfile::tempdir().unwrap();
        let schematic = stage().cell().unwrap();
        let mut cell = schematic.clone();
        shorten_lead(&mut cell, name);
        let run = flow(&cell, &schematic, folder.path());
        let lead = format!("not 1 ({name})");
        run.assert_failed(&["lvs/spiral.lvs exited 1", "cross the marker edge", &lead]);
        refused_by_pemrf(&run, &lead);
    }
}

#[test]
fn layout_without_a_turn_fails_on_the_turn_count() {
    let folder = tempfile::tempdir().unwrap();
    let full = stage().cell().unwrap();
    let mut fewer = Spiral::new(3, 20.0, 5.0, 160.0).cell().unwrap();
    fewer.name = full.name.clone();
    let run = flow(&fewer, &full, folder.path());
    run.assert_failed(&[
        "lvs/spiral.lvs exited 1",
        "3 in the layout and 4 in the schematic",
    ]);
}

#[test]
fn measured_turn_count_reaches_the_netlist() {
    // a cell named and built for 4 turns whose layout and schematic both hold 3
    let folder = tempfile::tempdir().unwrap();
    let name = stage().name();
    let mut fewer = Spiral::new(3, 20.0, 5.0, 160.0).cell().unwrap();
    fewer.name = name;
    let run = flow(&fewer, &fewer, folder.path());
    assert_eq!(
        instance_line(run.netlist()),
        "XL1 LA LB SUB inductor2 w=20u s=5u d=160u nr_r=3 tm1=0 underpass=6 shield=0 csub=0"
    );
}

#[test]
fn missing_layout_fails() {
    let folder = tempfile::tempdir().unwrap();
    let cell = stage().cell().unwrap();
    let (_, schematic) = write(&cell, &cell, folder.path());
    let absent = folder.path().join("absent.gds");
    let run = flow_with(&absent, &schematic, folder.path(), &[]);
    run.assert_failed(&["no layout", "absent.gds"]);
}

#[test]
fn missing_tools_fail() {
    let folder = tempfile::tempdir().unwrap();
    let cell = stage().cell().unwrap();
    let (layout, schematic) = write(&cell, &cell, folder.path());
    let absent = folder.path().join("bin/absent");
    for (tool, cause) in [
        ("KLAYOUT", "lvs/spiral.lvs exited 127"),
        ("MAGIC", "Magic exited 127"),
        ("PEMRF", "pemrf extract spiral failed"),
    ] {
        let run = flow_with(&layout, &schematic, folder.path(), &[(tool, &absent)]);
        run.assert_failed(&[cause]);
    }
}

#[test]
fn stale_output_does_not_survive_a_failed_run() {
    let folder = tempfile::tempdir().unwrap();
    let cell = stage().cell().unwrap();
    let (layout, schematic) = write(&cell, &cell, folder.path());
    flow_with(&layout, &schematic, folder.path(), &[]).netlist();
    let absent = folder.path().join("bin/absent");
    let run = flow_with(&layout, &schematic, folder.path(), &[("MAGIC", &absent)]);
    run.assert_failed(&["Magic exited 127"]);
    assert!(!run.folder.join("magic.spice").exists());
}

/// Every "name = number" line of an ngspice log.
fn figures(log: &str) -> Vec<(String, f64)> {
    log.lines()
        .filter_map(|line| {
            let (name, value) = line.split_once(" = ")?;
            Some((name.trim().to_string(), value.trim().parse().ok()?))
        })
        .collect()
}

#[test]
fn extracted_stage_spiral_agrees_with_the_model_at_2_4_ghz() {
    let folder = tempfile::tempdir().unwrap();
    let spiral = stage();
    let cell = spiral.cell().unwrap();
    let run = flow(&cell, &cell, folder.path());
    let netlist = run.netlist();
    fs::write(folder.path().join("extracted.spice"), netlist).unwrap();
    fs::copy(
        root().join("models/spiral.spice"),
        folder.path().join("spiral.spice"),
    )
    .unwrap();

    // LA driven, LB and SUB grounded, the extracted cell and then the model with its own
    // substrate network
    let deck = format!(
        "extracted stage spiral against the model\n\
         .include spiral.spice\n.include extracted.spice\n\
         .param rsh_tm2 = 0.011\n.temp 27\n\
         Vcell la 0 dc 0 ac 1\nX1 la 0 0 {}\n\
         Vmodel lm 0 dc 0 ac 1\nX2 lm 0 0 inductor2 w=20u s=5u d=160u nr_r=4 tm1=0 underpass=6 shield=0 csub=1\n\
         .control\nset num_threads=1\nac lin 1 2.4e9 2.4e9\n\
         let zcell = v(la)/(-i(vcell))\nlet zmodel = v(lm)/(-i(vmodel))\n\
         let cell_re = real(zcell)\nlet cell_im = imag(zcell)\n\
         let model_re = real(zmodel)\nlet model_im = imag(zmodel)\n\
         print cell_re cell_im model_re model_im\n.endc\n.end\n",
        cell.name
    );
    fs::write(folder.path().join("deck.sp"), deck).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder.path())
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice must be installed");
    let log = String::from_utf8_lossy(&output.stdout).to_string()
        + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "ngspice failed:\n{log}");
    assert!(
        !log.to_lowercase().contains("error"),
        "ngspice reported an error:\n{log}"
    );
    let found = figures(&log);
    let figure = |name: &str| {
        found
            .iter()
            .find(|(n, _)| n == name)
            .unwrap_or_else(|| panic!("ngspice printed no {name}:\n{log}"))
            .1
    };
    let (cell_re, cell_im) = (figure("cell_re"), figure("cell_im"));
    let (model_re, model_im) = (figure("model_re"), figure("model_im"));
    let off = |a: f64, b: f64| (a / b - 1.0).abs();
    println!(
        "at 2.4 GHz, typ: extracted {cell_re:.4} + j{cell_im:.4} ohm, model {model_re:.4} + j{model_im:.4} ohm, \
         real parts {:.3} % and imaginary parts {:.3} % apart",
        off(cell_re, model_re) * 100.0,
        off(cell_im, model_im) * 100.0
    );
    assert!(
        off(cell_re, model_re) < 0.02 && off(cell_im, model_im) < 0.02,
        "the extracted cell and the model differ by more than 2 %"
    );
}
