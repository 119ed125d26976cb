use std::fs;
use std::path::{Path, PathBuf};

use crate::error::Result;
use crate::spice::{number, strip_comment, words};
use crate::{bail, err};

/// Threshold shift of each device type in mV. A positive value weakens the device.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Shift {
    pub dvtn_mv: f64,
    pub dvtp_mv: f64,
}

impl Shift {
    pub const FRESH: Shift = Shift { dvtn_mv: 0.0, dvtp_mv: 0.0 };

    /// Read `tt`, `tt_vtn_p80`, `tt_vtp_m60` or `tt_vtn_p20_vtp_m60`.
    pub fn from_corner(name: &str) -> Result<Shift> {
        let garbled = || err!("'{name}' is not a corner name (tt, tt_vtn_p80, tt_vtp_m40, tt_vtn_p20_vtp_m60)");
        let Some(rest) = name.strip_prefix("tt") else {
            return Err(garbled());
        };
        let mut shift = Shift::FRESH;
        let mut rest = rest;
        for (tag, slot) in [("_vtn_", &mut shift.dvtn_mv), ("_vtp_", &mut shift.dvtp_mv)] {
            let Some(after) = rest.strip_prefix(tag) else {
                continue;
            };
            let sign = match after.as_bytes().first() {
                Some(b'p') => 1.0,
                Some(b'm') => -1.0,
                _ => return Err(garbled()),
            };
            let digits: &str = &after[1..after.find('_').unwrap_or(after.len())];
            let canonical =
                !digits.is_empty() && !digits.starts_with('0') && digits.bytes().all(|b| b.is_ascii_digit());
            if !canonical || digits.len() > 6 {
                return Err(garbled());
            }
            *slot = sign * digits.parse::<f64>().map_err(|_| garbled())?;
            rest = &after[1 + digits.len()..];
        }
        if !rest.is_empty() {
            return Err(garbled());
        }
        Ok(shift)
    }

    /// The corner name. Shifts must be whole millivolts.
    pub fn corner(&self) -> Result<String> {
        let mut name = String::from("tt");
        for (tag, mv) in [("vtn", self.dvtn_mv), ("vtp", self.dvtp_mv)] {
            if !mv.is_finite() || mv.fract() != 0.0 || mv.abs() > 999_999.0 {
                bail!("a shift of {mv} mV has no corner name, names take whole millivolts");
            }
            if mv != 0.0 {
                let sign = if mv > 0.0 { 'p' } else { 'm' };
                name.push_str(&format!("_{tag}_{sign}{}", mv.abs() as u64));
            }
        }
        Ok(name)
    }
}

/// The kit's `.subckt CELL` ... `.ends` text, as it stands in the kit file.
pub fn kit_subckt(kit_spice_text: &str, cell: &str) -> Result<String> {
    let mut found: Option<String> = None;
    let mut open: Option<String> = None;
    for line in kit_spice_text.lines() {
        let mut fields = line.split_whitespace();
        let first = fields.next().unwrap_or("").to_ascii_lowercase();
        if let Some(text) = open.as_mut() {
            text.push_str(line.trim_end());
            text.push('\n');
            if first == ".ends" {
                if found.is_some() {
                    bail!("cell '{cell}' is defined twice in the kit netlist");
                }
                found = open.take();
            }
            continue;
        }
        if first == ".subckt" && fields.next().is_some_and(|n| n.eq_ignore_ascii_case(cell)) {
            open = Some(format!("{}\n", line.trim_end()));
        }
    }
    if open.is_some() {
        bail!("cell '{cell}' has no .ends in the kit netlist");
    }
    found.ok_or_else(|| err!("cell '{cell}' is not in the kit netlist"))
}

struct Device {
    words: Vec<String>,
    pfet: bool,
}

