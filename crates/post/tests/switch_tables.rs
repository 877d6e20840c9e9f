use pemrf_post::switch_tables::{
    averaged_period, charge_equivalent, describe, duty_pct, gate_table, levels, log_value,
    on_conductance, table_at, threshold, Capacitances, Comparison, Tables, Tolerance, GATE_POINTS,
    STEP_LIMIT,
};
use pemrf_post::{PostError, Span, Table};

fn sweep_text(scale: &str, columns: &[&str], rows: &[Vec<f64>]) -> String {
    let mut text = format!(" {scale} {}\n", columns.join(" "));
    for row in rows {
        let fields: Vec<String> = row.iter().map(|v| format!("{v:.8e}")).collect();
        text.push_str(&format!(" {}\n", fields.join(" ")));
    }
    text
}

fn conductance_table(volts: &[f64]) -> Table {
    let rows: Vec<Vec<f64>> = volts
        .iter()
        .map(|&v| vec![v, 1e-11 + 0.1 * (v - 0.7).max(0.0)])
        .collect();
    Table::parse_scaled(&sweep_text("v-sweep", &["conductance"], &rows), "v-sweep").unwrap()
}

fn steps(end: f64, step: f64) -> Vec<f64> {
    let count = (end / step).round() as usize;
    (0..=count).map(|k| end * k as f64 / count as f64).collect()
}

fn undefined(result: pemrf_post::Result<impl std::fmt::Debug>, part: &str) {
    match result {
        Err(PostError::Undefined(message)) => assert!(message.contains(part), "{message}"),
        other => panic!("{part}: {other:?}"),
    }
}

#[test]
fn gate_sweep_steps_up_to_the_limit() {
    let curve = on_conductance(&conductance_table(&steps(3.0, STEP_LIMIT)), 3.0).unwrap();
    assert_eq!(curve.len(), 31);
    assert!((curve[30].1 - (1e-11 + 0.23)).abs() < 1e-9);

    let mut volts = steps(3.0, STEP_LIMIT);
    volts[1] = 0.10001;
    undefined(
        on_conductance(&conductance_table(&volts), 3.0),
        "must rise by at most",
    );
    let coarse = vec![0.0, 0.10001, 0.2];
    undefined(
        on_conductance(&conductance_table(&coarse), 0.2),
        "must rise by at most",
    );
}

#[test]
fn gate_sweep_must_run_from_zero_to_vdrv() {
    let volts = steps(2.85, 0.05);
    on_conductance(&conductance_table(&volts), 2.85).unwrap();
    undefined(
        on_conductance(&conductance_table(&volts), 2.851),
        "not 2.851 V",
    );
    undefined(
        on_conductance(&conductance_table(&volts), 2.849),
        "not 2.849 V",
    );
    let late: Vec<f64> = volts.iter().map(|v| v + 0.001).collect();
    undefined(on_conductance(&conductance_table(&late), 2.851), "not 0");
}

#[test]
fn garbled_or_missing_sweeps_fail() {
    let good = sweep_text(
        "v-sweep",
        &["conductance"],
        &[vec![0.0, 1e-11], vec![0.1, 1e-3]],
    );
    Table::parse_scaled(&good, "v-sweep").unwrap();
    assert!(matches!(
        Table::parse_scaled(&good.replace("1.00000000e-3", "1.0e-3x"), "v-sweep"),
        Err(PostError::Row { .. })
    ));
    assert!(matches!(
        Table::parse_scaled(&good.replace("1.00000000e-3", "nan"), "v-sweep"),
        Err(PostError::Row { .. })
    ));
    assert!(matches!(
        Table::parse_scaled(&good, "drain_v"),
        Err(PostError::NoHeader(_))
    ));
    assert!(matches!(
        Table::parse_scaled("", "v-sweep"),
        Err(PostError::Empty)
    ));
    assert!(matches!(
        Table::read_scaled(
            std::path::Path::new("/nonexistent/on_conductance.txt"),
            "v-sweep"
        ),
        Err(PostError::Read { .. })
    ));
    let renamed = Table::parse_scaled(&good.replace("conductance", "current"), "v-sweep").unwrap();
    assert!(matches!(
        on_conductance(&renamed, 0.1),
        Err(PostError::MissingColumn(name)) if name == "conductance"
    ));
    let negative = sweep_text(
        "v-sweep",
        &["conductance"],
        &[vec![0.0, -1e-12], vec![0.1, 1e-3]],
    );
    undefined(
        on_conductance(&Table::parse_scaled(&negative, "v-sweep").unwrap(), 0.1),
        "below 0",
    );
}

