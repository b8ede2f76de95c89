#!/usr/bin/env python3
# ==============================================================================
# logic.py -- the configuration register's benches in Icarus
# ==============================================================================
"""Command bench `logic` (no corners): compiles and runs in Icarus
logic/sn_cfg_tb.sv (two chained registers driving the channel model) and
logic/sn_cfg_reset_tb.sv (outputs after reset with the pins unknown),
and prints

    checks = N            failures = N
    outputs_checked = N   unknown_outputs = N

A missing tool, a failed compile or run, or a log whose figures are
missing, repeated, garbled or at odds with its own check lines exits 1
and prints no figure.

Usage: python3 benches/logic.py [WORK_DIR]   (default $SIGNOFF_DIR, else
build/logic)
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# ---- sources and benches -------------------------------------------------------
ROOT    = Path(__file__).resolve().parent.parent
SOURCES = ["logic/sn_cfg.sv", "model/sn_channel.sv"]
BENCHES = [  # top file, count figure, fault figure, line prefix it counts
    ("logic/sn_cfg_tb.sv",       "checks",          "failures",        "check "),
    ("logic/sn_cfg_reset_tb.sv", "outputs_checked", "unknown_outputs", "unknown "),
]


class BenchError(Exception):
    """A bench that could not run or whose log cannot be read."""


# ---- reading a log --------------------------------------------------------------
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


def figures(text, names):
    """The integer figures `names` from a log: each exactly once."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if not m or m.group(1) not in names:
            continue
        name, value = m.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the log")
    return found


def judged(text, count, fault, prefix):
    """Count and fault figures, held to the log's own lines: the fault
    figure equals the lines flagging a fault, the count is non-zero and
    not under the faults."""
    got = figures(text, (count, fault))
    lines = [l for l in text.splitlines() if l.startswith(prefix)]
    if prefix == "check ":
        flagged = sum(1 for l in lines if re.match(r"check \S+ FAIL", l))
        if got[count] != len(lines):
            raise BenchError(f"{count} = {got[count]} but {len(lines)} check lines")
    else:
        flagged = len(lines)
    if got[fault] != flagged:
        raise BenchError(f"{fault} = {got[fault]} but {flagged} lines flag one")
    if got[count] < 1 or got[fault] > got[count]:
        raise BenchError(f"{count} = {got[count]} with {fault} = {got[fault]}")
    return got


# ---- one bench in Icarus ---------------------------------------------------------
def run_bench(work, top):
    """Compile and run one bench; its log text."""
    stem = Path(top).stem
    sim  = work / f"{stem}.vvp"
    cmd  = ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(sim)]
    cmd += [str(ROOT / s) for s in SOURCES] + [str(ROOT / top)]
    comp = subprocess.run(cmd, capture_output=True, text=True)
    (work / f"{stem}.iverilog.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise BenchError(f"iverilog failed on {top}: {(comp.stdout + comp.stderr).strip()[:400]}")
    run = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True, cwd=work)
    (work / f"{stem}.vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited {run.returncode} on {top}: {(run.stdout + run.stderr).strip()[-400:]}")
    return run.stdout


def main(argv):
    work = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    work.mkdir(parents=True, exist_ok=True)
    out = {}
    for top, count, fault, prefix in BENCHES:
        out.update(judged(run_bench(work, top), count, fault, prefix))
    for _, count, fault, _ in BENCHES:
        print(f"{count} = {out[count]}")
        print(f"{fault} = {out[fault]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except BenchError as e:
        print(f"logic: {e}", file=sys.stderr)
        sys.exit(1)
