use crate::kit::cells::{Sense, TimingType};
use crate::characterise::flow::{ArcTables, CellResult, TABLE_NAMES, Tables};
use crate::kit::grid::Table;
use crate::kit::Header;
use crate::kit::settings::Corner;
use std::collections::BTreeSet;
use std::fmt::Write;

/// Side states that differ by more than this get their own `when` groups.
pub const WHEN_SPREAD: f64 = 0.02;

fn num(x: f64) -> String {
    format!("{x:.10}")
}

fn list(values: &[f64]) -> String {
    values.iter().map(|v| num(*v)).collect::<Vec<_>>().join(", ")
}

fn template_name(t: &Table) -> String {
    format!("del_1_{}_{}", t.index_1.len(), t.index_2.len())
}

/// A table template with one variable a size; an empty variable name ends the list.
fn write_template(out: &mut String, group: &str, name: &str, variables: &[&str], sizes: &[usize]) {
    let _ = writeln!(out, "    {group} (\"{name}\") {{");
    for (k, variable) in variables.iter().take(sizes.len()).enumerate() {
        let _ = writeln!(out, "        variable_{} : \"{variable}\";", k + 1);
    }
    for (k, n) in sizes.iter().enumerate() {
        let _ = writeln!(out, "        index_{}(\"{}\");", k + 1, (1..=*n).map(|i| i.to_string()).collect::<Vec<_>>().join(", "));
    }
    let _ = writeln!(out, "    }}");
}

/// One two-dimensional table of a group, at the indent of a timing group's tables.
fn write_table_as(out: &mut String, pad: &str, kind: &str, template: &str, t: &Table) {
    let _ = writeln!(out, "{pad}{kind} (\"{template}\") {{");
    let _ = writeln!(out, "{pad}    index_1(\"{}\");", list(&t.index_1));
    let _ = writeln!(out, "{pad}    index_2(\"{}\");", list(&t.index_2));
    let rows: Vec<String> = t.values.iter().map(|r| format!("\"{}\"", list(r))).collect();
    let _ = writeln!(out, "{pad}    values({});", rows.join(&format!(", \\\n{pad}        ")));
    let _ = writeln!(out, "{pad}}}");
}

fn write_table(out: &mut String, kind: &str, t: &Table) {
    write_table_as(out, "                ", kind, &template_name(t), t);
}

fn write_timing(out: &mut String, related: &str, sense: &str, timing_type: TimingType, when: Option<&str>, tables: &Tables) {
    let _ = writeln!(out, "            timing () {{");
    for (k, name) in TABLE_NAMES.iter().enumerate() {
        if scalar_zero(timing_type, k) {
            let _ = writeln!(out, "                {name} (\"scalar\") {{");
            let _ = writeln!(out, "                    values(\"{}\");", num(0.0));
            let _ = writeln!(out, "                }}");
        } else {
            write_table(out, name, &tables[k]);
        }
    }
    let _ = writeln!(out, "                related_pin : \"{related}\";");
    if let Some(w) = when {
        let _ = writeln!(out, "                sdf_cond : \"{}\";", w.replace('&', " & ").replace('!', "~"));
        let _ = writeln!(out, "                when : \"{w}\";");
    }
    let _ = writeln!(out, "                timing_sense : \"{sense}\";");
    let _ = writeln!(out, "                timing_type : \"{}\";", timing_type.liberty());
    let _ = writeln!(out, "            }}");
}

/// A setup or hold group of a data pin: rise_constraint for the data
/// rising, fall_constraint for it falling.
fn write_constraint(out: &mut String, clock: &str, kind: &str, pair: &[Table; 2], degrade_percent: f64) {
    let _ = writeln!(out, "            timing () {{");
    for (name, t) in [("fall_constraint", &pair[1]), ("rise_constraint", &pair[0])] {
        write_table_as(out, "                ", name, &format!("vio_{}_{}", t.index_1.len(), t.index_2.len()), t);
    }
    let _ = writeln!(out, "                related_pin : \"{clock}\";");
    let _ = writeln!(out, "                timing_type : \"{kind}\";");
    let _ = writeln!(out, "                violation_delay_degrade_pct : {};", num(degrade_percent));
    let _ = writeln!(out, "            }}");
}

