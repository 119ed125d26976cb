use std::fs;
use std::path::{Path, PathBuf};

use nuvtro::kit::Kit;
use nuvtro::liberty::{Cell, PgPin, Pin, Table, Timing, merge_library, write_cell};
use nuvtro::physics::{self, CORNERS, Channels, Corner, Device};

const LIBRARY: &str = "nuvtro_fixture";

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/physics")
        .join(name)
}

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("physics").join(name);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

// FIXTURE LIBRARIES

// (cell, input, output, single stage, slews, loads); the axis lengths are odd and even in turn
const ARCS: [(&str, &str, &str, bool, &[f64], &[f64]); 4] = [
    (
        "fixture_inv",
        "A",
        "Y",
        true,
        &[0.01, 0.1, 0.6],
        &[0.0005, 0.002, 0.008, 0.03],
    ),
    (
        "fixture_nand2",
        "A",
        "Y",
        true,
        &[0.01, 0.04, 0.15, 0.5],
        &[0.0005, 0.003, 0.012, 0.04, 0.1],
    ),
    (
        "fixture_nand2",
        "B",
        "Y",
        true,
        &[0.01, 0.03, 0.1, 0.3, 1.2],
        &[0.0005, 0.004, 0.02, 0.09],
    ),
    (
        "fixture_buf",
        "A",
        "X",
        false,
        &[0.01, 0.08, 0.4, 1.5],
        &[0.001, 0.01, 0.1],
    ),
];

/// Derate of one table entry: (corner, cell, input, rise, slew index, load index).
type Model = dyn Fn(&Corner, &str, &str, bool, usize, usize) -> f64;

/// Derates that keep every rule. A single-stage arc moves the edge its shifted device pulls
/// by 2 ‰/mV and the other by 0.3 ‰/mV. The buffer moves the other edge more, which would
/// break the edge rule if the buffer were taken for one stage.
fn physical(corner: &Corner, cell: &str, _input: &str, rise: bool, slew: usize, load: usize) -> f64 {
    let pulled = rise == (corner.device == Device::Pfet);
    let single = cell != "fixture_buf";
    let per_mv = match (pulled, single) {
        (true, true) | (false, false) => 0.002,
        _ => 0.0003,
    };
    let spread = 1.0 + 0.05 * slew as f64 + 0.007 * load as f64;
    1.0 + corner.shift_mv as f64 * per_mv * spread
}

// entries 0.02 + 0.1 s + 3 c + 7 s c, scaled apart per cell and edge, so they all differ
fn fresh_entry(cell: &str, rise: bool, slew: f64, load: f64) -> f64 {
    let scale = match cell {
        "fixture_inv" => 1.0,
        "fixture_nand2" => 1.3,
        _ => 1.9,
    } * if rise { 1.0 } else { 0.8 };
    (0.02 + 0.1 * slew + 3.0 * load + 7.0 * slew * load) * scale
}

fn table(
    cell: &str,
    input: &str,
    rise: bool,
    slews: &[f64],
    loads: &[f64],
    corner: Option<&Corner>,
    model: &Model,
) -> Table {
    let values = slews
        .iter()
        .enumerate()
        .map(|(i, &s)| {
            loads
                .iter()
                .enumerate()
                .map(|(j, &c)| {
                    let derate = corner.map_or(1.0, |corner| model(corner, cell, input, rise, i, j));
                    fresh_entry(cell, rise, s, c) * derate
                })
                .collect()
        })
        .collect();
    Table {
        index_1: slews.to_vec(),
        index_2: loads.to_vec(),
        values,
    }
}

