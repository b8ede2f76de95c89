#!/usr/bin/env python3
# ==============================================================================
# demo_tests.py -- tests of tools/demo_table.py
# ==============================================================================
"""Runs tools/demo_table.py on small made-up build folders: one holding a
whole demo run (known answer), and copies of it with one thing spoilt,
each of which must exit 1 with no table.  The last line printed is always
"N passed, N failed"; any failure exits 1.

Python 3.11, standard library only.
"""
from __future__ import annotations

import subprocess
import sys
import tempfile
from pathlib import Path

# ---- settings ----------------------------------------------------------------
HERE = Path(__file__).resolve().parent
TOOL = HERE.parent / "tools" / "demo_table.py"

# ---- a whole demo run --------------------------------------------------------
VALUES = """row,where,value,unit,netlist
function_tt,tt range_b=0,1.0,,schematic
function_tt,tt range_b=1,1.0,,schematic
delay,tt range_b=0,2.76707,ns,schematic
delay,tt range_b=1,2.78455,ns,schematic
"""
LOGS = {
    ("func", 0):  "fired = 1\nipe_ua = 16.4399\ntpk_ns = 1.595\n"
                  "thr21_pe = 0.888309\niout_ma = 0.999045\n",
    ("func", 1):  "fired = 1\nipe_ua = 15.955\ntpk_ns = 1.525\n"
                  "thr21_pe = 0.915319\niout_ma = 0.999060\n",
    ("delay", 0): "delay_ns = 2.76707\nt_thr_ns = 1.1919\nt_dout_ns = 2.5908\n",
    ("delay", 1): "delay_ns = 2.78455\nt_thr_ns = 1.1854\nt_dout_ns = 2.6082\n",
}


def write_run(root: Path) -> Path:
    build = root / "demo"
    (build / "spec").mkdir(parents=True)
    (build / "spec" / "values.csv").write_text(VALUES)
    for (bench, rng), text in LOGS.items():
        folder = build / "spec" / bench / f"tt_range_b_{rng}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(
            "Note: Simulation executed from .control section\n" + text)
    return build


def edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new))


# ---- spoilers: (name, change, words stderr must hold) ------------------------
def no_tpk(b):      edit(b / "spec/func/tt_range_b_1/run.log", "tpk_ns = 1.525\n", "")
def garbled(b):     edit(b / "spec/func/tt_range_b_0/run.log", "ipe_ua = 16.4399", "ipe_ua = 16.4x")
def nan_value(b):   edit(b / "spec/delay/tt_range_b_1/run.log", "t_thr_ns = 1.1854", "t_thr_ns = nan")
def twice(b):       edit(b / "spec/delay/tt_range_b_0/run.log", "t_dout_ns = 2.5908\n",
                         "t_dout_ns = 2.5908\nt_dout_ns = 2.6\n")
def empty_row(b):   edit(b / "spec/values.csv", "delay,tt range_b=1,2.78455", "delay,tt range_b=1,")
def no_row(b):      edit(b / "spec/values.csv", "function_tt,tt range_b=0,1.0,,schematic\n", "")
def no_log(b):      (b / "spec/delay/tt_range_b_0/run.log").unlink()
def no_values(b):   (b / "spec/values.csv").unlink()
def bad_csv(b):     (b / "spec/values.csv").write_text("garbage;no;columns\n1;2;3\n")

SPOILT = [
    ("a figure missing",            no_tpk,    "no tpk_ns"),
    ("a garbled number",            garbled,   "not a number"),
    ("a nan",                       nan_value, "t_thr_ns"),
    ("a figure printed twice",      twice,     "2 times"),
    ("a row with no value",         empty_row, "row delay has no value"),
    ("a row missing",               no_row,    "row function_tt"),
    ("a run log missing",           no_log,    "no run log"),
    ("values.csv missing",          no_values, "values.csv"),
    ("values.csv garbled",          bad_csv,   "no row, where and value"),
]


# ---- running -----------------------------------------------------------------
def run(build: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(TOOL), str(build)],
                          capture_output=True, text=True, timeout=60)


def main() -> int:
    passed = failed = 0

    def report(name: str, problems: list[str]) -> None:
        nonlocal passed, failed
        if problems:
            failed += 1
            print(f"FAIL  {name}: {'; '.join(problems)}")
        else:
            passed += 1
            print(f"PASS  {name}")

    # known answer
    with tempfile.TemporaryDirectory(prefix="snitra-demo-") as tmp:
        done = run(write_run(Path(tmp)))
        problems = [] if done.returncode == 0 else [f"exit {done.returncode}: {done.stderr.strip()}"]
        want = [("fired", "1", "1"), ("delay", "2.767", "2.785"),
                ("I_pe at isum", "16.44", "15.96"), ("I_pe spike time", "1.595", "1.525"),
                ("DAC at code 21 over I_pe", "0.888", "0.915"),
                ("output current", "0.999", "0.999"),
                ("buffer current at threshold", "1.192", "1.185"),
                ("dout half swing", "2.591", "2.608")]
        lines = done.stdout.splitlines()
        for label, a, b in want:
            hits = [l for l in lines if l.startswith(label)]
            if len(hits) != 1 or hits[0].split()[-2:] != [a, b]:
                problems.append(f"no line '{label} ... {a} {b}'")
        report("known answer", problems)

    # a missing build folder
    with tempfile.TemporaryDirectory(prefix="snitra-demo-") as tmp:
        done = run(Path(tmp) / "none")
        report("no build folder",
               [] if done.returncode == 1 and "no build folder" in done.stderr
               else [f"exit {done.returncode}, stderr {done.stderr.strip()!r}"])

    # each spoilt copy must fail, with no table
    for name, spoil, words in SPOILT:
        with tempfile.TemporaryDirectory(prefix="snitra-demo-") as tmp:
            build = write_run(Path(tmp))
            spoil(build)
            done = run(build)
            problems = []
            if done.returncode != 1:
                problems.append(f"exit {done.returncode}, expected 1")
            if words not in done.stderr:
                problems.append(f"stderr lacks {words!r}: {done.stderr.strip()!r}")
            if done.stdout.strip():
                problems.append("a table was printed")
            report(name, problems)

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
