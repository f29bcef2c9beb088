use crate::kit::cells::{Arc, CellDef, SideState, TimingType, inner_nodes};
use crate::run::deck::{Decks, number};
use crate::kit::Header;
use crate::kit::settings::Corner;
use crate::run::spice::Session;
use anyhow::{Context, Result, bail};
use std::sync::Arc as Shared;
use serde::Serialize;
use std::path::PathBuf;

/// Maximum step of the measuring run, as a fraction of the output transition.
pub const STEP_DIVISOR: f64 = 20.0;
/// The run ends this many output transitions past the output's 50% point.
pub const SETTLE: f64 = 3.0;
/// Input edges start here, in seconds.
pub const START: f64 = 50e-12;
/// The coarse run's maximum step is its window over this.
const COARSE_STEPS: f64 = 100.0;
/// The capacitance run's maximum step is the input edge over this.
const CAPACITANCE_STEPS: f64 = 400.0;
/// Points in one ngspice session.
const CHUNK: usize = 40;
/// Output levels before and after an edge lie this close to their rails, as a share of the supply.
pub const RAIL_SHARE: f64 = 0.1;
/// The disable deck holds a three-state output this share of the supply inside the rail that its driver holds.
pub const HOLD_SHARE: f64 = 0.1;
/// The driver is released when the held current has fallen to this share of its value before the edge.
pub const RELEASE_SHARE: f64 = 0.1;
/// The disable run's step is this much finer a share of the held current's fall than an edge's of its transition.
const DISABLE_REFINE: f64 = 4.0;
/// The hold level and the release share that a disable deck reports agree with ours within this share.
const REPORT_TOLERANCE: f64 = 1e-4;
/// Edges of the clock pulse and data change that set a flop's state before the measured edge, in s.
const PREAMBLE_EDGE: f64 = 20e-12;
/// How long another driver holds a three-state output before its enable
/// edge, in s. On a bus the other driver holds the output for about a
/// clock cycle, and 2 ns is a cycle of a fast design. The settled state,
/// which `.ic` on the output alone gave, is the least likely history and
/// gives the fastest edge.
pub const HOLD: f64 = 2e-9;
/// Edges of the switch that holds the output, in s.
pub const HOLD_EDGE: f64 = 1e-12;
/// The hold run's maximum step is the hold over this.
const HOLD_STEPS: f64 = 400.0;
/// The holding switch, on and off, in ohm. ngspice's default off
/// resistance of 1e12 ohm pulled the floating Z of ebufn_2 with A high
/// down by 0.15 V, and 1e18 ohm moved it by 0.2 mV from this value.
const HOLD_ON: f64 = 1.0;
const HOLD_OFF: f64 = 1e15;
/// At the release the output lies within this share of the supply of its held level.
const HELD_SHARE: f64 = 1e-3;

/// Values that the arc and energy decks are rendered with, by name
pub fn rendered() -> Vec<(&'static str, String)> {
    vec![
        ("step_divisor", format!("{STEP_DIVISOR:e}")),
        ("settle", format!("{SETTLE:e}")),
        ("start", format!("{START:e}")),
        ("coarse_steps", format!("{COARSE_STEPS:e}")),
        ("chunk", CHUNK.to_string()),
        ("rail_share", format!("{RAIL_SHARE:e}")),
        ("hold_share", format!("{HOLD_SHARE:e}")),
        ("release_share", format!("{RELEASE_SHARE:e}")),
        ("disable_refine", format!("{DISABLE_REFINE:e}")),
        ("preamble_edge", format!("{PREAMBLE_EDGE:e}")),
    ]
}

/// Values that the hold deck of an enable arc is rendered with, by name
pub fn hold_rendered() -> Vec<(&'static str, String)> {
    vec![
        ("hold", format!("{HOLD:e}")),
        ("hold_edge", format!("{HOLD_EDGE:e}")),
        ("hold_steps", format!("{HOLD_STEPS:e}")),
        ("hold_on", format!("{HOLD_ON:e}")),
        ("hold_off", format!("{HOLD_OFF:e}")),
    ]
}

pub fn edge(rise: bool) -> &'static str {
    if rise { "rise" } else { "fall" }
}

/// Checks one arc point: delay, output slew, output level at the start and
/// at the end of the run. Every value is finite, the slew is positive, and
/// the output starts and ends within RAIL_SHARE of the rails that its
/// expected edge gives.
pub fn check_arc(values: &[f64], vdd: f64, output_rise: bool) -> Result<(), String> {
    let [delay, slew, start, end] = values else {
        return Err(format!("{} values where 4 were expected", values.len()));
    };
    if !values.iter().all(|v| v.is_finite()) {
        return Err(format!("a value is not finite: delay {delay}, slew {slew}, levels {start} and {end}"));
    }
    if *slew <= 0.0 {
        return Err(format!("output slew {slew} s is not positive"));
    }
    check_levels(*start, *end, vdd, output_rise)
}

/// The output starts and ends within RAIL_SHARE of the rails of its edge.
pub(crate) fn check_levels(start: f64, end: f64, vdd: f64, output_rise: bool) -> Result<(), String> {
    let (from, to) = if output_rise { (0.0, vdd) } else { (vdd, 0.0) };
    let near = |v: f64, rail: f64| (v - rail).abs() <= RAIL_SHARE * vdd;
    if !near(start, from) || !near(end, to) {
        return Err(format!(
            "output {} expected from {from} V to {to} V, but the output starts at {start:.4} V and ends at {end:.4} V",
            edge(output_rise)
        ));
    }
    Ok(())
}

/// Level at which a disabled output is held: HOLD_SHARE of the supply
/// inside the rail that the driver held it at, low before an output rise.
pub fn hold_level(output_rise: bool, vdd: f64) -> f64 {
    if output_rise { HOLD_SHARE * vdd } else { vdd - HOLD_SHARE * vdd }
}

