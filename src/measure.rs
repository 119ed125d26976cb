use crate::bail;
use crate::error::Result;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }

    fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rising",
            Edge::Fall => "falling",
        }
    }
}

fn check(time: &[f64], v: &[f64]) -> Result<()> {
    if time.len() != v.len() {
        bail!("waveform has {} times but {} values", time.len(), v.len());
    }
    if time.len() < 2 {
        bail!("waveform has {} points, at least 2 are needed", time.len());
    }
    if let Some(i) = time.iter().chain(v).position(|x| !x.is_finite()) {
        bail!("waveform holds a non-finite number at index {}", i % time.len());
    }
    if let Some(i) = time.windows(2).position(|w| w[1] <= w[0]) {
        bail!(
            "waveform time is not increasing at index {} ({:e} s then {:e} s)",
            i + 1,
            time[i],
            time[i + 1]
        );
    }
    Ok(())
}

fn check_time(time: &[f64], t: f64, what: &str) -> Result<()> {
    let (first, last) = (time[0], time[time.len() - 1]);
    if !(t >= first && t <= last) {
        bail!("{} {:e} s lies outside the waveform ({:e} s to {:e} s)", what, t, first, last);
    }
    Ok(())
}

/// Time at which v crosses `level` in the direction of `edge`, first crossing
/// after `after`, linear interpolation between points.
pub fn crossing(time: &[f64], v: &[f64], level: f64, edge: Edge, after: f64) -> Result<f64> {
    check(time, v)?;
    if !level.is_finite() || after.is_nan() {
        bail!("crossing asked for level {} after {} s", level, after);
    }
    for i in 0..time.len() - 1 {
        if time[i + 1] < after {
            continue;
        }
        let (v0, v1) = (v[i], v[i + 1]);
        let crosses = match edge {
            Edge::Rise => v0 < level && v1 >= level,
            Edge::Fall => v0 > level && v1 <= level,
        };
        if !crosses {
            continue;
        }
        let t = time[i] + (level - v0) / (v1 - v0) * (time[i + 1] - time[i]);
        if t >= after {
            return Ok(t);
        }
    }
    bail!("waveform never crosses {} V {} after {:e} s", level, edge.name(), after)
}

/// Every crossing of `level` in the direction of `edge`, in time order.
pub fn crossings(time: &[f64], v: &[f64], level: f64, edge: Edge) -> Result<Vec<f64>> {
    check(time, v)?;
    let mut out = Vec::new();
    let mut after = time[0];
    while let Ok(t) = crossing(time, v, level, edge, after) {
        out.push(t);
        // continue past the segment that held this crossing
        let next = time.partition_point(|&x| x <= t);
        if next >= time.len() {
            break;
        }
        after = time[next];
    }
    Ok(out)
}

/// Value of a waveform at time t, linear between points.
pub fn value_at(time: &[f64], v: &[f64], t: f64) -> Result<f64> {
    check(time, v)?;
    check_time(time, t, "time")?;
    let i = time.partition_point(|&x| x <= t).clamp(1, time.len() - 1);
    let (t0, t1) = (time[i - 1], time[i]);
    Ok(v[i - 1] + (v[i] - v[i - 1]) * (t - t0) / (t1 - t0))
}

/// Integral of a waveform (trapezoidal) between two times, interpolating at the ends.
pub fn integral(time: &[f64], v: &[f64], from: f64, to: f64) -> Result<f64> {
    check(time, v)?;
    check_time(time, from, "integral start")?;
    check_time(time, to, "integral end")?;
    if from > to {
        bail!("integral runs backwards, from {:e} s to {:e} s", from, to);
    }
    let start = time.partition_point(|&x| x <= from);
    let end = time.partition_point(|&x| x < to);
    let mut sum = 0.0;
    let mut t_prev = from;
    let mut v_prev = value_at(time, v, from)?;
    for i in start..end {
        sum += 0.5 * (v_prev + v[i]) * (time[i] - t_prev);
        t_prev = time[i];
        v_prev = v[i];
    }
    let v_end = value_at(time, v, to)?;
    sum += 0.5 * (v_prev + v_end) * (to - t_prev);
    Ok(sum)
}

/// Time for v to pass from `low` to `high` on a rising edge, or from `high`
/// to `low` on a falling one, starting with the first crossing after `after`.
pub fn transition(time: &[f64], v: &[f64], low: f64, high: f64, edge: Edge, after: f64) -> Result<f64> {
    if !(low < high) {
        bail!("transition needs a low level under the high level, got {} V and {} V", low, high);
    }
    let (first, second) = match edge {
        Edge::Rise => (low, high),
        Edge::Fall => (high, low),
    };
    let start = crossing(time, v, first, edge, after)?;
    let end = crossing(time, v, second, edge, start)?;
    Ok(end - start)
}

