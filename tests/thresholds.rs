mod common;

use common::bench;
use jointdelaywatch::kit::{Header, Thresholds};
use jointdelaywatch::characterise::measure::{ArcPoint, OwnCapacitance};
use jointdelaywatch::run::spice::all_ok;
use std::path::{Path, PathBuf};
use std::process::Command;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

#[test]
fn thresholds_30_70_are_read_each_in_its_place() {
    let h = Header::read(&case("header_30_70.lib")).unwrap();
    assert_eq!(
        h.thresholds,
        Thresholds {
            input_rise: 0.3,
            input_fall: 0.7,
            output_rise: 0.3,
            output_fall: 0.7,
            slew_lower_rise: 0.1,
            slew_upper_rise: 0.9,
            slew_lower_fall: 0.1,
            slew_upper_fall: 0.9,
            slew_derate: 0.6,
        }
    );
    assert_eq!(h.get("slew_derate_from_library"), Some("0.6"));
    let t = h.waveform.times_at(0.1);
    assert_eq!(t.len(), 3);
    for (got, want) in t.iter().zip([0.0, 0.0375, 0.075]) {
        assert!((got - want).abs() < 1e-12, "{t:?}");
    }
}

#[test]
fn distinct_thresholds_are_each_in_their_place() {
    let h = Header::read(&case("header_distinct_thresholds.lib")).unwrap();
    assert_eq!(
        h.thresholds,
        Thresholds {
            input_rise: 0.31,
            input_fall: 0.69,
            output_rise: 0.32,
            output_fall: 0.68,
            slew_lower_rise: 0.11,
            slew_upper_rise: 0.89,
            slew_lower_fall: 0.12,
            slew_upper_fall: 0.88,
            slew_derate: 0.61,
        }
    );
}

/// First crossing of `level` in the given direction, linear between samples.
fn crossing(time: &[f64], v: &[f64], level: f64, rising: bool) -> f64 {
    for k in 1..time.len() {
        let (a, b) = (v[k - 1], v[k]);
        let crossed = if rising { a < level && b >= level } else { a > level && b <= level };
        if crossed {
            return time[k - 1] + (level - a) / (b - a) * (time[k] - time[k - 1]);
        }
    }
    panic!("v never crosses {level} V {}", if rising { "rising" } else { "falling" });
}

