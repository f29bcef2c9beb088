mod common;

use common::{bench, root, settings};
use jointdelaywatch::kit::grid::{Table, misses};
use jointdelaywatch::kit::{index, name_of, parse_liberty, simple, value_text};
use jointdelaywatch::characterise::measure::{ArcPoint, OwnCapacitance};
use jointdelaywatch::run::spice::all_ok;
use std::path::Path;

const SAMPLE: &str = "liberty/sky130_fd_sc_hd__tt_025C_1v80.lib";

/// The when-less table of an arc in a written library.
fn liberty_table(lib: &Path, cell: &str, related: &str, pin: &str, kind: &str) -> Table {
    let library = parse_liberty(lib).unwrap();
    let cell_group = library.subgroups.iter().find(|g| g.type_ == "cell" && name_of(g) == cell).unwrap();
    let pin_group = cell_group.subgroups.iter().find(|g| g.type_ == "pin" && name_of(g) == pin).unwrap();
    let timing = pin_group
        .subgroups
        .iter()
        .filter(|g| g.type_ == "timing" && simple(g, "when").is_none())
        .find(|g| simple(g, "related_pin").map(value_text).as_deref() == Some(related))
        .unwrap();
    let table = timing.subgroups.iter().find(|g| g.type_ == kind).unwrap();
    let index_1 = index(table, "index_1").unwrap();
    let index_2 = index(table, "index_2").unwrap();
    let values = index(table, "values").unwrap().chunks(index_2.len()).map(|r| r.to_vec()).collect();
    Table { index_1, index_2, values }
}

/// The delay of the slowest side state at one point, simulated, in ns.
fn slowest_delay(cell: &str, related: &str, pin: &str, output_rise: bool, slew: f64, load: f64, tag: &str) -> f64 {
    let b = bench(cell, tag);
    let arcs = b.net.def.arcs().unwrap();
    let arc = arcs.iter().find(|a| a.related == related && a.pin == pin).unwrap();
    let mut slowest = f64::MIN;
    for (state, side) in arc.states.iter().enumerate() {
        let point = ArcPoint { slew, load, input_rise: output_rise == side.positive };
        let sessions = b.setup.arc_sessions(&b.net, arc, state, &[point], OwnCapacitance::NONE, None).unwrap();
        let results = b.runner.run(tag, &sessions);
        let rows = all_ok(&sessions, &results, &|_, _| format!("{cell} {related} to {pin} state {state}")).unwrap();
        slowest = slowest.max(rows[0][0][0] * 1e9);
    }
    slowest
}

/// Midpoints of the kit grid at the smallest load, which refinement probed
/// on no line before the first row and column were added: the refined table
/// must meet the refinement bound there.
fn check(cell: &str, related: &str, pin: &str, kind: &str, tag: &str) {
    let (slew, load) = (0.4665, 0.0005);
    let settings = settings();
    let table = liberty_table(&root().join(SAMPLE), cell, related, pin, kind);
    let interpolated = table.interpolate(slew, load);
    let simulated = slowest_delay(cell, related, pin, kind == "cell_rise", slew, load, tag);
    eprintln!(
        "{cell} {related} to {pin} {kind} at {slew} ns, {load} pF: table {:.2} ps, ngspice {:.2} ps",
        interpolated * 1e3,
        simulated * 1e3
    );
    assert!(
        !misses(simulated, interpolated, settings.refine.percent, settings.refine.ps * 1e-3),
        "table {interpolated} ns against ngspice {simulated} ns"
    );
}

#[test]
fn o211ai2_a1_fall_at_the_smallest_load() {
    check("sky130_fd_sc_hd__o211ai_2", "A1", "Y", "cell_fall", "refine-o211ai");
}

#[test]
fn buf1_rise_at_the_smallest_load() {
    check("sky130_fd_sc_hd__buf_1", "A", "X", "cell_rise", "refine-buf");
}
