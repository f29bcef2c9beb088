use crate::run::cache;
use crate::kit::Kit;
use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

/// The file in the extracted folder that records how each netlist was made
pub const MANIFEST: &str = "manifest.txt";

const MANIFEST_TITLE: &str = "jointdelaywatch extraction manifest";

/// Kinds of file a manifest entry records, in the order it lists them
const KINDS: [&str; 8] = ["layout", "recipe", "magicrc", "tech", "schematic", "magic-output", "netlist", "lumped"];

/// What one extraction call did.
pub struct Extraction {
    pub netlist: PathBuf,
    /// Why Magic ran; empty when every manifest entry held and Magic was skipped
    pub reasons: Vec<String>,
    /// Netlists that the post-processing of Magic's kept outputs made anew
    /// with another digest than the manifest's
    pub remade: Vec<String>,
}

/// Extracts one kit layout with tcl/extract.tcl in Magic, or, when every
/// entry of the cell's manifest entry still holds, makes its netlists again
/// from Magic's kept outputs without running Magic. The caller holds the
/// build folder's lock, because the manifest is read, changed and written.
pub fn extract(kit: &Kit, root: &Path, cell: &str, mode: &str, out_dir: &Path) -> Result<Extraction> {
    if mode != "rc" && mode != "c" {
        bail!("extraction mode must be rc or c, not {mode}");
    }
    let layout = kit.layout(cell);
    if !layout.is_file() {
        bail!("cell {cell} has no kit layout {}", layout.display());
    }
    std::fs::create_dir_all(out_dir)?;
    let out_dir = &std::fs::canonicalize(out_dir)?;
    let script = std::fs::canonicalize(root.join(RECIPE)).context("tcl/extract.tcl is missing")?;
    let version = magic_version()?;
    let manifest_path = out_dir.join(MANIFEST);

    // Manifest entry of the cell
    let read = Manifest::read(&manifest_path);
    let recorded = match &read {
        Ok(Some(manifest)) => manifest.entries.get(cell).cloned(),
        _ => None,
    };
    let reasons = match (&read, &recorded) {
        (Err(e), _) => vec![format!("{e:#}")],
        (Ok(None), _) => vec![format!("no manifest {}", manifest_path.display())],
        (Ok(Some(_)), None) => vec!["no manifest entry".to_string()],
        (Ok(Some(_)), Some(recorded)) => {
            let present = survey(kit, root, cell, mode, &version, out_dir, recorded.record("tech").map(|r| r.path.as_str()))?;
            differences(recorded, &present)
        }
    };
    let mut manifest = read.ok().flatten().unwrap_or_default();

    // Magic, when an entry differs
    let outputs = magic_outputs(cell, mode);
    let mut tech = recorded.as_ref().and_then(|r| r.record("tech")).map(|r| r.path.clone()).unwrap_or_default();
    if !reasons.is_empty() {
        let stale = [netlist_name(cell), lumped_name(cell)].into_iter().chain(magic_outputs(cell, "rc"));
        for name in stale {
            let _ = std::fs::remove_file(out_dir.join(name));
        }
        for output in &outputs {
            let run_mode = if output.ends_with(".rc.spice") { "rc" } else { "c" };
            tech = magic(kit, &script, cell, run_mode, &out_dir.join(output))?;
        }
    }

    // Post-processing of Magic's outputs
    let read_output = |name: &str| std::fs::read_to_string(out_dir.join(name)).with_context(|| format!("cannot read Magic's output {name}"));
    let c = read_output(&outputs[0])?;
    let rc = if mode == "rc" { Some(read_output(&outputs[1])?) } else { None };
    let (netlist_text, lumped_text) = netlists(&c, rc.as_deref()).with_context(|| format!("{mode} extraction of {cell}"))?;
    let mut written = vec![("netlist", netlist_name(cell), netlist_text)];
    if let Some(text) = lumped_text {
        written.push(("lumped", lumped_name(cell), text));
    } else {
        let _ = std::fs::remove_file(out_dir.join(lumped_name(cell)));
    }
    let mut remade = Vec::new();
    for (kind, name, text) in &written {
        check_devices(text).with_context(|| format!("{mode} extraction of {cell}, {name}"))?;
        let digest = cache::hash_text(text.as_bytes());
        let before = recorded.as_ref().and_then(|r| r.record(kind)).map(|r| r.digest.clone());
        if reasons.is_empty() && before.as_deref() == Some(digest.as_str()) {
            continue;
        }
        if reasons.is_empty() {
            remade.push(format!("{kind} {name} digest {} -> {}", short(before.as_deref().unwrap_or("none")), short(&digest)));
        }
        let path = out_dir.join(name);
        if let Some(parent) = path.parent() {
            std::fs::create_dir_all(parent).with_context(|| format!("cannot make {}", parent.display()))?;
        }
        cache::write_whole(&path, text)?;
    }

    // The cell's entry
    if !reasons.is_empty() || !remade.is_empty() {
        let entry = survey(kit, root, cell, mode, &version, out_dir, Some(&tech))?;
        if let Some(gone) = entry.records.iter().find(|r| r.digest == MISSING) {
            bail!("extraction of {cell}: {} {} is missing", gone.kind, gone.path);
        }
        manifest.entries.insert(cell.to_string(), entry);
        manifest.write(&manifest_path)?;
    }
    Ok(Extraction { netlist: out_dir.join(netlist_name(cell)), reasons, remade })
}

const RECIPE: &str = "tcl/extract.tcl";
const MISSING: &str = "missing";

fn netlist_name(cell: &str) -> String {
    format!("{cell}.spice")
}

fn lumped_name(cell: &str) -> String {
    format!("lumped/{cell}.spice")
}

/// Magic's own netlists of one mode: the c extraction, and in rc the rc
/// extraction after it.
fn magic_outputs(cell: &str, mode: &str) -> Vec<String> {
    let mut out = vec![format!("magic/{cell}.c.spice")];
    if mode == "rc" {
        out.push(format!("magic/{cell}.rc.spice"));
    }
    out
}

