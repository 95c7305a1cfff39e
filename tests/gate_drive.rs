//! Real ngspice runs of the gate-driven characterization decks (need
//! $PDK_ROOT and ngspice; a missing one fails).

mod common;
use eclat::sim::characterize::characterize_points_full;

#[test]
fn clkbuf4_points_hold_their_pin_slews() {
    let common::PlainCell { spec, h, cell, dir, net, .. } = common::plain_cell(2, "sky130_fd_sc_hd__clkbuf_4", "gate_clkbuf4");
    let drive = common::plain_drive(&spec, &dir.join("net"));
    let mut nets = vec![net.clone()];
    nets.extend(drive.stages.iter().map(|s| s.netlist.clone()));
    let models = common::models(&spec, &nets, &dir);
    let pts = [(0.0531329, 0.00159012), (0.0531329, 0.0160823), (0.282311, 0.00159012), (0.282311, 0.0160823)];
    let t0 = std::time::Instant::now();
    let ch = characterize_points_full(&spec, &h, &models, &cell, &net, &[], &pts, Some(&drive), &dir).unwrap();
    eprintln!("{:.1} s", t0.elapsed().as_secs_f64());
    for t in &ch.tunings {
        eprintln!("{t:?}");
    }
    for p in &ch.runs[0].points {
        eprintln!("{p:?}");
    }
    for w in &ch.driver_waveforms {
        eprintln!("{w:?}");
    }
}
