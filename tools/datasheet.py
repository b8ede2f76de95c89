#!/usr/bin/env python3
# ==============================================================================
# datasheet.py -- doc/datasheet.rst from a whole run
# ==============================================================================
"""Write doc/datasheet.rst: the channel as a datasheet, its tables from the
whole run of `signoff run signoff/snitra.toml` (values.csv, report.json and
run logs; the buffer and the discriminator extracted), the schematic sweep
beside it (`make schematic-sweep`), the drawn blocks' own runs
(build/signoff/sn_buffer, sn_disc) and signoff/pending. No figure is judged
here: met or open is what signoff wrote in report.json.

Usage: python3 tools/datasheet.py RUN_DIR RUN SCH_DIR SCH_RUN [OUT]

RUN and SCH_RUN name the runs in the text. A missing folder, file, row or
log, or a value that does not read as a number, exits 1 and leaves OUT as
it was (the new text is written beside it and moved in place only at the
end); a point with no value is written 'no value'.
Python 3.11, standard library only.
"""
from __future__ import annotations

import json
import os
import re
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import results_table as rt  # noqa: E402

# ---- settings ----------------------------------------------------------------
ROOT     = HERE.parent
CORNERS  = ("tt", "ss_hot", "ss_cold", "ff_cold")
RANGES   = ((0, "A"), (1, "B"))
CODES    = (6, 21, 42, 63)
CHANNEL  = ROOT / "circuits" / "sn_channel.spice"
PENDING  = ROOT / "signoff" / "pending"
OUT      = ROOT / "doc" / "datasheet.rst"
# rows of the electrical tables (ranged, one value a corner)
ELECTRICAL = ("function", "jitter", "jitter_a_stretch", "noise_pe", "delay", "walk", "rin",
              "pm", "pm_servo", "power", "fire_4pe_code63", "servo_settle", "hysteresis",
              "tail_one_pulse")
MISMATCH   = ("spread", "fire_1pe", "quiet_0p3pe")
LOGIC_ROWS = ("logic_bench", "logic_reset", "flow_route", "slack_slow", "slack_fast")
# fitted model parameters shown at tt: figure, label
FIT = (("dac_lsb_ua", "DAC unit (uA)"), ("ioff_ua", "static trip under the DAC (uA)"),
       ("ihys_ua", "hysteresis (uA)"), ("qd_fc", "decision charge Q_d (fC)"),
       ("td0_ns", "decision delay T_d0 (ns)"), ("kd_nsua", "overdrive term K_d (ns uA)"),
       ("tr0_ns", "release delay (ns)"), ("tdrv_ns", "driver delay (ns)"),
       ("ipe_a_ua", "I_pe, range A (uA)"), ("ipe_b_ua", "I_pe, range B (uA)"),
       ("irest_a_ua", "rest current, range A (uA)"), ("irest_b_ua", "rest current, range B (uA)"),
       ("tail_a_ns", "tail, range A (ns)"), ("tail_b_ns", "tail, range B (ns)"))
PORTS = {  # the channel's ports, in its .subckt order
    "in":      "SiPM anode (input current)",
    "outp":    "differential output, +",
    "outn":    "differential output, -",
    "iref":    "bench reference current into the bias block",
    "range_b": "range select: low A (one SiPM), high B (2p4s array)",
    "code0":   "threshold code, bit 0 (LSB)",
    "code1":   "threshold code, bit 1",
    "code2":   "threshold code, bit 2",
    "code3":   "threshold code, bit 3",
    "code4":   "threshold code, bit 4",
    "code5":   "threshold code, bit 5 (MSB)",
    "vdd":     "supply, 1.2 V",
    "vss":     "ground",
}
REGISTER_PINS = (("rst_n", "in", "asynchronous reset, active low: code 21, range A"),
                 ("sclk", "in", "serial clock: shift on its rise, sdo on its fall"),
                 ("csb", "in", "frame select, active low: load at its rise"),
                 ("sdi", "in", "serial data in, MSB first"),
                 ("sdo", "out", "serial data out, to the next register"),
                 ("code[5:0]", "out", "threshold code to the DAC"),
                 ("range_b", "out", "range select to the buffer"))


