use crate::kit::cells::{Arc, CellDef, Flop, Sense, SideState, TimingType, netlist_ports};
use crate::kit::grid::{Table, midpoints, misses};
use crate::kit::{self, Header, Kit};
use crate::characterise::measure::{ArcPoint, CellNet, HOLD, History, OwnCapacitance, Setup};
use crate::characterise::power::EnergyPoint;
use crate::kit::settings::{Refine, Settings};
use crate::run::spice::{Runner, Session, all_ok};
use crate::characterise::worst;
use crate::kit::extract;
use crate::run::{cache, deck};
use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, HashMap};
use std::path::Path;

/// Tables of one side state: cell_rise, cell_fall, rise_transition, fall_transition.
pub type Tables = [Table; 4];
pub const TABLE_NAMES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

pub struct ArcTables {
    pub related: String,
    pub pin: String,
    pub sense: Sense,
    pub timing: TimingType,
    /// Tables of each side state with its `when` and its own sense; empty
    /// for clock and three-state arcs, whose states each give one output edge
    pub states: Vec<(String, Sense, Tables)>,
    /// When-less groups: one a sense that the side states give, each the
    /// largest over the states of that sense
    pub defaults: Vec<(Sense, Tables)>,
    pub spread: f64,
    /// Digest of the decks behind the arc's tables
    pub decks: String,
}

pub struct CellResult {
    pub name: String,
    pub area: f64,
    pub inputs: Vec<(String, f64, f64)>,
    pub outputs: Vec<OutputPin>,
    pub arcs: Vec<ArcTables>,
    pub ff: Option<Flop>,
    /// Leakage power of each input state with its `when`, in nW
    pub leakage: Vec<(String, f64)>,
    pub power: Vec<ArcPower>,
    pub constraints: Option<crate::characterise::constraint::FlopConstraints>,
}

/// Internal energy of one arc, in pJ, on every other point of the arc's kit
/// grid: one side state with its `when`, or with none, the mean over the
/// states that give each output edge.
#[derive(Clone, Debug)]
pub struct ArcPower {
    pub related: String,
    pub pin: String,
    pub when: Option<String>,
    pub rise: Table,
    pub fall: Table,
    /// Digest of the decks behind both tables
    pub decks: String,
}

/// Every other entry of a kit index, with both ends: internal energy varies
/// slowly with slew and load, and the whole grid would cost as much again
/// as the delay tables.
pub fn energy_index(index: &[f64]) -> Vec<f64> {
    let mut out: Vec<f64> = index.iter().step_by(2).copied().collect();
    if let Some(last) = index.last() {
        if out.last() != Some(last) {
            out.push(*last);
        }
    }
    out
}

pub struct OutputPin {
    pub name: String,
    pub function: String,
    /// The last load index of the pin's arcs, in pF
    pub max_capacitance: f64,
    /// The last slew index of the pin's arcs, in ns
    pub max_transition: f64,
    pub three_state: Option<String>,
    /// Capacitance of a three-state output with its driver off
    pub capacitance: Option<DriverOff>,
}

/// Edge of a three-state output driven with its driver off, in ns. Inner
/// nodes of the output stack charge through on channels after a fast edge
/// has ended, so ebufn_2 Z reads 4.77 fF at the 0.12 ns middle of the index
/// and 5.25 fF at 20 ns with A high. A slow edge gives the settled charge.
pub const DRIVER_OFF_SLEW: f64 = 20.0;

/// A three-state output's capacitance with its driver off, in pF: the
/// largest over the driver-off states of each edge, and of the mean of both.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DriverOff {
    pub rise: f64,
    pub fall: f64,
    pub capacitance: f64,
}

impl DriverOff {
    /// Rise and fall of each driver-off state. The inner node of the output
    /// stack is connected or cut off by the data input, so the states differ
    /// by up to 3.7 times at one level of the output, and a bus sees
    /// whichever state the cell is in.
    pub fn largest(states: &[(f64, f64)]) -> Result<DriverOff> {
        if states.is_empty() {
            bail!("no driver-off state to take a capacitance from");
        }
        if let Some(bad) = states.iter().find(|(r, f)| !r.is_finite() || !f.is_finite()) {
            bail!("a driver-off capacitance is {bad:?}, not finite");
        }
        let largest = |values: Vec<f64>| -> Result<f64> { Ok(values[worst::slowest(&values)?]) };
        Ok(DriverOff {
            rise: largest(states.iter().map(|s| s.0).collect())?,
            fall: largest(states.iter().map(|s| s.1).collect())?,
            capacitance: largest(states.iter().map(|s| 0.5 * (s.0 + s.1)).collect())?,
        })
    }
}

type Key = (usize, bool, u64, u64);

struct ArcWork {
    cell: usize,
    arc: Arc,
    index_1: Vec<f64>,
    index_2: Vec<f64>,
    results: HashMap<Key, (f64, f64)>,
    /// Digests of the decks run for the arc
    decks: Vec<String>,
    /// Node voltages at the release of the output's hold, a side state of an enable arc
    histories: Vec<Option<History>>,
    /// Digests of the hold decks, which the energy decks start from too
    hold_decks: Vec<String>,
    /// The output pin's own capacitance, which the load index holds
    own: OwnCapacitance,
}

impl ArcWork {
    fn key(state: usize, rise: bool, slew: f64, load: f64) -> Key {
        (state, rise, slew.to_bits(), load.to_bits())
    }

    fn missing_grid(&self) -> Vec<(usize, Vec<ArcPoint>)> {
        let mut out = Vec::new();
        for state in 0..self.arc.states.len() {
            let mut points = Vec::new();
            for rise in self.arc.input_edges(state) {
                for &slew in &self.index_1 {
                    for &load in &self.index_2 {
                        if !self.results.contains_key(&Self::key(state, rise, slew, load)) {
                            points.push(ArcPoint { slew, load, input_rise: rise });
                        }
                    }
                }
            }
            if !points.is_empty() {
                out.push((state, points));
            }
        }
        out
    }

    /// Delay and slew tables of one state and input edge, on the current grid.
    fn tables(&self, state: usize, rise: bool) -> (Table, Table) {
        let mut delay = Vec::new();
        let mut slew = Vec::new();
        for &s in &self.index_1 {
            let (mut d_row, mut s_row) = (Vec::new(), Vec::new());
            for &l in &self.index_2 {
                let (d, t) = self.results[&Self::key(state, rise, s, l)];
                d_row.push(d);
                s_row.push(t);
            }
            delay.push(d_row);
            slew.push(s_row);
        }
        let table = |values| Table { index_1: self.index_1.clone(), index_2: self.index_2.clone(), values };
        (table(delay), table(slew))
    }

    /// The four Liberty tables of a clock or three-state arc, whose side
    /// states each give one output edge: at each point, the largest delay
    /// and the largest slew over the states of that output edge.
    fn edge_tables(&self) -> Result<Tables> {
        let mut out: Vec<(Table, Table)> = Vec::new();
        for output_rise in [true, false] {
            let states: Vec<(Table, Table)> = (0..self.arc.states.len())
                .filter_map(|k| {
                    let side = &self.arc.states[k];
                    let input = side.input_edge?;
                    ((input == side.positive) == output_rise).then(|| self.tables(k, input))
                })
                .collect();
            let Some(first) = states.first() else {
                bail!("no side state gives an output {}", crate::characterise::measure::edge(output_rise))
            };
            let (mut delay, mut slew) = first.clone();
            for i in 0..delay.values.len() {
                for j in 0..delay.values[i].len() {
                    let delays: Vec<f64> = states.iter().map(|(d, _)| d.values[i][j]).collect();
                    let slews: Vec<f64> = states.iter().map(|(_, s)| s.values[i][j]).collect();
                    delay.values[i][j] = delays[worst::slowest(&delays).with_context(|| format!("delay at index point {i}, {j}"))?];
                    slew.values[i][j] = slews[worst::slowest(&slews).with_context(|| format!("slew at index point {i}, {j}"))?];
                }
            }
            out.push((delay, slew));
        }
        let [(rise_delay, rise_slew), (fall_delay, fall_slew)] = <[(Table, Table); 2]>::try_from(out).unwrap();
        Ok([rise_delay, fall_delay, rise_slew, fall_slew])
    }

