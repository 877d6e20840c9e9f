use pemrf_cells::spiral::model::ModelError;
use pemrf_cells::CheckError;
use pemrf_layout::spice::SpiceError;

#[derive(Debug, thiserror::Error)]
pub enum BlockError {
    #[error("the record {0}")]
    Record(String),
    #[error("{part}: {error}")]
    Primitive { part: String, error: CheckError },
    #[error("{part}: {error}")]
    Model { part: String, error: ModelError },
    #[error("{part}: {reason}")]
    Solve { part: String, reason: String },
    #[error(
        "{part}: the record gives {recorded:.6e} where the spiral model gives {model:.6e} at the \
         drawn geometry, {difference:+.2} % apart and beyond the {tolerance} % that a record \
         sized with the drawn spirals keeps"
    )]
    Disagrees {
        part: String,
        recorded: f64,
        model: f64,
        difference: f64,
        tolerance: f64,
    },
    #[error(transparent)]
    Spice(#[from] SpiceError),
}
