use thiserror::Error;

/// Times in these messages are in periods of the drive, counted from t = 0.
#[derive(Debug, Clone, PartialEq, Error)]
pub enum PostError {
    #[error("cannot be read: {message}")]
    Read { path: String, message: String },
    #[error("the file is empty")]
    Empty,
    #[error("the first line is not a header of vector names (set wr_vecnames): '{0}'")]
    NoHeader(String),
    #[error("column {0} appears more than once in the header")]
    Duplicate(String),
    #[error("line {line}: {message}")]
    Row { line: usize, message: String },
    #[error("the file holds {0} rows of data, too few for a run")]
    TooFewRows(usize),
    #[error("no column {0}")]
    MissingColumn(String),
    #[error("the driver inputs must be drv_in_1 to drv_in_K with K at least 1, found {0}")]
    DriverColumns(String),
    #[error("the frequency {0} Hz is not a positive finite number")]
    Frequency(f64),
    #[error("the run covers t = {first:.4} T to {last:.4} T, which does not reach from {start} T to {end} T")]
    Short {
        first: f64,
        last: f64,
        start: f64,
        end: f64,
    },
    #[error(
        "a time step of {step:.4} T at t = {at:.4} T in the window from {start} T to {end} T \
         is longer than T/{points}, so a period holds fewer than {points} points"
    )]
    Coarse {
        step: f64,
        at: f64,
        start: f64,
        end: f64,
        points: usize,
    },
    #[error("no {edge} of the gate through {level:.4} V in the window from {start} T to {end} T")]
    NoSwitching {
        edge: &'static str,
        level: f64,
        start: f64,
        end: f64,
    },
    #[error("{0}")]
    Undefined(String),
}

pub type Result<T> = std::result::Result<T, PostError>;

pub(crate) fn finite(name: &str, value: f64) -> Result<f64> {
    if value.is_finite() {
        Ok(value)
    } else {
        Err(PostError::Undefined(format!(
            "{name} comes out as {value}, not a finite number"
        )))
    }
}
