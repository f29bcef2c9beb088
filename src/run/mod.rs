pub mod cache;
pub mod deck;
pub mod lock;
pub mod spice;