fn cells(corner: Option<&Corner>, model: &Model) -> Vec<Cell> {
    let mut cells: Vec<Cell> = Vec::new();
    for (cell, input, output, _, slews, loads) in ARCS {
        if !cells.iter().any(|c| c.name == cell) {
            let pg = |name: &str| PgPin {
                name: name.into(),
                voltage_name: name.into(),
                ..PgPin::default()
            };
            cells.push(Cell {
                name: cell.into(),
                area: 3.75,
                pg_pins: vec![pg("VGND"), pg("VPWR")],
                ..Cell::default()
            });
        }
        let found = cells.iter_mut().find(|c| c.name == cell).unwrap();
        let pin = |name: &str, direction: &str| Pin {
            name: name.into(),
            direction: direction.into(),
            related_power_pin: "VPWR".into(),
            related_ground_pin: "VGND".into(),
            ..Pin::default()
        };
        found.pins.push(pin(input, "input"));
        if !found.pins.iter().any(|p| p.name == output) {
            found.pins.push(pin(output, "output"));
        }
        let rise = table(cell, input, true, slews, loads, corner, model);
        let fall = table(cell, input, false, slews, loads, corner, model);
        let timing = Timing {
            related_pin: input.into(),
            timing_sense: if cell == "fixture_buf" {
                "positive_unate"
            } else {
                "negative_unate"
            }
            .into(),
            timing_type: "combinational".into(),
            rise_transition: Some(rise.clone()),
            fall_transition: Some(fall.clone()),
            cell_rise: Some(rise),
            cell_fall: Some(fall),
            ..Timing::default()
        };
        found
            .pins
            .iter_mut()
            .find(|p| p.name == output)
            .unwrap()
            .timing
            .push(timing);
    }
    cells
}

fn write_library(dir: &Path, corner: &str, cells: &[Cell]) {
    let path = physics::library_path(dir, LIBRARY, corner);
    let name = path.file_stem().unwrap().to_string_lossy().to_string();
    let header = format!(
        "library (\"{name}\") {{\n    delay_model : \"table_lookup\";\n    time_unit : \"1ns\";\n    capacitive_load_unit (1, \"pf\");\n"
    );
    let fragments: Vec<String> = cells.iter().map(|c| write_cell(c).unwrap()).collect();
    let fragments: Vec<&str> = fragments.iter().map(String::as_str).collect();
    fs::write(path, merge_library(&header, &fragments)).unwrap();
}

fn corner(name: &str) -> &'static Corner {
    CORNERS.iter().find(|c| c.name == name).unwrap()
}

/// The nine libraries in a fresh folder, each corner's cells passed through `edit`.
fn write_set(name: &str, model: &Model, edit: impl Fn(&str, &mut Vec<Cell>)) -> PathBuf {
    let dir = scratch(name);
    let mut fresh = cells(None, model);
    edit("tt", &mut fresh);
    write_library(&dir, "tt", &fresh);
    for corner in &CORNERS {
        let mut aged = cells(Some(corner), model);
        edit(corner.name, &mut aged);
        write_library(&dir, corner.name, &aged);
    }
    dir
}

fn run(dir: &Path) -> nuvtro::Result<physics::Check> {
    physics::run(dir, LIBRARY, &case("netlist"), &dir.join("out"))
}

fn timing_of<'a>(cells: &'a mut [Cell], cell: &str, input: &str) -> &'a mut Timing {
    let cell = cells.iter_mut().find(|c| c.name == cell).unwrap();
    cell.pins
        .iter_mut()
        .flat_map(|p| p.timing.iter_mut())
        .find(|t| t.related_pin == input)
        .unwrap()
}

fn broken(check: &physics::Check) -> Vec<String> {
    check
        .rows
        .iter()
        .filter(|r| !r.passes())
        .map(|r| format!("{} {} {} {}: {}", r.cell, r.arc, r.corner, r.rule.key(), r.verdict()))
        .collect()
}

// PASSING SET

