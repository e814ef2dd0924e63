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

/// Reads a whole text file, naming it on failure.
pub fn read_text(path: &Path) -> Result<String> {
    io(std::fs::read_to_string(path), "read", path)
}

/// Writes a file atomically: a temporary file beside it, then a rename, so a killed run
/// leaves either the old file or the new one, never a partial one.
pub fn write_atomic(path: &Path, text: &str) -> Result<()> {
    if let Some(dir) = path.parent() {
        io(std::fs::create_dir_all(dir), "create folder", dir)?;
    }
    let tmp = path.with_extension(format!("tmp{}", std::process::id()));
    io(std::fs::write(&tmp, text), "write", &tmp)?;
    io(std::fs::rename(&tmp, path), "rename into place", path)
}

/// The error that every request beyond what is built gives: it names the row as it stands on
/// MISSES.md.
pub fn not_built(row: &str, what: &str) -> Error {
    Error(format!(
        "not built yet: {what} (row {row} on MISSES.md)"
    ))
}