    /// The four Liberty tables of one state.
    fn liberty_tables(&self, state: usize) -> Tables {
        let positive = self.arc.states[state].positive;
        let (out_rise_delay, out_rise_slew) = self.tables(state, positive);
        let (out_fall_delay, out_fall_slew) = self.tables(state, !positive);
        [out_rise_delay, out_fall_delay, out_rise_slew, out_fall_slew]
    }
}

/// A point's cell, arc, side state and edges, for its error messages.
fn point_edges(cell: &str, arc: &Arc, state: usize, input_rise: bool) -> String {
    let side = &arc.states[state];
    format!(
        "{cell} {} to {}, side state {}, input {}, output {} expected",
        arc.related,
        arc.pin,
        side.label(),
        crate::characterise::measure::edge(input_rise),
        crate::characterise::measure::edge(input_rise == side.positive)
    )
}

/// A capacitance session's two points, rising edge first
fn capacitance_edges(describe: impl Fn(bool) -> String) -> [String; 2] {
    [describe(true), describe(false)]
}

/// The node voltages at the release of each enable arc's output, held for
/// `hold` seconds in the side state given: one hold session a state, run
/// together. Returns each history with the digest of its deck.
pub fn histories(runner: &Runner, setup: &Setup, requests: &[(&CellNet, &Arc, usize)], hold: f64) -> Result<Vec<(History, String)>> {
    let mut made = Vec::new();
    for (net, arc, state) in requests {
        made.push(setup.hold_session(net, arc, *state, hold)?);
    }
    read_histories(runner, requests, made)
}

/// Runs the hold sessions of `histories`, each with its nodes, and reads
/// one voltage a node. A node whose voltage is missing, garbled or out of
/// its bounds fails the run, named.
pub fn read_histories(runner: &Runner, requests: &[(&CellNet, &Arc, usize)], made: Vec<(Session, Vec<String>)>) -> Result<Vec<(History, String)>> {
    if made.len() != requests.len() {
        bail!("{} hold sessions for {} side states", made.len(), requests.len());
    }
    let (sessions, nodes): (Vec<Session>, Vec<Vec<String>>) = made.into_iter().unzip();
    let label = |k: usize| {
        let (net, arc, state) = requests[k];
        format!("hold of {} {} to {}, side state {}", net.def.name, arc.related, arc.pin, arc.states[state].label())
    };
    let results = runner.run("hold", &sessions);
    let rows = all_ok(&sessions, &results, &|k, i| format!("{}, node {}", label(k), nodes[k][i]))?;
    let mut out = Vec::new();
    for (k, row) in rows.iter().enumerate() {
        let history = History::read(&nodes[k], row).with_context(|| label(k))?;
        out.push((history, cache::hash_text(sessions[k].deck.as_bytes())));
    }
    Ok(out)
}

/// Holds the output of every enable arc before its edge, and keeps the
/// history of each side state for its arc and energy decks.
fn hold_outputs(runner: &Runner, setup: &Setup, nets: &[CellNet], work: &mut [ArcWork]) -> Result<()> {
    let mut owners = Vec::new();
    for (w, arc_work) in work.iter().enumerate() {
        if arc_work.arc.timing == TimingType::ThreeStateEnable {
            owners.extend((0..arc_work.arc.states.len()).map(|state| (w, state)));
        }
    }
    let requests: Vec<(&CellNet, &Arc, usize)> = owners.iter().map(|&(w, state)| (&nets[work[w].cell], &work[w].arc, state)).collect();
    let found = histories(runner, setup, &requests, HOLD)?;
    for ((w, state), (history, digest)) in owners.into_iter().zip(found) {
        work[w].histories[state] = Some(history);
        work[w].decks.push(digest.clone());
        work[w].hold_decks.push(digest);
    }
    Ok(())
}

/// Runs a batch of (arc, state, points) requests and stores the results.
fn simulate(
    runner: &Runner,
    setup: &Setup,
    nets: &[CellNet],
    work: &mut [ArcWork],
    requests: Vec<(usize, usize, Vec<ArcPoint>)>,
    label: &str,
) -> Result<()> {
    let mut sessions: Vec<Session> = Vec::new();
    let mut owners: Vec<(usize, usize, Vec<ArcPoint>)> = Vec::new();
    for (w, state, points) in requests {
        let arc_work = &work[w];
        let made = setup.arc_sessions(&nets[arc_work.cell], &arc_work.arc, state, &points, arc_work.own, arc_work.histories[state].as_ref())?;
        work[w].decks.extend(made.iter().map(|s| cache::hash_text(s.deck.as_bytes())));
        let mut offset = 0;
        for s in made {
            owners.push((w, state, points[offset..offset + s.points].to_vec()));
            offset += s.points;
            sessions.push(s);
        }
    }
    if sessions.is_empty() {
        return Ok(());
    }
    let results = runner.run(label, &sessions);
    let describe = |k: usize, i: usize| {
        let (w, state, points) = &owners[k];
        let p = points[i];
        let edges = point_edges(&nets[work[*w].cell].def.name, &work[*w].arc, *state, p.input_rise);
        format!("{edges}, slew {} ns, load {} pF", p.slew, p.load)
    };
    let rows = all_ok(&sessions, &results, &describe)?;
    for ((w, state, points), values) in owners.into_iter().zip(rows) {
        for (p, v) in points.iter().zip(values) {
            work[w]
                .results
                .insert(ArcWork::key(state, p.input_rise, p.slew, p.load), (v[0] * 1e9, v[1] * 1e9));
        }
    }
    Ok(())
}

/// A refinement midpoint that linear interpolation still misses when the
/// depth limit is reached.
#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub cell: String,
    pub related: String,
    pub pin: String,
    pub when: String,
    pub table: &'static str,
    pub slew: f64,
    pub load: f64,
    pub simulated: f64,
    pub interpolated: f64,
}

impl Miss {
    pub fn line(&self) -> String {
        format!(
            "{} {} to {}{} {} at slew {} ns, load {} pF: table {:.2} ps, ngspice {:.2} ps ({:+.2}%)",
            self.cell,
            self.related,
            self.pin,
            if self.when.is_empty() { String::new() } else { format!(" when {}", self.when) },
            self.table,
            self.slew,
            self.load,
            self.interpolated * 1e3,
            self.simulated * 1e3,
            100.0 * (self.interpolated - self.simulated) / self.simulated
        )
    }
}

/// Simulates the midpoints of each arc's pending intervals and returns, a
/// work item, the midpoints that interpolation misses with their tables.
fn probe(
    runner: &Runner,
    setup: &Setup,
    nets: &[CellNet],
    work: &mut [ArcWork],
    pending: &[(Vec<usize>, Vec<usize>)],
    refine: &Refine,
    label: &str,
) -> Result<Vec<Vec<(crate::kit::grid::Midpoint, Miss)>>> {
    let candidates: Vec<Vec<crate::kit::grid::Midpoint>> = work
        .iter()
        .zip(pending)
        .map(|(w, (p1, p2))| midpoints(&w.index_1, &w.index_2, p1, p2))
        .collect();
    let mut requests = Vec::new();
    for (w, list) in candidates.iter().enumerate() {
        for state in 0..work[w].arc.states.len() {
            let mut points = Vec::new();
            for m in list {
                for rise in work[w].arc.input_edges(state) {
                    points.push(ArcPoint { slew: m.slew, load: m.load, input_rise: rise });
                }
            }
            if !points.is_empty() {
                requests.push((w, state, points));
            }
        }
    }
    simulate(runner, setup, nets, work, requests, label)?;

    let ns = refine.ps * 1e-3;
    let mut found = Vec::new();
    for (w, list) in candidates.iter().enumerate() {
        let arc_work = &work[w];
        let mut misses_here = Vec::new();
        for state in 0..arc_work.arc.states.len() {
            let side = &arc_work.arc.states[state];
            for rise in arc_work.arc.input_edges(state) {
                let output_rise = rise == side.positive;
                let (delay, slew) = arc_work.tables(state, rise);
                for m in list {
                    let (d, s) = arc_work.results[&ArcWork::key(state, rise, m.slew, m.load)];
                    let checks = [
                        (if output_rise { "cell_rise" } else { "cell_fall" }, d, delay.interpolate(m.slew, m.load)),
                        (if output_rise { "rise_transition" } else { "fall_transition" }, s, slew.interpolate(m.slew, m.load)),
                    ];
                    for (table, simulated, interpolated) in checks {
                        if misses(simulated, interpolated, refine.percent, ns) {
                            misses_here.push((
                                *m,
                                Miss {
                                    cell: nets[arc_work.cell].def.name.clone(),
                                    related: arc_work.arc.related.clone(),
                                    pin: arc_work.arc.pin.clone(),
                                    when: side.when(),
                                    table,
                                    slew: m.slew,
                                    load: m.load,
                                    simulated,
                                    interpolated,
                                },
                            ));
                        }
                    }
                }
            }
        }
        found.push(misses_here);
    }
    Ok(found)
}

