mod common;

use std::f64::consts::PI;
use std::fs;
use std::path::Path;
use std::process::Command;

use pemrf_cells::spiral::model::{self as spiral_model, Corner, CORNERS, FREQUENCY};
use pemrf_cells::spiral::{metals, Stack};
use pemrf_cells::{sweep, Primitive, Spiral};
use pemrf_sg13g2::layers::{self, Metal};
use pemrf_sg13g2::stack;

use common::{figure, instance, listed_miss, ngspice, root};

fn spirals() -> Vec<Spiral> {
    sweep()
        .into_iter()
        .filter_map(|p| match p {
            Primitive::Spiral(s) => Some(s),
            _ => None,
        })
        .collect()
}

#[test]
fn model_file_in_ngspice_agrees_with_the_crate() {
    let folder = tempfile::tempdir().unwrap();
    fs::write(
        folder.path().join("spiral.spice"),
        spiral_model::model_file(),
    )
    .unwrap();
    let close = |a: f64, b: f64, tolerance: f64| ((a - b) / b).abs() < tolerance;
    for spiral in spirals() {
        let device = instance(&spiral);
        for corner in &CORNERS {
            let deck = format!(
                "spiral model against the crate\n.include spiral.spice\n.param rsh_tm2 = {}\n.temp {}\n\
                 Vac la 0 dc 0 ac 1\nX1 la 0 0 {device}\nVdc da 0 dc 1\nX2 da 0 sub {device}\nRsub sub 0 1g\n\
                 Vbare lc 0 dc 0 ac 1\nX3 lc 0 0 {device} csub=0\n\
                 .control\nset num_threads=1\nop\nlet rdc = 1/(-i(vdc))\nprint rdc\n\
                 ac lin 1 {FREQUENCY} {FREQUENCY}\nlet z = v(la)/(-i(vac))\nlet zre = real(z)\nlet zim = imag(z)\n\
                 let zbare = v(lc)/(-i(vbare))\nlet barere = real(zbare)\nlet bareim = imag(zbare)\n\
                 print zre zim barere bareim\n.endc\n.end\n",
                corner.rsh_tm2, corner.temperature,
            );
            let found = ngspice(folder.path(), &deck);
            let model = spiral_model::lumped(&spiral, corner, FREQUENCY).unwrap();
            let rdc = model.dc_resistance();
            assert!(
                close(figure(&found, "rdc"), rdc, 1e-6),
                "{} {}: dc {} against {rdc}",
                spiral.name(),
                corner.name,
                figure(&found, "rdc")
            );
            for (model, real, imaginary) in [
                (model, "zre", "zim"),
                (model.without_substrate(), "barere", "bareim"),
            ] {
                let (re, im) = model.input_impedance();
                assert!(
                    close(figure(&found, real), re, 1e-4)
                        && close(figure(&found, imaginary), im, 1e-4),
                    "{} {} {real}: ngspice {} + j{} against {re} + j{im}",
                    spiral.name(),
                    corner.name,
                    figure(&found, real),
                    figure(&found, imaginary)
                );
            }
        }
    }
}

#[test]
fn substrate_network_is_off_with_csub_0() {
    // the series branch alone at LA, with the crossing capacitance across it
    let spiral = Spiral::new(4, 20.0, 5.0, 160.0);
    let model = spiral_model::lumped(&spiral, &CORNERS[0], FREQUENCY).unwrap();
    let bare = model.without_substrate();
    let omega = 2.0 * PI * FREQUENCY;
    let (r, x) = (model.resistance, omega * model.inductance);
    let b = omega * model.crossing_capacitance;
    // 1/(r + jx) + jb, inverted
    let (g_re, g_im) = (r / (r * r + x * x), -x / (r * r + x * x) + b);
    let magnitude = g_re * g_re + g_im * g_im;
    let (re, im) = bare.input_impedance();
    assert!((re / (g_re / magnitude) - 1.0).abs() < 1e-9, "{re}");
    assert!((im / (-g_im / magnitude) - 1.0).abs() < 1e-9, "{im}");
    assert_ne!(model.input_impedance(), bare.input_impedance());
}

