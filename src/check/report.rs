//! The end of every check report.

/// The failures of a report, one line each, then its verdict.
pub fn verdict(failures: &[String]) -> String {
    let mut out: String = failures.iter().map(|f| format!("FAIL: {f}\n")).collect();
    out += if failures.is_empty() { "PASS\n" } else { "FAIL\n" };
    out
}
