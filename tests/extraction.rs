mod common;

use common::scratch;
use jointdelaywatch::kit::extract::{self, net_capacitance};
use jointdelaywatch::kit::Kit;

fn netlist(cell: &str, mode: &str, dir: &std::path::Path) -> String {
    let kit = Kit::open(&common::settings().kit).unwrap();
    let path = extract::extract(&kit, common::root(), cell, mode, &dir.join(mode)).unwrap().netlist;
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
    let (_, setup) = jointdelaywatch::characterise::flow::setup(&settings, common::root(), "tt_025C_1v80").unwrap();
    let extracted = dir.join("extracted");

    extract::extract(&kit, common::root(), cell, "rc", &extracted).unwrap();
    let net = jointdelaywatch::characterise::flow::cell_net(common::root(), &dir, cell).unwrap();
    let (path, hash) = net.lumped.clone().expect("an rc netlist has a lumped one");
    assert_eq!(hash, jointdelaywatch::run::cache::hash_file(&path).unwrap());
    let session = setup.leakage_session(&net).unwrap();
    assert!(session.deck.contains(&format!(".include \"../../extracted/lumped/{cell}.spice\"")), "{}", session.deck);
    assert!(session.inputs.contains(&hash));

    // c in the same folder leaves no lumped netlist behind
    extract::extract(&kit, common::root(), cell, "c", &extracted).unwrap();
    assert!(!path.exists());
    let net = jointdelaywatch::characterise::flow::cell_net(common::root(), &dir, cell).unwrap();
    assert!(net.lumped.is_none());
    assert!(setup.leakage_session(&net).unwrap().deck.contains(&format!(".include \"../../extracted/{cell}.spice\"")));

    // rc without its lumped netlist, and a netlist that names no mode
    extract::extract(&kit, common::root(), cell, "rc", &extracted).unwrap();
    std::fs::remove_file(&path).unwrap();
    let error = jointdelaywatch::characterise::flow::cell_net(common::root(), &dir, cell).err().unwrap().to_string();
    assert!(error.contains("has no lumped netlist"), "{error}");
    let netlist = extracted.join(format!("{cell}.spice"));
    let text = std::fs::read_to_string(&netlist).unwrap();
    std::fs::write(&netlist, text.replacen(", mode rc", "", 1)).unwrap();
    let error = jointdelaywatch::characterise::flow::cell_net(common::root(), &dir, cell).err().unwrap().to_string();
    assert!(error.contains("does not name its extraction mode"), "{error}");
    std::fs::remove_dir_all(&dir).unwrap();
}

const NAND: &str = "sky130_fd_sc_hd__nand2_1";

fn kit() -> Kit {
    Kit::open(&common::settings().kit).unwrap()
}

fn digest(path: &std::path::Path) -> String {
    jointdelaywatch::run::cache::hash_file(path).unwrap()
}

// A netlist edited after extraction is extracted again, and the netlist
// entry named with its old and new digest
#[test]
fn an_edited_netlist_is_extracted_again() {
    let dir = scratch("edited-netlist");
    let first = extract::extract(&kit(), common::root(), NAND, "c", &dir).unwrap();
    assert!(!first.reasons.is_empty());
    let clean = digest(&first.netlist);
    let text = std::fs::read_to_string(&first.netlist).unwrap();
    std::fs::write(&first.netlist, text.replacen("w=0.65", "w=0.7", 1)).unwrap();
    let edited = digest(&first.netlist);

    let again = extract::extract(&kit(), common::root(), NAND, "c", &dir).unwrap();
    let wanted = format!("netlist {NAND}.spice digest {} -> {}", &clean[..12], &edited[..12]);
    assert_eq!(again.reasons, vec![wanted]);
    assert_eq!(digest(&again.netlist), clean);
}

// A rerun with every entry holding leaves Magic alone and makes the netlist
// from Magic's kept output. A netlist that an older post-processing made,
// recorded as such, comes out changed and is named.
#[test]
fn a_rerun_remakes_the_netlist_from_magic_output() {
    let dir = scratch("remade");
    let first = extract::extract(&kit(), common::root(), NAND, "c", &dir).unwrap();
    let clean = digest(&first.netlist);
    let log = dir.join(format!("magic/{NAND}.c.log"));
    std::fs::remove_file(&log).unwrap();

    let again = extract::extract(&kit(), common::root(), NAND, "c", &dir).unwrap();
    assert!(again.reasons.is_empty() && again.remade.is_empty(), "{:?} {:?}", again.reasons, again.remade);
    assert!(!log.exists(), "Magic ran");

    // the netlist and its manifest record as an older post-processing left them
    let older = std::fs::read_to_string(&first.netlist).unwrap().replacen("\n.ends", "\n* older post-processing\n.ends", 1);
    std::fs::write(&first.netlist, &older).unwrap();
    let manifest_path = dir.join(extract::MANIFEST);
    let mut manifest = extract::Manifest::read(&manifest_path).unwrap().unwrap();
    let entry = manifest.entries.get_mut(NAND).unwrap();
    entry.records.iter_mut().find(|r| r.kind == "netlist").unwrap().digest = digest(&first.netlist);
    manifest.write(&manifest_path).unwrap();
    let older_digest = digest(&first.netlist);

    let again = extract::extract(&kit(), common::root(), NAND, "c", &dir).unwrap();
    assert!(again.reasons.is_empty(), "{:?}", again.reasons);
    assert!(!log.exists(), "Magic ran");
    assert_eq!(again.remade, vec![format!("netlist {NAND}.spice digest {} -> {}", &older_digest[..12], &clean[..12])]);
    assert_eq!(digest(&again.netlist), clean);
    let manifest = extract::Manifest::read(&manifest_path).unwrap().unwrap();
    assert_eq!(manifest.entries[NAND].record("netlist").unwrap().digest, clean);
}

