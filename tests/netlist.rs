mod common;

use nuvtro::kit::Kit;
use nuvtro::netlist::{Shift, aged_subckt, kit_subckt};

const SHIFT_CORNERS: [&str; 8] =
    ["tt_vtn_m80", "tt_vtn_m40", "tt_vtn_p40", "tt_vtn_p80", "tt_vtp_m80", "tt_vtp_m40", "tt_vtp_p40", "tt_vtp_p80"];

struct Transistor {
    name: String,
    gate: String,
    pfet: bool,
}

// Read from the kit's own lines, apart from the writer, so that a writer that misses some
// transistors (inner stages, stacks) cannot agree with itself here.
fn transistors(subckt: &str) -> Vec<Transistor> {
    subckt
        .lines()
        .map(|line| line.split_whitespace().collect::<Vec<_>>())
        .filter(|words| words.len() > 5 && words[0].starts_with(['X', 'x']))
        .map(|words| Transistor { name: words[0].to_string(), gate: words[2].to_string(), pfet: words[5].contains("pfet") })
        .collect()
}

// Every transistor of the shifted type carries exactly one source of the corner's value in
// series with its gate, oriented to weaken it for a positive shift, and no other transistor
// carries one, in every cell of the library at every shift corner.
#[test]
fn every_transistor_of_the_shifted_type_gets_one_source() {
    let kit = Kit::from_env().unwrap();
    let text = std::fs::read_to_string(kit.cell_spice().unwrap()).unwrap();
    for cell in common::LIBRARY_CELLS {
        let plain = kit_subckt(&text, cell).unwrap();
        let devices = transistors(&plain);
        assert!(devices.iter().any(|d| d.pfet) && devices.iter().any(|d| !d.pfet), "{cell}");
        for corner in SHIFT_CORNERS {
            let shift = Shift::from_corner(corner).unwrap();
            let aged = aged_subckt(&plain, &shift).unwrap();
            let sources: Vec<Vec<&str>> =
                aged.lines().map(|l| l.split_whitespace().collect::<Vec<_>>()).filter(|w| w.first().is_some_and(|n| n.starts_with('V'))).collect();
            let aged_devices = transistors(&aged);
            assert_eq!(aged_devices.len(), devices.len(), "{cell} at {corner}");
            let mut shifted = 0;
            for (plain_device, aged_device) in devices.iter().zip(&aged_devices) {
                assert_eq!(plain_device.name, aged_device.name);
                let mv = if plain_device.pfet { shift.dvtp_mv } else { shift.dvtn_mv };
                let own: Vec<&Vec<&str>> = sources.iter().filter(|w| w[0] == format!("Vvt_{}", plain_device.name)).collect();
                if mv == 0.0 {
                    assert!(own.is_empty(), "{cell} at {corner}: {} is not of the shifted type", plain_device.name);
                    assert_eq!(aged_device.gate, plain_device.gate);
                    continue;
                }
                shifted += 1;
                assert_eq!(own.len(), 1, "{cell} at {corner}: {} needs one source", plain_device.name);
                let source = own[0];
                let internal = aged_device.gate.as_str();
                assert_ne!(internal, plain_device.gate, "{cell} at {corner}: {} gate not moved", plain_device.name);
                // NFET: V(G) - V(internal) = shift; PFET: V(internal) - V(G) = shift
                let (plus, minus) = if plain_device.pfet { (internal, plain_device.gate.as_str()) } else { (plain_device.gate.as_str(), internal) };
                assert_eq!((source[1], source[2], source[3]), (plus, minus, "DC"), "{cell} at {corner}: {source:?}");
                let volts: f64 = source[4].parse().unwrap();
                assert_eq!(volts, mv / 1000.0, "{cell} at {corner}: {source:?}");
            }
            assert_eq!(sources.len(), shifted, "{cell} at {corner}: sources on no transistor");
        }
    }
}