/// Adds index points where interpolation misses a midpoint, to the depth of
/// the settings, and then probes the intervals made at the last depth once
/// more. Returns the index points added and the misses that the depth limit
/// leaves.
fn refine(runner: &Runner, setup: &Setup, nets: &[CellNet], work: &mut [ArcWork], refine: &Refine) -> Result<(usize, Vec<Miss>)> {
    let mut pending: Vec<(Vec<usize>, Vec<usize>)> = work
        .iter()
        .map(|w| ((0..w.index_1.len() - 1).collect(), (0..w.index_2.len() - 1).collect()))
        .collect();
    let mut added = 0;
    for depth in 0..refine.depth {
        let found = probe(runner, setup, nets, work, &pending, refine, &format!("refine {}", depth + 1))?;
        for (w, misses_here) in found.into_iter().enumerate() {
            let mut insert_1 = Vec::new();
            let mut insert_2 = Vec::new();
            for (m, _) in misses_here {
                let list = if m.axis == 1 { &mut insert_1 } else { &mut insert_2 };
                if !list.contains(&m.interval) {
                    list.push(m.interval);
                }
            }
            pending[w] = (split(&mut work[w].index_1, insert_1), split(&mut work[w].index_2, insert_2));
            added += pending[w].0.len() / 2 + pending[w].1.len() / 2;
        }
        let mut requests = Vec::new();
        for (w, arc_work) in work.iter().enumerate() {
            for (state, points) in arc_work.missing_grid() {
                requests.push((w, state, points));
            }
        }
        simulate(runner, setup, nets, work, requests, &format!("grid {}", depth + 1))?;
    }

    // intervals made at the last depth are probed once more and not split
    let found = probe(runner, setup, nets, work, &pending, refine, "last depth")?;
    let left: Vec<Miss> = found.into_iter().flatten().map(|(_, miss)| miss).collect();
    Ok((added, left))
}

/// Inserts the midpoints of the given intervals and returns the new
/// intervals that they made.
fn split(index: &mut Vec<f64>, mut intervals: Vec<usize>) -> Vec<usize> {
    intervals.sort_unstable();
    let mut made = Vec::new();
    for (shift, k) in intervals.iter().enumerate() {
        let at = k + shift;
        let mid = 0.5 * (index[at] + index[at + 1]);
        index.insert(at + 1, mid);
        made.push(at);
        made.push(at + 1);
    }
    made
}

pub struct Options<'a> {
    pub root: &'a Path,
    pub build: &'a Path,
    pub corner: &'a str,
    pub jobs: usize,
    pub cells: Option<Vec<String>>,
    /// Index points to take as they are, with refinement off
    pub grids: Option<&'a Grids>,
}

/// Index points of a run's tables. A run given grids simulates exactly
/// these points and refines nothing, so that its tables pair point for
/// point with the run they came from. A table not named keeps its kit grid.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Grids {
    /// Delay and slew tables by cell, related pin, pin and timing type
    pub arcs: BTreeMap<[String; 4], (Vec<f64>, Vec<f64>)>,
    /// Internal power by cell, related pin and pin
    pub energy: BTreeMap<[String; 3], (Vec<f64>, Vec<f64>)>,
    /// Setup, hold and pulse width by cell, pin and timing type; a pulse
    /// width has no second index
    pub constraints: BTreeMap<[String; 3], (Vec<f64>, Vec<f64>)>,
}

impl Grids {
    /// The index points of every table of a run
    pub fn of(cells: &[CellResult]) -> Grids {
        let mut grids = Grids::default();
        for cell in cells {
            for arc in &cell.arcs {
                let t = &arc.defaults[0].1[0];
                let key = [cell.name.clone(), arc.related.clone(), arc.pin.clone(), arc.timing.liberty().to_string()];
                grids.arcs.insert(key, (t.index_1.clone(), t.index_2.clone()));
            }
            for power in &cell.power {
                let key = [cell.name.clone(), power.related.clone(), power.pin.clone()];
                grids.energy.insert(key, (power.rise.index_1.clone(), power.rise.index_2.clone()));
            }
            if let Some(flop) = &cell.constraints {
                let data = |kind: &str, t: &Table| ([cell.name.clone(), flop.data.clone(), kind.to_string()], (t.index_1.clone(), t.index_2.clone()));
                for (key, index) in [data("setup_rising", &flop.setup[0]), data("hold_rising", &flop.hold[0])] {
                    grids.constraints.insert(key, index);
                }
                let key = [cell.name.clone(), flop.clock.clone(), "min_pulse_width".to_string()];
                grids.constraints.insert(key, (flop.pulse_index.clone(), Vec::new()));
            }
        }
        grids
    }
}

/// One digest for a set of deck digests, whatever their order
pub fn deck_digest(decks: &[String]) -> String {
    let mut sorted = decks.to_vec();
    sorted.sort();
    cache::hash_text(sorted.join("\n").as_bytes())
}

/// Models, header and templates of one corner.
pub fn setup(settings: &Settings, root: &Path, corner: &str) -> Result<(Kit, Setup)> {
    let kit = Kit::open(&settings.kit)?;
    let corner = settings.corner(corner)?.clone();
    let header = Header::read(&kit.header())?;
    let models_file = corner.models.clone().unwrap_or_else(|| kit.models());
    let models = kit::expand_section(&models_file, &corner.section)?;
    let mut model_hashes = Vec::new();
    let mut model_files = vec![(models_file.clone(), cache::hash_file(&models_file)?)];
    for file in kit::model_files(&models)? {
        let hash = cache::hash_file(&file)?;
        model_hashes.push(format!("{} {hash}", file.display()));
        model_files.push((file, hash));
    }
    let decks = deck::Decks::load(&root.join("templates"))?;
    let setup = Setup {
        corner,
        header,
        models,
        model_hashes,
        models_file,
        model_files,
        decks,
        step_divisor: crate::characterise::measure::STEP_DIVISOR,
        fixed_step: None,
    };
    Ok((kit, setup))
}

/// A cell's description and extracted netlist. A netlist that ngspice
/// would read with a model's defaults is refused; one that departs from
/// the extraction manifest is read, and the departure recorded.
pub fn cell_net(root: &Path, build: &Path, name: &str) -> Result<CellNet> {
    let def = CellDef::load(&root.join("cells"), name)?;
    let netlist = std::fs::canonicalize(build.join(format!("extracted/{name}.spice")))
        .with_context(|| format!("cell {name} has no extracted netlist (run `jointdelaywatch extract` first)"))?;
    let ports = netlist_ports(&netlist, name)?;
    let text = std::fs::read_to_string(&netlist).with_context(|| format!("cannot read {}", netlist.display()))?;
    extract::check_devices(&text).with_context(|| format!("netlist {}", netlist.display()))?;
    let netlist_hash = cache::hash_text(text.as_bytes());
    let lumped = match text.lines().next().and_then(|l| l.rsplit_once(", mode ")).map(|(_, mode)| mode.trim()) {
        Some("c") => None,
        Some("rc") => {
            let path = build.join(format!("extracted/lumped/{name}.spice"));
            let path = std::fs::canonicalize(&path)
                .with_context(|| format!("rc netlist of {name} has no lumped netlist {} beside it (extract again)", path.display()))?;
            let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
            extract::check_devices(&text).with_context(|| format!("netlist {}", path.display()))?;
            let hash = cache::hash_text(text.as_bytes());
            Some((path, hash))
        }
        _ => bail!("netlist {} does not name its extraction mode on its first line", netlist.display()),
    };

    // Departures from the extraction manifest
    let mut files = vec![("netlist", netlist.as_path(), netlist_hash.as_str())];
    if let Some((path, hash)) = &lumped {
        files.push(("lumped", path.as_path(), hash.as_str()));
    }
    let departures = extract::departures(&build.join("extracted"), name, &files);
    Ok(CellNet { def, netlist, netlist_hash, ports, lumped, departures })
}

