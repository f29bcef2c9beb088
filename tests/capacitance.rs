mod common;

use common::{Bench, bench};
use jointdelaywatch::characterise::flow;
use jointdelaywatch::run::spice::all_ok;

/// The product's rise and fall capacitance of a pin at one slew and load, in F.
fn per_edge(b: &Bench, pin: &str, slew: f64, load: f64) -> (f64, f64) {
    let arcs = b.net.def.arcs().unwrap();
    let arc = arcs.iter().find(|a| a.related == pin).unwrap();
    let sessions = vec![b.setup.capacitance_session(&b.net, arc, 0, slew, load).unwrap()];
    let results = b.runner.run("capacitance", &sessions);
    let rows = all_ok(&sessions, &results, &|_, _| String::new()).unwrap();
    (rows[0][0][0], rows[0][1][0])
}


/// On a slow edge into a light load the output follows the input, so the
/// charge of each edge is the settled one. The second simulation is the
/// small-signal AC capacitance at 21 bias points across the swing, averaged
/// over the swing.
#[test]
fn nand2_pin_capacitance_on_a_slow_edge_agrees_with_ac() {
    let b = bench("sky130_fd_sc_hd__nand2_1", "cap-ac");
    let (rise, fall) = per_edge(&b, "A", 1.5, 0.0005);

    // AC current at 1 MHz with pin A biased across the swing, B high
    let vdd = b.setup.corner.vdd;
    let biases: Vec<f64> = (0..=20).map(|k| vdd * k as f64 / 20.0).collect();
    let mut values: Vec<String> = biases.iter().map(|v| format!("{v:e}")).collect();
    values.push(values[0].clone());
    let indices: Vec<String> = (0..biases.len()).map(|i| i.to_string()).collect();
    let body = format!(
        "X1 in vdd 0 0 vdd vdd out {}\nVin in 0 dc 0 ac 1\n.control\nset num_threads=1\ncompose p_b values {}\nforeach i {}\n  let a_b = p_b[$i]\n  alter vin dc = $&a_b\n  echo \"POINT $i\"\n  ac lin 1 1e6 1e6\n  let r_c = -imag(i(vin)) / (2 * 3.141592653589793 * 1e6)\n  echo \"RESULT $i $&r_c\"\nend\nquit\n.endc\n",
        b.net.def.name,
        values.join(" "),
        indices.join(" ")
    );
    let c = b.run_one("ac", b.deck("nand2_1 pin A small-signal capacitance", &body), biases.len());
    let mean = (0..c.len() - 1).map(|k| 0.5 * (c[k] + c[k + 1])).sum::<f64>() / (c.len() - 1) as f64;

    eprintln!("slow edge: rise {:.3} fF, fall {:.3} fF; AC mean {:.3} fF", rise * 1e15, fall * 1e15, mean * 1e15);
    assert!(mean > 0.5e-15 && mean < 20e-15, "{mean}");
    for (edge, value) in [("rise", rise), ("fall", fall)] {
        assert!((value - mean).abs() / mean < 0.10, "{edge} {value} against AC {mean}");
    }
}

