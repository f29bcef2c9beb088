use anyhow::{Context, Result, anyhow, bail};
use serde::Deserialize;
use std::path::Path;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Output {
    pub name: String,
    pub function: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellDef {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<Output>,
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
        for out in &cell.outputs {
            let expr = Expr::parse(&out.function)
                .with_context(|| format!("cell {name}: function of {}", out.name))?;
            for v in expr.variables() {
                if !cell.inputs.contains(&v) {
                    bail!("cell {name}: function of {} reads {v}, which is not an input", out.name);
                }
            }
        }
        Ok(cell)
    }

    /// Combinational arcs derived from each output's function.
    pub fn arcs(&self) -> Result<Vec<Arc>> {
        let mut arcs = Vec::new();
        for out in &self.outputs {
            let expr = Expr::parse(&out.function)?;
            for pin in &self.inputs {
                let others: Vec<&String> = self.inputs.iter().filter(|p| *p != pin).collect();
                let mut states = Vec::new();
                for code in 0..(1u32 << others.len()) {
                    let side: Vec<(String, bool)> = others
                        .iter()
                        .enumerate()
                        .map(|(k, p)| ((*p).clone(), code >> (others.len() - 1 - k) & 1 == 1))
                        .collect();
                    let eval = |level: bool| {
                        expr.eval(&|name| {
                            if name == pin {
                                level
                            } else {
                                side.iter().find(|(n, _)| n == name).map(|(_, v)| *v).unwrap_or(false)
                            }
                        })
                    };
                    let (low, high) = (eval(false), eval(true));
                    if low != high {
                        states.push(SideState { levels: side, positive: high });
                    }
                }
                if states.is_empty() {
                    continue;
                }
                let sense = if states.iter().all(|s| s.positive) {
                    Sense::Positive
                } else if states.iter().all(|s| !s.positive) {
                    Sense::Negative
                } else {
                    Sense::Non
                };
                arcs.push(Arc { related: pin.clone(), pin: out.name.clone(), sense, states });
            }
        }
        Ok(arcs)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    Non,
}

impl Sense {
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
    pub positive: bool,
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

#[cfg(test)]
mod tests {
    use super::*;

    fn cell(function: &str, inputs: &[&str]) -> CellDef {
        CellDef {
            name: "x".into(),
            inputs: inputs.iter().map(|s| s.to_string()).collect(),
            outputs: vec![Output { name: "Y".into(), function: function.into() }],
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