/// The drawn winding's area over its width, from the polygon itself.
fn drawn_length(spiral: &Spiral) -> f64 {
    let (points, _) = spiral.winding().unwrap();
    let mut twice_area = 0i128;
    for (i, p) in points.iter().enumerate() {
        let q = points[(i + 1) % points.len()];
        twice_area += p.x as i128 * q.y as i128 - q.x as i128 * p.y as i128;
    }
    let area = twice_area.abs() as f64 / 2.0 * 1e-18;
    area / (spiral.width * 1e-6)
}

#[test]
fn closed_form_length_matches_the_drawn_winding() {
    for spiral in spirals() {
        let g = spiral.geometry().unwrap();
        let closed = spiral_model::winding_length(&g);
        let drawn = drawn_length(&spiral);
        assert!(
            ((closed - drawn) / drawn).abs() < 2e-3,
            "{}: closed form {closed} m, drawn {drawn} m",
            spiral.name()
        );
    }
}

#[test]
fn dc_resistance_matches_a_count_of_squares() {
    // squares along the drawn centre line, each straight piece length over width
    for spiral in spirals() {
        let line = spiral.centreline().unwrap();
        let mut squares = 0.0;
        for pair in line.windows(2) {
            let (dx, dy) = (pair[1][0] - pair[0][0], pair[1][1] - pair[0][1]);
            squares += (dx * dx + dy * dy).sqrt() / spiral.width;
        }
        let typ = &CORNERS[0];
        let mut sheet = spiral_model::sheet_resistance(Metal::TopMetal2, typ);
        if spiral.stack == Stack::TopMetal2TopMetal1 {
            let tm1 = spiral_model::sheet_resistance(Metal::TopMetal1, typ);
            sheet = 1.0 / (1.0 / sheet + 1.0 / tm1);
        }
        let model = spiral_model::lumped(&spiral, typ, FREQUENCY).unwrap();
        let counted = squares * sheet;
        assert!(
            ((model.winding_dc - counted) / counted).abs() < 0.01,
            "{}: model {} ohm, {squares:.1} squares give {counted} ohm",
            spiral.name(),
            model.winding_dc
        );
    }
}

#[test]
fn stage_spiral_squares_written_out() {
    // 4 turns at centre-line half widths 165, 140, 115 and 90 um, each turn 16 tan(22.5)
    // times its half width, is 3380 um; the lead adds 30 + 20 + 15.9 um and the two ends take
    // 8.3 and 31.2 um off, so 3406 um at 20 um is 170.3 squares of 11 mohm at typ
    let spiral = Spiral::new(4, 20.0, 5.0, 160.0);
    let model = spiral_model::lumped(&spiral, &CORNERS[0], FREQUENCY).unwrap();
    let counted = 170.3 * 0.011;
    assert!(
        ((model.winding_dc - counted) / counted).abs() < 0.002,
        "{} ohm against {counted} ohm",
        model.winding_dc
    );
}

