pub mod run;
pub mod kit;
pub mod characterise;
pub mod liberty;
pub mod bench;
