use crate::kit::cells::{Arc, CellDef, Expr, TimingType};
use crate::run::deck::number;
use crate::characterise::measure::{ArcPoint, CellNet, History, OwnCapacitance, RAIL_SHARE, Setup, check_levels, compose};
use crate::run::spice::Session;
use anyhow::{Result, anyhow, bail};
use serde::Serialize;
use std::sync::Arc as Shared;

/// The ground return of a leakage state agrees with the supply draw within this share.
pub const RETURN_SHARE: f64 = 0.01;
/// Differences of the ground return and of the earlier power that pass
/// whatever the share, in nW (about 1 fA at 1.8 V). In the quietest states
/// of o211ai_2 (20 fA) the inputs' own gate currents are a few per cent.
pub const LEAKAGE_FLOOR: f64 = 2e-6;
/// Leakage over the second quarter of the hold agrees with that over the second half within this share.
pub const SETTLED_SHARE: f64 = 0.01;
/// The supply charge is integrated over this many of the corner's coarse
/// windows past the output's 50% point (40 ns at tt_025C_1v80). Inner nodes
/// of mux2i_1 still draw 1 nA there, and they settle through the same
/// devices that set the corner's delays, so the window scales with them.
pub const ENERGY_WINDOWS: f64 = 4.0;
/// The fine run of the edge ends this many output transitions past the output's 50% point.
pub const ENERGY_SETTLE: f64 = 10.0;
/// The run over the edge and the window steps at most its length over this
/// (0.125 ns at tt_025C_1v80). An inner node that settles in 2 ns lost 1.5%
/// of its charge at 100 and loses 0.2% at 400.
pub const WINDOW_STEPS: f64 = 400.0;
/// The window that an energy point reports agrees with the stated one within this share.
pub const WINDOW_SHARE: f64 = 1e-4;
/// The supply current at the window's end departs from the final leakage
/// by at most this share of the mean current over the window. At
/// tt_025C_1v80 the eight cells reach 3.6% (mux2i_1), and under trap the
/// ringing of clkinv_8 and nand2_1 goes past it at 52 of 96 points.
pub const TAIL_SHARE: f64 = 0.1;
/// Departures of the end current that pass whatever the share, in A
pub const TAIL_FLOOR: f64 = 1e-12;
/// Conductance across every junction in the leakage deck, in S.
const LEAKAGE_GMIN: f64 = 1e-18;
/// The leakage run holds each state this long, in seconds. Nodes between
/// stacked off devices settle through leakage alone, with time constants
/// near 100 us, and 1 ms still leaves nand2_1 0.4% high.
const HOLD: f64 = 10e-3;
/// Times of the clock rise, the clock fall and the state's input edges in the leakage run.
const LEAKAGE_EDGES: [f64; 3] = [0.5e-9, 1.5e-9, 2.5e-9];
const LEAKAGE_RAMP: f64 = 50e-12;

/// Values that the energy decks add to the arc decks' own, by name
pub fn rendered() -> Vec<(&'static str, String)> {
    vec![
        ("energy_windows", format!("{ENERGY_WINDOWS:e}")),
        ("energy_settle", format!("{ENERGY_SETTLE:e}")),
        ("window_steps", format!("{WINDOW_STEPS:e}")),
    ]
}

// States

/// Liberty `when` string of a leakage state.
pub fn state_when(state: &[(String, bool)]) -> String {
    state
        .iter()
        .map(|(pin, high)| if *high { pin.clone() } else { format!("!{pin}") })
        .collect::<Vec<_>>()
        .join("&")
}

/// The output that shows the flop state, with its function.
fn stored_output(cell: &CellDef) -> Result<Option<(String, Expr)>> {
    let Some(ff) = &cell.ff else { return Ok(None) };
    for output in &cell.outputs {
        let function = Expr::parse(&output.function)?;
        if function.variables().iter().any(|v| *v == ff.state || *v == ff.inverted) {
            return Ok(Some((output.name.clone(), function)));
        }
    }
    Ok(None)
}

