use crate::cells::{Arc, CellDef, SideState};
use crate::deck::{Decks, number};
use crate::kit::Header;
use crate::settings::Corner;
use crate::spice::Session;
use anyhow::Result;
use std::sync::Arc as Shared;
use serde::Serialize;
use std::path::PathBuf;

/// Maximum step of the measuring run, as a fraction of the output transition.
pub const STEP_DIVISOR: f64 = 20.0;
/// The run ends this many output transitions past the output's 50% point.
pub const SETTLE: f64 = 3.0;
/// Input edges start here, in seconds.
const START: f64 = 50e-12;
/// The coarse run's maximum step is its window over this.
const COARSE_STEPS: f64 = 100.0;
/// The capacitance run's maximum step is the input edge over this.
const CAPACITANCE_STEPS: f64 = 400.0;
/// Points in one ngspice session.
const CHUNK: usize = 40;
/// Output levels before and after an edge lie this close to their rails, as a share of the supply.
pub const RAIL_SHARE: f64 = 0.1;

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
    let (from, to) = if output_rise { (0.0, vdd) } else { (vdd, 0.0) };
    let near = |v: f64, rail: f64| (v - rail).abs() <= RAIL_SHARE * vdd;
    if !near(*start, from) || !near(*end, to) {
        return Err(format!(
            "output {} expected from {from} V to {to} V, but the output starts at {start:.4} V and ends at {end:.4} V",
            edge(output_rise)
        ));
    }
    Ok(())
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
    pub decks: Decks,
    pub step_divisor: f64,
    /// A fixed maximum step in seconds in place of the coarse and fine runs
    pub fixed_step: Option<f64>,
}

fn first_pwl(times: &[f64], rise: bool, vdd: f64, levels: &[f64]) -> String {
    let level = |l: f64| if rise { vdd * l } else { vdd * (1.0 - l) };
    let mut words = vec!["0".to_string(), number(level(0.0))];
    for (t, l) in times.iter().zip(levels) {
        words.push(number(START + t * 1e-9));
        words.push(number(level(*l)));
    }
    words.join(" ")
}

pub struct CellNet {
    pub def: CellDef,
    pub netlist: PathBuf,
    pub netlist_hash: String,
    pub ports: Vec<String>,
}

impl CellNet {
    /// The netlist as a deck in build/runs/WORKER reads it, so that a copy
    /// of the build folder renders the same decks and keeps its cache.
    pub fn deck_path(&self) -> String {
        let name = self.netlist.file_name().unwrap().to_string_lossy();
        format!("../../extracted/{name}")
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
}

#[derive(Serialize)]
struct Vector {
    name: String,
    values: String,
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
        })
        .collect()
}

impl Setup {
    fn inputs(&self, cell: &CellNet) -> Vec<String> {
        let mut v = self.model_hashes.clone();
        v.push(cell.netlist_hash.clone());
        v
    }