class DatasheetError(Exception):
    """An input the datasheet needs is missing or unreadable."""


# ---- reading -------------------------------------------------------------------
def parse_where(where: str) -> tuple[str, dict[str, str], str]:
    """'ss_hot code=63 range_b=1, sigma of 30 samples' ->
    ('ss_hot', {'code': '63', 'range_b': '1'}, 'sigma of 30 samples')."""
    head, _, note = where.partition(",")
    words = head.split()
    if not words or words[0] not in CORNERS:
        raise DatasheetError(f"unread point {where!r}")
    params, rest = {}, []
    for w in words[1:]:
        if "=" in w:
            k, v = w.split("=", 1)
            params[k] = v
        else:
            rest.append(w)
    extra = " ".join(rest + ([note.strip()] if note.strip() else []))
    return words[0], params, extra


def values(run: Path) -> dict[str, list[tuple[str, float | None]]]:
    """values.csv of one run: {row: [(where, value)]}."""
    if not run.is_dir():
        raise DatasheetError(f"no run folder {run}")
    try:
        return rt.read_values(str(run))
    except SystemExit as e:                       # results_table's reader
        raise DatasheetError(str(e)) from None


def statuses(run: Path) -> dict[str, str]:
    """{row: pass|fail} as signoff judged it (report.json); a stretch
    row, from signoff's note on it: 'stretch, met' or the like."""
    rep = report(run)
    try:
        spec = rep["checks"]["spec"]
        out = {i["name"]: i["status"] for i in spec["items"]}
        notes = spec.get("notes", [])
    except (ValueError, KeyError, TypeError) as e:
        raise DatasheetError(f"{run / 'report.json'}: no spec items ({e})") from None
    for note in notes:
        m = re.match(r"stretch row (\w+), (\w+)", str(note))
        if m and m.group(1) not in out:
            out[m.group(1)] = f"stretch, {m.group(2)}"
    return out


def report(run: Path) -> dict:
    path = run / "report.json"
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    try:
        return json.loads(path.read_text())
    except ValueError:
        raise DatasheetError(f"{path} is not JSON") from None


def bench_log(run: Path, bench: str, folder: str) -> dict[str, float]:
    """Figures of one run log of a bench ('name = number' lines)."""
    log = rt.log_of(str(run / "spec" / bench / folder))
    if log is None:
        raise DatasheetError(f"no run log in {run / 'spec' / bench / folder}")
    return rt.read_log(log)


def pending(path: Path = PENDING) -> list[tuple[str, str]]:
    """Open items: [(key, reason)]."""
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    out = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise DatasheetError(f"pending item {key!r} has no reason")
        out.append((key, reason.strip()))
    return out


# ---- figures over corners ----------------------------------------------------------
def per_corner(points, rng: int | None, **want) -> dict[str, float | None]:
    """{corner: value} of the points in one range (None: no range), with
    the wanted parameters; two points at one corner is an error."""
    out: dict[str, float | None] = {}
    for where, val in points:
        corner, params, extra = parse_where(where)
        if extra:
            continue
        if rng is not None and params.get("range_b") != str(rng):
            continue
        if rng is None and "range_b" in params:
            continue
        if any(params.get(k) != str(v) for k, v in want.items()):
            continue
        if set(params) - {"range_b"} - set(want):
            continue
        if corner in out:
            raise DatasheetError(f"two values at {where!r}")
        out[corner] = val
    return out


def span(by_corner: dict[str, float | None]):
    """(min, typ, max, corner of min, corner of max) over the known
    corners; typ is tt's; None where no value."""
    known = [(v, c) for c, v in by_corner.items() if v is not None]
    typ = by_corner.get("tt")
    if not known:
        return None, typ, None, None, None
    lo, hi = min(known), max(known)
    return lo[0], typ, hi[0], lo[1], hi[1]


def samples(points, rng: int, corner: str) -> list[float | None]:
    """Mismatch samples of one corner and range."""
    out = []
    for where, val in points:
        c, params, extra = parse_where(where)
        if c == corner and params.get("range_b") == str(rng) and extra.startswith("sample"):
            out.append(val)
    return out


def mean(xs: list[float]) -> float | None:
    return sum(xs) / len(xs) if xs else None