/// Every level combination of the inputs, first pin most significant, and
/// for a flip-flop the level of its stored output last.
pub fn leakage_states(cell: &CellDef) -> Vec<Vec<(String, bool)>> {
    let mut pins = cell.inputs.clone();
    if let Ok(Some((output, _))) = stored_output(cell) {
        pins.push(output);
    }
    (0..1u32 << pins.len())
        .map(|code| {
            pins.iter()
                .enumerate()
                .map(|(k, pin)| (pin.clone(), code >> (pins.len() - 1 - k) & 1 == 1))
                .collect()
        })
        .collect()
}

/// What one leakage state drives and expects: the levels of each input
/// before the clock pulse, while the clock is high, after it and in the
/// state, and the level of every output (None where it floats).
struct Plan {
    inputs: Vec<(String, [bool; 4])>,
    outputs: Vec<(String, Option<bool>)>,
}

fn plan(cell: &CellDef, state: &[(String, bool)]) -> Result<Plan> {
    let level = |pin: &str| {
        state
            .iter()
            .find(|(p, _)| p == pin)
            .map(|(_, v)| *v)
            .ok_or_else(|| anyhow!("state {} gives no level for {pin}", state_when(state)))
    };
    // flop state that shows the wanted output level
    let flop = match (&cell.ff, stored_output(cell)?) {
        (Some(ff), Some((output, function))) => {
            let wanted = level(&output)?;
            let at = |q: bool| function.eval(&|name| if name == ff.state { q } else { !q });
            let q = if at(true) == wanted { true } else if at(false) == wanted { false } else {
                bail!("output {output} of {} cannot show {wanted}", cell.name)
            };
            Some((ff, q))
        }
        _ => None,
    };

    // data levels that load the flop state on the clock pulse
    let mut load: Vec<(String, bool)> = Vec::new();
    if let Some((ff, q)) = flop {
        let next = Expr::parse(&ff.next_state)?;
        let data: Vec<&String> = cell.inputs.iter().filter(|p| **p != ff.clocked_on).collect();
        let own: Vec<(String, bool)> = data.iter().map(|p| Ok(((*p).clone(), level(p)?))).collect::<Result<_>>()?;
        let loads = |levels: &[(String, bool)]| next.eval(&|name| levels.iter().any(|(p, v)| p == name && *v)) == q;
        let mut candidates = vec![own];
        for code in 0..1u32 << data.len() {
            candidates.push(data.iter().enumerate().map(|(k, p)| ((*p).clone(), code >> (data.len() - 1 - k) & 1 == 1)).collect());
        }
        load = candidates
            .into_iter()
            .find(|c| loads(c))
            .ok_or_else(|| anyhow!("no data levels of {} load the flop state {q}", cell.name))?;
    }

    let mut inputs = Vec::new();
    for pin in &cell.inputs {
        let own = level(pin)?;
        let phases = match flop {
            Some((ff, _)) if *pin == ff.clocked_on => [false, true, own, own],
            Some(_) => {
                let before = load.iter().find(|(p, _)| p == pin).map(|(_, v)| *v).unwrap_or(own);
                [before, before, before, own]
            }
            None => [own; 4],
        };
        inputs.push((pin.clone(), phases));
    }

    let mut outputs = Vec::new();
    for output in &cell.outputs {
        let value = |name: &str| match flop {
            Some((ff, q)) if name == ff.state => q,
            Some((ff, q)) if name == ff.inverted => !q,
            _ => state.iter().any(|(p, v)| p == name && *v),
        };
        let floats = match &output.three_state {
            Some(enable) => Expr::parse(enable)?.eval(&value),
            None => false,
        };
        let level = if floats { None } else { Some(Expr::parse(&output.function)?.eval(&value)) };
        outputs.push((output.name.clone(), level));
    }
    Ok(Plan { inputs, outputs })
}

// Checks