/// The product's delay and output slew of clkinv_8 under header_30_70.lib,
/// against a plain PWL ramp of the same shape whose crossings are taken here
/// from v(in) and v(out) at a 0.1 ps step.
#[test]
fn clkinv_8_at_30_70_agrees_with_a_plain_ramp() {
    let cell = "sky130_fd_sc_hd__clkinv_8";
    let mut b = bench(cell, "thresholds");
    b.setup.header = Header::read(&case("header_30_70.lib")).unwrap();
    let (setup, net, runner, build) = (&b.setup, &b.net, &b.runner, &b.build);
    let arcs = net.def.arcs().unwrap();
    let arc = arcs.iter().find(|a| a.related == "A" && a.pin == "Y").unwrap();
    let vdd = setup.corner.vdd;
    let (slew, load) = (0.1, 0.1);

    // Product
    let points: Vec<ArcPoint> = [true, false].iter().map(|&input_rise| ArcPoint { slew, load, input_rise }).collect();
    let sessions = setup.arc_sessions(&net, arc, 0, &points, OwnCapacitance::NONE, None).unwrap();
    let results = runner.run("thresholds", &sessions);
    let rows = all_ok(&sessions, &results, &|_, i| format!("{:?}", points[i])).unwrap();
    let product = &rows[0];

    // Plain ramp: 10% to 90% over 0.6 of the 0.1 ns slew, so 0 to 100% over 75 ps
    let ports: Vec<&str> = net
        .ports
        .iter()
        .map(|p| match p.as_str() {
            "A" => "in",
            "Y" => "out",
            "VPWR" | "VPB" => "vdd",
            "VGND" | "VNB" => "0",
            other => panic!("clkinv_8 has an unexpected port {other}"),
        })
        .collect();
    for (k, input_rise) in [true, false].into_iter().enumerate() {
        let edge = if input_rise { "rise" } else { "fall" };
        let (v0, v1) = if input_rise { (0.0, vdd) } else { (vdd, 0.0) };
        let body = format!(
            "X1 {} {cell}\nVin in 0 pwl(0 {v0} 50p {v0} 125p {v1})\nCload out 0 {load}p\n.control\nset num_threads=1\nset wr_singlescale\ntran 0.1p 1n 0 0.1p\nwrdata ramp_{edge}.txt v(in) v(out)\nquit\n.endc\n",
            ports.join(" ")
        );
        let deck = b.deck(&format!("clkinv_8 A to Y, plain ramp, input {edge}"), &body);
        let deck_path = build.join(format!("ramp_{edge}.sp"));
        std::fs::write(&deck_path, deck).unwrap();
        let out = Command::new("ngspice").args(["-n", "-b"]).arg(&deck_path).current_dir(&build).output().unwrap();
        let log = String::from_utf8_lossy(&out.stdout).into_owned() + &String::from_utf8_lossy(&out.stderr);
        assert!(out.status.success(), "{log}");
        let text = std::fs::read_to_string(build.join(format!("ramp_{edge}.txt"))).unwrap();
        let (mut time, mut v_in, mut v_out) = (Vec::new(), Vec::new(), Vec::new());
        for line in text.lines().filter(|l| !l.trim().is_empty()) {
            let row: Vec<f64> = line.split_whitespace().map(|w| w.parse().unwrap()).collect();
            assert_eq!(row.len(), 3, "{line}");
            time.push(row[0]);
            v_in.push(row[1]);
            v_out.push(row[2]);
        }
        assert!(*time.last().unwrap() > 0.999e-9, "the plain ramp run stopped at {} s", time.last().unwrap());

        // Hand values: the output falls on a rising input and rises on a falling one
        let output_rise = !input_rise;
        let input_level = if input_rise { 0.3 } else { 0.7 };
        let output_level = if output_rise { 0.3 } else { 0.7 };
        let t_in = crossing(&time, &v_in, input_level * vdd, input_rise);
        let delay = crossing(&time, &v_out, output_level * vdd, output_rise) - t_in;
        let t_10 = crossing(&time, &v_out, 0.1 * vdd, output_rise);
        let t_90 = crossing(&time, &v_out, 0.9 * vdd, output_rise);
        let measured = (t_90 - t_10).abs();
        let out_slew = measured / 0.6;

        // What a bug would give: rise and fall thresholds swapped, derate left out or multiplied
        let swapped = crossing(&time, &v_out, (1.0 - output_level) * vdd, output_rise)
            - crossing(&time, &v_in, (1.0 - input_level) * vdd, input_rise);
        let undivided = measured;
        let multiplied = measured * 0.6;

        let [p_delay, p_slew, p_start, p_end] = product[k][..] else { panic!("{:?}", product[k]) };
        let ps = |x: f64| x * 1e12;
        eprintln!(
            "input {edge}: delay {:.3} ps (by hand {:.3}, swapped thresholds {:.3}), output slew {:.3} ps (by hand {:.3}, derate left out {:.3}, multiplied {:.3}), output {:.4} V to {:.4} V",
            ps(p_delay),
            ps(delay),
            ps(swapped),
            ps(p_slew),
            ps(out_slew),
            ps(undivided),
            ps(multiplied),
            p_start,
            p_end
        );

        // 1% of the hand value, and every bug misses by more than twice that.
        // On a rising input the product gave 81.4 ps against 81.6 ps by hand;
        // swapped thresholds give 111.8 ps (37% off), and the slew comes out
        // at 0.6 of the hand value with the derate left out, 0.36 multiplied.
        let tolerance = |hand: f64| 0.01 * hand.abs();
        assert!((p_delay - delay).abs() <= tolerance(delay), "input {edge}: delay {} ps, by hand {} ps", ps(p_delay), ps(delay));
        assert!((p_slew - out_slew).abs() <= tolerance(out_slew), "input {edge}: slew {} ps, by hand {} ps", ps(p_slew), ps(out_slew));
        assert!((swapped - delay).abs() > 2.0 * tolerance(delay), "input {edge}: swapped {} ps, by hand {} ps", ps(swapped), ps(delay));
        for wrong in [undivided, multiplied] {
            assert!((wrong - out_slew).abs() > 2.0 * tolerance(out_slew), "input {edge}: {} ps, by hand {} ps", ps(wrong), ps(out_slew));
        }
        assert!((p_start - v_out[0]).abs() < 1e-3, "input {edge}: output starts at {p_start} V, plain ramp at {} V", v_out[0]);
        let rail = if output_rise { vdd } else { 0.0 };
        assert!((p_end - rail).abs() < 0.01 * vdd, "input {edge}: output ends at {p_end} V");
    }
    let _ = std::fs::remove_dir_all(&build);
}
