use std::rc::Rc;

mod common;
use common::*;

use pemrf_post::table::TIME_SLACK;
use pemrf_post::{tran, Figure, PostError, Table};

fn figures(case: &Case) -> Vec<Figure> {
    let folder = tempfile::tempdir().unwrap();
    let path = case.write(folder.path(), "tran.txt");
    let table = Table::read(&path).unwrap();
    tran::figures(&table, FREQUENCY).unwrap()
}

fn only_failures(figures: &[Figure], names: &[&str]) {
    for figure in figures {
        assert_eq!(
            figure.value.is_err(),
            names.contains(&figure.name),
            "{}: {:?}",
            figure.name,
            figure.value
        );
    }
}

#[test]
fn nominal_run_gives_every_figure_once() {
    let figures = figures(&tran());
    let names: Vec<&str> = figures.iter().map(|f| f.name).collect();
    assert_eq!(names, tran::NAMES);
    let expected = [
        ("pout_dbm", 10.0),
        ("drain_eff_pct", 62.5),
        ("h2_dbc", 20.0 * (SECOND / AMPLITUDE).log10()),
        ("total_eff_pct", 100.0 * 10.0 / (16.0 + 15.0 + 1.44)),
        ("duty_pct", 50.0),
        ("von_pct", 100.0 * VON / PEAK),
        ("edge_deg", 30.0),
        ("vds_peak_v", PEAK),
        ("vgs_peak_v", GATE_HIGH),
        ("vdrv_peak_v", 3.0),
        ("vgs_driver_peak_v", 3.0),
    ];
    // linear interpolation between rows T/400 apart loses about 2e-5 of a sine's amplitude
    for (name, expected) in expected {
        assert_close(name, value(&figures, name), expected, 1e-4 * expected.abs());
    }
}

#[test]
fn output_power_and_harmonic_of_a_stated_sine() {
    for (first, second) in [(0.8, 0.025), (0.5, 0.25)] {
        let mut case = tran();
        case.set(
            "rfout",
            Rc::new(move |t| {
                first * (OMEGA * t - 1.0).cos() + second * (2.0 * OMEGA * t + 2.0).sin()
            }),
        );
        let figures = figures(&case);
        let pout = first * first / 100.0;
        assert_close(
            "pout_dbm",
            value(&figures, "pout_dbm"),
            10.0 * (pout / 1e-3).log10(),
            1e-3,
        );
        assert_close(
            "drain_eff_pct",
            value(&figures, "drain_eff_pct"),
            100.0 * pout / 0.016,
            0.01,
        );
        let ratio = 20.0 * (second / first).log10();
        assert_close("h2_dbc", value(&figures, "h2_dbc"), ratio, 1e-3);
    }
}

#[test]
fn total_efficiency_counts_each_supply() {
    let mut case = tran();
    case.set("idrv", constant(0.01));
    case.set("irfin", constant(0.002));
    let figures = figures(&case);
    let drawn = 16.0 + 30.0 + 2.0 * 1.44;
    assert_close(
        "total_eff_pct",
        value(&figures, "total_eff_pct"),
        1000.0 / drawn,
        0.01,
    );
    assert_close(
        "drain_eff_pct",
        value(&figures, "drain_eff_pct"),
        62.5,
        0.01,
    );
}

#[test]
fn duty_of_a_rectangular_gate() {
    for duty in [0.47, 0.53] {
        let mut case = tran();
        case.set("gate", gate(duty, GATE_HIGH));
        case.corners.extend([duty, duty + 0.05]);
        assert_close(
            "duty_pct",
            value(&figures(&case), "duty_pct"),
            100.0 * duty,
            1e-4,
        );
    }
}

#[test]
fn duty_of_a_cosine_gate_read_back_through_the_file() {
    // above half of 3 V while cos(wt) > -0.05, so for acos(-0.05) / pi of each period
    let mut case = tran();
    case.set("gate", Rc::new(|t| 1.6 + 2.0 * (OMEGA * t).cos()));
    let expected = 100.0 * (-0.05f64).acos() / std::f64::consts::PI;
    assert_close(
        "duty_pct",
        value(&figures(&case), "duty_pct"),
        expected,
        1e-3,
    );
}

#[test]
fn turn_on_voltage_of_a_stated_drain() {
    for (von, peak) in [(0.3, 2.0), (-0.05, 2.9)] {
        let mut case = tran();
        case.set("drain", drain(move |_| von, move |_| peak));
        let figures = figures(&case);
        assert_close(
            "von_pct",
            value(&figures, "von_pct"),
            100.0 * von / peak,
            1e-4,
        );
    }
}