/// The shortest high (rise_constraint) and low (fall_constraint) clock pulse.
fn write_pulse_width(out: &mut String, flop: &crate::characterise::constraint::FlopConstraints) {
    let _ = writeln!(out, "            timing () {{");
    for (name, values) in [("fall_constraint", &flop.pulse_width[1]), ("rise_constraint", &flop.pulse_width[0])] {
        let pad = "                ";
        let _ = writeln!(out, "{pad}{name} (\"pulse_{}\") {{", flop.pulse_index.len());
        let _ = writeln!(out, "{pad}    index_1(\"{}\");", list(&flop.pulse_index));
        let _ = writeln!(out, "{pad}    values(\"{}\");", list(values));
        let _ = writeln!(out, "{pad}}}");
    }
    let _ = writeln!(out, "                related_output_pin : \"{}\";", flop.output);
    let _ = writeln!(out, "                related_pin : \"{}\";", flop.clock);
    let _ = writeln!(out, "                timing_type : \"min_pulse_width\";");
    let _ = writeln!(out, "                violation_delay_degrade_pct : {};", num(flop.degrade_percent[1]));
    let _ = writeln!(out, "            }}");
}

/// Every number that goes into a cell, or the first that is not finite.
fn finite(cell: &CellResult) -> anyhow::Result<()> {
    let fail = |what: String, x: f64| anyhow::bail!("{}: {what} is {x}, not a finite value; no Liberty is written", cell.name);
    if !cell.area.is_finite() {
        return fail("area".into(), cell.area);
    }
    for (pin, rise, fall) in &cell.inputs {
        for x in [rise, fall] {
            if !x.is_finite() {
                return fail(format!("capacitance of {pin}"), *x);
            }
        }
    }
    for pin in &cell.outputs {
        let off = pin.capacitance.map(|c| [c.rise, c.fall, c.capacitance]).unwrap_or_default();
        for (what, x) in [("max_capacitance", pin.max_capacitance), ("max_transition", pin.max_transition), ("rise_capacitance", off[0]), ("fall_capacitance", off[1]), ("capacitance", off[2])] {
            if !x.is_finite() {
                return fail(format!("{what} of {}", pin.name), x);
            }
        }
    }
    if let Some(flop) = &cell.constraints {
        let tables = [("setup_rising", &flop.setup), ("hold_rising", &flop.hold)];
        for (kind, pair) in tables {
            for (edge, t) in ["rise_constraint", "fall_constraint"].iter().zip(pair.iter()) {
                let numbers = t.index_1.iter().chain(&t.index_2).chain(t.values.iter().flatten());
                if let Some(x) = numbers.copied().find(|x| !x.is_finite()) {
                    return fail(format!("{} {kind} {edge}", flop.data), x);
                }
            }
        }
        let numbers = flop.pulse_index.iter().chain(flop.pulse_width.iter().flatten());
        if let Some(x) = numbers.copied().find(|x| !x.is_finite()) {
            return fail(format!("{} min_pulse_width", flop.clock), x);
        }
    }
    for (when, x) in &cell.leakage {
        if !x.is_finite() {
            return fail(format!("leakage_power when {when}"), *x);
        }
    }
    for power in &cell.power {
        for (edge, t) in [("rise_power", &power.rise), ("fall_power", &power.fall)] {
            let numbers = t.index_1.iter().chain(&t.index_2).chain(t.values.iter().flatten());
            if let Some(x) = numbers.copied().find(|x| !x.is_finite()) {
                return fail(format!("{} to {} {edge}", power.related, power.pin), x);
            }
        }
    }
    for arc in &cell.arcs {
        let all = arc.defaults.iter().map(|(_, t)| ("", t)).chain(arc.states.iter().map(|(w, _, t)| (w.as_str(), t)));
        for (when, tables) in all {
            for (k, t) in tables.iter().enumerate() {
                let numbers = t.index_1.iter().chain(&t.index_2).chain(t.values.iter().flatten());
                if let Some(x) = numbers.copied().find(|x| !x.is_finite()) {
                    let when = if when.is_empty() { String::new() } else { format!(" when {when}") };
                    return fail(format!("{} to {} {}{when}", arc.related, arc.pin, TABLE_NAMES[k]), x);
                }
            }
        }
    }
    Ok(())
}

