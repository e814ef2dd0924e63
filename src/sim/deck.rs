//! The deck a runner runs (`Deck`), and deck templates: files under `templates/` with
//! `{{name}}` placeholders. A template is filled whole or not at all: a placeholder left
//! without a value, or a value given for a name the template does not hold, is an error naming
//! the template.
use crate::bail;
use crate::error::{read_text, Result};
use std::path::{Path, PathBuf};

/// A deck ready to run.
#[derive(Debug, Clone)]
pub struct Deck {
    /// A short name for the run folder and messages (`idvg-nfet_01v8-0.65-0.15`).
    pub name: String,
    /// The whole deck text (filled from a template).
    pub text: String,
    /// The files the deck's control block writes into its working folder.
    pub outputs: Vec<String>,
    /// Model and netlist files the deck loads by path; their content is part of the key.
    pub inputs: Vec<PathBuf>,
}

/// The folder that holds the deck templates: `$SAVT_TEMPLATES`, or `templates/` of the
/// source tree savt was built from.
pub fn template_dir() -> PathBuf {
    match std::env::var_os("SAVT_TEMPLATES") {
        Some(p) => PathBuf::from(p),
        None => Path::new(env!("CARGO_MANIFEST_DIR")).join("templates"),
    }
}

/// Reads `templates/<name>` and fills it.
pub fn fill_template(name: &str, vars: &[(&str, String)]) -> Result<String> {
    let path = template_dir().join(name);
    let text = read_text(&path)?;
    fill(&text, vars).map_err(|e| crate::error::Error(format!("{}: {}", path.display(), e.0)))
}

/// Fills `{{name}}` placeholders in `text`.
pub fn fill(text: &str, vars: &[(&str, String)]) -> Result<String> {
    let mut out = String::with_capacity(text.len() + 256);
    let mut used = vec![false; vars.len()];
    let mut rest = text;
    let mut line = 1usize;
    while let Some(i) = rest.find("{{") {
        let (head, tail) = rest.split_at(i);
        line += head.matches('\n').count();
        out.push_str(head);
        let Some(j) = tail.find("}}") else {
            bail!("line {line}: '{{{{' without '}}}}'");
        };
        let key = tail[2..j].trim();
        match vars.iter().position(|(k, _)| *k == key) {
            Some(p) => {
                used[p] = true;
                out.push_str(&vars[p].1);
            }
            None => bail!("line {line}: placeholder '{key}' has no value"),
        }
        rest = &tail[j + 2..];
    }
    out.push_str(rest);
    if let Some(p) = used.iter().position(|u| !u) {
        bail!("value given for '{}', which the template does not hold", vars[p].0);
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn fills_every_placeholder() {
        let t = "a {{x}} b {{ y }} {{x}}";
        assert_eq!(fill(t, &[("x", "1".into()), ("y", "2".into())]).unwrap(), "a 1 b 2 1");
    }
    #[test]
    fn missing_or_extra_values_fail() {
        assert!(fill("a\n{{x}}", &[]).unwrap_err().0.contains("line 2"));
        assert!(fill("a", &[("x", "1".into())]).is_err());
        assert!(fill("a {{x", &[("x", "1".into())]).is_err());
    }
}
