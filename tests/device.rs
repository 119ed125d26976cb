use std::path::PathBuf;

use nuvtro::circuit::Geometry;
use nuvtro::device;
use nuvtro::kit::Kit;

fn cache_dir() -> PathBuf {
    PathBuf::from("/work/cache-devices")
}

fn geometry(model: &str, w_nm: u64, l_nm: u64) -> Geometry {
    Geometry { model: model.to_string(), w_nm, l_nm }
}

#[test]
fn smoke() {
    let kit = Kit::from_env().unwrap();
    let g = geometry("sky130_fd_pr__nfet_01v8", 420, 150);
    let t = device::table(&g, &kit, &cache_dir()).unwrap();
    use nuvtro::circuit::Device;
    for x in [[1.8, 1.8, 0.0], [0.0, 1.8, 0.0], [1.0, 0.5, 0.0], [1.8, 0.0, 0.0]] {
        eprintln!("{x:?} {:?}", t.eval(x).value);
    }
}