/// Checks one three-state disable point: delay, the share of the held
/// current at the release, the held level, the held current before the
/// edge and at the end of the run. The level is the hold level of the
/// edge, the current flows the way the driver pushes, toward its rail, and
/// it falls to RELEASE_SHARE of its value within the run. The delay may be
/// negative, because at a slow TE_B edge the driver can let go before TE_B
/// reaches its threshold.
pub fn check_disable(values: &[f64], vdd: f64, output_rise: bool) -> Result<(), String> {
    let [delay, share, level, held, end] = values else {
        return Err(format!("{} values where 5 were expected", values.len()));
    };
    if !values.iter().all(|v| v.is_finite()) {
        return Err(format!("a value is not finite: delay {delay}, share {share}, level {level}, held current {held} and {end}"));
    }
    let hold = hold_level(output_rise, vdd);
    if (level - hold).abs() > REPORT_TOLERANCE * hold {
        return Err(format!("output expected held at {hold:.4} V before the disable edge, but it sits at {level:.4} V"));
    }
    // a source's current runs from its positive node through it, so a driver low draws it negative
    let pushed = if output_rise { -held } else { *held };
    if pushed <= 0.0 {
        return Err(format!(
            "held current {held:e} A flows against a driver that holds the output {}",
            if output_rise { "low" } else { "high" }
        ));
    }
    if end.abs() >= RELEASE_SHARE * held.abs() {
        return Err(format!(
            "held current never falls to {}% of its {held:e} A before the edge, and ends the run at {end:e} A",
            100.0 * RELEASE_SHARE
        ));
    }
    if (share - RELEASE_SHARE).abs() > REPORT_TOLERANCE * RELEASE_SHARE {
        return Err(format!("release taken at {share} of the held current, not at {RELEASE_SHARE}"));
    }
    Ok(())
}

/// Checks one node voltage at the release of a held output: finite,
/// inside the rails by RAIL_SHARE of the supply, and for the output
/// (`out`) within HELD_SHARE of the level it was held at.
pub fn check_held_node(node: &str, values: &[f64], vdd: f64, held: f64) -> Result<(), String> {
    let [level] = values else {
        return Err(format!("node {node} has {} values where 1 was expected", values.len()));
    };
    if !level.is_finite() {
        return Err(format!("node {node} is at {level} V, not a finite voltage"));
    }
    let margin = RAIL_SHARE * vdd;
    if *level < -margin || *level > vdd + margin {
        return Err(format!("node {node} sits at {level:.4} V at the release, outside the supply"));
    }
    if node == "out" && (level - held).abs() > HELD_SHARE * vdd {
        return Err(format!("output expected held at {held} V at the release, but it sits at {level:.6} V"));
    }
    Ok(())
}

/// Node voltages at the release of a held three-state output, from which
/// every point of its enable arc starts.
#[derive(Clone, Debug, PartialEq)]
pub struct History {
    pub nodes: Vec<(String, f64)>,
}

impl History {
    /// The rows of a hold session, one a node in the order of its nodes
    pub fn read(nodes: &[String], rows: &[Vec<f64>]) -> Result<History> {
        if rows.len() != nodes.len() {
            bail!("{} node voltages for {} nodes", rows.len(), nodes.len());
        }
        let mut out = Vec::new();
        for (node, row) in nodes.iter().zip(rows) {
            match row.as_slice() {
                [level] if level.is_finite() => out.push((node.clone(), *level)),
                _ => bail!("node {node} has {row:?}, not one finite voltage"),
            }
        }
        Ok(History { nodes: out })
    }
}

/// The output pin's own capacitance for each output edge, in pF, which
/// its load index holds beside the load. OpenSTA sums a net with the
/// driving pin in it, so the index of a three-state output, whose pin has
/// its driver-off capacitance, is the whole net, and the deck hangs only
/// the rest beside the extracted pin.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct OwnCapacitance {
    pub rise: f64,
    pub fall: f64,
}

impl OwnCapacitance {
    /// An output pin with no capacitance of its own
    pub const NONE: OwnCapacitance = OwnCapacitance { rise: 0.0, fall: 0.0 };

    pub fn new(rise: f64, fall: f64) -> Result<OwnCapacitance> {
        if !(rise.is_finite() && fall.is_finite() && rise >= 0.0 && fall >= 0.0) {
            bail!("an output's own capacitance of {rise} pF rising and {fall} pF falling is not a finite size");
        }
        Ok(OwnCapacitance { rise, fall })
    }

    pub fn of(&self, output_rise: bool) -> f64 {
        if output_rise { self.rise } else { self.fall }
    }

    /// The net that a load index stands for. No net is lighter than the
    /// pin alone, so an index below it stands for the pin alone.
    pub fn net(&self, load: f64, output_rise: bool) -> f64 {
        load.max(self.of(output_rise))
    }

    /// The load that a deck hangs beside the pin
    pub fn beside(&self, load: f64, output_rise: bool) -> f64 {
        self.net(load, output_rise) - self.of(output_rise)
    }

    /// A load index with the pin's own capacitance of each edge added
    /// where it lies inside, so that the bend at the pin alone is a grid
    /// point. Values closer than the Liberty's resolution are one point.
    pub fn index(&self, loads: &[f64]) -> Result<Vec<f64>> {
        let (Some(&first), Some(&last)) = (loads.first(), loads.last()) else {
            bail!("an empty load index");
        };
        let own = self.rise.max(self.fall);
        if own >= last {
            bail!("the output's own capacitance of {own} pF is not below its largest load index of {last} pF");
        }
        let mut out = loads.to_vec();
        out.extend([self.rise, self.fall].into_iter().filter(|&c| c > first));
        out.sort_by(f64::total_cmp);
        out.dedup_by(|b, a| (*b - *a).abs() < INDEX_RESOLUTION);
        Ok(out)
    }
}

/// Load index points closer than this, in pF, are one point, because the
/// Liberty writes ten decimals.
const INDEX_RESOLUTION: f64 = 1e-9;

#[derive(Serialize)]
struct Start {
    name: String,
    value: String,
}

