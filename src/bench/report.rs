use anyhow::{Context, Result, anyhow, bail};
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// Columns that signoff's reference check writes, by name
const COLUMNS: [&str; 7] = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"];

/// Inner bins in percent, `INNER` of `WIDTH` from `LOW`, with an open bin at each end
const LOW: f64 = -20.0;
const WIDTH: f64 = 2.0;
const INNER: usize = 20;
pub const BINS: usize = INNER + 2;

/// Longest bar of a text histogram, in characters
const BAR: usize = 50;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Class {
    Combinational,
    Slew,
    ThreeStateEnable,
    ClockToOutput,
    Constraint,
}

impl Class {
    pub const ALL: [Class; 5] = [Class::Combinational, Class::Slew, Class::ThreeStateEnable, Class::ClockToOutput, Class::Constraint];

    pub fn name(self) -> &'static str {
        match self {
            Class::Combinational => "combinational delay",
            Class::Slew => "slew",
            Class::ThreeStateEnable => "three-state enable delay",
            Class::ClockToOutput => "clock-to-output delay",
            Class::Constraint => "constraint",
        }
    }
}

/// What a timing_type makes of an arc
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Arc {
    Combinational,
    Enable,
    Disable,
    Clocked,
    Asynchronous,
    Constraint,
}

fn arc_of(timing_type: &str) -> Option<Arc> {
    let constraint = ["setup_", "hold_", "recovery_", "removal_", "skew_", "non_seq_", "nochange_"];
    match timing_type {
        "combinational" | "combinational_rise" | "combinational_fall" => Some(Arc::Combinational),
        "rising_edge" | "falling_edge" => Some(Arc::Clocked),
        "preset" | "clear" => Some(Arc::Asynchronous),
        "min_pulse_width" | "minimum_period" => Some(Arc::Constraint),
        "three_state_enable" => Some(Arc::Enable),
        "three_state_disable" => Some(Arc::Disable),
        t if constraint.iter().any(|prefix| t.starts_with(prefix)) => Some(Arc::Constraint),
        _ => None,
    }
}

/// The class of a table of an arc, or why it has none
pub fn classify(table: &str, timing_type: &str) -> Result<Class> {
    let Some(arc) = arc_of(timing_type) else { bail!("timing_type {timing_type:?} is not one this report knows") };
    let class = match (table, arc) {
        ("cell_rise" | "cell_fall", Arc::Combinational) => Class::Combinational,
        ("cell_rise" | "cell_fall", Arc::Enable) => Class::ThreeStateEnable,
        ("cell_rise" | "cell_fall", Arc::Clocked) => Class::ClockToOutput,
        // The first paragraph says that disable is not in the report
        (_, Arc::Disable) => bail!("a {timing_type} table is in none of the report's classes"),
        ("rise_transition" | "fall_transition", arc) if arc != Arc::Constraint => Class::Slew,
        ("rise_constraint" | "fall_constraint", Arc::Constraint) => Class::Constraint,
        // Fail on a preset or clear delay rather than put it with clock to output, so that a new class is made for it
        ("cell_rise" | "cell_fall", Arc::Asynchronous) => bail!("a {timing_type} delay is in none of the report's classes"),
        ("cell_rise" | "cell_fall" | "rise_transition" | "fall_transition" | "rise_constraint" | "fall_constraint", _) => {
            bail!("a {table} table does not belong to a {timing_type} arc")
        }
        _ => bail!("table {table:?} is not a delay, slew or constraint table"),
    };
    Ok(class)
}

/// One entry of our library against the kit's, in ps
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub line: usize,
    pub cell: String,
    pub arc: String,
    pub timing_type: String,
    pub table: String,
    pub index: String,
    pub own_ps: f64,
    pub kit_ps: f64,
    pub class: Class,
}

