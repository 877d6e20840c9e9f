use nalgebra::linalg::balancing::{balance_parlett_reinsch, unbalance};
use nalgebra::DMatrix;

/// exp(M h), with M balanced by a diagonal similarity first.
pub fn exp_balanced(matrix: &DMatrix<f64>, step: f64) -> DMatrix<f64> {
    let mut scaled = matrix * step;
    let diagonal = balance_parlett_reinsch(&mut scaled);
    let mut result = pade13(&scaled);
    unbalance(&mut result, &diagonal);
    result
}

const PADE13: [f64; 14] = [
    64764752532480000.0,
    32382376266240000.0,
    7771770303897600.0,
    1187353796428800.0,
    129060195264000.0,
    10559470521600.0,
    670442572800.0,
    33522128640.0,
    1323241920.0,
    40840800.0,
    960960.0,
    16380.0,
    182.0,
    1.0,
];

/// The degree-13 Pade approximant after scaling to a 1-norm of at most 1, then squaring.
/// The scaling is fixed rather than chosen from norm estimates, so that nearby matrices
/// take the same path and their exponentials differ smoothly.
fn pade13(matrix: &DMatrix<f64>) -> DMatrix<f64> {
    let size = matrix.nrows();
    let norm = (0..size)
        .map(|j| matrix.column(j).abs().sum())
        .fold(0.0_f64, f64::max);
    let squarings = if norm > 1.0 {
        norm.log2().ceil() as i32
    } else {
        0
    };
    let a = matrix / 2f64.powi(squarings);
    let identity = DMatrix::<f64>::identity(size, size);
    let a2 = &a * &a;
    let a4 = &a2 * &a2;
    let a6 = &a4 * &a2;
    let b = PADE13;
    let inner_u = &a6 * (&a6 * b[13] + &a4 * b[11] + &a2 * b[9]);
    let u = &a * (inner_u + &a6 * b[7] + &a4 * b[5] + &a2 * b[3] + &identity * b[1]);
    let inner_v = &a6 * (&a6 * b[12] + &a4 * b[10] + &a2 * b[8]);
    let v = inner_v + &a6 * b[6] + &a4 * b[4] + &a2 * b[2] + &identity * b[0];
    let mut result = (&v - &u)
        .lu()
        .solve(&(&v + &u))
        .expect("the Pade denominator of a matrix of 1-norm at most 1 is regular");
    for _ in 0..squarings {
        result = &result * &result;
    }
    result
}

/// exp(M h) and its integral over [0, h], from the exponential of the block matrix
/// [[M, 0], [I, 0]] h.
pub fn exp_and_integral(matrix: &DMatrix<f64>, step: f64) -> (DMatrix<f64>, DMatrix<f64>) {
    let size = matrix.nrows();
    let mut block = DMatrix::<f64>::zeros(2 * size, 2 * size);
    block.view_mut((0, 0), (size, size)).copy_from(matrix);
    for k in 0..size {
        block[(size + k, k)] = 1.0;
    }
    let full = exp_balanced(&block, step);
    let map = full.view((0, 0), (size, size)).into_owned();
    let integral = full.view((size, 0), (size, size)).into_owned();
    (map, integral)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rotation_and_its_integral() {
        let generator = DMatrix::from_row_slice(2, 2, &[0.0, -1.0, 1.0, 0.0]);
        let angle = 0.7_f64;
        let (map, integral) = exp_and_integral(&generator, angle);
        assert!((map[(0, 0)] - angle.cos()).abs() < 1e-14);
        assert!((map[(1, 0)] - angle.sin()).abs() < 1e-14);
        assert!((integral[(0, 0)] - angle.sin()).abs() < 1e-14);
        assert!((integral[(1, 0)] - (1.0 - angle.cos())).abs() < 1e-14);
    }

    #[test]
    fn stiff_decay_next_to_a_slow_mode() {
        // a switch of 1e-3 of the load next to a filter of Q 10^6
        let generator = DMatrix::from_row_slice(2, 2, &[-5.0e3, 10.0, 0.0, -1.0e-6]);
        let (map, integral) = exp_and_integral(&generator, std::f64::consts::PI);
        assert!(map[(0, 0)].abs() < 1e-300);
        let slow = (-1.0e-6 * std::f64::consts::PI).exp();
        assert!((map[(1, 1)] - slow).abs() < 1e-11);
        assert!((integral[(0, 0)] - 1.0 / 5.0e3).abs() < 1e-15);
        // the coupled entry of a triangular generator is b (e^(a h) - e^(d h)) / (a - d)
        assert!((map[(0, 1)] - 10.0 * slow / (5.0e3 - 1.0e-6)).abs() < 1e-14);
    }
}