#[test]
fn threshold_takes_the_steepest_interval_in_either_order() {
    let steep_first = [(0.0, 0.0), (1.0, 0.0), (2.0, 1.0), (3.0, 1.5)];
    assert!((threshold(&steep_first).unwrap() - 1.0).abs() < 1e-12);
    let steep_last = [(0.0, 0.0), (1.0, 0.5), (2.0, 0.5), (3.0, 2.5)];
    assert!((threshold(&steep_last).unwrap() - 1.75).abs() < 1e-12);
    undefined(threshold(&[(0.0, 0.2), (1.0, 0.2)]), "never rises");
}

fn capacitance_table(drain: &[f64], output: impl Fn(f64) -> f64) -> Table {
    let rows: Vec<Vec<f64>> = drain
        .iter()
        .map(|&v| vec![v, output(v), 7e-14 - 3e-15 * v])
        .collect();
    Table::parse_scaled(
        &sweep_text("drain_v", &["output_f", "gate_drain_f"], &rows),
        "drain_v",
    )
    .unwrap()
}

#[test]
fn charge_equivalent_is_the_mean_up_to_its_end() {
    let table = capacitance_table(&steps(3.3, 0.1), |v| 6e-14 - 5e-15 * v);
    let capacitances = Capacitances::from_table(&table).unwrap();
    assert!((capacitances.output_equivalent().unwrap() - (6e-14 - 5e-15 * 1.4)).abs() < 1e-22);
    assert!((capacitances.gate_drain_equivalent().unwrap() - (7e-14 - 3e-15 * 1.4)).abs() < 1e-22);
    let volts = [0.0, 1.0, 2.0];
    undefined(
        charge_equivalent(&volts, &[1.0, 1.0, 1.0], 2.8),
        "no point at 2.8",
    );
    let values = [1.0, 3.0];
    assert_eq!(charge_equivalent(&[0.0, 2.8], &values, 2.8).unwrap(), 2.0);
}

#[test]
fn drain_sweep_reaches_its_end_in_steps_up_to_the_limit() {
    Capacitances::from_table(&capacitance_table(&steps(3.3, 0.1), |_| 5e-14)).unwrap();
    let short = steps(3.2, 0.1);
    undefined(
        Capacitances::from_table(&capacitance_table(&short, |_| 5e-14)),
        "not 3.3 V",
    );
    let mut coarse = steps(3.3, 0.1);
    coarse.remove(5);
    undefined(
        Capacitances::from_table(&capacitance_table(&coarse, |_| 5e-14)),
        "must rise by at most",
    );
    undefined(
        Capacitances::from_table(&capacitance_table(&steps(3.3, 0.1), |v| 5e-14 - 2e-14 * v)),
        "not above 0",
    );
}

/// A trapezoid from 0 to 3 V, rising over 100 to 140 degrees and falling over 280 to 320.
fn trapezoid(degrees: f64) -> f64 {
    let angle = degrees.rem_euclid(360.0);
    match angle {
        a if a < 100.0 => 0.0,
        a if a < 140.0 => 3.0 * (a - 100.0) / 40.0,
        a if a < 280.0 => 3.0,
        a if a < 320.0 => 3.0 * (320.0 - a) / 40.0,
        _ => 0.0,
    }
}