/// What a characterisation run gives: the cells and the facts of its summary.
pub struct Characterised {
    pub header: Header,
    pub cells: Vec<CellResult>,
    pub simulated: usize,
    /// Index points that refinement added
    pub added: usize,
    /// Midpoints that the depth limit of refinement leaves missed
    pub misses: Vec<Miss>,
    /// Cell, pin, input slew (ns) and output load (pF) of each capacitance
    pub capacitance_points: Vec<(String, String, f64, f64)>,
    /// Netlists read that depart from the extraction manifest
    pub departures: Vec<extract::Departure>,
    /// The energy point whose supply current at the window's end lies furthest above its final leakage
    pub energy_tail: Option<EnergyTail>,
    /// What the results depend on beyond the settings
    pub inputs: RunInputs,
}

/// Supply current of one energy point at the window's end and at the final state's operating point, in A
#[derive(Clone, Debug)]
pub struct EnergyTail {
    pub point: String,
    pub current: f64,
    pub leakage: f64,
}

impl EnergyTail {
    pub fn line(&self) -> String {
        format!(
            "energy window end current {:.4} nA against a final leakage of {:.4} nA ({})",
            self.current * 1e9,
            self.leakage * 1e9,
            self.point
        )
    }
}

/// Session and point of the energy rows whose supply current at the
/// window's end lies furthest above the final leakage, the first of equals
pub fn largest_tail(rows: &[Vec<Vec<f64>>]) -> Option<(usize, usize)> {
    let mut best: Option<((usize, usize), f64)> = None;
    for (k, values) in rows.iter().enumerate() {
        for (i, v) in values.iter().enumerate() {
            let excess = v[5] - v[6];
            if best.is_none_or(|(_, b)| excess > b) {
                best = Some(((k, i), excess));
            }
        }
    }
    best.map(|(at, _)| at)
}

/// The files and the simulator behind a run's results
#[derive(Clone, Debug)]
pub struct RunInputs {
    /// The model library whose section the decks load
    pub models: std::path::PathBuf,
    /// It and every model file that the section reads, with its SHA-256
    pub model_files: Vec<(std::path::PathBuf, String)>,
    /// The kit Liberty whose header and index grids were read, with its SHA-256
    pub header: (std::path::PathBuf, String),
    /// Deck templates by file name, with their SHA-256
    pub templates: Vec<(String, String)>,
    /// Cell, SHA-256 of its netlist, and of its lumped netlist beside an rc one
    pub netlists: Vec<(String, String, Option<String>)>,
    pub simulator: crate::run::spice::Simulator,
}

