//! Test data for the Liberty tests: a made-up library model of three cells
//! whose numbers come from simple formulas written here. They are not taken
//! from any library and stand for no measured cell.
//! Built into the library (not only under `cfg(test)`) so that the tool tests
//! under tests/ (tests/liberty_read.rs) can write it too; no production code
//! uses it.

use crate::model::{
    ArcId, ArcModel, CellModel, DriverWaveform, Edge, LibHeader, LibraryModel, PinCap, Table,
    TableKind, TimingSense, TimingType,
};
use std::collections::BTreeMap;

/// Header with time in ns and capacitance in pF.
pub fn header_ns_pf() -> LibHeader {
    LibHeader {
        time_unit_s: 1e-9,
        cap_unit_f: 1e-12,
        voltage_unit_v: 1.0,
        current_unit_a: 1e-3,
        resistance_unit_ohm: 1e3,
        leakage_power_unit_w: 1e-9,
        input_threshold_pct_rise: 50.0,
        input_threshold_pct_fall: 50.0,
        output_threshold_pct_rise: 50.0,
        output_threshold_pct_fall: 50.0,
        slew_lower_threshold_pct_rise: 20.0,
        slew_lower_threshold_pct_fall: 20.0,
        slew_upper_threshold_pct_rise: 80.0,
        slew_upper_threshold_pct_fall: 80.0,
        slew_derate_from_library: 1.0,
        nom_process: 1.0,
        nom_temperature: 25.0,
        nom_voltage: 1.8,
        operating_conditions: "test_tt".to_string(),
    }
}

/// Header with time in ps and capacitance in fF, other thresholds than 50/20/80.
pub fn header_ps_ff() -> LibHeader {
    LibHeader {
        time_unit_s: 1e-12,
        cap_unit_f: 1e-15,
        voltage_unit_v: 1e-3,
        current_unit_a: 1e-6,
        resistance_unit_ohm: 1.0,
        leakage_power_unit_w: 1e-12,
        input_threshold_pct_rise: 45.0,
        input_threshold_pct_fall: 55.0,
        output_threshold_pct_rise: 48.0,
        output_threshold_pct_fall: 52.0,
        slew_lower_threshold_pct_rise: 10.0,
        slew_lower_threshold_pct_fall: 30.0,
        slew_upper_threshold_pct_rise: 90.0,
        slew_upper_threshold_pct_fall: 70.0,
        slew_derate_from_library: 0.6,
        nom_process: 1.0,
        nom_temperature: -40.0,
        nom_voltage: 1.95,
        operating_conditions: "test_ff".to_string(),
    }
}

/// A table on the given axes with values from a formula and a seed `k`.
pub fn table(slews: &[f64], loads: &[f64], k: f64) -> Table {
    let values = slews
        .iter()
        .map(|&s| {
            loads
                .iter()
                .map(|&l| 0.0123456789 * k + 0.31 * s + 4.7 * l + 1.3 * s * l)
                .collect()
        })
        .collect();
    Table {
        index_1: slews.to_vec(),
        index_2: loads.to_vec(),
        values,
    }
}

#[allow(clippy::too_many_arguments)]
fn arc(
    cell: &str,
    from: &str,
    to: &str,
    tt: TimingType,
    sense: TimingSense,
    slews: &[f64],
    loads: &[f64],
    k: f64,
) -> ArcModel {
    let mut tables = BTreeMap::new();
    for (i, kind) in TableKind::ALL.iter().enumerate() {
        tables.insert(*kind, table(slews, loads, k + i as f64));
    }
    ArcModel {
        arc: ArcId {
            cell: cell.into(),
            related_pin: from.into(),
            pin: to.into(),
        },
        timing_type: tt,
        timing_sense: sense,
        tables,
    }
}

fn cap(cell: &str, pin: &str, rise: f64, fall: f64) -> PinCap {
    PinCap {
        cell: cell.into(),
        pin: pin.into(),
        rise,
        fall,
    }
}

