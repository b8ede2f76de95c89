#!/usr/bin/env python3
# ==============================================================================
# tail_seeds_tests.py -- tests of tools/tail_seeds.py
# ==============================================================================
"""Runs tools/tail_seeds.py on the run logs in tests/cases/tail_seeds/ and
checks its lines and exit code.

    python3 tests/tail_seeds_tests.py

ok/ holds seeds 3, 1, 4, 2 (in folder order) with 1, 2, 0 and 1 pulses;
void/ a counted run with an error line; nocount/ a run that printed no
count; garbled/ a count and a seed that are not whole numbers; twice/ two
logs of one seed.  The last line printed is "N passed, N failed"; exit 1
on any failure.
"""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

# ---- settings ----------------------------------------------------------------
HERE  = Path(__file__).resolve().parent
TOOL  = HERE.parent / "tools" / "tail_seeds.py"
CASES = HERE / "cases" / "tail_seeds"

# ---- cases -------------------------------------------------------------------
# (name, args, exit code, lines that must be printed, text that must not)
OK_LINES = ["seed 1: pulses 2", "seed 2: pulses 1", "seed 3: pulses 1", "seed 4: pulses 0",
            "tail-seeds: 2 of 4 seeds gave exactly one pulse (1 gave more, 1 none, 0 no count)"]
CASES_RUN = [
    ("four seeds", [CASES / "ok", "4"], 0, OK_LINES, "no count ("),
    ("a seed with no log", [CASES / "ok", "5"], 1,
     OK_LINES[:4] + ["seed 5: no count (no run log)",
                     "tail-seeds: 2 of 5 seeds gave exactly one pulse (1 gave more, 1 none, 1 no count)"],
     None),
    ("seeds beyond N", [CASES / "ok", "2"], 0,
     ["seed 1: pulses 2", "seed 2: pulses 1",
      "note: a run log of seed 3, outside 1..2, is not counted",
      "tail-seeds: 1 of 2 seeds gave exactly one pulse (1 gave more, 0 none, 0 no count)"],
     None),
    ("a void run", [CASES / "void", "1"], 1,
     ["tail-seeds: 0 of 1 seeds gave exactly one pulse (0 gave more, 0 none, 1 no count)"],
     "seed 1: pulses"),
    ("no count printed", [CASES / "nocount", "1"], 1,
     ["tail-seeds: 0 of 1 seeds gave exactly one pulse (0 gave more, 0 none, 1 no count)"],
     "seed 1: pulses"),
    ("garbled count and seed", [CASES / "garbled", "2"], 1,
     ["seed 2: no count (no run log)",
      "tail-seeds: 0 of 2 seeds gave exactly one pulse (0 gave more, 0 none, 2 no count)"],
     "seed 1: pulses"),
    ("one seed twice", [CASES / "twice", "1"], 1,
     ["seed 1: no count (2 run logs)",
      "tail-seeds: 0 of 1 seeds gave exactly one pulse (0 gave more, 0 none, 1 no count)"],
     None),
    ("no run folder", [CASES / "none", "4"], 1, [], "tail-seeds:"),
    ("N of zero", [CASES / "ok", "0"], 1, [], "tail-seeds:"),
    ("N not a number", [CASES / "ok", "x"], 1, [], "tail-seeds:"),
    ("no N", [CASES / "ok"], 1, [], "tail-seeds:"),
]
# part of a line that must be printed, for the reasons
REASONS = {
    "a void run": "void run: Error: sensor capacitance",
    "no count printed": "pulses.inc: the output is not low at both ends of the window",
    "garbled count and seed": "pulses 'two' is not a whole number",
}


def main(argv: list[str]) -> int:
    if argv:
        print(f"tail_seeds_tests: no arguments are taken ({' '.join(argv)})")
        return 1
    passed = failed = 0
    for name, args, code, lines, never in CASES_RUN:
        res = subprocess.run([sys.executable, str(TOOL), *map(str, args)],
                             capture_output=True, text=True, timeout=60)
        got = res.stdout.splitlines()
        why = []
        if res.returncode != code:
            why.append(f"exit {res.returncode}, want {code}")
        why += [f"missing line '{l}'" for l in lines if l not in got]
        if never and never in res.stdout:
            why.append(f"printed '{never}'")
        if name in REASONS and REASONS[name] not in res.stdout:
            why.append(f"no reason '{REASONS[name]}'")
        if not why:
            passed += 1
            print(f"PASS {name}")
        else:
            failed += 1
            print(f"FAIL {name}: {'; '.join(why)}")
            print("  " + "\n  ".join((res.stdout + res.stderr).splitlines()))
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