pub fn characterise(settings: &Settings, opts: &Options) -> Result<Characterised> {
    let (kit, setup) = setup(settings, opts.root, opts.corner)?;
    let header = setup.header.clone();
    let names = opts.cells.clone().unwrap_or_else(|| settings.cells.clone());
    let mut nets = Vec::new();
    for name in &names {
        nets.push(cell_net(opts.root, opts.build, name)?);
    }
    for departure in nets.iter().flat_map(|net| &net.departures) {
        eprintln!("{}", departure.line());
    }

    let runner = Runner::new(opts.build, opts.jobs)?;
    let mut work = Vec::new();
    for (c, net) in nets.iter().enumerate() {
        for arc in net.def.arcs()? {
            let key = [net.def.name.clone(), arc.related.clone(), arc.pin.clone(), arc.timing.liberty().to_string()];
            let (index_1, index_2) = match opts.grids.and_then(|g| g.arcs.get(&key)) {
                Some(given) => given.clone(),
                None => header.arc_grid(&net.def.name, &arc.related, &arc.pin)?,
            };
            let histories = vec![None; arc.states.len()];
            work.push(ArcWork {
                cell: c,
                arc,
                index_1,
                index_2,
                results: HashMap::new(),
                decks: Vec::new(),
                histories,
                hold_decks: Vec::new(),
                own: OwnCapacitance::NONE,
            });
        }
    }

    // Pin capacitance, one session a pin
    let mut cap_sessions = Vec::new();
    let mut cap_owner: Vec<(usize, String, [String; 2])> = Vec::new();
    let mut capacitance_points = Vec::new();
    for (c, net) in nets.iter().enumerate() {
        let name = &net.def.name;
        for pin in &net.def.inputs {
            let combinational = work.iter().find(|w| w.cell == c && &w.arc.related == pin && w.arc.timing == TimingType::Combinational);
            let session = if let Some(first) = combinational {
                let (slew, load) = kit_capacitance_point(&header, name, &first.arc)?;
                capacitance_points.push((name.clone(), pin.clone(), slew, load));
                cap_owner.push((c, pin.clone(), capacitance_edges(|rise| point_edges(name, &first.arc, 0, rise))));
                setup.capacitance_session(net, &first.arc, 0, slew, load)?
            } else {
                // clock, enable and data pins: the other inputs low (a flop's
                // clock too, so its master follows D), and the output loaded
                let Some(first) = work.iter().find(|w| w.cell == c && (&w.arc.related == pin || net.def.clock() == Some(w.arc.related.as_str()))) else {
                    bail!("cell {name}: input {pin} reaches no output")
                };
                let (slew, load) = kit_capacitance_point(&header, name, &first.arc)?;
                let side = low_inputs(&net.def, &[pin]);
                capacitance_points.push((name.clone(), pin.clone(), slew, load));
                let base = format!("capacitance of {name} {pin}, side state {}, output {} loaded", side.label(), first.arc.pin);
                cap_owner.push((c, pin.clone(), capacitance_edges(|rise| format!("{base}, input {}", crate::characterise::measure::edge(rise)))));
                setup.pin_capacitance_session(net, pin, &side, Some((&first.arc.pin, None)), slew, load)?
            };
            cap_sessions.push(session);
        }
        for out in net.def.outputs.iter().filter(|o| o.three_state.is_some()) {
            if work.iter().all(|w| w.cell != c || w.arc.pin != out.name) {
                bail!("cell {name}: three-state output {} has no arc", out.name)
            }
            capacitance_points.push((name.clone(), out.name.clone(), DRIVER_OFF_SLEW, 0.0));
            for side in disabled_inputs(&net.def, out)? {
                let base = format!("capacitance of {name} {} with its driver off ({})", out.name, side.label());
                cap_owner.push((c, out.name.clone(), capacitance_edges(|rise| format!("{base}, {} {}", out.name, crate::characterise::measure::edge(rise)))));
                cap_sessions.push(setup.pin_capacitance_session(net, &out.name, &side, None, DRIVER_OFF_SLEW, 0.0)?);
            }
        }
    }
    let cap_results = runner.run("capacitance", &cap_sessions);
    let describe = |k: usize, i: usize| cap_owner[k].2[i].clone();
    let caps = all_ok(&cap_sessions, &cap_results, &describe)?;

    // Three-state outputs: driver-off capacitance, which their load index holds
    let driver_off = |c: usize, pin: &str| {
        let states: Vec<(f64, f64)> = cap_owner
            .iter()
            .zip(&caps)
            .filter(|((owner, p, _), _)| *owner == c && p == pin)
            .map(|(_, rows)| (rows[0][0] * 1e12, rows[1][0] * 1e12))
            .collect();
        DriverOff::largest(&states).with_context(|| format!("{} {pin}", nets[c].def.name))
    };
    for arc_work in work.iter_mut() {
        let def = &nets[arc_work.cell].def;
        if !def.outputs.iter().any(|o| o.name == arc_work.arc.pin && o.three_state.is_some()) {
            continue;
        }
        let pin = driver_off(arc_work.cell, &arc_work.arc.pin)?;
        arc_work.own = OwnCapacitance::new(pin.rise, pin.fall)?;
        let arc = &arc_work.arc;
        let key = [def.name.clone(), arc.related.clone(), arc.pin.clone(), arc.timing.liberty().to_string()];
        let given = opts.grids.is_some_and(|g| g.arcs.contains_key(&key));
        if !given && arc.timing != TimingType::ThreeStateDisable {
            let context = || format!("{} {} to {}", def.name, arc.related, arc.pin);
            arc_work.index_2 = arc_work.own.index(&arc_work.index_2).with_context(context)?;
        }
    }

    // Output held before each enable edge, one session a side state
    hold_outputs(&runner, &setup, &nets, &mut work)?;

    let requests = work
        .iter()
        .enumerate()
        .flat_map(|(w, a)| a.missing_grid().into_iter().map(move |(s, p)| (w, s, p)))
        .collect();
    simulate(&runner, &setup, &nets, &mut work, requests, "grid")?;
    let (added, misses) = match opts.grids {
        Some(_) => (0, Vec::new()),
        None => {
            let refined = refine(&runner, &setup, &nets, &mut work, &settings.refine)?;
            eprintln!("refinement added {} index points", refined.0);
            refined
        }
    };
    for miss in &misses {
        eprintln!("refinement miss left by the depth limit: {}", miss.line());
    }

    // Leakage, one session a cell
    let leakage_sessions: Vec<Session> = nets.iter().map(|net| setup.leakage_session(net)).collect::<Result<_>>()?;
    let leakage_results = runner.run("leakage", &leakage_sessions);
    let leakage_rows = all_ok(&leakage_sessions, &leakage_results, &|k, i| {
        let def = &nets[k].def;
        format!("leakage of {} in state {}", def.name, crate::characterise::power::state_when(&crate::characterise::power::leakage_states(def)[i]))
    })?;

    // Internal energy on each arc's energy grid
    let (energy, energy_tail) = energy_tables(&runner, &setup, &nets, &work, opts.grids)?;
    if let Some(tail) = &energy_tail {
        eprintln!("{}", tail.line());
    }

    // Setup, hold and pulse width of each flip-flop
    let mut constraints = Vec::new();
    for net in &nets {
        let flop = match net.def.ff {
            Some(_) => Some(crate::characterise::constraint::characterise(&setup, &runner, net, opts.grids).with_context(|| format!("constraints of {}", net.def.name))?),
            None => None,
        };
        constraints.push(flop);
    }

    let mut cells = Vec::new();
    for (c, net) in nets.iter().enumerate() {
        let name = &net.def.name;
        let capacitance = |pin: &str| {
            cap_owner.iter().zip(&caps).find(|((owner, p, _), _)| *owner == c && p == pin).map(|(_, rows)| (rows[0][0] * 1e12, rows[1][0] * 1e12))
        };
        let inputs = net.def.inputs.iter().map(|pin| {
            let (rise, fall) = capacitance(pin).expect("every input has a capacitance session");
            (pin.clone(), rise, fall)
        }).collect();
        let mut arcs = Vec::new();
        for w in work.iter().filter(|w| w.cell == c) {
            let context = || format!("{name} {} to {}", w.arc.related, w.arc.pin);
            let table = if w.arc.timing == TimingType::Combinational {
                let states: Vec<(String, Sense, Tables)> = (0..w.arc.states.len())
                    .map(|s| {
                        let sense = if w.arc.states[s].positive { Sense::Positive } else { Sense::Negative };
                        (w.arc.states[s].when(), sense, w.liberty_tables(s))
                    })
                    .collect();
                let defaults = slowest_by_sense(&states).with_context(context)?;
                let plain: Vec<(String, Tables)> = states.iter().map(|(when, _, t)| (when.clone(), t.clone())).collect();
                let spread = (0..4)
                    .map(|t| worst::spread(&plain.iter().map(|(_, tables)| tables[t].values.clone()).collect::<Vec<_>>()))
                    .fold(0.0, f64::max);
                ArcTables { related: w.arc.related.clone(), pin: w.arc.pin.clone(), sense: w.arc.sense, timing: w.arc.timing, states, defaults, spread, decks: deck_digest(&w.decks) }
            } else {
                let tables = w.edge_tables().with_context(context)?;
                ArcTables {
                    related: w.arc.related.clone(),
                    pin: w.arc.pin.clone(),
                    sense: w.arc.sense,
                    timing: w.arc.timing,
                    states: Vec::new(),
                    defaults: vec![(w.arc.sense, tables)],
                    spread: 0.0,
                    decks: deck_digest(&w.decks),
                }
            };
            arcs.push(table);
        }
        let outputs = net
            .def
            .outputs
            .iter()
            .map(|o| {
                let arcs = || work.iter().filter(|w| w.cell == c && w.arc.pin == o.name);
                Ok(OutputPin {
                    name: o.name.clone(),
                    function: o.function.clone(),
                    max_capacitance: arcs().map(|w| *w.index_2.last().unwrap()).fold(0.0, f64::max),
                    max_transition: arcs().map(|w| *w.index_1.last().unwrap()).fold(0.0, f64::max),
                    three_state: o.three_state.clone(),
                    capacitance: o.three_state.as_ref().map(|_| driver_off(c, &o.name)).transpose()?,
                })
            })
            .collect::<Result<_>>()?;
        cells.push(CellResult {
            name: name.clone(),
            area: kit::lef_area(&kit.lef(), name)?,
            inputs,
            outputs,
            arcs,
            ff: net.def.ff.clone(),
            leakage: crate::characterise::power::leakage_states(&net.def)
                .iter()
                .zip(&leakage_rows[c])
                .map(|(state, row)| (crate::characterise::power::state_when(state), row[0]))
                .collect(),
            power: energy.iter().filter(|(w, _)| work[*w].cell == c).map(|(_, p)| p.clone()).collect(),
            constraints: constraints[c].take(),
        });
    }
    let simulated = *runner.simulated.lock().unwrap();
    let departures = nets.iter().flat_map(|net| net.departures.clone()).collect();
    let inputs = RunInputs {
        models: setup.models_file.clone(),
        model_files: setup.model_files.clone(),
        header: (kit.header(), cache::hash_file(&kit.header())?),
        templates: setup.decks.hashes.clone(),
        netlists: nets.iter().map(|n| (n.def.name.clone(), n.netlist_hash.clone(), n.lumped.as_ref().map(|(_, h)| h.clone()))).collect(),
        simulator: runner.simulator.clone(),
    };
    Ok(Characterised { header, cells, simulated, added, misses, capacitance_points, departures, energy_tail, inputs })
}

