#!/usr/bin/env python3
# ==============================================================================
# flow_tests.py -- the flow script's report parsing
# ==============================================================================
"""Short tests of flow/flow.py on the snippets in tests/cases/flow/.

Known answers tight enough to catch a factor of 2 or a swapped sign, both
orders where a worst is picked, and missing or garbled reports that must
fail. No flow runs. Run by tests/runner.py (known misses in
tests/misses.txt; the last line is 'N passed, N failed'). Python 3.11,
standard library only.
"""

from __future__ import annotations

import os
import subprocess
import sys
import tempfile
from pathlib import Path

# ---- settings ----------------------------------------------------------------
HERE  = Path(__file__).resolve().parent
CASES = HERE / "cases" / "flow"
SCRIPT = HERE.parent / "flow" / "flow.py"
sys.path.insert(0, str(HERE.parent / "flow"))
import flow as fl  # noqa: E402

sys.path.insert(0, str(HERE))
import runner  # noqa: E402
test = runner.test


def case(name: str) -> str:
    return (CASES / name).read_text()


def fails(fn, *args) -> bool:
    """True when fn raises the script's error."""
    try:
        fn(*args)
    except fl.FlowError:
        return True
    return False


# ---- route -------------------------------------------------------------------
@test
def route_clean_is_zero():
    assert fl.violations(case("drc_clean.rpt"), case("route_0.json")) == 0


@test
def route_three_entries():
    # three entries of three lines: not 9 lines, not 1 report
    assert fl.drc_count(case("drc_three.rpt")) == 3
    assert fl.violations(case("drc_three.rpt"), case("route_3.json")) == 3


@test
def route_final_metric_not_first_iteration():
    # iter:0 holds 3 (and 9): the final count is read
    assert fl.drc_metric(case("route_0.json")) == 0
    assert fl.drc_metric(case("route_3.json")) == 3


@test
def route_report_and_metric_disagree():
    assert fails(fl.violations, case("drc_clean.rpt"), case("route_3.json"))
    assert fails(fl.violations, case("drc_three.rpt"), case("route_0.json"))


@test
def route_garbled_fails():
    assert fails(fl.drc_count, case("drc_garbled.rpt"))
    assert fails(fl.drc_count, case("drc_cut.rpt"))


@test
def route_metric_missing_or_garbled_fails():
    assert fails(fl.drc_metric, case("route_nokey.json"))
    assert fails(fl.drc_metric, case("route_garbled.json"))
    assert fails(fl.drc_metric, "[3]")
    assert fails(fl.drc_metric, '{"detailedroute__route__drc_errors": -1}')


@test
def route_report_missing_fails():
    assert fails(fl.read, CASES / "drc_absent.rpt", "route report")


# ---- timing ------------------------------------------------------------------
@test
def timing_hold_worse():
    setup, hold, period = fl.corner_timing(case("sta_hold_worse.log"))
    assert (setup, hold, period) == (4.1199, 0.0947, 20.0)
    assert fl.worst_of(setup, hold) == 0.0947


@test
def timing_setup_worse_negative():
    # min line first, max line negative: sign kept
    setup, hold, period = fl.corner_timing(case("sta_setup_worse.log"))
    assert (setup, hold, period) == (-0.215, 0.3085, 12.5)
    assert fl.worst_of(setup, hold) == -0.215


@test
def worst_of_both_orders():
    assert fl.worst_of(0.2, 0.1) == 0.1
    assert fl.worst_of(0.1, 0.2) == 0.1
    assert fl.worst_of(-0.3, 0.1) == -0.3
    assert fl.worst_of(0.1, -0.3) == -0.3


@test
def timing_no_path_fails():
    assert fails(fl.corner_timing, case("sta_no_path.log"))
    assert fails(fl.number, "1e30", "slack")


@test
def timing_missing_line_fails():
    assert fails(fl.corner_timing, case("sta_no_min.log"))
    assert fails(fl.corner_timing, case("sta_no_period.log"))
    assert fails(fl.corner_timing, "")


@test
def timing_doubled_line_fails():
    log = case("sta_hold_worse.log") + "worst slack min -0.5000\n"
    assert fails(fl.corner_timing, log)


@test
def timing_unconstrained_fails():
    assert fails(fl.corner_timing, case("sta_unconstrained.log"))


@test
def timing_unannotated_driver_fails():
    # clkload0/Y has no net; _38_/Y lacks parasitics
    assert fl.unannotated(case("sta_no_spef.log")) == ["_38_/Y"]
    assert fails(fl.corner_timing, case("sta_no_spef.log"))
    assert fl.unannotated(case("sta_hold_worse.log")) == []


# ---- script ------------------------------------------------------------------
def script(env_extra: dict, *args: str) -> subprocess.CompletedProcess:
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    env.update(env_extra)
    return subprocess.run([sys.executable, str(SCRIPT), *args], env=env,
                          capture_output=True, text=True, timeout=60)


@test
def script_without_folder_fails():
    proc = script({})
    assert proc.returncode != 0 and proc.stdout == "", proc


@test
def script_without_flow_fails():
    # FLOW_HOME without ORFS (or a tool missing):
    # non-zero, no figure on stdout
    with tempfile.TemporaryDirectory() as d:
        proc = script({"SIGNOFF_DIR": d, "FLOW_HOME": d})
    assert proc.returncode == 1 and proc.stdout == "", proc
    assert proc.stderr.startswith("flow: "), proc.stderr


# ---- runner ------------------------------------------------------------------
if __name__ == "__main__":
    sys.exit(runner.main())