def mc_mean(run: Path, corner: str, rng: int) -> float | None:
    """The mc bench's mean threshold (thr_pe) over its samples at one
    corner and range; None when no sample printed one."""
    base = run / "spec" / "mc"
    if not base.is_dir():
        raise DatasheetError(f"no run folder {base}")
    got = []
    for d in sorted(base.glob(f"{corner}_range_b_{rng}_sample_*")):
        log = rt.log_of(str(d))
        if log is None:
            raise DatasheetError(f"no run log in {d}")
        v = rt.read_log(log).get("thr_pe")
        if v is not None:
            got.append(v)
    return mean(got)


def threshold_pe(code: int, lsb: float, ioff: float, irest: float, ipe: float) -> float:
    """The model fit's static trip over I_pe: code x LSB less the
    discriminator's offset less the buffer's rest current, in PE."""
    if ipe <= 0:
        raise DatasheetError(f"I_pe of {ipe} uA")
    return (code * lsb - ioff - irest) / ipe


def fit_of(log: dict[str, float], rng: int) -> tuple[float, float, float, float]:
    """(lsb, ioff, irest, ipe) of one model-bench run for its range."""
    r = "b" if rng else "a"
    need = ("dac_lsb_ua", "ioff_ua", f"irest_{r}_ua", f"ipe_{r}_ua")
    miss = [n for n in need if n not in log]
    if miss:
        raise DatasheetError(f"model bench log lacks {', '.join(miss)}")
    return tuple(log[n] for n in need)


# ---- text ------------------------------------------------------------------------
def f(v) -> str:
    return rt.fmt(v)


def table(head: list[str], rows: list[list[str]], widths: str = "") -> list[str]:
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {widths}")
    out.append("")
    for r in [head] + rows:
        out.append(f"   * - {r[0]}")
        out += [f"     - {c}" for c in r[1:]]
    return out + [""]


def title(text: str, char: str = "=") -> list[str]:
    return [text, char * len(text), ""]


def limit_of(name: str) -> str:
    for n, lim, _ in rt.ROWS:
        if n == name:
            return lim
    raise DatasheetError(f"row {name} is not in tools/results_table.py's rows")


def corners_text(x) -> str:
    """Where a span's minimum and maximum lie."""
    lo, _, hi, lo_c, hi_c = x
    if lo_c is None:
        return "-"
    if lo_c == hi_c:
        return f"{lo_c} only"
    if lo == hi:
        return "all alike"
    return f"{lo_c} / {hi_c}"


# ---- sections --------------------------------------------------------------------------
def sec_description() -> list[str]:
    return title("1. Description") + [
        "Snitra is one SiPM timing channel of a time-of-flight PET readout chip in IHP SG13G2 at",
        "1.2 V: a negative-feedback common-gate current buffer with a range switch on its output",
        "fingers and a slow baseline servo, a DC-coupled current discriminator, a 6-bit",
        "current-steering threshold DAC (code 21 is the nominal threshold), bias mirrors from a",
        "reference current, and a scaled differential driver of 1 mA into 100 ohm and 2 pF. Range A",
        "serves one 3x3 mm SiPM (320 pF, 200 fC a photoelectron), range B a 2p4s array of them",
        "(160 pF, 50 fC). A serial configuration register holds the code and the range.",
        "",
        "::",
        "",
        "   SiPM / 2p4s array -> in -> sn_buffer ==> isum -> sn_disc -> dout/doutb -> sn_lvds -> outp/outn",
        "                                  ^           ^",
        "                               sn_bias     sn_dac (code0..5, PMOS sources into isum)",
        "   sn_cfg (sclk, csb, sdi -> sdo): code[5:0] to sn_dac, range_b to sn_buffer",
        "",
    ]


