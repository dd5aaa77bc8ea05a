// Search controllers

use super::plan::Bisection;
use super::template::{Fields, fill, indent, si};
use anyhow::{Result, bail};

const BISECT_CONTROL: &str = include_str!("../../decks/bisect.ctl");
const DECIDE_CONTROL: &str = include_str!("../../decks/decide.ctl");

/// Passes only when every probe sets a pass. The probes run in turn from the one that failed
/// last at this point (`u_lastfail`), and the first failure ends the turn, because the whole
/// fails whatever the others give. Each outcome starts as a failure, so a probe whose run stops
/// before it sets one fails the whole.
pub fn all_pass(probes: &[String]) -> String {
    let count = probes.len();
    let mut text = format!(
        "  let u_pass = 1\n  let u_stateok = 1\n  let u_runs = 0\n  let u_turn = 0\n  while u_turn lt {count}\n    \
         let u_which = u_lastfail + u_turn\n    if u_which ge {count}\n      let u_which = u_which - {count}\n    end\n    \
         if u_pass * u_stateok\n      let u_pass = 0\n      let u_stateok = 0\n      set u_passtext = 0\n      set u_heldtext = 0\n"
    );
    for (number, probe) in probes.iter().enumerate() {
        text.push_str(&format!("      if u_which eq {number}\n"));
        text.push_str(&indent(probe.trim_end(), "      "));
        text.push_str("\n      end\n");
    }
    text.push_str(
        "      let u_runs = u_runs + 1\n      if u_pass eq 0\n        let u_lastfail = u_which\n      end\n    end\n    \
         let u_turn = u_turn + 1\n  end\n  let u_ntran = u_ntran + u_runs - 1\n",
    );
    text
}

/// The bisection controller around a probe that sets `u_pass` from `u_x` and `u_tmax`.
pub fn bisect_block(name: &str, columns: usize, bisection: &Bisection, probe: &str) -> Result<String> {
    let fields = Fields::new()
        .with("name", name)
        .with("columns", columns)
        .with("width", si(bisection.width))
        .with("widen_step", si(bisection.widen_step))
        .with("max_widen", bisection.max_widen)
        .with("tolerance", si(bisection.tolerance))
        .with("step", si(bisection.step))
        .with("rerun_step", si(bisection.rerun_step))
        .with("probe", probe.trim_end());
    fill(BISECT_CONTROL, &fields)
}

/// The decision whether the boundary of a probe that sets `u_pass` from `u_x` and `u_tmax`
/// lies between `low` and `high`, followed by the full bisection of `bisection` when it does
/// not pass.
pub fn decide_block(
    name: &str,
    columns: usize,
    low: f64,
    high: f64,
    bisection: &Bisection,
    probe: &str,
) -> Result<String> {
    let search = bisect_block(name, columns, bisection, probe)?;
    decide_or(name, low, high, bisection, probe, &search)
}

/// The decision between `low` and `high` with the steps of `bisection`, followed by `search`
/// when it does not pass. It passes when the probe fails at `low` and passes at `high` at the
/// maximum step and at the rerun step.
pub fn decide_or(name: &str, low: f64, high: f64, bisection: &Bisection, probe: &str, search: &str) -> Result<String> {
    if low.is_nan() || high.is_nan() || low >= high {
        bail!("the decision of {name} needs a lower end below the upper one, not {low:e} and {high:e}");
    }
    let fields = Fields::new()
        .with("name", name)
        .with("low", si(low))
        .with("high", si(high))
        .with("step", si(bisection.step))
        .with("rerun_step", si(bisection.rerun_step))
        .with("probe", probe.trim_end())
        .with("search", indent(search.trim_end(), "  "));
    fill(DECIDE_CONTROL, &fields)
}
