use jointdelaywatch::spice::{Runner, Session, all_ok};
use jointdelaywatch::{extract, flow, settings::Settings};
use std::path::Path;

/// Pin capacitance by charge over the swing of a ramp, against a second
/// simulation: small-signal AC capacitance at 21 bias points across the
/// swing, averaged over the swing.
#[test]
fn nand2_pin_capacitance_agrees_with_ac() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let build = std::env::temp_dir().join(format!("jdw-test-{}-cap", std::process::id()));
    let _ = std::fs::remove_dir_all(&build);
    let settings = Settings::load(&root.join("jointdelaywatch.toml")).unwrap();
    let (kit, setup) = flow::setup(&settings, root, "tt_025C_1v80").unwrap();
    let cell = "sky130_fd_sc_hd__nand2_1";
    extract::extract(&kit, root, cell, &settings.extraction, &build.join("extracted")).unwrap();
    let net = flow::cell_net(root, &build, cell).unwrap();
    let arcs = net.def.arcs().unwrap();
    let arc = arcs.iter().find(|a| a.related == "A").unwrap();

    let runner = Runner::new(&build, 1).unwrap();
    let sessions = vec![setup.capacitance_session(&net, arc).unwrap()];
    let results = runner.run("capacitance", &sessions);
    let rows = all_ok(&sessions, &results, &|_, _| String::new()).unwrap();
    let (rise, fall) = (rows[0][0][0], rows[0][1][0]);
    let charge = 0.5 * (rise + fall);

    // Second simulation: AC current at 1 MHz with pin A biased across the swing, B high
    let vdd = setup.corner.vdd;
    let biases: Vec<f64> = (0..=20).map(|k| vdd * k as f64 / 20.0).collect();
    let mut values: Vec<String> = biases.iter().map(|b| format!("{b:e}")).collect();
    values.push(values[0].clone());
    let indices: Vec<String> = (0..biases.len()).map(|i| i.to_string()).collect();
    let mut deck = String::from("* nand2_1 pin A small-signal capacitance\n");
    for line in &setup.models {
        deck.push_str(line);
        deck.push('\n');
    }
    deck.push_str(&format!(
        ".include \"{}\"\n.option {} noinit\n.temp {}\nVvdd vdd 0 {vdd}\nX1 in vdd 0 0 vdd vdd out {cell}\nVin in 0 dc 0 ac 1\n.control\nset num_threads=1\ncompose p_b values {}\nforeach i {}\n  let a_b = p_b[$i]\n  alter vin dc = $&a_b\n  echo \"POINT $i\"\n  ac lin 1 1e6 1e6\n  let r_c = -imag(i(vin)) / (2 * 3.141592653589793 * 1e6)\n  echo \"RESULT $i $&r_c\"\nend\nquit\n.endc\n.end\n",
        net.netlist.display(),
        setup.corner.option_card(),
        setup.corner.temp,
        values.join(" "),
        indices.join(" ")
    ));
    let ac = vec![Session { name: "ac".into(), deck, points: biases.len(), values: 1, inputs: vec![], check: None }];
    let ac_results = runner.run("ac", &ac);
    let ac_rows = all_ok(&ac, &ac_results, &|_, _| String::new()).unwrap();
    let c: Vec<f64> = ac_rows[0].iter().map(|r| r[0]).collect();
    let mean = (0..c.len() - 1).map(|k| 0.5 * (c[k] + c[k + 1])).sum::<f64>() / (c.len() - 1) as f64;

    eprintln!("charge over swing {:.3} fF (rise {:.3}, fall {:.3}), AC mean {:.3} fF", charge * 1e15, rise * 1e15, fall * 1e15, mean * 1e15);
    assert!(charge > 0.5e-15 && charge < 20e-15, "{charge}");
    assert!((charge - mean).abs() / mean < 0.10, "charge {charge} against AC {mean}");
}
