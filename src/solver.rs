use crate::circuit::{Circuit, Models};
use crate::error::Result;

/// Node voltages and source currents at every accepted time point.
/// current[k] is the current of the k-th voltage source, ngspice's sign
/// (flowing into its positive terminal from the circuit).
#[derive(Clone, Debug, Default)]
pub struct Waveforms {
    pub time: Vec<f64>,
    pub nodes: Vec<String>,
    pub voltage: Vec<Vec<f64>>,
    pub sources: Vec<String>,
    pub current: Vec<Vec<f64>>,
}

pub fn transient(circuit: &Circuit, models: &Models) -> Result<Waveforms> {
    let _ = (circuit, models);
    todo!("solver")
}

pub fn operating_point(circuit: &Circuit, models: &Models) -> Result<Vec<f64>> {
    let _ = (circuit, models);
    todo!("solver")
}