/// Liberty text of one corner: the kit header's units, thresholds and
/// defaults, the corner's own conditions, and our cells.
pub fn write(header: &Header, corner: &Corner, cells: &[CellResult], note: &str) -> anyhow::Result<String> {
    for cell in cells {
        finite(cell)?;
    }
    let mut out = String::new();
    let name = format!("sky130_fd_sc_hd__{}", corner.name);
    let _ = writeln!(out, "/* {note} */");
    let _ = writeln!(out, "library (\"{name}\") {{");
    let _ = writeln!(out, "    technology(\"cmos\");");
    let _ = writeln!(out, "    delay_model : \"{}\";", header.get("delay_model").unwrap_or("table_lookup"));
    let _ = writeln!(out, "    bus_naming_style : \"%s[%d]\";");
    for key in ["time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit"] {
        let _ = writeln!(out, "    {key} : \"{}\";", header.get(key).unwrap_or_default());
    }
    let (scale, unit) = &header.capacitive_load_unit;
    let _ = writeln!(out, "    capacitive_load_unit({}, \"{unit}\");", num(*scale));
    for (key, value) in &header.simple {
        if key.starts_with("default_") {
            let _ = writeln!(out, "    {key} : {value};");
        }
    }
    let _ = writeln!(out, "    default_operating_conditions : \"{}\";", corner.name);
    let _ = writeln!(out, "    operating_conditions (\"{}\") {{", corner.name);
    let _ = writeln!(out, "        voltage : {};", num(corner.vdd));
    let _ = writeln!(out, "        process : {};", header.get("nom_process").unwrap_or("1.0"));
    let _ = writeln!(out, "        temperature : {};", num(corner.temp));
    let _ = writeln!(out, "        tree_type : \"balanced_tree\";");
    let _ = writeln!(out, "    }}");

    // Templates named for their sizes
    let mut delay_sizes = BTreeSet::new();
    let mut power_sizes = BTreeSet::new();
    let mut constraint_sizes = BTreeSet::new();
    let mut pulse_sizes = BTreeSet::new();
    for cell in cells {
        for arc in &cell.arcs {
            let t = &arc.defaults[0].1[0];
            delay_sizes.insert(vec![t.index_1.len(), t.index_2.len()]);
        }
        for power in &cell.power {
            power_sizes.insert(vec![power.rise.index_1.len(), power.rise.index_2.len()]);
        }
        if let Some(flop) = &cell.constraints {
            for t in flop.setup.iter().chain(&flop.hold) {
                constraint_sizes.insert(vec![t.index_1.len(), t.index_2.len()]);
            }
            pulse_sizes.insert(vec![flop.pulse_index.len()]);
        }
    }
    let kinds = [
        ("lu_table_template", "del_1", ["input_net_transition", "total_output_net_capacitance"], delay_sizes),
        ("lu_table_template", "vio", ["related_pin_transition", "constrained_pin_transition"], constraint_sizes),
        ("lu_table_template", "pulse", ["related_pin_transition", ""], pulse_sizes),
        ("power_lut_template", "energy_1", ["input_transition_time", "total_output_net_capacitance"], power_sizes),
    ];
    for (group, stem, variables, sizes) in kinds {
        for size in sizes {
            let name = std::iter::once(stem.to_string()).chain(size.iter().map(|n| n.to_string())).collect::<Vec<_>>().join("_");
            write_template(&mut out, group, &name, &variables, &size);
        }
    }
    let wave = &header.waveform;
    write_template(&mut out, "lu_table_template", &wave.template, &["input_net_transition", "normalized_voltage"], &[wave.slews.len(), wave.levels.len()]);
    let _ = writeln!(out, "    normalized_driver_waveform (\"{}\") {{", wave.template);
    let _ = writeln!(out, "        index_1(\"{}\");", list(&wave.slews));
    let _ = writeln!(out, "        index_2(\"{}\");", list(&wave.levels));
    if let Some(n) = &wave.name {
        let _ = writeln!(out, "        driver_waveform_name : \"{n}\";");
    }
    let rows: Vec<String> = wave.times.iter().map(|r| format!("\"{}\"", list(r))).collect();
    let _ = writeln!(out, "        values({});", rows.join(", \\\n            "));
    let _ = writeln!(out, "    }}");

    for (supply, volts) in &header.voltage_map {
        let v = if *volts > 0.0 { corner.vdd } else { 0.0 };
        let _ = writeln!(out, "    voltage_map(\"{supply}\", {});", num(v));
    }
    for key in crate::kit::THRESHOLD_KEYS {
        let _ = writeln!(out, "    {key} : {};", header.get(key).unwrap_or_default());
    }
    let _ = writeln!(out, "    nom_temperature : {};", num(corner.temp));
    let _ = writeln!(out, "    nom_voltage : {};", num(corner.vdd));

    for cell in cells {
        write_cell(&mut out, header, cell);
    }
    let _ = writeln!(out, "}}");
    Ok(out)
}

