//! One error type for every stage: a message that names the file and line, or the run, that
//! failed (the specification, section 2.5).
use std::fmt;
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub struct Error(pub String);

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;

/// `bail!("...")` returns an `Error` built with `format!`.
#[macro_export]
macro_rules! bail {
    ($($t:tt)*) => { return Err($crate::error::Error(format!($($t)*))) };
}

/// Wraps an I/O result with the path it concerns.
pub fn io<T>(r: std::io::Result<T>, what: &str, path: &Path) -> Result<T> {
    r.map_err(|e| Error(format!("{}: cannot {}: {}", path.display(), what, e)))
}

/// Reads a whole text file, naming it on failure. This is the one reader of every text input
/// savt takes (netlists, cell lists, Liberty, model files, layout views, deck templates, run
/// outputs), so each refuses the same things the same way:
/// - a byte-order mark (BOM) at the start, which no editor shows: `<file>:1: ...`;
/// - a byte that is not UTF-8 text: `<file>:<line>: byte 0x.. ...`, the line counted from the
///   newlines before it.
pub fn read_text(path: &Path) -> Result<String> {
    let bytes = io(std::fs::read(path), "read", path)?;
    text_of(bytes, path)
}

/// The text of a file's bytes (see `read_text`); `path` names the file in errors.
pub fn text_of(bytes: Vec<u8>, path: &Path) -> Result<String> {
    const BOMS: [(&[u8], &str); 3] = [
        (&[0xEF, 0xBB, 0xBF], "a UTF-8 byte-order mark (BOM, bytes EF BB BF)"),
        (&[0xFF, 0xFE], "a UTF-16 byte-order mark (BOM, bytes FF FE)"),
        (&[0xFE, 0xFF], "a UTF-16 byte-order mark (BOM, bytes FE FF)"),
    ];
    for (bom, what) in BOMS {
        if bytes.starts_with(bom) {
            return Err(Error(format!(
                "{}:1: the file starts with {what}, an invisible mark savt does not read; \
                 save the file as plain UTF-8 text without a byte-order mark (BOM)",
                path.display()
            )));
        }
    }
    String::from_utf8(bytes).map_err(|e| {
        let at = e.utf8_error().valid_up_to();
        let b = e.as_bytes();
        let line = b[..at].iter().filter(|&&c| c == b'\n').count() + 1;
        let col = at - b[..at].iter().rposition(|&c| c == b'\n').map_or(0, |k| k + 1) + 1;
        Error(format!(
            "{}:{line}: byte 0x{:02X} (column {col}) is not UTF-8 text; savt reads UTF-8 text only",
            path.display(),
            b[at]
        ))
    })
}

/// How many items a message lists before it counts the rest (`first_few`).
pub const LISTED: usize = 3;

/// The first `LISTED` items joined by "; ", then "; and N more" when there are more: the one
/// way a message lists many reasons (points, arcs, devices), so that no message grows with
/// the count of what failed.
pub fn first_few(items: &[String]) -> String {
    let mut s = items[..items.len().min(LISTED)].join("; ");
    if items.len() > LISTED {
        s.push_str(&format!("; and {} more", items.len() - LISTED));
    }
    s
}

/// The error that every request beyond what is built gives: it names the row as it stands on
/// MISSES.md.
pub fn not_built(row: &str, what: &str) -> Error {
    Error(format!(
        "not built yet: {what} (row {row} on MISSES.md)"
    ))
}

/// Every result's value in order, or one error: the failure itself when only one item
/// failed, else "N of M <what> failed: " and the first few failures (`first_few`).
pub fn all_ok<T>(results: impl IntoIterator<Item = Result<T>>, what: &str) -> Result<Vec<T>> {
    let mut ok = Vec::new();
    let mut bad = Vec::new();
    let mut total = 0;
    for r in results {
        total += 1;
        match r {
            Ok(v) => ok.push(v),
            Err(e) => bad.push(e.0),
        }
    }
    match bad.len() {
        0 => Ok(ok),
        1 => Err(Error(bad.swap_remove(0))),
        n => Err(Error(format!("{n} of {total} {what} failed: {}", first_few(&bad)))),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_bom_is_named_at_line_1() {
        let e = text_of(b"\xEF\xBB\xBF.subckt a\n".to_vec(), Path::new("x.spice")).unwrap_err().0;
        assert!(e.starts_with("x.spice:1: the file starts with a UTF-8 byte-order mark (BOM"), "{e}");
        let e = text_of(b"\xFF\xFEa\x00".to_vec(), Path::new("y.txt")).unwrap_err().0;
        assert!(e.starts_with("y.txt:1: the file starts with a UTF-16 byte-order mark (BOM"), "{e}");
    }

    #[test]
    fn a_byte_that_is_not_utf8_is_named_with_its_line() {
        let e = text_of(b"one\ntwo\nthr\xE9e\n".to_vec(), Path::new("z.lib")).unwrap_err().0;
        assert_eq!(e, "z.lib:3: byte 0xE9 (column 4) is not UTF-8 text; savt reads UTF-8 text only");
        assert_eq!(text_of("caf\u{e9}\n".as_bytes().to_vec(), Path::new("z")).unwrap(), "caf\u{e9}\n");
    }

    #[test]
    fn all_ok_keeps_one_failure_and_counts_many() {
        let r: Vec<Result<i32>> = vec![Ok(1), Ok(2)];
        assert_eq!(all_ok(r, "devices").unwrap(), [1, 2]);
        let r: Vec<Result<i32>> = vec![Ok(1), Err(Error("d2: bad".into()))];
        assert_eq!(all_ok(r, "devices").unwrap_err().0, "d2: bad");
        let r: Vec<Result<i32>> = (0..30).map(|i| Err(Error(format!("d{i}")))).collect();
        assert_eq!(all_ok(r, "devices").unwrap_err().0, "30 of 30 devices failed: d0; d1; d2; and 27 more");
    }

    #[test]
    fn first_few_counts_the_rest() {
        let v: Vec<String> = (1..=30).map(|i| format!("r{i}")).collect();
        assert_eq!(first_few(&v), "r1; r2; r3; and 27 more");
        assert_eq!(first_few(&v[..3]), "r1; r2; r3");
        assert_eq!(first_few(&v[..1]), "r1");
        assert_eq!(first_few(&[]), "");
    }
}

/// A fresh scratch folder for a unit test: `work/tests/<tag>-<pid>` under the crate.
#[cfg(test)]
pub fn test_scratch(tag: &str) -> std::path::PathBuf {
    let d = Path::new(env!("CARGO_MANIFEST_DIR")).join("work/tests").join(format!("{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}
