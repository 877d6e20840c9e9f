use pemrf_cells::spiral::model::{self, Lumped, CORNERS, FREQUENCY};
use pemrf_cells::spiral::{fitted_inner_diameters, Spiral};
use pemrf_cells::{CmimArray, Connection, RppdArray};
use pemrf_layout::Nm;
use pemrf_sg13g2::rules;

use crate::error::BlockError;
use crate::record::{ArrayShape, SpiralChoice};

/// cap_cmim at cap_typ: cap_carea of cornerCAP.lib per um2 and CJSW of cmim_core per um of
/// perimeter, F.
pub const CMIM_AREA: f64 = 1.5e-15;
pub const CMIM_PERIMETER: f64 = 40e-18;

/// rppd at res_typ: rsh_rppd of cornerRES.lib in ohm per square, the width added by the
/// subcircuit's weff and the model card's xw together, um, and rzspec at each head, ohm um.
pub const RPPD_SHEET: f64 = 260.0;
pub const RPPD_WIDENING: f64 = 0.012;
pub const RPPD_HEAD: f64 = 35.0;

/// Segment lengths that the resistor solver chooses between, um. The shortest stays well
/// above Rppd.e so that the body, not the heads, sets most of a segment's resistance.
pub const SEGMENT_LENGTH_MIN: f64 = 2.0;
pub const SEGMENT_LENGTH_MAX: f64 = 50.0;

/// The nearest point of the 5 nm grid, um.
fn on_grid(um: f64) -> f64 {
    (um * 1000.0 / rules::GRID as f64).round() * rules::GRID as f64 / 1000.0
}

fn solve_error(part: &str, reason: String) -> BlockError {
    BlockError::Solve {
        part: part.to_string(),
        reason,
    }
}

fn primitive(part: &str) -> impl Fn(pemrf_cells::CheckError) -> BlockError + '_ {
    move |error| BlockError::Primitive {
        part: part.to_string(),
        error,
    }
}

/// The capacitance of a cap_cmim unit of `width` by `length` um from the kit's model.
pub fn cmim_unit_capacitance(width: f64, length: f64) -> f64 {
    CMIM_AREA * width * length + CMIM_PERIMETER * 2.0 * (width + length)
}

pub fn cmim_capacitance(array: &CmimArray) -> f64 {
    array.rows as f64
        * array.columns as f64
        * cmim_unit_capacitance(array.unit_width, array.unit_length)
}

/// The array of `shape` whose square units, on the 5 nm grid, come nearest to `farads`.
pub fn cmim_array(part: &str, farads: f64, shape: ArrayShape) -> Result<CmimArray, BlockError> {
    if !(farads.is_finite() && farads > 0.0) {
        return Err(solve_error(
            part,
            format!("no array gives {farads} F, which must be above 0"),
        ));
    }
    if shape.rows == 0 || shape.columns == 0 {
        return Err(solve_error(
            part,
            format!(
                "an array of {} by {} units holds no unit",
                shape.rows, shape.columns
            ),
        ));
    }

    // CMIM_AREA s^2 + 4 CMIM_PERIMETER s = unit, solved for the side s
    let unit = farads / (shape.rows as f64 * shape.columns as f64);
    let (a, b) = (CMIM_AREA, 4.0 * CMIM_PERIMETER);
    let side = on_grid((-b + (b * b + 4.0 * a * unit).sqrt()) / (2.0 * a));
    let array = CmimArray::new(side, side, shape.rows, shape.columns);
    array.check().map_err(primitive(part))?;
    Ok(array)
}

/// One rppd segment of `width` and `length` um from the kit's model, ohm.
pub fn rppd_segment(width: f64, length: f64) -> f64 {
    RPPD_SHEET * length / (width + RPPD_WIDENING) + 2.0 * RPPD_HEAD / width
}

pub fn rppd_resistance(array: &RppdArray) -> f64 {
    let segment = rppd_segment(array.segment_width, array.segment_length);
    match array.connection {
        Connection::Series => segment * array.segments as f64,
        Connection::Parallel => segment / array.segments as f64,
    }
}

