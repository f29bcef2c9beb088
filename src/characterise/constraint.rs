use crate::kit::cells::{CellDef, Expr};
use crate::run::deck::number;
use crate::kit::grid::Table;
use crate::kit::{Header, index, simple, value_text};
use crate::characterise::measure::{CellNet, RAIL_SHARE, Setup, compose};
use crate::run::spice::{Runner, Session, all_ok};
use crate::characterise::flow::Grids;
use crate::characterise::worst;
use anyhow::{Context, Result, anyhow, bail};
use serde::Serialize;
use std::collections::BTreeMap;
use std::sync::Arc as Shared;

// Bracket and steps, s
pub const RESOLUTION: f64 = 0.25e-12;
/// Offsets are snapped to this grid, so that an offset printed in ps is exact.
const GRID: f64 = 0.01e-12;
pub const FINE_STEP: f64 = 2e-12;
pub const COARSE_STEP: f64 = 5e-12;
pub const COARSE_STEP_MAX: f64 = 50e-12;
/// Fine runs below this width
const COARSE_WIDTH: f64 = 1e-12;
pub const MAX_RUNS: usize = 60;

// Store pulses, 50% to 50%
const STORE_AT: f64 = 0.1e-9;
const STORE_WIDTH: f64 = 0.5e-9;
/// The clock waits 5 ns after the second store pulse, low before a
/// capturing edge and high before a low pulse, because a floating node in
/// the slave's pull-down stack keeps its charge for nanoseconds. At a low
/// pulse of 224.93 ps storing 0, CLK to Q went from 1.0993 to 1.1013 times
/// settled between 1.0 ns and 4.4 ns high. The slowest setup's data edge
/// starts 4.45 ns before the clock's. The history runs at the fine step
/// too, since ngspice holds a run's maximum step from time 0 whatever tstart
/// says.
const PHASE: f64 = 5.0e-9;

// Search ends past the edges
const MARGIN: f64 = 0.2e-9;
const PULSE_MARGIN: f64 = 0.6e-9;
const FAR: f64 = 0.5e-9;

// Values of a result line
pub const VALUES: usize = 11;

/// Values that the bisection decks are rendered with, by name
pub fn rendered() -> Vec<(&'static str, String)> {
    let mut values = vec![("max_runs", MAX_RUNS.to_string())];
    let times = [
        ("resolution", RESOLUTION),
        ("grid", GRID),
        ("fine_step", FINE_STEP),
        ("coarse_step", COARSE_STEP),
        ("coarse_step_max", COARSE_STEP_MAX),
        ("coarse_width", COARSE_WIDTH),
        ("store_at", STORE_AT),
        ("store_width", STORE_WIDTH),
        ("phase", PHASE),
        ("margin", MARGIN),
        ("pulse_margin", PULSE_MARGIN),
        ("far", FAR),
        ("rail_share", RAIL_SHARE),
    ];
    values.extend(times.iter().map(|(name, value)| (*name, format!("{value:e}"))));
    values
}

// Pins and kit tables

#[derive(Clone, Debug)]
pub struct FlopPins {
    pub clock: String,
    pub data: String,
    pub output: String,
    /// Output high per stored level
    pub output_level: [bool; 2],
}

impl FlopPins {
    pub fn of(def: &CellDef) -> Result<FlopPins> {
        let Some(ff) = &def.ff else { bail!("cell {} has no ff group", def.name) };
        let clock = def.clock().unwrap().to_string();
        let next = Expr::parse(&ff.next_state)?;
        let data = match next.variables().as_slice() {
            [pin] if next.eval(&|_| true) && !next.eval(&|_| false) => pin.clone(),
            _ => bail!("cell {}: next_state {:?} is not one data pin", def.name, ff.next_state),
        };
        let mut outputs = Vec::new();
        for out in &def.outputs {
            let expr = Expr::parse(&out.function)?;
            if expr.variables().iter().any(|v| *v == ff.state || *v == ff.inverted) {
                let level = |stored: bool| expr.eval(&|name| if name == ff.state { stored } else { !stored });
                outputs.push((out.name.clone(), [level(false), level(true)]));
            }
        }
        let [(output, output_level)] = outputs.as_slice() else {
            bail!("cell {}: {} outputs read the flop state where one was expected", def.name, outputs.len());
        };
        if output_level[0] == output_level[1] {
            bail!("cell {}: output {output} does not follow the flop state", def.name);
        }
        Ok(FlopPins { clock, data, output: output.clone(), output_level: *output_level })
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct KitConstraint {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// Largest CLK to Q ratio
    pub limit: f64,
}

pub fn kit_constraint(header: &Header, cell: &str, pin: &str, timing_type: &str) -> Result<KitConstraint> {
    let timing = header
        .pin(cell, pin)?
        .subgroups
        .iter()
        .filter(|g| g.type_ == "timing")
        .find(|g| simple(g, "timing_type").map(value_text).as_deref() == Some(timing_type))
        .ok_or_else(|| anyhow!("kit cell {cell} pin {pin} has no {timing_type} group"))?;

    // degrade limit
    let percent: f64 = simple(timing, "violation_delay_degrade_pct")
        .map(value_text)
        .ok_or_else(|| anyhow!("kit cell {cell} pin {pin} {timing_type} has no violation_delay_degrade_pct"))?
        .trim()
        .parse()
        .map_err(|_| anyhow!("kit cell {cell} pin {pin} {timing_type}: violation_delay_degrade_pct is not a number"))?;
    if !(percent > 0.0 && percent.is_finite()) {
        bail!("kit cell {cell} pin {pin} {timing_type}: violation_delay_degrade_pct is {percent}, not a positive value");
    }

    // rise and fall index
    let mut indexes = Vec::new();
    for kind in ["rise_constraint", "fall_constraint"] {
        let table = timing
            .subgroups
            .iter()
            .find(|g| g.type_ == kind)
            .ok_or_else(|| anyhow!("kit cell {cell} pin {pin} {timing_type} has no {kind}"))?;
        let read = |name: &str| index(table, name).with_context(|| format!("kit cell {cell} pin {pin} {timing_type} {kind}"));
        let index_1 = read("index_1")?;
        let index_2 = if table.attributes.contains_key("index_2") { read("index_2")? } else { Vec::new() };
        indexes.push((index_1, index_2));
    }
    if indexes[0] != indexes[1] {
        bail!("kit cell {cell} pin {pin} {timing_type}: rise_constraint and fall_constraint have different indexes");
    }
    let (index_1, index_2) = indexes.swap_remove(0);
    let positive = |v: &[f64]| v.iter().all(|x| x.is_finite() && *x > 0.0) && v.windows(2).all(|w| w[0] < w[1]);
    if index_1.is_empty() || !positive(&index_1) || !positive(&index_2) {
        bail!("kit cell {cell} pin {pin} {timing_type}: an index is empty, not positive or not increasing");
    }
    Ok(KitConstraint { index_1, index_2, limit: 1.0 + percent / 100.0 })
}

// Probe stimulus

/// Time that moves with x
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Moving {
    pub base: f64,
    pub slope: i8,
}

impl Moving {
    pub fn fixed(base: f64) -> Moving {
        Moving { base, slope: 0 }
    }

    pub fn with(base: f64) -> Moving {
        Moving { base, slope: 1 }
    }

    pub fn against(base: f64) -> Moving {
        Moving { base, slope: -1 }
    }

    pub fn at(&self, x: f64) -> f64 {
        self.base + f64::from(self.slope) * x
    }

    fn plus(&self, dt: f64) -> Moving {
        Moving { base: self.base + dt, slope: self.slope }
    }
}

fn shift_text(time: &Moving) -> &'static str {
    match time.slope {
        1 => " + offset",
        -1 => " - offset",
        _ => "",
    }
}

/// Driver edge about its crossing
#[derive(Clone, Debug)]
pub struct Edge {
    pub rise: bool,
    pub offsets: Vec<f64>,
    pub shares: Vec<f64>,
}

impl Edge {
    pub fn new(header: &Header, slew: f64, rise: bool) -> Result<Edge> {
        let wave = &header.waveform;
        let times: Vec<f64> = wave.times_at(slew).iter().map(|t| t * 1e-9).collect();
        // A falling edge is the rising waveform upside down, so it crosses at the complement of its threshold.
        let share = if rise { header.thresholds.input_rise } else { 1.0 - header.thresholds.input_fall };
        let levels = &wave.levels;
        let k = (0..levels.len() - 1)
            .find(|&k| share >= levels[k] && share <= levels[k + 1])
            .ok_or_else(|| anyhow!("the driver waveform does not cross the input threshold {share}"))?;
        let u = (share - levels[k]) / (levels[k + 1] - levels[k]);
        let crossing = times[k] + u * (times[k + 1] - times[k]);
        let offsets: Vec<f64> = times.iter().map(|t| t - crossing).collect();
        if !offsets.iter().all(|t| t.is_finite()) || offsets.windows(2).any(|w| w[0] >= w[1]) {
            bail!("the driver waveform at slew {slew} ns gives no increasing edge");
        }
        Ok(Edge { rise, offsets, shares: levels.clone() })
    }

