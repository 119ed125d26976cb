mod common;

use nuvtro::flow;
use nuvtro::kit::Kit;
use nuvtro::unseen;

// A point whose corner is reached by altering the shift sources of another corner's deck gives
// the figures of its own deck, and they differ from the deck corner's at the same slew and load.
#[test]
fn altered_corner_gives_its_own_decks_figures() {
    let kit = Kit::from_env().unwrap();
    let list = std::fs::read_to_string(common::root().join("tests/cases/unseen_points.csv")).unwrap();
    let points = unseen::parse_points(&list).unwrap();
    let at = |dvtn_mv: f64| {
        let found = points.iter().find(|p| p.cell == common::LIBRARY_CELLS[0] && !p.output_rising && p.dvtn_mv == dvtn_mv);
        found.unwrap().clone()
    };
    let (altered, deck) = (at(60.0), at(-20.0));
    assert_eq!((altered.slew, altered.load), (deck.slew, deck.load));

    // tt_vtn_m20 sorts first, so it holds the deck of the shared session
    let dir = common::scratch("unseen_sessions");
    let shared = flow::run_unseen(&kit, &[altered.clone(), deck], &common::cache(), &dir, &dir.join("shared")).unwrap();
    let own = flow::run_unseen(&kit, &[altered], &common::cache(), &dir, &dir.join("own")).unwrap();
    assert_eq!((shared.timing.sessions, own.timing.sessions), (1, 1));

    // An alter can move ngspice's waveform by up to about 1 uV, which is below the report's 0.1 fs.
    let (moved, alone) = (shared.outcomes[0].ngspice, own.outcomes[0].ngspice);
    for (a, b) in [(moved.delay, alone.delay), (moved.transition, alone.transition)] {
        assert!((a - b).abs() < 0.1e-15, "{moved:?} against {alone:?}");
    }
    let held = shared.outcomes[1].ngspice;
    assert!(moved.delay > held.delay * 1.02, "{moved:?} against {held:?}");
}
