use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};

use crate::bail;
use crate::error::{Context, Result};
use crate::kit::Kit;

const PROGRAM: &str = "ngspice";

/// Log fragments that mark a failed run. The first group is matched as written,
/// the second without regard to case.
const ERROR_MARKS: [&str; 2] = ["Error", "error:"];
const FAILURE_MARKS: [&str; 5] = [
    "doanalyses",
    "timestep too small",
    "simulation(s) aborted",
    "singular matrix",
    "simulation interrupted",
];

/// Writes the kit's spinit settings as .spiceinit beside the deck and in the working folder,
/// and gives the deck's absolute path.
fn prepare(deck: &Path, workdir: &Path, kit: &Kit) -> Result<PathBuf> {
    let deck = std::path::absolute(deck).context("resolving the deck path")?;
    if !deck.is_file() {
        bail!("ngspice deck {} does not exist", deck.display());
    }
    std::fs::create_dir_all(workdir).context(format!("creating {}", workdir.display()))?;

    // The kit settings (ngbehavior=hsa gives the cell netlists their scale)
    // are read from .spiceinit in the working folder.
    let spinit_path = kit.spiceinit()?;
    let mut spinit =
        std::fs::read_to_string(&spinit_path).context(format!("reading {}", spinit_path.display()))?;
    if !spinit.ends_with('\n') {
        spinit.push('\n');
    }
    spinit.push_str("set num_threads=1\n");
    std::fs::write(workdir.join(".spiceinit"), &spinit)
        .context(format!("writing .spiceinit in {}", workdir.display()))?;
    if let Some(deck_dir) = deck.parent() {
        let workdir_abs = std::path::absolute(workdir)?;
        if deck_dir != workdir_abs {
            std::fs::write(deck_dir.join(".spiceinit"), &spinit)
                .context(format!("writing .spiceinit in {}", deck_dir.display()))?;
        }
    }
    Ok(deck)
}

/// Run one deck in batch mode and return its log (stdout, then stderr).
pub fn run(deck: &Path, workdir: &Path, kit: &Kit) -> Result<String> {
    let deck = prepare(deck, workdir, kit)?;

    // HOME points at the working folder so that no user .spiceinit is read.
    let output = match Command::new(PROGRAM)
        .arg("-b")
        .arg(&deck)
        .current_dir(workdir)
        .env("OMP_NUM_THREADS", "1")
        .env("HOME", std::path::absolute(workdir)?)
        .output()
    {
        Ok(output) => output,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => {
            bail!("{PROGRAM} was not found on PATH, so deck {} cannot run", deck.display())
        }
        Err(e) => bail!("starting {PROGRAM} on deck {}: {e}", deck.display()),
    };
    let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
    log.push_str(&String::from_utf8_lossy(&output.stderr));

    if let Some(line) = first_error_line(&log) {
        bail!("ngspice run of deck {} failed: {}", deck.display(), line.trim());
    }
    if !output.status.success() {
        let tail: Vec<&str> = log.lines().rev().take(5).collect();
        let tail: Vec<&str> = tail.into_iter().rev().collect();
        bail!("ngspice run of deck {} ended with {}: {}", deck.display(), output.status, tail.join(" | "));
    }
    Ok(log)
}

fn first_error_line(log: &str) -> Option<&str> {
    log.lines().find(|line| {
        let lower = line.to_ascii_lowercase();
        ERROR_MARKS.iter().any(|mark| line.contains(mark))
            || FAILURE_MARKS.iter().any(|mark| lower.contains(mark))
    })
}

// SESSIONS

/// An ngspice in pipe mode that keeps one deck's circuit loaded, so that runs that follow one
/// another read the kit's models once. Loading them takes about 11 s, and a run of a cell
/// a fraction of a second.
pub struct Session {
    child: Child,
    stdin: Option<ChildStdin>,
    stdout: BufReader<ChildStdout>,
    errors: PathBuf,
    errors_read: usize,
    marks: usize,
    deck: PathBuf,
}

impl Session {
    /// Starts ngspice in `workdir` and loads the deck's circuit without running it.
    pub fn start(deck: &Path, workdir: &Path, kit: &Kit) -> Result<Session> {
        let deck = prepare(deck, workdir, kit)?;
        let errors = std::path::absolute(workdir.join("ngspice.err"))?;
        let stderr = std::fs::File::create(&errors).context(errors.display())?;
        // HOME points at the working folder so that no user .spiceinit is read.
        let mut child = match Command::new(PROGRAM)
            .arg("-p")
            .current_dir(workdir)
            .env("OMP_NUM_THREADS", "1")
            .env("HOME", std::path::absolute(workdir)?)
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(stderr)
            .spawn()
        {
            Ok(child) => child,
            Err(e) if e.kind() == std::io::ErrorKind::NotFound => {
                bail!("{PROGRAM} was not found on PATH, so deck {} cannot run", deck.display())
            }
            Err(e) => bail!("starting {PROGRAM} on deck {}: {e}", deck.display()),
        };
        let (Some(stdin), Some(stdout)) = (child.stdin.take(), child.stdout.take()) else {
            bail!("{PROGRAM} on deck {}: no pipes", deck.display());
        };
        let mut session = Session { child, stdin: Some(stdin), stdout: BufReader::new(stdout), errors, errors_read: 0, marks: 0, deck: deck.clone() };
        session.command(&format!("source {}", deck.display()))?;
        Ok(session)
    }

