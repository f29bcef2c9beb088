mod common;

use common::{Bench, bench, held_by_another_driver, root};
use jointdelaywatch::characterise::measure::START;
use jointdelaywatch::kit::grid::{Table, misses};
use jointdelaywatch::kit::{lookup_table, name_of, parse_liberty, simple, value_text};
use jointdelaywatch::run::spice::{Session, all_ok};
use liberty_parser::liberty::Group;

const LIBRARY: &str = "build/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const CELL: &str = "sky130_fd_sc_hd__ebufn_2";
/// Largest step of the transistor runs, in s
const STEP: f64 = 1e-12;
/// A run stops this long past the input's ramp, an energy run this long
/// past WINDOW after the ramp, in s
const SETTLE: f64 = 1e-9;
/// Share, and floor in ns, by which a delay or slew table may differ from
/// the run at the net it stands for
const TIMING_SHARE: f64 = 0.05;
const TIMING_FLOOR: f64 = 0.002;
/// Share by which an energy table may differ from the run at its net
const ENERGY_SHARE: f64 = 0.02;
/// The characterisation's energy window past Z's 50% point, in s
const WINDOW: f64 = 40e-9;
/// The energy point's input slew in ns where the energy index has it,
/// otherwise the first index point above ENERGY_SLEW_FLOOR
const ENERGY_SLEW: f64 = 0.0531329;
const ENERGY_SLEW_FLOOR: f64 = 0.05;
/// Index points closer than this, in ns or pF, are one point, since the
/// Liberty writes ten decimals
const RESOLUTION: f64 = 1e-9;

/// One point of the written tables: input slew in ns and load index in pF
struct Point {
    name: &'static str,
    slew: f64,
    load: f64,
    on_grid: bool,
}

const POINTS: [Point; 3] = [
    Point { name: "grid point", slew: 0.0531329, load: 0.0106732, on_grid: true },
    Point { name: "light net", slew: 0.2, load: 0.0056, on_grid: false },
    Point { name: "heavy net", slew: 0.9, load: 0.0377, on_grid: false },
];

// Liberty

fn library() -> Group {
    let path = root().join(LIBRARY);
    assert!(path.is_file(), "no library {}, which make liberty builds", path.display());
    parse_liberty(&path).unwrap_or_else(|e| panic!("{e:#}"))
}

fn text(group: &Group, key: &str) -> Option<String> {
    simple(group, key).map(value_text)
}

/// Pin Z of ebufn_2
fn z_pin(library: &Group) -> &Group {
    let cell = library
        .subgroups
        .iter()
        .find(|g| g.type_ == "cell" && name_of(g) == CELL)
        .unwrap_or_else(|| panic!("{LIBRARY} has no cell {CELL}"));
    cell.subgroups
        .iter()
        .find(|g| g.type_ == "pin" && name_of(g) == "Z")
        .unwrap_or_else(|| panic!("{CELL} in {LIBRARY} has no pin Z"))
}

/// Z's own capacitance of each output edge in pF, as the library writes it
struct Own {
    rise: f64,
    fall: f64,
}

impl Own {
    fn read(z: &Group) -> Own {
        let attribute = |name: &str| {
            let value = text(z, name).unwrap_or_else(|| panic!("pin Z of {CELL} has no {name}"));
            let c: f64 = value.trim().parse().unwrap_or_else(|_| panic!("pin Z of {CELL}: unparsed {name} {value:?}"));
            assert!(c.is_finite() && c > 0.0, "pin Z of {CELL}: {name} of {c} pF");
            c
        };
        Own { rise: attribute("rise_capacitance"), fall: attribute("fall_capacitance") }
    }

    fn of(&self, z_rise: bool) -> f64 {
        if z_rise { self.rise } else { self.fall }
    }

    /// The capacitance beside the extracted Z that a load index stands
    /// for, in pF. A negative one is refused.
    fn beside(&self, load: f64, z_rise: bool) -> f64 {
        let beside = load - self.of(z_rise);
        assert!(beside >= 0.0, "a net of {load} pF is lighter than Z alone ({} pF)", self.of(z_rise));
        beside
    }
}

