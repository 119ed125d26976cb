use crate::bail;
use crate::error::Result;

/// signoff checks that judge accuracy, and our own accuracy gates.
const SIGNOFF_ACCURACY: [&str; 2] = ["arcs", "reference"];
const OWN_ACCURACY: [&str; 3] = ["unseen", "kit_median", "timed_paths"];

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub line: usize,
    pub key: String,
    pub reason: String,
}

pub fn parse(text: &str) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = match line.split_once(char::is_whitespace) {
            Some((k, r)) => (k, r.trim()),
            None => bail!("pending line {}: a key with no reason: {line}", number + 1),
        };
        if key.split(':').any(str::is_empty) || key.split(':').count() < 2 {
            bail!("pending line {}: '{key}' is not NAME:CHECK or NAME:CHECK:ITEM", number + 1);
        }
        rows.push(Row { line: number + 1, key: key.to_string(), reason: reason.to_string() });
    }
    Ok(rows)
}

/// Whether a row holds an accuracy check open, which the project never allows.
pub fn is_accuracy(row: &Row) -> bool {
    let parts: Vec<&str> = row.key.split(':').collect();
    if OWN_ACCURACY.contains(&parts[0]) {
        return true;
    }
    parts.iter().take(2).any(|p| SIGNOFF_ACCURACY.contains(p))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_rows() {
        let rows = parse("# open\nnuvtro:liberty:*/tt/present   cell not characterised\n\nrings:oscillators  not built\n").unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[0].key, "nuvtro:liberty:*/tt/present");
        assert_eq!(rows[1].reason, "not built");
        assert!(rows.iter().all(|r| !is_accuracy(r)));
    }

    #[test]
    fn accuracy_rows_are_found() {
        for key in ["nuvtro:arcs:x/tt/delay", "nuvtro:reference", "arcs:x/tt", "unseen:points", "kit_median:tt", "timed_paths:counter"] {
            let rows = parse(&format!("{key} some reason\n")).unwrap();
            assert!(is_accuracy(&rows[0]), "{key}");
        }
        for key in ["nuvtro:liberty:x/tt/present", "misses:unseen_random", "counter:mapped_and_timed", "faults:ring_2mtf"] {
            let rows = parse(&format!("{key} some reason\n")).unwrap();
            assert!(!is_accuracy(&rows[0]), "{key}");
        }
    }

    #[test]
    fn garbled_rows_fail() {
        assert!(parse("nuvtro:liberty\n").is_err());
        assert!(parse("justaword reason\n").is_err());
        assert!(parse("nuvtro::x reason\n").is_err());
    }
}
