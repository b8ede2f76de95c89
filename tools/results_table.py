#!/usr/bin/env python3
# ==============================================================================
# results_table.py -- README results table from a whole run
# ==============================================================================
"""Print the README's results table (markdown): each row at tt in both ranges
and its worst point, as signoff wrote them in spec/values.csv (no figure is
recomputed here), from two runs side by side: the whole run of
`signoff run signoff/snitra.toml` (extracted buffer and discriminator) and
the schematic sweep (`make schematic-sweep`); plus a few figures the
benches print beside the rows (run logs of the whole run).

Usage: python3 tools/results_table.py EXTRACTED_DIR EXTRACTED_RUN
                                      SCHEMATIC_DIR SCHEMATIC_RUN
A missing build directory or values.csv is an error (exit 1); a row with no
value at a point says so.
"""
import csv
import os
import re
import sys

# ---- rows of signoff/snitra.limits.toml and signoff/snitra.toml -----------------
ROWS = [  # name, limit, worst is the largest (True) or the smallest
    ("function_tt", ">= 1", False),
    ("function", ">= 1", False),
    ("jitter", "<= 300 ps", True),
    ("jitter_a_stretch", "<= 200 ps", True),
    ("noise_pe", "<= 0.07 PE", True),
    ("delay", "<= 3 ns", True),
    ("walk", "<= 1 ns", True),
    ("rin", "<= 25 ohm", True),
    ("pm", ">= 55 deg", False),
    ("pm_servo", ">= 55 deg", False),
    ("pm_driver", ">= 55 deg", False),
    ("spread", "<= 0.1 PE", True),
    ("fire_1pe", ">= 1", False),
    ("quiet_0p3pe", "<= 0", True),
    ("power", "<= 6 mW", True),
    ("fire_4pe_code63", ">= 1", False),
    ("servo_settle", "<= 50 us", True),
    ("hysteresis", "<= 0.05 PE", True),
    ("tail_one_pulse", "= 1", True),
    ("tail_seeds_b", "= 1", True),
    ("thr_transfer", "within 0.1 PE", True),
    ("thr_transfer_corners", "within 0.1 PE (stretch)", True),
    ("model_delay", "<= 150 ps", True),
    ("model_committed", "<= 150 ps", True),
    ("logic_bench", "<= 0", True),
    ("logic_reset", "<= 0", True),
    ("flow_route", "<= 0", True),
    ("slack_slow", ">= 0 ns", False),
    ("slack_fast", ">= 0 ns", False),
]
# rows with no corners: RTL in Icarus, or the flow's own library corners
NO_CORNERS = {"logic_bench": "RTL", "logic_reset": "RTL", "flow_route": "flow",
              "slack_slow": "slow Liberty", "slack_fast": "fast Liberty"}
# ---- figures printed beside the rows (not rows) ------------------------------
EXTRA = [  # label, bench, figure, note
    ("I_pe at isum (uA)", "func", "ipe_ua", "the buffer's 1-PE spike (first peak)"),
    ("I_pe spike time (ns)", "func", "tpk_ns", "after charge arrival"),
    ("DAC at code 21 over I_pe", "func", "thr21_pe", "the DAC's figure; the channel's threshold is mc's"),
    ("driver current (mA)", "func", "iout_ma", "1.0 within 10%"),
    ("hysteresis trip (uA)", "tail", "ion_ua", "tail bench, DC trip at isum"),
    ("trip under the DAC (uA)", "model", "ioff_ua", "model bench, slow ramp (~0.005 uA/ns)"),
]
# rows whose values.csv entry is absent when one run gave no value
FALLBACK = {"delay": ("delay", "delay_ns"), "walk": ("walk", "walk_ns"),
            "noise_pe": ("jitter", "noise_pe"), "jitter": ("jitter", "fwhm_ps")}
LINE = re.compile(r"^([A-Za-z0-9_]+) = ([-+0-9.eE]+)\s*$")


def fmt(v):
    if v is None:
        return "no value"
    return f"{v:.0f}" if abs(v) >= 100 else f"{v:.3g}"