    /// Sends control lines and waits until ngspice has done them. Their output is returned, and
    /// an error or failure line in it or on stderr fails the call.
    pub fn command(&mut self, lines: &str) -> Result<String> {
        self.marks += 1;
        let mark = format!("nuvtro-done-{}", self.marks);
        let deck = self.deck.display().to_string();
        let Some(stdin) = self.stdin.as_mut() else { bail!("ngspice session on deck {deck} is closed") };
        let sent = writeln!(stdin, "{}\necho {mark}", lines.trim_end()).and_then(|_| stdin.flush());
        if let Err(e) = sent {
            bail!("ngspice session on deck {deck} does not take commands: {e}{}", self.error_tail());
        }
        let mut output = String::new();
        loop {
            let mut line = String::new();
            match self.stdout.read_line(&mut line) {
                Ok(0) => bail!("ngspice session on deck {deck} ended before '{}' was done{}", lines.trim(), self.error_tail()),
                Ok(_) if line.trim() == mark => break,
                Ok(_) => output.push_str(&line),
                Err(e) => bail!("reading the ngspice session on deck {deck}: {e}"),
            }
        }
        let errors = std::fs::read_to_string(&self.errors).unwrap_or_default();
        let fresh = errors.get(self.errors_read..).unwrap_or_default().to_string();
        self.errors_read = errors.len();
        for text in [&output, &fresh] {
            if let Some(line) = first_error_line(text) {
                bail!("ngspice session on deck {deck} failed on '{}': {}", lines.trim(), line.trim());
            }
        }
        Ok(output)
    }

    fn error_tail(&self) -> String {
        let errors = std::fs::read_to_string(&self.errors).unwrap_or_default();
        let tail: Vec<&str> = errors.lines().rev().take(3).collect();
        if tail.is_empty() { String::new() } else { format!(" ({})", tail.into_iter().rev().collect::<Vec<_>>().join(" | ")) }
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        // Closing stdin after quit ends ngspice even where it would ask to confirm.
        if let Some(mut stdin) = self.stdin.take() {
            let _ = writeln!(stdin, "quit");
            let _ = stdin.flush();
        }
        if self.child.wait().is_err() {
            let _ = self.child.kill();
        }
    }
}

/// The version line of the installed ngspice, for example "ngspice-45".
pub fn version() -> Result<String> {
    let output = match Command::new(PROGRAM).arg("-v").env("OMP_NUM_THREADS", "1").output() {
        Ok(output) => output,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => bail!("{PROGRAM} was not found on PATH"),
        Err(e) => bail!("starting {PROGRAM} -v: {e}"),
    };
    if !output.status.success() {
        bail!("{PROGRAM} -v ended with {}", output.status);
    }
    let text = String::from_utf8_lossy(&output.stdout);
    for line in text.lines() {
        if let Some(start) = line.find("ngspice-") {
            let rest = &line[start..];
            let end = rest.find(char::is_whitespace).unwrap_or(rest.len());
            return Ok(rest[..end].to_string());
        }
    }
    bail!("{PROGRAM} -v printed no version line")
}

/// Columns of a wrdata file: the scale, then one column a vector. wrdata repeats
/// the scale before every vector, and the copies must agree.
pub fn read_wrdata(path: &Path) -> Result<Vec<Vec<f64>>> {
    let text = std::fs::read_to_string(path).context(format!("reading wrdata file {}", path.display()))?;
    parse_wrdata(&text).map_err(|e| e.context(format!("wrdata file {}", path.display())))
}

