use thiserror::Error;

#[derive(Debug, Clone, PartialEq, Error)]
pub enum SizingError {
    #[error("{name} = {value} is outside its range {range}")]
    OutOfRange {
        name: String,
        value: f64,
        range: &'static str,
    },
    #[error("{name} is not a finite number ({value})")]
    NotFinite { name: String, value: f64 },
    #[error("network: {0}")]
    Network(String),
    #[error("node {0} has no dc path to ground or to a source")]
    FloatingNode(String),
    #[error("the equations are singular: {0}")]
    Singular(String),
    #[error(
        "sizing did not converge after {iterations} of at most 50 iterations (residual {residual:.3e})"
    )]
    NotConverged { iterations: usize, residual: f64 },
    #[error("description: {0}")]
    Description(String),
    #[error("record {name}: {reason}")]
    Record { name: String, reason: String },
}

pub type Result<T> = std::result::Result<T, SizingError>;

pub(crate) fn finite(name: &str, value: f64) -> Result<f64> {
    if value.is_finite() {
        Ok(value)
    } else {
        Err(SizingError::NotFinite {
            name: name.to_string(),
            value,
        })
    }
}

/// `value` must be finite and lie in `[low, high]`; an open end is given as infinity.
pub(crate) fn in_range(
    name: &str,
    value: f64,
    low: f64,
    high: f64,
    low_open: bool,
    range: &'static str,
) -> Result<f64> {
    if value.is_nan() {
        return Err(SizingError::NotFinite {
            name: name.to_string(),
            value,
        });
    }
    let above_low = if low_open { value > low } else { value >= low };
    if above_low && value <= high && (value.is_finite() || high.is_infinite()) {
        Ok(value)
    } else {
        Err(SizingError::OutOfRange {
            name: name.to_string(),
            value,
            range,
        })
    }
}

pub(crate) fn positive(name: &str, value: f64) -> Result<f64> {
    finite(name, value)?;
    in_range(name, value, 0.0, f64::INFINITY, true, "above 0")
}