#[test]
fn largest_turn_on_ratio_in_both_orders() {
    // period 23 has 0.4 V against 3 V, period 27 0.3 V against 1.5 V: the ratio decides, not
    // the voltage
    for (early, late) in [((0.4, 3.0), (0.3, 1.5)), ((0.3, 1.5), (0.4, 3.0))] {
        let pick = move |n: i64| match n {
            22 => early,
            26 => late,
            _ => (VON, PEAK),
        };
        let mut case = tran();
        case.set("drain", drain(move |n| pick(n).0, move |n| pick(n).1));
        assert_close("von_pct", value(&figures(&case), "von_pct"), 20.0, 1e-4);
    }
}

#[test]
fn transition_of_a_stated_current_ramp() {
    for degrees in [20.0, 45.0] {
        let mut case = tran();
        case.set("isw", switch_current(ramp(degrees), 0.0));
        case.corners.push(0.51 + ramp(degrees));
        assert_close(
            "edge_deg",
            value(&figures(&case), "edge_deg"),
            degrees,
            1e-3,
        );
    }
}

#[test]
fn transition_is_the_mean_over_the_window() {
    // 20 degrees in the first half of the window and 40 in the second
    let mut case = tran();
    let (short, long) = (ramp(20.0), ramp(40.0));
    case.set(
        "isw",
        by_period(move |n| {
            let ramp = if n < 25 { short } else { long };
            vec![
                (0.05, 0.0),
                (0.505, CURRENT),
                (0.51, CURRENT),
                (0.51 + ramp, 0.0),
            ]
        }),
    );
    case.corners.extend([0.51 + short, 0.51 + long]);
    assert_close("edge_deg", value(&figures(&case), "edge_deg"), 30.0, 1e-3);
}

#[test]
fn current_that_stops_short_of_ten_percent_fails() {
    let mut case = tran();
    case.set("isw", switch_current(ramp(30.0), 0.11));
    let error = error(&figures(&case), "edge_deg");
    assert!(
        error.to_string().contains("does not fall to 10 %"),
        "{error}"
    );

    // at 9 % the 10 % point comes at 0.8 / 0.91 of the ramp
    let mut case = tran();
    case.set("isw", switch_current(ramp(30.0), 0.09));
    assert_close(
        "edge_deg",
        value(&figures(&case), "edge_deg"),
        30.0 / 0.91,
        1e-3,
    );
}

#[test]
fn gate_just_above_half_vdrv_switches_and_just_below_does_not() {
    let mut case = tran();
    case.set("gate", gate(0.5, 1.51));
    let figures_above = figures(&case);

    // the gate passes 1.5 V late in its 0.05 T rise, on the drain's fall from VON to 0
    let on = 0.05 * 1.5 / 1.51;
    let von = VON * (1.0 - (on - 0.025) / 0.05);
    assert_close(
        "von_pct",
        value(&figures_above, "von_pct"),
        100.0 * von / PEAK,
        1e-4,
    );
    assert_close("edge_deg", value(&figures_above, "edge_deg"), 30.0, 1e-3);

    case.set("gate", gate(0.5, 1.49));
    let figures_below = figures(&case);
    for (name, edge) in [("von_pct", "turn-on"), ("edge_deg", "turn-off")] {
        match error(&figures_below, name) {
            PostError::NoSwitching { edge: found, .. } => assert_eq!(found, edge),
            other => panic!("{name}: {other}"),
        }
    }
    assert_close("duty_pct", value(&figures_below, "duty_pct"), 0.0, 1e-12);
}

fn peak_in_both_orders(column: &str, figure: &str, low: f64, high: f64) {
    for (early, late) in [(high, low), (low, high)] {
        let mut case = tran();
        case.spike(column, 3.3 * PERIOD, early);
        case.spike(column, 47.6 * PERIOD, late);
        assert_close(figure, value(&figures(&case), figure), high, 1e-9);
    }
}

#[test]
fn drain_peak_early_and_late() {
    peak_in_both_orders("drain", "vds_peak_v", 3.05, 3.15);
}

#[test]
fn gate_peak_early_and_late() {
    peak_in_both_orders("gate", "vgs_peak_v", 3.2, 3.25);
}

#[test]
fn vdrv_peak_early_and_late() {
    peak_in_both_orders("vdrv", "vdrv_peak_v", 3.22, 3.28);
}