/// Whether an arc's side states are written as `when` groups beside its
/// when-less group. A non_unate arc always says which state has which sense.
pub fn writes_states(arc: &ArcTables) -> bool {
    arc.states.len() > 1 && (arc.spread > WHEN_SPREAD || arc.sense == Sense::Non)
}

/// Whether a table of a timing group is written as Liberty's scalar zero:
/// a released output has no edge of its own, but OpenSTA wants the group.
pub fn scalar_zero(timing_type: TimingType, table: usize) -> bool {
    timing_type == TimingType::ThreeStateDisable && table >= 2
}

/// The cell's name less its drive strength: sky130_fd_sc_hd__clkinv_8 is
/// sky130_fd_sc_hd__clkinv.
pub fn footprint(cell: &str) -> &str {
    match cell.rsplit_once('_') {
        Some((stem, drive)) if !drive.is_empty() && drive.bytes().all(|b| b.is_ascii_digit()) => stem,
        _ => cell,
    }
}

fn write_cell(out: &mut String, header: &Header, cell: &CellResult) {
    let _ = writeln!(out);
    let _ = writeln!(out, "    cell (\"{}\") {{", cell.name);
    for (when, value) in &cell.leakage {
        let _ = writeln!(out, "        leakage_power () {{");
        let _ = writeln!(out, "            value : {};", num(*value));
        let _ = writeln!(out, "            when : \"{when}\";");
        let _ = writeln!(out, "        }}");
    }
    let _ = writeln!(out, "        area : {};", num(cell.area));
    let _ = writeln!(out, "        cell_footprint : \"{}\";", footprint(&cell.name));
    if !cell.leakage.is_empty() {
        let mean = cell.leakage.iter().map(|(_, v)| v).sum::<f64>() / cell.leakage.len() as f64;
        let _ = writeln!(out, "        cell_leakage_power : {};", num(mean));
    }
    if let Some(ff) = &cell.ff {
        let _ = writeln!(out, "        ff (\"{}\", \"{}\") {{", ff.state, ff.inverted);
        let _ = writeln!(out, "            clocked_on : \"{}\";", ff.clocked_on);
        let _ = writeln!(out, "            next_state : \"{}\";", ff.next_state);
        let _ = writeln!(out, "        }}");
    }
    for (pin, kind, bias) in [
        ("VGND", "primary_ground", Some("VNB")),
        ("VNB", "pwell", None),
        ("VPB", "nwell", None),
        ("VPWR", "primary_power", Some("VPB")),
    ] {
        let _ = writeln!(out, "        pg_pin (\"{pin}\") {{");
        let _ = writeln!(out, "            pg_type : \"{kind}\";");
        match bias {
            Some(b) => {
                let _ = writeln!(out, "            related_bias_pin : \"{b}\";");
            }
            None => {
                let _ = writeln!(out, "            physical_connection : \"device_layer\";");
            }
        }
        let _ = writeln!(out, "            voltage_name : \"{pin}\";");
        let _ = writeln!(out, "        }}");
    }
    let max_transition = header.get("default_max_transition").unwrap_or("1.5");
    for (pin, rise, fall) in &cell.inputs {
        let _ = writeln!(out, "        pin (\"{pin}\") {{");
        let _ = writeln!(out, "            capacitance : {};", num(0.5 * (rise + fall)));
        if cell.ff.as_ref().is_some_and(|ff| &ff.clocked_on == pin) {
            let _ = writeln!(out, "            clock : \"true\";");
        }
        let _ = writeln!(out, "            direction : \"input\";");
        if let Some(name) = &header.waveform.name {
            let _ = writeln!(out, "            driver_waveform_fall : \"{name}\";");
            let _ = writeln!(out, "            driver_waveform_rise : \"{name}\";");
        }
        let _ = writeln!(out, "            fall_capacitance : {};", num(*fall));
        let _ = writeln!(out, "            max_transition : {max_transition};");
        let _ = writeln!(out, "            related_ground_pin : \"VGND\";");
        let _ = writeln!(out, "            related_power_pin : \"VPWR\";");
        let _ = writeln!(out, "            rise_capacitance : {};", num(*rise));
        if let Some(flop) = cell.constraints.as_ref() {
            if &flop.data == pin {
                for (kind, pair) in [("setup_rising", &flop.setup), ("hold_rising", &flop.hold)] {
                    write_constraint(out, &flop.clock, kind, pair, flop.degrade_percent[0]);
                }
            }
            if &flop.clock == pin {
                write_pulse_width(out, flop);
            }
        }
        let _ = writeln!(out, "        }}");
    }
    for output in &cell.outputs {
        let pin = &output.name;
        let _ = writeln!(out, "        pin (\"{pin}\") {{");
        if let Some(off) = output.capacitance {
            let _ = writeln!(out, "            capacitance : {};", num(off.capacitance));
        }
        let _ = writeln!(out, "            direction : \"output\";");
        if let Some(off) = output.capacitance {
            let _ = writeln!(out, "            fall_capacitance : {};", num(off.fall));
            let _ = writeln!(out, "            rise_capacitance : {};", num(off.rise));
        }
        let _ = writeln!(out, "            function : \"{}\";", output.function);
        let _ = writeln!(out, "            max_capacitance : {};", num(output.max_capacitance));
        let _ = writeln!(out, "            max_transition : {};", num(output.max_transition));
        let _ = writeln!(out, "            power_down_function : \"(!VPWR + VGND)\";");
        let _ = writeln!(out, "            related_ground_pin : \"VGND\";");
        let _ = writeln!(out, "            related_power_pin : \"VPWR\";");
        for power in cell.power.iter().filter(|p| &p.pin == pin) {
            let pad = "            ";
            let _ = writeln!(out, "{pad}internal_power () {{");
            for (edge, t) in [("fall_power", &power.fall), ("rise_power", &power.rise)] {
                write_table_as(out, "                ", edge, &format!("energy_1_{}_{}", t.index_1.len(), t.index_2.len()), t);
            }
            let _ = writeln!(out, "{pad}    related_pin : \"{}\";", power.related);
            if let Some(when) = &power.when {
                let _ = writeln!(out, "{pad}    when : \"{when}\";");
            }
            let _ = writeln!(out, "{pad}}}");
        }
        if let Some(enable) = &output.three_state {
            let _ = writeln!(out, "            three_state : \"({enable})\";");
        }
        for arc in cell.arcs.iter().filter(|a| &a.pin == pin) {
            for (sense, tables) in &arc.defaults {
                write_timing(out, &arc.related, sense.liberty(), arc.timing, None, tables);
            }
            if writes_states(arc) {
                for (when, sense, tables) in &arc.states {
                    write_timing(out, &arc.related, sense.liberty(), arc.timing, Some(when), tables);
                }
            }
        }
        let _ = writeln!(out, "        }}");
    }
    let _ = writeln!(out, "    }}");
}
