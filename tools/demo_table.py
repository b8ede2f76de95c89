#!/usr/bin/env python3
# ==============================================================================
# demo_table.py -- the demo's 1-PE figures, both ranges
# ==============================================================================
"""Print the table of `make demo`: the 1-PE figures of func and delay at tt
in range A and range B, as one `signoff sim` run left them in BUILD
(default build/demo): the rows' values from spec/values.csv, the other
figures from each run's spec/BENCH/tt_range_b_R/run.log.  No figure is
recomputed here.

Usage: python3 tools/demo_table.py [BUILD]

Exit 0 when every figure of the table is there, met or not (signoff sim
judges the rows and prints its verdict above); exit 1 when BUILD,
values.csv or a run log is missing, when a figure is missing or does not
read as a number: a check that cannot run fails.

Python 3.11, standard library only.
"""
from __future__ import annotations

import csv
import math
import re
import sys
from pathlib import Path

# ---- table -------------------------------------------------------------------
# label, source, name, format; source "row" reads values.csv,
# "func"/"delay" that bench's run log at tt
TABLE = [
    ("fired, 1 PE at code 21",            "row",   "function_tt", "{:.0f}"),
    ("delay (ns), row <= 3 ns",           "row",   "delay",       "{:.3f}"),
    ("I_pe at isum, spike (uA)",          "func",  "ipe_ua",      "{:.2f}"),
    ("I_pe spike time after t0 (ns)",     "func",  "tpk_ns",      "{:.3f}"),
    ("DAC at code 21 over I_pe (PE)",     "func",  "thr21_pe",    "{:.3f}"),
    ("output current at rest (mA)",       "func",  "iout_ma",     "{:.3f}"),
    ("buffer current at threshold (ns)",  "delay", "t_thr_ns",    "{:.3f}"),
    ("dout half swing (ns)",              "delay", "t_dout_ns",   "{:.3f}"),
]
RANGES = (("range A", 0), ("range B", 1))
CORNER = "tt"
LINE   = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


class Missing(Exception):
    """A file or figure the table needs is not there, or not a number."""


# ---- readers -----------------------------------------------------------------
def number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise Missing(f"{what} reads {text!r}, not a number") from None
    if math.isnan(value) or math.isinf(value):
        raise Missing(f"{what} is {text}")
    return value


def read_rows(build: Path) -> dict[tuple[str, str], str]:
    """{(row, where): value text} from spec/values.csv."""
    path = build / "spec" / "values.csv"
    if not path.is_file():
        raise Missing(f"no {path}")
    out: dict[tuple[str, str], str] = {}
    with path.open(newline="") as fh:
        reader = csv.DictReader(fh)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise Missing(f"{path} has no row, where and value columns")
        for rec in reader:
            out[(rec["row"], rec["where"])] = rec["value"] or ""
    return out


def read_log(path: Path) -> dict[str, list[str]]:
    """{name: [value texts]} of the lines 'name = value' of one run log."""
    if not path.is_file():
        raise Missing(f"no run log {path}")
    out: dict[str, list[str]] = {}
    for line in path.read_text(errors="replace").splitlines():
        m = LINE.match(line.strip())
        if m:
            out.setdefault(m.group(1), []).append(m.group(2))
    return out


def figure(build: Path, rows, logs, source: str, name: str, rng: int) -> float:
    if source == "row":
        where = f"{CORNER} range_b={rng}"
        text = rows.get((name, where))
        if not text:
            raise Missing(f"row {name} has no value at {where} in values.csv")
        return number(text, f"row {name} at {where}")
    key = (source, rng)
    if key not in logs:
        logs[key] = read_log(build / "spec" / source / f"{CORNER}_range_b_{rng}" / "run.log")
    texts = logs[key].get(name)
    if not texts:
        raise Missing(f"{source} printed no {name} at {CORNER} range_b={rng}")
    if len(texts) > 1:
        raise Missing(f"{source} printed {name} {len(texts)} times at {CORNER} range_b={rng}")
    return number(texts[0], f"{source}.{name} at {CORNER} range_b={rng}")


# ---- table -------------------------------------------------------------------
def table(build: Path) -> list[str]:
    if not build.is_dir():
        raise Missing(f"no build folder {build}")
    rows, logs = read_rows(build), {}
    width = max(len(label) for label, *_ in TABLE)
    lines = [f"Snitra demo: 1 PE at code 21, {CORNER}, extracted buffer and "
             f"discriminator ({build})",
             f"{'figure':<{width}}  {RANGES[0][0]:>9}  {RANGES[1][0]:>9}",
             f"{'-' * width}  {'-' * 9}  {'-' * 9}"]
    for label, source, name, fmt in TABLE:
        cells = [fmt.format(figure(build, rows, logs, source, name, rng))
                 for _, rng in RANGES]
        lines.append(f"{label:<{width}}  {cells[0]:>9}  {cells[1]:>9}")
    return lines


def main(argv: list[str]) -> int:
    if len(argv) > 2:
        print("usage: demo_table.py [BUILD]", file=sys.stderr)
        return 1
    build = Path(argv[1] if len(argv) == 2 else "build/demo")
    try:
        lines = table(build)
    except Missing as exc:
        print(f"demo_table: {exc}; no table", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
