// Pending list

use anyhow::{Context, Result, bail};
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
}

pub fn read(path: &Path) -> Result<Vec<Row>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse(&text, &path.display().to_string())
}

pub fn parse(text: &str, name: &str) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let Some((key, reason)) = line.split_once(char::is_whitespace) else {
            bail!("{name}:{}: row '{line}' has no reason", number + 1);
        };
        rows.push(Row { key: key.to_string(), reason: reason.trim().to_string() });
    }
    Ok(rows)
}

/// Matches a key against a row key in which `*` stands for any text.
pub fn matches(pattern: &str, key: &str) -> bool {
    match pattern.split_once('*') {
        None => pattern == key,
        Some((head, tail)) => {
            key.starts_with(head) && {
                let rest = &key[head.len()..];
                (0..=rest.len()).any(|start| rest.is_char_boundary(start) && matches(tail, &rest[start..]))
            }
        }
    }
}

/// The project's own `arc:` rows for one cell and corner, written out in full.
pub fn arc_rows<'a>(rows: &'a [Row], cell: &str, corner: &str) -> Vec<&'a Row> {
    let prefix = format!("arc:{cell}/{corner}/");
    rows.iter().filter(|row| row.key.starts_with(&prefix)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_rows_and_matches_patterns() {
        let rows = parse("arc:*   an arc left out\n\nmiss:x/y  1.4 over\n", "pending").unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[1].reason, "1.4 over");
        assert!(matches("arc:*", "arc:sg13g2_dfrbp_1/tt/setup_rising:D:rise"));
        assert!(matches("udlex:liberty:*/tt/present", "udlex:liberty:sg13g2_inv_1/tt/present"));
        assert!(!matches("udlex:liberty:*/tt/present", "udlex:liberty:sg13g2_inv_1/ss/present"));
        assert!(!matches("arc:a", "arc:ab"));
        assert!(parse("lonely-key\n", "pending").unwrap_err().to_string().contains("pending:1"));
    }
}

/// Problems of the pending list: an accuracy check on it, a corner with neither a library
/// nor a row, or a corner with both.
pub fn problems(rows: &[Row], corners: &[(&str, bool)]) -> Vec<String> {
    let mut problems = Vec::new();
    for row in rows {
        let parts: Vec<&str> = row.key.split(':').collect();
        if parts.len() >= 2 && matches!(parts[1], "goals" | "reference" | "spec") {
            problems.push(format!("{} is an accuracy check, which may not stand on the pending list", row.key));
        }
    }
    for (corner, built) in corners {
        let key = format!("udlex:liberty:{corner}/present");
        let listed = rows.iter().any(|row| row.key == key);
        match (built, listed) {
            (false, false) => problems.push(format!("corner {corner} has no library and no row {key}")),
            (true, true) => problems.push(format!("corner {corner} has a library but {key} still stands")),
            _ => {}
        }
    }
    problems
}

#[cfg(test)]
mod checks {
    use super::*;

    fn rows(text: &str) -> Vec<Row> {
        parse(text, "pending").unwrap()
    }

    #[test]
    fn refuses_accuracy_checks() {
        let list = rows("udlex:goals:kit_median_error_tt_constraints_pct  over\nudlex:spec:constraint_x  over\nudlex:reference:tt/plain  over\n");
        assert_eq!(problems(&list, &[]).len(), 3);
        let list = rows("udlex:liberty:ss/present  not yet\nudlex:goalsetter  own row\nmiss:spec-like  own row\n");
        assert!(problems(&list, &[("ss", false)]).is_empty());
    }

    #[test]
    fn a_corner_needs_a_library_or_a_row_but_not_both() {
        let list = rows("udlex:liberty:ss/present  not yet\n");
        assert!(problems(&list, &[("tt", true), ("ss", false)]).is_empty());
        assert_eq!(problems(&list, &[("ss", true)]).len(), 1);
        assert_eq!(problems(&list, &[("ff", false)]).len(), 1);
    }
}