/// Checks one pin capacitance: finite and positive, with the output at
/// the rail that the side state gives before the edge.
pub fn check_capacitance(values: &[f64], output_start: f64, vdd: f64) -> Result<(), String> {
    let [capacitance, start] = values else {
        return Err(format!("{} values where 2 were expected", values.len()));
    };
    if !capacitance.is_finite() || *capacitance <= 0.0 {
        return Err(format!("pin capacitance {capacitance} F is not a finite positive value"));
    }
    if !start.is_finite() || (start - output_start).abs() > RAIL_SHARE * vdd {
        return Err(format!("output expected at {output_start} V before the input edge, but it starts at {start:.4} V"));
    }
    Ok(())
}

/// What every deck of a corner shares.
pub struct Setup {
    pub corner: Corner,
    pub header: Header,
    pub models: Vec<String>,
    pub model_hashes: Vec<String>,
    /// The model library read, and it with every file its section reads
    pub models_file: PathBuf,
    pub model_files: Vec<(PathBuf, String)>,
    pub decks: Decks,
    pub step_divisor: f64,
    /// A fixed maximum step in seconds in place of the coarse and fine runs
    pub fixed_step: Option<f64>,
}

fn first_pwl(times: &[f64], rise: bool, vdd: f64, levels: &[f64], preamble: &str, lead: f64) -> String {
    let level = |l: f64| if rise { vdd * l } else { vdd * (1.0 - l) };
    let mut words = vec!["0".to_string(), number(level(0.0))];
    words.extend(preamble.split_whitespace().map(str::to_string));
    for (t, l) in times.iter().zip(levels) {
        words.push(number(lead + START + t * 1e-9));
        words.push(number(level(*l)));
    }
    words.join(" ")
}

/// One deck's fields for arc.sp or energy.sp, and the output edge of each point.
pub(crate) struct EdgeChunk {
    pub context: minijinja::Value,
    pub out_rise: Vec<bool>,
}

pub struct CellNet {
    pub def: CellDef,
    pub netlist: PathBuf,
    pub netlist_hash: String,
    pub ports: Vec<String>,
    /// The c extraction beside an rc netlist, with its hash
    pub lumped: Option<(PathBuf, String)>,
    /// Where the netlist or its lumped netlist departs from the extraction
    /// manifest; empty when both match
    pub departures: Vec<crate::kit::extract::Departure>,
}

impl CellNet {
    /// The cell's inner nets as nodes of a deck (`x1.NAME`), which a
    /// transient leaves charged and `.ic` or `.nodeset` can set
    pub fn inner_deck_nodes(&self) -> Result<Vec<String>> {
        let text = std::fs::read_to_string(&self.netlist).with_context(|| format!("cannot read netlist {}", self.netlist.display()))?;
        let inner = inner_nodes(&text, &self.def.name).with_context(|| format!("netlist {}", self.netlist.display()))?;
        Ok(inner.iter().map(|n| format!("x1.{n}")).collect())
    }

    /// Ports of the cell in a deck of one arc that no source drives, but
    /// the arc's own output: the other outputs, in port order
    pub(crate) fn untied_ports(&self, arc: &Arc, side: &SideState) -> Vec<String> {
        let tied: Vec<String> = side.levels.iter().map(|(pin, _)| node(pin, &arc.related, &arc.pin)).collect();
        let mut out: Vec<String> = Vec::new();
        for port in &self.ports {
            let net = node(port, &arc.related, &arc.pin);
            if net.starts_with("n_") && !tied.contains(&net) && !out.contains(&net) {
                out.push(net);
            }
        }
        out
    }

    /// The netlist as a deck in build/runs/WORKER reads it, so that a copy
    /// of the build folder renders the same decks and keeps its cache.
    pub fn deck_path(&self) -> String {
        let name = self.netlist.file_name().unwrap().to_string_lossy();
        format!("../../extracted/{name}")
    }

