#!/usr/bin/env python3
# ==============================================================================
# tail_seeds.py -- pulses per noise seed, tail bench runs
# ==============================================================================
"""Reads the tail bench's run logs under RUN_DIR (make tail-seeds) and
prints the output pulses of each noise seed 1..N, then one summary line.

    python3 tools/tail_seeds.py RUN_DIR N

A run log (run.log, at any depth) names its seed in the deck's line
"tail: noise seed K" and its count in "pulses = P" (lib/pulses.inc).  A
seed with no log, no count, a count that is not a whole number, or two
logs has no count, and so has a run whose log holds an error line (a
void run, as the sign-off tool reads it).  Exit 0 when every seed 1..N has a count (whatever it
is: the counts are the record), 1 otherwise or on a bad argument.
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

# ---- line patterns -----------------------------------------------------------
SEED_LINE  = re.compile(r"^tail: noise seed (\S+)\s*$")
COUNT_LINE = re.compile(r"^pulses = (\S+)\s*$")
WHY_LINE   = re.compile(r"^pulses\.inc: .*$")
VOID_LINE  = re.compile(r"^(Error|error)\b.*$")


# ---- reading -----------------------------------------------------------------
def whole(text: str) -> int | None:
    try:
        v = float(text)
    except ValueError:
        return None
    return int(v) if v == int(v) else None


def read_log(path: Path) -> tuple[int | None, int | None, str]:
    """(seed, pulses, why): None where a line is missing or garbled;
    pulses None too when an error line voids the run."""
    seed = count = None
    why = void = ""
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        m = SEED_LINE.match(line)
        if m:
            seed = whole(m.group(1))
            if seed is None:
                why = f"seed {m.group(1)!r} is not a whole number"
        m = COUNT_LINE.match(line)
        if m:
            count = whole(m.group(1))
            if count is None:
                why = f"pulses {m.group(1)!r} is not a whole number"
        if not why and WHY_LINE.match(line):
            why = line
        if not void and VOID_LINE.match(line):
            void = line
    if void:
        return seed, None, f"void run: {void}"
    return seed, count, why


def summary(run_dir: Path, n: int) -> tuple[list[str], bool]:
    """The report's lines and whether every seed 1..n has a count."""
    logs: dict[int, list[tuple[Path, int | None, str]]] = {}
    unread: list[str] = []
    for path in sorted(run_dir.rglob("run.log")):
        seed, count, why = read_log(path)
        if seed is None:
            unread.append(f"{path}: no noise seed line" + (f" ({why})" if why else ""))
            continue
        logs.setdefault(seed, []).append((path, count, why))
    out: list[str] = []
    one = more = none = lost = 0
    for k in range(1, n + 1):
        runs = logs.get(k, [])
        if len(runs) != 1:
            lost += 1
            out.append(f"seed {k}: no count ({'no run log' if not runs else f'{len(runs)} run logs'})")
            continue
        path, count, why = runs[0]
        if count is None:
            lost += 1
            out.append(f"seed {k}: no count ({why or 'no pulses line'}; {path})")
            continue
        if count == 1:
            one += 1
        elif count > 1:
            more += 1
        else:
            none += 1
        out.append(f"seed {k}: pulses {count}")
    extra = sorted(s for s in logs if not 1 <= s <= n)
    for s in extra:
        out.append(f"note: a run log of seed {s}, outside 1..{n}, is not counted")
    out += [f"note: {u}" for u in unread]
    out.append(f"tail-seeds: {one} of {n} seeds gave exactly one pulse "
               f"({more} gave more, {none} none, {lost} no count)")
    return out, lost == 0 and not unread


# ---- main --------------------------------------------------------------------
def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: tail_seeds.py RUN_DIR N", file=sys.stderr)
        return 1
    run_dir = Path(argv[0])
    n = whole(argv[1])
    if n is None or n < 1:
        print(f"tail_seeds: N must be a whole number of at least 1, not {argv[1]!r}",
              file=sys.stderr)
        return 1
    if not run_dir.is_dir():
        print(f"tail_seeds: no run folder {run_dir}", file=sys.stderr)
        return 1
    lines, ok = summary(run_dir, n)
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