#[test]
fn stage_spiral_bridges_written_out() {
    // each 20 um overlap holds 10 x 10 TopVia2 of 1.1 ohm, g = 100/(1.1 ohm x 20 um) =
    // 4.545e6 S/m between lines of a = 0.011/20 um = 550 and b = 0.018/20 um = 900 ohm/m at
    // typ, so k = sqrt(4.545e6 x 1450) = 81184 /m, kL = 1.6237, tanh kL = 0.92516 and
    // sinh kL = 2.43730
    let a_b_over_sum = 550.0 * 900.0 / 1450.0;
    let overlap = a_b_over_sum * 20e-6
        + (550.0_f64.powi(2) + 900.0_f64.powi(2)) / (1450.0 * 81184.0 * 0.92516)
        + 2.0 * a_b_over_sum / (81184.0 * 2.43730);
    // 6.828 + 10.215 + 3.451 = 20.493 mohm
    assert!((overlap - 0.020493).abs() < 2e-6, "{overlap}");

    // each of 3 cuts: two overlaps and 5/20 squares of TopMetal1 in place of 45/20 squares of
    // TopMetal2, 40.986 + 4.500 - 24.750 = 20.736 mohm
    let expected = 3.0 * (2.0 * 0.020493 + 0.018 * 5.0 / 20.0 - 0.011 * 45.0 / 20.0);
    let spiral = Spiral::new(4, 20.0, 5.0, 160.0);
    let model = spiral_model::lumped(&spiral, &CORNERS[0], FREQUENCY).unwrap();
    assert!(
        ((model.bridge_dc - expected) / expected).abs() < 0.005,
        "{} ohm against {expected} ohm",
        model.bridge_dc
    );

    // on two metals each cut leaves TopMetal1 alone over 5 um and each crossing TopMetal2
    // alone over 20 + 2 x 1.64 um, against 6.8276 mohm for both; every end where one metal
    // is alone adds its line's share, 900^2/(1450 x 81184) = 6.881 mohm on TopMetal1 and
    // 550^2/(1450 x 81184) = 2.570 mohm on TopMetal2, and the winding itself has one end of
    // each kind
    let cut = 2.0 * 0.006881 + (0.018 - 0.0068276) * 5.0 / 20.0;
    let crossing = 2.0 * 0.002570 + (0.011 - 0.0068276) * 23.28 / 20.0;
    let expected = 3.0 * (cut + crossing) + 0.006881 + 0.002570;
    let mut spiral = Spiral::new(4, 20.0, 5.0, 160.0);
    spiral.stack = Stack::TopMetal2TopMetal1;
    let model = spiral_model::lumped(&spiral, &CORNERS[0], FREQUENCY).unwrap();
    assert!(
        ((model.bridge_dc - expected) / expected).abs() < 0.005,
        "{} ohm against {expected} ohm",
        model.bridge_dc
    );
}

/// Modified Wheeler for octagons ("Simple Accurate Expressions for Planar Spiral Inductances",
/// Table I): L = K1 mu0 n^2 d_avg / (1 + K2 rho), K1 2.25, K2 3.55.
fn modified_wheeler(spiral: &Spiral) -> f64 {
    let g = spiral.geometry().unwrap();
    let (inner, outer) = (
        g.inner_diameter as f64 * 1e-9,
        g.outer_diameter as f64 * 1e-9,
    );
    let n = g.turns as f64;
    let fill = (outer - inner) / (outer + inner);
    2.25 * 4e-7 * PI * n * n * (inner + outer) / 2.0 / (1.0 + 3.55 * fill)
}

#[test]
fn inductance_agrees_with_modified_wheeler() {
    for spiral in spirals() {
        let model = spiral_model::lumped(&spiral, &CORNERS[0], FREQUENCY).unwrap();
        let wheeler = modified_wheeler(&spiral);
        assert!(
            ((model.current_sheet - wheeler) / wheeler).abs() < 0.05,
            "{}: current sheet {} nH, modified Wheeler {} nH",
            spiral.name(),
            model.current_sheet * 1e9,
            wheeler * 1e9
        );
    }
}

