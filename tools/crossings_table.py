#!/usr/bin/env python3
# ==============================================================================
# crossings_table.py -- corner-crossings table for doc/corners.rst
# ==============================================================================
"""Write the corner-crossings table of doc/corners.rst from runs/crossings.log.

Usage: python3 tools/crossings_table.py [LOG] [--config TOML] [--doc RST]

The verdicts (met, missed) and the row values are signoff's own, copied from
its 'row ...' lines; func's side figures come from its bench lines and are
only printed.  A figure that is missing or garbled is written as missing and
the exit code is 1; a log, config or doc that cannot be read exits 2.
"""
from __future__ import annotations

import argparse
import datetime
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

# ---- settings ----------------------------------------------------------------
START_MARK = ".. crossings-table-start"
END_MARK   = ".. crossings-table-end"
RANGES     = {0: "A", 1: "B"}
SIDE       = {"func":  ["ipe_ua", "idac_ua", "thr21_pe", "iout_ma"],
              "quiet": ["irest_ua"]}

# ---- log line patterns -------------------------------------------------------
HEADER  = re.compile(r"^# crossings: started (\S+) at commit ([0-9a-f]{7,40})"
                     r"(?:; uncommitted: (.+))?$")
SECTION = re.compile(r"^== (\w+) (\w+)(?: range_b=(\d))?$")
EXIT    = re.compile(r"^== exit (\d+)$")
ROW     = re.compile(r"^row (\w+), (met|missed) on the ([a-z ]+?): (\S+)"
                     r"(?: [A-Za-z%]+)? \((?:at most|at least) [^)]+\)"
                     r" at (\w+)(?: range_b=(\S+))?(?:;.*)?$")
NOROW   = re.compile(r"^row (\w+), not measured")
BENCH   = re.compile(r"^(\w+) (\w+)(?: range_b=(\S+))?: (.*)$")
NUMBER  = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


# ---- records -----------------------------------------------------------------
@dataclass
class Row:
    name:    str
    bench:   str
    figure:  str
    limit:   str
    ranges:  list
    corners: list | None = None          # the row's corners; None: all


@dataclass
class Point:
    value:  str = ""
    status: str = "missing"
    note:   str = ""


# ---- configuration -----------------------------------------------------------
def read_config(path: Path):
    try:
        cfg = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SystemExit(f"crossings_table: cannot read {path}: {exc}")
    corners = [c["name"] for c in cfg.get("corner", [])]
    benches = [b["name"] for b in cfg.get("bench", [])]
    rows = []
    for s in cfg.get("spec", []):
        bench, _, fig = s["figure"].partition(".")
        unit = f" {s['unit']}" if "unit" in s else ""
        parts = []
        if "min" in s:
            parts.append(f">= {s['min']:g}{unit}")
        if "max" in s:
            parts.append(f"<= {s['max']:g}{unit}")
        rb = s.get("at", {}).get("range_b")
        ranges = [None] if rb is None else (rb if isinstance(rb, list) else [rb])
        only = s.get("corners")
        if only is not None and not set(only) <= set(corners):
            raise SystemExit(f"crossings_table: {path}: row {s['name']} names a corner it does not hold")
        rows.append(Row(s["name"], bench, fig, ", ".join(parts), ranges, only))
    if not corners or not rows:
        raise SystemExit(f"crossings_table: {path} has no [[corner]] or no [[spec]]")
    return corners, benches, rows


# ---- expected points ---------------------------------------------------------
def expected(corners, benches, rows):
    """{(corner, range, label): (limit, bench)} in table order."""
    out = {}
    for c in corners:
        for rng in (None, 0, 1):
            for r in rows:
                if rng in r.ranges and (r.corners is None or c in r.corners):
                    out[(c, rng, r.name)] = (r.limit, r.bench)
            for bench, figs in SIDE.items():
                if bench not in benches:
                    continue
                b_ranges = {x for r in rows if r.bench == bench for x in r.ranges}
                if rng in b_ranges:
                    for f in figs:
                        out[(c, rng, f"{bench}.{f}")] = ("(printed)", bench)
    return out


