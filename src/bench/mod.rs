pub mod disable;
pub mod pending;
pub mod worst_check;