/// The netlist and, in rc, its lumped netlist, from Magic's c output and,
/// in rc, its rc output.
pub fn netlists(c: &str, rc: Option<&str>) -> Result<(String, Option<String>)> {
    let Some(rc) = rc else { return Ok((canonical(c), None)) };

    // Magic 8.3's extresist turns each net's coupling capacitance into
    // capacitance to substrate on its resistor nodes, and ext2spice still
    // writes the coupling capacitors, so a port net carries its coupling
    // twice. A net it replaces whole loses its coupling capacitors and its
    // own capacitance to substrate. We take every capacitor once, from the
    // c extraction of the same layout, and keep rc's devices and resistors.
    let mended = mend_rc(rc, c)?;
    let bulk = bulk_nets(&mended)?;
    let shorted = short_nets(&mended, &bulk)?;
    Ok((canonical(&shorted), Some(canonical(c))))
}

/// The files of a cell's manifest entry as they stand now. The tech file is
/// the one Magic named in its log.
fn survey(kit: &Kit, root: &Path, cell: &str, mode: &str, magic: &str, dir: &Path, tech: Option<&str>) -> Result<Entry> {
    let digest = |path: &Path| -> Result<String> {
        match std::fs::read(path) {
            Ok(bytes) => Ok(cache::hash_text(&bytes)),
            Err(e) if e.kind() == std::io::ErrorKind::NotFound => Ok(MISSING.to_string()),
            Err(e) => Err(e).with_context(|| format!("cannot read {}", path.display())),
        }
    };
    let whole = |path: &Path| path.to_string_lossy().into_owned();
    let mut records = Vec::new();
    let mut add = |kind: &str, name: String, path: &Path| -> Result<()> {
        records.push(Record { kind: kind.to_string(), digest: digest(path)?, path: name });
        Ok(())
    };
    add("layout", whole(&kit.layout(cell)), &kit.layout(cell))?;
    add("recipe", RECIPE.to_string(), &root.join(RECIPE))?;
    add("magicrc", whole(&kit.magicrc()), &kit.magicrc())?;
    if let Some(tech) = tech {
        add("tech", tech.to_string(), Path::new(tech))?;
    }
    let schematic = kit.library().join("spice/sky130_fd_sc_hd.spice");
    add("schematic", whole(&schematic), &schematic)?;
    for output in magic_outputs(cell, mode) {
        add("magic-output", output.clone(), &dir.join(&output))?;
    }
    add("netlist", netlist_name(cell), &dir.join(netlist_name(cell)))?;
    if mode == "rc" {
        add("lumped", lumped_name(cell), &dir.join(lumped_name(cell)))?;
    }
    Ok(Entry { mode: mode.to_string(), magic: magic.to_string(), records })
}

/// Magic's version, asked once a process.
fn magic_version() -> Result<String> {
    static VERSION: OnceLock<Result<String, String>> = OnceLock::new();
    let found = VERSION.get_or_init(|| {
        let output = Command::new("magic").arg("--version").output().map_err(|e| format!("cannot start magic: {e}"))?;
        let text = String::from_utf8_lossy(&output.stdout).trim().to_string();
        if !output.status.success() || text.is_empty() || text.contains(char::is_whitespace) {
            return Err(format!("magic --version said {text:?}"));
        }
        Ok(text)
    });
    found.clone().map_err(anyhow::Error::msg)
}

/// One Magic run of tcl/extract.tcl writing `out` and its log beside it.
/// Returns the tech file that Magic names in its log.
fn magic(kit: &Kit, script: &Path, cell: &str, mode: &str, out: &Path) -> Result<String> {
    let dir = out.parent().unwrap();
    std::fs::create_dir_all(dir).with_context(|| format!("cannot make {}", dir.display()))?;
    let _ = std::fs::remove_file(out);
    let output = Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(kit.magicrc())
        .arg(script)
        .env("CELL", cell)
        .env("MODE", mode)
        .env("OUT", out)
        .current_dir(dir)
        .output()
        .context("cannot start magic")?;
    let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
    log.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(dir.join(format!("{cell}.{mode}.log")), &log)?;
    let failed: Vec<&str> = log
        .lines()
        .filter(|l| l.contains("extract.tcl:") || l.starts_with("Error"))
        .collect();
    if !failed.is_empty() || !output.status.success() || !out.is_file() {
        bail!(
            "extraction of {cell} ({mode}) failed: {}",
            failed.first().copied().unwrap_or("Magic wrote no netlist")
        );
    }
    tech_file(&log).with_context(|| format!("extraction of {cell} ({mode})"))
}

/// The tech file that extract.tcl reports in Magic's log.
fn tech_file(log: &str) -> Result<String> {
    let named: Vec<&str> = log.lines().filter_map(|l| l.strip_prefix("tech file ")).map(str::trim).collect();
    match named.as_slice() {
        [path] if !path.is_empty() && !path.contains(char::is_whitespace) => Ok(path.to_string()),
        [] => bail!("Magic's log names no tech file"),
        _ => bail!("Magic's log names the tech file as {named:?}, not as one path"),
    }
}

/// Digest as a message shows it
fn short(digest: &str) -> &str {
    &digest[..digest.len().min(12)]
}

/// One file that an extraction read or wrote. Kit files are named by their
/// whole path, the recipe from the project root and Magic's outputs and
/// the netlists from the extracted folder.
#[derive(Clone, Debug, PartialEq)]
pub struct Record {
    pub kind: String,
    pub path: String,
    pub digest: String,
}

/// How one cell's netlists were made.
#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub mode: String,
    pub magic: String,
    pub records: Vec<Record>,
}

impl Entry {
    pub fn record(&self, kind: &str) -> Option<&Record> {
        self.records.iter().find(|r| r.kind == kind)
    }
}

/// Each entry that differs between the manifest's record and the files as
/// they stand, with its old and new value.
pub fn differences(recorded: &Entry, present: &Entry) -> Vec<String> {
    let mut out = Vec::new();
    if recorded.mode != present.mode {
        out.push(format!("mode {} -> {}", recorded.mode, present.mode));
    }
    if recorded.magic != present.magic {
        out.push(format!("Magic version {} -> {}", recorded.magic, present.magic));
    }
    for kind in KINDS {
        let old: Vec<&Record> = recorded.records.iter().filter(|r| r.kind == kind).collect();
        let new: Vec<&Record> = present.records.iter().filter(|r| r.kind == kind).collect();
        for k in 0..old.len().max(new.len()) {
            match (old.get(k), new.get(k)) {
                (Some(a), Some(b)) if a.path != b.path => {
                    out.push(format!("{kind} {} ({}) -> {} ({})", a.path, short(&a.digest), b.path, short(&b.digest)))
                }
                (Some(a), Some(b)) if a.digest != b.digest => out.push(format!("{kind} {} digest {} -> {}", a.path, short(&a.digest), short(&b.digest))),
                (Some(_), Some(_)) => {}
                (Some(a), None) => out.push(format!("{kind} {} -> none", a.path)),
                (None, Some(b)) => out.push(format!("{kind} none -> {}", b.path)),
                (None, None) => {}
            }
        }
    }
    out
}