# ---- log ---------------------------------------------------------------------
def as_range(text):
    if text is None:
        return None
    try:
        v = float(text)
    except ValueError:
        return "bad"
    return int(v) if v in (0.0, 1.0) else "bad"


def read_log(path: Path, corners, benches, points):
    """Fill points from the log; returns (header, problems)."""
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as exc:
        raise SystemExit(f"crossings_table: cannot read {path}: {exc}")
    header, problems, sec = None, [], None
    for n, raw in enumerate(lines, 1):
        line = raw.rstrip()
        where = f"{path.name} line {n}"
        if line.startswith("# crossings:"):
            m = HEADER.match(line)
            if not m or header:
                problems.append(f"{where}: unreadable or second header '{line}'")
            else:
                header = m.groups()
            continue
        if line.startswith("== "):
            m, e = SECTION.match(line), EXIT.match(line)
            if e:
                if sec and e.group(1) not in ("0", "1"):
                    problems.append(f"{where}: {sec[0]} at {sec[1]} exited {e.group(1)}")
                sec = None
            elif m and m.group(1) in benches and m.group(2) in corners:
                sec = (m.group(1), m.group(2), as_range(m.group(3)))
            else:
                problems.append(f"{where}: unreadable section line '{line}'")
                sec = None
            continue
        if sec is None:
            continue
        bench, corner, rng = sec
        # ---- signoff's row verdicts ----
        if line.startswith("row "):
            m, nm = ROW.match(line), NOROW.match(line)
            if nm:
                key = (corner, rng, nm.group(1))
                if key in points:
                    points[key].note = "not measured"
                continue
            if not m:
                problems.append(f"{where}: unreadable row line '{line}'")
                continue
            name, verdict, _, value, at_c, at_r = m.groups()
            key = (corner, rng, name)
            if at_c != corner or as_range(at_r) != rng or not NUMBER.match(value):
                problems.append(f"{where}: row line does not fit its section: '{line}'")
                continue
            if key not in points:
                problems.append(f"{where}: row {name} is not expected here")
            elif points[key].status != "missing":
                problems.append(f"{where}: row {name} at {corner} given twice")
                points[key] = Point(note="given twice")
            else:
                points[key] = Point(value, verdict)
            continue
        # ---- bench figure lines ----
        m = BENCH.match(line)
        if m and m.group(1) == bench and m.group(2) == corner:
            if as_range(m.group(3)) != rng:
                problems.append(f"{where}: bench line does not fit its section")
                continue
            for pair in m.group(4).split(", "):
                k, eq, v = pair.partition("=")
                nums = v.split("..")
                if not eq or not all(NUMBER.match(x) for x in nums):
                    problems.append(f"{where}: unparsed figure '{pair}'")
                    continue
                key = (corner, rng, f"{bench}.{k}")
                if key in points:
                    points[key] = Point(v, "printed")
    if header is None:
        problems.append(f"{path.name}: no '# crossings: started ...' header")
    return header, problems


# ---- reStructuredText --------------------------------------------------------
def rst_table(cells):
    heads = ["corner", "range", "figure", "value", "limit", "status"]
    rows = [heads] + cells
    w = [max(len(r[i]) for r in rows) for i in range(len(heads))]
    rule = "  ".join("=" * x for x in w)
    fmt = lambda r: "  ".join(c.ljust(x) for c, x in zip(r, w)).rstrip()
    return [rule, fmt(heads), rule] + [fmt(r) for r in cells] + [rule]


SCHEM = re.compile(r"^Not a sign-off\. Schematic of (.*?); runs in ")


def netlists(log: Path) -> str:
    """Which blocks ran as schematics, from signoff's own closing lines."""
    seen = set()
    for line in log.read_text(errors="replace").splitlines():
        m = SCHEM.match(line)
        if m:
            seen.add(m.group(1))
    if not seen:
        return "The log does not name the netlists."
    if len(seen) > 1:
        return "The runs used different netlists: " + "; ".join(sorted(seen)) + "."
    return (f"Schematic of {seen.pop()} (signoff's line); every other block "
            f"from its extracted layout.")