    /// Deck fields that every template takes: the cell in its fixture.
    fn common(&self, cell: &CellNet, arc: &Arc, side: &SideState) -> minijinja::Value {
        let ports: Vec<String> = cell.ports.iter().map(|p| node(p, &arc.related, &arc.pin)).collect();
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
    pub fn arc_sessions(&self, cell: &CellNet, arc: &Arc, state: usize, points: &[ArcPoint]) -> Result<Vec<Session>> {
        let side = &arc.states[state];
        let vdd = self.corner.vdd;
        let th = &self.header.thresholds;
        let wave = &self.header.waveform;
        let mut sessions = Vec::new();
        for (chunk_index, chunk) in points.chunks(CHUNK).enumerate() {
            let mut columns: Vec<(String, Vec<f64>)> = Vec::new();
            let mut push = |name: &str, values: Vec<f64>| columns.push((name.to_string(), values));
            let times: Vec<Vec<f64>> = chunk.iter().map(|p| wave.times_at(p.slew)).collect();
            for k in 0..wave.levels.len() {
                push(&format!("tw{k}"), times.iter().map(|t| START + t[k] * 1e-9).collect());
                push(
                    &format!("lv{k}"),
                    chunk.iter().map(|p| if p.input_rise { vdd * wave.levels[k] } else { vdd * (1.0 - wave.levels[k]) }).collect(),
                );
            }
            push("cl", chunk.iter().map(|p| p.load * 1e-12).collect());
            push("v0", chunk.iter().map(|p| if p.input_rise { 0.0 } else { vdd }).collect());
            push("vin", chunk.iter().map(|p| vdd * if p.input_rise { th.input_rise } else { th.input_fall }).collect());
            let out_rise: Vec<bool> = chunk.iter().map(|p| p.input_rise == side.positive).collect();
            push("inup", chunk.iter().map(|p| if p.input_rise { 1.0 } else { 0.0 }).collect());
            push("up", out_rise.iter().map(|r| if *r { 1.0 } else { 0.0 }).collect());
            push("vout", out_rise.iter().map(|r| vdd * if *r { th.output_rise } else { th.output_fall }).collect());
            push("vlo", out_rise.iter().map(|r| vdd * if *r { th.slew_lower_rise } else { th.slew_lower_fall }).collect());
            push("vhi", out_rise.iter().map(|r| vdd * if *r { th.slew_upper_rise } else { th.slew_upper_fall }).collect());
            let ends: Vec<f64> = times.iter().map(|t| START + t.last().unwrap() * 1e-9).collect();
            let stops: Vec<f64> = ends.iter().map(|e| e + self.corner.window_ns * 1e-9).collect();
            push("cstep", stops.iter().map(|s| s / COARSE_STEPS).collect());
            push("cstop", stops);
            push("end", ends);
            let vectors: Vec<Vector> = columns
                .into_iter()
                .map(|(name, mut values)| {
                    // compose makes a scalar of one value, which cannot be indexed
                    values.push(values[0]);
                    Vector { name, values: values.iter().map(|x| number(*x)).collect::<Vec<_>>().join(" ") }
                })
                .collect();
            let context = minijinja::context! {
                related => arc.related,
                pin => arc.pin,
                levels => wave.levels.iter().map(|l| number(*l)).collect::<Vec<_>>(),
                first_pwl => first_pwl(&times[0], chunk[0].input_rise, vdd, &wave.levels),
                fixed_step => self.fixed_step.map(number),
                start => number(START),
                vectors => vectors,
                indices => (0..chunk.len()).map(|i| i.to_string()).collect::<Vec<_>>().join(" "),
                step_divisor => self.step_divisor,
                settle => SETTLE,
                slew_scale => 1.0 / th.slew_derate,
                ..self.common(cell, arc, side)
            };
            sessions.push(Session {
                name: format!("{}_{}_{}_s{}_c{}", cell.def.name, arc.related, arc.pin, state, chunk_index),
                deck: self.decks.render("arc.sp", context)?,
                points: chunk.len(),
                values: 4,
                inputs: self.inputs(cell),
                check: Some(Shared::new(move |i, values| check_arc(values, vdd, out_rise[i]))),
            });
        }
        Ok(sessions)
    }

    /// One session a pin: the charge into the pin while its input edge
    /// moves, rising and falling, at one slew and output load, with the side
    /// inputs at the state of the arc given. The output starts at the rail
    /// that the arc's sense gives.
    pub fn capacitance_session(&self, cell: &CellNet, arc: &Arc, state: usize, slew: f64, load: f64) -> Result<Session> {
        let side = &arc.states[state];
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
        let context = minijinja::context! {
            pin => arc.related,
            slew => number(slew),
            load => number(load),
            load_farad => number(load * 1e-12),
            first_pwl => first_pwl(&wave.times_at(slew), true, vdd, &wave.levels),
            vectors => vectors,
            levels => wave.levels.iter().map(|l| number(*l)).collect::<Vec<_>>(),
            times => times.iter().map(|t| number(*t)).collect::<Vec<_>>(),
            start => number(START),
            end => number(end),
            step => number((end - START) / CAPACITANCE_STEPS),
            ..self.common(cell, arc, side)
        };
        // output level before a rising and a falling input edge
        let starts = [if side.positive { 0.0 } else { vdd }, if side.positive { vdd } else { 0.0 }];
        Ok(Session {
            name: format!("{}_{}_capacitance", cell.def.name, arc.related),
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