/// Reads the inductance estimate of the kit's inductor2 PCell for the spiral's geometry.
fn kit_estimate(spiral: &Spiral) -> f64 {
    let script = root().join("tests/cases/spiral/kit_estimate.py");
    let output = Command::new("klayout")
        .arg("-b")
        .arg("-r")
        .arg(&script)
        .args(["-rd", &format!("w={}u", spiral.width)])
        .args(["-rd", &format!("s={}u", spiral.spacing)])
        .args(["-rd", &format!("d={}u", spiral.inner_diameter)])
        .args(["-rd", &format!("turns={}", spiral.turns)])
        .output()
        .expect("klayout must be installed");
    let log = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(
        output.status.success(),
        "kit_estimate failed:\n{log}{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let value = log
        .lines()
        .find_map(|l| l.strip_prefix("lEstim = "))
        .unwrap_or_else(|| panic!("the kit's PCell reported no lEstim:\n{log}"));
    parse_engineering(value, "H").unwrap_or_else(|| panic!("unreadable lEstim {value}"))
}

fn parse_engineering(text: &str, unit: &str) -> Option<f64> {
    let text = text.trim().trim_end_matches(unit);
    let (number, scale) = match text.chars().last()? {
        'f' => (&text[..text.len() - 1], 1e-15),
        'p' => (&text[..text.len() - 1], 1e-12),
        'n' => (&text[..text.len() - 1], 1e-9),
        'u' => (&text[..text.len() - 1], 1e-6),
        'm' => (&text[..text.len() - 1], 1e-3),
        _ => (text, 1.0),
    };
    number.parse::<f64>().ok().map(|v| v * scale)
}

#[test]
fn engineering_values_are_read_or_refused() {
    assert_eq!(parse_engineering("33.303pH", "H"), Some(33.303e-12));
    assert_eq!(parse_engineering("5nH", "H"), Some(5e-9));
    assert_eq!(parse_engineering("pH", "H"), None);
    assert_eq!(parse_engineering("3x3pH", "H"), None);
}

#[test]
fn inductance_against_the_kit_estimate() {
    // the kit's estimate comes from a thin-sheet expression of its own, so it is held against
    // the current-sheet term; a factor of 2 either way is a miss, which signoff/pending must
    // list with both values
    let spiral = Spiral::new(4, 20.0, 5.0, 160.0);
    let model = spiral_model::lumped(&spiral, &CORNERS[0], FREQUENCY).unwrap();
    let kit = kit_estimate(&spiral);
    let ratio = model.current_sheet / kit;
    if !(0.5..2.0).contains(&ratio) {
        let key = format!("miss:spiral:kit_estimate:{}", spiral.name());
        let kit_text = format!("{:.3} pH", kit * 1e12);
        let model_text = format!("{:.3} nH", model.current_sheet * 1e9);
        if let Err(problem) = listed_miss(&key, &[&kit_text, &model_text]) {
            panic!("the kit reports {kit_text} against the model's {model_text}: {problem}");
        }
    }
}

/// The ac over dc resistance of a slab of thickness t driven equally from both faces, from a
/// finite-difference solution of the diffusion equation d2J/dz2 = j omega mu0 sigma J across
/// the thickness with the surface field fixed.
fn slab_by_difference(rsh: f64, t: f64, frequency: f64) -> f64 {
    let steps = 2000;
    let h = t / steps as f64;
    let sigma = 1.0 / (rsh * t);
    let k = 2.0 * PI * frequency * 4e-7 * PI * sigma * h * h;
    // J'' = j k J / h^2, J(0) = J(t) = 1, solved by the Thomas algorithm on complex values
    let n = steps - 1;
    let (mut c_re, mut c_im) = (vec![0.0; n], vec![0.0; n]);
    let (mut d_re, mut d_im) = (vec![0.0; n], vec![0.0; n]);
    let divide = |a: (f64, f64), b: (f64, f64)| {
        let m = b.0 * b.0 + b.1 * b.1;
        ((a.0 * b.0 + a.1 * b.1) / m, (a.1 * b.0 - a.0 * b.1) / m)
    };
    for i in 0..n {
        // row: J[i-1] - (2 + j k) J[i] + J[i+1] = 0
        let diagonal = (-2.0, -k);
        let right = if i == 0 || i == n - 1 { -1.0 } else { 0.0 };
        let (pc_re, pc_im, pd_re, pd_im) = if i == 0 {
            (0.0, 0.0, 0.0, 0.0)
        } else {
            (c_re[i - 1], c_im[i - 1], d_re[i - 1], d_im[i - 1])
        };
        let pivot = if i == 0 {
            diagonal
        } else {
            (diagonal.0 - pc_re, diagonal.1 - pc_im)
        };
        let c = divide((1.0, 0.0), pivot);
        let d = divide(
            (
                right - if i == 0 { 0.0 } else { pd_re },
                if i == 0 { 0.0 } else { -pd_im },
            ),
            pivot,
        );
        c_re[i] = c.0;
        c_im[i] = c.1;
        d_re[i] = d.0;
        d_im[i] = d.1;
    }
    let mut j = vec![(0.0, 0.0); n];
    for i in (0..n).rev() {
        let next = if i + 1 < n { j[i + 1] } else { (0.0, 0.0) };
        j[i] = (
            d_re[i] - (c_re[i] * next.0 - c_im[i] * next.1),
            d_im[i] - (c_re[i] * next.1 + c_im[i] * next.0),
        );
    }
    let mut density = vec![(1.0, 0.0)];
    density.extend(j);
    density.push((1.0, 0.0));

    // dissipated power over the power of the same total current spread evenly
    let (mut total_re, mut total_im, mut power) = (0.0, 0.0, 0.0);
    for pair in density.windows(2) {
        let mid = ((pair[0].0 + pair[1].0) / 2.0, (pair[0].1 + pair[1].1) / 2.0);
        total_re += mid.0 * h;
        total_im += mid.1 * h;
        power += (mid.0 * mid.0 + mid.1 * mid.1) * h;
    }
    power * t / (total_re * total_re + total_im * total_im)
}

#[test]
fn skin_factor_against_a_difference_solution() {
    for corner in &CORNERS {
        for (metal, t) in [(Metal::TopMetal2, 3e-6), (Metal::TopMetal1, 2e-6)] {
            let rsh = spiral_model::sheet_resistance(metal, corner);
            let closed = spiral_model::skin_factor(rsh, t, FREQUENCY);
            let numeric = slab_by_difference(rsh, t, FREQUENCY);
            assert!(
                (closed - numeric).abs() < 1e-4 * numeric,
                "{} {metal:?}: closed form {closed}, difference solution {numeric}",
                corner.name
            );
        }
    }

    // a metal many skin depths thick tends to t / (2 delta)
    let (rsh, t, f) = (0.011, 3e-6, 240e9);
    let depth = (rsh * t / (PI * f * 4e-7 * PI)).sqrt();
    let skin = spiral_model::skin_factor(rsh, t, f);
    assert!((skin / (t / (2.0 * depth)) - 1.0).abs() < 0.02, "{skin}");
    assert_eq!(spiral_model::skin_factor(rsh, t, 0.0), 1.0);
}

#[test]
fn other_metals_follow_the_corner() {
    // the ends of each metal's specified range at the corners, "SG13G2 Process Specification",
    // section 2.13, before the temperature coefficient
    let at_27 = |metal: Metal, rsh_tm2: f64| {
        let corner = Corner {
            name: "",
            rsh_tm2,
            temperature: 27.0,
        };
        spiral_model::sheet_resistance(metal, &corner)
    };
    for (metal, low, typical, high) in [
        (Metal::TopMetal2, 0.0075, 0.011, 0.0145),
        (Metal::TopMetal1, 0.015, 0.018, 0.021),
        (Metal::Metal5, 0.073, 0.088, 0.103),
        (Metal::Metal1, 0.085, 0.110, 0.135),
    ] {
        for (rsh_tm2, expected) in [(0.0075, low), (0.011, typical), (0.0145, high)] {
            let value = at_27(metal, rsh_tm2);
            assert!(
                (value - expected).abs() < 1e-12,
                "{metal:?} at {rsh_tm2}: {value}"
            );
        }
    }
    let hot = spiral_model::sheet_resistance(Metal::TopMetal2, &CORNERS[1]);
    assert!(
        (hot - 0.0145 * (1.0 + 3800e-6 * 58.0)).abs() < 1e-12,
        "{hot}"
    );
}

#[test]
fn illegal_spiral_has_no_model() {
    let mut spiral = Spiral::new(4, 20.0, 5.0, 160.0);
    spiral.width = f64::NAN;
    assert!(spiral_model::lumped(&spiral, &CORNERS[0], FREQUENCY).is_err());
    let spiral = Spiral::new(9, 20.0, 5.0, 160.0);
    assert!(spiral_model::lumped(&spiral, &CORNERS[0], FREQUENCY).is_err());
}

/// Magic's capacitance from the winding to SUB, in F, for a spiral drawn to a GDS file.
fn magic_capacitance(spiral: &Spiral, folder: &Path) -> f64 {
    let name = spiral.name();
    let netlist = magic_netlist(spiral.cell().unwrap(), folder);
    let mut total = 0.0;
    for line in netlist.lines().filter(|l| l.starts_with('C')) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(fields.len(), 4, "unread capacitor line {line}");
        assert!(
            fields[1] == "SUB" || fields[2] == "SUB",
            "capacitor not to SUB: {line}"
        );
        total += parse_engineering(fields[3], "F").unwrap_or_else(|| panic!("unread value {line}"));
    }
    assert!(total > 0.0, "magic found no capacitance on {name}");
    total
}