fn samples(wave: impl Fn(f64) -> f64, count: usize) -> Vec<f64> {
    (0..count)
        .map(|k| wave(360.0 * k as f64 / count as f64))
        .collect()
}

#[test]
fn gate_table_starts_where_the_gate_rises_through_the_level() {
    let table = gate_table(&samples(trapezoid, 1440), 0.75, GATE_POINTS).unwrap();
    assert_eq!(table[0].0, 0.0);
    assert!((table[0].1 - 0.75).abs() < 1e-9);
    // the corners of the trapezoid, 110 degrees after its 0
    assert!(table.len() <= 6, "{table:?}");
    for (angle, volts) in [
        (30.0, 3.0),
        (170.0, 3.0),
        (210.0, 0.0),
        (350.0, 0.0),
        (5.0, 1.125),
    ] {
        assert!((table_at(&table, angle) - volts).abs() < 1e-9, "{angle}");
    }
    let (low, high) = levels(&table);
    assert_eq!((low, high), (0.0, 3.0));
    // above 1.5 V from 120 to 300 degrees
    assert!((duty_pct(&table, 1.5) - 50.0).abs() < 1e-9);
}

#[test]
fn gate_table_holds_at_most_its_limit_of_points() {
    let wave = |degrees: f64| 1.5 - 1.5 * (degrees.to_radians() + 0.3).cos();
    let table = gate_table(&samples(wave, 1440), 1.5, GATE_POINTS).unwrap();
    assert_eq!(table.len(), GATE_POINTS);
    let fewer = gate_table(&samples(wave, 1440), 1.5, GATE_POINTS - 1).unwrap();
    assert_eq!(fewer.len(), GATE_POINTS - 1);
    // the gate rises through 1.5 V at 90 degrees less 0.3 rad
    let start = 90.0 - 0.3f64.to_degrees();
    let worst = (0..3600)
        .map(|k| {
            let angle = k as f64 / 10.0;
            (table_at(&table, angle) - wave(angle + start)).abs()
        })
        .fold(0.0, f64::max);
    assert!(worst < 2e-3, "{worst}");
}

#[test]
fn gate_table_refuses_a_gate_that_rises_twice_or_never() {
    let twice = |degrees: f64| trapezoid(2.0 * degrees);
    undefined(
        gate_table(&samples(twice, 1440), 0.75, GATE_POINTS),
        "2 times",
    );
    undefined(
        gate_table(&samples(trapezoid, 1440), 3.5, GATE_POINTS),
        "0 times",
    );
    undefined(
        gate_table(&samples(trapezoid, 3), 0.75, GATE_POINTS),
        "too coarse",
    );
}

#[test]
fn duty_and_levels_in_either_order() {
    let high_first = [(0.0, 3.0), (100.0, 3.0), (120.0, 0.5), (340.0, 0.5)];
    let low_first = [(0.0, 0.5), (200.0, 0.5), (220.0, 3.0), (340.0, 3.0)];
    // above 1.75 V for 120 of the high-first table's degrees and 140 of the other's
    assert!((duty_pct(&high_first, 1.75) - 100.0 * 120.0 / 360.0).abs() < 1e-9);
    assert!((duty_pct(&low_first, 1.75) - 100.0 * 140.0 / 360.0).abs() < 1e-9);
    assert_eq!(levels(&high_first), (0.5, 3.0));
    assert_eq!(levels(&low_first), (0.5, 3.0));
}