/// The charge of each edge against a second simulation by another method:
/// the pin is driven by a constant current instead of a voltage ramp, the
/// current set so that the swing takes as long as the product's edge, and
/// the capacitance is the current times the time of the swing over the
/// swing. buf_1 A is taken because its two edges differ most.
#[test]
fn buf1_edges_agree_with_a_current_drive() {
    let b = bench("sky130_fd_sc_hd__buf_1", "cap-current");
    let (index_1, index_2) = b.setup.header.arc_grid(&b.net.def.name, "A", "X").unwrap();
    let (slew, load) = flow::capacitance_point(&index_1, &index_2);
    let (rise, fall) = per_edge(&b, "A", slew, load);

    // Swing time of the product's edge: the last time of its waveform
    let vdd = b.setup.corner.vdd;
    let edge = b.setup.header.waveform.times_at(slew).last().unwrap() * 1e-9;
    let current = |rising: bool, guess: f64| -> f64 {
        let mut capacitance = guess;
        for _ in 0..3 {
            let amps = capacitance * vdd / edge;
            let (hold, source, cross) = if rising {
                ("0", format!("Iin 0 in pwl(0 0 50p 0 50.1p {amps:e})"), format!("v(in)={vdd} rise=1"))
            } else {
                ("vdd", format!("Iin in 0 pwl(0 0 50p 0 50.1p {amps:e})"), "v(in)=0 fall=1".to_string())
            };
            let body = format!(
                "X1 in 0 0 vdd vdd out {}\nCload out 0 {load}p\nRhold in {hold} 1e9\n{source}\n.control\nset num_threads=1\necho \"POINT 0\"\ntran 0.25p {stop:e} 0 0.25p\nmeas tran t_end when {cross}\nlet r_c = {amps:e} * (t_end - 50.05e-12) / {vdd}\necho \"RESULT 0 $&r_c\"\nquit\n.endc\n",
                b.net.def.name,
                stop = 50e-12 + 4.0 * edge,
            );
            capacitance = b.run_one("current", b.deck("buf_1 pin A driven by a constant current", &body), 1)[0];
        }
        capacitance
    };
    let (second_rise, second_fall) = (current(true, rise), current(false, fall));

    eprintln!(
        "buf_1 A at {slew} ns, {load} pF: ramp rise {:.3} fF, fall {:.3} fF; current drive rise {:.3} fF, fall {:.3} fF",
        rise * 1e15,
        fall * 1e15,
        second_rise * 1e15,
        second_fall * 1e15
    );
    // The current drive holds the input longer where the pin's capacitance
    // is largest, so its edge differs in shape and the methods part by a few
    // percent. Swapped edges miss by more than the bound.
    let bound = 0.06;
    let off = |a: f64, b: f64| (a - b).abs() / b;
    assert!(off(rise, second_rise) < bound, "rise {rise} against {second_rise}");
    assert!(off(fall, second_fall) < bound, "fall {fall} against {second_fall}");
    assert!(off(fall, second_rise) > bound || off(rise, second_fall) > bound, "the bound cannot tell the edges apart");
    assert!(off(rise, fall) > 0.04, "rise {rise} and fall {fall} should differ");
}

/// ebufn_2 Z with its driver off, for each level of A: the product's charge
/// on each edge against the small-signal AC capacitance at 37 bias points
/// across the swing, averaged over the swing. The inner node of the output
/// stack is connected or cut off by A, so the two levels differ.
#[test]
fn ebufn2_driver_off_capacitance_agrees_with_ac_at_both_levels_of_a() {
    let b = bench("sky130_fd_sc_hd__ebufn_2", "cap-off");
    let slew = flow::DRIVER_OFF_SLEW;
    let vdd = b.setup.corner.vdd;
    let biases: Vec<f64> = (0..=36).map(|k| vdd * k as f64 / 36.0).collect();
    let mut values: Vec<String> = biases.iter().map(|v| format!("{v:e}")).collect();
    values.push(values[0].clone());
    let indices: Vec<String> = (0..biases.len()).map(|i| i.to_string()).collect();

    let mut means = Vec::new();
    for a_high in [false, true] {
        let off = jointdelaywatch::kit::cells::SideState { levels: vec![("A".into(), a_high), ("TE_B".into(), true)], positive: true, input_edge: None };
        let sessions = vec![b.setup.pin_capacitance_session(&b.net, "Z", &off, None, slew, 0.0).unwrap()];
        let results = b.runner.run("capacitance", &sessions);
        let rows = all_ok(&sessions, &results, &|_, _| String::new()).unwrap();
        let (rise, fall) = (rows[0][0][0], rows[0][1][0]);

        // AC current at 1 MHz with Z biased across the swing
        let ports: Vec<&str> = b
            .net
            .ports
            .iter()
            .map(|p| match p.as_str() {
                "A" if a_high => "vdd",
                "A" | "VGND" | "VNB" => "0",
                "Z" => "z",
                _ => "vdd",
            })
            .collect();
        let body = format!(
            "X1 {} {}\nVz z 0 dc 0 ac 1\n.control\nset num_threads=1\ncompose p_b values {}\nforeach i {}\n  let a_b = p_b[$i]\n  alter vz dc = $&a_b\n  echo \"POINT $i\"\n  ac lin 1 1e6 1e6\n  let r_c = -imag(i(vz)) / (2 * 3.141592653589793 * 1e6)\n  echo \"RESULT $i $&r_c\"\nend\nquit\n.endc\n",
            ports.join(" "),
            b.net.def.name,
            values.join(" "),
            indices.join(" ")
        );
        let c = b.run_one("ac", b.deck("ebufn_2 Z small-signal capacitance, driver off", &body), biases.len());
        let mean = (0..c.len() - 1).map(|k| 0.5 * (c[k] + c[k + 1])).sum::<f64>() / (c.len() - 1) as f64;
        eprintln!(
            "Z with A {}: charge rise {:.3} fF, fall {:.3} fF; AC {:.3} fF at 0 V, {:.3} fF at {vdd} V, mean {:.3} fF",
            if a_high { "high" } else { "low" },
            rise * 1e15,
            fall * 1e15,
            c[0] * 1e15,
            c[c.len() - 1] * 1e15,
            mean * 1e15
        );
        for (edge, value) in [("rise", rise), ("fall", fall)] {
            assert!((value - mean).abs() / mean < 0.05, "A high {a_high}, {edge} {value} against AC {mean}");
        }
        means.push(mean);
    }
    assert!(means.iter().all(|m| *m > 1e-15 && *m < 20e-15), "{means:?}");
}