/// The segment length, on the 5 nm grid, that gives `segments` of `width` the resistance
/// `ohms`, in series or in parallel.
fn segment_length(ohms: f64, width: f64, segments: u32, connection: Connection) -> f64 {
    let segment = match connection {
        Connection::Series => ohms / segments as f64,
        Connection::Parallel => ohms * segments as f64,
    };
    on_grid((segment - 2.0 * RPPD_HEAD / width) * (width + RPPD_WIDENING) / RPPD_SHEET)
}

/// The array of segments `width` um wide nearest to `ohms`: in series, the fewest segments of
/// at most SEGMENT_LENGTH_MAX, or, where one segment of SEGMENT_LENGTH_MIN is already too
/// much, in parallel, the fewest segments of at least SEGMENT_LENGTH_MIN.
pub fn rppd_array(part: &str, ohms: f64, width: f64) -> Result<RppdArray, BlockError> {
    if !(ohms.is_finite() && ohms > 0.0) {
        return Err(solve_error(
            part,
            format!("no array gives {ohms} ohm, which must be above 0"),
        ));
    }
    if !(width.is_finite() && width > 0.0) {
        return Err(solve_error(
            part,
            format!("the segment width {width} um must be above 0"),
        ));
    }
    let shortest = rppd_segment(width, SEGMENT_LENGTH_MIN);
    let longest = rppd_segment(width, SEGMENT_LENGTH_MAX);
    let (connection, segments) = if ohms >= shortest {
        (Connection::Series, (ohms / longest).ceil().max(1.0))
    } else {
        (Connection::Parallel, (shortest / ohms).ceil())
    };
    if segments > u32::MAX as f64 {
        return Err(solve_error(
            part,
            format!("{ohms} ohm needs more segments of {width} um than an array can hold"),
        ));
    }
    let segments = segments as u32;
    let length = segment_length(ohms, width, segments, connection);
    let array = RppdArray::new(connection, width, length, segments);
    array.check().map_err(primitive(part))?;
    Ok(array)
}

/// The model at typ and the design frequency.
pub fn spiral_model(part: &str, spiral: &Spiral) -> Result<Lumped, BlockError> {
    model::lumped(spiral, &CORNERS[0], FREQUENCY).map_err(|error| BlockError::Model {
        part: part.to_string(),
        error,
    })
}

fn spiral_with(choice: &SpiralChoice, inner_diameter: Nm) -> Spiral {
    let mut spiral = Spiral::new(
        choice.turns,
        choice.width,
        choice.spacing,
        inner_diameter as f64 / 1000.0,
    );
    spiral.stack = choice.stack.stack();
    spiral.shield = choice.shield;
    spiral
}