impl Row {
    /// Ours minus the kit's over the size of the kit's, in percent. The size
    /// keeps the sign meaning "ours is larger" where a hold or setup of the
    /// kit is negative, and matches signoff's own measure.
    pub fn error(&self) -> f64 {
        100.0 * (self.own_ps - self.kit_ps) / self.kit_ps.abs()
    }
}

/// Where signoff's reference check of configuration ci writes a corner's entries
pub fn reference_csv(build: &Path, corner: &str) -> PathBuf {
    build.join("signoff/ci/models").join(format!("reference.{corner}.csv"))
}

/// Splits a line as Python's csv module writes it. None for unbalanced quotes.
fn split(line: &str) -> Option<Vec<String>> {
    let mut fields = vec![String::new()];
    let mut quoted = false;
    let mut chars = line.chars().peekable();
    while let Some(c) = chars.next() {
        let field = fields.last_mut()?;
        match (quoted, c) {
            (false, ',') => fields.push(String::new()),
            (false, '"') if field.is_empty() => quoted = true,
            (false, '"') => return None,
            (true, '"') if chars.peek() == Some(&'"') => {
                chars.next();
                field.push('"');
            }
            (true, '"') => {
                quoted = false;
                if !matches!(chars.peek(), None | Some(',')) {
                    return None;
                }
            }
            (_, c) => field.push(c),
        }
    }
    (!quoted).then_some(fields)
}

fn number(text: &str, column: &str) -> Result<f64> {
    let value: f64 = text.trim().parse().map_err(|_| anyhow!("{column} {text:?} is not a number"))?;
    if !value.is_finite() {
        bail!("{column} is {text}, not a finite number");
    }
    Ok(value)
}

fn row(fields: &[String], at: &[usize; 7], line: usize) -> Result<Row> {
    let [cell, arc, timing_type, table, index, own, kit] = at.map(|k| fields[k].as_str());
    for (column, text) in COLUMNS.iter().zip([cell, arc, timing_type, table, index]) {
        if text.trim().is_empty() {
            bail!("{column} is empty");
        }
    }
    let own_ps = number(own, "own_ps")?;
    let kit_ps = number(kit, "kit_ps")?;
    if kit_ps == 0.0 {
        bail!("kit_ps is 0, so the relative error is undefined");
    }
    let class = classify(table, timing_type)?;
    let row = Row {
        line,
        cell: cell.into(),
        arc: arc.into(),
        timing_type: timing_type.into(),
        table: table.into(),
        index: index.into(),
        own_ps,
        kit_ps,
        class,
    };
    if !row.error().is_finite() {
        bail!("the error of {own} ps against {kit} ps is not finite");
    }
    Ok(row)
}

/// Every entry of a reference file that signoff's reference check wrote.
/// Fails on the first line it cannot take whole.
pub fn read(csv: &Path) -> Result<Vec<Row>> {
    let shown = csv.display();
    let text = match std::fs::read(csv) {
        Ok(bytes) => String::from_utf8(bytes)
            .map_err(|e| anyhow!("{shown} is not text: byte {} is not UTF-8", e.utf8_error().valid_up_to()))?,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => {
            bail!("{shown} is missing (signoff's reference check writes it)")
        }
        Err(e) => return Err(e).with_context(|| format!("cannot read {shown}")),
    };
    if text.is_empty() {
        bail!("{shown} is empty");
    }

    // Whole lines only
    let Some(body) = text.strip_suffix('\n') else {
        bail!("{shown} line {}: no line end, so the file is cut", text.split('\n').count());
    };
    let mut lines = body.split('\n').map(|line| line.strip_suffix('\r').unwrap_or(line));

    // Header
    let header = lines.next().unwrap_or_default();
    let names = split(header).ok_or_else(|| anyhow!("{shown} line 1: unbalanced quotes"))?;
    let mut at = [0; 7];
    for (k, column) in COLUMNS.iter().enumerate() {
        let found: Vec<usize> = (0..names.len()).filter(|&n| names[n].trim() == *column).collect();
        match found[..] {
            [n] => at[k] = n,
            [] => bail!("{shown} line 1: no column {column} in {header:?}"),
            _ => bail!("{shown} line 1: column {column} stands twice"),
        }
    }

    // Entries
    let mut rows = Vec::new();
    for (k, line) in lines.enumerate() {
        let number = k + 2;
        let fields = split(line).ok_or_else(|| anyhow!("{shown} line {number}: unbalanced quotes"))?;
        if fields.len() != names.len() {
            bail!("{shown} line {number}: {} fields where the header has {}", fields.len(), names.len());
        }
        rows.push(row(&fields, &at, number).with_context(|| format!("{shown} line {number}"))?);
    }
    if rows.is_empty() {
        bail!("{shown} holds a header and no entries");
    }
    Ok(rows)
}