fn read_device(text: &str) -> Result<Device> {
    let words = words(text);
    if !words[0].starts_with(['x', 'X']) {
        bail!("unknown element, only kit transistors are expected in a cell");
    }
    let Some(split) = words.iter().position(|w| w.contains('=')) else {
        bail!("garbled transistor line, no w= and l=");
    };
    if split != 6 {
        bail!("garbled transistor line, expected name, drain, gate, source, body and model");
    }
    let model = words[5].to_ascii_lowercase();
    let pfet = match model.strip_prefix("sky130_fd_pr__") {
        Some(kind) if kind.contains("pfet") => true,
        Some(kind) if kind.contains("nfet") => false,
        _ => bail!("unknown element '{}', neither a kit NFET nor a kit PFET", words[5]),
    };
    for word in &words[6..] {
        let value = word.split_once('=').map(|(k, v)| (k, number(v)));
        if !matches!(value, Some((key, Ok(_))) if !key.is_empty()) {
            bail!("garbled transistor parameter '{word}'");
        }
    }
    Ok(Device { words, pfet })
}

/// Volts from mV, in the shortest form that reads back exactly (80 gives 0.08).
fn volts(mv: f64) -> String {
    format!("{}", mv / 1000.0)
}

/// Header words and numbered body lines of a subcircuit, continuations joined, comments
/// and `.ends` left out.
fn logical_lines(subckt: &str) -> Result<(Vec<String>, Vec<(usize, String)>)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in subckt.lines().enumerate() {
        let body = strip_comment(raw).trim();
        if body.is_empty() || body.starts_with('*') {
            continue;
        }
        match (body.strip_prefix('+'), lines.last_mut()) {
            (Some(more), Some((_, last))) => {
                last.push(' ');
                last.push_str(more.trim());
            }
            (Some(_), None) => bail!("netlist line {}: continuation with no line to continue: {raw}", index + 1),
            (None, _) => lines.push((index + 1, body.to_string())),
        }
    }

    let Some(((_, header), rest)) = lines.split_first() else {
        bail!("empty subcircuit text");
    };
    let header_words = words(header);
    if header_words.len() < 2 || !header_words[0].eq_ignore_ascii_case(".subckt") {
        bail!("netlist line 1: expected .subckt NAME PORTS: {header}");
    }
    let Some(((_, ends), body)) = rest.split_last() else {
        bail!("subcircuit '{}' has no .ends", header_words[1]);
    };
    if !ends.split_whitespace().next().is_some_and(|w| w.eq_ignore_ascii_case(".ends")) {
        bail!("subcircuit '{}' does not end with .ends: {ends}", header_words[1]);
    }
    Ok((header_words, body.to_vec()))
}

/// One transistor of a cell, with its nodes as the netlist names them.
#[derive(Clone, Debug, PartialEq)]
pub struct Transistor {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub pfet: bool,
}

/// Ports and transistors of a subcircuit. The shift sources that `aged_subckt` adds are passed
/// over, so the gate of a shifted transistor is its internal node.
pub fn transistors(subckt: &str) -> Result<(Vec<String>, Vec<Transistor>)> {
    let (header_words, body) = logical_lines(subckt)?;
    let mut found = Vec::new();
    for (number, text) in &body {
        if text.starts_with("Vvt_") {
            continue;
        }
        let device = read_device(text).map_err(|e| err!("netlist line {number}: {e}: {text}"))?;
        let node = |at: usize| device.words[at].clone();
        found.push(Transistor { name: node(0), drain: node(1), gate: node(2), source: node(3), pfet: device.pfet });
    }
    Ok((header_words[2..].to_vec(), found))
}

/// The cell with a series gate source on every shifted transistor, under the kit's name and ports.
pub fn aged_subckt(subckt: &str, shift: &Shift) -> Result<String> {
    if !shift.dvtn_mv.is_finite() || !shift.dvtp_mv.is_finite() {
        bail!("shift {shift:?} is not finite");
    }
    let (header_words, body) = logical_lines(subckt)?;

    // DEVICES AND SOURCES
    let mut out = format!("{}\n", header_words.join(" "));
    for (number, text) in &body {
        let device = read_device(text).map_err(|e| err!("netlist line {number}: {e}: {text}"))?;
        let mv = if device.pfet { shift.dvtp_mv } else { shift.dvtn_mv };
        let mut words = device.words;
        if mv != 0.0 {
            let (name, gate) = (words[0].clone(), words[2].clone());
            let internal = format!("{gate}_vt{name}");
            if device.pfet {
                out.push_str(&format!("Vvt_{name} {internal} {gate} DC {}\n", volts(mv)));
            } else {
                out.push_str(&format!("Vvt_{name} {gate} {internal} DC {}\n", volts(mv)));
            }
            words[2] = internal;
        }
        out.push_str(&words.join(" "));
        out.push('\n');
    }
    out.push_str(".ends\n");
    Ok(out)
}