/// Checks one leakage state: power, ground return and the power over the
/// second quarter of the hold in nW, then the level of every output. The
/// power is finite and positive, the return and the earlier power agree
/// with it, and each driven output sits within RAIL_SHARE of its rail. A
/// floating output stays within RAIL_SHARE of the supply span.
pub fn check_leakage(values: &[f64], outputs: &[(String, Option<bool>)], vdd: f64) -> Result<(), String> {
    if values.len() != 3 + outputs.len() {
        return Err(format!("{} values where {} were expected", values.len(), 3 + outputs.len()));
    }
    if let Some(v) = values.iter().find(|v| !v.is_finite()) {
        return Err(format!("a value is not finite ({v})"));
    }
    let [power, ground, early] = [values[0], values[1], values[2]];
    if power <= 0.0 {
        return Err(format!("leakage power {power} nW is not positive"));
    }
    if (ground - power).abs() > (RETURN_SHARE * power).max(LEAKAGE_FLOOR) {
        return Err(format!("ground return {ground:.6e} nW does not agree with the supply draw {power:.6e} nW"));
    }
    if (early - power).abs() > (SETTLED_SHARE * power).max(LEAKAGE_FLOOR) {
        return Err(format!("leakage has not settled: {early:.6e} nW over the second quarter of the hold, {power:.6e} nW over the second half"));
    }
    let margin = RAIL_SHARE * vdd;
    for (level, (name, expected)) in values[3..].iter().zip(outputs) {
        match expected {
            Some(high) => {
                let rail = if *high { vdd } else { 0.0 };
                if (level - rail).abs() > margin {
                    return Err(format!("output {name} expected at {rail} V, but it sits at {level:.4} V"));
                }
            }
            None if *level < -margin || *level > vdd + margin => {
                return Err(format!("floating output {name} sits at {level:.4} V, outside the supply"));
            }
            None => {}
        }
    }
    Ok(())
}

/// Checks one energy point: energy in pJ, output level at the start of
/// the edge, at the window's end and at the final state's operating point,
/// charge drawn from the supply over the window, supply current at the
/// window's end and at the operating point, and the window. The output
/// moves on its expected edge and the operating point holds it at the rail
/// where the run ended. The window is the stated one, the final leakage is
/// not negative, and the current at the window's end is within TAIL_SHARE
/// of the window's mean current of that leakage.
pub fn check_energy(values: &[f64], vdd: f64, output_rise: bool, window: f64) -> Result<(), String> {
    let [energy, start, end, held, charge, current, leakage, run] = values else {
        return Err(format!("{} values where 8 were expected", values.len()));
    };
    if !values.iter().all(|v| v.is_finite()) {
        return Err(format!(
            "a value is not finite: energy {energy}, levels {start}, {end} and {held}, charge {charge}, end current {current}, leakage {leakage}, window {run}"
        ));
    }
    check_levels(*start, *end, vdd, output_rise)?;
    let rail = if output_rise { vdd } else { 0.0 };
    if (held - rail).abs() > RAIL_SHARE * vdd {
        return Err(format!("the final state's operating point holds the output at {held:.4} V, where the run ended at {end:.4} V"));
    }
    if (run - window).abs() > WINDOW_SHARE * window {
        return Err(format!("the charge was integrated over {run:.6e} s past the output's 50% point, not the window of {window:.6e} s"));
    }
    if leakage * vdd * 1e9 < -LEAKAGE_FLOOR {
        return Err(format!("final leakage {leakage:.4e} A is negative"));
    }
    let mean = charge.abs() / window;
    if (current - leakage).abs() > (TAIL_SHARE * mean).max(TAIL_FLOOR) {
        return Err(format!(
            "supply current has not settled: {current:.4e} A at the window's end, against a final leakage of {leakage:.4e} A and a mean of {mean:.4e} A over the window"
        ));
    }
    Ok(())
}

// Shared events