/// Index of the bin of an error in percent. A value on an edge falls in the bin above it.
pub fn bin(error: f64) -> usize {
    (0..=INNER).filter(|&k| error >= LOW + WIDTH * k as f64).count()
}

fn percent(value: f64) -> String {
    if value == 0.0 { "0%".into() } else { format!("{value:+}%") }
}

pub fn bin_label(k: usize) -> String {
    let edge = |k: usize| percent(LOW + WIDTH * k as f64);
    match k {
        0 => format!("below {}", edge(0)),
        k if k > INNER => format!("{} and above", edge(INNER)),
        k => format!("{} to {}", edge(k - 1), edge(k)),
    }
}

fn median(mut values: Vec<f64>) -> f64 {
    values.sort_by(f64::total_cmp);
    let n = values.len();
    if n % 2 == 1 { values[n / 2] } else { 0.5 * (values[n / 2 - 1] + values[n / 2]) }
}

/// The errors of one class, in percent
#[derive(Clone, Debug, PartialEq)]
pub struct Spread {
    pub count: usize,
    pub median: f64,
    /// Median of the errors' sizes
    pub median_size: f64,
    /// Entry of the largest error by size, the first of equal ones
    pub worst: Row,
    pub bins: [usize; BINS],
}

#[derive(Clone, Debug, PartialEq)]
pub struct Summary {
    pub class: Class,
    /// None when the reference file holds no entry of the class
    pub spread: Option<Spread>,
}

fn spread(rows: &[&Row]) -> Option<Spread> {
    let mut worst = *rows.first()?;
    for row in rows {
        if row.error().abs() > worst.error().abs() {
            worst = row;
        }
    }
    let errors: Vec<f64> = rows.iter().map(|row| row.error()).collect();
    let mut bins = [0; BINS];
    for &error in &errors {
        bins[bin(error)] += 1;
    }
    Some(Spread {
        count: rows.len(),
        median: median(errors.clone()),
        median_size: median(errors.iter().map(|e| e.abs()).collect()),
        worst: worst.clone(),
        bins,
    })
}

/// One summary a class, in the order of `Class::ALL`
pub fn summarise(rows: &[Row]) -> Vec<Summary> {
    Class::ALL
        .iter()
        .map(|&class| {
            let members: Vec<&Row> = rows.iter().filter(|row| row.class == class).collect();
            Summary { class, spread: spread(&members) }
        })
        .collect()
}

fn short(cell: &str) -> &str {
    cell.strip_prefix("sky130_fd_sc_hd__").unwrap_or(cell)
}

fn capital(text: &str) -> String {
    let mut chars = text.chars();
    chars.next().map(|c| c.to_uppercase().chain(chars).collect()).unwrap_or_default()
}

fn none_sentence(class: Class) -> String {
    format!("The reference file holds no {} entries.", class.name())
}

/// Where the worst error of a class stands, with both values
pub fn worst_at(row: &Row) -> String {
    format!(
        "{} {} {} at {}, {} ps for the kit's {} ps",
        short(&row.cell),
        row.arc,
        row.table,
        row.index,
        row.own_ps,
        row.kit_ps
    )
}