    /// The netlist of a DC run and its hash, as a deck reads it. Through the
    /// supply resistors of an rc netlist ngspice resolves no current of a
    /// few fA (o211ai_2 with every input low drew 0 A from VPWR at `.op`,
    /// and 13.6 fA on c), so leakage is run on the lumped netlist, whose
    /// devices are the same.
    pub fn dc_netlist(&self) -> (String, &str) {
        match &self.lumped {
            Some((path, hash)) => {
                let name = path.file_name().unwrap().to_string_lossy();
                (format!("../../extracted/lumped/{name}"), hash)
            }
            None => (self.deck_path(), &self.netlist_hash),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ArcPoint {
    pub slew: f64,
    pub load: f64,
    pub input_rise: bool,
}

#[derive(Serialize)]
struct Tie {
    pin: String,
    node: String,
    level: String,
    pwl: Option<String>,
}

#[derive(Serialize)]
pub(crate) struct Vector {
    name: String,
    values: String,
}

/// Deck vectors for `compose`, one value a point.
pub(crate) fn compose(columns: Vec<(String, Vec<f64>)>) -> Result<Vec<Vector>> {
    if let Some((name, _)) = columns.iter().find(|(_, values)| values.is_empty()) {
        anyhow::bail!("deck vector {name} is empty");
    }
    Ok(columns
        .into_iter()
        .map(|(name, mut values)| {
            // compose makes a scalar of one value, which cannot be indexed
            values.push(values[0]);
            Vector { name, values: values.iter().map(|x| compose_word(*x)).collect::<Vec<_>>().join(" ") }
        })
        .collect())
}

/// compose reads its values as one expression, so that `1e-9 -2e-10` is a
/// difference. A negative value is put in parentheses to stay a value of its own.
pub fn compose_word(x: f64) -> String {
    if x < 0.0 { format!("({})", number(x)) } else { number(x) }
}

fn node(port: &str, related: &str, pin: &str) -> String {
    match port {
        p if p == related => "in".into(),
        p if p == pin => "out".into(),
        "VPWR" | "VPB" => "vdd".into(),
        "VGND" | "VNB" => "0".into(),
        p => format!("n_{}", p.to_ascii_lowercase()),
    }
}

fn ties(state: &SideState, vdd: f64) -> Vec<Tie> {
    state
        .levels
        .iter()
        .map(|(p, high)| Tie {
            pin: p.to_ascii_lowercase(),
            node: format!("n_{}", p.to_ascii_lowercase()),
            level: number(if *high { vdd } else { 0.0 }),
            pwl: None,
        })
        .collect()
}

/// The state before a flop's measured clock edge: a clock pulse stores the
/// opposite of each data level, and the data then move to their levels in
/// the low phase. Returns the clock's pulse as pwl pairs after the initial
/// point, the data ties, and the time at which the measured edge may start.
fn preamble(state: &SideState, vdd: f64, half: f64) -> (String, Vec<Tie>, f64) {
    let pulse = [(START, 0.0), (START + PREAMBLE_EDGE, vdd), (START + half, vdd), (START + half + PREAMBLE_EDGE, 0.0)];
    let clock: String = pulse.iter().map(|(t, v)| format!(" {} {}", number(*t), number(*v))).collect();
    let change = START + 1.5 * half;
    let ties = ties(state, vdd)
        .into_iter()
        .map(|mut tie| {
            let level: f64 = tie.level.parse().unwrap_or(0.0);
            let before = vdd - level;
            tie.pwl = Some(format!(
                "0 {} {} {} {} {}",
                number(before),
                number(change),
                number(before),
                number(change + PREAMBLE_EDGE),
                number(level)
            ));
            tie
        })
        .collect();
    (clock, ties, START + 2.0 * half)
}

impl Setup {
    pub(crate) fn inputs(&self, cell: &CellNet) -> Vec<String> {
        let mut v = self.model_hashes.clone();
        v.push(cell.netlist_hash.clone());
        v
    }

    /// Deck fields that every template takes: the cell in its fixture, with
    /// the pin driven as `in` and the output watched as `out`.
    fn common(&self, cell: &CellNet, related: &str, pin: &str, side: &SideState) -> minijinja::Value {
        let ports: Vec<String> = cell.ports.iter().map(|p| node(p, related, pin)).collect();
        minijinja::context! {
            cell => cell.def.name,
            state => side.label(),
            corner => self.corner.name,
            models => self.models,
            netlist => cell.deck_path(),
            options => self.corner.option_card(),
            temp => self.corner.temp,
            vdd => number(self.corner.vdd),
            ports => ports.join(" "),
            ties => ties(side, self.corner.vdd),
        }
    }

    /// Sessions that measure delay and output slew of one arc in one side
    /// state at each point, CHUNK points a session.
    pub fn arc_sessions(
        &self,
        cell: &CellNet,
        arc: &Arc,
        state: usize,
        points: &[ArcPoint],
        own: OwnCapacitance,
        history: Option<&History>,
    ) -> Result<Vec<Session>> {
        let vdd = self.corner.vdd;
        let disable = arc.timing == TimingType::ThreeStateDisable;
        let mut sessions = Vec::new();
        for (chunk_index, chunk) in self.edge_chunks(cell, arc, state, points, own, history)?.into_iter().enumerate() {
            let out_rise = chunk.out_rise;
            sessions.push(Session {
                name: format!("{}_{}_{}_s{}_c{}", cell.def.name, arc.related, arc.pin, state, chunk_index),
                deck: self.decks.render("arc.sp", chunk.context)?,
                points: out_rise.len(),
                values: if disable { 5 } else { 4 },
                inputs: self.inputs(cell),
                check: Some(Shared::new(move |i, values| {
                    if disable { check_disable(values, vdd, out_rise[i]) } else { check_arc(values, vdd, out_rise[i]) }
                })),
            });
        }
        Ok(sessions)
    }

    /// The session that pulls an enable arc's output from its floating
    /// level to the level its edge starts from, holds it there for `hold`
    /// seconds with the input at its disabled level, and then lets go. Its
    /// points are the free nodes of the deck at the release, the output
    /// (`out`) first and then the cell's inner nodes, one value each, and
    /// it returns them with the session.
    pub fn hold_session(&self, cell: &CellNet, arc: &Arc, state: usize, hold: f64) -> Result<(Session, Vec<String>)> {
        let side = &arc.states[state];
        let name = format!("{} {} to {}, side state {}", cell.def.name, arc.related, arc.pin, side.label());
        let (TimingType::ThreeStateEnable, Some(input_rise)) = (arc.timing, side.input_edge) else {
            bail!("{name} is no enable arc, so its output has no hold");
        };
        if !(hold > 0.0) {
            bail!("{name}: a hold of {hold} s is not a positive time");
        }
        let vdd = self.corner.vdd;
        let held = if input_rise == side.positive { 0.0 } else { vdd };

        // the output, any other untied port, and the cell's inner nodes
        let mut nodes = vec!["out".to_string()];
        nodes.extend(cell.untied_ports(arc, side));
        nodes.extend(cell.inner_deck_nodes()?);

        let close = START;
        let open = START + hold;
        let step = self.fixed_step.unwrap_or(hold / HOLD_STEPS);
        let context = minijinja::context! {
            related => arc.related,
            pin => arc.pin,
            disabled => number(if input_rise { 0.0 } else { vdd }),
            held => number(held),
            close => number(close),
            closed => number(close + HOLD_EDGE),
            open => number(open),
            release => number(open + HOLD_EDGE),
            on_resistance => number(HOLD_ON),
            off_resistance => number(HOLD_OFF),
            step => number(step),
            nodes => nodes,
            ..self.common(cell, &arc.related, &arc.pin, side)
        };
        let names = nodes.clone();
        let session = Session {
            name: format!("{}_{}_{}_s{}_hold", cell.def.name, arc.related, arc.pin, state),
            deck: self.decks.render("enable_hold.sp", context)?,
            points: nodes.len(),
            values: 1,
            inputs: self.inputs(cell),
            check: Some(Shared::new(move |i, values| check_held_node(&names[i], values, vdd, held))),
        };
        Ok((session, nodes))
    }

    /// Deck fields of one arc's input edges, CHUNK points a deck: the cell
    /// in its fixture, the flop's preamble, the three-state hold or the
    /// history of an enable arc, and one vector a quantity with one entry a
    /// point. arc.sp and energy.sp both take them.
    pub(crate) fn edge_chunks(
        &self,
        cell: &CellNet,
        arc: &Arc,
        state: usize,
        points: &[ArcPoint],
        own: OwnCapacitance,
        history: Option<&History>,
    ) -> Result<Vec<EdgeChunk>> {
        let side = &arc.states[state];
        let vdd = self.corner.vdd;
        let th = &self.header.thresholds;
        let wave = &self.header.waveform;
        if let Some(bad) = points.iter().find(|p| side.input_edge.is_some_and(|edge| edge != p.input_rise)) {
            anyhow::bail!(
                "{} {} to {} is measured on the input {} edge only, not at {bad:?}",
                cell.def.name,
                arc.related,
                arc.pin,
                edge(!bad.input_rise)
            );
        }
        let clocked = arc.timing == TimingType::RisingEdge;
        let disable = arc.timing == TimingType::ThreeStateDisable;
        let (clock_pulse, data_ties, lead) = if clocked {
            preamble(side, vdd, 0.25 * self.corner.window_ns * 1e-9)
        } else {
            (String::new(), ties(side, vdd), 0.0)
        };
        // the output rises on the state's one edge, or on either edge by its sense
        let state_rise = side.input_edge.map(|input| input == side.positive);
        let hold = match (arc.timing, state_rise) {
            (TimingType::ThreeStateDisable, Some(rise)) => Some(number(hold_level(rise, vdd))),
            _ => None,
        };
        let starts: Vec<Start> = match (arc.timing, history) {
            (TimingType::ThreeStateEnable, Some(history)) => {
                history.nodes.iter().map(|(name, level)| Start { name: name.clone(), value: number(*level) }).collect()
            }
            (TimingType::ThreeStateEnable, None) => {
                bail!("{} {} to {} starts from the hold of its output, and no hold was given", cell.def.name, arc.related, arc.pin)
            }
            (_, Some(_)) => bail!("{} {} to {} is no enable arc and starts from no hold", cell.def.name, arc.related, arc.pin),
            (_, None) => Vec::new(),
        };
        let mut chunks = Vec::new();
        for chunk in points.chunks(CHUNK) {
            let mut columns: Vec<(String, Vec<f64>)> = Vec::new();
            let mut push = |name: &str, values: Vec<f64>| columns.push((name.to_string(), values));
            let times: Vec<Vec<f64>> = chunk.iter().map(|p| wave.times_at(p.slew)).collect();
            for k in 0..wave.levels.len() {
                push(&format!("tw{k}"), times.iter().map(|t| lead + START + t[k] * 1e-9).collect());
                push(
                    &format!("lv{k}"),
                    chunk.iter().map(|p| if p.input_rise { vdd * wave.levels[k] } else { vdd * (1.0 - wave.levels[k]) }).collect(),
                );
            }
            let out_rise: Vec<bool> = chunk.iter().map(|p| p.input_rise == side.positive).collect();
            push("cl", chunk.iter().zip(&out_rise).map(|(p, r)| own.beside(p.load, *r) * 1e-12).collect());
            push("v0", chunk.iter().map(|p| if p.input_rise { 0.0 } else { vdd }).collect());
            push("vin", chunk.iter().map(|p| vdd * if p.input_rise { th.input_rise } else { th.input_fall }).collect());
            push("inup", chunk.iter().map(|p| if p.input_rise { 1.0 } else { 0.0 }).collect());
            push("up", out_rise.iter().map(|r| if *r { 1.0 } else { 0.0 }).collect());
            push("vout", out_rise.iter().map(|r| vdd * if *r { th.output_rise } else { th.output_fall }).collect());
            push("vlo", out_rise.iter().map(|r| vdd * if *r { th.slew_lower_rise } else { th.slew_lower_fall }).collect());
            push("vhi", out_rise.iter().map(|r| vdd * if *r { th.slew_upper_rise } else { th.slew_upper_fall }).collect());
            // energy the supply puts on the net, the output pin's own
            // capacitance included: a rising output that the cell drives
            push(
                "cv",
                chunk.iter().zip(&out_rise).map(|(p, r)| if *r && !disable { own.net(p.load, true) * 1e-12 * vdd * vdd } else { 0.0 }).collect(),
            );
            let ends: Vec<f64> = times.iter().map(|t| lead + START + t.last().unwrap() * 1e-9).collect();
            let stops: Vec<f64> = ends.iter().map(|e| e + self.corner.window_ns * 1e-9).collect();
            push("cstep", stops.iter().map(|s| s / COARSE_STEPS).collect());
            push("cstop", stops);
            push("end", ends);
            let vectors = compose(columns).with_context(|| format!("deck of {}", cell.def.name))?;
            let context = minijinja::context! {
                related => arc.related,
                pin => arc.pin,
                levels => wave.levels.iter().map(|l| number(*l)).collect::<Vec<_>>(),
                first_pwl => first_pwl(&times[0], chunk[0].input_rise, vdd, &wave.levels, &clock_pulse, lead),
                preamble => clock_pulse,
                lead => number(lead),
                hold => hold,
                history => starts,
                disable => disable,
                ties => data_ties,
                fixed_step => self.fixed_step.map(number),
                start => number(START),
                vectors => vectors,
                indices => (0..chunk.len()).map(|i| i.to_string()).collect::<Vec<_>>().join(" "),
                step_divisor => self.step_divisor,
                release => RELEASE_SHARE,
                disable_refine => DISABLE_REFINE,
                settle => SETTLE,
                slew_scale => 1.0 / th.slew_derate,
                ..self.common(cell, &arc.related, &arc.pin, side)
            };
            chunks.push(EdgeChunk { context, out_rise });
        }
        Ok(chunks)
    }

    /// One session a pin: the charge into the pin while its input edge
    /// moves, rising and falling, at one slew and output load, with the side
    /// inputs at the state of the arc given. The output starts at the rail
    /// that the arc's sense gives.
    pub fn capacitance_session(&self, cell: &CellNet, arc: &Arc, state: usize, slew: f64, load: f64) -> Result<Session> {
        let side = &arc.states[state];
        let vdd = self.corner.vdd;
        // output level before a rising and a falling input edge
        let starts = [if side.positive { 0.0 } else { vdd }, if side.positive { vdd } else { 0.0 }];
        self.pin_capacitance_session(cell, &arc.related, side, Some((&arc.pin, Some(starts))), slew, load)
    }

    /// The charge into a pin while it moves, with the other inputs held at
    /// the levels given. The output named is loaded, and where its levels
    /// before a rising and a falling edge are given, they are checked.
    /// Otherwise the pin's own level before each edge is checked. A pin with
    /// no output named (a three-state output with its driver off) is driven
    /// alone.
    pub fn pin_capacitance_session(
        &self,
        cell: &CellNet,
        pin: &str,
        side: &SideState,
        output: Option<(&str, Option<[f64; 2]>)>,
        slew: f64,
        load: f64,
    ) -> Result<Session> {
        let vdd = self.corner.vdd;
        let wave = &self.header.waveform;
        let times: Vec<f64> = wave.times_at(slew).iter().map(|t| START + t * 1e-9).collect();
        let end = *times.last().unwrap();
        let mut columns: Vec<(String, [f64; 2])> = vec![("v0".into(), [0.0, vdd]), ("v1".into(), [vdd, 0.0])];
        for (k, level) in wave.levels.iter().enumerate() {
            columns.push((format!("lv{k}"), [vdd * level, vdd * (1.0 - level)]));
        }
        let vectors: Vec<Vector> = columns
            .into_iter()
            .map(|(name, [rise, fall])| Vector { name, values: format!("{} {}", number(rise), number(fall)) })
            .collect();
        let out_pin = output.map(|(name, _)| name).unwrap_or("");
        let context = minijinja::context! {
            pin => pin,
            slew => number(slew),
            load => number(load),
            load_farad => output.map(|_| number(load * 1e-12)),
            watch => output.is_some_and(|(_, starts)| starts.is_some()),
            first_pwl => first_pwl(&wave.times_at(slew), true, vdd, &wave.levels, "", 0.0),
            vectors => vectors,
            levels => wave.levels.iter().map(|l| number(*l)).collect::<Vec<_>>(),
            times => times.iter().map(|t| number(*t)).collect::<Vec<_>>(),
            start => number(START),
            end => number(end),
            step => number((end - START) / CAPACITANCE_STEPS),
            ..self.common(cell, pin, out_pin, side)
        };
        let starts = output.and_then(|(_, starts)| starts).unwrap_or([0.0, vdd]);
        Ok(Session {
            name: format!("{}_{}_capacitance", cell.def.name, pin),
            deck: self.decks.render("capacitance.sp", context)?,
            points: 2,
            values: 2,
            inputs: self.inputs(cell),
            check: Some(Shared::new(move |i, values| check_capacitance(values, starts[i], vdd))),
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const RISE: [f64; 4] = [2.0e-11, 3.0e-11, 0.0, 1.8];

    // delay, release share, hold level, held current, current at the end
    const HIGH: [f64; 5] = [2.2e-11, 0.1, 1.62, 3.8e-5, -4.0e-11];
    const LOW: [f64; 5] = [8.9e-11, 0.1, 0.18, -1.2e-4, 2.0e-11];

    fn with(point: [f64; 5], k: usize, value: f64) -> [f64; 5] {
        let mut out = point;
        out[k] = value;
        out
    }

    // ebufn_2 Z driver off, in pF
    const OWN: OwnCapacitance = OwnCapacitance { rise: 0.0052450, fall: 0.0049640 };
    const LOADS: [f64; 4] = [0.0032537, 0.0040094, 0.0059072, 0.1281910];

    #[test]
    fn load_index_is_the_net_with_the_pin_in_it() {
        assert!((OWN.beside(0.0106732, true) - 0.0054282).abs() < 1e-12);
        assert!((OWN.beside(0.0106732, false) - 0.0057092).abs() < 1e-12);
        assert_eq!(OWN.net(0.0106732, true), 0.0106732);
        assert_eq!(OwnCapacitance::NONE.beside(0.0106732, true), 0.0106732);
    }

    #[test]
    fn index_below_the_pin_alone_stands_for_the_pin_alone() {
        assert_eq!(OWN.beside(0.0032537, true), 0.0);
        assert_eq!(OWN.net(0.0032537, true), OWN.rise);
        assert_eq!(OWN.net(0.0032537, false), OWN.fall);
        // between the two: below the rise figure, above the fall figure
        assert_eq!(OWN.beside(0.0051, true), 0.0);
        assert!((OWN.beside(0.0051, false) - 0.000136).abs() < 1e-12);
    }

    #[test]
    fn own_capacitance_of_each_edge_joins_the_load_index() {
        let expected = vec![0.0032537, 0.0040094, 0.0049640, 0.0052450, 0.0059072, 0.1281910];
        assert_eq!(OWN.index(&LOADS).unwrap(), expected);
        let swapped = OwnCapacitance { rise: OWN.fall, fall: OWN.rise };
        assert_eq!(swapped.index(&LOADS).unwrap(), expected);
        assert_eq!(OwnCapacitance::NONE.index(&LOADS).unwrap(), LOADS.to_vec());
    }

    #[test]
    fn own_capacitance_on_or_near_a_point_adds_none() {
        let on = OwnCapacitance { rise: LOADS[2], fall: LOADS[2] + 0.5e-9 };
        assert_eq!(on.index(&LOADS).unwrap(), LOADS.to_vec());
        let apart = OwnCapacitance { rise: LOADS[2], fall: LOADS[2] + 2e-9 };
        assert_eq!(apart.index(&LOADS).unwrap().len(), LOADS.len() + 1);
        let below = OwnCapacitance { rise: 0.001, fall: 0.002 };
        assert_eq!(below.index(&LOADS).unwrap(), LOADS.to_vec());
    }

    #[test]
    fn own_capacitance_past_the_last_load_fails() {
        let just_below = OwnCapacitance { rise: 0.1281909, fall: 0.001 };
        assert_eq!(just_below.index(&LOADS).unwrap().len(), LOADS.len() + 1);
        for own in [OwnCapacitance { rise: 0.128191, fall: 0.001 }, OwnCapacitance { rise: 0.001, fall: 0.128191 }] {
            let e = format!("{:#}", own.index(&LOADS).unwrap_err());
            assert!(e.contains("not below its largest load index"), "{e}");
        }
        assert!(OWN.index(&[]).is_err());
    }

    #[test]
    fn own_capacitance_that_is_no_size_fails() {
        for (rise, fall) in [(f64::NAN, 0.005), (0.005, f64::INFINITY), (-1e-6, 0.005), (0.005, -1e-6)] {
            assert!(OwnCapacitance::new(rise, fall).is_err(), "{rise} {fall}");
        }
        assert_eq!(OwnCapacitance::new(0.0, 0.0).unwrap(), OwnCapacitance::NONE);
    }

    #[test]
    fn disable_points_on_their_edges_hold() {
        assert!(check_disable(&HIGH, 1.8, false).is_ok());
        assert!(check_disable(&LOW, 1.8, true).is_ok());
        // at a slow TE_B edge the driver can let go before TE_B's threshold
        assert!(check_disable(&with(HIGH, 0, -4.6e-11), 1.8, false).is_ok());
    }

    #[test]
    fn hold_level_just_past_its_limit_fails() {
        // 1e-4 of 1.62 V and of 0.18 V
        assert!(check_disable(&with(HIGH, 2, 1.62 + 1.6e-4), 1.8, false).is_ok());
        assert!(check_disable(&with(HIGH, 2, 1.62 - 1.6e-4), 1.8, false).is_ok());
        let e = check_disable(&with(HIGH, 2, 1.62 + 1.7e-4), 1.8, false).unwrap_err();
        assert!(e.contains("held at 1.6200 V"), "{e}");
        assert!(check_disable(&with(HIGH, 2, 1.62 - 1.7e-4), 1.8, false).is_err());
        assert!(check_disable(&with(LOW, 2, 0.18 + 1.7e-5), 1.8, true).is_ok());
        assert!(check_disable(&with(LOW, 2, 0.18 - 1.9e-5), 1.8, true).unwrap_err().contains("held at 0.1800 V"));
        // the other rail's hold level
        assert!(check_disable(&with(HIGH, 2, 0.18), 1.8, false).is_err());
        assert!(check_disable(&with(LOW, 2, 1.62), 1.8, true).is_err());
    }

    #[test]
    fn release_share_just_past_its_limit_fails() {
        assert!(check_disable(&with(HIGH, 1, 0.100009), 1.8, false).is_ok());
        assert!(check_disable(&with(HIGH, 1, 0.099991), 1.8, false).is_ok());
        let e = check_disable(&with(HIGH, 1, 0.100011), 1.8, false).unwrap_err();
        assert!(e.contains("release taken at 0.100011"), "{e}");
        assert!(check_disable(&with(LOW, 1, 0.099989), 1.8, true).is_err());
        assert!(check_disable(&with(LOW, 1, 0.9), 1.8, true).is_err());
    }

    #[test]
    fn held_current_that_never_falls_to_its_release_share_fails() {
        assert!(check_disable(&with(HIGH, 4, 3.79e-6), 1.8, false).is_ok());
        let e = check_disable(&with(HIGH, 4, 3.81e-6), 1.8, false).unwrap_err();
        assert!(e.contains("never falls to 10%"), "{e}");
        assert!(check_disable(&with(HIGH, 4, -3.81e-6), 1.8, false).is_err());
        assert!(check_disable(&with(LOW, 4, -1.19e-5), 1.8, true).is_ok());
        assert!(check_disable(&with(LOW, 4, -1.21e-5), 1.8, true).unwrap_err().contains("never falls"));
        assert!(check_disable(&with(LOW, 4, -1.2e-4), 1.8, true).is_err());
    }

    #[test]
    fn held_current_against_the_driver_fails() {
        let e = check_disable(&with(HIGH, 3, -3.8e-5), 1.8, false).unwrap_err();
        assert!(e.contains("holds the output high"), "{e}");
        let e = check_disable(&with(LOW, 3, 1.2e-4), 1.8, true).unwrap_err();
        assert!(e.contains("holds the output low"), "{e}");
        assert!(check_disable(&with(HIGH, 3, 0.0), 1.8, false).is_err());
        // swapped senses: each point read as the other edge
        assert!(check_disable(&HIGH, 1.8, true).is_err());
        assert!(check_disable(&LOW, 1.8, false).is_err());
    }

    #[test]
    fn disable_values_that_are_not_finite_or_missing_fail() {
        for k in 0..5 {
            let e = check_disable(&with(HIGH, k, f64::NAN), 1.8, false).unwrap_err();
            assert!(e.contains("not finite"), "{e}");
            assert!(check_disable(&with(LOW, k, f64::INFINITY), 1.8, true).is_err());
        }
        assert!(check_disable(&HIGH[..4], 1.8, false).unwrap_err().contains("4 values where 5"));
        assert!(check_disable(&[], 1.8, false).is_err());
        assert!(check_disable(&[HIGH.as_slice(), &[0.0]].concat(), 1.8, false).is_err());
    }

    #[test]
    fn held_node_just_past_the_rails_fails() {
        // 10% of 1.8 V outside either rail
        assert!(check_held_node("x1.a_392_47#", &[-0.1799], 1.8, 0.0).is_ok());
        assert!(check_held_node("x1.a_320_309#", &[1.9799], 1.8, 0.0).is_ok());
        let e = check_held_node("x1.a_392_47#", &[-0.1801], 1.8, 0.0).unwrap_err();
        assert!(e.contains("node x1.a_392_47# sits at -0.1801 V"), "{e}");
        assert!(check_held_node("x1.a_320_309#", &[1.9801], 1.8, 1.8).is_err());
    }

    #[test]
    fn output_just_off_its_held_level_fails() {
        // 1e-3 of 1.8 V from the held level, on both rails
        assert!(check_held_node("out", &[0.00179], 1.8, 0.0).is_ok());
        assert!(check_held_node("out", &[-0.00179], 1.8, 0.0).is_ok());
        let e = check_held_node("out", &[0.00181], 1.8, 0.0).unwrap_err();
        assert!(e.contains("held at 0 V"), "{e}");
        assert!(check_held_node("out", &[1.79821], 1.8, 1.8).is_ok());
        assert!(check_held_node("out", &[1.79819], 1.8, 1.8).is_err());
        // the other rail's level
        assert!(check_held_node("out", &[1.8], 1.8, 0.0).is_err());
        assert!(check_held_node("out", &[0.0], 1.8, 1.8).is_err());
        // an inner node may sit anywhere inside the supply
        assert!(check_held_node("x1.a_320_309#", &[0.9], 1.8, 0.0).is_ok());
    }

    #[test]
    fn held_node_that_is_missing_or_not_finite_fails_naming_it() {
        for bad in [vec![f64::NAN], vec![f64::INFINITY], vec![], vec![0.1, 0.2]] {
            let e = check_held_node("x1.a_27_47#", &bad, 1.8, 0.0).unwrap_err();
            assert!(e.contains("node x1.a_27_47#"), "{e}");
        }
        let nodes = vec!["out".to_string(), "x1.a_320_309#".to_string()];
        let history = History::read(&nodes, &[vec![0.0], vec![0.79]]).unwrap();
        assert_eq!(history.nodes, [("out".to_string(), 0.0), ("x1.a_320_309#".to_string(), 0.79)]);
        let e = History::read(&nodes, &[vec![0.0]]).unwrap_err().to_string();
        assert!(e.contains("1 node voltages for 2 nodes"), "{e}");
        for bad in [vec![], vec![0.79, 0.8], vec![f64::NAN]] {
            let e = History::read(&nodes, &[vec![0.0], bad]).unwrap_err().to_string();
            assert!(e.contains("node x1.a_320_309#"), "{e}");
        }
    }

    #[test]
    fn negative_deck_values_stay_values_of_their_own() {
        let vectors = compose(vec![("share".into(), vec![0.18, -0.18])]).unwrap();
        assert_eq!(vectors[0].values, "1.800000e-1 (-1.800000e-1) 1.800000e-1");
        assert!(compose(vec![("empty".into(), vec![])]).is_err());
    }

    #[test]
    fn arc_point_on_its_edge_holds() {
        assert!(check_arc(&RISE, 1.8, true).is_ok());
        assert!(check_arc(&[-1.0e-12, 3.0e-11, 1.8, 0.0], 1.8, false).is_ok());
    }

    #[test]
    fn output_just_past_the_rail_share_fails() {
        // 10% of 1.8 V is 0.18 V
        assert!(check_arc(&[2.0e-11, 3.0e-11, 0.1799, 1.6201], 1.8, true).is_ok());
        assert!(check_arc(&[2.0e-11, 3.0e-11, 0.1801, 1.8], 1.8, true).is_err());
        assert!(check_arc(&[2.0e-11, 3.0e-11, 0.0, 1.6199], 1.8, true).is_err());
        assert!(check_arc(&[2.0e-11, 3.0e-11, 1.6199, 0.0], 1.8, false).is_err());
        assert!(check_arc(&[2.0e-11, 3.0e-11, 1.8, 0.1801], 1.8, false).is_err());
    }

    #[test]
    fn output_on_the_other_edge_fails() {
        let e = check_arc(&RISE, 1.8, false).unwrap_err();
        assert!(e.contains("output fall expected"), "{e}");
        let e = check_arc(&[2.0e-11, 3.0e-11, 1.8, 0.0], 1.8, true).unwrap_err();
        assert!(e.contains("output rise expected"), "{e}");
    }

    #[test]
    fn capacitance_output_just_past_the_rail_share_fails() {
        assert!(check_capacitance(&[2.5e-15, 1.6201], 1.8, 1.8).is_ok());
        assert!(check_capacitance(&[2.5e-15, 1.6199], 1.8, 1.8).is_err());
        assert!(check_capacitance(&[2.5e-15, 0.1799], 0.0, 1.8).is_ok());
        let e = check_capacitance(&[2.5e-15, 0.1801], 0.0, 1.8).unwrap_err();
        assert!(e.contains("output expected at 0 V"), "{e}");
    }

    #[test]
    fn slew_that_is_not_positive_fails() {
        assert!(check_arc(&[2.0e-11, 0.0, 0.0, 1.8], 1.8, true).is_err());
        assert!(check_arc(&[2.0e-11, -3.0e-11, 0.0, 1.8], 1.8, true).is_err());
        assert!(check_arc(&[2.0e-11, 1.0e-15, 0.0, 1.8], 1.8, true).is_ok());
    }

    #[test]
    fn values_that_are_not_finite_or_missing_fail() {
        assert!(check_arc(&[f64::NAN, 3.0e-11, 0.0, 1.8], 1.8, true).is_err());
        assert!(check_arc(&[2.0e-11, f64::INFINITY, 0.0, 1.8], 1.8, true).is_err());
        assert!(check_arc(&[2.0e-11, 3.0e-11, 0.0], 1.8, true).is_err());
        assert!(check_capacitance(&[f64::NAN, 0.0], 0.0, 1.8).is_err());
        assert!(check_capacitance(&[0.0, 0.0], 0.0, 1.8).is_err());
        assert!(check_capacitance(&[2.5e-15, f64::NAN], 0.0, 1.8).is_err());
        assert!(check_capacitance(&[2.5e-15], 0.0, 1.8).is_err());
        assert!(check_capacitance(&[], 0.0, 1.8).is_err());
        assert!(check_capacitance(&[2.5e-15, 0.0], 0.0, 1.8).is_ok());
    }
}