/// The one when-less timing group of Z from `related` of a timing type
fn timing<'a>(z: &'a Group, related: &str, timing_type: &str) -> &'a Group {
    let found: Vec<&Group> = z
        .subgroups
        .iter()
        .filter(|g| g.type_ == "timing" && simple(g, "when").is_none())
        .filter(|g| text(g, "related_pin").as_deref() == Some(related))
        .filter(|g| text(g, "timing_type").as_deref().unwrap_or("combinational") == timing_type)
        .collect();
    assert_eq!(found.len(), 1, "{CELL}: {} when-less {timing_type} timing groups of Z from {related}", found.len());
    found[0]
}

/// The internal_power group of Z from `related`: the when-less one, or
/// the one there is
fn internal_power<'a>(z: &'a Group, related: &str) -> &'a Group {
    let groups: Vec<&Group> = z.subgroups.iter().filter(|g| g.type_ == "internal_power" && text(g, "related_pin").as_deref() == Some(related)).collect();
    let whenless: Vec<&Group> = groups.iter().copied().filter(|g| simple(g, "when").is_none()).collect();
    match (whenless.as_slice(), groups.as_slice()) {
        ([one], _) | ([], [one]) => one,
        _ => panic!("{CELL}: {} internal_power groups of Z from {related}, {} of them when-less", groups.len(), whenless.len()),
    }
}

fn table(group: &Group, kind: &str, arc: &str) -> Table {
    lookup_table(group, kind).unwrap_or_else(|e| panic!("{CELL} {arc}: {e:#}"))
}

fn on_grid(index: &[f64], x: f64) -> bool {
    index.iter().any(|v| (v - x).abs() < RESOLUTION)
}

fn between(index: &[f64], x: f64) -> bool {
    !on_grid(index, x) && index.windows(2).any(|w| w[0] < x && x < w[1])
}

/// A grid point must be one of the written index, and a point between
/// must lie strictly inside an interval on both axes.
fn check_placed(arc: &str, kind: &str, table: &Table, point: &Point) {
    let placed = if point.on_grid {
        on_grid(&table.index_1, point.slew) && on_grid(&table.index_2, point.load)
    } else {
        between(&table.index_1, point.slew) && between(&table.index_2, point.load)
    };
    assert!(
        placed,
        "{arc} {kind}: the {} ({} ns, {} pF) is no longer {} of the index {:?} by {:?}",
        point.name,
        point.slew,
        point.load,
        if point.on_grid { "a point" } else { "between points" },
        table.index_1,
        table.index_2
    );
}

// ngspice

/// The arc of Z that a run drives: A with TE_B low, or TE_B falling with
/// A at Z's final level after another driver held Z at the far rail
#[derive(Clone, Copy, PartialEq)]
enum Arc {
    Data,
    Enable,
}

impl Arc {
    fn name(self) -> &'static str {
        match self {
            Arc::Data => "A to Z",
            Arc::Enable => "TE_B to Z enable",
        }
    }

    fn related(self) -> &'static str {
        match self {
            Arc::Data => "A",
            Arc::Enable => "TE_B",
        }
    }

    fn node(self) -> String {
        self.related().to_ascii_lowercase()
    }

    fn timing_type(self) -> &'static str {
        match self {
            Arc::Data => "combinational",
            Arc::Enable => "three_state_enable",
        }
    }

    fn input_rise(self, z_rise: bool) -> bool {
        self == Arc::Data && z_rise
    }
}

/// One edge of Z: its direction, the input slew in ns and the net beside
/// the extracted Z in pF
#[derive(Clone, Copy)]
struct Edge {
    z_rise: bool,
    slew: f64,
    beside: f64,
}

impl Edge {
    fn title(&self, arc: Arc) -> String {
        format!("{CELL} {}, Z {} at {} ns, {:.4} fF beside Z", arc.name(), direction(self.z_rise), self.slew, self.beside * 1e3)
    }
}

fn direction(rise: bool) -> &'static str {
    if rise { "rise" } else { "fall" }
}

