use anyhow::{Context, Result, anyhow, bail};
use serde::Deserialize;
use std::path::Path;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Output {
    pub name: String,
    pub function: String,
    /// Liberty `three_state`: the output floats while this is true
    #[serde(default)]
    pub three_state: Option<String>,
}

/// Liberty `ff` group of a rising-edge flip-flop
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Flop {
    pub state: String,
    pub inverted: String,
    pub clocked_on: String,
    pub next_state: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellDef {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<Output>,
    #[serde(default)]
    pub ff: Option<Flop>,
}

impl CellDef {
    pub fn load(dir: &Path, name: &str) -> Result<CellDef> {
        let path = dir.join(format!("{name}.toml"));
        let text = std::fs::read_to_string(&path)
            .with_context(|| format!("cell {name}: cannot read {}", path.display()))?;
        let cell: CellDef = toml::from_str(&text)
            .with_context(|| format!("cell {name}: {} is garbled", path.display()))?;
        if cell.name != name {
            bail!("{} describes {} instead of {name}", path.display(), cell.name);
        }
        let states: Vec<&String> = cell.ff.iter().flat_map(|f| [&f.state, &f.inverted]).collect();
        if let Some(ff) = &cell.ff {
            if !cell.inputs.contains(&ff.clocked_on) {
                bail!("cell {name}: clocked_on {:?} is not an input (only a plain rising clock pin is built)", ff.clocked_on);
            }
            let next = Expr::parse(&ff.next_state).with_context(|| format!("cell {name}: next_state"))?;
            for v in next.variables() {
                if !cell.inputs.contains(&v) || v == ff.clocked_on {
                    bail!("cell {name}: next_state reads {v}, which is not a data input");
                }
            }
        }
        for out in &cell.outputs {
            let expr = Expr::parse(&out.function)
                .with_context(|| format!("cell {name}: function of {}", out.name))?;
            let variables = expr.variables();
            let sequential = variables.iter().any(|v| states.contains(&v));
            for v in &variables {
                if sequential && !states.contains(&v) {
                    bail!("cell {name}: function of {} mixes the flop state with input {v}", out.name);
                }
                if !sequential && !cell.inputs.contains(v) {
                    bail!("cell {name}: function of {} reads {v}, which is not an input", out.name);
                }
            }
            if let Some(enable) = &out.three_state {
                let expr = Expr::parse(enable).with_context(|| format!("cell {name}: three_state of {}", out.name))?;
                for v in expr.variables() {
                    if !cell.inputs.contains(&v) {
                        bail!("cell {name}: three_state of {} reads {v}, which is not an input", out.name);
                    }
                }
            }
        }
        Ok(cell)
    }

    /// The clock pin of a flip-flop.
    pub fn clock(&self) -> Option<&str> {
        self.ff.as_ref().map(|f| f.clocked_on.as_str())
    }

    /// Every level combination of the given pins, first pin most significant.
    fn combinations(pins: &[&String]) -> Vec<Vec<(String, bool)>> {
        (0..(1u32 << pins.len()))
            .map(|code| {
                pins.iter()
                    .enumerate()
                    .map(|(k, p)| ((*p).clone(), code >> (pins.len() - 1 - k) & 1 == 1))
                    .collect()
            })
            .collect()
    }

    /// Timing arcs derived from each output's function, three_state and ff
    /// group: combinational arcs with one side state per sensitising level
    /// of the other inputs, CLK to Q on the rising edge, and the enable and
    /// disable arcs of a three-state output.
    pub fn arcs(&self) -> Result<Vec<Arc>> {
        let mut arcs = Vec::new();
        for out in &self.outputs {
            let expr = Expr::parse(&out.function)?;
            let enable = out.three_state.as_deref().map(Expr::parse).transpose()?;
            let level = |e: &Expr, side: &[(String, bool)], pin: &str, at: bool| {
                e.eval(&|name| if name == pin { at } else { side.iter().find(|(n, _)| n == name).map(|(_, v)| *v).unwrap_or(false) })
            };
            if let Some(ff) = self.ff.as_ref().filter(|f| expr.variables().iter().any(|v| *v == f.state || *v == f.inverted)) {
                let next = Expr::parse(&ff.next_state)?;
                let others: Vec<&String> = self.inputs.iter().filter(|p| **p != ff.clocked_on).collect();
                let mut states = Vec::new();
                for side in Self::combinations(&others) {
                    let stored = level(&next, &side, "", false);
                    let output = |q: bool| expr.eval(&|name| if name == ff.state { q } else { !q });
                    if output(stored) != output(!stored) {
                        states.push(SideState { levels: side, positive: output(stored), input_edge: Some(true) });
                    }
                }
                let sense = Sense::of(&states);
                arcs.push(Arc { related: ff.clocked_on.clone(), pin: out.name.clone(), sense, states, timing: TimingType::RisingEdge });
                continue;
            }
            for pin in &self.inputs {
                let others: Vec<&String> = self.inputs.iter().filter(|p| *p != pin).collect();
                let mut states = Vec::new();
                let mut enable_states = Vec::new();
                let mut disable_states = Vec::new();
                for side in Self::combinations(&others) {
                    let floats = |at: bool| enable.as_ref().is_some_and(|e| level(e, &side, pin, at));
                    if floats(false) != floats(true) {
                        // the edge that drives the output, and the output level it drives
                        let driving = !floats(true);
                        let value = level(&expr, &side, pin, driving);
                        enable_states.push(SideState { levels: side.clone(), positive: driving == value, input_edge: Some(driving) });
                        disable_states.push(SideState { levels: side.clone(), positive: !driving == !value, input_edge: Some(!driving) });
                        continue;
                    }
                    if floats(false) {
                        continue;
                    }
                    let (low, high) = (level(&expr, &side, pin, false), level(&expr, &side, pin, true));
                    if low != high {
                        states.push(SideState { levels: side, positive: high, input_edge: None });
                    }
                }
                if !states.is_empty() {
                    let sense = Sense::of(&states);
                    arcs.push(Arc { related: pin.clone(), pin: out.name.clone(), sense, states, timing: TimingType::Combinational });
                }
                for (timing, states) in [(TimingType::ThreeStateEnable, enable_states), (TimingType::ThreeStateDisable, disable_states)] {
                    if let Some(first) = states.first() {
                        let sense = if first.input_edge == Some(true) { Sense::Positive } else { Sense::Negative };
                        arcs.push(Arc { related: pin.clone(), pin: out.name.clone(), sense, states, timing });
                    }
                }
            }
        }
        Ok(arcs)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TimingType {
    Combinational,
    RisingEdge,
    ThreeStateEnable,
    ThreeStateDisable,
}

impl TimingType {
    pub fn liberty(self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::RisingEdge => "rising_edge",
            TimingType::ThreeStateEnable => "three_state_enable",
            TimingType::ThreeStateDisable => "three_state_disable",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    Non,
}

impl Sense {
    /// The sense of an arc from the senses of its side states.
    pub fn of(states: &[SideState]) -> Sense {
        if states.iter().all(|s| s.positive) {
            Sense::Positive
        } else if states.iter().all(|s| !s.positive) {
            Sense::Negative
        } else {
            Sense::Non
        }
    }

    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
            Sense::Non => "non_unate",
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct SideState {
    pub levels: Vec<(String, bool)>,
    /// The output moves on the same edge as the input
    pub positive: bool,
    /// The one input edge of a clock or three-state arc
    pub input_edge: Option<bool>,
}

impl SideState {
    /// Liberty `when` string of the side inputs, in pin order.
    pub fn when(&self) -> String {
        self.levels
            .iter()
            .map(|(p, v)| if *v { p.clone() } else { format!("!{p}") })
            .collect::<Vec<_>>()
            .join("&")
    }

    /// The state as messages and deck titles name it.
    pub fn label(&self) -> String {
        if self.levels.is_empty() { "none".to_string() } else { self.when() }
    }
}

#[derive(Clone, Debug)]
pub struct Arc {
    pub related: String,
    pub pin: String,
    pub sense: Sense,
    pub states: Vec<SideState>,
    pub timing: TimingType,
}

impl Arc {
    /// The input edges that a side state is measured on.
    pub fn input_edges(&self, state: usize) -> Vec<bool> {
        match self.states[state].input_edge {
            Some(edge) => vec![edge],
            None => vec![true, false],
        }
    }
}

// Liberty function expressions

#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Const(bool),
    Var(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

struct Parser<'a> {
    chars: Vec<char>,
    at: usize,
    text: &'a str,
}

impl Parser<'_> {
    fn skip(&mut self) {
        while self.at < self.chars.len() && self.chars[self.at] == ' ' {
            self.at += 1;
        }
    }

    fn peek(&mut self) -> Option<char> {
        self.skip();
        self.chars.get(self.at).copied()
    }

    fn or(&mut self) -> Result<Expr> {
        let mut left = self.xor()?;
        while matches!(self.peek(), Some('|') | Some('+')) {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut left = self.and()?;
        while self.peek() == Some('^') {
            self.at += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        loop {
            match self.peek() {
                Some('&') | Some('*') => {
                    self.at += 1;
                }
                Some(c) if c == '(' || c == '!' || c.is_alphanumeric() || c == '_' => {}
                _ => break,
            }
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr> {
        let mut e = match self.peek() {
            Some('!') => {
                self.at += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            Some('(') => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(')') {
                    bail!("unbalanced parenthesis in {:?}", self.text);
                }
                self.at += 1;
                inner
            }
            Some(c) if c.is_alphanumeric() || c == '_' => {
                let start = self.at;
                while self.at < self.chars.len()
                    && (self.chars[self.at].is_alphanumeric() || self.chars[self.at] == '_')
                {
                    self.at += 1;
                }
                let word: String = self.chars[start..self.at].iter().collect();
                match word.as_str() {
                    "0" => Expr::Const(false),
                    "1" => Expr::Const(true),
                    _ => Expr::Var(word),
                }
            }
            other => bail!("unexpected {:?} in function {:?}", other, self.text),
        };
        while self.peek() == Some('\'') {
            self.at += 1;
            e = Expr::Not(Box::new(e));
        }
        Ok(e)
    }
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr> {
        let mut p = Parser { chars: text.chars().collect(), at: 0, text };
        let e = p.or()?;
        if p.peek().is_some() {
            return Err(anyhow!("trailing text in function {text:?}"));
        }
        Ok(e)
    }

    pub fn eval(&self, value: &dyn Fn(&str) -> bool) -> bool {
        match self {
            Expr::Const(b) => *b,
            Expr::Var(v) => value(v),
            Expr::Not(e) => !e.eval(value),
            Expr::And(a, b) => a.eval(value) && b.eval(value),
            Expr::Or(a, b) => a.eval(value) || b.eval(value),
            Expr::Xor(a, b) => a.eval(value) ^ b.eval(value),
        }
    }

    pub fn variables(&self) -> Vec<String> {
        let mut out = Vec::new();
        self.collect(&mut out);
        out
    }

    fn collect(&self, out: &mut Vec<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Var(v) => {
                if !out.contains(v) {
                    out.push(v.clone())
                }
            }
            Expr::Not(e) => e.collect(out),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.collect(out);
                b.collect(out);
            }
        }
    }
}

/// Port order of the subcircuit in an extracted netlist.
pub fn netlist_ports(netlist: &Path, cell: &str) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(netlist)
        .with_context(|| format!("cannot read netlist {}", netlist.display()))?;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() > 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            return Ok(words[2..].iter().map(|w| w.to_string()).collect());
        }
    }
    bail!("netlist {} has no subcircuit {cell}", netlist.display())
}

/// Nets inside a subcircuit that no voltage source drives, in order of
/// first use: the nodes whose state a transient leaves behind. Ports are
/// left out, and so are the outputs of V, E and H sources and of B sources
/// that give a voltage.
pub fn inner_nodes(text: &str, cell: &str) -> Result<Vec<String>> {
    let mut lines: Vec<String> = Vec::new();
    let mut ports: Option<Vec<String>> = None;
    let mut ended = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match (&ports, words.first()) {
            (None, Some(first)) if first.eq_ignore_ascii_case(".subckt") && words.get(1).is_some_and(|n| n.eq_ignore_ascii_case(cell)) => {
                ports = Some(words[2..].iter().map(|w| w.to_ascii_lowercase()).collect());
            }
            (Some(_), Some(first)) if first.eq_ignore_ascii_case(".ends") => {
                ended = true;
                break;
            }
            (Some(_), Some(first)) if first.starts_with('+') => match lines.last_mut() {
                Some(last) => {
                    last.push(' ');
                    last.push_str(line.trim_start().trim_start_matches('+'));
                }
                None => bail!("subcircuit {cell} opens with a continuation line: {line}"),
            },
            (Some(_), Some(_)) => lines.push(line.to_string()),
            _ => {}
        }
    }
    let Some(ports) = ports else { bail!("netlist has no subcircuit {cell}") };
    if !ended {
        bail!("subcircuit {cell} has no .ends");
    }

    let mut nodes: Vec<String> = Vec::new();
    let mut driven: Vec<String> = Vec::new();
    for line in &lines {
        let body = line.split('$').next().unwrap_or_default();
        let words: Vec<&str> = body.split_whitespace().collect();
        let Some(name) = words.first() else { continue };
        let kind = name.chars().next().unwrap_or('*').to_ascii_uppercase();
        let count = match kind {
            '*' | '.' | 'K' => continue,
            'R' | 'C' | 'L' | 'D' | 'V' | 'I' | 'B' | 'F' | 'H' | 'W' => 2,
            'M' | 'E' | 'G' | 'S' => 4,
            // nodes run up to the subcircuit's name, the last word with no `=`
            'X' => match words.iter().rposition(|w| !w.contains('=')) {
                Some(last) if last > 1 => last - 1,
                _ => bail!("subcircuit {cell}: instance {name} names no subcircuit: {line}"),
            },
            _ => bail!("subcircuit {cell}: device {name} is of a kind whose nodes are not read: {line}"),
        };
        if words.len() <= count {
            bail!("subcircuit {cell}: device {name} has fewer than {count} nodes: {line}");
        }
        let terminals: Vec<String> = words[1..=count].iter().map(|w| w.to_ascii_lowercase()).collect();
        let voltage = match kind {
            'V' | 'E' | 'H' => true,
            'B' => words[3..].join(" ").trim_start().to_ascii_lowercase().starts_with('v'),
            _ => false,
        };
        if voltage {
            driven.extend(terminals[..2].iter().cloned());
        }
        for node in terminals {
            if node != "0" && !ports.contains(&node) && !nodes.contains(&node) {
                // .ic, .nodeset and alterparam take the name as it stands
                if !node.chars().all(|c| c.is_ascii_alphanumeric() || "_#.".contains(c)) {
                    bail!("subcircuit {cell}: node {node} cannot be named in a deck's control script: {line}");
                }
                nodes.push(node);
            }
        }
    }
    nodes.retain(|node| !driven.contains(node));
    Ok(nodes)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cell(function: &str, inputs: &[&str]) -> CellDef {
        CellDef {
            name: "x".into(),
            inputs: inputs.iter().map(|s| s.to_string()).collect(),
            outputs: vec![Output { name: "Y".into(), function: function.into(), three_state: None }],
            ff: None,
        }
    }

    #[test]
    fn o211ai_side_states() {
        let arcs = cell("!((A1|A2)&B1&C1)", &["A1", "A2", "B1", "C1"]).arcs().unwrap();
        let count: Vec<usize> = arcs.iter().map(|a| a.states.len()).collect();
        assert_eq!(count, vec![1, 1, 3, 3]);
        assert!(arcs.iter().all(|a| a.sense == Sense::Negative));
        assert_eq!(arcs[0].states[0].when(), "!A2&B1&C1");
    }

    const BUFFER: &str = "\
.subckt buffer A TE_B VGND VNB VPB VPWR Z
X0 inner gate Z VPB pfet w=1 l=0.15
X1 VPWR TE_B inner VPB pfet ad=0.1 w=1 l=0.15
Eenable enable VGND VPWR TE_B 1
Bup VPWR Z I = v(A) * v(enable)
Bcopy copy VGND V = v(A)
Rgate enable gate 10k
C0 gate VGND 2f
+ $ on a continuation line
.ends
Xother a b c other_cell
";

    #[test]
    fn inner_nodes_leave_out_ports_and_driven_nets() {
        assert_eq!(inner_nodes(BUFFER, "buffer").unwrap(), ["inner", "gate"]);
    }

    #[test]
    fn inner_nodes_of_ebufn_2_and_of_its_switch_buffer() {
        let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/three_state/switch_buffer.spice")).unwrap();
        assert!(inner_nodes(&text, "sky130_fd_sc_hd__ebufn_2").unwrap().is_empty(), "both nets of the switch buffer are driven");
        let magic = "\
.subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z
X0 a_320_309# a_27_47# Z VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 w=1 l=0.15
X3 VGND a_214_47# a_392_47# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C34 Z a_320_309# 0.23607f
.ends
";
        assert_eq!(inner_nodes(magic, "sky130_fd_sc_hd__ebufn_2").unwrap(), ["a_320_309#", "a_27_47#", "a_214_47#", "a_392_47#"]);
    }

    #[test]
    fn inner_nodes_of_a_garbled_netlist_fail() {
        let e = inner_nodes(BUFFER, "other").unwrap_err().to_string();
        assert!(e.contains("no subcircuit other"), "{e}");
        let e = inner_nodes(&BUFFER.replace("Rgate", "Qgate"), "buffer").unwrap_err().to_string();
        assert!(e.contains("device Qgate"), "{e}");
        let e = inner_nodes(&BUFFER.replace("X1 VPWR TE_B inner VPB pfet ad=0.1", "X1 w=1"), "buffer").unwrap_err().to_string();
        assert!(e.contains("instance X1"), "{e}");
        assert!(inner_nodes(&BUFFER.replace("C0 gate VGND 2f", "C0 gate"), "buffer").is_err());
    }

    fn load(name: &str) -> CellDef {
        CellDef::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells"), name).unwrap()
    }

    #[test]
    fn full_adder_sum_has_four_states_that_alternate_in_sense() {
        let arcs = load("sky130_fd_sc_hd__fa_2").arcs().unwrap();
        for pin in ["A", "B", "CIN"] {
            let sum = arcs.iter().find(|a| a.related == pin && a.pin == "SUM").unwrap();
            assert_eq!(sum.sense, Sense::Non);
            let senses: Vec<bool> = sum.states.iter().map(|s| s.positive).collect();
            assert_eq!(senses, vec![true, false, false, true], "{pin}: side states 00, 01, 10, 11");
            let carry = arcs.iter().find(|a| a.related == pin && a.pin == "COUT").unwrap();
            assert_eq!(carry.sense, Sense::Positive);
            assert_eq!(carry.states.len(), 2);
        }
        let sum_a = arcs.iter().find(|a| a.related == "A" && a.pin == "SUM").unwrap();
        assert_eq!(sum_a.states[1].when(), "!B&CIN");
    }

    #[test]
    fn mux_select_is_non_unate_with_one_state_a_sense() {
        let arcs = load("sky130_fd_sc_hd__mux2i_1").arcs().unwrap();
        let select = arcs.iter().find(|a| a.related == "S").unwrap();
        assert_eq!(select.sense, Sense::Non);
        let states: Vec<(String, bool)> = select.states.iter().map(|s| (s.when(), s.positive)).collect();
        assert_eq!(states, vec![("!A0&A1".to_string(), false), ("A0&!A1".to_string(), true)]);
        for pin in ["A0", "A1"] {
            let arc = arcs.iter().find(|a| a.related == pin).unwrap();
            assert_eq!((arc.sense, arc.states.len()), (Sense::Negative, 2), "{pin}");
        }
    }

    #[test]
    fn three_state_buffer_enables_on_the_falling_edge() {
        let arcs = load("sky130_fd_sc_hd__ebufn_2").arcs().unwrap();
        let data = arcs.iter().find(|a| a.related == "A").unwrap();
        assert_eq!((data.timing, data.sense), (TimingType::Combinational, Sense::Positive));
        assert_eq!(data.states.len(), 1, "only the driving level of TE_B");
        assert_eq!(data.states[0].when(), "!TE_B");
        let enable = arcs.iter().find(|a| a.timing == TimingType::ThreeStateEnable).unwrap();
        assert_eq!((enable.related.as_str(), enable.sense), ("TE_B", Sense::Negative));
        for state in &enable.states {
            assert_eq!(state.input_edge, Some(false));
        }
        // A high: TE_B falls and Z rises
        assert_eq!(enable.states[1].when(), "A");
        assert!(!enable.states[1].positive);
        let disable = arcs.iter().find(|a| a.timing == TimingType::ThreeStateDisable).unwrap();
        assert_eq!(disable.sense, Sense::Positive);
        // A low: TE_B rises and Z leaves 0, which Liberty writes as cell_rise
        assert_eq!((disable.states[0].when().as_str(), disable.states[0].input_edge, disable.states[0].positive), ("!A", Some(true), true));
    }

    #[test]
    fn flop_has_one_clock_arc_with_both_data_levels() {
        let cell = load("sky130_fd_sc_hd__dfxtp_4");
        assert_eq!(cell.clock(), Some("CLK"));
        let arcs = cell.arcs().unwrap();
        assert_eq!(arcs.len(), 1, "no combinational arc from D");
        let arc = &arcs[0];
        assert_eq!((arc.related.as_str(), arc.timing, arc.sense), ("CLK", TimingType::RisingEdge, Sense::Non));
        let states: Vec<(String, bool, Option<bool>)> = arc.states.iter().map(|s| (s.when(), s.positive, s.input_edge)).collect();
        assert_eq!(states, vec![("!D".to_string(), false, Some(true)), ("D".to_string(), true, Some(true))]);
    }

    #[test]
    fn flop_clock_that_is_not_an_input_fails() {
        let text = "name = \"x\"\ninputs = [\"D\"]\noutputs = [{ name = \"Q\", function = \"IQ\" }]\nff = { state = \"IQ\", inverted = \"IQ_N\", clocked_on = \"CLK\", next_state = \"D\" }\n";
        let dir = std::env::temp_dir().join(format!("jdw-cells-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join("x.toml"), text).unwrap();
        let e = CellDef::load(&dir, "x").unwrap_err().to_string();
        assert!(e.contains("clocked_on"), "{e}");
        std::fs::write(dir.join("x.toml"), text.replace("inputs = [\"D\"]", "inputs = [\"CLK\", \"D\"]").replace("function = \"IQ\"", "function = \"IQ&D\"")).unwrap();
        let e = CellDef::load(&dir, "x").unwrap_err().to_string();
        assert!(e.contains("mixes the flop state"), "{e}");
        let _ = std::fs::remove_dir_all(&dir);
    }

    #[test]
    fn xor_is_non_unate() {
        let arcs = cell("A^B", &["A", "B"]).arcs().unwrap();
        assert_eq!(arcs[0].sense, Sense::Non);
        assert_eq!(arcs[0].states.len(), 2);
    }

    #[test]
    fn liberty_operators() {
        let e = Expr::parse("(A B)' + C*!D").unwrap();
        let at = |a, b, c, d| e.eval(&|n| match n { "A" => a, "B" => b, "C" => c, _ => d });
        assert!(!at(true, true, false, false));
        assert!(at(true, false, false, false));
        assert!(at(true, true, true, false));
    }

    #[test]
    fn garbled_function_fails() {
        assert!(Expr::parse("!(A&B").is_err());
        assert!(Expr::parse("A&").is_err());
    }
}