/// Words of a shift source line (`Vvt_X0 A_vtX0 A DC -0.02`), or None for any other line.
fn shift_source(text: &str) -> Option<Vec<String>> {
    let words = words(text);
    let shaped = words.len() == 5 && words[0].starts_with("Vvt_") && words[3].eq_ignore_ascii_case("dc");
    (shaped && number(&words[4]).is_ok()).then_some(words)
}

/// Names and DC values of the shift sources of `other`. It must be `deck` with other DC values
/// on those sources and nothing else changed, because an ngspice session that loaded `deck` is
/// altered to `other` by them.
pub fn shift_sources(deck: &str, other: &str) -> Result<Vec<(String, String)>> {
    let (deck_header, deck_body) = logical_lines(deck)?;
    let (other_header, other_body) = logical_lines(other)?;
    if deck_header != other_header {
        bail!("subcircuit lines differ: '{}' against '{}'", deck_header.join(" "), other_header.join(" "));
    }
    if deck_body.len() != other_body.len() {
        bail!("{} lines in the subcircuit against {}", deck_body.len(), other_body.len());
    }

    let mut sources = Vec::new();
    for ((number, first), (_, second)) in deck_body.iter().zip(&other_body) {
        match (shift_source(first), shift_source(second)) {
            (Some(a), Some(b)) if a[..4] == b[..4] => sources.push((b[0].clone(), b[4].clone())),
            _ if words(first) == words(second) => {}
            _ => bail!("netlist line {number} differs in more than a shift source's DC value: '{first}' against '{second}'"),
        }
    }
    Ok(sources)
}

/// Where the aged netlist of a cell at a shift is kept under the build folder.
pub fn netlist_path(build: &Path, cell: &str, shift: &Shift) -> Result<PathBuf> {
    Ok(build.join("netlist").join(shift.corner()?).join(format!("{cell}.spice")))
}

/// Write the aged netlist of one cell. The file is written beside its target and renamed,
/// so an interrupted run leaves no partial netlist.
pub fn write_netlist(kit: &Path, cell: &str, shift: &Shift, out: &Path) -> Result<()> {
    let text = fs::read_to_string(kit).map_err(|e| err!("cannot read the kit netlist {}: {e}", kit.display()))?;
    let aged = aged_subckt(&kit_subckt(&text, cell)?, shift)?;
    let corner = shift.corner()?;
    let content = format!(
        "* {cell} at {corner}, generated by nuvtro from the kit netlist {} with dVtn = {} mV and dVtp = {} mV\n{aged}",
        kit.display(),
        shift.dvtn_mv,
        shift.dvtp_mv
    );
    write_atomic(out, &content)
}