/// The circuit of an arc's runs in a deck of our own, and the time at
/// which the input's edge starts. A to Z has TE_B low; the enable arc
/// has another driver hold Z and let go START before TE_B falls. The
/// input's edge, A, the hold's level and the net beside Z are set for
/// each edge by `set_edge`.
fn circuit(b: &Bench, arc: Arc) -> (String, f64) {
    let vdd = b.setup.corner.vdd;
    let mut lines = format!("X1 {} {}\n", b.deck_ports().join(" "), b.net.def.name);
    let start = match arc {
        Arc::Data => {
            lines += "Vte_b te_b 0 0\nVa a 0 pwl(0 0 1 0)\n";
            START
        }
        Arc::Enable => {
            let (hold, release) = held_by_another_driver("z", 0.0);
            lines += &format!("Va a 0 0\n{hold}Vte_b te_b 0 pwl(0 {vdd:e} 1 {vdd:e})\n");
            release + START
        }
    };
    lines += "Cnet z 0 1f\n";
    (lines, start)
}

/// Commands that set one edge before its run: the net beside Z, the
/// input's edge from `start` by the library's driver waveform and, for the
/// enable arc, A at Z's final level and the hold at the far rail. Returns
/// them with the end of the input's ramp.
fn set_edge(b: &Bench, arc: Arc, start: f64, edge: &Edge) -> (String, f64) {
    let vdd = b.setup.corner.vdd;
    let wave = &b.setup.header.waveform;
    let input_rise = arc.input_rise(edge.z_rise);
    let rail = |high: bool| if high { vdd } else { 0.0 };
    let times = wave.times_at(edge.slew);
    let pwl: Vec<String> = times
        .iter()
        .zip(&wave.levels)
        .map(|(t, level)| format!("{:e} {:e}", start + t * 1e-9, vdd * if input_rise { *level } else { 1.0 - level }))
        .collect();
    let mut commands = format!("alter cnet = {:e}\nalter @v{}[pwl] = [ 0 {:e} {} ]\n", edge.beside * 1e-12, arc.node(), rail(!input_rise), pwl.join(" "));
    if arc == Arc::Enable {
        commands += &format!("alter @va[dc] = {:e}\nalter @vdrive[dc] = {:e}\n", rail(edge.z_rise), rail(!edge.z_rise));
    }
    (commands, start + times.last().unwrap() * 1e-9)
}

/// One session of our own with one point an edge, run and read
fn run(b: &Bench, arc: Arc, title: &str, body: &str, edges: &[Edge], values: usize) -> Vec<Vec<f64>> {
    let deck = b.deck(title, body);
    let sessions = vec![Session { name: "znet".into(), deck, points: edges.len(), values, inputs: vec![], check: None }];
    let results = b.runner.run("znet", &sessions);
    let rows = all_ok(&sessions, &results, &|_, i| edges[i].title(arc)).unwrap_or_else(|e| panic!("{title}: {e:#}")).remove(0);
    for (edge, row) in edges.iter().zip(&rows) {
        assert!(row.iter().all(|v| v.is_finite()), "{}: {row:?}", edge.title(arc));
    }
    rows
}

fn at_rail(vdd: f64, v: f64, high: bool) -> bool {
    if high { (v - vdd).abs() < 0.1 * vdd } else { v.abs() < 0.1 * vdd }
}

