use std::path::Path;

use crate::description::{Description, Fixed, Setup};
use crate::error::{Result, SizingError};

/// Largest relative difference between a record's frequency, supply or load and the
/// description's.
pub const AGREEMENT: f64 = 1e-9;

/// Largest relative difference between the filter inductance that a record holds (LSER less
/// the excess, each rounded to ten digits) and the one the description's loaded Q gives.
pub const FILTER_AGREEMENT: f64 = 1e-6;

fn refused(name: &str, reason: impl Into<String>) -> SizingError {
    SizingError::Record {
        name: name.to_string(),
        reason: reason.into(),
    }
}

fn number(table: &toml::Table, path: &[&str], name: &str) -> Result<f64> {
    let mut value = table
        .get(path[0])
        .ok_or_else(|| refused(name, format!("has no {}", path.join("."))))?;
    for part in &path[1..] {
        value = value
            .get(part)
            .ok_or_else(|| refused(name, format!("has no {}", path.join("."))))?;
    }
    let number = value.as_float().ok_or_else(|| {
        refused(
            name,
            format!("gives {} as {value}, not a number", path.join(".")),
        )
    })?;
    if !number.is_finite() {
        return Err(refused(
            name,
            format!("gives {} as {number}, not a finite number", path.join(".")),
        ));
    }
    Ok(number)
}

fn difference(a: f64, b: f64) -> f64 {
    (a - b).abs() / a.abs().max(b.abs())
}

impl Description {
    /// Holds the stage's MIM and excess inductance at the free values of a sized record,
    /// which must be of the same frequency, supply, load and loaded Q.
    pub fn fix_from_record(&mut self, text: &str, name: &str) -> Result<()> {
        let design = self.design;
        let Setup::Stage { stage, fixed, .. } = &mut self.setup else {
            return Err(SizingError::Description(format!(
                "a fixed evaluation needs a network of kind stage, and this one is of kind {}",
                self.kind()
            )));
        };
        if fixed.is_some() {
            return Err(SizingError::Description(format!(
                "[network] gives fixed, while the record {name} is to give the fixed values"
            )));
        }

        let table: toml::Table = toml::from_str(text).map_err(|e| {
            refused(
                name,
                format!("is not TOML ({})", e.message().lines().next().unwrap_or("")),
            )
        })?;
        match table.get("kind").and_then(|kind| kind.as_str()) {
            Some("stage") => {}
            Some(other) => {
                return Err(refused(
                    name,
                    format!("is of kind {other:?}, and a fixed evaluation needs \"stage\""),
                ))
            }
            None => return Err(refused(name, "gives no kind as a string")),
        }
        if table.contains_key("evaluation") {
            return Err(refused(
                name,
                "is itself a fixed evaluation, and only a sized record gives free values",
            ));
        }
        for (key, wanted) in [
            ("frequency_hz", design.frequency),
            ("supply_v", design.supply),
            ("load_ohm", design.load),
        ] {
            let recorded = number(&table, &[key], name)?;
            if difference(recorded, wanted) > AGREEMENT {
                return Err(refused(
                    name,
                    format!("gives {key} = {recorded}, while the description gives {wanted}"),
                ));
            }
        }

        let mim = number(&table, &["free", "mim_f"], name)?;
        let excess = number(&table, &["free", "excess_h"], name)?;
        let series = number(&table, &["elements", "LSER", "henries"], name)?;
        let (filter, _) = stage.filter();
        if difference(series - excess, filter) > FILTER_AGREEMENT {
            return Err(refused(
                name,
                format!(
                    "holds a filter inductance of {:.9e} H (LSER less the excess), while the \
                     description's loaded Q gives {filter:.9e} H",
                    series - excess
                ),
            ));
        }
        stage
            .netlist(mim, excess)
            .map_err(|e| refused(name, format!("gives free values the stage refuses ({e})")))?;
        *fixed = Some(Fixed {
            values: [mim, excess],
            record: Some(name.to_string()),
        });
        Ok(())
    }