#[test]
fn nine_libraries_that_keep_every_rule() {
    let dir = write_set("pass", &physical, |_, _| {});
    let check = run(&dir).unwrap();
    assert!(check.verdict().is_ok(), "{:?}", broken(&check));
    assert_eq!(check.arcs.len(), 4);
    // three single-stage arcs with edge and mean rows, one buffer arc with mean rows only
    assert_eq!(check.rows.len(), 3 * 16 + 8);
    let stages: Vec<(&str, bool)> = check.arcs.iter().map(|a| (a.cell.as_str(), a.single_stage)).collect();
    assert_eq!(
        stages,
        [
            ("fixture_inv", true),
            ("fixture_nand2", true),
            ("fixture_nand2", true),
            ("fixture_buf", false)
        ]
    );

    let text = fs::read_to_string(dir.join("out/derates.csv")).unwrap();
    let mut lines = text.lines();
    assert!(lines.next().unwrap().starts_with("# generated by nuvtro physics from "));
    assert_eq!(lines.next().unwrap(), physics::COLUMNS.join(","));
    assert_eq!(lines.count(), check.rows.len());

    let summary = physics::summary(&check);
    assert!(summary.contains("every rule holds"), "{summary}");
    assert!(summary.contains("vtn_m80") && summary.contains("vtp_p80"), "{summary}");
}

#[test]
fn middle_index_is_half_the_length_on_odd_and_even_axes() {
    let dir = write_set("middle", &physical, |_, _| {});
    let check = run(&dir).unwrap();
    for (cell, input, _, _, slews, loads) in ARCS {
        let label = format!("{input}->");
        let arc = check
            .arcs
            .iter()
            .find(|a| a.cell == cell && a.arc.starts_with(&label))
            .unwrap();
        // 3 slews pick index 1, 4 pick 2, 5 pick 2; 4 loads pick 2, 5 pick 2, 3 pick 1
        let (row, column) = (slews.len() / 2, loads.len() / 2);
        for (index, corner) in CORNERS.iter().enumerate() {
            let fastest = arc.fastest[index];
            let centre = arc.middle[index];
            assert_eq!(
                (fastest.slew, fastest.load),
                (slews[0], loads[column]),
                "{cell} {input}"
            );
            assert_eq!(
                (centre.slew, centre.load),
                (slews[row], loads[column]),
                "{cell} {input}"
            );
            let expected = physical(corner, cell, input, true, row, column);
            assert!(
                (centre.rise - expected).abs() < 1e-12,
                "{cell} {input} {}: {} against {expected}",
                corner.name,
                centre.rise
            );
            let expected = physical(corner, cell, input, false, 0, column);
            assert!(
                (fastest.fall - expected).abs() < 1e-12,
                "{cell} {input} {}",
                corner.name
            );
        }
    }
}

// ONE RULE BROKEN

#[test]
fn pulled_edge_equal_to_the_other_fails() {
    // at tt_vtn_p40 the inverter's fall moves exactly as its rise
    let model = |corner: &Corner, cell: &str, input: &str, rise: bool, slew: usize, load: usize| {
        if corner.name == "tt_vtn_p40" && cell == "fixture_inv" {
            physical(corner, cell, input, true, slew, load)
        } else {
            physical(corner, cell, input, rise, slew, load)
        }
    };
    let dir = write_set("edge", &model, |_, _| {});
    let check = run(&dir).unwrap();
    assert_eq!(
        broken(&check),
        ["fixture_inv A->Y tt_vtn_p40 edge: fall derate not above the rise derate"]
    );
    let message = check.verdict().unwrap_err().0;
    assert!(message.contains("1 rule broken in 1 of 56 rows"), "{message}");
    let text = fs::read_to_string(&check.csv).unwrap();
    assert!(text.contains("fixture_inv,A->Y,tt_vtn_p40,edge,0.01,0.008,"), "{text}");
    assert!(physics::summary(&check).contains("fall derate not above the rise derate"));
}

