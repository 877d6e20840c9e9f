use std::path::{Path, PathBuf};

use pemrf_cells::spiral::extract::{self, measurements, ExtractError};
use pemrf_cells::spiral::model::{lumped, CORNERS, FREQUENCY};
use pemrf_cells::spiral::Stack;
use pemrf_cells::Spiral;
use pemrf_sg13g2::layers::Metal;

const CELL: &str = "spiral_n4_w20000_s5000_d160000_tm2_utm1";

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("../../tests/cases/extract")
        .join(name)
}

fn run(rule: &str, magic: &str) -> Result<String, ExtractError> {
    extract::spiral_cell(CELL, &case(rule), &case(magic))
}

fn failure(rule: &str, magic: &str) -> String {
    match run(rule, magic) {
        Ok(netlist) => panic!("{rule} with {magic} gave a netlist:\n{netlist}"),
        Err(e) => e.to_string(),
    }
}

fn assert_names(message: &str, causes: &[&str]) {
    for cause in causes {
        assert!(message.contains(cause), "no {cause:?} in: {message}");
    }
}

/// The netlist that the rule's line and Magic's capacitance must give, from the model at typ:
/// Magic's figure with the model's fringe added, split as the model splits its own.
fn expected(spiral: &Spiral, instance: &str, magic: f64, rule: &str) -> String {
    let model = lumped(spiral, &CORNERS[0], FREQUENCY).unwrap();
    assert_eq!(CORNERS[0].name, "typ");
    let fringe = model.oxide_fringe + model.underpass_fringe;
    let total = magic + fringe;
    let half = model.oxide_capacitance / 2.0;
    let at_la = total * half / (2.0 * half + model.underpass_capacitance);
    let at_lb =
        total * (half + model.underpass_capacitance) / (2.0 * half + model.underpass_capacitance);
    let r = model.end_resistance;
    let mut lines = vec![
        format!(
            "* {CELL}, extracted by pemrf extract spiral from {} and {} (generated; do not edit)",
            case(rule).display(),
            case("magic.spice").display()
        ),
        format!("* Magic's capacitance {magic:.5e} F and the model's fringe {fringe:.5e} F"),
        format!(".subckt {CELL} LA LB SUB"),
        instance.to_string(),
        format!("CA LA na {at_la:.5e}"),
        format!("RA na SUB {r:.5e}"),
    ];
    if !spiral.shield {
        lines.push(format!("CSA na SUB {:.5e}", model.end_capacitance));
    }
    lines.push(format!("CB LB nb {at_lb:.5e}"));
    lines.push(format!("RB nb SUB {r:.5e}"));
    if !spiral.shield {
        lines.push(format!("CSB nb SUB {:.5e}", model.end_capacitance));
    }
    lines.push(format!(".ends {CELL}"));
    lines.join("\n") + "\n"
}

/// Element values to 6 digits, every other token exactly.
fn assert_same(netlist: &str, expected: &str) {
    let (found, wanted): (Vec<&str>, Vec<&str>) =
        (netlist.lines().collect(), expected.lines().collect());
    assert_eq!(found.len(), wanted.len(), "{netlist}\nagainst\n{expected}");
    for (a, b) in found.iter().zip(&wanted) {
        let (a_tokens, b_tokens): (Vec<&str>, Vec<&str>) = (
            a.split_whitespace().collect(),
            b.split_whitespace().collect(),
        );
        let element = a.starts_with(['C', 'R']) && a_tokens.len() == 4;
        if !element {
            assert_eq!(a, b);
            continue;
        }
        assert_eq!(a_tokens[..3], b_tokens[..3], "{a} against {b}");
        let (x, y): (f64, f64) = (a_tokens[3].parse().unwrap(), b_tokens[3].parse().unwrap());
        assert!((x / y - 1.0).abs() < 1e-5, "{a} against {b}");
    }
}

#[test]
fn good_pair_gives_the_expected_netlist() {
    let netlist = run("rule_match.txt", "magic.spice").unwrap();
    let instance =
        "XL1 LA LB SUB inductor2 w=20u s=5u d=160u nr_r=4 tm1=0 underpass=6 shield=0 csub=0";
    let spiral = Spiral::new(4, 20.0, 5.0, 160.0);
    assert_same(
        &netlist,
        &expected(&spiral, instance, 220e-15, "rule_match.txt"),
    );
}