fn parse_wrdata(text: &str) -> Result<Vec<Vec<f64>>> {
    let mut columns: Vec<Vec<f64>> = Vec::new();
    let mut width = 0;
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let tokens: Vec<&str> = line.split_whitespace().collect();
        if tokens.is_empty() {
            continue;
        }
        let mut row = Vec::with_capacity(tokens.len());
        for token in &tokens {
            match token.parse::<f64>() {
                Ok(value) if value.is_finite() => row.push(value),
                _ => bail!("line {number}: '{token}' is not a number"),
            }
        }
        if width == 0 {
            if row.len() < 2 || row.len() % 2 != 0 {
                bail!("line {number}: {} columns, expected scale and value pairs", row.len());
            }
            width = row.len();
            columns = vec![Vec::new(); 1 + width / 2];
        } else if row.len() != width {
            bail!("line {number}: {} columns where earlier lines have {width}", row.len());
        }
        for pair in 1..width / 2 {
            if row[2 * pair] != row[0] {
                bail!(
                    "line {number}: scale column {} differs from the first ({} against {})",
                    2 * pair + 1,
                    row[2 * pair],
                    row[0]
                );
            }
        }
        columns[0].push(row[0]);
        for pair in 0..width / 2 {
            columns[1 + pair].push(row[2 * pair + 1]);
        }
    }
    if columns.is_empty() {
        bail!("no data");
    }
    Ok(columns)
}

/// One plot of a binary raw file, one column a variable.
#[derive(Clone, Debug)]
pub struct RawPlot {
    pub name: String,
    pub variables: Vec<String>,
    pub columns: Vec<Vec<f64>>,
}

impl RawPlot {
    pub fn column(&self, variable: &str) -> Result<&[f64]> {
        match self.variables.iter().position(|v| v.eq_ignore_ascii_case(variable)) {
            Some(i) => Ok(&self.columns[i]),
            None => bail!("raw plot '{}' has no variable '{variable}'", self.name),
        }
    }

    pub fn points(&self) -> usize {
        self.columns.first().map_or(0, |c| c.len())
    }
}

/// Every plot of a binary raw file written by ngspice, in file order.
pub fn read_raw(path: &Path) -> Result<Vec<RawPlot>> {
    let bytes = std::fs::read(path).context(format!("reading raw file {}", path.display()))?;
    parse_raw(&bytes).map_err(|e| e.context(format!("raw file {}", path.display())))
}

fn parse_raw(bytes: &[u8]) -> Result<Vec<RawPlot>> {
    let mut plots = Vec::new();
    let mut at = 0;
    while at < bytes.len() {
        let (plot, next) =
            parse_raw_plot(bytes, at).map_err(|e| e.context(format!("plot {}", plots.len() + 1)))?;
        plots.push(plot);
        at = next;
    }
    if plots.is_empty() {
        bail!("no plots");
    }
    Ok(plots)
}

fn next_line(bytes: &[u8], at: usize) -> Result<(&str, usize)> {
    let Some(length) = bytes[at..].iter().position(|&b| b == b'\n') else {
        bail!("header ends without a newline at byte {at}");
    };
    let line = std::str::from_utf8(&bytes[at..at + length])
        .map_err(|_| crate::err!("header line at byte {at} is not text"))?;
    Ok((line, at + length + 1))
}

fn parse_raw_plot(bytes: &[u8], mut at: usize) -> Result<(RawPlot, usize)> {
    let mut name = String::new();
    let mut flags = String::new();
    let mut count_variables: Option<usize> = None;
    let mut count_points: Option<usize> = None;
    let mut variables = Vec::new();
    loop {
        let (line, next) = next_line(bytes, at)?;
        at = next;
        let Some((key, value)) = line.split_once(':') else {
            bail!("header line '{line}' has no key");
        };
        let value = value.trim();
        match key.trim() {
            "Plotname" => name = value.to_string(),
            "Flags" => flags = value.to_string(),
            "No. Variables" => count_variables = Some(parse_count(key, value)?),
            "No. Points" => count_points = Some(parse_count(key, value)?),
            "Variables" => {
                let Some(n) = count_variables else { bail!("variable list comes before the variable count") };
                for index in 0..n {
                    let (line, next) = next_line(bytes, at)?;
                    at = next;
                    let fields: Vec<&str> = line.split_whitespace().collect();
                    if fields.len() < 3 || fields[0].parse::<usize>().ok() != Some(index) {
                        bail!("variable line '{line}' is not variable {index}");
                    }
                    variables.push(fields[1].to_string());
                }
            }
            "Binary" => break,
            "Values" => bail!("ASCII raw data is not read, write the file with filetype=binary"),
            _ => {}
        }
    }
    let (Some(n), Some(points)) = (count_variables, count_points) else {
        bail!("header lacks the variable or point count");
    };
    if variables.len() != n {
        bail!("header lists {} variables, expected {n}", variables.len());
    }
    if !flags.split_whitespace().any(|f| f == "real") {
        bail!("flags '{flags}' are not real, only real data is read");
    }
    let length = n * points * 8;
    if bytes.len() < at + length {
        bail!("data truncated: {} bytes of {length} for {points} points", bytes.len() - at);
    }
    let mut columns = vec![Vec::with_capacity(points); n];
    for (index, chunk) in bytes[at..at + length].chunks_exact(8).enumerate() {
        let value = f64::from_le_bytes(chunk.try_into().unwrap());
        columns[index % n].push(value);
    }
    Ok((RawPlot { name, variables, columns }, at + length))
}