#[test]
fn flat_mean_step_fails() {
    // the buffer's mean at tt_vtp_p80 equals its mean at tt_vtp_p40
    let model = |corner: &Corner, cell: &str, input: &str, rise: bool, slew: usize, load: usize| {
        let at = if corner.name == "tt_vtp_p80" && cell == "fixture_buf" {
            self::corner("tt_vtp_p40")
        } else {
            corner
        };
        physical(at, cell, input, rise, slew, load)
    };
    let dir = write_set("mean", &model, |_, _| {});
    let check = run(&dir).unwrap();
    assert_eq!(
        broken(&check),
        ["fixture_buf A->X tt_vtp_p80 mean: mean not above the tt_vtp_p40 mean"]
    );
    assert!(check.verdict().unwrap_err().0.contains("1 rule broken"));
}

#[test]
fn shift_on_the_wrong_device_type_fails() {
    // every NFET shift moves the rise as a PFET shift would
    let model = |corner: &Corner, cell: &str, input: &str, rise: bool, slew: usize, load: usize| {
        let swapped = Corner {
            device: Device::Pfet,
            ..*corner
        };
        physical(&swapped, cell, input, rise, slew, load)
    };
    let dir = write_set("device", &model, |_, _| {});
    let check = run(&dir).unwrap();
    let rows = broken(&check);
    // three single-stage arcs at four NFET corners; the fall still moves past 1 and the means still rise
    assert_eq!(rows.len(), 12, "{rows:?}");
    assert!(
        rows.iter()
            .all(|r| r.contains("tt_vtn_") && r.contains(" edge: fall derate not ")),
        "{rows:?}"
    );
    assert!(
        check
            .verdict()
            .unwrap_err()
            .0
            .contains("12 rules broken in 12 of 56 rows")
    );
}

#[test]
fn inverted_shift_sign_fails() {
    let model = |corner: &Corner, cell: &str, input: &str, rise: bool, slew: usize, load: usize| {
        let inverted = Corner {
            shift_mv: -corner.shift_mv,
            ..*corner
        };
        physical(&inverted, cell, input, rise, slew, load)
    };
    let dir = write_set("sign", &model, |_, _| {});
    let check = run(&dir).unwrap();
    // every row breaks: above 1 and the step for the edges and means alike
    assert!(check.rows.iter().all(|r| !r.passes()));
    assert!(
        broken(&check)
            .iter()
            .any(|r| r == "fixture_buf A->X tt_vtp_p80 mean: mean not above 1; mean not above the tt_vtp_p40 mean")
    );
}

// INPUTS THAT CANNOT BE CHECKED

fn error(dir: &Path) -> String {
    run(dir).unwrap_err().0
}

#[test]
fn missing_library_names_its_path() {
    let dir = write_set("missing_library", &physical, |_, _| {});
    fs::remove_file(dir.join("nuvtro_fixture_vtp_m40.lib")).unwrap();
    let message = error(&dir);
    assert!(message.contains("nuvtro_fixture_vtp_m40.lib"), "{message}");
}

#[test]
fn garbled_library_names_its_path_and_line() {
    let dir = write_set("garbled", &physical, |_, _| {});
    // a library cut off inside a values row, as an interrupted write leaves it
    fs::copy(case("garbled.lib"), dir.join("nuvtro_fixture_vtp_p40.lib")).unwrap();
    let message = error(&dir);
    assert!(
        message.contains("nuvtro_fixture_vtp_p40.lib: liberty line 14: string is never closed"),
        "{message}"
    );
}

#[test]
fn cell_missing_at_one_corner_fails() {
    let dir = write_set("missing_cell", &physical, |corner, cells| {
        if corner == "tt_vtn_m80" {
            cells.retain(|c| c.name != "fixture_nand2");
        }
    });
    let message = error(&dir);
    assert!(
        message.contains("cell fixture_nand2 is in the tt library but not at tt_vtn_m80"),
        "{message}"
    );
}

#[test]
fn extra_cell_at_one_corner_fails() {
    let dir = write_set("extra_cell", &physical, |corner, cells| {
        if corner == "tt_vtp_p80" {
            let mut extra = cells[0].clone();
            extra.name = "fixture_extra".into();
            cells.push(extra);
        }
    });
    let message = error(&dir);
    assert!(
        message.contains("cell fixture_extra is at tt_vtp_p80") && message.contains("not in the tt library"),
        "{message}"
    );
}

