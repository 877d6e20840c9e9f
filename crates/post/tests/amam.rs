use std::rc::Rc;

mod common;
use common::*;

use pemrf_post::amam::{self, deviation, unwrapped_span};
use pemrf_post::{Figure, PostError, Table};

fn figures(case: &Case) -> Vec<Figure> {
    let folder = tempfile::tempdir().unwrap();
    let path = case.write(folder.path(), "amam.txt");
    let table = Table::read(&path).unwrap();
    amam::figures(&table, FREQUENCY).unwrap()
}

fn with_gain(gain: impl Fn(usize) -> f64 + 'static) -> Amam {
    Amam {
        gain: Rc::new(gain),
        ..Amam::new()
    }
}

#[test]
fn deviation_of_a_four_point_table_by_hand() {
    // gains 2.5, 2.75, 2.5, 2.75, so (max - min) / 2 = 10 log10(2.75 / 2.5) = 10 log10(1.1)
    let table = [(0.2, 0.5), (0.4, 1.1), (0.6, 1.5), (0.8, 2.2)];
    assert_close("deviation", deviation(&table).unwrap(), 0.413927, 1e-6);
}

#[test]
fn deviation_needs_a_gain_at_every_point() {
    for table in [vec![], vec![(0.2, 0.5), (0.4, 0.0)], vec![(0.0, 0.5)]] {
        assert!(matches!(deviation(&table), Err(PostError::Undefined(_))));
    }
}

#[test]
fn flat_gain_gives_no_deviation() {
    let figures = figures(&Amam::new().case());
    let names: Vec<&str> = figures.iter().map(|f| f.name).collect();
    assert_eq!(names, amam::NAMES);
    assert_close("dev_db", value(&figures, "dev_db"), 0.0, 1e-4);
    assert_close("dev_low_db", value(&figures, "dev_low_db"), 0.0, 1e-4);
    assert_close(
        "ampm_span_deg",
        value(&figures, "ampm_span_deg"),
        24.0,
        1e-3,
    );
    assert_close("vds_peak_v", value(&figures, "vds_peak_v"), 3.2, 1e-6);
}

#[test]
fn deviation_of_stated_gains_in_both_orders() {
    let rising: fn(usize) -> f64 = |k| 1.5 + 0.05 * k as f64;
    let falling: fn(usize) -> f64 = |k| 1.5 + 0.05 * (14 - k) as f64;
    for gain in [rising, falling] {
        let figures = figures(&with_gain(gain).case());
        assert_close(
            "dev_db",
            value(&figures, "dev_db"),
            expected_deviation(&gain, 2..15),
            1e-4,
        );
        assert_close(
            "dev_low_db",
            value(&figures, "dev_low_db"),
            expected_deviation(&gain, 0..15),
            1e-4,
        );
    }
}

#[test]
fn binding_range_starts_at_the_third_level() {
    // a low gain at 0.15 V counts only in dev_low_db, the same at 0.20 V in both
    for (level, binding) in [(1, false), (2, true)] {
        let gain = move |k: usize| if k == level { 1.6 } else { 2.0 };
        let figures = figures(&with_gain(gain).case());
        let step = 10.0 * (2.0f64 / 1.6).log10();
        let expected = if binding { step } else { 0.0 };
        assert_close("dev_db", value(&figures, "dev_db"), expected, 1e-4);
        assert_close("dev_low_db", value(&figures, "dev_low_db"), step, 1e-4);
    }
}

#[test]
fn window_is_the_last_five_periods() {
    // the settling swell of the odd levels ends with their seventh period, outside the window
    let mut outside = Amam::new();
    outside.settle = 7.0;
    assert_close(
        "dev_db",
        value(&figures(&outside.case()), "dev_db"),
        0.0,
        1e-4,
    );

    let mut inside = Amam::new();
    inside.settle = 8.0;
    let deviation = value(&figures(&inside.case()), "dev_db");
    assert!(
        deviation > 0.01,
        "a swell into the window gave {deviation} dB"
    );
}

#[test]
fn phase_span_unwraps_across_half_a_turn_in_both_orders() {
    // 150 to 210 degrees in steps of 5, which wraps from 180 to -175
    let rising: fn(usize) -> f64 = |k| 150.0 + 5.0 * (k as f64 - 2.0);
    let falling: fn(usize) -> f64 = |k| 210.0 - 5.0 * (k as f64 - 2.0);
    for phase in [rising, falling] {
        let case = Amam {
            phase: Rc::new(phase),
            ..Amam::new()
        }
        .case();
        assert_close(
            "ampm_span_deg",
            value(&figures(&case), "ampm_span_deg"),
            60.0,
            1e-3,
        );
    }
}