def sec_pinout() -> list[str]:
    text = CHANNEL.read_text() if CHANNEL.is_file() else ""
    m = re.search(r"^\.subckt\s+sn_channel\s+(.+)$", text, re.M)
    if not m:
        raise DatasheetError(f"no .subckt sn_channel in {CHANNEL}")
    ports = m.group(1).split()
    miss = [p for p in ports if p not in PORTS]
    if miss or len(ports) != len(PORTS):
        raise DatasheetError(f"sn_channel's ports {ports} differ from the datasheet's {list(PORTS)}")
    out = title("2. Pinout")
    out += ["The channel's ports, in the order of ``circuits/sn_channel.spice``:", ""]
    out += table(["pin", "function"], [[f"``{p}``", PORTS[p]] for p in ports], "15 85")
    out += ["The configuration register's pins (``logic/sn_cfg.sv``):", ""]
    out += table(["pin", "dir", "function"], [[f"``{p}``", d, t] for p, d, t in REGISTER_PINS],
                 "15 10 75")
    return out


def sec_register(vals, run: Path, run_name: str, stat) -> list[str]:
    out = title("3. Configuration register")
    out += ["The register's 8-bit word, shifted in MSB first; reset value 0001 0101 (code 21, range A):", ""]
    out += table(["bit", "name", "meaning"],
                 [["7", "``range_b``", "0: range A, 1: range B"],
                  ["6", "reserved", "shifted and passed on, not held"],
                  ["5:0", "``code``", "threshold code, MSB first"]], "10 20 70")
    out += [
        "Frame rule: bits shift in on ``sclk``'s rise while ``csb`` is low, through eight",
        "rising-edge stages; ``sdo`` is a separate flop that copies the eighth stage on ``sclk``'s",
        "fall, so that a chained register's first stage takes it on the next rise and every register",
        "holds eight rising-edge stages. At ``csb``'s rise a register loads its last 8 bits when the",
        "frame's count of ``sclk`` rises is a non-zero multiple of 8, and keeps its word otherwise. In",
        "RTL simulation the frame count is cleared only on a falling edge of ``rst_n & ~csb``, so with",
        "``csb`` high from time zero the first frame after reset is ignored; the hardware clears the",
        "count while ``csb`` is high. A 16-bit frame loads two chained registers: its first 8 bits",
        "land in the far register.",
        "",
    ]
    logic = bench_log(run, "logic", "tt")
    flow = bench_log(run, "flow", "tt")
    for need, src in (("checks", logic), ("outputs_checked", logic), ("clock_period_ns", flow)):
        if need not in src:
            raise DatasheetError(f"no {need} in the run's logic or flow log")
    notes = {"logic_bench": f"of {int(logic['checks'])} checks (two chained registers and the model)",
             "logic_reset": f"of {int(logic['outputs_checked'])} output bits",
             "flow_route": "detailed-route violations, stock OpenROAD flow",
             "slack_slow": f"slow Liberty, 5% derate, sclk at {f(flow['clock_period_ns'])} ns",
             "slack_fast": f"fast Liberty, 5% derate, sclk at {f(flow['clock_period_ns'])} ns"}
    rows = []
    for name in LOGIC_ROWS:
        pts = per_corner(vals.get(name, []), None)
        rows.append([f"``{name}``", limit_of(name), f(pts.get("tt")), notes[name],
                     stat.get(name, "not judged")])
    out += [f"The logic bench (``benches/logic.py``, RTL and the channel model in Icarus) and the",
            f"register's flow (``flow/flow.py``), from {run_name}:", ""]
    out += table(["row", "limit", "value", "what", "signoff"], rows, "16 12 10 48 14")
    return out


def electrical_rows(xv, sv, stat, rng: int) -> list[list[str]]:
    rows = []
    for name in ELECTRICAL:
        if name == "jitter_a_stretch" and rng == 1:
            continue
        if name not in xv:
            raise DatasheetError(f"row {name} has no values in the whole run")
        want = {"code": 63, "pe": 4} if name == "fire_4pe_code63" else {}
        x = span(per_corner(xv[name], rng, **want))
        s = span(per_corner(sv.get(name, []), rng, **want))
        sch = "not run" if name not in sv else f"{f(s[0])} / {f(s[1])} / {f(s[2])}"
        rows.append([f"``{name}``", limit_of(name), f(x[0]), f(x[1]), f(x[2]),
                     corners_text(x), sch, stat.get(name, "not judged")])
    return rows