#[test]
fn shielded_spiral_has_no_silicon_capacitance() {
    let netlist = run("rule_shield.txt", "magic.spice").unwrap();
    let instance =
        "XL1 LA LB SUB inductor2 w=20u s=5u d=200u nr_r=3 tm1=0 underpass=6 shield=1 csub=0";
    let mut spiral = Spiral::new(3, 20.0, 5.0, 200.0);
    spiral.shield = true;
    assert_same(
        &netlist,
        &expected(&spiral, instance, 220e-15, "rule_shield.txt"),
    );
    assert!(!netlist.contains("CSA") && !netlist.contains("CSB"));
}

#[test]
fn measured_turn_count_reaches_the_instance() {
    // the cell is named and was built for 4 turns, and the rule measured 3 on its layout
    let netlist = run("rule_three_turns.txt", "magic.spice").unwrap();
    let instance =
        "XL1 LA LB SUB inductor2 w=20u s=5u d=160u nr_r=3 tm1=0 underpass=6 shield=0 csub=0";
    let spiral = Spiral::new(3, 20.0, 5.0, 160.0);
    assert_same(
        &netlist,
        &expected(&spiral, instance, 220e-15, "rule_three_turns.txt"),
    );
}

#[test]
fn both_shares_add_up_to_magics_capacitance_and_the_fringe() {
    let text = std::fs::read_to_string(case("rule_match.txt")).unwrap();
    let measured = &measurements(&text).unwrap()[0];
    let magic = std::fs::read_to_string(case("magic.spice")).unwrap();
    let total = extract::magic_capacitance(&magic, measured).unwrap();
    assert!((total / 220e-15 - 1.0).abs() < 1e-12, "{total}");

    let netlist = extract::netlist(CELL, "a test", measured, total).unwrap();
    let value = |name: &str| -> f64 {
        let line = netlist
            .lines()
            .find(|l| l.starts_with(&format!("{name} ")))
            .unwrap();
        line.split_whitespace().last().unwrap().parse().unwrap()
    };
    let (at_la, at_lb) = (value("CA"), value("CB"));
    let model = lumped(&measured.spiral(), &CORNERS[0], FREQUENCY).unwrap();
    let fringe = model.oxide_fringe + model.underpass_fringe;
    assert!(fringe > 0.1 * total, "{fringe} F of fringe against {total} F");
    assert!(((at_la + at_lb) / (total + fringe) - 1.0).abs() < 1e-5);
    assert!(at_la < at_lb, "the underpass's share belongs to LB");
}

#[test]
fn missing_magic_output_fails() {
    let message = failure("rule_match.txt", "absent.spice");
    assert_names(&message, &["cannot read", "absent.spice"]);
}

#[test]
fn missing_rule_output_fails() {
    let message = failure("absent.txt", "magic.spice");
    assert_names(&message, &["cannot read", "absent.txt"]);
}

#[test]
fn unparsed_magic_line_fails() {
    let message = failure("rule_match.txt", "magic_unparsed.spice");
    assert_names(
        &message,
        &["line 4 of Magic's netlist cannot be read", "R0 LB LA"],
    );
}

#[test]
fn capacitance_that_is_not_a_number_fails() {
    let message = failure("rule_match.txt", "magic_value.spice");
    assert_names(&message, &["line 3", "0.20x74p is not a number"]);
}

#[test]
fn capacitor_to_another_net_fails() {
    let message = failure("rule_match.txt", "magic_stray.spice");
    assert_names(
        &message,
        &["line 4", "w_1200_n3400#", "winding (LA or LB) to SUB"],
    );
}

#[test]
fn magic_output_without_capacitance_fails() {
    let message = failure("rule_match.txt", "magic_empty.spice");
    assert_names(&message, &["no capacitance from the winding to SUB"]);
}

#[test]
fn values_are_read_or_refused() {
    let text = std::fs::read_to_string(case("rule_match.txt")).unwrap();
    let measured = &measurements(&text).unwrap()[0];
    let read = |value: &str| extract::magic_capacitance(&format!("C0 LB SUB {value}\n"), measured);
    for (value, farad) in [
        ("0.2p", 0.2e-12),
        ("205.5f", 205.5e-15),
        ("2.055e-13", 2.055e-13),
        ("1n", 1e-9),
    ] {
        let found = read(value).unwrap();
        assert!((found / farad - 1.0).abs() < 1e-12, "{value}: {found}");
    }
    for value in ["p", "0.2pf", "x", "nan", "inf"] {
        assert!(
            matches!(read(value), Err(ExtractError::Value { .. })),
            "{value}"
        );
    }
    assert!(matches!(read("-1f"), Err(ExtractError::Negative { .. })));
    assert!(matches!(read("0"), Err(ExtractError::NoCapacitance(_))));
}