def block(header, log, points, exp):
    started, commit, dirty = header or ("unknown", "unknown", None)
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    state = f", with uncommitted changes to {dirty}" if dirty else ""
    out = [START_MARK, "",
           f"Generated by ``tools/crossings_table.py`` on {now} from ``{log}``,",
           f"written by ``make crossings``; the run started {started} at commit",
           f"``{commit}``{state}. {netlists(Path(log))}", ""]
    cells = []
    for (c, rng, label), p in points.items():
        limit = exp[(c, rng, label)][0]
        value = p.value if p.status != "missing" else "(none)"
        status = p.status if not p.note or p.status != "missing" else f"missing ({p.note})"
        cells.append([c, "-" if rng is None else RANGES.get(rng, "?"),
                      label, value, limit, status])
    out += rst_table(cells) + [""]
    # ---- misses and gaps, listed ----
    bad = [(k, p) for k, p in points.items() if p.status in ("missed", "missing")]
    judged = [p for k, p in points.items() if exp[k][0] != "(printed)"]
    lost = [p for k, p in points.items() if exp[k][0] == "(printed)" and p.status == "missing"]
    out.append(f"{len(judged)} judged points: "
               f"{sum(p.status == 'met' for p in judged)} met, "
               f"{sum(p.status == 'missed' for p in judged)} missed, "
               f"{sum(p.status == 'missing' for p in judged)} missing"
               + (f"; {len(lost)} printed figures missing" if lost else "")
               + (":" if bad else "."))
    if bad:
        out.append("")
    for (c, rng, label), p in bad:
        rtext = "" if rng is None else f", range {RANGES.get(rng, '?')}"
        what = f"{label} = {p.value}" if p.status == "missed" else f"{label}, no figure"
        out.append(f"- {p.status}: {what} at {c}{rtext} (limit {exp[(c, rng, label)][0]})")
    out += ["", END_MARK]
    return out


def write_doc(doc: Path, lines):
    try:
        text = doc.read_text()
    except OSError as exc:
        raise SystemExit(f"crossings_table: cannot read {doc}: {exc}")
    a, b = text.find(START_MARK), text.find(END_MARK)
    if a < 0 or b < a:
        raise SystemExit(f"crossings_table: {doc} lacks the markers {START_MARK} / {END_MARK}")
    doc.write_text(text[:a] + "\n".join(lines) + text[b + len(END_MARK):])


# ---- command line ------------------------------------------------------------
def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("log", nargs="?", default="runs/crossings.log", type=Path)
    ap.add_argument("--config", default="runs/crossings.toml", type=Path)
    ap.add_argument("--doc", default="doc/corners.rst", type=Path)
    args = ap.parse_args()
    corners, benches, rows = read_config(args.config)
    exp = expected(corners, benches, rows)
    points = {k: Point() for k in exp}
    header, problems = read_log(args.log, corners, benches, points)
    write_doc(args.doc, block(header, args.log, points, exp))
    # ---- summary ----
    missing = [k for k, p in points.items() if p.status == "missing"]
    missed = [(k, p) for k, p in points.items() if p.status == "missed"]
    for p in problems:
        print(f"crossings_table: {p}")
    for (c, rng, label), p in missed:
        print(f"missed   {label} = {p.value} at {c} range {RANGES.get(rng, '-')}")
    for (c, rng, label) in missing:
        print(f"missing  {label} at {c} range {RANGES.get(rng, '-')}")
    n_met = sum(p.status == "met" for p in points.values())
    print(f"crossings_table: {len(points)} figures, {n_met} met, {len(missed)} missed, "
          f"{len(missing)} missing, {len(problems)} log problems; wrote {args.doc}")
    return 1 if (missing or problems) else 0


if __name__ == "__main__":
    sys.exit(main())
