//! The cut model include (src/sim/models.rs) with the kit under $PDK_ROOT:
//! the netlists of the three sample cells (plain: the kit subcircuit; and
//! extracted: Magic with Netgen LVS), made by the product's netlist stage, are
//! cut for; each cell then runs a short transient with the full library and
//! with the cut file (two ngspice runs at once), and the results file and the
//! written waveforms must be byte-identical. A missing tool or kit file fails.

use eclat::formats::netlist::{CellNetlist, NetlistKind};
use eclat::sim::models::{cut, netlist_devices, ModelFile};
use eclat::sim::netlists::prepare;
use eclat::sim::ngspice::parse_results;
use eclat::spec::Spec;
use std::path::{Path, PathBuf};
use std::time::Instant;

const CELLS: [&str; 3] = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__a2bb2o_1", "sky130_fd_sc_hd__clkbuf_4"];

/// A fresh folder under the test target folder.
fn fresh(parts: &[&str]) -> PathBuf {
    let mut d = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("models");
    for p in parts {
        d = d.join(p);
    }
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// The cell's sources, instance (input node `a`, output node `out`), stop
/// time, `meas` lines and the keys they make; written as literals.
fn stimulus(cell: &str, half: f64) -> (String, &'static str, String, Vec<&'static str>) {
    let edge = |name: &str, trig: &str, dir_in: &str, k_in: u32, dir_out: &str| {
        format!("meas tran {name} trig v({trig}) val={half} {dir_in}={k_in} targ v(out) val={half} {dir_out}=1\n")
    };
    match cell {
        "sky130_fd_sc_hd__dfxtp_1" => (
            // D low; a first CLK edge at 1 ns sets Q low; D high at 2 ns; the
            // CLK edge at 4 ns launches Q high.
            "va a 0 pwl(0 0 1n 0 1.1n {vdd} 2.5n {vdd} 2.6n 0 4n 0 4.1n {vdd})\n\
             vd d 0 pwl(0 0 2n 0 2.1n {vdd})\n\
             x1 a d vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__dfxtp_1\n\
             cl out 0 5f\n"
                .to_string(),
            "6n",
            edge("clk_q_rise", "a", "rise", 2, "rise"),
            vec!["clk_q_rise"],
        ),
        "sky130_fd_sc_hd__a2bb2o_1" => (
            // A2_N=B1=B2=0, so X = !A1_N.
            "va a 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)\n\
             x1 a vgnd vgnd vgnd vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__a2bb2o_1\n\
             cl out 0 5f\n"
                .to_string(),
            "5n",
            edge("a1n_x_fall", "a", "rise", 1, "fall") + &edge("a1n_x_rise", "a", "fall", 1, "rise"),
            vec!["a1n_x_fall", "a1n_x_rise"],
        ),
        "sky130_fd_sc_hd__clkbuf_4" => (
            "va a 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)\n\
             x1 a vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__clkbuf_4\n\
             cl out 0 5f\n"
                .to_string(),
            "5n",
            edge("a_x_rise", "a", "rise", 1, "rise") + &edge("a_x_fall", "a", "fall", 1, "fall"),
            vec!["a_x_rise", "a_x_fall"],
        ),
        _ => panic!("no stimulus for {cell}"),
    }
}

/// A transient deck of `cell` (netlist file `netlist`) with the model library
/// `models`, section `section`: RES line to res.txt, input and output
/// waveforms to wave.txt. Gives the deck and the RES keys.
fn deck(spec: &Spec, cell: &str, netlist: &Path, models: &Path, section: &str) -> (String, Vec<&'static str>) {
    let vdd = spec.corner.supply_v;
    let (body, stop, meas, keys) = stimulus(cell, vdd / 2.0);
    let res: String = keys.iter().map(|k| format!(" {k}=$&{k}")).collect();
    let text = format!(
        "* Eclat model cut test: {cell}\n\
         .lib \"{}\" {section}\n\
         .include \"{}\"\n\
         .temp {}\n\
         .param vdd={vdd}\n\
         vdd vpwr 0 {{vdd}}\n\
         vss vgnd 0 0\n\
         {body}\
         .control\n\
         set num_threads=1\n\
         tran 1p {stop}\n\
         {meas}\
         echo \"RES{res}\" > res.txt\n\
         wrdata wave.txt v(a) v(out)\n\
         quit\n\
         .endc\n\
         .end\n",
        models.display(),
        netlist.display(),
        spec.corner.temperature_c,
    );
    (text, keys)
}

/// What one ngspice run left: the results file, the waveform file and the
/// wall time in seconds.
struct Ran {
    res: String,
    wave: Vec<u8>,
    seconds: f64,
}

/// Runs `deck` in `dir` (beside a copy of the kit's spinit); a non-zero exit,
/// a missing log, an error in the log or a missing output file fails, naming
/// `what` and the folder.
fn run(spec: &Spec, dir: &Path, deck: &str, what: &str) -> Ran {
    std::fs::create_dir_all(dir).unwrap();
    std::fs::copy(spec.kit_file(&spec.kit.spiceinit).expect("kit spinit"), dir.join(".spiceinit")).unwrap();
    std::fs::write(dir.join("deck.sp"), deck).unwrap();
    let t = Instant::now();
    let out = eclat::tools::run("ngspice", &["-b", "deck.sp", "-o", "deck.log"], dir).expect("ngspice runs");
    let seconds = t.elapsed().as_secs_f64();
    // The log is required: a run that left none cannot show it has no error.
    let log = std::fs::read_to_string(dir.join("deck.log")).unwrap_or_else(|e| {
        panic!("{what}: no deck.log in {} ({e}); ngspice exited with {}: {} {}", dir.display(), out.code, out.stdout, out.stderr)
    });
    assert_eq!(out.code, 0, "{what}: ngspice exited with {} in {}: {log}", out.code, dir.display());
    assert!(!log.to_ascii_lowercase().contains("error"), "{what}: the log names an error: {log}");
    let res = std::fs::read_to_string(dir.join("res.txt")).unwrap_or_else(|e| panic!("{what}: no res.txt: {e}"));
    let wave = std::fs::read(dir.join("wave.txt")).unwrap_or_else(|e| panic!("{what}: no wave.txt: {e}"));
    Ran { res, wave, seconds }
}

/// The cell netlists of one kind, made by the product's netlist stage.
fn netlists(spec: &Spec, kind: NetlistKind, dir: &Path) -> Vec<CellNetlist> {
    let cells: Vec<String> = CELLS.iter().map(|s| s.to_string()).collect();
    prepare(spec, kind, &cells, dir).unwrap_or_else(|e| panic!("{} netlists: {e}", kind.name()))
}

/// Cuts for `nets` into `dir`, printing the time the cut took and the sizes.
fn timed_cut(spec: &Spec, nets: &[CellNetlist], dir: &Path, kind: &str) -> ModelFile {
    let paths: Vec<PathBuf> = nets.iter().map(|n| n.path.clone()).collect();
    let t = Instant::now();
    let m = cut(spec, &paths, dir).unwrap_or_else(|e| panic!("{kind} cut: {e}"));
    let took = t.elapsed().as_secs_f64();
    for net in nets {
        let names = netlist_devices(&std::fs::read_to_string(&net.path).unwrap());
        println!("{kind} {}: names {names:?}", net.cell);
        assert!(!names.is_empty(), "{kind} {}: names no device", net.cell);
        for n in &names {
            assert!(m.devices.contains(n), "{kind} {}: {n} not in the cut file's devices {:?}", net.cell, m.devices);
        }
    }
    let text = std::fs::read_to_string(&m.path).unwrap();
    println!(
        "{kind}: cut took {took:.3} s, wrote {} ({} lines, {} bytes), devices {:?}",
        m.path.display(),
        text.lines().count(),
        text.len(),
        m.devices
    );
    m
}

/// Runs every cell with the full library and with the cut file (the two at
/// once) and compares their outputs byte for byte.
fn compare_cells(spec: &Spec, nets: &[CellNetlist], cut_file: &ModelFile, dir: &Path, kind: &str) {
    let full = spec.kit_file(&spec.kit.models).expect("kit model library");
    for net in nets {
        let what = format!("{kind} {}", net.cell);
        let (deck_full, keys) = deck(spec, &net.cell, &net.path, &full, &spec.corner.model_section);
        let (deck_cut, _) = deck(spec, &net.cell, &net.path, &cut_file.path, &cut_file.section);
        let (a, b) = std::thread::scope(|s| {
            let fa = s.spawn(|| run(spec, &dir.join(&net.cell).join("full"), &deck_full, &format!("{what} full library")));
            let fb = s.spawn(|| run(spec, &dir.join(&net.cell).join("cut"), &deck_cut, &format!("{what} cut file")));
            (fa.join().unwrap(), fb.join().unwrap())
        });
        let recs = parse_results(&b.res, &what).unwrap_or_else(|e| panic!("{e}"));
        assert_eq!(recs.len(), 1, "{what}: {}", b.res);
        for k in &keys {
            let v = recs[0].get(k, &what).unwrap_or_else(|e| panic!("{e}"));
            assert!(v > 0.0 && v < 1e-9, "{what}: {k}={v} is not a delay between 0 and 1 ns");
        }
        println!(
            "{what}: full library {:.2} s, cut file {:.2} s; {}",
            a.seconds,
            b.seconds,
            b.res.trim()
        );
        assert_eq!(a.res, b.res, "{what}: results differ between the full library and the cut file");
        assert!(!a.wave.is_empty(), "{what}: empty waveform file");
        assert!(a.wave == b.wave, "{what}: waveforms differ between the full library and the cut file");
        println!("{what}: res.txt and wave.txt ({} bytes) byte-identical", a.wave.len());
    }
}

/// Plain then extracted (one test, so that at most two ngspice runs go at once).
#[test]
fn both_kinds_run_alike_with_the_cut_file() {
    let spec = Spec::default_spec();
    let dir = fresh(&["plain"]);
    let nets = netlists(&spec, NetlistKind::Plain, &dir);
    let m = timed_cut(&spec, &nets, &dir.join("models"), "plain");
    assert_eq!(m.section, spec.corner.model_section);
    assert_eq!(
        m.devices,
        vec!["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__special_nfet_01v8"]
    );
    compare_cells(&spec, &nets, &m, &dir.join("runs"), "plain");

    let dir = fresh(&["extracted"]);
    let nets = netlists(&spec, NetlistKind::Extracted, &dir);
    let m = timed_cut(&spec, &nets, &dir.join("models"), "extracted");
    // Magic extracts dfxtp_1's four special_nfet_01v8 devices under that name.
    assert_eq!(
        m.devices,
        vec!["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__special_nfet_01v8"]
    );
    compare_cells(&spec, &nets, &m, &dir.join("runs"), "extracted");
}

#[test]
fn a_device_the_library_lacks_fails_the_cut() {
    let spec = Spec::default_spec();
    let dir = fresh(&["nokit"]);
    let nets = netlists(&spec, NetlistKind::Plain, &dir);
    let clkbuf = nets.iter().find(|n| n.cell.ends_with("clkbuf_4")).unwrap();
    let text = std::fs::read_to_string(&clkbuf.path).unwrap();
    assert!(text.contains(" sky130_fd_pr__nfet_01v8 "), "{text}");
    let bad = dir.join("clkbuf_4_nokit.spice");
    std::fs::write(&bad, text.replacen(" sky130_fd_pr__nfet_01v8 ", " sky130_fd_pr__nfet_nokit ", 1)).unwrap();
    let mut paths: Vec<PathBuf> = nets.iter().map(|n| n.path.clone()).collect();
    paths.push(bad.clone());
    let out = dir.join("models");
    let e = cut(&spec, &paths, &out).unwrap_err();
    println!("{e}");
    assert!(e.contains("sky130_fd_pr__nfet_nokit"), "{e}");
    assert!(e.contains(&bad.display().to_string()), "{e}");
    assert!(!out.join(format!("models_{}.spice", spec.corner.model_section)).exists());
    // A netlist file that is not there.
    let gone = dir.join("gone.spice");
    let e = cut(&spec, std::slice::from_ref(&gone), &out).unwrap_err();
    assert!(e.contains(&gone.display().to_string()), "{e}");
    // A model section the library lacks.
    let mut nosec = spec.clone();
    nosec.corner.model_section = "nokit".to_string();
    let e = cut(&nosec, &paths[..1], &out).unwrap_err();
    assert!(e.contains("no section nokit"), "{e}");
}

/// The product's own characterization decks give the same tables with the
/// cut file as with the full library: every number of two points of each
/// cell's arcs (plain netlists), and the pin capacitances, compared exactly.
#[test]
fn characterization_equals_with_the_cut_file() {
    let mut spec = Spec::default_spec();
    spec.sample.workers = 2;
    spec.sample.input.mode = eclat::spec::InputMode::Ramp;
    let h = {
        let lib = spec.kit_file(&spec.corner.liberty).expect("kit Liberty");
        eclat::formats::liberty::read_file(&lib).expect("kit Liberty reads").header
    };
    let dir = fresh(&["char_equal"]);
    let nets = netlists(&spec, NetlistKind::Plain, &dir.join("net"));
    let files: Vec<PathBuf> = nets.iter().map(|n| n.path.clone()).collect();
    let cut_file = cut(&spec, &files, &dir.join("models")).expect("cut");
    let full = spec.kit_file(&spec.kit.models).expect("kit models");
    let pts = [(0.0531329, 0.00343455), (0.650743, 0.0618331)];
    for n in &nets {
        let cell = spec.cell(&n.cell).expect("cell in the sample").clone();
        let run = |models: &Path, tag: &str| {
            let d = dir.join(format!("{}_{tag}", n.cell));
            let runs = eclat::sim::characterize::characterize_points(&spec, &h, models, &cell, &n.path, &[], &pts, None, &d).expect("characterize");
            let caps = eclat::sim::characterize::characterize_caps(&spec, &h, models, &cell, &n.path, &d.join("caps")).expect("caps");
            (runs, caps)
        };
        let (a, b) = (run(&full, "full"), run(&cut_file.path, "cut"));
        assert!(!a.0.is_empty() && !a.1.is_empty(), "{}: nothing characterized", n.cell);
        assert_eq!(a, b, "{}: characterization differs between the full library and the cut file", n.cell);
    }
}