fn histogram(spread: &Spread) -> String {
    let fullest = spread.bins.iter().copied().max().unwrap_or(0).max(1);
    let labels: Vec<String> = (0..BINS).map(bin_label).collect();
    let wide = labels.iter().map(String::len).max().unwrap_or(0);
    let mut out = String::new();
    for (label, &count) in labels.iter().zip(&spread.bins) {
        let bar = "#".repeat((count * BAR).div_ceil(fullest));
        writeln!(out, "{label:>wide$} | {bar:<BAR$} {count}").unwrap();
    }
    out
}

/// The Markdown report of a corner. `run` names the run in the first line.
pub fn text(run: &str, corner: &str, classes: &[Summary]) -> String {
    let mut out = String::new();
    writeln!(out, "# Error against the kit at {corner}: {run}\n").unwrap();
    writeln!(
        out,
        "Each entry of our Liberty's delay, slew and constraint tables whose point lies inside the kit's index is compared with the kit's shipped table \
         of the same arc at {corner}, interpolated at that point, as signoff's reference check lists them. \
         The error is ours minus the kit's, over the size of the kit's value, in percent, so a positive error means that our value is the larger. \
         The median size is the median of the errors without their sign, the measure that the reference check bounds for delays and slews together. \
         Delay tables are classed by their arc's timing_type, and the slew class holds the transition tables of every arc. \
         The disable tables are not in this report, because the reference file holds no three_state_disable table. \
         `jointdelaywatch disable-check` compares them with the kit's tables (see Disable under Arcs in the note Clock, three-state and constraint arcs, and power).\n"
    )
    .unwrap();

    // Classes
    writeln!(out, "| class | entries | median | median size | worst | worst at |").unwrap();
    writeln!(out, "|---|---:|---:|---:|---:|---|").unwrap();
    for summary in classes {
        if let Some(spread) = &summary.spread {
            writeln!(
                out,
                "| {} | {} | {:+.2}% | {:.2}% | {:+.2}% | {} |",
                summary.class.name(),
                spread.count,
                spread.median,
                spread.median_size,
                spread.worst.error(),
                worst_at(&spread.worst).replace('|', "\\|")
            )
            .unwrap();
        }
    }
    let empty: Vec<String> = classes.iter().filter(|s| s.spread.is_none()).map(|s| none_sentence(s.class)).collect();
    if !empty.is_empty() {
        writeln!(out, "\n{}", empty.join(" ")).unwrap();
    }

    // Histograms
    writeln!(out, "\n## Histograms\n").unwrap();
    writeln!(
        out,
        "Bins are {WIDTH}% wide from {LOW}% to {:+}%, with an open bin at each end. A value on an edge falls in the bin above it. \
         Each class's bars are scaled to its fullest bin, and the count ends each line.",
        LOW + WIDTH * INNER as f64
    )
    .unwrap();
    for summary in classes {
        writeln!(out, "\n### {}\n", capital(summary.class.name())).unwrap();
        match &summary.spread {
            Some(spread) => writeln!(out, "```text\n{}```", histogram(spread)).unwrap(),
            None => writeln!(out, "{}", none_sentence(summary.class)).unwrap(),
        }
    }
    out
}

fn escape(text: &str) -> String {
    text.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;").replace('"', "&quot;")
}