/// Energy of every arc but the disable arcs, on the grid given or every
/// other point of the arc's kit grid, both edges of each side state.
/// Returns the work item of each table.
fn energy_tables(
    runner: &Runner,
    setup: &Setup,
    nets: &[CellNet],
    work: &[ArcWork],
    given: Option<&Grids>,
) -> Result<(Vec<(usize, ArcPower)>, Option<EnergyTail>)> {
    let mut sessions = Vec::new();
    let mut owners: Vec<(usize, usize, Vec<EnergyPoint>)> = Vec::new();
    let mut grids = Vec::new();
    let mut decks: Vec<Vec<String>> = work.iter().map(|w| w.hold_decks.clone()).collect();
    for (w, arc_work) in work.iter().enumerate() {
        let net = &nets[arc_work.cell];
        let key = [net.def.name.clone(), arc_work.arc.related.clone(), arc_work.arc.pin.clone()];
        let grid = match given.and_then(|g| g.energy.get(&key)) {
            Some(index) => index.clone(),
            None => {
                let (slews, loads) = setup.header.arc_grid(&net.def.name, &arc_work.arc.related, &arc_work.arc.pin)?;
                (energy_index(&slews), arc_work.own.index(&energy_index(&loads))?)
            }
        };
        if arc_work.arc.timing != TimingType::ThreeStateDisable {
            for state in 0..arc_work.arc.states.len() {
                let mut points = Vec::new();
                for input_rise in arc_work.arc.input_edges(state) {
                    for &slew in &grid.0 {
                        for &load in &grid.1 {
                            points.push(EnergyPoint { slew, load, input_rise });
                        }
                    }
                }
                let made = setup.energy_sessions(net, &arc_work.arc, state, &points, arc_work.own, arc_work.histories[state].as_ref())?;
                decks[w].extend(made.iter().map(|s| cache::hash_text(s.deck.as_bytes())));
                let mut offset = 0;
                for session in made {
                    owners.push((w, state, points[offset..offset + session.points].to_vec()));
                    offset += session.points;
                    sessions.push(session);
                }
            }
        }
        grids.push(grid);
    }
    let results = runner.run("energy", &sessions);
    let describe = |k: usize, i: usize| {
        let (w, state, points) = &owners[k];
        let p = points[i];
        let edges = point_edges(&nets[work[*w].cell].def.name, &work[*w].arc, *state, p.input_rise);
        format!("energy of {edges}, slew {} ns, load {} pF", p.slew, p.load)
    };
    let rows = all_ok(&sessions, &results, &describe)?;

    let tail = largest_tail(&rows).map(|(k, i)| EnergyTail { point: describe(k, i), current: rows[k][i][5], leakage: rows[k][i][6] });

    // A combinational arc of several side states gets one group a state.
    // Clock and enable arcs give one output edge a state, so their states
    // share one group.
    let per_state = |w: usize| work[w].arc.timing == TimingType::Combinational && work[w].arc.states.len() > 1;

    // sums and counts of each output edge at each point, with an event
    // that flips several outputs split between their groups
    let mut sums: HashMap<(usize, Option<usize>, bool, u64, u64), (f64, usize)> = HashMap::new();
    for ((w, state, points), values) in owners.iter().zip(rows) {
        let side = &work[*w].arc.states[*state];
        let group = per_state(*w).then_some(*state);
        let share = crate::characterise::power::event_share(&nets[work[*w].cell].def, &work[*w].arc, *state)?;
        for (p, v) in points.iter().zip(values) {
            let entry = sums.entry((*w, group, p.input_rise == side.positive, p.slew.to_bits(), p.load.to_bits())).or_insert((0.0, 0));
            entry.0 += v[0] * share;
            entry.1 += 1;
        }
    }
    let mut out = Vec::new();
    for (w, arc_work) in work.iter().enumerate() {
        if arc_work.arc.timing == TimingType::ThreeStateDisable {
            continue;
        }
        let (slews, loads) = &grids[w];
        let table = |group: Option<usize>, rise: bool| -> Result<Table> {
            let mut values = Vec::new();
            for &slew in slews {
                let mut row = Vec::new();
                for &load in loads {
                    let Some((sum, count)) = sums.get(&(w, group, rise, slew.to_bits(), load.to_bits())) else {
                        bail!("no energy of an output {} at slew {slew} ns, load {load} pF", crate::characterise::measure::edge(rise))
                    };
                    row.push(sum / *count as f64);
                }
                values.push(row);
            }
            Ok(Table { index_1: slews.clone(), index_2: loads.clone(), values })
        };
        let name = &nets[arc_work.cell].def.name;
        let groups: Vec<Option<usize>> = if per_state(w) { (0..arc_work.arc.states.len()).map(Some).collect() } else { vec![None] };
        for group in groups {
            let context = || format!("{name} {} to {}", arc_work.arc.related, arc_work.arc.pin);
            out.push((
                w,
                ArcPower {
                    related: arc_work.arc.related.clone(),
                    pin: arc_work.arc.pin.clone(),
                    when: group.map(|k| arc_work.arc.states[k].when()),
                    rise: table(group, true).with_context(context)?,
                    fall: table(group, false).with_context(context)?,
                    decks: deck_digest(&decks[w]),
                },
            ));
        }
    }
    Ok((out, tail))
}

/// Every input low but those named.
fn low_inputs(cell: &CellDef, except: &[&String]) -> SideState {
    let levels = cell.inputs.iter().filter(|p| !except.contains(p)).map(|p| (p.clone(), false)).collect();
    SideState { levels, positive: true, input_edge: None }
}

/// Input states that turn a three-state output's driver off: every level
/// combination, in pin order, at which its three_state is true.
fn disabled_inputs(cell: &CellDef, output: &crate::kit::cells::Output) -> Result<Vec<SideState>> {
    let enable = crate::kit::cells::Expr::parse(output.three_state.as_deref().unwrap_or("0"))?;
    let pins: Vec<&String> = cell.inputs.iter().collect();
    let mut states = Vec::new();
    for code in 0..(1u32 << pins.len()) {
        let levels: Vec<(String, bool)> = pins.iter().enumerate().map(|(k, p)| ((*p).clone(), code >> (pins.len() - 1 - k) & 1 == 1)).collect();
        if enable.eval(&|name| levels.iter().find(|(n, _)| n == name).is_some_and(|(_, v)| *v)) {
            states.push(SideState { levels, positive: true, input_edge: None });
        }
    }
    if states.is_empty() {
        bail!("cell {}: no input state turns the driver of {} off", cell.name, output.name)
    }
    Ok(states)
}

/// The text of a run's summary.
pub fn summary(run: &Characterised, library: &Path, seconds: f64, jobs: usize) -> String {
    let mut out = format!(
        "library {}\ncells {}\npoints simulated {}\nwall time {seconds:.1} s on {jobs} workers\nindex points added by refinement {}\n",
        library.display(),
        run.cells.len(),
        run.simulated,
        run.added
    );
    out.push_str(&format!("refinement misses left by the depth limit {}\n", run.misses.len()));
    for miss in &run.misses {
        out.push_str(&format!("  {}\n", miss.line()));
    }
    for (cell, pin, slew, load) in &run.capacitance_points {
        out.push_str(&format!("capacitance of {cell} {pin} at slew {slew} ns, load {load} pF\n"));
    }
    if let Some(tail) = &run.energy_tail {
        out.push_str(&format!("{}\n", tail.line()));
    }
    if !run.departures.is_empty() {
        out.push_str(&format!("netlists that depart from their extraction manifest {}\n", run.departures.len()));
        for departure in &run.departures {
            out.push_str(&format!("  {}\n", departure.line()));
        }
    }
    out
}

/// The point of `capacitance_point` on an arc's kit grid, whatever grid
/// the run was given
fn kit_capacitance_point(header: &Header, cell: &str, arc: &Arc) -> Result<(f64, f64)> {
    let (index_1, index_2) = header.arc_grid(cell, &arc.related, &arc.pin)?;
    Ok(capacitance_point(&index_1, &index_2))
}

/// The input slew and output load at which a pin's capacitance is taken:
/// the middle entries of its first arc's kit index.
pub fn capacitance_point(index_1: &[f64], index_2: &[f64]) -> (f64, f64) {
    (index_1[index_1.len() / 2], index_2[index_2.len() / 2])
}

/// The when-less tables: at each point, each table's largest value over
/// the side states, so that a delay and a transition may come from
/// different states.
pub fn slowest_tables(states: &[(String, Tables)]) -> Result<Tables> {
    let Some(first) = states.first() else { bail!("an arc has no side state") };
    let mut out = first.1.clone();
    for (k, table) in out.iter_mut().enumerate() {
        for i in 0..table.values.len() {
            for j in 0..table.values[i].len() {
                let values: Vec<f64> = states.iter().map(|(_, t)| t[k].values[i][j]).collect();
                let pick = worst::slowest(&values).with_context(|| format!("{} at index point {i}, {j}", TABLE_NAMES[k]))?;
                table.values[i][j] = values[pick];
            }
        }
    }
    Ok(out)
}

/// The when-less groups of a combinational arc: the states of each sense
/// on their own, so that a table applied to one input edge never holds a
/// value of the other sense. Positive first.
pub fn slowest_by_sense(states: &[(String, Sense, Tables)]) -> Result<Vec<(Sense, Tables)>> {
    let mut out = Vec::new();
    for sense in [Sense::Positive, Sense::Negative] {
        let own: Vec<(String, Tables)> = states.iter().filter(|(_, s, _)| *s == sense).map(|(when, _, t)| (when.clone(), t.clone())).collect();
        if !own.is_empty() {
            out.push((sense, slowest_tables(&own).with_context(|| format!("states of {} sense", sense.liberty()))?));
        }
    }
    if out.is_empty() {
        bail!("an arc has no side state of either sense");
    }
    Ok(out)
}