pub(crate) fn write_atomic(path: &Path, content: &str) -> Result<()> {
    let Some(name) = path.file_name() else {
        bail!("cannot write to {}, it names no file", path.display());
    };
    let folder = match path.parent() {
        Some(p) if !p.as_os_str().is_empty() => p.to_path_buf(),
        _ => PathBuf::from("."),
    };
    fs::create_dir_all(&folder).map_err(|e| err!("cannot create {}: {e}", folder.display()))?;
    let temporary = folder.join(format!(".{}.{}.tmp", name.to_string_lossy(), std::process::id()));
    let written = fs::write(&temporary, content).and_then(|_| fs::rename(&temporary, path));
    if let Err(e) = written {
        let _ = fs::remove_file(&temporary);
        bail!("cannot write {}: {e}", path.display());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const NAND: &str = "\
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
";

    #[test]
    fn corner_names_round_trip() {
        let cases = [
            ("tt", 0.0, 0.0),
            ("tt_vtn_p80", 80.0, 0.0),
            ("tt_vtn_m40", -40.0, 0.0),
            ("tt_vtp_p20", 0.0, 20.0),
            ("tt_vtp_m60", 0.0, -60.0),
            ("tt_vtn_p20_vtp_m60", 20.0, -60.0),
            ("tt_vtn_m5_vtp_p100", -5.0, 100.0),
        ];
        for (name, n, p) in cases {
            let shift = Shift::from_corner(name).unwrap();
            assert_eq!(shift, Shift { dvtn_mv: n, dvtp_mv: p }, "{name}");
            assert_eq!(shift.corner().unwrap(), name);
        }
    }

    #[test]
    fn garbled_corner_names_fail() {
        for name in [
            "",
            "ss",
            "TT",
            "tt_",
            "tt_vtn_80",
            "tt_vtn_p",
            "tt_vtn_p0",
            "tt_vtn_p080",
            "tt_vtn_x80",
            "tt_vtp_m20_vtn_p20",
            "tt_vtn_p20_",
            "tt_vtn_p2.5",
            "tt_vtn_p20_vtn_p20",
            "tt_vtq_p20",
            "ff_vtn_p20",
            "tt_vtn_p20x",
            "tt_vtn_p1234567",
        ] {
            assert!(Shift::from_corner(name).is_err(), "'{name}' was read as a corner");
        }
    }

    #[test]
    fn fractional_shift_has_no_corner() {
        assert!(Shift { dvtn_mv: 37.5, dvtp_mv: 0.0 }.corner().is_err());
        assert!(Shift { dvtn_mv: 0.0, dvtp_mv: f64::NAN }.corner().is_err());
        assert_eq!(Shift { dvtn_mv: -0.0, dvtp_mv: 0.0 }.corner().unwrap(), "tt");
    }

    #[test]
    fn kit_subckt_extracts_one_cell() {
        let text = format!(
            "* header\n.subckt other A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n\n{NAND}\n* tail\n"
        );
        assert_eq!(kit_subckt(&text, "sky130_fd_sc_hd__nand2_1").unwrap(), NAND);
        assert!(kit_subckt(&text, "sky130_fd_sc_hd__nand2").unwrap_err().0.contains("not in the kit"));
        assert!(kit_subckt(&format!("{NAND}{NAND}"), "sky130_fd_sc_hd__nand2_1").is_err());
        assert!(
            kit_subckt(".subckt sky130_fd_sc_hd__nand2_1 A\nX0 a b c d e w=1 l=1\n", "sky130_fd_sc_hd__nand2_1")
                .is_err()
        );
    }

    #[test]
    fn fresh_netlist_has_no_sources() {
        let aged = aged_subckt(NAND, &Shift::FRESH).unwrap();
        assert_eq!(aged, NAND);
    }

    #[test]
    fn nfet_shift_on_nand2() {
        let aged = aged_subckt(NAND, &Shift { dvtn_mv: 80.0, dvtp_mv: 0.0 }).unwrap();
        let sources: Vec<&str> = aged.lines().filter(|l| l.starts_with('V')).collect();
        assert_eq!(sources, ["Vvt_X2 B B_vtX2 DC 0.08", "Vvt_X3 A A_vtX3 DC 0.08"]);
        assert!(aged.contains("\nX2 VGND B_vtX2 a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"));
        assert!(aged.contains("\nX3 a_113_47# A_vtX3 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"));
        assert!(aged.contains("\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"));
        assert!(aged.starts_with(".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n"));
    }

    #[test]
    fn pfet_shift_on_nand2() {
        let aged = aged_subckt(NAND, &Shift { dvtn_mv: 0.0, dvtp_mv: -20.0 }).unwrap();
        let sources: Vec<&str> = aged.lines().filter(|l| l.starts_with('V')).collect();
        assert_eq!(sources, ["Vvt_X0 A_vtX0 A DC -0.02", "Vvt_X1 B_vtX1 B DC -0.02"]);
    }

    #[test]
    fn both_shifts_and_continuations() {
        let text = "* cell\n.subckt cell A Y VDD VSS\nXa Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt\n+ w=1e+06u l=150000u ; wide\nXb Y A VSS VSS sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u\n.ends cell\n";
        let aged = aged_subckt(text, &Shift { dvtn_mv: 60.0, dvtp_mv: 40.0 }).unwrap();
        assert_eq!(
            aged,
            ".subckt cell A Y VDD VSS\nVvt_Xa A_vtXa A DC 0.04\nXa Y A_vtXa VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
             Vvt_Xb A A_vtXb DC 0.06\nXb Y A_vtXb VSS VSS sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u\n.ends\n"
        );
    }

    #[test]
    fn bad_netlist_lines_fail() {
        let cases = [
            ("X0 Y A VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u", "garbled transistor line"),
            ("X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt", "no w= and l="),
            ("X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=15x.0u", "garbled transistor parameter"),
            ("X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w= l=150000u", "garbled transistor parameter"),
            ("XD0 VNB A VNB VNB sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=1", "unknown element"),
            ("R1 Y A 1k", "unknown element"),
            ("C1 Y VGND 1f", "unknown element"),
            (".param x=1", "unknown element"),
        ];
        for (line, expect) in cases {
            let text = format!(".subckt cell A Y VGND VNB VPB VPWR\n{line}\n.ends\n");
            let e = aged_subckt(&text, &Shift { dvtn_mv: 80.0, dvtp_mv: 0.0 }).unwrap_err();
            assert!(e.0.contains(expect) && e.0.contains("netlist line 2") && e.0.contains(line), "{line}: {e}");
        }
        assert!(aged_subckt("", &Shift::FRESH).is_err());
        assert!(aged_subckt("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", &Shift::FRESH).is_err());
        assert!(aged_subckt(".subckt cell A\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n", &Shift::FRESH).is_err());
        assert!(aged_subckt(NAND, &Shift { dvtn_mv: f64::INFINITY, dvtp_mv: 0.0 }).is_err());
    }

    #[test]
    fn transistors_of_plain_and_aged_cells() {
        let (ports, plain) = transistors(NAND).unwrap();
        assert_eq!(ports, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(plain.len(), 4);
        assert_eq!(
            plain[2],
            Transistor { name: "X2".into(), drain: "VGND".into(), gate: "B".into(), source: "a_113_47#".into(), pfet: false }
        );
        assert!(plain[0].pfet && plain[1].pfet && !plain[3].pfet);
        let aged = aged_subckt(NAND, &Shift { dvtn_mv: 0.0, dvtp_mv: 40.0 }).unwrap();
        let (_, shifted) = transistors(&aged).unwrap();
        assert_eq!(shifted.len(), 4);
        assert_eq!(shifted[0].gate, "A_vtX0");
        assert_eq!(shifted[2], plain[2]);
        assert!(transistors(".subckt cell A Y\nR1 A Y 1k\n.ends\n").is_err());
    }

    #[test]
    fn corners_of_one_type_differ_in_source_values_only() {
        let at = |dvtn_mv: f64, dvtp_mv: f64| {
            let shift = Shift { dvtn_mv, dvtp_mv };
            format!("* nand2_1 at {}\n{}", shift.corner().unwrap(), aged_subckt(NAND, &shift).unwrap())
        };
        let expected = [("Vvt_X2".to_string(), "0.06".to_string()), ("Vvt_X3".to_string(), "0.06".to_string())];
        assert_eq!(shift_sources(&at(-20.0, 0.0), &at(60.0, 0.0)).unwrap(), expected);
        assert_eq!(shift_sources(&at(60.0, 0.0), &at(60.0, 0.0)).unwrap(), expected);
        assert_eq!(shift_sources(&at(0.0, -60.0), &at(0.0, 20.0)).unwrap()[1], ("Vvt_X1".to_string(), "0.02".to_string()));
        assert_eq!(shift_sources(NAND, NAND).unwrap(), []);

        // the other device type, or none, is another deck
        for (deck, other) in [(at(20.0, 0.0), at(0.0, 20.0)), (at(0.0, 20.0), at(20.0, 0.0)), (at(20.0, 0.0), NAND.to_string())] {
            assert!(shift_sources(&deck, &other).is_err(), "{other}");
        }
    }

    #[test]
    fn any_other_netlist_difference_fails() {
        let deck = aged_subckt(NAND, &Shift { dvtn_mv: 20.0, dvtp_mv: 0.0 }).unwrap();
        let cases = [
            ("w=650000u l=150000u\nVvt_X3", "w=650001u l=150000u\nVvt_X3", "netlist line 5"),
            ("Vvt_X3 A A_vtX3 DC 0.02", "Vvt_X3 B A_vtX3 DC 0.06", "netlist line 6"),
            ("Vvt_X3 A A_vtX3 DC 0.02", "Vvt_X3 A A_vtX3 DC 0.0x6", "netlist line 6"),
            ("Vvt_X3 A A_vtX3 DC 0.02", "Vvt_X3 A A_vtX3 0.06", "netlist line 6"),
            ("Vvt_X3 A A_vtX3 DC 0.02", "Vvt_X3 A A_vtX3 DC 0.06 AC 1", "netlist line 6"),
            ("nand2_1 A B", "nand2_1 B A", "subcircuit lines differ"),
            ("Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends", "Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\nC1 Y VGND 1f\n.ends", "6 lines in the subcircuit against 7"),
        ];
        for (from, to, expect) in cases {
            assert!(deck.contains(from), "{from}");
            let other = deck.replace(from, to);
            let e = shift_sources(&deck, &other).unwrap_err();
            assert!(e.0.contains(expect), "{to}: {e}");
            assert!(shift_sources(&other, &deck).is_err(), "{to}");
        }
        assert!(shift_sources(&deck, "").is_err());
        assert!(shift_sources(&deck, &deck.replace(".ends\n", "")).is_err());
    }

    #[test]
    fn volts_are_short_and_exact() {
        assert_eq!(volts(80.0), "0.08");
        assert_eq!(volts(-20.0), "-0.02");
        assert_eq!(volts(60.0), "0.06");
        assert_eq!(volts(10.0), "0.01");
        assert_eq!(volts(-40.0), "-0.04");
    }

    #[test]
    fn write_and_missing_kit() {
        let dir = std::env::temp_dir().join(format!("nuvtro-netlist-{}", std::process::id()));
        let kit = dir.join("kit.spice");
        fs::create_dir_all(&dir).unwrap();
        fs::write(&kit, NAND).unwrap();
        let shift = Shift { dvtn_mv: 40.0, dvtp_mv: 0.0 };
        let out = netlist_path(&dir.join("build"), "sky130_fd_sc_hd__nand2_1", &shift).unwrap();
        assert!(out.ends_with("build/netlist/tt_vtn_p40/sky130_fd_sc_hd__nand2_1.spice"));
        write_netlist(&kit, "sky130_fd_sc_hd__nand2_1", &shift, &out).unwrap();
        let text = fs::read_to_string(&out).unwrap();
        assert!(text.starts_with("* sky130_fd_sc_hd__nand2_1 at tt_vtn_p40, generated by nuvtro from the kit netlist"));
        assert_eq!(fs::read_dir(out.parent().unwrap()).unwrap().count(), 1);

        let missing = write_netlist(&dir.join("absent.spice"), "sky130_fd_sc_hd__nand2_1", &shift, &out).unwrap_err();
        assert!(missing.0.contains("cannot read the kit netlist") && missing.0.contains("absent.spice"), "{missing}");
        let unknown = write_netlist(&kit, "sky130_fd_sc_hd__nokit_1", &shift, &out).unwrap_err();
        assert!(unknown.0.contains("not in the kit"), "{unknown}");
        fs::remove_dir_all(&dir).unwrap();
    }
}
