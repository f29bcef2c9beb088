pub mod constraint;
pub mod flow;
pub mod measure;
pub mod power;
pub mod worst;

/// Definition tags of the table kinds. A change of method bumps its tag,
/// so that the bench names it as the cause of what it moves.
pub const DEFINITIONS: &[(&str, u32)] = &[
    // delay and slew of one side state
    ("arc", 1),
    // when-less tables, one a sense, each over the side states of its sense
    ("worst", 2),
    ("clock", 1),
    ("enable", 2),
    ("disable", 1),
    // a three-state output's load index, the net with the pin's own capacitance in it
    ("three_state_load", 1),
    // internal power and its window
    ("energy", 2),
    // setup and hold
    ("constraint", 1),
    ("pulse_width", 1),
];