def read_values(build):
    path = os.path.join(build, "spec", "values.csv")
    if not os.path.isfile(path):
        raise SystemExit(f"results_table: no {path}")
    out = {}
    with open(path, newline="") as fh:
        for rec in csv.DictReader(fh):
            try:
                val = float(rec["value"]) if rec["value"] != "" else None
            except ValueError:
                raise SystemExit(f"results_table: unparsed value {rec['value']!r} in {path}")
            out.setdefault(rec["row"], []).append((rec["where"], val))
    return out


def at(points, corner, rng):
    for where, val in points:
        w = where.split()
        if w and w[0] == corner and f"range_b={rng}" in w and len(w) == 2:
            return val
    return None


def worst(points, largest):
    known = [(v, w) for w, v in points if v is not None]
    if not known:
        return "no value"
    v, w = (max if largest else min)(known)
    miss = [w for w, v in points if v is None]
    s = f"{fmt(v)} ({w})"
    if miss:
        s += f"; no value at {len(miss)} point(s)"
    return s


def read_log(path):
    out = {}
    with open(path, errors="replace") as fh:
        for line in fh:
            m = LINE.match(line.strip())
            if m:
                out[m.group(1)] = float(m.group(2))
    return out


def log_of(folder):
    """A run's log: run.log for a deck, command.log for a command bench."""
    for name in ("run.log", "command.log"):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            return path
    return None


def from_logs(build, bench, fig):
    """[(where, value)] from the run logs of one bench, 'corner range_b=R'."""
    base = os.path.join(build, "spec", bench)
    if not os.path.isdir(base):
        raise SystemExit(f"results_table: no run folder {base}")
    pts = []
    for c in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        for r in (0, 1):
            log = log_of(os.path.join(base, f"{c}_range_b_{r}"))
            if log:
                pts.append((f"{c} range_b={r}", read_log(log).get(fig)))
    return pts


