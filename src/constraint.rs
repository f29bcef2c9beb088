//! Setup, hold and minimum pulse width of a flip-flop by bisection in ngspice.

use crate::cells::{CellDef, Expr};
use crate::deck::number;
use crate::grid::Table;
use crate::kit::{Header, index, simple, value_text};
use crate::measure::{CellNet, RAIL_SHARE, Setup, compose};
use crate::spice::{Runner, Session, all_ok};
use crate::worst;
use anyhow::{Context, Result, anyhow, bail};
use serde::Serialize;
use std::sync::Arc as Shared;

/// Final bracket width, s
pub const RESOLUTION: f64 = 0.25e-12;
/// Offset grid, s. Offsets are snapped to it, so that one printed in ps is exact.
const GRID: f64 = 0.01e-12;
/// Maximum step of the fine runs, which decide the reported bracket
pub const FINE_STEP: f64 = 2e-12;
/// Maximum step of the coarse runs: an eighth of the bracket, within these bounds
pub const COARSE_STEP: f64 = 5e-12;
pub const COARSE_STEP_MAX: f64 = 50e-12;
/// Bracket width at which the fine runs take over
const COARSE_WIDTH: f64 = 1e-12;
/// Run limit of one bisection
pub const MAX_RUNS: usize = 60;
/// Rising 50% point of the first store pulse, s
const STORE_AT: f64 = 0.1e-9;
/// Width of each store pulse and of the gap between the two, 50% to 50%
const STORE_WIDTH: f64 = 0.5e-9;
/// Clock low time from the second store pulse to a capturing edge, and high
/// time from it to the fall that starts a low pulse, 50% to 50%. A floating
/// node in the slave's pull-down stack keeps its charge for nanoseconds, so
/// the entries depend on this time: at a low pulse of 224.93 ps storing 0,
/// CLK to Q went from 1.0993 to 1.1013 times settled between 1.0 ns and
/// 4.4 ns high. The data edge of the slowest setup starts 4.45 ns before
/// the clock's. ngspice holds a run's maximum step from time 0 whatever
/// tstart says, so the history costs fine steps like the event.
const PHASE: f64 = 5.0e-9;
/// Search ends past the overlap of the edges
const MARGIN: f64 = 0.2e-9;
const PULSE_MARGIN: f64 = 0.6e-9;
/// Settled offset past the passing end
const FAR: f64 = 0.5e-9;

/// Values of a result line
pub const VALUES: usize = 11;

// Pins and kit tables

/// The clock, data and output pins of a flip-flop, with the output levels
/// that a stored 0 and a stored 1 give.
#[derive(Clone, Debug)]
pub struct FlopPins {
    pub clock: String,
    pub data: String,
    pub output: String,
    /// Output level (high = true) for a stored [0, 1]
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

/// A constraint group of the kit's cell: its index and its delay degrade limit.
#[derive(Clone, Debug, PartialEq)]
pub struct KitConstraint {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// Largest CLK to Q as a multiple of its settled value
    pub limit: f64,
}

/// Reads the index and violation_delay_degrade_pct of a constraint group
/// of the kit cell. Both rise_constraint and fall_constraint must carry the
/// same index.
pub fn kit_constraint(header: &Header, cell: &str, pin: &str, timing_type: &str) -> Result<KitConstraint> {
    let timing = header
        .pin(cell, pin)?
        .subgroups
        .iter()
        .filter(|g| g.type_ == "timing")
        .find(|g| simple(g, "timing_type").map(value_text).as_deref() == Some(timing_type))
        .ok_or_else(|| anyhow!("kit cell {cell} pin {pin} has no {timing_type} group"))?;
    let percent: f64 = simple(timing, "violation_delay_degrade_pct")
        .map(value_text)
        .ok_or_else(|| anyhow!("kit cell {cell} pin {pin} {timing_type} has no violation_delay_degrade_pct"))?
        .trim()
        .parse()
        .map_err(|_| anyhow!("kit cell {cell} pin {pin} {timing_type}: violation_delay_degrade_pct is not a number"))?;
    if !(percent > 0.0 && percent.is_finite()) {
        bail!("kit cell {cell} pin {pin} {timing_type}: violation_delay_degrade_pct is {percent}, not a positive value");
    }
    let mut indexes = Vec::new();
    for kind in ["rise_constraint", "fall_constraint"] {
        let table = timing
            .subgroups
            .iter()
            .find(|g| g.type_ == kind)
            .ok_or_else(|| anyhow!("kit cell {cell} pin {pin} {timing_type} has no {kind}"))?;
        let index_1 = index(table, "index_1")?;
        let index_2 = if table.attributes.contains_key("index_2") { index(table, "index_2")? } else { Vec::new() };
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

// Stimulus

/// A time that is fixed or moves with the searched offset x, forward or back.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Moving {
    pub base: f64,
    /// -1, 0 or 1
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
        1 => " + x",
        -1 => " - x",
        _ => "",
    }
}

/// One input edge of the library's driver waveform at one slew, as offsets
/// from its threshold crossing.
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
        // a falling edge crosses its threshold where the normalized level is its complement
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

