mod common;

use common::scratch;
use jointdelaywatch::extract::{self, net_capacitance};
use jointdelaywatch::kit::Kit;

fn netlist(cell: &str, mode: &str, dir: &std::path::Path) -> String {
    let kit = Kit::open(&common::settings().kit).unwrap();
    let path = extract::extract(&kit, common::root(), cell, mode, &dir.join(mode)).unwrap();
    std::fs::read_to_string(path).unwrap()
}

// nand2_1 has one inner net; fa_2 has twelve, coupled to each other
#[test]
fn rc_nets_carry_the_capacitance_of_c() {
    let dir = scratch("rc-nets");
    for cell in ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__fa_2"] {
        let c = net_capacitance(&netlist(cell, "c", &dir)).unwrap();
        let rc_text = netlist(cell, "rc", &dir);
        let rc = net_capacitance(&rc_text).unwrap();
        assert_eq!(c.keys().collect::<Vec<_>>(), rc.keys().collect::<Vec<_>>(), "{cell}: nets differ");
        for (net, lumped) in &c {
            let error = rc[net] / lumped - 1.0;
            assert!(error.abs() <= 0.01, "{cell} {net}: {:.3} fF in rc against {:.3} fF in c", rc[net] * 1e15, lumped * 1e15);
        }
        let resistors = rc_text.lines().filter(|l| l.starts_with('R')).count();
        assert!(resistors > 10, "{cell}: only {resistors} resistors in rc");
        assert!(!rc_text.contains("VNB.t") && !rc_text.contains("VPB.t"), "{cell}: bulk networks left in rc");
        assert!(rc_text.contains("VPWR.t") && rc_text.contains("VGND.t"), "{cell}: supply networks shorted in rc");
    }
    std::fs::remove_dir_all(&dir).unwrap();
}

// A DC run of an rc cell reads the lumped netlist that extract leaves beside it
#[test]
fn leakage_of_an_rc_cell_reads_its_lumped_netlist() {
    let dir = scratch("rc-leakage");
    let cell = "sky130_fd_sc_hd__nand2_1";
    let settings = common::settings();
    let kit = Kit::open(&settings.kit).unwrap();
    let (_, setup) = jointdelaywatch::flow::setup(&settings, common::root(), "tt_025C_1v80").unwrap();
    let extracted = dir.join("extracted");

    extract::extract(&kit, common::root(), cell, "rc", &extracted).unwrap();
    let net = jointdelaywatch::flow::cell_net(common::root(), &dir, cell).unwrap();
    let (path, hash) = net.lumped.clone().expect("an rc netlist has a lumped one");
    assert_eq!(hash, jointdelaywatch::cache::hash_file(&path).unwrap());
    let session = setup.leakage_session(&net).unwrap();
    assert!(session.deck.contains(&format!(".include \"../../extracted/lumped/{cell}.spice\"")), "{}", session.deck);
    assert!(session.inputs.contains(&hash));

    // c in the same folder leaves no lumped netlist behind
    extract::extract(&kit, common::root(), cell, "c", &extracted).unwrap();
    assert!(!path.exists());
    let net = jointdelaywatch::flow::cell_net(common::root(), &dir, cell).unwrap();
    assert!(net.lumped.is_none());
    assert!(setup.leakage_session(&net).unwrap().deck.contains(&format!(".include \"../../extracted/{cell}.spice\"")));

    // rc without its lumped netlist, and a netlist that names no mode
    extract::extract(&kit, common::root(), cell, "rc", &extracted).unwrap();
    std::fs::remove_file(&path).unwrap();
    let error = jointdelaywatch::flow::cell_net(common::root(), &dir, cell).err().unwrap().to_string();
    assert!(error.contains("has no lumped netlist"), "{error}");
    let netlist = extracted.join(format!("{cell}.spice"));
    let text = std::fs::read_to_string(&netlist).unwrap();
    std::fs::write(&netlist, text.replacen(", mode rc", "", 1)).unwrap();
    let error = jointdelaywatch::flow::cell_net(common::root(), &dir, cell).err().unwrap().to_string();
    assert!(error.contains("does not name its extraction mode"), "{error}");
    std::fs::remove_dir_all(&dir).unwrap();
}