/// The manifest of an extracted folder: one entry a cell.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Manifest {
    pub entries: BTreeMap<String, Entry>,
}

impl Manifest {
    /// The manifest at `path`, none when there is no file. A manifest that
    /// cannot be read whole is an error naming it.
    pub fn read(path: &Path) -> Result<Option<Manifest>> {
        let bytes = match std::fs::read(path) {
            Ok(bytes) => bytes,
            Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Ok(None),
            Err(e) => bail!("extraction manifest {} cannot be read: {e}", path.display()),
        };
        match Manifest::parse(&bytes) {
            Ok(manifest) => Ok(Some(manifest)),
            Err(why) => bail!("extraction manifest {} is damaged: {why}", path.display()),
        }
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        cache::write_whole(path, &self.render()?)
    }

    pub fn render(&self) -> Result<String> {
        let mut text = format!("{MANIFEST_TITLE}\n");
        for (cell, entry) in &self.entries {
            let words = [cell.as_str(), entry.mode.as_str(), entry.magic.as_str()];
            for r in &entry.records {
                if [r.kind.as_str(), r.path.as_str(), r.digest.as_str()].iter().chain(&words).any(|w| w.is_empty() || w.contains(char::is_whitespace)) {
                    bail!("manifest entry of {cell}: {} {:?} cannot be written as one word", r.kind, r.path);
                }
            }
            text.push_str(&format!("cell {cell}\nmode {}\nmagic {}\n", entry.mode, entry.magic));
            for r in &entry.records {
                text.push_str(&format!("{} {} {}\n", r.kind, r.path, r.digest));
            }
        }
        Ok(cache::sign(text))
    }

    pub fn parse(bytes: &[u8]) -> Result<Manifest, String> {
        let body = cache::signed_body(bytes)?;
        let mut lines = body.lines().enumerate();
        if lines.next().map(|(_, l)| l) != Some(MANIFEST_TITLE) {
            return Err("its first line is not the manifest title".into());
        }
        let mut manifest = Manifest::default();
        let mut current: Option<(String, Entry)> = None;
        let finish = |current: Option<(String, Entry)>, manifest: &mut Manifest| -> Result<(), String> {
            if let Some((cell, entry)) = current {
                entry_complete(&entry).map_err(|why| format!("entry of {cell} {why}"))?;
                if manifest.entries.insert(cell.clone(), entry).is_some() {
                    return Err(format!("{cell} has two entries"));
                }
            }
            Ok(())
        };
        for (number, line) in lines {
            let at = |why: &str| format!("line {}: {why}: {line:?}", number + 1);
            let words: Vec<&str> = line.split(' ').collect();
            match words.as_slice() {
                ["cell", cell] if !cell.is_empty() => {
                    finish(current.take(), &mut manifest)?;
                    current = Some((cell.to_string(), Entry { mode: String::new(), magic: String::new(), records: Vec::new() }));
                }
                ["mode", mode] => match &mut current {
                    Some((_, entry)) if entry.mode.is_empty() && (*mode == "c" || *mode == "rc") => entry.mode = mode.to_string(),
                    _ => return Err(at("a mode out of place or not c or rc")),
                },
                ["magic", version] if !version.is_empty() => match &mut current {
                    Some((_, entry)) if entry.magic.is_empty() && !entry.mode.is_empty() => entry.magic = version.to_string(),
                    _ => return Err(at("a Magic version out of place")),
                },
                [kind, path, digest] if KINDS.contains(kind) && !path.is_empty() => {
                    if digest.len() != 64 || !digest.chars().all(|c| c.is_ascii_hexdigit() && !c.is_ascii_uppercase()) {
                        return Err(at("a digest that is not 64 hex digits"));
                    }
                    match &mut current {
                        Some((_, entry)) if !entry.magic.is_empty() => {
                            entry.records.push(Record { kind: kind.to_string(), path: path.to_string(), digest: digest.to_string() })
                        }
                        _ => return Err(at("a file before its cell, mode and Magic version")),
                    }
                }
                _ => return Err(at("not a manifest line")),
            }
        }
        finish(current.take(), &mut manifest)?;
        Ok(manifest)
    }
}

/// An entry holds each kind of file once, Magic's outputs once or more,
/// and a lumped netlist in rc only.
fn entry_complete(entry: &Entry) -> Result<(), String> {
    if entry.magic.is_empty() {
        return Err("has no mode or Magic version".into());
    }
    for kind in KINDS {
        let count = entry.records.iter().filter(|r| r.kind == kind).count();
        let wanted = match kind {
            "magic-output" => count >= 1,
            "lumped" => count == usize::from(entry.mode == "rc"),
            _ => count == 1,
        };
        if !wanted {
            return Err(format!("has {count} {kind} files"));
        }
    }
    Ok(())
}

/// A netlist that departs from its extraction manifest: what departed, the
/// digest that the manifest records (none when it records none) and the
/// digest of the file read.
#[derive(Clone, Debug, PartialEq)]
pub struct Departure {
    pub netlist: PathBuf,
    pub what: String,
    pub manifest: Option<String>,
    pub present: String,
}

impl Departure {
    pub fn line(&self) -> String {
        format!(
            "netlist {} departs from its extraction manifest: {} (manifest {}, present {})",
            self.netlist.display(),
            self.what,
            self.manifest.as_deref().map(short).unwrap_or("none"),
            short(&self.present)
        )
    }
}