    /// Start to crossing
    pub fn before(&self) -> f64 {
        -self.offsets[0]
    }

    /// Crossing to end
    pub fn after(&self) -> f64 {
        *self.offsets.last().unwrap()
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Knot {
    pub time: Moving,
    pub volts: f64,
}

/// PWL source, history then event
#[derive(Clone, Debug, PartialEq)]
pub struct Source {
    pub knots: Vec<Knot>,
    /// Knots of the history
    pub held: usize,
}

impl Source {
    pub fn new(volts: f64) -> Source {
        Source { knots: vec![Knot { time: Moving::fixed(0.0), volts }], held: 1 }
    }

    fn push(&mut self, edge: &Edge, at: Moving, vdd: f64) {
        for (offset, share) in edge.offsets.iter().zip(&edge.shares) {
            let volts = if edge.rise { vdd * share } else { vdd * (1.0 - share) };
            self.knots.push(Knot { time: at.plus(*offset), volts });
        }
    }

    pub fn store(mut self, edge: &Edge, at: Moving, vdd: f64) -> Source {
        assert_eq!(self.held, self.knots.len(), "a history edge follows an edge of the event");
        self.push(edge, at, vdd);
        self.held = self.knots.len();
        self
    }

    pub fn edge(mut self, edge: &Edge, at: Moving, vdd: f64) -> Source {
        self.push(edge, at, vdd);
        self
    }
}

/// A drive is one source, or a min and max expression of several in which
/// `{k}` stands for source k.
#[derive(Clone, Debug, PartialEq)]
pub struct Drive {
    pub expression: Option<String>,
    pub sources: Vec<Source>,
}

impl Drive {
    pub fn one(source: Source) -> Drive {
        Drive { expression: None, sources: vec![source] }
    }

    pub fn joined(expression: &str, sources: Vec<Source>) -> Drive {
        Drive { expression: Some(expression.into()), sources }
    }
}

/// One bisection over x
#[derive(Clone, Debug)]
pub struct Probe {
    pub label: String,
    pub clock: Drive,
    pub data: Drive,
    /// CLK to Q reference crossing
    pub reference: Moving,
    /// Old output level read here
    pub before: Moving,
    /// A run ends a little more than the largest passing CLK to Q after the
    /// later of these crossings, the capturing clock edge and the edge that
    /// may disturb the output after it.
    pub stops: [Moving; 2],
    pub settled: f64,
    pub pass: f64,
    pub fail: f64,
    pub output_old: f64,
    pub output_new: f64,
    /// End of the history
    pub history_end: f64,
}

impl Probe {
    fn drives(&self) -> [&Drive; 2] {
        [&self.clock, &self.data]
    }

    pub fn validate(&self) -> Result<()> {
        if !(self.pass > self.fail) {
            bail!("{}: the passing end {} s does not lie above the failing end {} s", self.label, self.pass, self.fail);
        }
        let low = self.fail.min(self.settled);
        let high = self.pass.max(self.settled);
        // A layout that starts exactly at history_end may round below it, so we allow an attosecond.
        let early = self.history_end - 1e-18;
        if self.before.at(low) < early || self.before.at(high) < early {
            bail!("{}: the output is read before the store pulses are over", self.label);
        }

        // knot order
        for drive in self.drives() {
            for source in &drive.sources {
                let first = &source.knots[0].time;
                if first.base != 0.0 || first.slope != 0 {
                    bail!("{}: a source does not begin at time 0", self.label);
                }
                if let Some(knot) = source.knots.get(source.held) {
                    for x in [low, high] {
                        if knot.time.at(x) < early {
                            bail!("{}: an edge starts at {:.4e} s, before the store pulses are over, at offset {x:.4e} s", self.label, knot.time.at(x));
                        }
                    }
                }
                for pair in source.knots.windows(2) {
                    for x in [low, high] {
                        if pair[1].time.at(x) <= pair[0].time.at(x) {
                            bail!(
                                "{}: knots at {:.4e} s and {:.4e} s are out of order at offset {x:.4e} s",
                                self.label,
                                pair[0].time.at(x),
                                pair[1].time.at(x)
                            );
                        }
                    }
                }
            }
        }
        Ok(())
    }

    /// Same across a session
    fn shape(&self) -> String {
        let mut shape = String::new();
        for drive in self.drives() {
            shape += &format!("{:?};", drive.expression);
            for source in &drive.sources {
                let slopes: Vec<i8> = source.knots.iter().map(|k| k.time.slope).collect();
                shape += &format!("{} {:?};", source.held, slopes);
            }
        }
        shape + &format!("{:?}", [self.reference, self.before, self.stops[0], self.stops[1]].map(|t| t.slope))
    }
}

fn snap(x: f64) -> f64 {
    (x / GRID).round() * GRID
}

/// Edges of one probe
pub struct Edges {
    pub vdd: f64,
    pub clock_rise: Edge,
    pub clock_fall: Edge,
    pub data: Edge,
    /// Store pulse edges
    pub fast_rise: Edge,
    pub fast_fall: Edge,
}

impl Edges {
    pub fn new(setup: &Setup, clock_slew: f64, data_slew: f64, data_rise: bool, fast_slew: f64) -> Result<Edges> {
        let header = &setup.header;
        Ok(Edges {
            vdd: setup.corner.vdd,
            clock_rise: Edge::new(header, clock_slew, true)?,
            clock_fall: Edge::new(header, clock_slew, false)?,
            data: Edge::new(header, data_slew, data_rise)?,
            fast_rise: Edge::new(header, fast_slew, true)?,
            fast_fall: Edge::new(header, fast_slew, false)?,
        })
    }
}

fn level(pins: &FlopPins, stored: bool, vdd: f64) -> f64 {
    if pins.output_level[usize::from(stored)] { vdd } else { 0.0 }
}

/// Every run stores the new level and then the old one, so that the second
/// store toggles the flop whatever level the operating point gave.
struct History {
    clock: Source,
    /// D toward the old level
    data: (Edge, f64),
    /// Second store pulse crossing
    second: f64,
}

fn history(edges: &Edges, new: bool) -> History {
    let Edges { vdd, fast_rise, fast_fall, .. } = edges;
    let second = STORE_AT + 2.0 * STORE_WIDTH;
    let clock = Source::new(0.0)
        .store(fast_rise, Moving::fixed(STORE_AT), *vdd)
        .store(fast_fall, Moving::fixed(STORE_AT + STORE_WIDTH), *vdd)
        .store(fast_rise, Moving::fixed(second), *vdd);
    let toward_old = if new { fast_fall.clone() } else { fast_rise.clone() };
    History { clock, data: (toward_old, STORE_AT + 1.5 * STORE_WIDTH), second }
}

impl History {
    /// Clock low until the event
    fn low(self, edges: &Edges) -> (Source, f64, f64) {
        let fall = self.second + STORE_WIDTH;
        let clock = self.clock.store(&edges.fast_fall, Moving::fixed(fall), edges.vdd);
        (clock, fall + PHASE, fall + edges.fast_fall.after())
    }

    /// Clock high until the event
    fn high(self, edges: &Edges) -> (Source, f64, f64) {
        (self.clock, self.second + PHASE, self.second + edges.fast_rise.after())
    }

    /// D from new to old
    fn data(&self, new: bool, vdd: f64) -> Source {
        let (edge, at) = &self.data;
        Source::new(if new { vdd } else { 0.0 }).store(edge, Moving::fixed(*at), vdd)
    }
}

/// Event moved past the history
fn placed(mut probe: Probe, event_at: f64) -> Probe {
    for drive in [&mut probe.clock, &mut probe.data] {
        for source in drive.sources.iter_mut() {
            for knot in source.knots.iter_mut().skip(source.held) {
                knot.time = knot.time.plus(event_at);
            }
        }
    }
    probe.reference = probe.reference.plus(event_at);
    probe.before = probe.before.plus(event_at);
    probe.stops = probe.stops.map(|s| s.plus(event_at));
    probe
}

/// Data edge x before clock
pub fn setup_probe(pins: &FlopPins, edges: &Edges, label: &str) -> Probe {
    let Edges { vdd, clock_rise, data, .. } = edges;
    let new = data.rise;
    let history = history(edges, new);
    let data_source = history.data(new, *vdd).edge(data, Moving::against(0.0), *vdd);
    let (clock, event_at, history_end) = history.low(edges);
    let pass = clock_rise.before() + data.after() + MARGIN;
    placed(
        Probe {
            label: label.into(),
            clock: Drive::one(clock.edge(clock_rise, Moving::fixed(0.0), *vdd)),
            data: Drive::one(data_source),
            reference: Moving::fixed(0.0),
            before: Moving::fixed(-clock_rise.before()),
            stops: [Moving::fixed(0.0); 2],
            settled: snap(pass + FAR),
            pass: snap(pass),
            fail: snap(-(data.before() + MARGIN)),
            output_old: level(pins, !new, *vdd),
            output_new: level(pins, new, *vdd),
            history_end,
        },
        event_at,
    )
}

/// The held level arrives FAR before the clock edge starts, or FAR before
/// the leaving edge starts when that is earlier, through three sources
/// joined by min and max. We keep that lead because a held level that
/// arrived only 0.2 ns before it left moved one hold by 2.7 ps. The data
/// edge is the one that leaves, so a rising hold holds 0.
pub fn hold_probe(pins: &FlopPins, edges: &Edges, label: &str) -> Probe {
    let Edges { vdd, clock_rise, data, fast_rise, fast_fall, .. } = edges;
    let held = !data.rise;
    let arrive = if held { fast_rise } else { fast_fall };
    let history = history(edges, held);
    let far = -(clock_rise.before() + arrive.after() + FAR);
    let lead = -(data.before() + FAR + arrive.after());
    let away = if held { 0.0 } else { *vdd };
    let sources = vec![
        history.data(held, *vdd).edge(arrive, Moving::fixed(far), *vdd),
        Source::new(away).edge(arrive, Moving::with(lead), *vdd),
        Source::new(*vdd - away).edge(data, Moving::with(0.0), *vdd),
    ];
    let (clock, event_at, history_end) = history.low(edges);
    let pass = clock_rise.after() + data.before() + MARGIN;
    placed(
        Probe {
            label: label.into(),
            clock: Drive::one(clock.edge(clock_rise, Moving::fixed(0.0), *vdd)),
            data: Drive::joined(if held { "min(max({0}, {1}), {2})" } else { "max(min({0}, {1}), {2})" }, sources),
            reference: Moving::fixed(0.0),
            before: Moving::fixed(-clock_rise.before()),
            stops: [Moving::fixed(0.0), Moving::with(0.0)],
            settled: snap(pass + FAR),
            pass: snap(pass),
            fail: snap(-(data.after() + MARGIN)),
            output_old: level(pins, !held, *vdd),
            output_new: level(pins, held, *vdd),
            history_end,
        },
        event_at,
    )
}

/// High pulse of width x
pub fn high_pulse_probe(pins: &FlopPins, edges: &Edges, label: &str) -> Probe {
    pulse_probe(pins, edges, label, true)
}

/// Low pulse of width x
pub fn low_pulse_probe(pins: &FlopPins, edges: &Edges, label: &str) -> Probe {
    pulse_probe(pins, edges, label, false)
}

/// The clock is the lower of a rising and a falling source for a high
/// pulse, and the higher for a low one, so that a pulse too short for its
/// edges is cut off short of the rail as a real driver would leave it.
fn pulse_probe(pins: &FlopPins, edges: &Edges, label: &str, high: bool) -> Probe {
    let Edges { vdd, clock_rise, clock_fall, data, .. } = edges;
    let (leading, trailing) = if high { (clock_rise, clock_fall) } else { (clock_fall, clock_rise) };
    let at_pulse = |value: f64| if high { Moving::fixed(value) } else { Moving::with(value) };
    let new = data.rise;
    let history = history(edges, new);
    let data_at = -(leading.before() + FAR + data.after());
    let data_source = history.data(new, *vdd).edge(data, Moving::fixed(data_at), *vdd);
    let (held, event_at, history_end) = if high { history.low(edges) } else { history.high(edges) };
    let pass = leading.after() + trailing.before() + PULSE_MARGIN;
    let (joined, trailing_from) = if high { ("min({0}, {1})", *vdd) } else { ("max({0}, {1})", 0.0) };
    placed(
        Probe {
            label: label.into(),
            clock: Drive::joined(
                joined,
                vec![held.edge(leading, Moving::fixed(0.0), *vdd), Source::new(trailing_from).edge(trailing, Moving::with(0.0), *vdd)],
            ),
            data: Drive::one(data_source),
            reference: at_pulse(0.0),
            before: at_pulse(-clock_rise.before()),
            stops: [Moving::fixed(0.0), Moving::with(0.0)],
            settled: snap(pass + FAR),
            pass: snap(pass),
            fail: snap(-clock_rise.before()),
            output_old: level(pins, !new, *vdd),
            output_new: level(pins, new, *vdd),
            history_end,
        },
        event_at,
    )
}

// Session deck

#[derive(Serialize)]
struct KnotField {
    time: String,
    volts: String,
    shift: &'static str,
}

#[derive(Serialize)]
struct SourceField {
    name: String,
    node: String,
    first: String,
    knots: Vec<KnotField>,
}

#[derive(Serialize)]
struct JoinField {
    name: String,
    node: String,
    expression: String,
}

fn node(pin: &str) -> String {
    format!("n_{}", pin.to_ascii_lowercase())
}

fn ports(cell: &CellNet, pins: &FlopPins) -> Result<String> {
    let mut nodes = Vec::new();
    for port in &cell.ports {
        nodes.push(match port.as_str() {
            p if p == pins.clock || p == pins.data || p == pins.output => node(p),
            "VPWR" | "VPB" => "vdd".into(),
            "VGND" | "VNB" => "0".into(),
            p => bail!("cell {}: port {p} is not the clock, the data, the output or a supply", cell.def.name),
        });
    }
    Ok(nodes.join(" "))
}

/// One bisection a probe
pub fn bisection_session(setup: &Setup, cell: &CellNet, pins: &FlopPins, name: &str, probes: &[Probe], limit: f64, load: f64) -> Result<Session> {
    let Some(first) = probes.first() else { bail!("session {name} has no probe") };
    if first.drives().iter().all(|d| d.sources.iter().all(|s| s.held == s.knots.len())) {
        bail!("session {name}: no edge moves");
    }
    for probe in probes {
        probe.validate()?;
        if probe.shape() != first.shape() {
            bail!("session {name}: probe {} differs in shape from probe {}", probe.label, first.label);
        }
    }
    let vdd = setup.corner.vdd;
    let thresholds = &setup.header.thresholds;
    let mut columns: Vec<(String, Vec<f64>)> = Vec::new();
    let mut push = |name: &str, values: Vec<f64>| columns.push((name.to_string(), values));
    let each = |f: &dyn Fn(&Probe) -> f64| probes.iter().map(f).collect::<Vec<f64>>();

    push("settled_offset", each(&|p| p.settled));
    push("passing_offset", each(&|p| p.pass));
    push("failing_offset", each(&|p| p.fail));
    push("reference", each(&|p| p.reference.base));
    push("before", each(&|p| p.before.base));
    push("first_stop", each(&|p| p.stops[0].base));
    push("second_stop", each(&|p| p.stops[1].base));
    push("output_old", each(&|p| p.output_old));
    push("output_new", each(&|p| p.output_new));
    push("output_rises", each(&|p| if p.output_new > p.output_old { 1.0 } else { 0.0 }));
    push("output_threshold", each(&|p| vdd * if p.output_new > p.output_old { thresholds.output_rise } else { thresholds.output_fall }));
    push("output_rail", each(&|p| if p.output_new > p.output_old { p.output_new - RAIL_SHARE * vdd } else { p.output_new + RAIL_SHARE * vdd }));

    // sources and moving knots
    const DRIVES: [&str; 2] = ["clock", "data"];
    let mut sources = Vec::new();
    let mut joins = Vec::new();
    let pin_names = [&pins.clock, &pins.data];
    for (d, drive) in first.drives().into_iter().enumerate() {
        let pin_node = node(pin_names[d]);
        for (s, source) in drive.sources.iter().enumerate() {
            let pin = pin_names[d].to_ascii_lowercase();
            let (source_name, source_node) = match drive.expression {
                None => (pin, pin_node.clone()),
                Some(_) => (format!("{pin}_{s}"), format!("{pin_node}_{s}")),
            };
            let mut knots = Vec::new();
            let mut first_pwl = Vec::new();
            for (k, knot) in source.knots.iter().enumerate() {
                let time = format!("{}_{s}_time_{k}", DRIVES[d]);
                let volts = format!("{}_{s}_volts_{k}", DRIVES[d]);
                push(&time, probes.iter().map(|p| p.drives()[d].sources[s].knots[k].time.base).collect());
                push(&volts, probes.iter().map(|p| p.drives()[d].sources[s].knots[k].volts).collect());
                first_pwl.push(number(knot.time.at(first.settled)));
                first_pwl.push(number(knot.volts));
                knots.push(KnotField { time, volts, shift: shift_text(&knot.time) });
            }
            sources.push(SourceField { name: source_name, node: source_node, first: first_pwl.join(" "), knots });
        }
        if let Some(expression) = &drive.expression {
            let mut text = expression.clone();
            for s in 0..drive.sources.len() {
                text = text.replace(&format!("{{{s}}}"), &format!("v({pin_node}_{s})"));
            }
            if text.contains('{') {
                bail!("session {name}: expression {expression:?} names a source that the drive lacks");
            }
            joins.push(JoinField { name: pin_names[d].to_ascii_lowercase(), node: pin_node.clone(), expression: text });
        }
    }

    let vectors = compose(columns).with_context(|| format!("session {name}"))?;
    let context = minijinja::context! {
        cell => cell.def.name,
        table => name,
        corner => setup.corner.name,
        models => setup.models,
        netlist => cell.deck_path(),
        options => setup.corner.option_card(),
        temp => setup.corner.temp,
        vdd => number(vdd),
        ports => ports(cell, pins)?,
        output => node(&pins.output),
        load => number(load),
        sources => sources,
        joins => joins,
        vectors => vectors,
        indices => (0..probes.len()).map(|i| i.to_string()).collect::<Vec<_>>().join(" "),
        shift_reference => shift_text(&first.reference),
        shift_before => shift_text(&first.before),
        shift_stop_a => shift_text(&first.stops[0]),
        shift_stop_b => shift_text(&first.stops[1]),
        rail => number(RAIL_SHARE * vdd),
        limit => number(limit),
        grid => number(GRID),
        resolution => number(RESOLUTION),
        coarse_width => number(COARSE_WIDTH),
        fine_step => number(FINE_STEP),
        coarse_step => number(COARSE_STEP),
        coarse_step_max => number(COARSE_STEP_MAX),
        window => number(setup.corner.window_ns * 1e-9),
        max_runs => MAX_RUNS,
    };
    let olds: Vec<f64> = each(&|p| p.output_old);
    let news: Vec<f64> = each(&|p| p.output_new);
    let inputs = setup.inputs(cell);
    Ok(Session {
        name: format!("{}_{name}", cell.def.name),
        deck: setup.decks.render("constraint.sp", context)?,
        points: probes.len(),
        values: VALUES,
        inputs,
        check: Some(Shared::new(move |i, values| check_bisection(values, olds[i], news[i], vdd, limit))),
    })
}

// Result lines

/// Result line, times in s
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bisection {
    pub status: f64,
    pub value: f64,
    pub width: f64,
    pub settled_delay: f64,
    pub seen_offset: f64,
    pub seen_ratio: f64,
    pub seen_delay: f64,
    pub seen_start: f64,
    pub seen_end: f64,
    pub fine_runs: f64,
    pub coarse_runs: f64,
}

impl Bisection {
    pub fn from_values(values: &[f64]) -> Result<Bisection, String> {
        let [status, value, width, settled, offset, ratio, delay, start, end, fine, coarse] = values else {
            return Err(format!("{} values where {VALUES} were expected", values.len()));
        };
        if let Some(bad) = values.iter().find(|v| !v.is_finite()) {
            return Err(format!("a value is {bad}, not a finite value"));
        }
        Ok(Bisection {
            status: *status,
            value: value * 1e-12,
            width: width * 1e-12,
            settled_delay: settled * 1e-12,
            seen_offset: offset * 1e-12,
            seen_ratio: *ratio,
            seen_delay: delay * 1e-12,
            seen_start: *start,
            seen_end: *end,
            fine_runs: *fine,
            coarse_runs: *coarse,
        })
    }
}

pub fn within_push_out(ratio: f64, limit: f64) -> bool {
    ratio.is_finite() && ratio <= limit
}

fn ns(seconds: f64) -> String {
    format!("{:.5} ns", seconds * 1e9)
}

pub fn check_bisection(values: &[f64], old: f64, new: f64, vdd: f64, limit: f64) -> Result<(), String> {
    let b = Bisection::from_values(values)?;
    let near = |v: f64, rail: f64| (v - rail).abs() <= RAIL_SHARE * vdd;
    let seen = format!(
        "the output starts at {:.4} V and ends at {:.4} V, CLK to Q {} is {:.4} times the settled {} (limit {limit})",
        b.seen_start,
        b.seen_end,
        ns(b.seen_delay),
        b.seen_ratio,
        ns(b.settled_delay)
    );
    let status = if b.status.fract() == 0.0 && (0.0..=5.0).contains(&b.status) { b.status as u8 } else { u8::MAX };
    match status {
        0 => {}
        1 => {
            return Err(format!(
                "the settled run at {} does not store the new level: the output starts at {:.4} V and ends at {:.4} V, where {old} V and then {new} V were expected",
                ns(b.seen_offset),
                b.seen_start,
                b.seen_end
            ));
        }
        2 => return Err(format!("the passing end {} does not pass: {seen}", ns(b.seen_offset))),
        3 => return Err(format!("the failing end {} passes: {seen}", ns(b.seen_offset))),
        4 => {
            return Err(format!(
                "at offset {} the output is at {:.4} V before the capturing clock edge, where {old} V was expected",
                ns(b.seen_offset),
                b.seen_start
            ));
        }
        5 => return Err(format!("the bisection ended undecided after {MAX_RUNS} runs, last at {}", ns(b.seen_offset))),
        _ => return Err(format!("the result line gives status {}, which no deck writes", b.status)),
    }
    if !(b.settled_delay > 0.0) {
        return Err(format!("settled CLK to Q {} is not positive", ns(b.settled_delay)));
    }
    if !(b.width > 0.0 && b.width <= RESOLUTION) {
        return Err(format!("the final bracket is {:.4} ps wide, not within (0, {:.2}] ps", b.width * 1e12, RESOLUTION * 1e12));
    }
    if b.seen_offset != b.value {
        return Err(format!("the run reported at {} is not the passing end {}", ns(b.seen_offset), ns(b.value)));
    }
    if !near(b.seen_start, old) || !near(b.seen_end, new) {
        return Err(format!("at the passing end {} {seen}, where {old} V and then {new} V were expected", ns(b.value)));
    }
    if !(b.seen_delay > 0.0) || !within_push_out(b.seen_ratio, limit) {
        return Err(format!("at the passing end {} {seen}", ns(b.value)));
    }
    Ok(())
}

// Cell tables

/// Constraint tables in ns
#[derive(Clone, Debug)]
pub struct FlopConstraints {
    pub clock: String,
    pub data: String,
    pub output: String,
    /// Data rising, data falling
    pub setup: [Table; 2],
    pub hold: [Table; 2],
    pub pulse_index: Vec<f64>,
    /// High pulse, low pulse
    pub pulse_width: [Vec<f64>; 2],
    /// Setup and hold, pulse width
    pub degrade_percent: [f64; 2],
    /// Bisections behind the entries
    pub searches: Vec<Search>,
    /// Digest of each table's deck, by timing type and table
    pub decks: BTreeMap<String, String>,
}

/// One entry's bisection, ns
#[derive(Clone, Debug, PartialEq)]
pub struct Search {
    pub table: String,
    pub clock_slew: f64,
    pub data_slew: f64,
    pub data_rise: bool,
    /// Failing and passing ends
    pub bracket: [f64; 2],
}

/// Lightest kit load, pF
pub fn output_load(setup: &Setup, cell: &CellNet, pins: &FlopPins) -> Result<f64> {
    let (_, loads) = setup.header.arc_grid(&cell.def.name, &pins.clock, &pins.output)?;
    loads.first().copied().ok_or_else(|| anyhow!("kit cell {} has an empty load index from {} to {}", cell.def.name, pins.clock, pins.output))
}

/// One table's session
struct Work {
    name: String,
    probes: Vec<Probe>,
    slews: Vec<(f64, f64, bool)>,
    limit: f64,
}

pub fn characterise(setup: &Setup, runner: &Runner, cell: &CellNet, grids: Option<&Grids>) -> Result<FlopConstraints> {
    // kit groups, on the grids given
    let name = &cell.def.name;
    let pins = FlopPins::of(&cell.def)?;
    let header = &setup.header;
    let group = |pin: &str, kind: &str| -> Result<KitConstraint> {
        let mut kit = kit_constraint(header, name, pin, kind)?;
        if let Some((index_1, index_2)) = grids.and_then(|g| g.constraints.get(&[name.clone(), pin.to_string(), kind.to_string()])) {
            kit.index_1 = index_1.clone();
            kit.index_2 = index_2.clone();
        }
        Ok(kit)
    };
    let setup_kit = group(&pins.data, "setup_rising")?;
    let hold_kit = group(&pins.data, "hold_rising")?;
    let pulse_kit = group(&pins.clock, "min_pulse_width")?;
    if setup_kit.limit != hold_kit.limit {
        bail!("kit cell {name}: setup_rising and hold_rising of {} have different violation_delay_degrade_pct", pins.data);
    }
    for (kind, kit) in [("setup_rising", &setup_kit), ("hold_rising", &hold_kit)] {
        if kit.index_2.is_empty() {
            bail!("kit cell {name} pin {} {kind} has no index_2", pins.data);
        }
    }
    let load = output_load(setup, cell, &pins)? * 1e-12;
    let clock = &pins.clock;
    let data = &pins.data;

    // setup and hold tables
    let mut work = Vec::new();
    for (kind, kit) in [("setup_rising", &setup_kit), ("hold_rising", &hold_kit)] {
        let fast = kit.index_1[0].min(kit.index_2[0]);
        for (table, data_rise) in [("rise_constraint", true), ("fall_constraint", false)] {
            let mut probes = Vec::new();
            let mut slews = Vec::new();
            for &clock_slew in &kit.index_1 {
                for &data_slew in &kit.index_2 {
                    slews.push((clock_slew, data_slew, data_rise));
                    let edges = Edges::new(setup, clock_slew, data_slew, data_rise, fast)?;
                    let label = format!("{kind} {table} at {clock} slew {clock_slew} ns, {data} slew {data_slew} ns");
                    probes.push(match kind {
                        "setup_rising" => setup_probe(&pins, &edges, &label),
                        _ => hold_probe(&pins, &edges, &label),
                    });
                }
            }
            work.push(Work { name: format!("{kind}_{table}"), probes, slews, limit: kit.limit });
        }
    }

    // pulse width, both stored levels
    let fast = pulse_kit.index_1[0];
    for (table, high) in [("rise_constraint", true), ("fall_constraint", false)] {
        let mut probes = Vec::new();
        let mut slews = Vec::new();
        for &slew in &pulse_kit.index_1 {
            for stored in [true, false] {
                slews.push((slew, fast, stored));
                let edges = Edges::new(setup, slew, fast, stored, fast)?;
                let label = format!(
                    "min_pulse_width {table} ({} pulse) at {clock} slew {slew} ns, storing {}",
                    if high { "high" } else { "low" },
                    u8::from(stored)
                );
                probes.push(if high { high_pulse_probe(&pins, &edges, &label) } else { low_pulse_probe(&pins, &edges, &label) });
            }
        }
        work.push(Work { name: format!("min_pulse_width_{table}"), probes, slews, limit: pulse_kit.limit });
    }

    // one session a table
    let mut sessions = Vec::new();
    for w in &work {
        sessions.push(bisection_session(setup, cell, &pins, &w.name, &w.probes, w.limit, load)?);
    }
    let results = runner.run("constraint", &sessions);
    let describe = |k: usize, i: usize| work[k].probes[i].label.clone();
    let rows = all_ok(&sessions, &results, &describe).with_context(|| format!("cell {name}: constraint tables"))?;
    let value = |k: usize, i: usize| Bisection::from_values(&rows[k][i]).map(|b| b.value * 1e9).map_err(|e| anyhow!(e));

    // brackets and tables
    let mut searches = Vec::new();
    for (w, row) in work.iter().zip(&rows) {
        for (&(clock_slew, data_slew, data_rise), values) in w.slews.iter().zip(row) {
            let b = Bisection::from_values(values).map_err(|e| anyhow!(e))?;
            let bracket = [(b.value - b.width) * 1e9, b.value * 1e9];
            searches.push(Search { table: w.name.clone(), clock_slew, data_slew, data_rise, bracket });
        }
    }

    let table = |k: usize, kit: &KitConstraint| -> Result<Table> {
        let columns = kit.index_2.len();
        let mut values = Vec::new();
        for row in 0..kit.index_1.len() {
            values.push((0..columns).map(|column| value(k, row * columns + column)).collect::<Result<Vec<f64>>>()?);
        }
        Ok(Table { index_1: kit.index_1.clone(), index_2: kit.index_2.clone(), values })
    };
    let pulse = |k: usize| -> Result<Vec<f64>> {
        let mut widths = Vec::new();
        for s in 0..pulse_kit.index_1.len() {
            let pair = [value(k, 2 * s)?, value(k, 2 * s + 1)?];
            widths.push(pair[worst::slowest(&pair)?]);
        }
        Ok(widths)
    };
    Ok(FlopConstraints {
        clock: pins.clock.clone(),
        data: pins.data.clone(),
        output: pins.output.clone(),
        setup: [table(0, &setup_kit)?, table(1, &setup_kit)?],
        hold: [table(2, &hold_kit)?, table(3, &hold_kit)?],
        pulse_index: pulse_kit.index_1.clone(),
        pulse_width: [pulse(4)?, pulse(5)?],
        degrade_percent: [100.0 * (setup_kit.limit - 1.0), 100.0 * (pulse_kit.limit - 1.0)],
        searches,
        decks: work.iter().zip(&sessions).map(|(w, s)| (w.name.clone(), crate::run::cache::hash_text(s.deck.as_bytes()))).collect(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use liberty_parser::liberty::{Attribute, Group};
    use liberty_parser::ast::Value;

    const VDD: f64 = 1.8;

    // Kit constraint groups

    fn flop_kit() -> Header {
        Header::read(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/constraint/flop_kit.lib")).unwrap()
    }

    /// Kit with one group edited
    fn edited(pin: &str, timing_type: &str, edit: impl Fn(&mut Group)) -> Header {
        let mut header = flop_kit();
        let cell = header.library.subgroups.iter_mut().find(|g| g.type_ == "cell").unwrap();
        let pin = cell.subgroups.iter_mut().find(|g| g.type_ == "pin" && crate::kit::name_of(g) == pin).unwrap();
        let timing = pin
            .subgroups
            .iter_mut()
            .find(|g| simple(g, "timing_type").map(value_text).as_deref() == Some(timing_type))
            .unwrap();
        edit(timing);
        header
    }

    fn set_percent(timing: &mut Group, value: Value) {
        timing.attributes.insert("violation_delay_degrade_pct".into(), vec![Attribute::Simple(value)]);
    }

    fn set_index(timing: &mut Group, table: &str, name: &str, values: &str) {
        let group = timing.subgroups.iter_mut().find(|g| g.type_ == table).unwrap();
        group.attributes.insert(name.into(), vec![Attribute::Complex(vec![Value::String(values.into())])]);
    }

    fn setup_error(header: &Header) -> String {
        kit_constraint(header, "flop", "D", "setup_rising").unwrap_err().to_string()
    }

    #[test]
    fn kit_constraint_reads_index_and_limit() {
        let header = flop_kit();
        let setup = kit_constraint(&header, "flop", "D", "setup_rising").unwrap();
        assert_eq!((setup.index_1.as_slice(), setup.index_2.as_slice()), ([0.01, 0.5, 1.5].as_slice(), [0.01, 0.5, 1.5].as_slice()));
        assert!((setup.limit - 1.1).abs() < 1e-12);
        let pulse = kit_constraint(&header, "flop", "CLK", "min_pulse_width").unwrap();
        assert_eq!(pulse.index_1, vec![0.01, 0.5, 1.5]);
        assert!(pulse.index_2.is_empty());
    }

    #[test]
    fn degrade_percent_missing_garbled_or_not_positive_fails() {
        let header = edited("D", "setup_rising", |t| {
            t.attributes.shift_remove("violation_delay_degrade_pct");
        });
        assert!(setup_error(&header).contains("setup_rising has no violation_delay_degrade_pct"));
        let header = edited("D", "setup_rising", |t| set_percent(t, Value::String("ten".into())));
        assert!(setup_error(&header).contains("violation_delay_degrade_pct is not a number"));

        let header = edited("D", "setup_rising", |t| set_percent(t, Value::Float(1e-9)));
        let kit = kit_constraint(&header, "flop", "D", "setup_rising").unwrap();
        assert!(kit.limit > 1.0 && kit.limit < 1.0 + 1e-10, "{}", kit.limit);
        for bad in [0.0, -1e-9, f64::INFINITY] {
            let header = edited("D", "setup_rising", |t| set_percent(t, Value::Float(bad)));
            let e = setup_error(&header);
            assert!(e.contains(&format!("violation_delay_degrade_pct is {bad}, not a positive value")), "{e}");
        }
    }

    #[test]
    fn rise_and_fall_indexes_that_differ_fail() {
        for table in ["rise_constraint", "fall_constraint"] {
            for name in ["index_1", "index_2"] {
                let header = edited("D", "setup_rising", |t| set_index(t, table, name, "0.01, 0.5, 1.5001"));
                let e = setup_error(&header);
                assert!(e.contains("rise_constraint and fall_constraint have different indexes"), "{table} {name}: {e}");
            }
        }
        let header = edited("CLK", "min_pulse_width", |t| set_index(t, "fall_constraint", "index_1", "0.01, 0.5"));
        let e = kit_constraint(&header, "flop", "CLK", "min_pulse_width").unwrap_err().to_string();
        assert!(e.contains("different indexes"), "{e}");
    }

    #[test]
    fn index_that_does_not_increase_or_is_not_positive_fails() {
        let both = |name: &'static str, values: &'static str| {
            edited("D", "setup_rising", move |t| {
                set_index(t, "rise_constraint", name, values);
                set_index(t, "fall_constraint", name, values);
            })
        };
        for name in ["index_1", "index_2"] {
            for good in ["0.01, 0.5, 0.5001", "1e-9, 0.5, 1.5"] {
                assert!(kit_constraint(&both(name, good), "flop", "D", "setup_rising").is_ok(), "{name} {good}");
            }
            for bad in ["0.01, 0.5, 0.5", "0.01, 0.5, 0.4999", "0, 0.5, 1.5", "-0.01, 0.5, 1.5"] {
                let e = setup_error(&both(name, bad));
                assert!(e.contains("an index is empty, not positive or not increasing"), "{name} {bad}: {e}");
            }
        }
        let e = setup_error(&both("index_1", ""));
        assert!(e.contains("setup_rising"), "{e}");
    }

    fn line(status: f64, ratio: f64, start: f64, end: f64) -> Vec<f64> {
        vec![status, 73.08, 0.16, 302.3, 73.08, ratio, 302.3 * ratio, start, end, 7.0, 11.0]
    }

    #[test]
    fn found_value_holds() {
        assert!(check_bisection(&line(0.0, 1.09, 0.0, 1.8), 0.0, 1.8, VDD, 1.1).is_ok());
        assert!(check_bisection(&line(0.0, 1.09, 1.8, 0.0), 1.8, 0.0, VDD, 1.1).is_ok());
    }

    #[test]
    fn bracket_just_past_the_resolution_fails() {
        let mut values = line(0.0, 1.0, 0.0, 1.8);
        values[2] = 0.25;
        assert!(check_bisection(&values, 0.0, 1.8, VDD, 1.1).is_ok());
        values[2] = 0.2501;
        let e = check_bisection(&values, 0.0, 1.8, VDD, 1.1).unwrap_err();
        assert!(e.contains("0.2501 ps wide"), "{e}");
        values[2] = 0.0;
        assert!(check_bisection(&values, 0.0, 1.8, VDD, 1.1).is_err());
    }

    #[test]
    fn output_just_past_the_rail_share_fails() {
        assert!(check_bisection(&line(0.0, 1.0, 0.1799, 1.6201), 0.0, 1.8, VDD, 1.1).is_ok());
        assert!(check_bisection(&line(0.0, 1.0, 0.1801, 1.8), 0.0, 1.8, VDD, 1.1).is_err());
        assert!(check_bisection(&line(0.0, 1.0, 0.0, 1.6199), 0.0, 1.8, VDD, 1.1).is_err());
        assert!(check_bisection(&line(0.0, 1.0, 1.6199, 0.0), 1.8, 0.0, VDD, 1.1).is_err());
        assert!(check_bisection(&line(0.0, 1.0, 1.8, 0.1801), 1.8, 0.0, VDD, 1.1).is_err());
    }

    #[test]
    fn reported_run_off_the_passing_end_fails() {
        let mut values = line(0.0, 1.0, 0.0, 1.8);
        values[4] = 72.9;
        let e = check_bisection(&values, 0.0, 1.8, VDD, 1.1).unwrap_err();
        assert!(e.contains("not the passing end"), "{e}");
    }

    #[test]
    fn statuses_name_what_was_seen() {
        let e = check_bisection(&line(2.0, 1.3, 0.0, 1.8), 0.0, 1.8, VDD, 1.1).unwrap_err();
        assert!(e.contains("passing end 0.07308 ns does not pass") && e.contains("1.3000 times"), "{e}");
        let e = check_bisection(&line(3.0, 1.0, 0.0, 1.8), 0.0, 1.8, VDD, 1.1).unwrap_err();
        assert!(e.contains("failing end 0.07308 ns passes"), "{e}");
        let e = check_bisection(&line(1.0, 1.0, 0.0, 0.0), 0.0, 1.8, VDD, 1.1).unwrap_err();
        assert!(e.contains("settled run") && e.contains("ends at 0.0000 V"), "{e}");
        let e = check_bisection(&line(4.0, 1.0, 1.8, 1.8), 0.0, 1.8, VDD, 1.1).unwrap_err();
        assert!(e.contains("before the capturing clock edge"), "{e}");
        assert!(check_bisection(&line(5.0, 1.0, 0.0, 1.8), 0.0, 1.8, VDD, 1.1).unwrap_err().contains("undecided"));
        assert!(check_bisection(&line(6.0, 1.0, 0.0, 1.8), 0.0, 1.8, VDD, 1.1).unwrap_err().contains("status 6"));
    }

    #[test]
    fn snapped_offsets_print_exactly() {
        for x in [73.0835e-12, -1.23456e-9, 2.5e-9] {
            let s = snap(x);
            let printed: f64 = format!("{:.6e}", s * 1e12).parse().unwrap();
            assert!((printed * 1e-12 - s).abs() < 1e-20, "{x} {s} {printed}");
        }
    }

    #[test]
    fn out_of_order_knots_fail_validation() {
        let rise = Edge { rise: true, offsets: vec![-10e-12, 0.0, 10e-12], shares: vec![0.0, 0.5, 1.0] };
        let source = Source::new(0.0).edge(&rise, Moving::fixed(100e-12), VDD).edge(&rise, Moving::with(200e-12), VDD);
        let mut probe = Probe {
            label: "p".into(),
            clock: Drive::one(source.clone()),
            data: Drive::one(Source::new(0.0)),
            reference: Moving::fixed(100e-12),
            before: Moving::fixed(90e-12),
            stops: [Moving::fixed(100e-12); 2],
            settled: 50e-12,
            pass: 20e-12,
            fail: -50e-12,
            output_old: 0.0,
            output_new: VDD,
            history_end: 50e-12,
        };
        assert!(probe.validate().is_ok());
        // edges overlap at -100 ps
        probe.fail = -100e-12;
        let e = probe.validate().unwrap_err();
        assert!(e.to_string().contains("out of order"), "{e}");
        probe.fail = 30e-12;
        assert!(probe.validate().unwrap_err().to_string().contains("does not lie above"));
        probe.fail = -50e-12;
        probe.before = Moving::fixed(40e-12);
        assert!(probe.validate().unwrap_err().to_string().contains("read before the store pulse"));
        probe.before = Moving::fixed(96e-12);
        probe.history_end = 95e-12;
        assert!(probe.validate().unwrap_err().to_string().contains("an edge starts at 9.0000e-11 s"));

        // edge moving back with x
        probe.history_end = 50e-12;
        probe.data = Drive::one(Source::new(0.0).edge(&rise, Moving::against(150e-12), VDD));
        assert!(probe.validate().is_ok());
        probe.settled = 100e-12;
        let e = probe.validate().unwrap_err().to_string();
        assert!(e.contains("an edge starts at 4.0000e-11 s"), "{e}");
        assert_eq!([Moving::fixed(0.0), Moving::with(0.0), Moving::against(0.0)].map(|t| shift_text(&t)), ["", " + offset", " - offset"]);
    }
}
