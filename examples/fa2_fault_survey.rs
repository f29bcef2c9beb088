#[path = "../tests/common/mod.rs"]
mod common;
#[path = "../tests/faults/carry.rs"]
mod carry;

use carry::{CELL, cout_arc, measure, moved, plant_fault};
use common::{Bench, bench};
use jointdelaywatch::characterise::measure::ArcPoint;
use jointdelaywatch::run::spice::Runner;

fn main() {
    let workers: usize = std::env::args().nth(1).map_or(2, |w| w.parse().expect("WORKERS is a count"));
    let Bench { setup, net, runner, build } = bench(CELL, "fault-survey");
    drop(runner);
    let runner = Runner::new(&build, workers).unwrap();
    let pick = |index: &[f64]| vec![index[0], index[index.len() / 2], index[index.len() - 1]];

    // three slews and loads
    let mut plan = Vec::new();
    for related in ["A", "B"] {
        let arc = cout_arc(&net, related);
        let (slews, loads) = setup.header.arc_grid(CELL, related, "COUT").unwrap();
        let mut points = Vec::new();
        for input_rise in [true, false] {
            for &slew in &pick(&slews) {
                for &load in &pick(&loads) {
                    points.push(ArcPoint { slew, load, input_rise });
                }
            }
        }
        for state in 0..arc.states.len() {
            plan.push((arc.clone(), state, points.clone()));
        }
    }

    // clean and faulted netlists
    let clean: Vec<Vec<(f64, f64)>> = plan.iter().map(|(arc, state, points)| measure(&setup, &runner, &net, arc, *state, points)).collect();
    let faulted_net = plant_fault(&build);
    let faulted: Vec<Vec<(f64, f64)>> =
        plan.iter().map(|(arc, state, points)| measure(&setup, &runner, &faulted_net, arc, *state, points)).collect();

    // table of every point
    println!("| arc | side state | input | slew (ns) | load (pF) | delay clean (ps) | delay faulted (ps) | slew clean (ps) | slew faulted (ps) | moved |");
    println!("|---|---|---|---|---|---|---|---|---|---|");
    let mut count = 0;
    for (k, (arc, state, points)) in plan.iter().enumerate() {
        for (i, point) in points.iter().enumerate() {
            let ((d0, s0), (d1, s1)) = (clean[k][i], faulted[k][i]);
            let which: Vec<&str> = [("delay", moved(d0, d1)), ("slew", moved(s0, s1))].iter().filter(|(_, m)| *m).map(|(n, _)| *n).collect();
            if !which.is_empty() {
                count += 1;
            }
            println!(
                "| {} to COUT | {} | {} | {} | {} | {:.2} | {:.2} | {:.2} | {:.2} | {} |",
                arc.related,
                arc.states[*state].label(),
                if point.input_rise { "rise" } else { "fall" },
                point.slew,
                point.load,
                d0 * 1e12,
                d1 * 1e12,
                s0 * 1e12,
                s1 * 1e12,
                which.join(" and ")
            );
        }
    }
    println!("{count} of {} points moved", plan.iter().map(|p| p.2.len()).sum::<usize>());
    assert!(count > 0, "no point moved");
}
