/// Shortest text that reads back as exactly the same f64, never in exponent form.
pub fn fmt_num(x: f64) -> String {
    format!("{x}")
}

/// Numbers are written bare and every other value is quoted.
pub fn quote_value(text: &str) -> String {
    let numeric = text.starts_with(|c: char| c.is_ascii_digit() || matches!(c, '.' | '-' | '+'));
    if numeric && text.parse::<f64>().is_ok_and(f64::is_finite) {
        text.to_string()
    } else {
        format!("\"{text}\"")
    }
}

pub(crate) fn list(values: &[f64]) -> String {
    values
        .iter()
        .map(|&x| fmt_num(x))
        .collect::<Vec<_>>()
        .join(", ")
}

/// `index_1`, `index_2` and a two-dimensional `values` block, at the group's indent.
pub(crate) fn write_grid(out: &mut String, pad: &str, index_1: &[f64], index_2: &[f64], rows: &[Vec<f64>]) {
    out.push_str(&format!("{pad}    index_1 (\"{}\");\n", list(index_1)));
    out.push_str(&format!("{pad}    index_2 (\"{}\");\n", list(index_2)));
    let rows: Vec<String> = rows.iter().map(|row| format!("\"{}\"", list(row))).collect();
    out.push_str(&format!("{pad}    values ({});\n", rows.join(&format!(", \\\n{pad}        "))));
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_read_back_exactly() {
        let mut x = 0.123_456_789_f64;
        for step in 0..200 {
            x = (x * 7.391 + 0.017 * step as f64).fract() * 10f64.powi(step % 13 - 8);
            for value in [x, -x] {
                assert_eq!(fmt_num(value).parse::<f64>().unwrap(), value);
                assert!(!fmt_num(value).contains('e'));
            }
        }
        assert_eq!(fmt_num(1e-20).parse::<f64>().unwrap(), 1e-20);
        assert_eq!(fmt_num(0.0), "0");
    }

    #[test]
    fn only_numbers_go_bare() {
        assert_eq!(quote_value("1.5"), "1.5");
        assert_eq!(quote_value("-2e-3"), "-2e-3");
        for word in ["true", "inf", "nan", "-", "1ns", "(!A)", ""] {
            assert_eq!(quote_value(word), format!("\"{word}\""));
        }
    }
}