/// ebufn_2 Z with A high, whose two edges differ most, against the current
/// of a hand deck integrated here: Z rises and later falls on the same
/// driver waveform, at a fixed 5 ps step, and each edge's charge is taken
/// over the edge as the product takes it.
#[test]
fn ebufn2_driver_off_edges_agree_with_a_hand_integration() {
    let b = bench("sky130_fd_sc_hd__ebufn_2", "cap-off-hand");
    let slew = flow::DRIVER_OFF_SLEW;
    let off = jointdelaywatch::kit::cells::SideState { levels: vec![("A".into(), true), ("TE_B".into(), true)], positive: true, input_edge: None };
    let sessions = vec![b.setup.pin_capacitance_session(&b.net, "Z", &off, None, slew, 0.0).unwrap()];
    let results = b.runner.run("capacitance", &sessions);
    let rows = all_ok(&sessions, &results, &|_, _| String::new()).unwrap();
    let (rise, fall) = (rows[0][0][0], rows[0][1][0]);

    // Z up at 1 ns, down 10 ns after the rise ends
    let vdd = b.setup.corner.vdd;
    let wave = &b.setup.header.waveform;
    let times: Vec<f64> = wave.times_at(slew).iter().map(|t| t * 1e-9).collect();
    let edge = *times.last().unwrap();
    let (up, down) = (1e-9, 1e-9 + edge + 10e-9);
    let mut pwl = vec!["0 0".to_string()];
    for (t, level) in times.iter().zip(&wave.levels) {
        pwl.push(format!("{:e} {:e}", up + t, vdd * level));
    }
    for (t, level) in times.iter().zip(&wave.levels) {
        pwl.push(format!("{:e} {:e}", down + t, vdd * (1.0 - level)));
    }
    let ports: Vec<&str> = b.net.ports.iter().map(|p| match p.as_str() { "VGND" | "VNB" => "0", "Z" => "z", _ => "vdd" }).collect();
    let data = b.build.join("pin.txt");
    let _ = std::fs::remove_file(&data);
    let stop = down + edge + 1e-9;
    let body = format!(
        "X1 {} {}\nVz z 0 pwl({})\n.control\nset num_threads=1\necho \"POINT 0\"\ntran 5p {stop:e} 0 5p\nwrdata {} i(vz)\nlet r_z = v(z)[length(v(z)) - 1]\necho \"RESULT 0 $&r_z\"\nquit\n.endc\n",
        ports.join(" "),
        b.net.def.name,
        pwl.join(" "),
        data.display()
    );
    let end_level = b.run_one("hand", b.deck("ebufn_2 Z driven with its driver off, current by hand", &body), 1)[0];
    assert!(end_level.abs() < 0.01, "Z ends at {end_level} V");
    let current = common::wrdata(&data);
    assert!(current.len() > 1000, "{} rows", current.len());
    let charge = |from: f64, to: f64| -> f64 {
        current
            .windows(2)
            .filter(|w| w[0].0 >= from - 1e-15 && w[1].0 <= to + 1e-15)
            .map(|w| -(w[1].0 - w[0].0) * (w[0].1 + w[1].1) / 2.0)
            .sum()
    };
    let hand_rise = charge(up, up + edge) / vdd;
    let hand_fall = charge(down, down + edge) / -vdd;

    eprintln!(
        "Z with A high at {slew} ns: product rise {:.3} fF, fall {:.3} fF; by hand rise {:.3} fF, fall {:.3} fF",
        rise * 1e15,
        fall * 1e15,
        hand_rise * 1e15,
        hand_fall * 1e15
    );
    let off = |a: f64, b: f64| (a - b).abs() / b;
    assert!(off(rise, hand_rise) < 0.01, "rise {rise} against {hand_rise}");
    assert!(off(fall, hand_fall) < 0.01, "fall {fall} against {hand_fall}");
    assert!(off(rise, hand_fall) > 0.02 && off(fall, hand_rise) > 0.02, "the edges are too close to tell apart");
}