#[test]
fn driver_peak_takes_every_device_in_both_orders() {
    // drv_in_1 rises to the NMOS figure, drv_in_2 dips below 0 V by the PMOS figure less 3 V
    let pmos = |case: &mut Case, at: f64, depth: f64| {
        let base = case.get("drv_in_2");
        let dip = spike(Rc::new(move |t| -base(t)), at, depth);
        case.set("drv_in_2", Rc::new(move |t| -dip(t)));
        case.times.push(at);
    };
    for (nmos_peak, pmos_peak) in [(3.2, 3.25), (3.25, 3.2)] {
        for (nmos_at, pmos_at) in [(3.3, 47.6), (47.6, 3.3)] {
            let mut case = tran();
            case.spike("drv_in_1", nmos_at * PERIOD, nmos_peak);
            pmos(&mut case, pmos_at * PERIOD, pmos_peak - 3.0);
            assert_close(
                "vgs_driver_peak_v",
                value(&figures(&case), "vgs_driver_peak_v"),
                3.25,
                1e-9,
            );
        }
    }
}

#[test]
fn driver_peak_of_a_single_inverter() {
    let mut case = tran();
    case.remove("drv_in_2");
    case.spike("drv_in_1", 40.2 * PERIOD, 3.18);
    assert_close(
        "vgs_driver_peak_v",
        value(&figures(&case), "vgs_driver_peak_v"),
        3.18,
        1e-9,
    );
}

#[test]
fn missing_file_fails() {
    let folder = tempfile::tempdir().unwrap();
    match Table::read(&folder.path().join("tran.txt")) {
        Err(PostError::Read { path, .. }) => assert!(path.ends_with("tran.txt")),
        other => panic!("{other:?}"),
    }
}

#[test]
fn missing_switch_current_fails_only_its_figure() {
    let mut case = tran();
    case.remove("isw");
    let figures = figures(&case);
    assert_eq!(
        error(&figures, "edge_deg"),
        PostError::MissingColumn("isw".into())
    );
    only_failures(&figures, &["edge_deg"]);
}

#[test]
fn missing_output_fails_its_figures() {
    let mut case = tran();
    case.remove("rfout");
    let figures = figures(&case);
    only_failures(
        &figures,
        &["pout_dbm", "drain_eff_pct", "h2_dbc", "total_eff_pct"],
    );
    assert_eq!(
        error(&figures, "h2_dbc"),
        PostError::MissingColumn("rfout".into())
    );
}

#[test]
fn missing_vdrv_fails_its_figures() {
    let mut case = tran();
    case.remove("vdrv");
    let figures = figures(&case);
    only_failures(
        &figures,
        &[
            "total_eff_pct",
            "duty_pct",
            "von_pct",
            "edge_deg",
            "vdrv_peak_v",
            "vgs_driver_peak_v",
        ],
    );
}

#[test]
fn driver_inputs_must_run_from_one() {
    for (remove, rename) in [(Some("drv_in_1"), None), (None, Some("drv_in_3"))] {
        let mut case = tran();
        if let Some(name) = remove {
            case.remove(name);
        }
        if let Some(name) = rename {
            let wave = case.get("drv_in_2");
            case.remove("drv_in_2");
            case.columns.push((name.into(), wave));
        }
        let figures = figures(&case);
        assert!(matches!(
            error(&figures, "vgs_driver_peak_v"),
            PostError::DriverColumns(_)
        ));
        only_failures(&figures, &["vgs_driver_peak_v"]);
    }
    let mut case = tran();
    case.remove("drv_in_1");
    case.remove("drv_in_2");
    let figures = figures(&case);
    assert_eq!(
        error(&figures, "vgs_driver_peak_v"),
        PostError::DriverColumns("none".into())
    );
}

#[test]
fn output_without_a_fundamental_fails() {
    let mut case = tran();
    case.set("rfout", constant(0.3));
    let figures = figures(&case);
    only_failures(
        &figures,
        &["pout_dbm", "drain_eff_pct", "h2_dbc", "total_eff_pct"],
    );
}

#[test]
fn supply_that_delivers_no_power_fails_its_efficiency() {
    let mut case = tran();
    case.set("idrain", constant(0.0));
    let figures = figures(&case);
    only_failures(&figures, &["drain_eff_pct"]);
    let total = 100.0 * 10.0 / (15.0 + 1.44);
    assert_close(
        "total_eff_pct",
        value(&figures, "total_eff_pct"),
        total,
        0.01,
    );
}

#[test]
fn vdrv_at_zero_leaves_the_gate_without_a_level() {
    let mut case = tran();
    case.set("vdrv", constant(0.0));
    let figures = figures(&case);
    only_failures(&figures, &["duty_pct", "von_pct", "edge_deg"]);
}

#[test]
fn drain_without_a_peak_fails_the_turn_on_ratio() {
    let mut case = tran();
    case.set("drain", constant(0.0));
    let figures = figures(&case);
    only_failures(&figures, &["von_pct"]);
}