/// Largest error of the step control against its reference, in percent.
pub const STEP_BOUND_PERCENT: f64 = 1.0;

/// Fails when a cell's worst step-control error is past the bound, naming
/// every such cell.
pub fn step_verdict(worsts: &[(String, f64)], bound_percent: f64) -> Result<()> {
    if worsts.is_empty() {
        bail!("step-check compared no point");
    }
    let past: Vec<String> = worsts
        .iter()
        .filter(|(_, e)| !e.is_finite() || e.abs() > bound_percent)
        .map(|(cell, e)| format!("{cell} {e:.2}%"))
        .collect();
    if !past.is_empty() {
        bail!("step control misses its reference by more than {bound_percent}%: {}", past.join(", "));
    }
    Ok(())
}

/// Runs the four corner points of each arc's grid, both input edges, with
/// the bench's step control and with a reference of reltol 1e-6 and a fixed
/// 1 ps maximum step, prints the error of each point, and fails when a
/// cell's worst error is past STEP_BOUND_PERCENT.
pub fn step_check(settings: &Settings, root: &Path, build: &Path, corner: &str, cells: &[String], jobs: usize) -> Result<()> {
    let (_, ours) = setup(settings, root, corner)?;
    let (_, mut reference) = setup(settings, root, corner)?;
    reference.corner.options.insert("reltol".into(), "1e-6".into());
    reference.fixed_step = Some(1e-12);
    let runner = Runner::new(build, jobs)?;
    println!("| cell | arc | input | slew (ns) | load (pF) | delay (ps) | reference (ps) | error (%) | output slew (ps) | reference (ps) | error (%) |");
    println!("|---|---|---|---|---|---|---|---|---|---|---|");
    let mut worsts = Vec::new();
    for name in cells {
        let net = cell_net(root, build, name)?;
        let mut worst: f64 = 0.0;
        let mut compared = 0;
        for arc in net.def.arcs()? {
            let (slews, loads) = ours.header.arc_grid(name, &arc.related, &arc.pin)?;
            let mut points = Vec::new();
            for rise in [true, false] {
                for slew in [slews[0], *slews.last().unwrap()] {
                    for load in [loads[0], *loads.last().unwrap()] {
                        points.push(ArcPoint { slew, load, input_rise: rise });
                    }
                }
            }
            let (ours_history, reference_history) = match arc.timing {
                TimingType::ThreeStateEnable => {
                    let [(a, _)] = <[_; 1]>::try_from(histories(&runner, &ours, &[(&net, &arc, 0)], HOLD)?).unwrap();
                    let [(b, _)] = <[_; 1]>::try_from(histories(&runner, &reference, &[(&net, &arc, 0)], HOLD)?).unwrap();
                    (Some(a), Some(b))
                }
                _ => (None, None),
            };
            let bench = ours.arc_sessions(&net, &arc, 0, &points, OwnCapacitance::NONE, ours_history.as_ref())?;
            let refs = reference.arc_sessions(&net, &arc, 0, &points, OwnCapacitance::NONE, reference_history.as_ref())?;
            let describe = |_: usize, i: usize| format!("{:?}", points[i]);
            let a = all_ok(&bench, &runner.run("step", &bench), &describe)?;
            let b = all_ok(&refs, &runner.run("reference", &refs), &describe)?;
            for ((p, x), y) in points.iter().zip(a.concat()).zip(b.concat()) {
                let errors = [100.0 * (x[0] - y[0]) / y[0], 100.0 * (x[1] - y[1]) / y[1]];
                if errors.iter().any(|e| !e.is_finite()) {
                    bail!("{name} {} to {}: step-check error is not finite at {p:?}", arc.related, arc.pin);
                }
                worst = errors.iter().fold(worst, |w, e| w.max(e.abs()));
                compared += 1;
                println!(
                    "| {} | {} to {} | {} | {} | {} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} |",
                    name.trim_start_matches("sky130_fd_sc_hd__"),
                    arc.related,
                    arc.pin,
                    if p.input_rise { "rise" } else { "fall" },
                    p.slew,
                    p.load,
                    x[0] * 1e12,
                    y[0] * 1e12,
                    errors[0],
                    x[1] * 1e12,
                    y[1] * 1e12,
                    errors[1]
                );
            }
        }
        if compared == 0 {
            bail!("{name}: step-check compared no point");
        }
        worsts.push((name.clone(), worst));
    }
    for (name, worst) in &worsts {
        println!("\n{name}: worst error {worst:.2}%");
    }
    step_verdict(&worsts, STEP_BOUND_PERCENT)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::cells::SideState;

    fn table(values: Vec<Vec<f64>>) -> Table {
        Table { index_1: vec![0.01, 0.1], index_2: vec![0.001, 0.01], values }
    }

    fn state(name: &str, rise_delay: f64, fall_delay: f64, rise_slew: f64) -> (String, Tables) {
        (
            name.into(),
            [
                table(vec![vec![rise_delay, 0.2], vec![0.3, 0.4]]),
                table(vec![vec![fall_delay, 0.2], vec![0.3, 0.4]]),
                table(vec![vec![rise_slew, 0.5], vec![0.5, 0.5]]),
                table(vec![vec![0.5, 0.5], vec![0.5, 0.5]]),
            ],
        )
    }

    #[test]
    fn a_capacitance_point_names_each_edge_once() {
        let nand = crate::kit::cells::CellDef {
            name: "nand".into(),
            inputs: vec!["A".into(), "B".into()],
            outputs: vec![crate::kit::cells::Output { name: "Y".into(), function: "!(A&B)".into(), three_state: None }],
            ff: None,
        };
        let arc = &nand.arcs().unwrap()[0];
        let [rise, fall] = capacitance_edges(|rise| point_edges("nand", arc, 0, rise));
        assert!(rise.contains("input rise, output fall expected") && !rise.contains("input fall"), "{rise}");
        assert!(fall.contains("input fall, output rise expected") && !fall.contains("input rise"), "{fall}");
    }

    #[test]
    fn each_table_takes_its_own_largest_state_in_both_orders() {
        // the slower delay comes with the faster transition
        let fast = state("fast", 0.10, 0.12, 0.08);
        let slow = state("slow", 0.15, 0.11, 0.05);
        for states in [vec![fast.clone(), slow.clone()], vec![slow.clone(), fast.clone()]] {
            let t = slowest_tables(&states).unwrap();
            assert_eq!(t[0].values[0][0], 0.15);
            assert_eq!(t[2].values[0][0], 0.08, "rise_transition of the faster state");
            assert_eq!(t[1].values[0][0], 0.12);
        }
    }

    /// Two states whose order changes inside the table, differently for
    /// each of the four tables, with every corner distinct.
    #[test]
    fn worst_state_that_changes_inside_the_table() {
        let a = (
            "a".to_string(),
            [
                table(vec![vec![0.10, 0.21], vec![0.32, 0.40]]),
                table(vec![vec![0.11, 0.19], vec![0.35, 0.44]]),
                table(vec![vec![0.05, 0.09], vec![0.14, 0.30]]),
                table(vec![vec![0.07, 0.12], vec![0.15, 0.26]]),
            ],
        );
        let b = (
            "b".to_string(),
            [
                table(vec![vec![0.12, 0.20], vec![0.31, 0.42]]),
                table(vec![vec![0.10, 0.22], vec![0.33, 0.45]]),
                table(vec![vec![0.06, 0.08], vec![0.16, 0.28]]),
                table(vec![vec![0.06, 0.13], vec![0.17, 0.25]]),
            ],
        );
        let want = [
            vec![vec![0.12, 0.21], vec![0.32, 0.42]],
            vec![vec![0.11, 0.22], vec![0.35, 0.45]],
            vec![vec![0.06, 0.09], vec![0.16, 0.30]],
            vec![vec![0.07, 0.13], vec![0.17, 0.26]],
        ];
        for states in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let t = slowest_tables(&states).unwrap();
            for k in 0..4 {
                assert_eq!(t[k].values, want[k], "{}", TABLE_NAMES[k]);
            }
        }
    }

    #[test]
    fn state_value_that_is_not_finite_fails_naming_the_table() {
        let mut bad = state("bad", 0.10, 0.12, 0.08);
        bad.1[3].values[1][0] = f64::NAN;
        let e = format!("{:#}", slowest_tables(&[state("good", 0.1, 0.1, 0.1), bad]).unwrap_err());
        assert!(e.contains("fall_transition at index point 1, 0"), "{e}");
        assert!(slowest_tables(&[]).is_err());
    }

    /// A clock arc with two side states for each output edge, the slower
    /// one first or second.
    fn clock_arc(first_slow: bool) -> ArcWork {
        let state = |levels: Vec<(String, bool)>, positive| SideState { levels, positive, input_edge: Some(true) };
        let arc = Arc {
            related: "CLK".into(),
            pin: "Q".into(),
            sense: Sense::Non,
            states: vec![
                state(vec![("D".into(), true), ("E".into(), false)], true),
                state(vec![("D".into(), true), ("E".into(), true)], true),
                state(vec![("D".into(), false), ("E".into(), false)], false),
            ],
            timing: TimingType::RisingEdge,
        };
        let mut work = ArcWork { cell: 0, arc, index_1: vec![0.01], index_2: vec![0.001], results: HashMap::new(), decks: Vec::new(), histories: vec![None; 3], hold_decks: Vec::new(), own: OwnCapacitance::NONE };
        // the slower rising state has the faster slew
        let (a, b) = if first_slow { ((0.30, 0.04), (0.20, 0.05)) } else { ((0.20, 0.05), (0.30, 0.04)) };
        work.results.insert(ArcWork::key(0, true, 0.01, 0.001), a);
        work.results.insert(ArcWork::key(1, true, 0.01, 0.001), b);
        work.results.insert(ArcWork::key(2, true, 0.01, 0.001), (0.25, 0.06));
        work
    }

    #[test]
    fn clock_arc_takes_the_largest_delay_and_slew_of_each_output_edge_in_both_orders() {
        for first_slow in [true, false] {
            let t = clock_arc(first_slow).edge_tables().unwrap();
            assert_eq!(t[0].values[0][0], 0.30, "cell_rise from the slower rising state");
            assert_eq!(t[2].values[0][0], 0.05, "rise_transition from the other rising state");
            assert_eq!(t[1].values[0][0], 0.25, "cell_fall from the one falling state");
            assert_eq!(t[3].values[0][0], 0.06);
        }
    }

    #[test]
    fn clock_arc_without_an_output_edge_fails() {
        let mut work = clock_arc(true);
        work.arc.states.truncate(2);
        let e = work.edge_tables().unwrap_err().to_string();
        assert!(e.contains("no side state gives an output fall"), "{e}");
    }

    #[test]
    fn driver_off_states_are_every_state_that_floats_the_output() {
        let cell = |enable: &str| CellDef {
            name: "x".into(),
            inputs: vec!["A".into(), "TE_B".into()],
            outputs: vec![crate::kit::cells::Output { name: "Z".into(), function: "A".into(), three_state: Some(enable.into()) }],
            ff: None,
        };
        let whens = |enable: &str| {
            let c = cell(enable);
            disabled_inputs(&c, &c.outputs[0]).unwrap().iter().map(|s| s.when()).collect::<Vec<_>>()
        };
        assert_eq!(whens("TE_B"), ["!A&TE_B", "A&TE_B"]);
        assert_eq!(whens("TE_B&A"), ["A&TE_B"]);
        let c = cell("0");
        let e = disabled_inputs(&c, &c.outputs[0]).unwrap_err().to_string();
        assert!(e.contains("no input state turns the driver of Z off"), "{e}");
        let c = cell("TE_B&");
        assert!(disabled_inputs(&c, &c.outputs[0]).is_err());
    }

    #[test]
    fn driver_off_takes_the_largest_of_each_in_both_orders() {
        // rise larger in the first state, fall and mean in the second
        let first = (5.2e-3, 2.0e-3);
        let second = (4.9e-3, 3.0e-3);
        for states in [[first, second], [second, first]] {
            let c = DriverOff::largest(&states).unwrap();
            assert_eq!((c.rise, c.fall), (5.2e-3, 3.0e-3));
            assert!((c.capacitance - 3.95e-3).abs() < 1e-15, "{}", c.capacitance);
        }
    }

    #[test]
    fn driver_off_missing_or_not_finite_fails() {
        assert!(DriverOff::largest(&[]).is_err());
        assert!(DriverOff::largest(&[(4e-3, 4e-3), (f64::NAN, 4e-3)]).is_err());
        assert!(DriverOff::largest(&[(4e-3, f64::INFINITY)]).is_err());
    }

    #[test]
    fn negative_unate_output_rise_comes_from_input_fall() {
        let arc = Arc {
            related: "A".into(),
            pin: "Y".into(),
            sense: Sense::Negative,
            states: vec![SideState { levels: vec![], positive: false, input_edge: None }],
            timing: crate::kit::cells::TimingType::Combinational,
        };
        let mut work = ArcWork { cell: 0, arc, index_1: vec![0.01], index_2: vec![0.001], results: HashMap::new(), decks: Vec::new(), histories: vec![None], hold_decks: Vec::new(), own: OwnCapacitance::NONE };
        work.results.insert(ArcWork::key(0, true, 0.01, 0.001), (0.011, 0.021));
        work.results.insert(ArcWork::key(0, false, 0.01, 0.001), (0.012, 0.022));
        let t = work.liberty_tables(0);
        assert_eq!(t[0].values[0][0], 0.012, "cell_rise from the falling input");
        assert_eq!(t[1].values[0][0], 0.011, "cell_fall from the rising input");
        assert_eq!(t[2].values[0][0], 0.022, "rise_transition from the falling input");
        assert_eq!(t[3].values[0][0], 0.021);
    }

    #[test]
    fn step_error_just_past_the_bound_fails() {
        let cells = |a: f64, b: f64| vec![("clkinv_8".to_string(), a), ("nand2_1".to_string(), b)];
        assert!(step_verdict(&cells(0.30, 0.999), 1.0).is_ok());
        assert!(step_verdict(&cells(0.30, -0.999), 1.0).is_ok());
        for (a, b) in [(0.30, 1.001), (1.001, 0.30), (0.30, -1.001)] {
            let e = step_verdict(&cells(a, b), 1.0).unwrap_err().to_string();
            assert!(e.contains("1.00%"), "{e}");
        }
        let e = step_verdict(&cells(1.5, 2.5), 1.0).unwrap_err().to_string();
        assert!(e.contains("clkinv_8 1.50%") && e.contains("nand2_1 2.50%"), "{e}");
    }

    #[test]
    fn step_errors_missing_or_not_finite_fail() {
        assert!(step_verdict(&[], 1.0).is_err());
        assert!(step_verdict(&[("buf_1".to_string(), f64::NAN)], 1.0).is_err());
    }

    #[test]
    fn energy_index_keeps_every_other_entry_and_both_ends() {
        assert_eq!(energy_index(&[1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]), vec![1.0, 3.0, 5.0, 7.0]);
        assert_eq!(energy_index(&[1.0, 2.0, 3.0, 4.0, 5.0, 6.0]), vec![1.0, 3.0, 5.0, 6.0]);
        assert_eq!(energy_index(&[1.0, 2.0]), vec![1.0, 2.0]);
        assert_eq!(energy_index(&[1.0]), vec![1.0]);
        assert!(energy_index(&[]).is_empty());
    }

    #[test]
    fn split_inserts_midpoints_and_names_new_intervals() {
        let mut index = vec![1.0, 2.0, 4.0, 8.0];
        let made = split(&mut index, vec![2, 0]);
        assert_eq!(index, vec![1.0, 1.5, 2.0, 4.0, 6.0, 8.0]);
        assert_eq!(made, vec![0, 1, 3, 4]);
    }
}