/// How a cell's netlists, each given by kind (netlist or lumped), path and
/// digest, depart from the manifest in `dir`.
pub fn departures(dir: &Path, cell: &str, files: &[(&str, &Path, &str)]) -> Vec<Departure> {
    let path = dir.join(MANIFEST);
    let depart = |what: String, manifest: Option<&str>, file: &(&str, &Path, &str)| Departure {
        netlist: file.1.to_path_buf(),
        what,
        manifest: manifest.map(str::to_string),
        present: file.2.to_string(),
    };
    let entry = match Manifest::read(&path) {
        Err(e) => return files.iter().map(|f| depart(format!("{e:#}"), None, f)).collect(),
        Ok(None) => return files.iter().map(|f| depart(format!("no extraction manifest {}", path.display()), None, f)).collect(),
        Ok(Some(manifest)) => match manifest.entries.get(cell) {
            Some(entry) => entry.clone(),
            None => return files.iter().map(|f| depart(format!("the manifest has no entry for {cell}"), None, f)).collect(),
        },
    };
    let mut out = Vec::new();
    for file in files {
        match entry.record(file.0) {
            None => out.push(depart(format!("the manifest records no {} netlist of {cell}", file.0), None, file)),
            Some(r) if r.digest != file.2 => out.push(depart("edited after extraction".to_string(), Some(&r.digest), file)),
            Some(_) => {}
        }
    }
    out
}

/// Refuses a netlist that ngspice would read with a model's defaults: a
/// transistor without its w or l, or a parameter word that is not
/// NAME=VALUE with a number.
pub fn check_devices(text: &str) -> Result<()> {
    for (number, line) in text.lines().enumerate() {
        let line_number = number + 1;
        let trimmed = line.trim_start();
        if trimmed.starts_with('+') {
            bail!("line {line_number}: continuation lines are not read");
        }
        if !matches!(trimmed.chars().next(), Some('X' | 'x' | 'M' | 'm')) {
            continue;
        }
        let words: Vec<&str> = trimmed.split_whitespace().collect();
        let device = words[0];
        if words.len() < 6 {
            bail!("line {line_number}: device {device} has no four terminals and a model: {line}");
        }
        let mut seen: Vec<String> = Vec::new();
        let mut sizes = Vec::new();
        for word in &words[6..] {
            let Some((name, value)) = word.split_once('=').filter(|(n, _)| !n.is_empty()) else {
                bail!("line {line_number}: device {device} has {word:?}, not NAME=VALUE");
            };
            let name = name.to_ascii_lowercase();
            let amount = spice_value(value).with_context(|| format!("line {line_number}: device {device} {name}= has no number"))?;
            if seen.contains(&name) {
                bail!("line {line_number}: device {device} has {name}= twice");
            }
            if name == "w" || name == "l" {
                sizes.push((name.clone(), amount));
            }
            seen.push(name);
        }
        if words[5].to_ascii_lowercase().contains("fet") {
            for size in ["w", "l"] {
                match sizes.iter().find(|(n, _)| n == size) {
                    None => bail!("line {line_number}: transistor {device} has no {size}=, and ngspice would take its model's default"),
                    Some((_, value)) if !(*value > 0.0) => bail!("line {line_number}: transistor {device} has {size}={value}, not above zero"),
                    Some(_) => {}
                }
            }
        }
    }
    Ok(())
}

/// Magic writes parasitic elements in an order that changes from run to run.
/// They are sorted and renumbered so that the netlist, and with it every
/// cache key, is the same for the same layout.
pub fn canonical(text: &str) -> String {
    let mut out = Vec::new();
    let mut pending: Vec<(char, String)> = Vec::new();
    let flush = |pending: &mut Vec<(char, String)>, out: &mut Vec<String>| {
        pending.sort();
        let mut counts = std::collections::HashMap::new();
        for (kind, body) in pending.drain(..) {
            let n = counts.entry(kind).or_insert(0);
            out.push(format!("{kind}{n} {body}"));
            *n += 1;
        }
    };
    for line in text.lines() {
        let kind = line.chars().next().unwrap_or(' ');
        if (kind == 'C' || kind == 'R') && line.contains(' ') {
            let body = line.split_once(' ').unwrap().1.to_string();
            pending.push((kind, body));
        } else {
            flush(&mut pending, &mut out);
            out.push(line.to_string());
        }
    }
    flush(&mut pending, &mut out);
    out.join("\n") + "\n"
}

/// A SPICE number with an optional scale suffix, as Magic writes them.
pub fn spice_value(word: &str) -> Result<f64> {
    let lower = word.to_ascii_lowercase();
    let (digits, scale) = if let Some(d) = lower.strip_suffix("meg") {
        (d, 1e6)
    } else {
        match lower.chars().last() {
            Some('f') => (&lower[..lower.len() - 1], 1e-15),
            Some('a') => (&lower[..lower.len() - 1], 1e-18),
            Some('p') => (&lower[..lower.len() - 1], 1e-12),
            Some('n') => (&lower[..lower.len() - 1], 1e-9),
            Some('u') => (&lower[..lower.len() - 1], 1e-6),
            Some('m') => (&lower[..lower.len() - 1], 1e-3),
            Some('k') => (&lower[..lower.len() - 1], 1e3),
            _ => (lower.as_str(), 1.0),
        }
    };
    match digits.parse::<f64>() {
        Ok(x) if x.is_finite() => Ok(x * scale),
        _ => bail!("{word:?} is not a number"),
    }
}

/// The net a node belongs to: `A.t0` and `a_27_47#` are nodes of `A` and
/// `a_27_47`.
pub fn net_of(node: &str) -> &str {
    resistor_node_net(node).unwrap_or(node.trim_end_matches('#'))
}

/// The net of a node that extresist made (`NET.tN` or `NET.nN`).
fn resistor_node_net(node: &str) -> Option<&str> {
    let (net, tail) = node.rsplit_once('.')?;
    let digits = tail.strip_prefix('t').or_else(|| tail.strip_prefix('n'))?;
    (!digits.is_empty() && digits.chars().all(|c| c.is_ascii_digit())).then_some(net)
}

struct Element<'a> {
    nodes: Vec<&'a str>,
    value: f64,
}

/// Capacitors (C) or resistors (R) of a flat netlist.
fn elements(text: &str, kind: char) -> Result<Vec<Element<'_>>> {
    let mut out = Vec::new();
    for (number, line) in text.lines().enumerate() {
        if line.starts_with('+') {
            bail!("line {}: continuation lines are not read", number + 1);
        }
        if !line.starts_with(kind) {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() != 4 {
            bail!("line {}: {kind} element without two nodes and a value: {line}", number + 1);
        }
        let value = spice_value(words[3]).with_context(|| format!("line {}: {line}", number + 1))?;
        out.push(Element { nodes: vec![words[1], words[2]], value });
    }
    Ok(out)
}

