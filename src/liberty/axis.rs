use crate::bail;
use crate::error::Result;

pub(crate) fn check_ascending(axis: &[f64]) -> Result<()> {
    if axis.len() < 2 {
        bail!("an index needs at least two points, it has {}", axis.len());
    }
    if let Some(pair) = axis.windows(2).find(|pair| pair[1] <= pair[0]) {
        bail!("index is not ascending at {} then {}", pair[0], pair[1]);
    }
    Ok(())
}

/// Lower index of the interval used for `x` and the position within it, extended linearly
/// past either end.
pub(crate) fn interval(axis: &[f64], x: f64) -> (usize, f64) {
    let last = axis.len() - 1;
    let low = if x <= axis[0] {
        0
    } else if x >= axis[last] {
        last - 1
    } else {
        axis.partition_point(|&point| point <= x) - 1
    };
    (low, (x - axis[low]) / (axis[low + 1] - axis[low]))
}