/// The test library: an AND2, an inverter (a 5x4 grid) and a D flop.
pub fn model(header: LibHeader) -> LibraryModel {
    let s7 = [0.01, 0.03, 0.08, 0.2, 0.45, 0.9, 1.6];
    let l7 = [0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.1537];
    let s5 = [0.02, 0.07, 0.2, 0.6, 1.2];
    let l4 = [0.001, 0.004, 0.016, 0.064];
    let and2 = CellModel {
        name: "eclat_test_and2".into(),
        area: 6.5000001,
        inputs: vec![
            cap("eclat_test_and2", "A", 0.0011111, 0.0012222),
            cap("eclat_test_and2", "B", 0.0013333, 0.0014444),
        ],
        clock: None,
        next_state: None,
        outputs: [("X".to_string(), "(A&B)".to_string())].into(),
        arcs: vec![
            arc(
                "eclat_test_and2",
                "A",
                "X",
                TimingType::Combinational,
                TimingSense::PositiveUnate,
                &s7,
                &l7,
                1.0,
            ),
            arc(
                "eclat_test_and2",
                "B",
                "X",
                TimingType::Combinational,
                TimingSense::PositiveUnate,
                &s7,
                &l7,
                5.0,
            ),
        ],
    };
    let inv = CellModel {
        name: "eclat_test_inv".into(),
        area: 4.25,
        inputs: vec![cap("eclat_test_inv", "A", 0.0023456789, 0.0027182818)],
        clock: None,
        next_state: None,
        outputs: [("Y".to_string(), "(!A)".to_string())].into(),
        arcs: vec![arc(
            "eclat_test_inv",
            "A",
            "Y",
            TimingType::Combinational,
            TimingSense::NegativeUnate,
            &s5,
            &l4,
            9.0,
        )],
    };
    let dff = CellModel {
        name: "eclat_test_dff".into(),
        area: 19.5,
        inputs: vec![
            cap("eclat_test_dff", "CLK", 0.0021, 0.0019),
            cap("eclat_test_dff", "D", 0.0012345, 0.0013579),
        ],
        clock: Some("CLK".into()),
        next_state: Some("D".into()),
        outputs: [("Q".to_string(), "IQ".to_string())].into(),
        arcs: vec![arc(
            "eclat_test_dff",
            "CLK",
            "Q",
            TimingType::RisingEdge,
            TimingSense::NonUnate,
            &s7,
            &l7,
            13.0,
        )],
    };
    LibraryModel {
        name: "eclat_test_lib".into(),
        header,
        cells: vec![and2, inv, dff],
        driver_waveforms: Vec::new(),
    }
}

/// A made-up driver waveform of a cell's input pin: times from a formula
/// with a seed `k`, increasing along each row (0 at the first level).
pub fn driver_waveform(cell: &str, pin: &str, edge: Edge, slews: &[f64], levels: &[f64], k: f64) -> DriverWaveform {
    let times_ns = slews
        .iter()
        .map(|&s| {
            levels
                .iter()
                .map(|&l| {
                    let x = l - levels[0];
                    s * (1.25 * x + 0.9 * x.powi(4)) + 0.0012345 * k * x
                })
                .collect()
        })
        .collect();
    DriverWaveform {
        cell: cell.into(),
        pin: pin.into(),
        edge,
        slews_ns: slews.to_vec(),
        levels: levels.to_vec(),
        times_ns,
    }
}

/// The test library ([`model`]) with driver waveforms on three input edges
/// of two grid sizes: the inverter's A rise and fall (4 slews by 7 levels) and
/// the AND2's B fall (3 slews by 5 levels).
pub fn model_with_waveforms(header: LibHeader) -> LibraryModel {
    let s4 = [0.03, 0.1, 0.35, 1.2];
    let v7 = [0.0, 0.1, 0.3, 0.5, 0.7, 0.9, 1.0];
    let s3 = [0.05, 0.25, 0.8];
    let v5 = [0.01, 0.2, 0.5, 0.8, 0.99];
    let mut m = model(header);
    m.driver_waveforms = vec![
        driver_waveform("eclat_test_inv", "A", Edge::Rise, &s4, &v7, 1.0),
        driver_waveform("eclat_test_inv", "A", Edge::Fall, &s4, &v7, 2.0),
        driver_waveform("eclat_test_and2", "B", Edge::Fall, &s3, &v5, 3.0),
    ];
    m
}