fn parse_count(key: &str, value: &str) -> Result<usize> {
    value.parse::<usize>().map_err(|_| crate::err!("{} '{value}' is not a count", key.trim()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn raw_bytes(plots: &[(&str, &[&str], &[f64])]) -> Vec<u8> {
        let mut out = Vec::new();
        for (name, variables, data) in plots {
            let points = data.len() / variables.len();
            let mut header = format!(
                "Title: test\nDate: none\nPlotname: {name}\nFlags: real\nNo. Variables: {}\nNo. Points: {points}\nVariables:\n",
                variables.len()
            );
            for (i, v) in variables.iter().enumerate() {
                header.push_str(&format!("\t{i}\t{v}\tvoltage\n"));
            }
            header.push_str("Binary:\n");
            out.extend_from_slice(header.as_bytes());
            for value in data.iter() {
                out.extend_from_slice(&value.to_le_bytes());
            }
        }
        out
    }

    #[test]
    fn raw_reads_two_plots() {
        let bytes = raw_bytes(&[
            ("DC transfer characteristic", &["v(v-sweep)", "i(vd)"], &[0.0, 1.0, 0.5, 2.0, 1.0, 3.0]),
            ("DC transfer characteristic", &["v(v-sweep)", "i(vd)"], &[0.0, -1.0]),
        ]);
        let plots = parse_raw(&bytes).unwrap();
        assert_eq!(plots.len(), 2);
        assert_eq!(plots[0].column("v(v-sweep)").unwrap(), &[0.0, 0.5, 1.0]);
        assert_eq!(plots[0].column("I(VD)").unwrap(), &[1.0, 2.0, 3.0]);
        assert_eq!(plots[1].points(), 1);
        assert!(plots[1].column("i(vs)").is_err());
    }

    #[test]
    fn raw_truncated_is_an_error() {
        let bytes =
            raw_bytes(&[("DC transfer characteristic", &["v(v-sweep)", "i(vd)"], &[0.0, 1.0, 0.5, 2.0])]);
        let message = parse_raw(&bytes[..bytes.len() - 3]).unwrap_err().0;
        assert!(message.contains("truncated"), "{message}");
        let header_only = bytes.iter().position(|&b| b == b'B').unwrap();
        assert!(parse_raw(&bytes[..header_only]).is_err());
        assert!(parse_raw(b"").is_err());
    }

    #[test]
    fn raw_garbled_header_is_an_error() {
        let mut bytes = raw_bytes(&[("p", &["a", "b"], &[0.0, 1.0])]);
        let text = String::from_utf8_lossy(&bytes).replace("No. Points: 1", "No. Points: one");
        bytes = text.into_bytes();
        let message = parse_raw(&bytes).unwrap_err().0;
        assert!(message.contains("not a count"), "{message}");
        let complex =
            String::from_utf8_lossy(&raw_bytes(&[("p", &["a"], &[0.0])])).replace("real", "complex");
        assert!(parse_raw(complex.as_bytes()).is_err());
    }

    #[test]
    fn wrdata_returns_scale_and_vectors() {
        let columns = parse_wrdata(" 0.0 1.5 0.0 -2\n 1e-9 2.5 1e-9 -3\n").unwrap();
        assert_eq!(columns, vec![vec![0.0, 1e-9], vec![1.5, 2.5], vec![-2.0, -3.0]]);
    }

    #[test]
    fn wrdata_garbled_or_truncated_is_an_error() {
        let message = parse_wrdata("0 1 0 2\n1 2 1\n").unwrap_err().0;
        assert!(message.contains("line 2"), "{message}");
        let message = parse_wrdata("0 1 0 2\n1 x 1 2\n").unwrap_err().0;
        assert!(message.contains("'x'"), "{message}");
        assert!(parse_wrdata("0 1 0.5 2\n").unwrap_err().0.contains("scale column"));
        assert!(parse_wrdata("0 1 2\n").is_err());
        assert!(parse_wrdata("\n").is_err());
    }

    #[test]
    fn error_lines_are_found() {
        assert!(first_error_line("Circuit: x\nNote: fine\n").is_none());
        assert_eq!(first_error_line("a\nError: unknown subckt\n"), Some("Error: unknown subckt"));
        assert!(first_error_line("doAnalyses: TRAN:  Timestep too small").is_some());
        assert!(first_error_line("run simulation(s) aborted").is_some());
        assert!(first_error_line("Warning: singular matrix:  check node x").is_some());
    }
}
