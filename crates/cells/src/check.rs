use pemrf_layout::{um, Nm};
use pemrf_sg13g2::{rules, KIT};

/// Why a primitive's parameters cannot be drawn.
#[derive(Debug, Clone, PartialEq, thiserror::Error)]
pub enum CheckError {
    #[error("kit {found:?} is not supported; the primitives are drawn for {KIT}")]
    Kit { found: String },
    #[error("{name} is {value}, not a finite number")]
    NotFinite { name: &'static str, value: f64 },
    #[error("{name} is {value} um, which is negative")]
    Negative { name: &'static str, value: f64 },
    #[error("{name} is {value} um, off the {grid} nm grid (SG13G2 Layout Rules, Grid Rules)")]
    OffGrid {
        name: &'static str,
        value: f64,
        grid: Nm,
    },
    #[error("{name} is {value}, below the minimum of {min} ({rule})")]
    BelowMin {
        name: &'static str,
        value: String,
        min: String,
        rule: &'static str,
    },
    #[error("{name} is {value}, above the maximum of {max} ({rule})")]
    AboveMax {
        name: &'static str,
        value: String,
        max: String,
        rule: &'static str,
    },
    #[error("{name}: {reason}")]
    Refused {
        name: &'static str,
        reason: &'static str,
    },
    #[error(
        "{layer} at {at} lies inside an inductor's IND marker, where the kit's LVS deck cuts it \
         out of the winding"
    )]
    CoreCut { layer: &'static str, at: String },
    #[error("pattern row {row} has {units} units where row 1 has {first}")]
    PatternRow {
        row: usize,
        units: usize,
        first: usize,
    },
    #[error("pattern row {row} holds {letter:?} at unit {unit}, where only A and B are placed")]
    PatternLetter {
        row: usize,
        unit: usize,
        letter: char,
    },
    #[error("the pattern places no unit of device {device}")]
    NoUnit { device: char },
    #[error(
        "the pattern is off centre: device A's units centre on column {a_column}, row \
         {a_row} and device B's on column {b_column}, row {b_row}, counted in unit pitches \
         from the top left unit"
    )]
    OffCentre {
        a_column: f64,
        a_row: f64,
        b_column: f64,
        b_row: f64,
    },
    #[error(
        "{cell} has no guard ring, so it is a part whose substrate ties come from a ring that \
         the block draws around it, and it cannot be signed off as a cell of its own"
    )]
    PartOfBlock { cell: String },
}

pub fn kit(found: &str) -> Result<(), CheckError> {
    if found == KIT {
        Ok(())
    } else {
        Err(CheckError::Kit {
            found: found.to_string(),
        })
    }
}

/// A length given in micrometres, as integer nanometres on the manufacturing grid.
pub fn length(name: &'static str, value: f64) -> Result<Nm, CheckError> {
    if !value.is_finite() {
        return Err(CheckError::NotFinite { name, value });
    }
    if value < 0.0 {
        return Err(CheckError::Negative { name, value });
    }
    let nm = value * 1000.0;
    let rounded = nm.round();
    let off = (nm - rounded).abs() > 1e-6 || (rounded as Nm) % rules::GRID != 0;
    if off {
        return Err(CheckError::OffGrid {
            name,
            value,
            grid: rules::GRID,
        });
    }
    Ok(rounded as Nm)
}

pub fn at_least(
    name: &'static str,
    value: Nm,
    min: Nm,
    rule: &'static str,
) -> Result<(), CheckError> {
    if value < min {
        Err(CheckError::BelowMin {
            name,
            value: format!("{} um", um(value)),
            min: format!("{} um", um(min)),
            rule,
        })
    } else {
        Ok(())
    }
}

pub fn at_most(
    name: &'static str,
    value: Nm,
    max: Nm,
    rule: &'static str,
) -> Result<(), CheckError> {
    if value > max {
        Err(CheckError::AboveMax {
            name,
            value: format!("{} um", um(value)),
            max: format!("{} um", um(max)),
            rule,
        })
    } else {
        Ok(())
    }
}

pub fn count_between(
    name: &'static str,
    value: u32,
    min: u32,
    max: u32,
    rule: &'static str,
) -> Result<(), CheckError> {
    if value < min {
        return Err(CheckError::BelowMin {
            name,
            value: value.to_string(),
            min: min.to_string(),
            rule,
        });
    }
    if value > max {
        return Err(CheckError::AboveMax {
            name,
            value: value.to_string(),
            max: max.to_string(),
            rule,
        });
    }
    Ok(())
}

/// An area in nm^2 against a bound in nm^2, reported in um^2.
pub fn area_between(
    name: &'static str,
    value: i128,
    min: i128,
    max: i128,
    rule_min: &'static str,
    rule_max: &'static str,
) -> Result<(), CheckError> {
    let show = |a: i128| format!("{} um2", a as f64 / 1e6);
    if value < min {
        return Err(CheckError::BelowMin {
            name,
            value: show(value),
            min: show(min),
            rule: rule_min,
        });
    }
    if value > max {
        return Err(CheckError::AboveMax {
            name,
            value: show(value),
            max: show(max),
            rule: rule_max,
        });
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lengths_on_the_grid() {
        assert_eq!(length("w", 0.6), Ok(600));
        assert_eq!(length("w", 10.0), Ok(10000));
        assert_eq!(length("w", 0.595), Ok(595));
        assert!(matches!(
            length("w", 0.6001),
            Err(CheckError::OffGrid { .. })
        ));
        assert!(matches!(
            length("w", 0.602),
            Err(CheckError::OffGrid { .. })
        ));
    }

    #[test]
    fn nan_infinite_and_negative_lengths_fail() {
        assert!(matches!(
            length("w", f64::NAN),
            Err(CheckError::NotFinite { .. })
        ));
        assert!(matches!(
            length("w", f64::INFINITY),
            Err(CheckError::NotFinite { .. })
        ));
        assert!(matches!(
            length("w", -0.6),
            Err(CheckError::Negative { .. })
        ));
    }

    #[test]
    fn kit_name() {
        assert!(kit("ihp-sg13g2").is_ok());
        assert_eq!(
            kit("nokit"),
            Err(CheckError::Kit {
                found: "nokit".into()
            })
        );
    }
}