#[test]
fn averaged_period_takes_the_mean_of_the_window() {
    let period = 1.0 / 2.4e9;
    let time: Vec<f64> = (0..=40 * 400).map(|k| k as f64 * period / 400.0).collect();
    // a sine with a part of twice the period, which ten periods cancel
    let values: Vec<f64> = time
        .iter()
        .map(|t| {
            let turns = t / period;
            (std::f64::consts::TAU * turns).sin() + 0.1 * (std::f64::consts::PI * turns).sin()
        })
        .collect();
    let signal = pemrf_post::Signal {
        name: "gate",
        time: &time,
        values: &values,
    };
    let averaged = averaged_period(&signal, &Span::periods(21, 30, period), 8);
    for (k, value) in averaged.iter().enumerate() {
        let expected = (std::f64::consts::TAU * k as f64 / 8.0).sin();
        assert!((value - expected).abs() < 1e-4, "{k}: {value}");
    }
}

#[test]
fn log_values_must_be_there_once_and_finite() {
    let log = "Note: x\noutput_ramp_f = 4.695866e-14\ngate_drain_ramp_f = 7.312380e-14\n";
    assert_eq!(log_value(log, "output_ramp_f").unwrap(), 4.695866e-14);
    undefined(log_value(log, "ron_ohm"), "0 lines of ron_ohm");
    let twice = format!("{log}output_ramp_f = 4.7e-14\n");
    undefined(log_value(&twice, "output_ramp_f"), "2 lines");
    undefined(
        log_value("ron_ohm = nan\n", "ron_ohm"),
        "not a finite number",
    );
    undefined(
        log_value("ron_ohm = six\n", "ron_ohm"),
        "not a finite number",
    );
}

fn comparison(value: f64, second: f64, tolerance: Tolerance) -> Comparison {
    Comparison {
        name: "figure".into(),
        value,
        reference: "second".into(),
        second,
        tolerance,
    }
}

#[test]
fn comparisons_hold_just_inside_and_fail_just_past_on_both_sides() {
    for (value, within) in [
        (101.99, true),
        (102.01, false),
        (98.01, true),
        (97.99, false),
    ] {
        let found = comparison(value, 100.0, Tolerance::Percent(2.0));
        assert_eq!(found.within(), within, "{value}");
        assert!(found
            .line()
            .contains(if within { "within" } else { "BEYOND" }));
    }
    for (value, within) in [(51.49, true), (51.51, false), (50.51, true), (50.49, false)] {
        assert_eq!(
            comparison(value, 51.0, Tolerance::Absolute(0.5)).within(),
            within,
            "{value}"
        );
    }
    // a factor of 2 and a duty of the swapped edge
    assert!(!comparison(0.5 * 47e-15, 47e-15, Tolerance::Percent(2.0)).within());
    assert!(!comparison(100.0 - 51.1, 51.1, Tolerance::Absolute(0.5)).within());
    assert!(!comparison(1.0, f64::NAN, Tolerance::Absolute(0.5)).within());
}

fn tran_text(periods: usize, steps: usize) -> String {
    let period = 1.0 / 2.4e9;
    let mut text = String::from("time gate\n");
    for k in 0..=periods * steps {
        let t = k as f64 * period / steps as f64;
        text.push_str(&format!(
            "{t:.9e} {:.6e}\n",
            trapezoid(360.0 * k as f64 / steps as f64)
        ));
    }
    text
}

fn corner_tables(tran: &str) -> pemrf_post::Result<Tables> {
    let capacitance = capacitance_table(&steps(3.3, 0.1), |v| 6e-14 - 5e-15 * v);
    let tran = Table::parse(tran)?;
    Tables::new(
        "typ",
        3.0,
        &conductance_table(&steps(3.0, 0.05)),
        &capacitance,
        &tran,
        2.4e9,
    )
}