/// The flat netlist that lvs/spiral_capacitance.tcl writes for `cell` alone.
fn magic_netlist(cell: pemrf_layout::Cell, folder: &Path) -> String {
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit's folder");
    let rc = Path::new(&pdk).join("ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc");
    assert!(rc.exists(), "no Magic set-up at {}", rc.display());
    let name = cell.name.clone();
    let mut library = pemrf_layout::Library::new(name.clone());
    library.add(cell);
    pemrf_layout::gds::write(&library, &name, &folder.join(format!("{name}.gds"))).unwrap();
    let output = Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(&rc)
        .arg(root().join("lvs/spiral_capacitance.tcl"))
        .env("SPIRAL_GDS", format!("{name}.gds"))
        .env("SPIRAL_NETLIST", format!("{name}.spice"))
        .current_dir(folder)
        .output()
        .expect("magic must be installed");
    assert!(
        output.status.success(),
        "magic failed on {name}:\n{}",
        String::from_utf8_lossy(&output.stderr)
    );
    fs::read_to_string(folder.join(format!("{name}.spice")))
        .unwrap_or_else(|_| panic!("magic wrote no netlist for {name}"))
}

#[test]
fn capacitance_agrees_with_magic() {
    // a miss of more than 10 % must stand on signoff/pending with both values; every cell is
    // extracted before the test fails, so that one run gives every figure
    let folder = tempfile::tempdir().unwrap();
    let mut problems = Vec::new();
    for spiral in spirals() {
        let model = spiral_model::lumped(&spiral, &CORNERS[0], FREQUENCY).unwrap();
        let ours = (model.oxide_capacitance + model.underpass_capacitance) * 1e15;
        let magic = magic_capacitance(&spiral, folder.path()) * 1e15;
        println!("{}: model {ours:.2} fF, Magic {magic:.2} fF", spiral.name());
        if ((ours - magic) / magic).abs() < 0.1 {
            continue;
        }
        let key = format!("miss:spiral:magic_capacitance:{}", spiral.name());
        let (ours_text, magic_text) = (format!("{ours:.1} fF"), format!("{magic:.1} fF"));
        if let Err(problem) = listed_miss(&key, &[&ours_text, &magic_text]) {
            problems.push(format!("model {ours_text}, Magic {magic_text}: {problem}"));
        }
    }
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

/// Magic's capacitance to the substrate per unit length of `count` lines of `layer`, 8 um
/// wide and `gap` apart, joined into one net by a bar across their bottom ends, F/m.
///
/// Two lengths are extracted and their difference is taken, so the ends and the bar cancel.
fn magic_per_length(layer: pemrf_layout::Layer, count: i64, gap: f64, folder: &Path) -> f64 {
    let width = 8_000;
    let gap = (gap * 1000.0).round() as i64;
    let lengths = [200_000, 500_000];
    let mut totals = Vec::new();
    for length in lengths {
        let name = format!("lines_{}_{count}_{gap}_{length}", layer.name);
        let mut cell = pemrf_layout::Cell::new(name.clone());
        for line in 0..count {
            let x = line * (width + gap);
            cell.rect(layer, pemrf_layout::Rect::new(x, 0, x + width, length));
        }
        if count > 1 {
            let across = count * width + (count - 1) * gap;
            cell.rect(layer, pemrf_layout::Rect::new(0, -width, across, 0));
        }
        let netlist = magic_netlist(cell, folder);

        // with no substrate label Magic names the substrate sub and marks the net floating
        let mut total = 0.0;
        for line in netlist.lines().filter(|l| l.starts_with('C')) {
            let fields: Vec<&str> = line.split_whitespace().collect();
            assert!(
                fields.len() >= 4 && (fields[1] == "sub" || fields[2] == "sub"),
                "capacitor not to the substrate in {name}: {line}"
            );
            total +=
                parse_engineering(fields[3], "F").unwrap_or_else(|| panic!("unread value {line}"));
        }
        assert!(total > 0.0, "magic found no capacitance on {name}");
        totals.push(total);
    }
    (totals[1] - totals[0]) / ((lengths[1] - lengths[0]) as f64 * 1e-9)
}

#[test]
fn edge_fringe_agrees_with_magic_on_straight_lines() {
    // Magic is compared only where it is sound, on Manhattan lines without fill blocks; a miss
    // of more than 25 % must stand on signoff/pending with both values
    let folder = tempfile::tempdir().unwrap();
    let permittivity = 8.854_187_8e-12 * stack::OXIDE_PERMITTIVITY;
    let width = 8e-6;
    let tm2_height = metals::bottom(Metal::TopMetal2);
    let tm2_plate = permittivity * width / tm2_height;
    let tm2_fringe = spiral_model::edge_fringe(metals::thickness(Metal::TopMetal2), tm2_height);
    let tm1_height = metals::bottom(Metal::TopMetal1);
    let tm1_plate = permittivity * width / tm1_height;
    let tm1_fringe = spiral_model::edge_fringe(metals::thickness(Metal::TopMetal1), tm1_height);

    // each isolated line less its plate is two free edges
    let tm2_line = magic_per_length(layers::TOPMETAL2, 1, 0.0, folder.path());
    let magic_tm2_edge = (tm2_line - tm2_plate) / 2.0;
    let tm1_line = magic_per_length(layers::TOPMETAL1, 1, 0.0, folder.path());
    let magic_tm1_edge = (tm1_line - tm1_plate) / 2.0;
    let mut cases = vec![
        ("topmetal2_edge".to_string(), tm2_fringe, magic_tm2_edge),
        ("topmetal1_edge".to_string(), tm1_fringe, magic_tm1_edge),
    ];

    // a pair less two plates and its two outer free edges is the gap's part
    for gap in [2.0, 5.0] {
        let pair = magic_per_length(layers::TOPMETAL2, 2, gap, folder.path());
        let magic_gap = pair - 2.0 * tm2_plate - 2.0 * magic_tm2_edge;
        let model_gap = permittivity * gap * 1e-6 / tm2_height;
        cases.push((format!("topmetal2_gap_{gap}um"), model_gap, magic_gap));
    }

    let mut problems = Vec::new();
    for (case, model, magic) in cases {
        let (ours, theirs) = (model * 1e12, magic * 1e12);
        println!("{case}: model {ours:.2} aF/um, Magic {theirs:.2} aF/um");
        if ((ours - theirs) / theirs).abs() < 0.25 {
            continue;
        }
        let key = format!("miss:spiral:magic_fringe:{case}");
        let (ours_text, theirs_text) = (format!("{ours:.2} aF/um"), format!("{theirs:.2} aF/um"));
        if let Err(problem) = listed_miss(&key, &[&ours_text, &theirs_text]) {
            problems.push(format!("model {ours_text}, Magic {theirs_text}: {problem}"));
        }
    }
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}