def sec_electrical(xv, sv, xdir: Path, stat, run_name: str, sch_name: str) -> list[str]:
    out = title("4. Electrical characteristics")
    out += [f"Extracted: {run_name}, the buffer and the discriminator from their extracted layouts",
            "(capacitance), the bias, the DAC and the driver schematics. Schematic: every block from",
            f"its schematic, {sch_name}. Minimum, typical (tt) and maximum over the four corners tt",
            "(1.20 V, 27 C), ss_hot (1.14 V, 70 C), ss_cold (1.14 V, 0 C) and ff_cold (1.26 V, 0 C);",
            "'signoff' is the row's verdict in the extracted run over all its points, both ranges",
            "(report.json). Jitter and noise are estimates from .noise.", ""]
    for rng, rname in RANGES:
        out += title(f"4.{rng + 1} Range {rname}", "-")
        out += [f"Each row in range {rname}, code 21 unless the row says otherwise:", ""]
        out += table(["row", "limit", "min", "typ", "max", "corner of min / max",
                      "schematic min / typ / max", "signoff"],
                     electrical_rows(xv, sv, stat, rng), "14 10 8 8 8 16 22 8")
    # the driver's loop: one value a corner
    if "pm_driver" not in xv:
        raise DatasheetError("row pm_driver has no values in the whole run")
    x = span(per_corner(xv["pm_driver"], None))
    s = span(per_corner(sv.get("pm_driver", []), None))
    out += title("4.3 Both ranges", "-")
    out += ["Rows that do not depend on the range:", ""]
    out += table(["row", "limit", "min", "typ", "max", "corner of min / max",
                  "schematic min / typ / max", "signoff"],
                 [["``pm_driver``", limit_of("pm_driver"), f(x[0]), f(x[1]), f(x[2]),
                   corners_text(x), f"{f(s[0])} / {f(s[1])} / {f(s[2])}",
                   stat.get("pm_driver", "not judged")]], "14 10 8 8 8 16 22 8")
    # mismatch
    out += title("4.4 Mismatch", "-")
    out += [f"The mismatch rows, 30 fixed seeds a corner and range (mc bench, {run_name}, extracted):",
            "the threshold's sigma, and the samples that fire at 1 PE and stay quiet at 0.3 PE, code 21.",
            "The schematic sweep runs no samples.", ""]
    for name in MISMATCH:
        if name not in xv:
            raise DatasheetError(f"row {name} has no values in the whole run")
    rows = []
    for rng, rname in RANGES:
        for c in CORNERS:
            sig = [v for w, v in xv["spread"] if parse_where(w)[0] == c
                   and parse_where(w)[1].get("range_b") == str(rng)]
            fire = samples(xv["fire_1pe"], rng, c)
            quiet = samples(xv["quiet_0p3pe"], rng, c)
            rows.append([rname, c, f(sig[0]) if len(sig) == 1 else "no value",
                         f"{sum(1 for v in fire if v == 1)} of {len(fire)}",
                         f"{sum(1 for v in quiet if v == 0)} of {len(quiet)}"])
    out += table(["range", "corner", "spread (PE sigma)", "fire at 1 PE", "quiet at 0.3 PE"],
                 rows, "10 15 25 25 25")
    out += [f"Signoff: ``spread`` {stat.get('spread', 'not judged')} (<= 0.1 PE), ``fire_1pe``",
            f"{stat.get('fire_1pe', 'not judged')}, ``quiet_0p3pe`` {stat.get('quiet_0p3pe', 'not judged')}.", ""]
    # bench figures beside the rows
    out += title("4.5 Figures beside the rows", "-")
    out += [f"Figures the benches print beside the rows (run logs of {run_name}, extracted):", ""]
    rows = []
    for label, bench, fig, note in rt.EXTRA:
        for rng, rname in RANGES:
            pts = [(f"{c} range_b={rng}", bench_log(xdir, bench, f"{c}_range_b_{rng}").get(fig))
                   for c in CORNERS]
            x = span(per_corner(pts, rng))
            rows.append([label, rname, f(x[0]), f(x[1]), f(x[2]), corners_text(x), note])
    out += table(["figure", "range", "min", "typ", "max", "corner of min / max", "note"], rows,
                 "22 7 8 8 8 15 32")
    return out