/// Output crossing minus input crossing, each the first after `after`.
/// The result is negative when the output moves first, as on slow inputs.
#[allow(clippy::too_many_arguments)]
pub fn delay(
    time: &[f64],
    input: &[f64],
    input_level: f64,
    input_edge: Edge,
    output: &[f64],
    output_level: f64,
    output_edge: Edge,
    after: f64,
) -> Result<f64> {
    let t_in = crossing(time, input, input_level, input_edge, after)?;
    let t_out = crossing(time, output, output_level, output_edge, after)?;
    Ok(t_out - t_in)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ramp_pair() -> (Vec<f64>, Vec<f64>, Vec<f64>) {
        // input rises 0..10 ps, output falls 5..25 ps, then both return
        let time: Vec<f64> = (0..=60).map(|i| i as f64 * 1e-12).collect();
        let input = time
            .iter()
            .map(|&t| {
                let ps = t * 1e12;
                if ps <= 10.0 {
                    ps / 10.0
                } else if ps <= 40.0 {
                    1.0
                } else if ps <= 50.0 {
                    1.0 - (ps - 40.0) / 10.0
                } else {
                    0.0
                }
            })
            .collect();
        let output = time
            .iter()
            .map(|&t| {
                let ps = t * 1e12;
                if ps <= 5.0 {
                    1.0
                } else if ps <= 25.0 {
                    1.0 - (ps - 5.0) / 20.0
                } else if ps <= 42.0 {
                    0.0
                } else if ps <= 46.0 {
                    (ps - 42.0) / 4.0
                } else {
                    1.0
                }
            })
            .collect();
        (time, input, output)
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-18
    }

    #[test]
    fn crossing_interpolates_between_points() {
        let time = [0.0, 1.0, 2.0, 3.0];
        let v = [0.0, 0.2, 1.0, 0.0];
        assert!((crossing(&time, &v, 0.6, Edge::Rise, 0.0).unwrap() - 1.5).abs() < 1e-12);
        assert!((crossing(&time, &v, 0.6, Edge::Fall, 0.0).unwrap() - 2.4).abs() < 1e-12);
        assert!((crossing(&time, &v, 0.1, Edge::Rise, 0.0).unwrap() - 0.5).abs() < 1e-12);
    }

    #[test]
    fn crossing_respects_after() {
        let time = [0.0, 1.0, 2.0, 3.0, 4.0];
        let v = [0.0, 1.0, 0.0, 1.0, 0.0];
        assert!((crossing(&time, &v, 0.5, Edge::Rise, 0.0).unwrap() - 0.5).abs() < 1e-12);
        assert!((crossing(&time, &v, 0.5, Edge::Rise, 0.6).unwrap() - 2.5).abs() < 1e-12);
        // a crossing inside the segment that holds `after` but before it is skipped
        assert!((crossing(&time, &v, 0.5, Edge::Rise, 2.6).is_err()));
        assert!((crossing(&time, &v, 0.5, Edge::Fall, 2.5).unwrap() - 3.5).abs() < 1e-12);
        // exactly at `after` counts
        assert!((crossing(&time, &v, 0.5, Edge::Rise, 2.5).unwrap() - 2.5).abs() < 1e-12);
    }

    #[test]
    fn crossing_that_never_happens_fails() {
        let time = [0.0, 1.0, 2.0];
        let v = [0.0, 0.4, 0.3];
        let e = crossing(&time, &v, 0.5, Edge::Rise, 0.0).unwrap_err().to_string();
        assert!(e.contains("0.5") && e.contains("rising"), "{e}");
        let e = crossing(&time, &v, 0.35, Edge::Fall, 1.6).unwrap_err().to_string();
        assert!(e.contains("0.35") && e.contains("falling"), "{e}");
        // a level touched but never passed in the asked direction
        assert!(crossing(&time, &v, 0.0, Edge::Fall, 0.0).is_err());
    }

    #[test]
    fn crossings_lists_every_edge() {
        let time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0];
        let v = [0.0, 1.0, 0.0, 1.0, 0.0, 1.0];
        let rises = crossings(&time, &v, 0.5, Edge::Rise).unwrap();
        assert_eq!(rises.len(), 3);
        assert!((rises[2] - 4.5).abs() < 1e-12);
        let falls = crossings(&time, &v, 0.5, Edge::Fall).unwrap();
        assert_eq!(falls.len(), 2);
        assert!(crossings(&time, &v, 2.0, Edge::Rise).unwrap().is_empty());
    }

    #[test]
    fn delays_in_both_directions_and_orders() {
        let (time, input, output) = ramp_pair();
        // input rises first (5 ps), output falls later (15 ps)
        let d = delay(&time, &input, 0.5, Edge::Rise, &output, 0.5, Edge::Fall, 0.0).unwrap();
        assert!((d - 10e-12).abs() < 1e-18, "{d}");
        // output rises first (44 ps), input falls later (45 ps): negative delay
        let d = delay(&time, &input, 0.5, Edge::Fall, &output, 0.5, Edge::Rise, 30e-12).unwrap();
        assert!((d + 1e-12).abs() < 1e-18, "{d}");
        // swapping the waveforms swaps the sign
        let d = delay(&time, &output, 0.5, Edge::Rise, &input, 0.5, Edge::Fall, 30e-12).unwrap();
        assert!((d - 1e-12).abs() < 1e-18, "{d}");
        let d = delay(&time, &output, 0.5, Edge::Fall, &input, 0.5, Edge::Rise, 0.0).unwrap();
        assert!((d + 10e-12).abs() < 1e-18, "{d}");
    }

    #[test]
    fn transitions_rise_and_fall() {
        let (time, input, output) = ramp_pair();
        let fall = transition(&time, &output, 0.2, 0.8, Edge::Fall, 0.0).unwrap();
        assert!((fall - 12e-12).abs() < 1e-18, "{fall}");
        let rise = transition(&time, &output, 0.2, 0.8, Edge::Rise, 0.0).unwrap();
        assert!((rise - 2.4e-12).abs() < 1e-18, "{rise}");
        let rise = transition(&time, &input, 0.2, 0.8, Edge::Rise, 0.0).unwrap();
        assert!((rise - 6e-12).abs() < 1e-18, "{rise}");
        assert!(transition(&time, &output, 0.8, 0.2, Edge::Rise, 0.0).is_err());
        assert!(transition(&time, &output, 0.2, 0.8, Edge::Rise, 50e-12).is_err());
    }

    #[test]
    fn integral_interpolates_at_the_ends() {
        let time = [0.0, 1.0, 3.0, 4.0];
        let v = [0.0, 2.0, 2.0, 0.0];
        assert!(close(integral(&time, &v, 0.0, 4.0).unwrap(), 6.0));
        // from 0.5 (v = 1) to 3.5 (v = 1)
        let part = integral(&time, &v, 0.5, 3.5).unwrap();
        assert!((part - (0.75 + 4.0 + 0.75)).abs() < 1e-12, "{part}");
        // inside one segment
        let inside = integral(&time, &v, 1.5, 2.5).unwrap();
        assert!((inside - 2.0).abs() < 1e-12, "{inside}");
        assert_eq!(integral(&time, &v, 2.0, 2.0).unwrap(), 0.0);
        assert!(integral(&time, &v, 3.0, 1.0).is_err());
        assert!(integral(&time, &v, -0.1, 1.0).is_err());
        assert!(integral(&time, &v, 0.0, 4.1).is_err());
    }

    #[test]
    fn value_at_interpolates() {
        let time = [0.0, 1.0, 3.0];
        let v = [1.0, 3.0, -1.0];
        assert!((value_at(&time, &v, 0.25).unwrap() - 1.5).abs() < 1e-12);
        assert!((value_at(&time, &v, 2.5).unwrap()).abs() < 1e-12);
        assert!((value_at(&time, &v, 3.0).unwrap() + 1.0).abs() < 1e-12);
        assert!(value_at(&time, &v, 3.5).is_err());
    }

    #[test]
    fn garbled_input_fails() {
        let good = [0.0, 1.0, 2.0];
        assert!(crossing(&good, &[0.0, 1.0], 0.5, Edge::Rise, 0.0).is_err());
        assert!(crossing(&[], &[], 0.5, Edge::Rise, 0.0).is_err());
        assert!(crossing(&[0.0], &[0.0], 0.5, Edge::Rise, 0.0).is_err());
        assert!(crossing(&[0.0, 2.0, 1.0], &[0.0, 1.0, 0.0], 0.5, Edge::Rise, 0.0).is_err());
        assert!(crossing(&[0.0, 1.0, 1.0], &[0.0, 1.0, 0.0], 0.5, Edge::Rise, 0.0).is_err());
        assert!(crossing(&good, &[0.0, f64::NAN, 1.0], 0.5, Edge::Rise, 0.0).is_err());
        assert!(integral(&good, &[0.0, 1.0], 0.0, 1.0).is_err());
        assert!(integral(&[0.0, 2.0, 1.0], &[0.0, 1.0, 0.0], 0.0, 1.0).is_err());
        assert!(transition(&[], &[], 0.2, 0.8, Edge::Rise, 0.0).is_err());
        assert!(delay(&good, &[0.0, 1.0, 1.0], 0.5, Edge::Rise, &[1.0, 0.0], 0.5, Edge::Fall, 0.0).is_err());
        assert!(value_at(&[1.0, 0.0], &[0.0, 1.0], 0.5).is_err());
    }
}