// A manifest cut short means extracting again, saying so
#[test]
fn a_damaged_manifest_means_extracting_again() {
    let dir = scratch("damaged-manifest");
    extract::extract(&kit(), common::root(), NAND, "c", &dir).unwrap();
    let manifest_path = dir.join(extract::MANIFEST);
    let text = std::fs::read_to_string(&manifest_path).unwrap();
    std::fs::write(&manifest_path, &text[..text.len() - 10]).unwrap();

    let again = extract::extract(&kit(), common::root(), NAND, "c", &dir).unwrap();
    assert_eq!(again.reasons.len(), 1);
    assert!(again.reasons[0].contains("manifest.txt is damaged: its last line is cut"), "{:?}", again.reasons);
    assert!(extract::Manifest::read(&manifest_path).unwrap().unwrap().entries.contains_key(NAND));
}

// A changed recipe is named; extracting one cell keeps the other's entry
#[test]
fn a_changed_recipe_is_named_and_other_entries_stay() {
    let root = scratch("changed-recipe");
    std::fs::create_dir_all(root.join("tcl")).unwrap();
    let recipe = root.join("tcl/extract.tcl");
    std::fs::copy(common::root().join("tcl/extract.tcl"), &recipe).unwrap();
    let dir = root.join("extracted");
    let inverter = "sky130_fd_sc_hd__clkinv_8";
    extract::extract(&kit(), &root, NAND, "c", &dir).unwrap();
    extract::extract(&kit(), &root, inverter, "c", &dir).unwrap();
    let manifest_path = dir.join(extract::MANIFEST);
    let before = extract::Manifest::read(&manifest_path).unwrap().unwrap();

    let old = digest(&recipe);
    let mut text = std::fs::read_to_string(&recipe).unwrap();
    text.push_str("# changed\n");
    std::fs::write(&recipe, text).unwrap();
    let new = digest(&recipe);
    let again = extract::extract(&kit(), &root, NAND, "c", &dir).unwrap();
    assert_eq!(again.reasons, vec![format!("recipe tcl/extract.tcl digest {} -> {}", &old[..12], &new[..12])]);

    let after = extract::Manifest::read(&manifest_path).unwrap().unwrap();
    assert_eq!(after.entries[inverter], before.entries[inverter]);
    assert_eq!(after.entries[NAND].record("recipe").unwrap().digest, new);
}

// The lumped netlist of an rc cell is checked as its netlist is: a device
// without its l is refused, a well-formed edit is read and named
#[test]
fn lumped_netlist_is_checked_and_its_departure_named() {
    let build = scratch("lumped-checked");
    let done = extract::extract(&kit(), common::root(), NAND, "rc", &build.join("extracted")).unwrap();
    let net = jointdelaywatch::characterise::flow::cell_net(common::root(), &build, NAND).unwrap();
    assert!(net.departures.is_empty(), "{:?}", net.departures);
    let (lumped, extracted) = net.lumped.clone().unwrap();
    assert_eq!(lumped, done.netlist.parent().unwrap().join(format!("lumped/{NAND}.spice")));

    let text = std::fs::read_to_string(&lumped).unwrap();
    let (k, line) = text.lines().enumerate().find(|(_, l)| l.starts_with("X1 ")).unwrap();
    std::fs::write(&lumped, text.replacen(line, &line.replace(" l=0.15", ""), 1)).unwrap();
    let error = format!("{:#}", jointdelaywatch::characterise::flow::cell_net(common::root(), &build, NAND).err().unwrap());
    assert!(error.contains(&format!("netlist {}: line {}: transistor X1 has no l=", lumped.display(), k + 1)), "{error}");

    std::fs::write(&lumped, text.replacen(line, &line.replace(" l=0.15", " l=0.16"), 1)).unwrap();
    let net = jointdelaywatch::characterise::flow::cell_net(common::root(), &build, NAND).unwrap();
    assert_eq!(net.departures.len(), 1, "{:?}", net.departures);
    let departure = &net.departures[0];
    assert_eq!((&departure.netlist, departure.what.as_str()), (&lumped, "edited after extraction"));
    assert_eq!((departure.manifest.as_deref(), departure.present.as_str()), (Some(extracted.as_str()), net.lumped.as_ref().unwrap().1.as_str()));
}
