pub mod mapped;
pub mod report;