#[test]
fn switch_current_without_a_fall_fails_the_transition() {
    let mut case = tran();
    case.set("isw", constant(-1e-3));
    let figures = figures(&case);
    only_failures(&figures, &["edge_deg"]);
    assert!(error(&figures, "edge_deg")
        .to_string()
        .contains("no fall to time"));
}

fn parse_fails(text: &str, expected: &str) {
    match Table::parse(text) {
        Ok(_) => panic!("'{text}' was read"),
        Err(e) => assert!(e.to_string().contains(expected), "{e}"),
    }
}

fn replace_field(row: usize, column: usize, field: &str) -> String {
    let text = tran().text();
    let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
    let mut fields: Vec<String> = lines[row].split_whitespace().map(str::to_string).collect();
    fields[column] = field.to_string();
    lines[row] = fields.join("  ");
    lines.join("\n")
}

#[test]
fn garbled_number_fails() {
    parse_fails(
        &replace_field(4000, 3, "1.2.3e-01"),
        "line 4001: '1.2.3e-01' in column drain is not a number",
    );
}

#[test]
fn non_finite_number_fails() {
    for field in ["nan", "inf", "-inf"] {
        parse_fails(&replace_field(12000, 1, field), "is not a finite number");
    }
}

#[test]
fn short_row_fails() {
    let text = tran().text();
    let mut lines: Vec<&str> = text.lines().collect();
    let cut = lines[500].rsplit_once("  ").unwrap().0;
    lines[500] = cut;
    parse_fails(
        &lines.join("\n"),
        "line 501: 12 fields where the header names 13 columns",
    );
}

#[test]
fn time_going_back_fails() {
    parse_fails(&replace_field(900, 0, "1.0e-12"), "time goes back");
}

#[test]
fn file_without_header_or_rows_fails() {
    let text = tran().text();
    let rows: Vec<&str> = text.lines().skip(1).collect();
    parse_fails(&rows.join("\n"), "not a header of vector names");
    parse_fails("", "empty");
    parse_fails(" time rfout\n 0.0 1.0\n", "1 rows of data");
    parse_fails(
        " time rfout rfout\n 0 1 1\n 1 1 1\n",
        "rfout appears more than once",
    );
}

#[test]
fn run_ending_one_step_short_fails_the_peaks() {
    let mut case = tran();
    case.end = (50.0 - 1.0 / 400.0) * PERIOD;
    let short = figures(&case);
    only_failures(
        &short,
        &[
            "vds_peak_v",
            "vgs_peak_v",
            "vdrv_peak_v",
            "vgs_driver_peak_v",
        ],
    );
    assert!(matches!(
        error(&short, "vds_peak_v"),
        PostError::Short { .. }
    ));

    // within the slack on the stop time, the run is whole
    case.end = (50.0 - 0.5 * TIME_SLACK) * PERIOD;
    only_failures(&figures(&case), &[]);
}

#[test]
fn run_ending_inside_the_window_fails_every_figure() {
    let mut case = tran();
    case.end = 29.9 * PERIOD;
    let figures = figures(&case);
    only_failures(&figures, &tran::NAMES);
}

#[test]
fn run_starting_late_fails_the_peaks() {
    let mut case = tran();
    case.start = 0.01 * PERIOD;
    let figures = figures(&case);
    only_failures(
        &figures,
        &[
            "vds_peak_v",
            "vgs_peak_v",
            "vdrv_peak_v",
            "vgs_driver_peak_v",
        ],
    );
}

#[test]
fn window_steps_of_t_over_100_pass_and_t_over_99_fail() {
    for (points, passes) in [(100.0, true), (99.0, false)] {
        let mut case = tran();
        case.steps = vec![1.0 / points];
        case.corners.clear();
        let figures = figures(&case);
        if passes {
            only_failures(&figures, &[]);
        } else {
            let error = error(&figures, "pout_dbm");
            assert!(matches!(error, PostError::Coarse { .. }), "{error}");
            only_failures(
                &figures,
                &[
                    "pout_dbm",
                    "drain_eff_pct",
                    "h2_dbc",
                    "total_eff_pct",
                    "duty_pct",
                    "von_pct",
                    "edge_deg",
                ],
            );
        }
    }
}

#[test]
fn frequency_must_be_positive() {
    let folder = tempfile::tempdir().unwrap();
    let table = Table::read(&tran().write(folder.path(), "tran.txt")).unwrap();
    for frequency in [0.0, -2.4e9, f64::NAN] {
        assert!(matches!(
            tran::figures(&table, frequency),
            Err(PostError::Frequency(_))
        ));
    }
}