/// The outputs that the input edge of an arc flips in one side state, in
/// the cell's output order. A combinational edge flips each output whose
/// function differs at the two levels of the input, and a clock edge flips
/// every output that shows the flop state. An output that floats on either
/// side of the edge is not flipped by it. The arc's own output is always
/// among them.
pub fn flipped_outputs(cell: &CellDef, arc: &Arc, state: usize) -> Result<Vec<String>> {
    let side = arc.states.get(state).ok_or_else(|| anyhow!("{} to {} of {} has no side state {state}", arc.related, arc.pin, cell.name))?;
    let flop = cell.ff.as_ref();
    let level = |name: &str, input: bool| -> Result<bool> {
        if name == arc.related {
            return Ok(input);
        }
        side.levels
            .iter()
            .find(|(pin, _)| pin == name)
            .map(|(_, high)| *high)
            .ok_or_else(|| anyhow!("side state {} of {} to {} gives no level for {name}", side.label(), arc.related, arc.pin))
    };
    let value = |expr: &Expr, input: bool| -> Result<bool> {
        for name in expr.variables() {
            level(&name, input)?;
        }
        Ok(expr.eval(&|name| level(name, input).unwrap_or(false)))
    };

    let mut flipped = Vec::new();
    for output in &cell.outputs {
        let function = Expr::parse(&output.function).map_err(|e| anyhow!("function of {} of {}: {e}", output.name, cell.name))?;
        let stored = flop.filter(|ff| function.variables().iter().any(|v| *v == ff.state || *v == ff.inverted));
        let flips = match stored {
            Some(ff) => {
                let shows = |q: bool| function.eval(&|name| if name == ff.state { q } else { !q });
                arc.timing == TimingType::RisingEdge && shows(true) != shows(false)
            }
            None => {
                let floats = match &output.three_state {
                    Some(enable) => {
                        let enable = Expr::parse(enable).map_err(|e| anyhow!("three_state of {} of {}: {e}", output.name, cell.name))?;
                        value(&enable, false)? || value(&enable, true)?
                    }
                    None => false,
                };
                !floats && value(&function, false)? != value(&function, true)?
            }
        };
        if output.name == arc.pin && arc.timing == TimingType::Combinational && !flips {
            bail!("{} to {} of {} does not flip {} in side state {}", arc.related, arc.pin, cell.name, arc.pin, side.label());
        }
        if flips || output.name == arc.pin {
            flipped.push(output.name.clone());
        }
    }
    if !flipped.contains(&arc.pin) {
        bail!("{} has no output {}", cell.name, arc.pin);
    }
    Ok(flipped)
}

/// The share of one event's energy that the group of each output it flips
/// holds: an equal share of the whole, so that a power tool that adds the
/// outputs' groups counts the event once.
pub fn event_share(cell: &CellDef, arc: &Arc, state: usize) -> Result<f64> {
    Ok(1.0 / flipped_outputs(cell, arc, state)?.len() as f64)
}

// Sessions

#[derive(Serialize)]
struct Source {
    pin: String,
    node: String,
    first_pwl: String,
}

/// A node that the final state's operating point is seeded at, and the parameter that carries its level
#[derive(Serialize)]
struct Seed {
    name: String,
    param: String,
}

