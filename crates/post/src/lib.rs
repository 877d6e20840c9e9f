pub mod amam;
pub mod error;
pub mod fourier;
pub mod switch_tables;
pub mod table;
pub mod tran;

pub use error::{PostError, Result};
pub use table::{Signal, Span, Table};

/// The drive frequency of the benches.
pub const FREQUENCY: f64 = 2.4e9;

/// One figure of a bench, or the reason it could not be computed.
#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub name: &'static str,
    pub value: Result<f64>,
}

/// The period of `frequency`, which must be positive and finite.
pub fn period(frequency: f64) -> Result<f64> {
    if frequency.is_finite() && frequency > 0.0 {
        Ok(1.0 / frequency)
    } else {
        Err(PostError::Frequency(frequency))
    }
}

/// `name = number` with six significant digits, in ngspice's exponent form.
pub fn line(name: &str, value: f64) -> String {
    let text = format!("{value:.5e}");
    let (mantissa, exponent) = text.split_once('e').expect("an exponent form");
    let exponent: i32 = exponent.parse().expect("an integer exponent");
    let sign = if exponent < 0 { '-' } else { '+' };
    format!("{name} = {mantissa}e{sign}{:02}", exponent.abs())
}