    pub fn fix_from_record_file(&mut self, path: &Path) -> Result<()> {
        let name = path.display().to_string();
        let text = std::fs::read_to_string(path)
            .map_err(|e| refused(&name, format!("cannot be read ({e})")))?;
        self.fix_from_record(&text, &name)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const DESCRIPTION: &str = r#"
frequency = 2.4e9
supply = 0.8
load = 50.0
points = 128

[switch]
on_resistance = 6.0
off_resistance = 1e4
duty_deg = 180.0
transition_deg = 20.0

[network]
kind = "stage"
q = 2.0
switch_capacitance = 0.12e-12
gate_drain_capacitance = 0.0
feed = { inductance = 5e-9, resistance = 1.5, substrate_capacitance = 40e-15, substrate_resistance = 300.0 }
series = { resistance = 1.5, substrate_capacitance = 85e-15, substrate_resistance = 300.0 }
supply_inductance = 1e-9
supply_resistance = 0.2
bypass = { direct = 40e-12, damped = 40e-12, damping = 3.0 }
"#;

    fn description(extra: &str) -> Result<Description> {
        Description::parse(&format!("{DESCRIPTION}{extra}\n"))
    }

    fn sized() -> (Description, String) {
        let description = description("initial = { mim = 0.3e-12, excess = 2e-9 }").unwrap();
        let text = description.run().unwrap().toml("sized.toml");
        (description, text)
    }

    /// The filter inductance Q R / w of the description above.
    fn filter() -> f64 {
        2.0 * 50.0 / (2.0 * std::f64::consts::PI * 2.4e9)
    }

    fn record_error(record: &str, part: &str) {
        let mut description = description("").unwrap();
        match description.fix_from_record(record, "record.toml") {
            Ok(()) => panic!("a record was accepted where {part:?} was expected"),
            Err(error) => {
                let message = error.to_string();
                assert!(
                    matches!(error, SizingError::Record { .. }) && message.contains(part),
                    "{message}"
                );
            }
        }
    }

    #[test]
    fn fixed_evaluation_of_a_record_reproduces_its_figures() {
        let (sizing, text) = sized();
        let sized = sizing.run().unwrap();
        let mut fixed = description("").unwrap();
        fixed.fix_from_record(&text, "sized.toml").unwrap();
        let evaluated = fixed.run().unwrap();
        assert_eq!(evaluated.sized.iterations, 0);
        assert!(
            evaluated.sized.residual < 1e-6,
            "{}",
            evaluated.sized.residual
        );
        let pairs = [
            (sized.figures.output_power, evaluated.figures.output_power),
            (
                sized.figures.drain_efficiency,
                evaluated.figures.drain_efficiency,
            ),
            (
                sized.figures.peak_switch_voltage,
                evaluated.figures.peak_switch_voltage,
            ),
            (sized.figures.losses["S1"], evaluated.figures.losses["S1"]),
        ];
        for (a, b) in pairs {
            assert!(difference(a, b) < 1e-6, "{a} against {b}");
        }
    }

    #[test]
    fn fixed_record_names_its_source_and_has_no_free_table() {
        let (_, text) = sized();
        let mut fixed = description("").unwrap();
        fixed.fix_from_record(&text, "sized.toml").unwrap();
        let record = fixed.run().unwrap().toml("corner.toml");
        assert!(
            record.starts_with("# generated by pemrf size --fixed sized.toml from corner.toml\n")
        );
        let table: toml::Table = toml::from_str(&record).unwrap();
        assert_eq!(table["evaluation"].as_str(), Some("fixed"));
        assert!(!table.contains_key("free"));
        assert!(table["fixed"]["mim_f"].as_float().unwrap() > 0.0);
        let ratio = table["figures"]["turn_on_over_peak"].as_float().unwrap();
        assert!(ratio.abs() < 1e-6, "{ratio}");
    }

    #[test]
    fn description_without_initial_or_fixed_cannot_run() {
        let error = description("").unwrap().run().err().unwrap();
        assert!(
            error.to_string().contains("gives neither initial"),
            "{error}"
        );
    }

    #[test]
    fn fixed_key_evaluates_without_sizing() {
        let record = description("fixed = { mim = 0.6e-12, excess = 1e-9 }")
            .unwrap()
            .run()
            .unwrap();
        assert_eq!(record.sized.iterations, 0);
        assert_eq!(record.sized.free, [0.6e-12, 1e-9]);
        let text = record.toml("fault.toml");
        assert!(text.starts_with("# generated by pemrf size from fault.toml, a fixed evaluation\n"));
        assert!(record.sized.residual > 1e-3, "{}", record.sized.residual);
    }

    #[test]
    fn excess_just_past_minus_the_filter_inductance_fails() {
        let below = -filter() * (1.0 + 1e-6);
        let above = -filter() * (1.0 - 1e-3);
        let error = description(&format!("fixed = {{ mim = 0.3e-12, excess = {below:e} }}"))
            .err()
            .unwrap();
        assert!(
            matches!(error, SizingError::OutOfRange { ref name, .. } if name == "excess inductance"),
            "{error}"
        );
        description(&format!("fixed = {{ mim = 0.3e-12, excess = {above:e} }}")).unwrap();
    }

    #[test]
    fn garbled_or_incomplete_fixed_values_fail() {
        for (extra, part) in [
            ("fixed = { mim = 0.3e-12 }", "missing field `excess`"),
            ("fixed = { mim = \"x\", excess = 1e-9 }", "invalid type"),
            (
                "fixed = { mim = 0.3e-12, excess = 1e-9, turns = 3 }",
                "unknown field `turns`",
            ),
            (
                "fixed = { mim = 0.0, excess = 1e-9 }",
                "MIM capacitance = 0",
            ),
            (
                "fixed = { mim = 0.3e-12, excess = nan }",
                "not a finite number",
            ),
            (
                "fixed = { mim = 0.3e-12, excess = inf }",
                "not a finite number",
            ),
        ] {
            let error = description(extra).err().unwrap().to_string();
            assert!(error.contains(part), "{extra}: {error}");
        }
    }

    #[test]
    fn mim_scale_just_past_each_limit_fails() {
        for (scale, passes) in [(0.4999, false), (0.5, true), (1.5, true), (1.5001, false)] {
            let result = description(&format!(
                "mim_scale = {scale}\nfixed = {{ mim = 0.3e-12, excess = 1e-9 }}"
            ));
            assert_eq!(result.is_ok(), passes, "{scale}");
            if !passes {
                assert!(
                    matches!(result.err().unwrap(), SizingError::OutOfRange { ref name, .. } if name == "MIM scale")
                );
            }
        }
    }

    #[test]
    fn mim_scale_applies_to_every_mim() {
        let record = description("mim_scale = 1.1\nfixed = { mim = 0.3e-12, excess = 1e-9 }")
            .unwrap()
            .run()
            .unwrap();
        let netlist = &record.sized.steady.analysis().netlist;
        for (name, drawn) in [
            ("CMIM", 0.3e-12),
            (
                "C0",
                1.0 / (2.0 * std::f64::consts::PI * 2.4e9 * 50.0 * 2.0),
            ),
            ("CBYP", 40e-12),
            ("CBYPD", 40e-12),
        ] {
            let value = netlist.value(name).unwrap();
            assert!(difference(value, 1.1 * drawn) < 1e-12, "{name}: {value}");
        }
        assert_eq!(netlist.value("CSW").unwrap(), 0.12e-12);
        assert_eq!(record.sized.free[0], 0.3e-12);
    }

    #[test]
    fn description_may_not_give_fixed_values_twice() {
        let (_, text) = sized();
        let mut fixed = description("fixed = { mim = 0.3e-12, excess = 1e-9 }").unwrap();
        let error = fixed.fix_from_record(&text, "sized.toml").err().unwrap();
        assert!(
            error.to_string().contains("gives fixed, while the record"),
            "{error}"
        );
    }

    #[test]
    fn record_of_other_values_fails() {
        let (_, text) = sized();
        let cases = [
            (
                "frequency_hz = 2.400000000e9",
                "frequency_hz = 2.400000010e9",
                "gives frequency_hz",
            ),
            (
                "supply_v = 8.000000000e-1",
                "supply_v = 8.000001000e-1",
                "gives supply_v",
            ),
            (
                "load_ohm = 5.000000000e1",
                "load_ohm = 5.000000100e1",
                "gives load_ohm",
            ),
            (
                "kind = \"stage\"",
                "kind = \"netlist\"",
                "is of kind \"netlist\"",
            ),
            ("kind = \"stage\"", "kind = 3", "gives no kind"),
            (
                "kind = \"stage\"",
                "kind = \"stage\"\nevaluation = \"fixed\"",
                "is itself a fixed",
            ),
            ("mim_f = ", "mim_g = ", "has no free.mim_f"),
            (
                "excess_h = ",
                "excess_h = \"x\"\nunused = ",
                "gives free.excess_h as \"x\"",
            ),
            ("[free]", "[freed]", "has no free.mim_f"),
        ];
        for (from, to, part) in cases {
            assert!(text.contains(from), "{from}");
            record_error(&text.replacen(from, to, 1), part);
        }
        record_error("kind = [", "is not TOML");
        record_error("", "gives no kind");
    }

    #[test]
    fn record_of_another_loaded_q_fails() {
        let (_, text) = sized();
        let table: toml::Table = toml::from_str(&text).unwrap();
        let series = table["elements"]["LSER"]["henries"].as_float().unwrap();
        let excess = table["free"]["excess_h"].as_float().unwrap();
        let line = format!("henries = {series:.9e}");
        assert!(text.contains(&line));
        for (offset, passes) in [(1.01e-6, false), (0.99e-6, true), (-1.01e-6, false)] {
            let moved_series = excess + filter() * (1.0 + offset);
            let moved = text.replacen(&line, &format!("henries = {moved_series:.15e}"), 1);
            let mut description = description("").unwrap();
            let result = description.fix_from_record(&moved, "record.toml");
            assert_eq!(result.is_ok(), passes, "{offset}");
        }
        record_error(
            &text.replacen(&line, "henries = nan", 1),
            "not a finite number",
        );
    }

    #[test]
    fn missing_record_file_fails() {
        let mut description = description("").unwrap();
        let error = description
            .fix_from_record_file(Path::new("no_such_record.toml"))
            .err()
            .unwrap();
        assert!(
            matches!(error, SizingError::Record { .. })
                && error.to_string().contains("cannot be read"),
            "{error}"
        );
    }

    #[test]
    fn other_network_kinds_cannot_be_fixed() {
        let mut description = Description::parse(
            "frequency = 2.4e9\nsupply = 0.8\nload = 50.0\n[switch]\non_resistance = 1.0\n\
             off_resistance = 1e4\nduty_deg = 180.0\ntransition_deg = 0.0\n[network]\n\
             kind = \"l_type\"\n",
        )
        .unwrap();
        let (_, text) = sized();
        let error = description
            .fix_from_record(&text, "sized.toml")
            .err()
            .unwrap();
        assert!(error.to_string().contains("of kind l_type"), "{error}");
    }
}
