#!/usr/bin/env python3
# ==============================================================================
# logic_tests.py -- the logic bench's log reading
# ==============================================================================
"""Short tests of benches/logic.py on logs in tests/cases/logic/: known
counts that catch a swapped or lost figure, logs whose figures disagree
with their own lines, and missing, repeated or garbled figures that must
fail. Run by tests/runner.py. Python 3.11, standard library only."""

from __future__ import annotations

import sys
from pathlib import Path

# ---- settings ----------------------------------------------------------------
HERE  = Path(__file__).resolve().parent
CASES = HERE / "cases" / "logic"
sys.path.insert(0, str(HERE.parent / "benches"))
sys.path.insert(0, str(HERE))
import logic as lb  # noqa: E402
import runner       # noqa: E402
test = runner.test

TB    = ("checks", "failures", "check ")
RESET = ("outputs_checked", "unknown_outputs", "unknown ")


def read(name: str) -> str:
    return (CASES / name).read_text()


def fails(text: str, spec: tuple) -> bool:
    try:
        lb.judged(text, *spec)
    except lb.BenchError:
        return True
    return False


# ---- known answers -----------------------------------------------------------
@test
def tb_counts():
    got = lb.judged(read("tb_ok.log"), *TB)
    assert got == {"checks": 5, "failures": 2}, got


@test
def reset_counts():
    got = lb.judged(read("reset_ok.log"), *RESET)
    assert got == {"outputs_checked": 66, "unknown_outputs": 3}, got


# ---- figures at odds with the log --------------------------------------------
@test
def tb_undercount_fails():
    assert fails(read("tb_undercount.log"), TB)


@test
def tb_lost_check_fails():
    assert fails(read("tb_lost_check.log"), TB)


@test
def reset_undercount_fails():
    assert fails(read("reset_undercount.log"), RESET)


@test
def reset_nothing_checked_fails():
    assert fails(read("reset_nothing_checked.log"), RESET)


# ---- missing, garbled, repeated ----------------------------------------------
@test
def tb_missing_figure_fails():
    assert fails(read("tb_no_failures.log"), TB)


@test
def tb_garbled_fails():
    assert fails(read("tb_garbled.log"), TB)


@test
def tb_twice_fails():
    assert fails(read("tb_twice.log"), TB)


@test
def empty_log_fails():
    assert fails("", TB) and fails("", RESET)


@test
def reset_log_is_not_a_tb_log():
    assert fails(read("reset_ok.log"), TB)


# ---- runner ------------------------------------------------------------------
if __name__ == "__main__":
    sys.exit(runner.main())