/// Delay and slew of Z in ns at each edge, at a fixed step. A run fails
/// unless the input and Z start and end at their rails and Z moves the
/// way expected.
fn delays(b: &Bench, arc: Arc, edges: &[Edge]) -> Vec<(f64, f64)> {
    let vdd = b.setup.corner.vdd;
    let th = &b.setup.header.thresholds;
    let (lines, start) = circuit(b, arc);
    let mut body = format!("{lines}.control\nset num_threads=1\n");
    for (k, edge) in edges.iter().enumerate() {
        let input_rise = arc.input_rise(edge.z_rise);
        let (set, end) = set_edge(b, arc, start, edge);
        let (lower, upper) = if edge.z_rise { (th.slew_lower_rise, th.slew_upper_rise) } else { (th.slew_lower_fall, th.slew_upper_fall) };
        body += &format!(
            "echo \"POINT {k}\"\n{set}tran {STEP:e} {stop:e} 0 {STEP:e}\n\
             meas tran t_in when v({i})={vi} {in_edge}=1 td={start:e}\n\
             meas tran t_out when v(z)={vo} {z_edge}=1 td={start:e}\n\
             meas tran t_lower when v(z)={vl} {z_edge}=1 td={start:e}\n\
             meas tran t_upper when v(z)={vu} {z_edge}=1 td={start:e}\n\
             meas tran in_start find v({i}) at={start:e}\n\
             meas tran z_start find v(z) at={start:e}\n\
             let in_end = v({i})[length(time) - 1]\n\
             let z_end = v(z)[length(time) - 1]\n\
             let r_delay = t_out - t_in\n\
             let r_slew = t_upper - t_lower\n\
             echo \"RESULT {k} $&r_delay $&r_slew $&in_start $&in_end $&z_start $&z_end\"\n",
            stop = end + SETTLE,
            i = arc.node(),
            vi = vdd * if input_rise { th.input_rise } else { th.input_fall },
            vo = vdd * if edge.z_rise { th.output_rise } else { th.output_fall },
            vl = vdd * lower,
            vu = vdd * upper,
            in_edge = direction(input_rise),
            z_edge = direction(edge.z_rise),
        );
    }
    body += "quit\n.endc\n";
    let rows = run(b, arc, &format!("{CELL} {}, delay and slew of Z", arc.name()), &body, edges, 6);

    // Rails and edges
    let mut found = Vec::new();
    for (edge, row) in edges.iter().zip(rows) {
        let title = edge.title(arc);
        let input_rise = arc.input_rise(edge.z_rise);
        let [delay, swing, in_start, in_end, z_start, z_end] = row[..] else { unreachable!() };
        assert!(at_rail(vdd, in_start, !input_rise) && at_rail(vdd, in_end, input_rise), "{title}: the input goes from {in_start} V to {in_end} V");
        assert!(at_rail(vdd, z_start, !edge.z_rise) && at_rail(vdd, z_end, edge.z_rise), "{title}: Z goes from {z_start} V to {z_end} V");
        let slew = if edge.z_rise { swing } else { -swing } / th.slew_derate;
        assert!(delay > 0.0 && slew > 0.0, "{title}: delay {delay:e} s, slew {slew:e} s");
        found.push((delay * 1e9, slew * 1e9));
    }
    found
}