/// The histograms of a corner, one panel a class
pub fn svg(run: &str, corner: &str, classes: &[Summary]) -> String {
    let (left, bin_width, plot_height, panel_height, top) = (70.0, 28.0, 140.0, 250.0, 70.0);
    let width = left + bin_width * BINS as f64 + 30.0;
    let height = top + panel_height * classes.len() as f64;
    let mut out = String::new();
    writeln!(
        out,
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{width}\" height=\"{height}\" viewBox=\"0 0 {width} {height}\" font-family=\"sans-serif\" font-size=\"12\">"
    )
    .unwrap();
    writeln!(out, "<rect width=\"{width}\" height=\"{height}\" fill=\"white\"/>").unwrap();
    writeln!(out, "<text x=\"10\" y=\"20\" font-size=\"14\">Error against the kit at {}</text>", escape(corner)).unwrap();
    writeln!(out, "<text x=\"10\" y=\"38\">{}</text>", escape(run)).unwrap();
    writeln!(out, "<text x=\"10\" y=\"56\">Error: ours minus the kit's, over the size of the kit's value, in percent</text>").unwrap();

    for (k, summary) in classes.iter().enumerate() {
        let y0 = top + panel_height * k as f64;
        let base = y0 + 45.0 + plot_height;
        let name = summary.class.name();
        writeln!(out, "<g class=\"panel\">").unwrap();
        let Some(spread) = &summary.spread else {
            writeln!(out, "<text x=\"10\" y=\"{}\" font-size=\"13\">{}</text>", y0 + 20.0, escape(&capital(name))).unwrap();
            writeln!(out, "<text x=\"{left}\" y=\"{}\">{}</text>", y0 + 60.0, escape(&none_sentence(summary.class))).unwrap();
            writeln!(out, "</g>").unwrap();
            continue;
        };
        writeln!(
            out,
            "<text x=\"10\" y=\"{}\" font-size=\"13\">{}: {} entries, median {:+.2}%, worst {:+.2}%</text>",
            y0 + 20.0,
            escape(&capital(name)),
            spread.count,
            spread.median,
            spread.worst.error()
        )
        .unwrap();

        // Bars
        let fullest = spread.bins.iter().copied().max().unwrap_or(0).max(1);
        for (b, &count) in spread.bins.iter().enumerate() {
            let bar = plot_height * count as f64 / fullest as f64;
            let x = left + bin_width * b as f64;
            let fill = if b == 0 || b == BINS - 1 { "#9aa5b1" } else { "#4a78a8" };
            writeln!(
                out,
                "<rect x=\"{:.1}\" y=\"{:.1}\" width=\"{:.1}\" height=\"{bar:.1}\" fill=\"{fill}\"><title>{}: {count}</title></rect>",
                x + 1.0,
                base - bar,
                bin_width - 2.0,
                escape(&bin_label(b))
            )
            .unwrap();
        }

        // Axes
        let right = left + bin_width * BINS as f64;
        writeln!(out, "<line x1=\"{left}\" y1=\"{base}\" x2=\"{right}\" y2=\"{base}\" stroke=\"black\"/>").unwrap();
        writeln!(out, "<line x1=\"{left}\" y1=\"{base}\" x2=\"{left}\" y2=\"{}\" stroke=\"black\"/>", base - plot_height).unwrap();
        for edge in [-20.0, -10.0, 0.0, 10.0, 20.0] {
            let x = left + bin_width * (1.0 + (edge - LOW) / WIDTH);
            writeln!(out, "<line x1=\"{x}\" y1=\"{base}\" x2=\"{x}\" y2=\"{}\" stroke=\"black\"/>", base + 4.0).unwrap();
            writeln!(out, "<text x=\"{x}\" y=\"{}\" text-anchor=\"middle\">{}</text>", base + 16.0, percent(edge)).unwrap();
        }
        writeln!(out, "<text x=\"{}\" y=\"{}\" text-anchor=\"middle\">below</text>", left + bin_width * 0.5, base + 30.0).unwrap();
        writeln!(out, "<text x=\"{}\" y=\"{}\" text-anchor=\"middle\">above</text>", right - bin_width * 0.5, base + 30.0).unwrap();
        writeln!(out, "<text x=\"{}\" y=\"{}\" text-anchor=\"middle\">error (%)</text>", (left + right) / 2.0, base + 34.0).unwrap();
        writeln!(out, "<text x=\"{}\" y=\"{}\" text-anchor=\"end\">0</text>", left - 6.0, base + 4.0).unwrap();
        writeln!(out, "<text x=\"{}\" y=\"{}\" text-anchor=\"end\">{fullest}</text>", left - 6.0, base - plot_height + 4.0).unwrap();
        writeln!(
            out,
            "<text x=\"20\" y=\"{0}\" text-anchor=\"middle\" transform=\"rotate(-90 20 {0})\">entries</text>",
            base - plot_height / 2.0
        )
        .unwrap();

        // Median, drawn in the open bin's middle when it lies past the inner bins
        let position = match bin(spread.median) {
            0 => 0.5,
            b if b == BINS - 1 => b as f64 + 0.5,
            _ => 1.0 + (spread.median - LOW) / WIDTH,
        };
        let x = left + bin_width * position;
        writeln!(
            out,
            "<line class=\"median\" x1=\"{x:.1}\" y1=\"{base}\" x2=\"{x:.1}\" y2=\"{}\" stroke=\"#c0392b\" stroke-width=\"2\" stroke-dasharray=\"5 3\"/>",
            base - plot_height - 6.0
        )
        .unwrap();
        let (anchor, label_x) = if x > right - 100.0 { ("end", x - 4.0) } else { ("start", x + 4.0) };
        writeln!(
            out,
            "<text x=\"{label_x:.1}\" y=\"{}\" text-anchor=\"{anchor}\" fill=\"#c0392b\">median {:+.2}%</text>",
            base - plot_height - 8.0,
            spread.median
        )
        .unwrap();
        writeln!(out, "</g>").unwrap();
    }
    writeln!(out, "</svg>").unwrap();
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    fn entry(own_ps: f64, kit_ps: f64, index: &str) -> Row {
        Row {
            line: 0,
            cell: "sky130_fd_sc_hd__nand2_1".into(),
            arc: "A-Y".into(),
            timing_type: "combinational".into(),
            table: "cell_rise".into(),
            index: index.into(),
            own_ps,
            kit_ps,
            class: Class::Combinational,
        }
    }

    fn worst_of(rows: &[Row]) -> Row {
        summarise(rows)[0].spread.clone().unwrap().worst
    }

    #[test]
    fn bin_edges_and_just_past() {
        let past = 1e-9;
        assert_eq!(bin(-20.0 - past), 0);
        assert_eq!(bin(-20.0), 1);
        assert_eq!(bin(-18.0 - past), 1);
        assert_eq!(bin(-18.0), 2);
        assert_eq!(bin(-past), 10);
        assert_eq!(bin(0.0), 11);
        assert_eq!(bin(2.0 - past), 11);
        assert_eq!(bin(2.0), 12);
        assert_eq!(bin(20.0 - past), 20);
        assert_eq!(bin(20.0), 21);
        assert_eq!(bin(1e6), 21);
        assert_eq!(bin(-1e6), 0);
    }

    #[test]
    fn bin_labels_at_both_ends_and_zero() {
        assert_eq!(bin_label(0), "below -20%");
        assert_eq!(bin_label(1), "-20% to -18%");
        assert_eq!(bin_label(10), "-2% to 0%");
        assert_eq!(bin_label(11), "0% to +2%");
        assert_eq!(bin_label(20), "+18% to +20%");
        assert_eq!(bin_label(BINS - 1), "+20% and above");
    }

    #[test]
    fn error_on_a_bin_edge_from_the_csv_values() {
        assert_eq!(entry(102.0, 100.0, "0 0").error(), 2.0);
        assert_eq!(bin(entry(102.0, 100.0, "0 0").error()), 12);
        assert_eq!(bin(entry(101.999, 100.0, "0 0").error()), 11);
        assert_eq!(bin(entry(80.0, 100.0, "0 0").error()), 1);
        assert_eq!(bin(entry(79.999, 100.0, "0 0").error()), 0);
    }

    #[test]
    fn sign_is_ours_minus_kit_over_the_kit_size() {
        assert_eq!(entry(110.0, 100.0, "0 0").error(), 10.0);
        assert_eq!(entry(90.0, 100.0, "0 0").error(), -10.0);
        assert_eq!(entry(-30.0, -40.0, "0 0").error(), 25.0);
        assert_eq!(entry(-50.0, -40.0, "0 0").error(), -25.0);
    }

    #[test]
    fn worst_is_the_largest_size_in_both_orders() {
        let mut rows = vec![entry(120.0, 100.0, "0 0"), entry(75.0, 100.0, "0 1"), entry(110.0, 100.0, "0 2")];
        assert_eq!(worst_of(&rows).index, "0 1");
        rows.reverse();
        assert_eq!(worst_of(&rows).index, "0 1");
        let mut rows = vec![entry(90.0, 100.0, "1 0"), entry(125.0, 100.0, "1 1"), entry(95.0, 100.0, "1 2")];
        assert_eq!(worst_of(&rows).index, "1 1");
        rows.reverse();
        assert_eq!(worst_of(&rows).index, "1 1");
    }

    #[test]
    fn equal_sizes_keep_the_first() {
        let mut rows = vec![entry(105.0, 100.0, "0 0"), entry(95.0, 100.0, "0 1")];
        assert_eq!(worst_of(&rows).index, "0 0");
        rows.reverse();
        assert_eq!(worst_of(&rows).index, "0 1");
    }

    #[test]
    fn median_of_odd_and_even_counts() {
        assert_eq!(median(vec![3.0, -1.0, 7.0]), 3.0);
        assert_eq!(median(vec![7.0, -1.0, 3.0, 10.0]), 5.0);
        assert_eq!(median(vec![-4.0]), -4.0);
    }

    #[test]
    fn classes_by_table_and_timing_type() {
        assert_eq!(classify("cell_rise", "combinational").unwrap(), Class::Combinational);
        assert_eq!(classify("cell_fall", "combinational_fall").unwrap(), Class::Combinational);
        assert_eq!(classify("rise_transition", "combinational").unwrap(), Class::Slew);
        assert_eq!(classify("fall_transition", "three_state_enable").unwrap(), Class::Slew);
        assert_eq!(classify("fall_transition", "rising_edge").unwrap(), Class::Slew);
        assert_eq!(classify("cell_rise", "three_state_enable").unwrap(), Class::ThreeStateEnable);
        assert_eq!(classify("cell_rise", "rising_edge").unwrap(), Class::ClockToOutput);
        assert_eq!(classify("cell_fall", "falling_edge").unwrap(), Class::ClockToOutput);
        assert_eq!(classify("rise_constraint", "setup_rising").unwrap(), Class::Constraint);
        assert_eq!(classify("fall_constraint", "hold_falling").unwrap(), Class::Constraint);
        assert_eq!(classify("rise_constraint", "min_pulse_width").unwrap(), Class::Constraint);
    }

    #[test]
    fn tables_of_the_wrong_arc_fail() {
        for (table, timing_type) in [
            ("cell_rise", "setup_rising"),
            ("rise_transition", "hold_rising"),
            ("rise_constraint", "combinational"),
            ("cell_rise", "preset"),
            ("cell_rise", "rising"),
            ("cell_rise", ""),
            ("rise_power", "combinational"),
            ("cell_rise", "three_state_other"),
        ] {
            assert!(classify(table, timing_type).is_err(), "{table} {timing_type}");
        }
    }

    #[test]
    fn disable_tables_fail() {
        for table in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
            let error = classify(table, "three_state_disable").unwrap_err().to_string();
            assert!(error.contains("three_state_disable table is in none"), "{error}");
        }
    }

    #[test]
    fn quoted_fields_and_unbalanced_quotes() {
        assert_eq!(split("a,\"b,c\",\"d\"\"e\",").unwrap(), ["a", "b,c", "d\"e", ""]);
        assert_eq!(split("a,b").unwrap(), ["a", "b"]);
        assert!(split("a,\"b").is_none());
        assert!(split("a,\"b\"c").is_none());
        assert!(split("a,b\"c").is_none());
    }
}