#[test]
fn tables_of_a_corner() {
    let tables = corner_tables(&tran_text(30, 400)).unwrap();
    // 0.1 S/V above 0.7 V, so the rising gate passes 0.7 V 9.33 degrees after 100
    assert!((tables.threshold - 0.7).abs() < 1e-6);
    assert!((table_at(&tables.gate, 40.0 - 9.33) - 3.0).abs() < 0.02);
    assert!((table_at(&tables.gate, 100.0) - 3.0).abs() < 1e-3);
    assert!((tables.duty_pct() - 50.0).abs() < 0.01);
    assert!((tables.on_resistance() - 1.0 / (1e-11 + 0.23)).abs() < 1e-6);
    let text = tables.toml("`make sizing-tables`");
    assert!(text.starts_with("# generated by `make sizing-tables`\n"));
    assert!(text.contains("\n[switch]\ngate = [\n    [0.00, 0.7000],\n"));
    assert!(text.contains("switch_capacitance = 5.300000e-14\n"));
}

#[test]
fn tables_need_the_whole_window_at_its_step() {
    assert!(matches!(
        corner_tables(&tran_text(29, 400)),
        Err(PostError::Short { .. })
    ));
    assert!(matches!(
        corner_tables(&tran_text(30, 99)),
        Err(PostError::Coarse { .. })
    ));
    corner_tables(&tran_text(30, 100)).unwrap();
    assert!(matches!(
        corner_tables(&tran_text(30, 400).replace("gate", "drain")),
        Err(PostError::MissingColumn(name)) if name == "gate"
    ));
}

const DESCRIPTION: &str = "frequency = 2.4e9\n\n[switch]\non_resistance = 6.0\n\
    duty_deg = 180.0\n\n[network]\nkind = \"stage\"\nswitch_capacitance = 47e-15\n\
    gate_drain_capacitance = 73e-15\ngate = [[0.0, 1.5], [44.0, 3.0],\n    [140.0, 3.0]]\n\
    feed = { inductance = 4e-9 }\n\n[block]\nswitch = { fingers = 32 }\n";

const TABLES: &str = "# generated\n\n[switch]\ngate = [\n    [0.00, 0.7000],\n    \
    [90.00, 3.0000],\n]\non_conductance = [\n    [0.00, 1.0e-11],\n]\n\n[network]\n\
    switch_capacitance = 5.0e-14\ngate_drain_capacitance = 7.0e-14\n\n[figures]\nduty_pct = 50.0\n";

#[test]
fn described_copy_takes_the_tables_switch() {
    let copy = describe(DESCRIPTION, TABLES).unwrap();
    assert_eq!(
        copy,
        "frequency = 2.4e9\n\n[switch]\ngate = [\n    [0.00, 0.7000],\n    [90.00, 3.0000],\n]\n\
         on_conductance = [\n    [0.00, 1.0e-11],\n]\n\n[network]\nkind = \"stage\"\n\
         switch_capacitance = 5.0e-14\ngate_drain_capacitance = 7.0e-14\n\
         feed = { inductance = 4e-9 }\n\n[block]\nswitch = { fingers = 32 }\n"
    );
}

#[test]
fn described_copy_needs_every_part() {
    undefined(
        describe(DESCRIPTION, &TABLES.replace("[switch]", "[gate]")),
        "0 [switch] headers",
    );
    undefined(
        describe(&DESCRIPTION.replace("[network]", "[stage]"), TABLES),
        "0 [network] headers",
    );
    undefined(
        describe(
            DESCRIPTION,
            &TABLES.replace("gate_drain_capacitance = 7.0e-14\n", ""),
        ),
        "has no gate_drain_capacitance",
    );
    undefined(
        describe(
            &DESCRIPTION.replace("switch_capacitance = 47e-15\n", ""),
            TABLES,
        ),
        "[network] has no switch_capacitance",
    );
    undefined(
        describe(
            &DESCRIPTION.replace("    [140.0, 3.0]]", "    [140.0, 3.0]"),
            TABLES,
        ),
        "never closes",
    );
    let without_gate =
        DESCRIPTION.replace("gate = [[0.0, 1.5], [44.0, 3.0],\n    [140.0, 3.0]]\n", "");
    assert_eq!(
        describe(&without_gate, TABLES).unwrap(),
        describe(DESCRIPTION, TABLES).unwrap()
    );
}