def thr_bisect(run: Path, corner: str, rng: int, code: int) -> float | None:
    """The thr bench's threshold (thr_pe) at one corner, range and code:
    a missing run folder fails, a run that printed none gives None."""
    folder = run / "spec" / "thr" / f"{corner}_code_{code}_range_b_{rng}"
    if not folder.is_dir():
        raise DatasheetError(f"no run folder {folder}")
    log = rt.log_of(str(folder))
    if log is None:
        raise DatasheetError(f"no run log in {folder}")
    return rt.read_log(log).get("thr_pe")


def sec_threshold(xdir: Path, run_name: str) -> list[str]:
    out = title("5. Threshold against code")
    out += [f"The channel's threshold by bisection on the sensor's charge (the ``thr`` bench, nominal",
            f"devices, {run_name}, extracted blocks) at each code, beside the DAC's current over I_pe",
            "at code 21 (``func``'s ``thr21_pe``, the static figure) and the mc bench's mean over its 30",
            "samples at code 21. The bisection's excess over the DAC's figure is the charge the",
            "discriminator needs above its trip (review findings H2, J1). The specification's rows",
            f"``thr_transfer`` hold it within 0.1 PE of code/32 at tt; signoff: see section 8.", ""]
    rows = []
    for rng, rname in RANGES:
        for c in CORNERS:
            fl = bench_log(xdir, "func", f"{c}_range_b_{rng}")
            rows.append([rname, c] + [f(thr_bisect(xdir, c, rng, k)) for k in CODES]
                        + [f(fl.get("thr21_pe")), f(mc_mean(xdir, c, rng))])
    out += table(["range", "corner"] + [f"code {k} (PE)" for k in CODES]
                 + ["DAC / I_pe, code 21", "mc mean, code 21"], rows, "8 12 12 12 12 12 16 16")
    out += ["Code/32 is 0.1875, 0.656, 1.31 and 1.97 PE at codes 6, 21, 42 and 63. The plot adds the",
            "model fit's static trip over I_pe at every code (lines).", ""]
    out += [".. image:: datasheet_threshold.png", "   :width: 70%", ""]
    return out


def sec_model(xv, sv, xdir: Path, stat, run_name: str, sch_name: str) -> list[str]:
    out = title("6. Model and its agreement")
    out += ["``model/sn_channel.sv`` reads as its equations: the buffer's current out of ``isum`` is its",
            "rest current plus each arrival's photoelectrons times the range's 1-PE pulse; the threshold",
            "is code x LSB less the discriminator's static trip offset; ``dout`` rises T_d0 + K_d / i_od",
            "after the overdrive above the trip has carried Q_d; the driver adds its delay. The model",
            "bench fits it at each corner and range from block runs and compares its delay with the",
            "transistor channel's at 1 and 4 PE; ``model_delay`` is the larger difference (limit",
            f"{limit_of('model_delay')}; signoff: {stat.get('model_delay', 'not judged')}).", ""]
    if "model_delay" not in xv:
        raise DatasheetError("row model_delay has no values in the whole run")
    rows = []
    for rng, rname in RANGES:
        x = per_corner(xv["model_delay"], rng)
        s = per_corner(sv.get("model_delay", []), rng)
        for c in CORNERS:
            rows.append([rname, c, f(x.get(c)), f(s.get(c))])
    out += [f"``model_delay`` (ps), extracted ({run_name}) and schematic ({sch_name}):", ""]
    out += table(["range", "corner", "extracted", "schematic"], rows, "15 25 30 30")
    logs = {rng: bench_log(xdir, "model", f"tt_range_b_{rng}") for rng, _ in RANGES}
    rows = []
    for fig, label in FIT:
        if any(fig not in logs[r] for r, _ in RANGES):
            raise DatasheetError(f"model bench log at tt lacks {fig}")
        rows.append([label, f"``{fig}``", f(logs[0][fig]), f(logs[1][fig])])
    out += [f"The fitted parameters at tt, from the range-A and range-B runs of {run_name}:", ""]
    out += table(["parameter", "figure", "range-A run", "range-B run"], rows, "40 20 20 20")
    if "model_committed" not in xv:
        raise DatasheetError("row model_committed has no values in the whole run")
    com = {rng: per_corner(xv["model_committed"], rng).get("tt") for rng, _ in RANGES}
    out += ["``model/sn_channel_params.svh``, the file a user compiles, is the range-A run's fit at tt",
            "(``make model-params``); compiled as a user compiles it (``-I model``), its delay stands",
            f"{f(com[0])} ps (range A) and {f(com[1])} ps (range B) from the transistors' at 1 and 4 PE",
            f"(row ``model_committed``, limit {limit_of('model_committed')}; signoff:",
            f"{stat.get('model_committed', 'not judged')}).", ""]
    out += [".. image:: datasheet_delay.png", "   :width: 70%", ""]
    return out


