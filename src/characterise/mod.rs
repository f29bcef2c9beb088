pub mod constraint;
pub mod flow;
pub mod measure;
pub mod power;
pub mod worst;
