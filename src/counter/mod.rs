pub mod mapped;