/// Every node named in a netlist: ports, device terminals and parasitics.
fn nodes(text: &str) -> BTreeSet<&str> {
    let mut out = BTreeSet::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first().map(|w| w.chars().next().unwrap_or(' ')) {
            Some('.') if words[0].eq_ignore_ascii_case(".subckt") => out.extend(words.iter().skip(2)),
            Some('X') => out.extend(words.iter().skip(1).take(4)),
            Some('C' | 'R') => out.extend(words.iter().skip(1).take(2)),
            _ => {}
        }
    }
    out
}

/// Total capacitance of each net, in F. A capacitor between two nodes of
/// one net counts once.
pub fn net_capacitance(text: &str) -> Result<BTreeMap<String, f64>> {
    let mut out: BTreeMap<String, f64> = BTreeMap::new();
    for c in elements(text, 'C')? {
        let (a, b) = (net_of(c.nodes[0]), net_of(c.nodes[1]));
        *out.entry(a.to_string()).or_default() += c.value;
        if b != a {
            *out.entry(b.to_string()).or_default() += c.value;
        }
    }
    Ok(out)
}

/// The rc netlist with its capacitors replaced by those of the lumped (c)
/// extraction of the same layout. A net that kept its name in rc takes its
/// capacitors on that node, as ext2spice places them. A net that extresist
/// replaced whole spreads each capacitor over its resistor nodes in
/// proportion to the capacitance that extresist gave those nodes.
pub fn mend_rc(rc: &str, lumped: &str) -> Result<String> {
    let rc_nodes = nodes(rc);
    let mut split_nets: BTreeMap<&str, Vec<(&str, f64)>> = BTreeMap::new();
    for node in &rc_nodes {
        if let Some(net) = resistor_node_net(node)
            && !rc_nodes.contains(net)
        {
            split_nets.entry(net).or_default().push((node, 0.0));
        }
    }

    // Weights: each split node's capacitance to one common node, the substrate
    let mut substrate: Option<&str> = None;
    for c in elements(rc, 'C')? {
        let split: Vec<usize> = (0..2).filter(|&i| split_nets.contains_key(net_of(c.nodes[i])) && resistor_node_net(c.nodes[i]).is_some()).collect();
        match split.as_slice() {
            [] => continue,
            [i] => {
                let other = c.nodes[1 - i];
                if *substrate.get_or_insert(other) != other {
                    bail!("resistor node {} has capacitance to {other}, not to the substrate {}", c.nodes[*i], substrate.unwrap());
                }
                let net = net_of(c.nodes[*i]);
                let entry = split_nets.get_mut(net).unwrap().iter_mut().find(|(n, _)| *n == c.nodes[*i]).unwrap();
                entry.1 += c.value;
            }
            _ => bail!("capacitor between resistor nodes {} and {}", c.nodes[0], c.nodes[1]),
        }
    }

    let place = |name: &str| -> Result<Vec<(String, f64)>> {
        if rc_nodes.contains(name) {
            return Ok(vec![(name.to_string(), 1.0)]);
        }
        let Some(parts) = split_nets.get(name.trim_end_matches('#')) else {
            bail!("net {name} of the c extraction has no node in the rc extraction");
        };
        let total: f64 = parts.iter().map(|(_, w)| w).sum();
        if !(total > 0.0) {
            bail!("net {name} has no capacitance on any of its resistor nodes");
        }
        Ok(parts.iter().filter(|(_, w)| *w > 0.0).map(|(n, w)| (n.to_string(), w / total)).collect())
    };

    let mut placed = Vec::new();
    for c in elements(lumped, 'C')? {
        if c.value == 0.0 {
            continue;
        }
        let (a, b) = (place(c.nodes[0])?, place(c.nodes[1])?);
        for (i, j, share) in transport(&a, &b) {
            placed.push(format!("C {} {} {:.6e}", a[i].0, b[j].0, share * c.value));
        }
    }

    let mut out = Vec::new();
    for line in rc.lines() {
        if line.starts_with('C') {
            continue;
        }
        if line.to_ascii_lowercase().starts_with(".ends") {
            out.append(&mut placed);
        }
        out.push(line.to_string());
    }
    if !placed.is_empty() {
        bail!("rc netlist has no .ends");
    }
    Ok(out.join("\n") + "\n")
}

/// Splits one capacitor between two weighted node lists so that each node
/// keeps its share on both sides, in at most N + M - 1 pieces (north-west
/// corner rule). Returns (node of a, node of b, share of the whole).
fn transport(a: &[(String, f64)], b: &[(String, f64)]) -> Vec<(usize, usize, f64)> {
    let mut out = Vec::new();
    let (mut i, mut j) = (0, 0);
    let (mut left_a, mut left_b) = (a[0].1, b[0].1);
    loop {
        let share = left_a.min(left_b);
        out.push((i, j, share));
        left_a -= share;
        left_b -= share;
        let a_done = left_a <= 1e-12 * a[i].1;
        let b_done = left_b <= 1e-12 * b[j].1;
        if a_done {
            i += 1;
        }
        if b_done {
            j += 1;
        }
        if i == a.len() || j == b.len() {
            return out;
        }
        if a_done {
            left_a = a[i].1;
        }
        if b_done {
            left_b = b[j].1;
        }
    }
}

/// Nets on the bulk terminal of any transistor.
pub fn bulk_nets(text: &str) -> Result<Vec<String>> {
    let mut out = BTreeSet::new();
    for line in text.lines().filter(|l| l.starts_with('X')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 6 {
            bail!("device line without four terminals and a model: {line}");
        }
        if words[5].contains("fet") {
            out.insert(net_of(words[4]).to_string());
        }
    }
    Ok(out.into_iter().collect())
}

