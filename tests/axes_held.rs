mod common;

use nuvtro::axes;

/// Corners refined together, as the Makefile's REFINED lists them.
const REFINED: usize = 5;

/// Every midpoint and centre of the final grid of every arc was held at every refined corner,
/// as the axes file that `make` left says.
#[test]
fn every_midpoint_and_centre_of_every_final_grid_was_held() {
    let mut total = 0;
    for cell in common::LIBRARY_CELLS {
        let path = common::root().join("build/axes").join(format!("{cell}.axes"));
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}; run make first", path.display()));
        let grids = axes::read_axes(&text).unwrap();
        let held = axes::read_held(&text).unwrap();
        assert_eq!(held.keys().collect::<Vec<_>>(), grids.keys().collect::<Vec<_>>(), "{cell}");
        for (arc, (slews, loads)) in &grids {
            let (count, corners) = held[arc];
            assert_eq!(corners, REFINED, "{cell} {}->{}", arc.0, arc.1);
            let wanted = REFINED * axes::midpoints_and_centres(slews.len(), loads.len());
            assert_eq!(count, wanted, "{cell} {}->{}: {}x{} grid", arc.0, arc.1, slews.len(), loads.len());
            total += count;
        }
    }
    println!("{total} midpoints and centres held over {REFINED} corners");
}