/// Energy of each edge in pJ at the net `load` pF that the edges stand
/// for: the supply's from the start of the input's ramp to WINDOW past
/// Z's 50% point, less the final state's leakage over that time and, for
/// Z rising, load·vdd². The final state is an operating point with the
/// input at its final level. Returns the energy with the supply energy and
/// the leakage energy in pJ.
fn energies(b: &Bench, arc: Arc, load: f64, edges: &[Edge]) -> Vec<(f64, f64, f64)> {
    let vdd = b.setup.corner.vdd;
    let (lines, start) = circuit(b, arc);
    let mut body = format!("{lines}.control\nset num_threads=1\n");
    let mut files = Vec::new();
    for (k, edge) in edges.iter().enumerate() {
        let (set, end) = set_edge(b, arc, start, edge);
        let supply = b.build.join(format!("supply_{k}.txt"));
        let output = b.build.join(format!("z_{k}.txt"));
        let last = if arc.input_rise(edge.z_rise) { vdd } else { 0.0 };
        body += &format!(
            "echo \"POINT {k}\"\n{set}tran {STEP:e} {stop:e} 0 {STEP:e}\nwrdata {} i(vvdd)\nwrdata {} v(z)\n\
             alter @v{i}[pwl] = [ 0 {last:e} 1 {last:e} ]\nop\nlet r_current = -i(vvdd)\nlet r_z = v(z)\necho \"RESULT {k} $&r_current $&r_z\"\n",
            supply.display(),
            output.display(),
            stop = end + WINDOW + SETTLE,
            i = arc.node(),
        );
        files.push((supply, output));
    }
    body += "quit\n.endc\n";
    let rows = run(b, arc, &format!("{CELL} {}, energy of Z at a net of {load} pF", arc.name()), &body, edges, 2);

    let mut found = Vec::new();
    for ((edge, row), (supply, output)) in edges.iter().zip(rows).zip(files) {
        let title = edge.title(arc);
        let current = common::wrdata(&supply);
        let levels = common::wrdata(&output);

        // Window from Z's 50% point
        let half = vdd / 2.0;
        let t50 = levels
            .windows(2)
            .filter(|w| w[0].0 >= start)
            .find(|w| if edge.z_rise { w[0].1 < half && w[1].1 >= half } else { w[0].1 > half && w[1].1 <= half })
            .map(|w| w[0].0 + (half - w[0].1) / (w[1].1 - w[0].1) * (w[1].0 - w[0].0))
            .unwrap_or_else(|| panic!("{title}: Z does not cross its 50% point"));
        let window_end = t50 + WINDOW;
        assert!(current.last().unwrap().0 > window_end, "{title}: the run stops before the window's end");
        let level_at = |t: f64| levels.iter().find(|(time, _)| *time >= t).map(|(_, v)| *v).unwrap();
        let (z_start, z_end) = (level_at(start), level_at(window_end));
        assert!(at_rail(vdd, z_start, !edge.z_rise) && at_rail(vdd, z_end, edge.z_rise), "{title}: Z goes from {z_start} V to {z_end} V");
        assert!(at_rail(vdd, row[1], edge.z_rise), "{title}: the final state holds Z at {} V", row[1]);

        // Supply charge from the input's start
        let mut charge = 0.0;
        for w in current.windows(2) {
            let ((t0, i0), (t1, i1)) = (w[0], w[1]);
            if t1 <= start || t0 >= window_end {
                continue;
            }
            let at = |t: f64| i0 + (t - t0) / (t1 - t0) * (i1 - i0);
            let (from, to) = (t0.max(start), t1.min(window_end));
            charge -= (to - from) * (at(from) + at(to)) / 2.0;
        }

        let leakage = vdd * row[0] * (window_end - start);
        let cv = if edge.z_rise { load * 1e-12 * vdd * vdd } else { 0.0 };
        found.push(((vdd * charge - leakage - cv) * 1e12, vdd * charge * 1e12, leakage * 1e12));
    }
    found
}

// Comparisons

/// Prints a table value against ngspice's, and returns a line where they
/// lie apart by more than the bound
fn compare(name: &str, table: f64, spice: f64, miss: bool, unit: &str, scale: f64) -> Option<String> {
    let error = (table - spice) / spice.abs();
    let line = format!("{name}: table {:.4} {unit}, ngspice {:.4} {unit}, {:+.2}%", table * scale, spice * scale, error * 100.0);
    eprintln!("{line}");
    miss.then_some(line)
}

fn report(what: &str, misses: &[String]) {
    assert!(misses.is_empty(), "{CELL} {what}: {} comparisons out of bounds:\n  {}", misses.len(), misses.join("\n  "));
}

/// Delay and slew tables of one arc at each point against runs with the
/// index less Z's own capacitance beside Z
fn check_timing(arc: Arc, tag: &str) {
    let library = library();
    let z = z_pin(&library);
    let own = Own::read(z);
    let group = timing(z, arc.related(), arc.timing_type());
    let kinds = [("cell_rise", true), ("rise_transition", true), ("cell_fall", false), ("fall_transition", false)];
    let tables: Vec<Table> = kinds.iter().map(|(kind, _)| table(group, kind, arc.name())).collect();
    for ((kind, _), table) in kinds.iter().zip(&tables) {
        for point in &POINTS {
            check_placed(arc.name(), kind, table, point);
        }
    }
    eprintln!("{CELL} Z: rise_capacitance {} pF, fall_capacitance {} pF", own.rise, own.fall);

    let runs: Vec<(&Point, Edge)> = POINTS
        .iter()
        .flat_map(|point| [true, false].map(|z_rise| (point, Edge { z_rise, slew: point.slew, beside: own.beside(point.load, z_rise) })))
        .collect();
    let edges: Vec<Edge> = runs.iter().map(|(_, edge)| *edge).collect();
    let b = bench(CELL, tag);
    let found = delays(&b, arc, &edges);
    let mut failures = Vec::new();
    for ((point, edge), (delay, slew)) in runs.iter().zip(found) {
        let at = format!("{} ({} ns, {} pF, {:.4} fF beside Z)", point.name, point.slew, point.load, edge.beside * 1e3);
        for (k, (kind, _)) in kinds.iter().enumerate().filter(|(_, (_, rise))| *rise == edge.z_rise) {
            let spice = if kind.starts_with("cell") { delay } else { slew };
            let value = tables[k].interpolate(point.slew, point.load);
            let miss = misses(spice, value, TIMING_SHARE * 100.0, TIMING_FLOOR);
            failures.extend(compare(&format!("{} {kind} at {at}", arc.name()), value, spice, miss, "ps", 1e3));
        }
    }
    report(&format!("{} tables", arc.name()), &failures);
}