#[derive(Serialize)]
struct Window {
    from: String,
    to: String,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct EnergyPoint {
    pub slew: f64,
    pub load: f64,
    pub input_rise: bool,
}

impl Setup {
    /// One session a cell, one point a leakage state in the order of
    /// `leakage_states`: the supply power in nW over the second half of the
    /// hold, with the ground return and the earlier power for the check. The
    /// power is what VPWR and VPB deliver. Inputs are not counted, and the
    /// check of the ground return holds their share under RETURN_SHARE.
    pub fn leakage_session(&self, cell: &CellNet) -> Result<Session> {
        let def = &cell.def;
        let vdd = self.corner.vdd;
        let states = leakage_states(def);
        let plans: Vec<Plan> = states.iter().map(|s| plan(def, s)).collect::<Result<_>>()?;

        // ports
        let mut ports = Vec::new();
        for port in &cell.ports {
            let node = match port.as_str() {
                "VPWR" | "VPB" | "VGND" | "VNB" => port.to_ascii_lowercase(),
                p if def.inputs.iter().any(|i| i == p) => format!("n_{}", p.to_ascii_lowercase()),
                p if def.outputs.iter().any(|o| o.name == p) => format!("o_{}", p.to_ascii_lowercase()),
                p => bail!("port {p} of {} is neither a supply, an input nor an output", def.name),
            };
            ports.push(node);
        }
        let outputs: Vec<String> = def.outputs.iter().map(|o| format!("o_{}", o.name.to_ascii_lowercase())).collect();

        // input waveforms
        let mut times = Vec::new();
        for t in LEAKAGE_EDGES {
            times.push(Window { from: number(t), to: number(t + LEAKAGE_RAMP) });
        }
        let volts = |high: bool| if high { vdd } else { 0.0 };
        let mut sources = Vec::new();
        let mut columns = Vec::new();
        for (k, pin) in def.inputs.iter().enumerate() {
            let name = pin.to_ascii_lowercase();
            let first = &plans[0].inputs[k].1;
            let mut words = vec!["0".to_string(), number(volts(first[0]))];
            for (phase, t) in LEAKAGE_EDGES.iter().enumerate() {
                words.extend([number(*t), number(volts(first[phase])), number(t + LEAKAGE_RAMP), number(volts(first[phase + 1]))]);
            }
            sources.push(Source { pin: name.clone(), node: format!("n_{name}"), first_pwl: words.join(" ") });
            for phase in 0..4 {
                columns.push((format!("{name}{phase}"), plans.iter().map(|p| volts(p.inputs[k].1[phase])).collect()));
            }
        }

        let (netlist, netlist_hash) = cell.dc_netlist();
        let mut inputs = self.model_hashes.clone();
        inputs.push(netlist_hash.to_string());
        let context = minijinja::context! {
            cell => def.name,
            count => states.len(),
            corner => self.corner.name,
            models => self.models,
            netlist => netlist,
            options => self.corner.option_card(),
            gmin => number(LEAKAGE_GMIN),
            temp => self.corner.temp,
            vdd => number(vdd),
            ports => ports.join(" "),
            inputs => sources,
            outputs => outputs,
            vectors => compose(columns)?,
            times => times,
            indices => (0..states.len()).map(|i| i.to_string()).collect::<Vec<_>>().join(" "),
            stop => number(HOLD),
            step => number(HOLD / 100.0),
            half => number(HOLD / 2.0),
            quarter => number(HOLD / 4.0),
        };
        let expected: Vec<Vec<(String, Option<bool>)>> = plans.into_iter().map(|p| p.outputs).collect();
        Ok(Session {
            name: format!("{}_leakage", def.name),
            deck: self.decks.render("leakage.sp", context)?,
            points: states.len(),
            values: 3 + def.outputs.len(),
            inputs,
            check: Some(Shared::new(move |i, values| check_leakage(values, &expected[i], vdd))),
        })
    }

    /// Sessions that measure the internal energy of one arc in one side
    /// state at each point, with the input, ties, preamble, history and
    /// load of `arc_sessions`. Every inner node of the netlist and every
    /// output is seeded for the final state's operating point. A disable arc
    /// gives its output no edge to time the window by, so it has no energy
    /// table.
    pub fn energy_sessions(
        &self,
        cell: &CellNet,
        arc: &Arc,
        state: usize,
        points: &[EnergyPoint],
        own: OwnCapacitance,
        history: Option<&History>,
    ) -> Result<Vec<Session>> {
        if arc.timing == TimingType::ThreeStateDisable {
            bail!("energy of {} to {} of {}: a disable arc draws no energy of its own", arc.related, arc.pin, cell.def.name);
        }
        let vdd = self.corner.vdd;
        let window = ENERGY_WINDOWS * self.corner.window_ns * 1e-9;
        let mut names = cell.inner_deck_nodes()?;
        names.push("out".into());
        names.extend(cell.untied_ports(arc, &arc.states[state]));
        let nodes: Vec<Seed> = names.into_iter().enumerate().map(|(k, name)| Seed { name, param: format!("seed{k}") }).collect();
        let points: Vec<ArcPoint> = points.iter().map(|p| ArcPoint { slew: p.slew, load: p.load, input_rise: p.input_rise }).collect();
        let mut sessions = Vec::new();
        for (chunk_index, chunk) in self.edge_chunks(cell, arc, state, &points, own, history)?.into_iter().enumerate() {
            let out_rise = chunk.out_rise;
            let context = minijinja::context! {
                energy_settle => ENERGY_SETTLE,
                energy_window => number(window),
                window_steps => WINDOW_STEPS,
                nodes => nodes,
                ..chunk.context
            };
            sessions.push(Session {
                name: format!("{}_{}_{}_s{}_energy_c{}", cell.def.name, arc.related, arc.pin, state, chunk_index),
                deck: self.decks.render("energy.sp", context)?,
                points: out_rise.len(),
                values: 8,
                inputs: self.inputs(cell),
                check: Some(Shared::new(move |i, values| check_energy(values, vdd, out_rise[i], window))),
            });
        }
        Ok(sessions)
    }
}