#[test]
fn phase_span_counts_only_the_binding_levels() {
    let phase = |k: usize| if k < 2 { 90.0 } else { -10.0 + k as f64 };
    let case = Amam {
        phase: Rc::new(phase),
        ..Amam::new()
    }
    .case();
    assert_close(
        "ampm_span_deg",
        value(&figures(&case), "ampm_span_deg"),
        12.0,
        1e-3,
    );
}

#[test]
fn unwrapping_keeps_each_step_within_half_a_turn() {
    assert_close(
        "span",
        unwrapped_span(&[170.0, -170.0, -150.0]).unwrap(),
        40.0,
        1e-9,
    );
    assert_close(
        "span",
        unwrapped_span(&[-170.0, 170.0, 150.0]).unwrap(),
        40.0,
        1e-9,
    );
    assert_close(
        "span",
        unwrapped_span(&[0.0, 179.0, 358.0]).unwrap(),
        358.0,
        1e-9,
    );
    assert_close("span", unwrapped_span(&[0.0, 181.0]).unwrap(), 179.0, 1e-9);
    assert!(unwrapped_span(&[]).is_err());
}

#[test]
fn drain_peak_early_and_late() {
    for (early, late) in [(3.3, 3.25), (3.25, 3.3)] {
        let mut case = Amam::new().case();
        case.spike("drain", 2.4 * PERIOD, early);
        case.spike("drain", 178.7 * PERIOD, late);
        assert_close(
            "vds_peak_v",
            value(&figures(&case), "vds_peak_v"),
            3.3,
            1e-9,
        );
    }
}

#[test]
fn missing_rfin_fails_only_the_phase() {
    let mut case = Amam::new().case();
    case.remove("rfin");
    let figures = figures(&case);
    assert_eq!(
        error(&figures, "ampm_span_deg"),
        PostError::MissingColumn("rfin".into())
    );
    value(&figures, "dev_db");
    value(&figures, "dev_low_db");
    value(&figures, "vds_peak_v");
}

#[test]
fn rfin_without_a_fundamental_fails_the_phase() {
    let mut case = Amam::new().case();
    case.set("rfin", constant(1.5));
    let figures = figures(&case);
    assert!(error(&figures, "ampm_span_deg")
        .to_string()
        .contains("rfin has no fundamental"));
    value(&figures, "dev_db");
}

#[test]
fn missing_output_fails_every_level_figure() {
    let mut case = Amam::new().case();
    case.remove("rfout");
    let figures = figures(&case);
    for name in ["dev_db", "dev_low_db", "ampm_span_deg"] {
        assert_eq!(
            error(&figures, name),
            PostError::MissingColumn("rfout".into())
        );
    }
    value(&figures, "vds_peak_v");
}

#[test]
fn run_ending_before_the_last_level_fails() {
    let mut case = Amam::new().case();
    case.end = 179.5 * PERIOD;
    let figures = figures(&case);
    for name in amam::NAMES {
        assert!(matches!(error(&figures, name), PostError::Short { .. }));
    }
}

#[test]
fn coarse_steps_at_0_15_v_fail_only_dev_low() {
    // steps of T/99 through the second level (t from 12 T to 24 T)
    let mut case = Amam::new().case();
    let mut times: Vec<f64> = (0..=12 * 99)
        .map(|j| 12.0 * PERIOD + j as f64 * PERIOD / 99.0)
        .collect();
    case.steps = vec![1.0 / 400.0];
    case.corners.clear();
    let dense = case.grid();
    times.extend(
        dense
            .iter()
            .filter(|&&t| !(12.0 * PERIOD..=24.0 * PERIOD).contains(&t)),
    );
    case.steps = vec![1.0];
    case.times = times;
    let figures = figures(&case);
    assert!(matches!(
        error(&figures, "dev_low_db"),
        PostError::Coarse { .. }
    ));
    value(&figures, "dev_db");
    value(&figures, "ampm_span_deg");
}

#[test]
fn garbled_row_fails() {
    let text = Amam::new().case().text().replacen("e-10", "e-1O", 1);
    assert!(matches!(Table::parse(&text), Err(PostError::Row { .. })));
}