/// The netlist with the resistor network of each named net shorted to its
/// port node.
pub fn short_nets(text: &str, nets: &[String]) -> Result<String> {
    let merge = |node: &str| -> String {
        match resistor_node_net(node) {
            Some(net) if nets.iter().any(|n| n == net) => net.to_string(),
            _ => node.to_string(),
        }
    };
    let mut out = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let kind = line.chars().next().unwrap_or(' ');
        let node_count = match kind {
            'X' => 4,
            'C' | 'R' => 2,
            _ => 0,
        };
        if node_count == 0 || words.len() <= node_count {
            out.push(line.to_string());
            continue;
        }
        let mut renamed: Vec<String> = words.iter().map(|w| w.to_string()).collect();
        for word in renamed.iter_mut().skip(1).take(node_count) {
            *word = merge(word);
        }
        if node_count == 2 && renamed[1] == renamed[2] {
            if kind == 'C' || nets.contains(&renamed[1]) {
                continue;
            }
            bail!("resistor {} shorts node {} to itself", words[0], words[1]);
        }
        if kind == 'R' && (nets.contains(&net_of(&renamed[1]).to_string()) != nets.contains(&net_of(&renamed[2]).to_string())) {
            bail!("resistor {} joins {} to another net", words[0], words[1]);
        }
        out.push(renamed.join(" "));
    }
    Ok(out.join("\n") + "\n")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parasitics_in_any_order_give_one_text() {
        let a = ".subckt x A Y\nX0 Y A VGND VNB n w=1\nC0 A Y 1f\nC1 A VGND 2f\nR0 A A.t0 5\n.ends\n";
        let b = ".subckt x A Y\nX0 Y A VGND VNB n w=1\nC0 A VGND 2f\nR0 A A.t0 5\nC1 A Y 1f\n.ends\n";
        assert_eq!(canonical(a), canonical(b));
        assert!(canonical(a).contains("C0 A VGND 2f\nC1 A Y 1f"));
    }

    // Port nets A and Y, an inner net n1 split by extresist into two nodes
    // weighted 3:1 and n2 into three weighted 1:1:2. rc carries A's and Y's
    // coupling twice and has lost n1's and n2's couplings and n1's substrate.
    const LUMPED: &str = "\
.subckt x A Y VGND VNB
X0 Y n1# VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 n1# A n2# VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 A Y 4f
C1 A VNB 2f
C2 n1# Y 8f
C3 n1# VNB 1f
C4 n1# n2# 12f
C5 Y VNB 0
.ends
";
    const RC: &str = "\
.subckt x A Y VGND VNB
X0 Y.t0 n1.t0 VGND VNB.t0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 n1.t1 A.t0 n2.t0 VNB.t0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 A Y 4f
C1 A VNB 6f
C2 A.t0 VNB 4f
C3 Y VNB 12f
C4 n1.t0 VNB 15f
C5 n1.t1 VNB 5f
C6 n2.t0 VNB 3f
C7 n2.t1 VNB 3f
C8 n2.n0 VNB 6f
R0 A A.t0 100
R1 Y Y.t0 50
R2 n1.t0 n1.t1 80
R3 n2.t0 n2.n0 20
R4 n2.n0 n2.t1 20
R5 VNB VNB.t0 1000
.ends
";

    fn total(text: &str, net: &str) -> f64 {
        net_capacitance(text).unwrap().get(net).copied().unwrap_or(0.0)
    }

    #[test]
    fn mended_rc_counts_each_capacitor_once() {
        let mended = mend_rc(RC, LUMPED).unwrap();
        for net in ["A", "Y", "n1", "n2", "VNB"] {
            let (want, got) = (total(LUMPED, net), total(&mended, net));
            assert!((got - want).abs() < 1e-21, "{net}: {got:e} against {want:e}\n{mended}");
        }
        assert!(mended.contains("R2 n1.t0 n1.t1 80"), "resistors stay");
        assert!(mended.contains("C A Y 4.000000e-15"), "couplings of port nets stay on their node");
    }

    #[test]
    fn a_split_net_takes_its_capacitors_by_weight() {
        let mended = mend_rc(RC, LUMPED).unwrap();
        let caps: Vec<(String, String, f64)> = elements(&mended, 'C')
            .unwrap()
            .iter()
            .map(|c| (c.nodes[0].to_string(), c.nodes[1].to_string(), c.value))
            .collect();
        let between = |a: &str, b: &str| -> f64 {
            caps.iter().filter(|(x, y, _)| (x == a && y == b) || (x == b && y == a)).map(|c| c.2).sum()
        };
        // n1 to Y, 8 fF split 3:1
        assert!((between("n1.t0", "Y") - 6e-15).abs() < 1e-21);
        assert!((between("n1.t1", "Y") - 2e-15).abs() < 1e-21);
        // n1 to n2, 12 fF: each node keeps its share on both sides
        for (node, share) in [("n1.t0", 0.75), ("n1.t1", 0.25)] {
            let sum: f64 = ["n2.t0", "n2.t1", "n2.n0"].iter().map(|m| between(node, m)).sum();
            assert!((sum - share * 12e-15).abs() < 1e-21, "{node}");
        }
        for (node, share) in [("n2.t0", 0.25), ("n2.t1", 0.25), ("n2.n0", 0.5)] {
            let sum: f64 = ["n1.t0", "n1.t1"].iter().map(|m| between(node, m)).sum();
            assert!((sum - share * 12e-15).abs() < 1e-21, "{node}");
        }
        let pieces = caps.iter().filter(|(a, b, _)| a.starts_with("n1") && b.starts_with("n2")).count();
        assert!(pieces <= 2 + 3 - 1, "{pieces} pieces");
    }

    #[test]
    fn unequal_weights_in_both_orders_split_alike() {
        let a = vec![("p".to_string(), 0.2), ("q".to_string(), 0.8)];
        let b = vec![("r".to_string(), 0.7), ("s".to_string(), 0.3)];
        for (x, y) in [(&a, &b), (&b, &a)] {
            let pieces = transport(x, y);
            for (k, node) in x.iter().enumerate() {
                let sum: f64 = pieces.iter().filter(|p| p.0 == k).map(|p| p.2).sum();
                assert!((sum - node.1).abs() < 1e-12);
            }
            for (k, node) in y.iter().enumerate() {
                let sum: f64 = pieces.iter().filter(|p| p.1 == k).map(|p| p.2).sum();
                assert!((sum - node.1).abs() < 1e-12);
            }
            assert_eq!(pieces.len(), 3);
        }
    }

    #[test]
    fn a_net_missing_from_rc_is_refused() {
        let lumped = LUMPED.replace("C3 n1# VNB 1f", "C3 n9# VNB 1f");
        let error = mend_rc(RC, &lumped).unwrap_err().to_string();
        assert!(error.contains("net n9# of the c extraction has no node"), "{error}");
    }

    #[test]
    fn a_split_node_coupled_elsewhere_is_refused() {
        let rc = RC.replace("C5 n1.t1 VNB 5f", "C5 n1.t1 VGND 5f");
        let error = mend_rc(&rc, LUMPED).unwrap_err().to_string();
        assert!(error.contains("not to the substrate"), "{error}");
    }

    #[test]
    fn a_split_net_without_capacitance_is_refused() {
        let rc = RC.replace("C4 n1.t0 VNB 15f", "").replace("C5 n1.t1 VNB 5f", "");
        let error = mend_rc(&rc, LUMPED).unwrap_err().to_string();
        assert!(error.contains("net n1# has no capacitance"), "{error}");
    }

    #[test]
    fn garbled_values_are_refused() {
        let lumped = LUMPED.replace("C0 A Y 4f", "C0 A Y 4q");
        assert!(mend_rc(RC, &lumped).is_err());
        let lumped = LUMPED.replace("C0 A Y 4f", "C0 A Y");
        assert!(mend_rc(RC, &lumped).is_err());
        assert!(spice_value("1e-3f").unwrap() == 1e-18);
        assert!(spice_value("nan").is_err());
        assert!(spice_value("").is_err());
    }

    #[test]
    fn bulk_networks_are_shorted_to_their_port() {
        let mended = mend_rc(RC, LUMPED).unwrap();
        assert_eq!(bulk_nets(&mended).unwrap(), vec!["VNB".to_string()]);
        let shorted = short_nets(&mended, &["VNB".to_string()]).unwrap();
        assert!(!shorted.contains("VNB.t0"), "{shorted}");
        assert!(!shorted.contains("R5"));
        assert!(shorted.contains("X0 Y.t0 n1.t0 VGND VNB sky130"));
        assert!(shorted.contains("R2 n1.t0 n1.t1 80"), "other networks stay");
    }

    // Device lines
    const GOOD: &str = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15";

    fn device_error(line: &str) -> String {
        let text = format!("* x\n.subckt x A Y VGND VNB\n{line}\n.ends\n");
        format!("{:#}", check_devices(&text).unwrap_err())
    }

    #[test]
    fn a_whole_device_line_is_read() {
        check_devices(&format!(".subckt x A Y VGND VNB\n{GOOD}\nC0 A Y 1f\n.ends\n")).unwrap();
        check_devices("X1 A VNB sky130_fd_pr__diode_pw2nd_05v5 VNB area=0.43 pj=2.6").unwrap();
        check_devices(&GOOD.replace("w=0.65", "w=0.001")).unwrap();
        check_devices(&GOOD.replace("l=0.15", "L=150n")).unwrap();
    }

    #[test]
    fn a_transistor_without_its_size_is_refused() {
        let error = device_error(&GOOD.replace(" l=0.15", ""));
        assert!(error.contains("line 3: transistor X0 has no l="), "{error}");
        let error = device_error(&GOOD.replace(" w=0.65", ""));
        assert!(error.contains("line 3: transistor X0 has no w="), "{error}");
        let error = device_error(&GOOD.replace("w=0.65", "w=0"));
        assert!(error.contains("w=0, not above zero"), "{error}");
        let error = device_error(&GOOD.replace("l=0.15", "l=-0.15"));
        assert!(error.contains("not above zero"), "{error}");
    }

    #[test]
    fn a_line_cut_after_a_parameter_name_is_refused() {
        let cut = &GOOD[..GOOD.find("pd=").unwrap() + 3];
        let error = device_error(cut);
        assert!(error.contains("line 3: device X0 pd= has no number"), "{error}");
    }

    #[test]
    fn garbled_parameter_words_are_refused() {
        assert!(device_error(&GOOD.replace("pd=1.82", "pd")).contains("\"pd\", not NAME=VALUE"));
        assert!(device_error(&GOOD.replace("pd=1.82", "=1.82")).contains("not NAME=VALUE"));
        assert!(device_error(&GOOD.replace("w=0.65", "w=0.65q")).contains("w= has no number"));
        assert!(device_error(&GOOD.replace("w=0.65", "w=nan")).contains("w= has no number"));
        assert!(device_error(&GOOD.replace("ps=0.92", "w=0.5")).contains("w= twice"));
        assert!(device_error("X0 Y A VGND sky130_fd_pr__nfet_01v8").contains("no four terminals and a model"));
        assert!(device_error(&format!("  {}", GOOD.replace(" l=0.15", ""))).contains("has no l="));
        let error = device_error(&format!("{GOOD}\n+ mult=2"));
        assert!(error.contains("line 4: continuation lines are not read"), "{error}");
    }

    // Manifest entries
    fn record(kind: &str, path: &str, digest: char) -> Record {
        Record { kind: kind.to_string(), path: path.to_string(), digest: digest.to_string().repeat(64) }
    }

    fn entry(mode: &str) -> Entry {
        let mut records = vec![
            record("layout", "/kit/mag/x.mag", 'a'),
            record("recipe", "tcl/extract.tcl", 'b'),
            record("magicrc", "/kit/sky130A.magicrc", 'c'),
            record("tech", "/kit/sky130A.tech", 'd'),
            record("schematic", "/kit/spice/lib.spice", 'e'),
            record("magic-output", "magic/x.c.spice", 'f'),
        ];
        if mode == "rc" {
            records.push(record("magic-output", "magic/x.rc.spice", '1'));
        }
        records.push(record("netlist", "x.spice", '2'));
        if mode == "rc" {
            records.push(record("lumped", "lumped/x.spice", '3'));
        }
        Entry { mode: mode.to_string(), magic: "8.3.629".to_string(), records }
    }

    fn manifest() -> Manifest {
        let mut manifest = Manifest::default();
        manifest.entries.insert("x".to_string(), entry("rc"));
        manifest.entries.insert("y".to_string(), entry("c"));
        manifest
    }

    #[test]
    fn matching_entries_differ_in_nothing() {
        assert!(differences(&entry("c"), &entry("c")).is_empty());
        assert!(differences(&entry("rc"), &entry("rc")).is_empty());
    }

    #[test]
    fn each_entry_that_differs_is_named_with_its_old_and_new_value() {
        let mut changed = entry("rc");
        changed.magic = "8.3.630".to_string();
        assert_eq!(differences(&entry("rc"), &changed), vec!["Magic version 8.3.629 -> 8.3.630"]);
        for (k, kind) in entry("rc").records.iter().map(|r| r.kind.clone()).enumerate() {
            let mut changed = entry("rc");
            changed.records[k].digest = "9".repeat(64);
            let found = differences(&entry("rc"), &changed);
            let path = &changed.records[k].path;
            assert_eq!(found, vec![format!("{kind} {path} digest {} -> 999999999999", &entry("rc").records[k].digest[..12])]);
            let found = differences(&changed, &entry("rc"));
            assert_eq!(found.len(), 1, "{found:?}");
        }
        let mut moved = entry("c");
        moved.records[0].path = "/other/mag/x.mag".to_string();
        assert_eq!(differences(&entry("c"), &moved), vec!["layout /kit/mag/x.mag (aaaaaaaaaaaa) -> /other/mag/x.mag (aaaaaaaaaaaa)"]);
    }

    #[test]
    fn a_change_of_mode_is_named_first() {
        let found = differences(&entry("c"), &entry("rc"));
        assert_eq!(found[0], "mode c -> rc");
        assert!(found.contains(&"lumped none -> lumped/x.spice".to_string()), "{found:?}");
        let found = differences(&entry("rc"), &entry("c"));
        assert_eq!(found[0], "mode rc -> c");
        assert!(found.contains(&"magic-output magic/x.rc.spice -> none".to_string()), "{found:?}");
    }

    #[test]
    fn manifest_reads_back_whole() {
        let text = manifest().render().unwrap();
        assert_eq!(Manifest::parse(text.as_bytes()).unwrap(), manifest());
    }

    #[test]
    fn a_damaged_manifest_is_an_error() {
        let text = manifest().render().unwrap();
        assert!(Manifest::parse(&text.as_bytes()[..text.len() - 6]).unwrap_err().contains("cut"));
        let lines: Vec<&str> = text.lines().collect();
        let without_digest = lines[..lines.len() - 1].join("\n") + "\n";
        assert!(Manifest::parse(without_digest.as_bytes()).unwrap_err().contains("not a digest"));
        assert!(Manifest::parse(text.replacen("mode rc", "mode c", 1).as_bytes()).unwrap_err().contains("does not match its digest"));
        assert!(Manifest::parse(b"").is_err());
        assert!(Manifest::parse(&[0xff, 0x0a]).unwrap_err().contains("not text"));
    }

    /// A body with a good digest, so that only its lines can be wrong
    fn signed(body: &str) -> Vec<u8> {
        cache::sign(body.to_string()).into_bytes()
    }

    #[test]
    fn an_incomplete_entry_fails_even_with_a_good_digest() {
        let text = manifest().render().unwrap();
        let body = &text[..text.rfind("sha256 ").unwrap()];
        Manifest::parse(&signed(body)).unwrap();
        let without = |kind: &str| body.lines().filter(|l| !l.starts_with(&format!("{kind} "))).map(|l| format!("{l}\n")).collect::<String>();
        assert!(Manifest::parse(&signed(&without("tech"))).unwrap_err().contains("has 0 tech files"));
        assert!(Manifest::parse(&signed(&without("lumped"))).unwrap_err().contains("entry of x has 0 lumped files"));
        let twice = body.replacen("cell y", "cell x", 1);
        assert!(Manifest::parse(&signed(&twice)).unwrap_err().contains("x has two entries"));
        let short_digest = body.replacen(&"a".repeat(64), &"a".repeat(63), 1);
        assert!(Manifest::parse(&signed(&short_digest)).unwrap_err().contains("not 64 hex digits"));
        let other_mode = body.replacen("mode rc", "mode lc", 1);
        assert!(Manifest::parse(&signed(&other_mode)).unwrap_err().contains("line 3"));
        let stray = body.replacen("tech ", "tech  ", 1);
        assert!(Manifest::parse(&signed(&stray)).unwrap_err().contains("not a manifest line"));
        assert!(Manifest::parse(&signed("jointdelaywatch cache entry\n")).unwrap_err().contains("title"));
    }

    #[test]
    fn a_path_with_a_space_is_not_written() {
        let mut manifest = manifest();
        manifest.entries.get_mut("x").unwrap().records[0].path = "/kit/my mag/x.mag".to_string();
        assert!(manifest.render().unwrap_err().to_string().contains("one word"));
    }

    #[test]
    fn departures_name_what_departed() {
        let dir = std::env::temp_dir().join(format!("jdw-unit-{}-departures", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        let netlist = dir.join("x.spice");
        let lumped = dir.join("lumped/x.spice");
        let (two, three) = (&"2".repeat(64), &"3".repeat(64));
        fn pair<'a>(netlist: &'a Path, lumped: &'a Path, digests: [&'a str; 2]) -> Vec<(&'a str, &'a Path, &'a str)> {
            vec![("netlist", netlist, digests[0]), ("lumped", lumped, digests[1])]
        }

        let found = departures(&dir, "x", &pair(&netlist, &lumped, [two, three]));
        assert_eq!(found.len(), 2);
        assert!(found[0].what.starts_with("no extraction manifest"), "{found:?}");

        manifest().write(&dir.join(MANIFEST)).unwrap();
        assert!(departures(&dir, "x", &pair(&netlist, &lumped, [two, three])).is_empty());
        let found = departures(&dir, "x", &pair(&netlist, &lumped, [two, &"4".repeat(64)]));
        assert_eq!(found, vec![Departure { netlist: lumped.clone(), what: "edited after extraction".into(), manifest: Some(three.into()), present: "4".repeat(64) }]);
        assert!(found[0].line().contains("departs from its extraction manifest: edited after extraction (manifest 333333333333, present 444444444444)"));
        let found = departures(&dir, "y", &pair(&netlist, &lumped, [two, three]));
        assert_eq!(found.len(), 1);
        assert!(found[0].what.contains("records no lumped netlist of y") && found[0].netlist == lumped, "{found:?}");
        let found = departures(&dir, "z", &pair(&netlist, &lumped, [two, three]));
        assert!(found.len() == 2 && found[0].what == "the manifest has no entry for z" && found[0].manifest.is_none(), "{found:?}");

        let text = std::fs::read_to_string(dir.join(MANIFEST)).unwrap();
        std::fs::write(dir.join(MANIFEST), &text[..text.len() / 2]).unwrap();
        let found = departures(&dir, "x", &pair(&netlist, &lumped, [two, three]));
        assert!(found.len() == 2 && found[0].what.contains("manifest.txt is damaged"), "{found:?}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn the_tech_file_is_read_from_the_log() {
        assert_eq!(tech_file("Loading\ntech file /kit/sky130A.tech\nend\n").unwrap(), "/kit/sky130A.tech");
        assert!(tech_file("Loading\n").unwrap_err().to_string().contains("names no tech file"));
        assert!(tech_file("tech file /a.tech\ntech file /b.tech\n").is_err());
        assert!(tech_file("tech file \n").is_err());
    }
}
