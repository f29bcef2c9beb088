pub mod baseline;
pub mod diff;
pub mod disable;
pub mod pending;
pub mod report;
pub mod worst_check;
