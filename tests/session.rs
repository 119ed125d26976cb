mod common;

use nuvtro::kit::Kit;
use nuvtro::ngspice::{self, Session};

const RC: &str = "* rc\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.tran 1p 5n\n.end\n";

// Runs that follow one another in a session see the sources altered between them, and an
// error line on stderr fails the command that caused it.
#[test]
fn session_runs_altered_sources_and_fails_on_errors() {
    let kit = Kit::from_env().unwrap();
    let dir = common::scratch("session");
    std::fs::write(dir.join("rc.sp"), RC).unwrap();
    let mut session = Session::start(&dir.join("rc.sp"), &dir, &kit).unwrap();
    let mut finals = Vec::new();
    for (k, level) in [(1, 1.0), (2, 2.0)] {
        session.command(&format!("alter @v1[pwl] = [ 0 0 1e-9 {level} ]\ntran 1e-11 5e-9\nwrdata w{k}.txt v(b)\ndestroy all")).unwrap();
        let columns = ngspice::read_wrdata(&dir.join(format!("w{k}.txt"))).unwrap();
        finals.push(*columns[1].last().unwrap());
    }
    // 4 ns after the ramp, 4 time constants: within 2 % of the source
    assert!((finals[0] - 1.0).abs() < 0.02 && (finals[1] - 2.0).abs() < 0.04, "{finals:?}");

    let error = session.command("alter @vnothing[pwl] = [ 0 0 1e-9 2 ]").unwrap_err().0;
    assert!(error.contains("no such device"), "{error}");
    let Err(missing) = Session::start(&dir.join("absent.sp"), &dir, &kit) else { panic!("a missing deck started a session") };
    assert!(missing.0.contains("does not exist"), "{missing}");
}