    /// From the start of the edge to its threshold crossing
    pub fn before(&self) -> f64 {
        -self.offsets[0]
    }

    /// From the threshold crossing to the end of the edge
    pub fn after(&self) -> f64 {
        *self.offsets.last().unwrap()
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Knot {
    pub time: Moving,
    pub volts: f64,
}

/// A piecewise-linear source: a level at time 0, the edges of the history
/// that sets the flop's state, then the edges of the measured event.
#[derive(Clone, Debug, PartialEq)]
pub struct Source {
    pub knots: Vec<Knot>,
    /// Leading knots that belong to the history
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

    /// Adds an edge of the history.
    pub fn store(mut self, edge: &Edge, at: Moving, vdd: f64) -> Source {
        assert_eq!(self.held, self.knots.len(), "a history edge follows an edge of the event");
        self.push(edge, at, vdd);
        self.held = self.knots.len();
        self
    }

    /// Adds an edge whose threshold crossing is at `at`.
    pub fn edge(mut self, edge: &Edge, at: Moving, vdd: f64) -> Source {
        self.push(edge, at, vdd);
        self
    }
}

/// What drives one input: a source, or a min and max expression of several
/// sources, in which `{k}` stands for source k. A pulse whose edges may
/// overlap is the lower of its rising and its falling source, for example.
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

/// One bisection: the stimulus as a function of the searched offset x, the
/// three offsets it starts from and the output levels it expects.
#[derive(Clone, Debug)]
pub struct Probe {
    pub label: String,
    pub clock: Drive,
    pub data: Drive,
    /// Threshold crossing of the clock edge that CLK to Q is measured from
    pub reference: Moving,
    /// Start of that edge, where the output must still be at the old level
    pub before: Moving,
    /// Threshold crossings of the capturing clock edge and of the edge that
    /// may disturb the output after it. A run ends a little more than the
    /// largest passing CLK to Q past the later one.
    pub stops: [Moving; 2],
    pub settled: f64,
    pub pass: f64,
    pub fail: f64,
    pub output_old: f64,
    pub output_new: f64,
    /// End of the history's last edge
    pub history_end: f64,
}

impl Probe {
    fn drives(&self) -> [&Drive; 2] {
        [&self.clock, &self.data]
    }

    /// Every source's knot times increase over the whole search range, no
    /// knot of the event lies before `history_end`, and the passing end lies
    /// above the failing end.
    pub fn validate(&self) -> Result<()> {
        if !(self.pass > self.fail) {
            bail!("{}: the passing end {} s does not lie above the failing end {} s", self.label, self.pass, self.fail);
        }
        let low = self.fail.min(self.settled);
        let high = self.pass.max(self.settled);
        // a layout that starts exactly at history_end may round below it
        let early = self.history_end - 1e-18;
        if self.before.at(low) < early || self.before.at(high) < early {
            bail!("{}: the output is read before the store pulses are over", self.label);
        }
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

    /// The drives' expressions, the source and knot counts and every
    /// shift: probes of one session must agree on all of them.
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

/// Edges that every probe builder takes.
pub struct Edges {
    pub vdd: f64,
    pub clock_rise: Edge,
    pub clock_fall: Edge,
    pub data: Edge,
    pub fast_rise: Edge,
    pub fast_fall: Edge,
}

impl Edges {
    /// Clock edges at `clock_slew`, the data edge at `data_slew` in the
    /// direction given, and the store pulse at `fast_slew`.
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

/// The history that every run starts with: D at the new level and CLK low
/// at time 0, a store pulse that takes the new level, D moving to the old
/// level, and a second store pulse that stores it. The first store makes
/// the second a toggle whatever level the operating point gave. The pulses
/// are STORE_WIDTH wide and STORE_WIDTH apart at the fastest slew, and D
/// moves halfway between them.
struct History {
    clock: Source,
    /// The edge that D takes to the old level, and its threshold crossing
    data: (Edge, f64),
    /// Threshold crossing of the second store pulse's rising edge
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
    /// The clock falls after the second store pulse, and the measured
    /// rising edge comes PHASE later. Returns the clock, the time of the
    /// measured edge and the end of the history.
    fn low(self, edges: &Edges) -> (Source, f64, f64) {
        let fall = self.second + STORE_WIDTH;
        let clock = self.clock.store(&edges.fast_fall, Moving::fixed(fall), edges.vdd);
        (clock, fall + PHASE, fall + edges.fast_fall.after())
    }

    /// The clock stays high after the second store pulse, and the measured
    /// falling edge comes PHASE after its rise.
    fn high(self, edges: &Edges) -> (Source, f64, f64) {
        (self.clock, self.second + PHASE, self.second + edges.fast_rise.after())
    }

    /// A data source that starts at the new level and takes the old one.
    fn data(&self, new: bool, vdd: f64) -> Source {
        let (edge, at) = &self.data;
        Source::new(if new { vdd } else { 0.0 }).store(edge, Moving::fixed(*at), vdd)
    }
}

/// Builders lay the measured event out around time 0. This moves every
/// knot after the history, and the times read from them, by `event_at`.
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

/// Setup: the capturing clock edge at time 0, and the data moving to the
/// new level x before it. At the failing end the data starts to move MARGIN
/// after the clock's threshold crossing.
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

/// Hold: the data moves to the held level at the fastest slew and leaves
/// it x after the clock edge at time 0. `edges.data` is the edge that
/// leaves, so a rising hold holds 0. The data arrives FAR before the clock
/// edge starts, or FAR before the leaving edge starts when that is earlier.
/// Two arriving sources and the leaving one are joined by min and max to
/// give this, and the first of them carries the history's data edge. A
/// held level that arrives only 0.2 ns before it leaves moved one hold by
/// 2.7 ps, so the lead must not be cut shorter.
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

/// High pulse of width x: the new level is on the data pin long before,
/// is captured by the rising edge at time 0 and must stay through the
/// falling edge. The clock is the lower of a rising and a falling source,
/// so that a short pulse whose edges overlap is cut off below the rail as a
/// real driver would leave it.
pub fn high_pulse_probe(pins: &FlopPins, edges: &Edges, label: &str) -> Probe {
    let Edges { vdd, clock_rise, clock_fall, data, .. } = edges;
    let new = data.rise;
    let history = history(edges, new);
    let data_at = -(clock_rise.before() + FAR + data.after());
    let data_source = history.data(new, *vdd).edge(data, Moving::fixed(data_at), *vdd);
    let (rising, event_at, history_end) = history.low(edges);
    let pass = clock_rise.after() + clock_fall.before() + PULSE_MARGIN;
    placed(
        Probe {
            label: label.into(),
            clock: Drive::joined(
                "min({0}, {1})",
                vec![rising.edge(clock_rise, Moving::fixed(0.0), *vdd), Source::new(*vdd).edge(clock_fall, Moving::with(0.0), *vdd)],
            ),
            data: Drive::one(data_source),
            reference: Moving::fixed(0.0),
            before: Moving::fixed(-clock_rise.before()),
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

/// Low pulse of width x: the clock stays high after the second store pulse
/// while the data moves to the new level. The clock falls at time 0, and
/// the master must take the new level while the clock is low and pass it on
/// at the rising edge that ends the pulse. The clock is the higher of a
/// falling and a rising source.
pub fn low_pulse_probe(pins: &FlopPins, edges: &Edges, label: &str) -> Probe {
    let Edges { vdd, clock_rise, clock_fall, data, .. } = edges;
    let new = data.rise;
    let history = history(edges, new);
    let data_at = -(clock_fall.before() + FAR + data.after());
    let data_source = history.data(new, *vdd).edge(data, Moving::fixed(data_at), *vdd);
    let (falling, event_at, history_end) = history.high(edges);
    let pass = clock_fall.after() + clock_rise.before() + PULSE_MARGIN;
    placed(
        Probe {
            label: label.into(),
            clock: Drive::joined(
                "max({0}, {1})",
                vec![falling.edge(clock_fall, Moving::fixed(0.0), *vdd), Source::new(0.0).edge(clock_rise, Moving::with(0.0), *vdd)],
            ),
            data: Drive::one(data_source),
            reference: Moving::with(0.0),
            before: Moving::with(-clock_rise.before()),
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

// Deck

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

/// One session that runs a bisection for each probe, all probes of the
/// same shape. Each result line holds, with times in ps:
///
/// | # | value |
/// |---|-------|
/// | 0 | status (0 found, 1 settled run does not store, 2 passing end fails, 3 failing end passes, 4 output not at the old level, 5 run limit) |
/// | 1 | passing end of the final bracket |
/// | 2 | bracket width |
/// | 3 | settled CLK to Q |
/// | 4 | offset of the run reported in 5 to 8 (the passing end when the status is 0) |
/// | 5 | its CLK to Q over the settled one |
/// | 6 | its CLK to Q |
/// | 7 | its output at the start of the capturing edge, V |
/// | 8 | its output at the end of the run, V |
/// | 9 | fine runs |
/// | 10 | coarse runs |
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
    let th = &setup.header.thresholds;
    let mut columns: Vec<(String, Vec<f64>)> = Vec::new();
    let mut push = |name: &str, values: Vec<f64>| columns.push((name.to_string(), values));
    let each = |f: &dyn Fn(&Probe) -> f64| probes.iter().map(f).collect::<Vec<f64>>();

    push("xs", each(&|p| p.settled));
    push("xp", each(&|p| p.pass));
    push("xf", each(&|p| p.fail));
    push("rf", each(&|p| p.reference.base));
    push("bf", each(&|p| p.before.base));
    push("sa", each(&|p| p.stops[0].base));
    push("sb", each(&|p| p.stops[1].base));
    push("qo", each(&|p| p.output_old));
    push("qn", each(&|p| p.output_new));
    push("up", each(&|p| if p.output_new > p.output_old { 1.0 } else { 0.0 }));
    push("vq", each(&|p| vdd * if p.output_new > p.output_old { th.output_rise } else { th.output_fall }));
    push("vr", each(&|p| if p.output_new > p.output_old { p.output_new - RAIL_SHARE * vdd } else { p.output_new + RAIL_SHARE * vdd }));

    // sources and the knots that the control loop moves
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
                let time = format!("t{d}{s}_{k}");
                let volts = format!("v{d}{s}_{k}");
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

// Results

/// A bisection's result line, times in seconds.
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

/// Whether a CLK to Q stays within `limit` times its settled value.
pub fn within_push_out(ratio: f64, limit: f64) -> bool {
    ratio.is_finite() && ratio <= limit
}

fn ns(seconds: f64) -> String {
    format!("{:.5} ns", seconds * 1e9)
}

/// Checks one bisection: a found value with its bracket no wider than
/// RESOLUTION, a positive settled CLK to Q, and at the reported value an
/// output that starts at the old level, ends at the new one and switches
/// within `limit` times the settled CLK to Q. Every other status becomes
/// an error that says what the offending run saw.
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

// Flow

/// One flip-flop's constraint tables, in ns; index_1 of setup and hold is the clock slew and index_2 the data slew.
#[derive(Clone, Debug)]
pub struct FlopConstraints {
    pub clock: String,
    pub data: String,
    pub output: String,
    /// [rise_constraint (data rising), fall_constraint (data falling)]
    pub setup: [Table; 2],
    pub hold: [Table; 2],
    /// Clock slews of the pulse-width tables
    pub pulse_index: Vec<f64>,
    /// [high pulse (rise_constraint), low pulse (fall_constraint)], one value a clock slew
    pub pulse_width: [Vec<f64>; 2],
    /// CLK to Q push-out that marks a violation, in per cent, for setup and
    /// hold and for the pulse width
    pub degrade_percent: [f64; 2],
}

/// The output load of every run: the smallest load of the kit's CLK to Q tables, in pF.
pub fn output_load(setup: &Setup, cell: &CellNet, pins: &FlopPins) -> Result<f64> {
    let (_, loads) = setup.header.arc_grid(&cell.def.name, &pins.clock, &pins.output)?;
    loads.first().copied().ok_or_else(|| anyhow!("kit cell {} has an empty load index from {} to {}", cell.def.name, pins.clock, pins.output))
}

/// One table's session
struct Work {
    name: String,
    probes: Vec<Probe>,
    limit: f64,
}

pub fn characterise(setup: &Setup, runner: &Runner, cell: &CellNet) -> Result<FlopConstraints> {
    let name = &cell.def.name;
    let pins = FlopPins::of(&cell.def)?;
    let header = &setup.header;
    let setup_kit = kit_constraint(header, name, &pins.data, "setup_rising")?;
    let hold_kit = kit_constraint(header, name, &pins.data, "hold_rising")?;
    let pulse_kit = kit_constraint(header, name, &pins.clock, "min_pulse_width")?;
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

    // setup and hold, data rising then falling
    let mut work = Vec::new();
    for (kind, kit) in [("setup_rising", &setup_kit), ("hold_rising", &hold_kit)] {
        let fast = kit.index_1[0].min(kit.index_2[0]);
        for (table, data_rise) in [("rise_constraint", true), ("fall_constraint", false)] {
            let mut probes = Vec::new();
            for &clock_slew in &kit.index_1 {
                for &data_slew in &kit.index_2 {
                    let edges = Edges::new(setup, clock_slew, data_slew, data_rise, fast)?;
                    let label = format!("{kind} {table} at {clock} slew {clock_slew} ns, {data} slew {data_slew} ns");
                    probes.push(match kind {
                        "setup_rising" => setup_probe(&pins, &edges, &label),
                        _ => hold_probe(&pins, &edges, &label),
                    });
                }
            }
            work.push(Work { name: format!("{kind}_{table}"), probes, limit: kit.limit });
        }
    }

    // pulse widths, each slew storing a 1 and a 0
    let fast = pulse_kit.index_1[0];
    for (table, high) in [("rise_constraint", true), ("fall_constraint", false)] {
        let mut probes = Vec::new();
        for &slew in &pulse_kit.index_1 {
            for stored in [true, false] {
                let edges = Edges::new(setup, slew, fast, stored, fast)?;
                let label = format!(
                    "min_pulse_width {table} ({} pulse) at {clock} slew {slew} ns, storing {}",
                    if high { "high" } else { "low" },
                    u8::from(stored)
                );
                probes.push(if high { high_pulse_probe(&pins, &edges, &label) } else { low_pulse_probe(&pins, &edges, &label) });
            }
        }
        work.push(Work { name: format!("min_pulse_width_{table}"), probes, limit: pulse_kit.limit });
    }

    let mut sessions = Vec::new();
    for w in &work {
        sessions.push(bisection_session(setup, cell, &pins, &w.name, &w.probes, w.limit, load)?);
    }
    let results = runner.run("constraint", &sessions);
    let describe = |k: usize, i: usize| work[k].probes[i].label.clone();
    let rows = all_ok(&sessions, &results, &describe).with_context(|| format!("cell {name}: constraint tables"))?;
    let value = |k: usize, i: usize| Bisection::from_values(&rows[k][i]).map(|b| b.value * 1e9).map_err(|e| anyhow!(e));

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
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.8;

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
        // the moving edge overlaps the fixed one at x = -100 ps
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

        // an edge that moves back with x reaches the history at the largest offset
        probe.history_end = 50e-12;
        probe.data = Drive::one(Source::new(0.0).edge(&rise, Moving::against(150e-12), VDD));
        assert!(probe.validate().is_ok());
        probe.settled = 100e-12;
        let e = probe.validate().unwrap_err().to_string();
        assert!(e.contains("an edge starts at 4.0000e-11 s"), "{e}");
        assert_eq!([Moving::fixed(0.0), Moving::with(0.0), Moving::against(0.0)].map(|t| shift_text(&t)), ["", " + x", " - x"]);
    }
}
