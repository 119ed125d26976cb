mod common;

use nuvtro::flow;
use nuvtro::kit::Kit;
use nuvtro::unseen;

// The committed list is what its generator writes from the shipped grids.
#[test]
fn committed_unseen_points_match_their_generator() {
    let kit = Kit::from_env().unwrap();
    let committed_path = common::root().join("tests/cases/unseen_points.csv");
    let committed = std::fs::read_to_string(&committed_path).unwrap();
    let points = unseen::parse_points(&committed).unwrap();
    let mut cells: Vec<String> = points.iter().map(|p| p.cell.clone()).collect();
    cells.dedup();
    assert_eq!(cells, common::LIBRARY_CELLS);

    let out = common::scratch("points").join("unseen_points.csv");
    flow::write_points(&kit, &cells, &out).unwrap();
    assert_eq!(std::fs::read_to_string(&out).unwrap(), committed);
    // 11 combinational arcs and CLK->Q, two output edges, 9 points at zero shift and 3 at each of 8 shifts
    assert_eq!(points.len(), 12 * 2 * (9 + 8 * 3));
}