def sec_layout(xdir: Path, run_name: str) -> list[str]:
    out = title("7. Layout")
    out += ["The buffer and the discriminator are drawn (``layout/sn_buffer.py``,",
            "``layout/sn_disc.py``: klayout.db scripts on the kit's PCells); each has its own",
            f"configuration of kind analog, run in {run_name}:", ""]
    rows = []
    for cell in ("sn_buffer", "sn_disc"):
        rep = report(xdir.parent / cell)
        checks = rep.get("checks", {})
        fig = rep.get("figures", {})
        area = fig.get(f"{cell}.area_um2")
        rows.append([f"``{cell}``", f(area), f(fig.get(f"{cell}.wiring_fF")),
                     ", ".join(f"{k} {checks[k].get('status')}" for k in ("drc", "lvs", "pex", "spec")
                               if k in checks),
                     rep.get("verdict", "no verdict")])
    out += table(["block", "area (um2)", "wiring (fF)", "checks", "verdict"], rows, "15 15 15 40 15")
    out += [".. image:: sn_buffer_layout.png", "   :width: 45%", "",
            ".. image:: sn_disc_layout.png", "   :width: 30%", ""]
    return out


def sec_open(items) -> list[str]:
    out = title("8. Open rows")
    out += ["What is not met or not built, with its reason, as ``signoff/pending`` lists it:", ""]
    out += table(["item", "reason"], [[f"``{k}``", r] for k, r in items], "20 80")
    return out


def sec_pulse(run_name: str) -> list[str]:
    return title("4.6 The 1-PE pulse", "-") + [
        f"The buffer's current out of ``isum`` and the differential output at 1 PE, code 21, tt, both",
        f"ranges (func bench, {run_name}, extracted):", "",
        ".. image:: datasheet_pulse.png", "   :width: 80%", ""]


# ---- the whole text ------------------------------------------------------------
def build(xdir: Path, xrun: str, sdir: Path, srun: str) -> str:
    xv, sv = values(xdir), values(sdir)
    stat = statuses(xdir)
    head = [f".. generated by tools/datasheet.py from {xrun} ({xdir.name}) and {srun};",
            "   do not edit: rerun `make datasheet` after a whole run", "",
            "=" * 17, "Snitra: datasheet", "=" * 17, ""]
    parts = [head, sec_description(), sec_pinout(), sec_register(xv, xdir, xrun, stat),
             sec_electrical(xv, sv, xdir, stat, xrun, srun), sec_pulse(xrun),
             sec_threshold(xdir, xrun), sec_model(xv, sv, xdir, stat, xrun, srun),
             sec_layout(xdir, xrun), sec_open(pending())]
    return "\n".join(line for part in parts for line in part).rstrip() + "\n"


def main(argv: list[str]) -> int:
    if len(argv) not in (5, 6):
        print("usage: datasheet.py RUN_DIR RUN SCH_DIR SCH_RUN [OUT]", file=sys.stderr)
        return 1
    xdir, xrun, sdir, srun = Path(argv[1]), argv[2], Path(argv[3]), argv[4]
    out = Path(argv[5]) if len(argv) == 6 else OUT
    if not xrun.strip() or not srun.strip():
        print("datasheet: RUN and SCH_RUN must name the runs", file=sys.stderr)
        return 1
    try:
        text = build(xdir, xrun, sdir, srun)
    except DatasheetError as e:
        print(f"datasheet: {e}; {out} left as it was", file=sys.stderr)
        return 1
    fd, tmp = tempfile.mkstemp(dir=out.parent, prefix=".datasheet.", suffix=".rst")
    with os.fdopen(fd, "w") as fh:
        fh.write(text)
    os.replace(tmp, out)
    print(f"datasheet: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