#[test]
fn data_tables_of_z_agree_with_runs_at_their_net() {
    check_timing(Arc::Data, "znet-data");
}

#[test]
fn enable_tables_of_z_agree_with_runs_at_their_net() {
    check_timing(Arc::Enable, "znet-enable");
}

/// rise_power and fall_power of Z from A and from TE_B at one grid point
/// of the energy index, the net just above Z's rise_capacitance
#[test]
fn energy_tables_of_z_agree_with_runs_at_their_net() {
    let library = library();
    let z = z_pin(&library);
    let own = Own::read(z);
    let mut points = Vec::new();
    for arc in [Arc::Data, Arc::Enable] {
        let group = internal_power(z, arc.related());
        let name = format!("{} internal_power", arc.name());
        let rise = table(group, "rise_power", &name);
        let fall = table(group, "fall_power", &name);
        assert!(rise.index_1 == fall.index_1 && rise.index_2 == fall.index_2, "{CELL} {name}: rise_power and fall_power have other indexes");
        let slew = if on_grid(&rise.index_1, ENERGY_SLEW) {
            ENERGY_SLEW
        } else {
            *rise.index_1.iter().find(|s| **s > ENERGY_SLEW_FLOOR).unwrap_or_else(|| panic!("{CELL} {name}: no slew above {ENERGY_SLEW_FLOOR} ns"))
        };
        let load = *rise
            .index_2
            .iter()
            .find(|c| **c > own.rise + RESOLUTION)
            .unwrap_or_else(|| panic!("{CELL} {name}: no load above Z's rise_capacitance of {} pF", own.rise));
        eprintln!("{CELL} {name}: energy point {slew} ns, {load} pF, the load index just above Z's rise_capacitance of {} pF", own.rise);
        points.push((arc, slew, load, rise, fall));
    }

    let b = bench(CELL, "znet-energy");
    let mut failures = Vec::new();
    for (arc, slew, load, rise, fall) in &points {
        let edges = [true, false].map(|z_rise| Edge { z_rise, slew: *slew, beside: own.beside(*load, z_rise) });
        for (edge, (spice, supply, leakage)) in edges.iter().zip(energies(&b, *arc, *load, &edges)) {
            let (table, other, kind) = if edge.z_rise { (rise, fall, "rise_power") } else { (fall, rise, "fall_power") };
            let value = table.interpolate(*slew, *load);
            let name = format!("{} {kind} at {slew} ns, {load} pF ({:.4} fF beside Z)", arc.name(), edge.beside * 1e3);
            eprintln!("{name}: supply {supply:.6} pJ, leakage {leakage:.3e} pJ");
            let miss = |v: f64| (v - spice).abs() > ENERGY_SHARE * spice.abs();
            failures.extend(compare(&name, value, spice, miss(value), "fJ", 1e3));

            // Doubled and swapped tables miss
            let swapped = other.interpolate(*slew, *load);
            if !miss(2.0 * value) || !miss(swapped) {
                failures.push(format!(
                    "{name}: ngspice {:.4} fJ lies within {}% of twice the table, {:.4} fJ, or of the other edge's, {:.4} fJ",
                    spice * 1e3,
                    ENERGY_SHARE * 100.0,
                    2e3 * value,
                    swapped * 1e3
                ));
            }
        }
    }
    report("energy tables", &failures);
}
