pub mod mapped;
pub mod synth;