#[test]
fn differing_axes_fail() {
    let dir = write_set("axes", &physical, |corner, cells| {
        if corner == "tt_vtn_p80" {
            let timing = timing_of(cells, "fixture_buf", "A");
            for table in [&mut timing.cell_rise, &mut timing.cell_fall] {
                table.as_mut().unwrap().index_2[1] = 0.02;
            }
        }
    });
    let message = error(&dir);
    assert!(
        message.contains("fixture_buf arc A->X") && message.contains("axes differ between tt and tt_vtn_p80"),
        "{message}"
    );
}

#[test]
fn missing_delay_table_fails() {
    let dir = write_set("no_fall", &physical, |corner, cells| {
        if corner == "tt_vtp_m80" {
            timing_of(cells, "fixture_inv", "A").cell_fall = None;
        }
    });
    let message = error(&dir);
    assert!(
        message.contains("fixture_inv arc A->Y") && message.contains("no cell_fall table at tt_vtp_m80"),
        "{message}"
    );
}

#[test]
fn zero_tt_entry_fails() {
    let dir = write_set("zero", &physical, |corner, cells| {
        if corner == "tt" {
            timing_of(cells, "fixture_nand2", "B")
                .cell_rise
                .as_mut()
                .unwrap()
                .values[2][2] = 0.0;
        }
    });
    let message = error(&dir);
    assert!(
        message.contains("fixture_nand2 arc B->Y") && message.contains("tt entry is zero"),
        "{message}"
    );
}

#[test]
fn missing_netlist_fails() {
    let dir = write_set("netlist", &physical, |_, _| {});
    let message = physics::run(&dir, LIBRARY, &case("nokit"), &dir.join("out"))
        .unwrap_err()
        .0;
    assert!(message.contains("nokit/fixture_inv.spice"), "{message}");
}

// SINGLE-STAGE ARCS OF KIT CELLS

#[test]
fn single_stage_arcs_of_kit_cells() {
    let kit = Kit::from_env().unwrap();
    let text = fs::read_to_string(kit.cell_spice().unwrap()).unwrap();
    let cell = |name: &str| Channels::parse(&text, name).unwrap();

    let nand = cell("sky130_fd_sc_hd__nand2_1");
    assert!(nand.single_stage("A", "Y").unwrap());
    assert!(nand.single_stage("B", "Y").unwrap());
    let mut region = nand.region("Y").unwrap();
    region.sort();
    assert_eq!(region, ["a_113_47#", "y"]);

    for inverter in [
        "sky130_fd_sc_hd__lpflow_clkinvkapwr_1",
        "sky130_fd_sc_hd__lpflow_clkinvkapwr_4",
    ] {
        assert!(cell(inverter).single_stage("A", "Y").unwrap(), "{inverter}");
    }
    for buffer in ["sky130_fd_sc_hd__lpflow_clkbufkapwr_8", "sky130_fd_sc_hd__buf_1"] {
        assert!(!cell(buffer).single_stage("A", "X").unwrap(), "{buffer}");
    }
    // SLEEP gates the output stack directly, A only through the inner inverter
    let isolation = cell("sky130_fd_sc_hd__lpflow_isobufsrc_2");
    assert!(isolation.single_stage("SLEEP", "X").unwrap());
    assert!(!isolation.single_stage("A", "X").unwrap());
}

#[test]
fn single_stage_arcs_of_the_fixture_netlists() {
    let read = |cell: &str| Channels::read(&case("netlist").join(format!("{cell}.spice")), cell).unwrap();
    assert!(read("fixture_inv").single_stage("A", "Y").unwrap());
    assert!(read("fixture_nand2").single_stage("B", "Y").unwrap());
    assert!(!read("fixture_buf").single_stage("A", "X").unwrap());
}