def rows_of(build):
    """{row: (tt A, tt B, worst)} as text cells, from one run's folder."""
    vals = read_values(build)
    out = {}
    for name, limit, largest in ROWS:
        pts = vals.get(name)
        note = ""
        if pts is None and name in FALLBACK:
            base = os.path.join(build, "spec", FALLBACK[name][0])
            if os.path.isdir(base):
                pts = from_logs(build, *FALLBACK[name])
                note = " (not judged: a run gave no value; from run logs)"
        if pts is None:
            out[name] = ("no value", "no value", "no value")
            continue
        if name in NO_CORNERS:
            a = next((v for w, v in pts if w.split() == ["tt"]), None)
            out[name] = (fmt(a), "(no corners)", f"{fmt(a)} ({NO_CORNERS[name]})")
            continue
        if name == "pm_driver":
            a = next((v for w, v in pts if w.split()[0] == "tt"), None)
            out[name] = (fmt(a), "(one driver)", worst(pts, largest))
            continue
        if name == "fire_4pe_code63":
            a = next((v for w, v in pts if w.startswith("tt") and "range_b=0" in w), None)
            b = next((v for w, v in pts if w.startswith("tt") and "range_b=1" in w), None)
        elif name in ("spread", "fire_1pe", "quiet_0p3pe"):
            sel = lambda r: [v for w, v in pts if w.startswith("tt") and f"range_b={r}" in w]
            agg = (lambda xs: max(xs)) if largest else (lambda xs: min(xs))
            a = agg(sel(0)) if sel(0) and None not in sel(0) else None
            b = agg(sel(1)) if sel(1) and None not in sel(1) else None
        elif name == "jitter_a_stretch":
            out[name] = (fmt(at(pts, "tt", 0)), "(range A row)", worst(pts, largest))
            continue
        elif name == "tail_seeds_b":
            # one corner and range, eight seeds: farthest from one pulse
            known = [(abs(v - 1), v, w) for w, v in pts if v is not None]
            far = max(known)[1:] if known else None
            out[name] = ("(ss_hot row)", "(range B row)",
                         f"{fmt(far[0])} ({far[1]})" if far else "no value")
            continue
        elif name in ("thr_transfer", "thr_transfer_corners"):
            # signed error, farthest from zero: per range at tt, and over all
            def far0(sel):
                known = [(abs(v), v, w) for w, v in sel if v is not None]
                return max(known)[1:] if known else None
            cell = []
            for r in (0, 1):
                f = far0([(w, v) for w, v in pts if w.split()[0] == "tt" and f"range_b={r}" in w])
                cell.append(fmt(f[0]) if f else "no value")
            f = far0(pts)
            miss = [w for w, v in pts if v is None]
            wst = f"{fmt(f[0])} ({f[1]})" if f else "no value"
            if miss:
                wst += f"; no value at {len(miss)} point(s)"
            out[name] = (cell[0], cell[1], wst)
            continue
        elif name == "tail_one_pulse":
            # worst: farthest from one pulse, either way
            known = [(abs(v - 1), v, w) for w, v in pts if v is not None]
            far = max(known)[1:] if known else None
            out[name] = (fmt(at(pts, "tt", 0)), fmt(at(pts, "tt", 1)),
                         f"{fmt(far[0])} ({far[1]})" if far else "no value")
            continue
        else:
            a, b = at(pts, "tt", 0), at(pts, "tt", 1)
        out[name] = (fmt(a), fmt(b), worst(pts, largest) + note)
    return out


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: results_table.py EXTRACTED_DIR EXTRACTED_RUN "
                         "SCHEMATIC_DIR SCHEMATIC_RUN")
    xdir, xrun, sdir, srun = sys.argv[1:5]
    for d in (xdir, sdir):
        if not os.path.isdir(d):
            raise SystemExit(f"results_table: no build directory {d}")
    xr, sr = rows_of(xdir), rows_of(sdir)
    for name in ("spread", "fire_1pe", "quiet_0p3pe"):
        if sr[name] == ("no value", "no value", "no value"):
            sr[name] = ("not run", "not run", "not run (the sweep runs no samples)")
    for name in NO_CORNERS:
        if sr[name] == ("no value", "no value", "no value"):
            sr[name] = ("not run", "(no circuit)", "not run (logic: no schematic)")
    print(f"Extracted: the buffer and the discriminator from their extracted layouts, the "
          f"other blocks schematics; {xrun} (`signoff run signoff/snitra.toml`). "
          f"Schematic: every block from its schematic; {srun} "
          f"(`make schematic-sweep`, no mismatch samples). Generated by "
          f"tools/results_table.py from signoff's values.csv and run logs.")
    print()
    print("| row | limit | extracted, tt A / B | extracted, worst point "
          "| schematic, tt A / B | schematic, worst point |")
    print("|---|---|---|---|---|---|")
    for name, limit, largest in ROWS:
        xa, xb, xw = xr[name]
        sa, sb, sw = sr[name]
        print(f"| {name} | {limit} | {xa} / {xb} | {xw} | {sa} / {sb} | {sw} |")
    print()
    print("Figures the benches print beside the rows (run logs of the whole run, extracted):")
    print()
    print("| figure | note | tt, range A | tt, range B | other corners (A / B) |")
    print("|---|---|---|---|---|")
    for label, bench, fig, note in EXTRA:
        base = os.path.join(xdir, "spec", bench)
        if not os.path.isdir(base):
            raise SystemExit(f"results_table: no run folder {base}")
        cell = {}
        for c in ("tt", "ss_hot", "ss_cold", "ff_cold"):
            for r in (0, 1):
                log = log_of(os.path.join(base, f"{c}_range_b_{r}"))
                cell[(c, r)] = read_log(log).get(fig) if log else None
        others = ", ".join(f"{c} {fmt(cell[(c, 0)])} / {fmt(cell[(c, 1)])}"
                           for c in ("ss_hot", "ss_cold", "ff_cold"))
        print(f"| {label} | {note} | {fmt(cell[('tt', 0)])} | {fmt(cell[('tt', 1)])} | {others} |")


if __name__ == "__main__":
    main()