/// The spiral of `choice` whose inner diameter, on the 10 nm grid that centres the winding,
/// gives the model's design inductance at typ nearest to `henries`.
pub fn spiral(part: &str, henries: f64, choice: &SpiralChoice) -> Result<Spiral, BlockError> {
    let step = 2 * rules::GRID;
    let (smallest, largest) = fitted_inner_diameters();
    let (first, high) = (
        (smallest + step - 1).div_euclid(step),
        largest.div_euclid(step),
    );
    let inductance = |index: Nm| -> Result<f64, BlockError> {
        Ok(spiral_model(part, &spiral_with(choice, index * step))?.inductance_design)
    };

    // a wide conductor leaves no room for the underpass landing at the smallest diameters,
    // and the room grows with the diameter, so the first one that can be drawn is bisected
    let drawable = |index: Nm| spiral_with(choice, index * step).check().is_ok();
    spiral_with(choice, high * step)
        .check()
        .map_err(primitive(part))?;
    let mut low = first;
    if !drawable(low) {
        let (mut refused, mut drawn) = (low, high);
        while drawn - refused > 1 {
            let middle = (refused + drawn) / 2;
            if drawable(middle) {
                drawn = middle;
            } else {
                refused = middle;
            }
        }
        low = drawn;
    }

    let (least, most) = (inductance(low)?, inductance(high)?);
    if !(least..=most).contains(&henries) {
        return Err(solve_error(
            part,
            format!(
                "{henries:.4e} H lies outside the {least:.4e} to {most:.4e} H that {} turns of \
                 {} um at {} um spacing give over the model's inner diameters",
                choice.turns, choice.width, choice.spacing
            ),
        ));
    }

    // the inductance rises with the inner diameter
    let (mut below, mut above) = (low, high);
    while above - below > 1 {
        let middle = (below + above) / 2;
        if inductance(middle)? < henries {
            below = middle;
        } else {
            above = middle;
        }
    }
    let nearest = if henries - inductance(below)? <= inductance(above)? - henries {
        below
    } else {
        above
    };
    let spiral = spiral_with(choice, nearest * step);
    spiral.check().map_err(primitive(part))?;
    Ok(spiral)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::record::StackChoice;
    use std::path::PathBuf;

    fn models() -> PathBuf {
        let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit's folder");
        PathBuf::from(pdk).join("ihp-sg13g2/libs.tech/ngspice/models")
    }

    fn file(name: &str) -> String {
        let path = models().join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
    }

    /// The value of `.param name = value` in the `.LIB section` of a corner file.
    fn parameter(file_name: &str, section: &str, name: &str) -> f64 {
        let text = file(file_name);
        let start = text
            .find(&format!(".LIB {section}\n"))
            .unwrap_or_else(|| panic!("{file_name} has no section {section}"));
        let end = text[start..].find(".ENDL").unwrap() + start;
        text[start..end]
            .lines()
            .find_map(|line| {
                let words: Vec<&str> = line.split_whitespace().collect();
                match words[..] {
                    [".param", found, "=", value] if found == name => value.parse().ok(),
                    _ => None,
                }
            })
            .unwrap_or_else(|| panic!("{file_name} {section} has no {name}"))
    }

    fn shape(rows: u32, columns: u32) -> ArrayShape {
        ArrayShape { rows, columns }
    }

    #[test]
    fn constants_are_the_kits() {
        let caps = file("capacitors_mod.lib");
        assert!(caps
            .contains(".model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)"));
        assert!(caps.contains("C1 1 MINUS cmim_core l=l/sf w=w/sf scale=1"));
        assert_eq!(parameter("cornerCAP.lib", "cap_typ", "cap_carea"), 1.5e-15);
        assert_eq!((CMIM_AREA, CMIM_PERIMETER), (1.5e-15, 40e-18));

        let resistors = file("resistors_mod.lib");
        let rppd = &resistors[resistors.find(".subckt rppd 1 2 bn").unwrap()..];
        let rppd = &rppd[..rppd.find(".ends rppd").unwrap()];
        for line in [
            "+weff=w+0.006e-6",
            "+lhead=0.86e-6",
            "+rzspec=35e-6",
            "+rz=rzspec/w-(postsim>0)*rqrc/w",
            "+rsh=rsh_rppd",
            "+xw=0.006",
            "+rc=rz",
        ] {
            assert!(rppd.lines().any(|l| l.trim() == line), "{line}");
        }
        assert_eq!(parameter("cornerRES.lib", "res_typ", "rsh_rppd"), 260.0);
        assert_eq!((RPPD_SHEET, RPPD_WIDENING, RPPD_HEAD), (260.0, 0.012, 35.0));
    }

    #[test]
    fn mim_array_against_a_hand_calculation() {
        // 303.2 fF in one unit: 1.5 s^2 + 0.16 s = 303.2 gives s = 14.1645 um, 14.165 on
        // the grid, and 1.5 x 200.647 + 0.04 x 56.66 = 303.237 fF
        let array = cmim_array("shunt", 303.2e-15, shape(1, 1)).unwrap();
        assert_eq!((array.unit_width, array.unit_length), (14.165, 14.165));
        assert_eq!(array.name(), "cmim_1x1_u14165");
        let hand: f64 = 1.5 * 14.165 * 14.165 + 0.04 * 4.0 * 14.165;
        assert!((hand - 303.237).abs() < 1e-3, "{hand}");
        assert!((cmim_capacitance(&array) * 1e15 - hand).abs() < 1e-9);

        // eight units share the value
        let array = cmim_array("bypass", 50e-12, shape(2, 4)).unwrap();
        let unit = 50e-12 / 8.0;
        assert!((cmim_unit_capacitance(array.unit_width, array.unit_width) - unit).abs() < 5e-16);
        assert_eq!((array.rows, array.columns), (2, 4));
    }

    #[test]
    fn mim_unit_just_past_its_limits() {
        let largest = cmim_unit_capacitance(75.0, 75.0);
        assert_eq!(
            cmim_array("c", largest, shape(1, 1)).unwrap().unit_width,
            75.0
        );
        let past = cmim_unit_capacitance(75.005, 75.005);
        let error = cmim_array("c", past, shape(1, 1)).unwrap_err();
        assert!(error.to_string().contains("MIM.g"), "{error}");

        let smallest = cmim_unit_capacitance(1.145, 1.145);
        assert_eq!(
            cmim_array("c", smallest, shape(1, 1)).unwrap().unit_width,
            1.145
        );
        let below = cmim_unit_capacitance(1.14, 1.14);
        let error = cmim_array("c", below, shape(1, 1)).unwrap_err();
        assert!(error.to_string().contains("MIM.f"), "{error}");

        for farads in [0.0, -1e-12, f64::NAN] {
            assert!(cmim_array("c", farads, shape(1, 1)).is_err());
        }
        assert!(cmim_array("c", 1e-12, shape(0, 2)).is_err());
        assert!(cmim_array("c", 1e-12, shape(2, 0)).is_err());
    }

    #[test]
    fn rppd_array_against_a_hand_calculation() {
        // 50 kohm of 1 um segments: one of 50 um is 260 x 50 / 1.012 + 70 = 12916 ohm, so four
        // in series of 12500 ohm each, (12500 - 70) x 1.012 / 260 = 48.3817 um, 48.38 on the
        // grid, and 4 x (260 x 48.38 / 1.012 + 70) = 49998.58 ohm
        let array = rppd_array("pull-down", 50e3, 1.0).unwrap();
        assert_eq!(array.connection, Connection::Series);
        assert_eq!((array.segments, array.segment_length), (4, 48.38));
        let hand: f64 = 4.0 * (260.0 * 48.38 / 1.012 + 70.0);
        assert!((hand - 49998.58).abs() < 0.01, "{hand}");
        assert!((rppd_resistance(&array) - hand).abs() < 1e-9);

        // 1.5 ohm of 50 um segments: one of 2 um is 260 x 2 / 50.012 + 1.4 = 11.797 ohm, so
        // eight in parallel of 12 ohm each, (12 - 1.4) x 50.012 / 260 = 2.039 um, 2.04 on the
        // grid, and (260 x 2.04 / 50.012 + 1.4) / 8 = 1.50068 ohm
        let array = rppd_array("damping", 1.5, 50.0).unwrap();
        assert_eq!(array.connection, Connection::Parallel);
        assert_eq!((array.segments, array.segment_length), (8, 2.04));
        let hand = (260.0 * 2.04 / 50.012 + 1.4) / 8.0;
        assert!((rppd_resistance(&array) - hand).abs() < 1e-12);
        assert!((hand - 1.50068).abs() < 1e-5, "{hand}");
    }

    #[test]
    fn rppd_connection_and_count_just_past_their_bounds() {
        let shortest = rppd_segment(1.0, SEGMENT_LENGTH_MIN);
        let at = rppd_array("r", shortest, 1.0).unwrap();
        assert_eq!((at.connection, at.segments), (Connection::Series, 1));
        let below = rppd_array("r", shortest * (1.0 - 1e-6), 1.0).unwrap();
        assert_eq!(
            (below.connection, below.segments),
            (Connection::Parallel, 2)
        );

        let longest = rppd_segment(1.0, SEGMENT_LENGTH_MAX);
        let two = rppd_array("r", 2.0 * longest, 1.0).unwrap();
        assert_eq!((two.segments, two.segment_length), (2, SEGMENT_LENGTH_MAX));
        let three = rppd_array("r", 2.0 * longest * (1.0 + 1e-6), 1.0).unwrap();
        assert_eq!(three.segments, 3);
        assert!(three.segment_length < SEGMENT_LENGTH_MAX);

        for ohms in [0.0, -5.0, f64::NAN, f64::INFINITY] {
            assert!(rppd_array("r", ohms, 1.0).is_err(), "{ohms}");
        }
        assert!(rppd_array("r", 100.0, 0.0).is_err());
        let narrow = rppd_array("r", 1e4, 0.495).unwrap_err();
        assert!(narrow.to_string().contains("Rppd.a"), "{narrow}");
    }

    fn choice(turns: u32, width: f64) -> SpiralChoice {
        SpiralChoice {
            turns,
            width,
            spacing: 5.0,
            stack: StackChoice::TopMetal2,
            shield: true,
        }
    }

    #[test]
    fn spiral_inductance_against_a_hand_calculation() {
        let spiral = spiral("feed", 4.25e-9, &choice(3, 20.0)).unwrap();
        assert_eq!(spiral.inner_diameter, 250.02);
        assert_eq!(spiral.name(), "spiral_n3_w20000_s5000_d250020_tm2_utm1_pgs");

        // the current-sheet expression for octagons times the TopMetal2 factors at dc and
        // 2.4 GHz of "Spiral inductor", section Inductance, at rsh 11 mohm
        let (n, w, s, d) = (3.0_f64, 20e-6_f64, 5e-6_f64, 250.02e-6_f64);
        let outer = d + 2.0 * n * w + 2.0 * (n - 1.0) * s;
        let fill = (outer - d) / (outer + d);
        let sheet = 4e-7 * std::f64::consts::PI * n * n * (d + outer) / 2.0 * 1.07 / 2.0
            * ((2.29 / fill).ln() + 0.19 * fill * fill);
        let dc = (-0.043025_f64).exp()
            * (3e-6 / w).powf(-0.011336)
            * fill.powf(0.019848)
            * (w / d).powf(-0.006486);
        let fall = (-2.844127_f64).exp()
            * (3e-6 / w).powf(-0.687349)
            * fill.powf(-0.184739)
            * (w / d).powf(0.815394);
        let hand = sheet * dc * (-fall).exp();
        let model = spiral_model("feed", &spiral).unwrap().inductance_design;
        assert!((model / hand - 1.0).abs() < 1e-5, "{model} {hand}");

        // no neighbour on the 10 nm grid comes nearer
        for neighbour in [250.01, 250.03] {
            let mut other = spiral.clone();
            other.inner_diameter = neighbour;
            let other = spiral_model("feed", &other).unwrap().inductance_design;
            assert!((other - 4.25e-9).abs() >= (model - 4.25e-9).abs());
        }
    }

    #[test]
    fn spiral_just_beyond_the_model_range_is_refused() {
        let part = choice(4, 12.0);
        let (smallest, largest) = fitted_inner_diameters();
        let with = |nm: Nm| {
            spiral_model("s", &spiral_with(&part, nm))
                .unwrap()
                .inductance_design
        };

        // the first diameter with room for the underpass landing, found step by step
        let first = (smallest..=largest)
            .step_by(10)
            .find(|&nm| spiral_with(&part, nm).check().is_ok())
            .unwrap();
        assert!(first > smallest);
        let (least, most) = (with(first), with(largest));
        assert_eq!(
            spiral("s", least, &part).unwrap().inner_diameter * 1000.0,
            first as f64
        );
        assert_eq!(
            spiral("s", most, &part).unwrap().inner_diameter * 1000.0,
            largest as f64
        );
        for henries in [least * 0.999, most * 1.001, f64::NAN] {
            let error = spiral("s", henries, &part).unwrap_err();
            assert!(error.to_string().contains("lies outside"), "{error}");
        }
    }
}
