//! Liberty: a reader for the kit's shipped files (of which savt takes only the header and the
//! index axes of a cell's timing tables, never a table value: the specification, sections 4.2
//! and 4.3) and the writer of savt's own libraries.
//!
//! One concern a file. The room imports `crate::error` (and `crate::bail`) and nothing else of
//! savt; inside it the arrows run one way, and the writer never imports the reader:
//! - `read`: the lexer and parser (`Stmt`, its accessors, `parse`, `read_library`); imports
//!   nothing of the room.
//! - `header`: the library header (`Thresholds`, `Header`), how it is read and checked, and
//!   `unit_scale`; imports `read`.
//! - `axes`: the index axes of a cell's timing tables in a kit file; imports `read`.
//! - `write`: the written model (`Cell`, `Table`, ...) and the writer (`write_library`, `fmt`,
//!   `library_name`); imports `header` (the `Header` it writes back), never `read`.
//!
//! Callers name the file: `liberty::read::read_library`, `liberty::write::write_library`.
pub mod read;
pub mod header;
pub mod axes;
pub mod write;