#[test]
fn rule_output_without_a_spiral_fails() {
    let message = failure("rule_no_spiral.txt", "magic.spice");
    assert_names(&message, &["measured no spiral", "IND marker"]);
}

#[test]
fn rule_mismatch_fails_with_its_reason() {
    let message = failure("rule_mismatch.txt", "magic.spice");
    assert_names(
        &message,
        &["mismatch", "nr_r is 3 in the layout and 4 in the schematic"],
    );
}

#[test]
fn rule_error_fails_with_its_message() {
    let message = failure("rule_error.txt", "magic.spice");
    assert_names(
        &message,
        &["stopped with an error", "absent.gds does not exist"],
    );
}

#[test]
fn rule_output_without_a_verdict_fails() {
    let message = failure("rule_unfinished.txt", "magic.spice");
    assert_names(&message, &["without a verdict"]);
}

#[test]
fn two_spirals_in_one_cell_fail() {
    let message = failure("rule_two_spirals.txt", "magic.spice");
    assert_names(&message, &["measured 2 spirals"]);
}

#[test]
fn garbled_measurement_fails() {
    let message = failure("rule_garbled.txt", "magic.spice");
    assert_names(&message, &["line 1", "nr_r=four is not a turn count"]);
}

#[test]
fn measurement_fields_at_their_limits() {
    let good = "spiral at (205, 205): nr_r=4 w=20u s=5u d=160u tm1=0 underpass=6 shield=0 LA=LA LB=LB SUB=SUB";
    let read = |line: String| measurements(&format!("{line}\nspiral LVS: match\n"));
    let spiral = &read(good.into()).unwrap()[0];
    assert_eq!(
        (spiral.turns, spiral.width, spiral.spacing, spiral.diameter),
        (4, 20_000, 5_000, 160_000)
    );
    assert_eq!(
        (spiral.stack, spiral.underpass, spiral.shield),
        (Stack::TopMetal2, Metal::TopMetal1, false)
    );
    assert_eq!(spiral.centre, (205.0, 205.0));

    let accepted = [
        ("w=20u", "w=20.005u"),
        ("underpass=6", "underpass=1"),
        ("tm1=0", "tm1=1"),
        ("shield=0", "shield=1"),
        ("(205, 205)", "(-0.5, 1e3)"),
    ];
    for (from, to) in accepted {
        assert!(read(good.replace(from, to)).is_ok(), "{to}");
    }
    let refused = [
        ("w=20u", "w=20.0005u", "finer than 1 nm"),
        ("w=20u", "w=20", "not a length in um"),
        ("w=20u", "w=0u", "not a length in um"),
        ("w=20u", "w=-20u", "not a length in um"),
        ("underpass=6", "underpass=7", "not a metal from 1 to 6"),
        ("underpass=6", "underpass=0", "not a metal from 1 to 6"),
        ("tm1=0", "tm1=2", "neither 0 nor 1"),
        ("nr_r=4", "nr_r=-4", "not a turn count"),
        (" shield=0", "", "no shield"),
        (" shield=0", " shield=0 shield=0", "given twice"),
        (" shield=0", " shield=0 q=3", "unknown parameter q"),
        (" shield=0", " shield", "not key=value"),
        ("LA=LA", "LA=$4", "LA is on no named net"),
        ("LA=LA", "LA=", "LA is on no named net"),
        ("LB=LB", "LB=LA", "two terminals are on one net"),
        ("(205, 205)", "(205 205)", "no centre"),
        ("(205, 205)", "(205, x)", "centre x is not a number"),
    ];
    for (from, to, reason) in refused {
        let line = good.replace(from, to);
        match read(line.clone()) {
            Err(ExtractError::Measurement { reason: found, .. }) => {
                assert!(found.contains(reason), "{line}: {found}")
            }
            other => panic!("{line}: {other:?}"),
        }
    }
}

#[test]
fn measured_spiral_outside_the_model_fails() {
    let text = std::fs::read_to_string(case("rule_match.txt"))
        .unwrap()
        .replace("nr_r=4", "nr_r=9");
    let measured = &measurements(&text).unwrap()[0];
    let message = extract::netlist(CELL, "a test", measured, 200e-15)
        .unwrap_err()
        .to_string();
    assert_names(&message, &["has no model", "turns"]);
}
