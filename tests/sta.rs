//! OpenSTA runs on the test cases in tests/cases/sta with the test Liberty
//! tests/cases/yosys/eclat_test.lib (made-up tables) and with the kit Liberty
//! read in place under $PDK_ROOT. These tests run sta; a missing sta or kit fails.

use eclat::model::Edge;
use eclat::sta::{self, PathDelay};
use std::path::{Path, PathBuf};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn run_dir(name: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_MANIFEST_DIR")).join("runs/test").join(name);
    let _ = std::fs::remove_dir_all(&d);
    d
}

fn test_lib() -> PathBuf {
    case("yosys/eclat_test.lib")
}

fn kit_lib() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set: the kit test cannot run");
    Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

#[test]
fn time_path_test_lib() {
    let t = sta::time_path(
        &test_lib(),
        &case("sta/spine.v"),
        "spine",
        &case("sta/spine.sdc"),
        &case("sta/spine.spef"),
        None,
        "ff_capture/D",
        &run_dir("time_path_test_lib"),
    )
    .unwrap();
    assert_eq!(t.paths.len(), 4);
    for p in &t.paths {
        assert_eq!(p.launch_clock.first().unwrap().pin, "clk");
        assert_eq!(p.launch_clock.last().unwrap().pin, "ff_launch/CLK");
        assert_eq!(p.capture_clock.last().unwrap().pin, "ff_capture/CLK");
        assert_eq!(p.data.first().unwrap().pin, "ff_launch/Q");
    }
    sta::check_crpr_common(&t, "clk_root/X").unwrap();
    assert!(sta::check_crpr_common(&t, "clk_root/A").is_err());
    let max_r = t.get(PathDelay::Max, Edge::Rise).unwrap();
    assert_eq!(max_r.data.last().unwrap().edge, Edge::Rise);
}
