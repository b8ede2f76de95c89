#!/usr/bin/env python3
# ==============================================================================
# model.py -- fits the channel model, compares it with transistors
# ==============================================================================
"""The model bench (architecture: benches, model).

Block runs at the corner that signoff gives, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST:

    dac      operating points of sn_bias + sn_dac into sn_disc: isum's rest
             level, the current of each bit, the LSB
    buffer   sn_bias + sn_buffer + the bench sensor, isum held at its rest
             level: the 1-PE current out of isum (I_pe, its shape), and
             the buffer's capacitance at isum (ac)
    back     sn_bias + sn_dac + sn_disc + sn_lvds, the buffer's pulse pulled
             out of isum at several photoelectron counts: the
             discriminator's delay law, the driver's delay; a slow ramp
             up and down (transient): the trip and the release
    channel  the transistor channel at 1 and 4 PE, code 21: delay_ns

then model/sn_channel.sv in Icarus with the fitted parameters at 1 and 4 PE;
prints every fitted parameter and delay_err_ps, the larger difference.

At the corner that the committed model/sn_channel_params.svh names (its
'corner X,' source line), the model is also compiled as a user compiles it
(-I model, the default parameter file) and compared with the same
transistor delays: committed_1pe_ns, committed_4pe_ns, committed_err_ps.

A simulation that fails, a measure that is missing or a fit that cannot be
made exits non-zero with a line saying why (a check that can't run fails).
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

# ---- settings ----------------------------------------------------------------
ROOT        = Path(__file__).resolve().parent.parent
MODEL_SV    = ROOT / "model" / "sn_channel.sv"
MODEL_TB    = ROOT / "model" / "sn_channel_tb.sv"
MODEL_DIR   = ROOT / "model"
COMMITTED   = MODEL_DIR / "sn_channel_params.svh"
TOP_SPICE   = ROOT / "circuits" / "sn_channel.spice"
SENSOR_INC  = ROOT / "benches" / "sensor.inc"
CHANNEL_INC = ROOT / "benches" / "lib" / "channel.inc"
DELAY_INC   = ROOT / "benches" / "lib" / "delay.inc"
CODE        = 21                 # nominal threshold code
PE_CHANNEL  = (1.0, 4.0)         # compared photoelectron counts
PE_BACK     = (0.9, 1.0, 1.5, 2.0, 4.0)  # delay-law points
T0          = 2e-9               # charge arrival in block runs (s)
T_FAST      = 7e-9               # record after t0 above 1 PE (s)
STEP_BLOCK  = "10p"              # largest step, block transients
T_SHAPE     = 20e-9              # shape record after t0 (s)
DT_SHAPE    = 10e-12             # shape table step (s)
F_CAP       = 300e6              # buffer capacitance read here (Hz)
NGSPICE_TO  = 900                # seconds a simulation, at most


class BenchError(Exception):
    """A run or a measure that failed: the bench prints no figure."""


# ---- ngspice -----------------------------------------------------------------
def run_ngspice(deck: Path, log: Path) -> str:
    """Runs one deck in its folder; returns its output; fails on errors."""
    env = dict(os.environ)
    env.setdefault("PDK", "ihp-sg13g2")
    env["SPICE_USERINIT_DIR"] = str(deck.parent)
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                              env=env, capture_output=True, text=True,
                              timeout=NGSPICE_TO)
    except FileNotFoundError as exc:
        raise BenchError("ngspice is not on this machine") from exc
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{deck.name}: ngspice ran past {NGSPICE_TO} s") from exc
    out = proc.stdout + proc.stderr
    log.write_text(out)
    if proc.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited {proc.returncode} (see {log.name})")
    for line in out.splitlines():
        if re.match(r"^\s*(Error|error)\b", line) or "failed!" in line \
                or "simulation(s) aborted" in line or "Timestep too small" in line:
            raise BenchError(f"{deck.name}: {line.strip()} (see {log.name})")
    return out


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def parse_figures(text: str) -> dict[str, list[float]]:
    """Every 'name = number' line, in order; a garbled number fails."""
    got: dict[str, list[float]] = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        try:
            val = float(m.group(2))
        except ValueError as exc:
            raise BenchError(f"unparsed figure line: {line.strip()}") from exc
        if not math.isfinite(val):
            raise BenchError(f"figure is not finite: {line.strip()}")
        got.setdefault(m.group(1), []).append(val)
    return got


def need(figs: dict[str, list[float]], name: str, count: int = 1) -> list[float]:
    """The values printed under name; exactly count of them, or fail."""
    vals = figs.get(name, [])
    if len(vals) != count:
        raise BenchError(f"expected {count} value(s) of {name}, found {len(vals)}")
    return vals


def read_wrdata(path: Path) -> tuple[list[float], list[list[float]]]:
    """ngspice wrdata: rows 't v1 t v2 ...'; returns time and the columns."""
    if not path.exists():
        raise BenchError(f"no waveform file {path.name}")
    times: list[float] = []
    cols: list[list[float]] = []
    for row in path.read_text().split("\n"):
        parts = row.split()
        if not parts:
            continue
        try:
            vals = [float(p) for p in parts]
        except ValueError as exc:
            raise BenchError(f"{path.name}: unparsed row '{row.strip()}'") from exc
        if len(vals) % 2 != 0:
            raise BenchError(f"{path.name}: odd column count in '{row.strip()}'")
        if not cols:
            cols = [[] for _ in range(len(vals) // 2)]
        if len(vals) // 2 != len(cols):
            raise BenchError(f"{path.name}: ragged row '{row.strip()}'")
        times.append(vals[0])
        for k in range(len(cols)):
            cols[k].append(vals[2 * k + 1])
    if len(times) < 2:
        raise BenchError(f"{path.name}: fewer than two rows")
    return times, cols


# ---- deck text ---------------------------------------------------------------
def top_subckt() -> str:
    """sn_channel's .subckt from circuits/sn_channel.spice, its includes left out
    (the cells come from $SIGNOFF_NETLIST)."""
    text = TOP_SPICE.read_text()
    m = re.search(r"^\.subckt sn_channel .*?^\.ends sn_channel\s*$", text,
                  re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not m:
        raise BenchError(f"{TOP_SPICE.name}: no .subckt sn_channel ... .ends sn_channel")
    return m.group(0)


def deck_head(title: str, header: Path, netlist: Path) -> str:
    return (f"* {title}\n"
            f".include {header}\n"
            f".include {netlist}\n"
            ".options method=gear reltol=1e-4\n"
            ".control\nset num_threads=1\noptran 1 1 1 0 0 0\n.endc\n")


CODE_PINS = "\n".join(
    f"Vc{i}  cs{i} 0 {{vdd*(floor(code/{2**i})-2*floor(code/{2**(i+1)}))}}\n"
    f"Rc{i}  cs{i} code{i} 1k" for i in range(6))

BIAS = ("Vdd   vdd 0 {vdd}\n"
        "Iref  vdd iref 10u\n"
        "Rref  vdd iref 100meg\n"
        "Xbias iref vbn vbnc vbp vbpc vdd 0 sn_bias\n")


def dac_deck(header: Path, netlist: Path, codes: list[int]) -> str:
    """DAC into the discriminator at each code: isum's rest level and the
    DAC's current (0 V ammeter between them)."""
    lines = [deck_head("model bench: DAC into the discriminator", header, netlist),
             ".param code=0", BIAS, CODE_PINS,
             "Xdac  code0 code1 code2 code3 code4 code5 isd vbp vbpc vdd 0 sn_dac",
             "Vdm   isd isum 0",
             "Xdisc isum dout doutb vbn vbp vdd 0 sn_disc",
             "XWisum isum 0 cap_cmim w=3.6u l=3.6u",
             ".control"]
    for c in codes:
        lines += [f"alterparam code={c}", "reset", "op"]
        lines += [f"let m_i = i(vdm)*1e6", f"let m_v = v(isum)",
                  f'echo "dac_code = {c}"', 'echo "dac_ua = $&m_i"',
                  'echo "isum_v = $&m_v"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def buffer_deck(header: Path, netlist: Path, v_isum: float, wave: str) -> str:
    """The buffer with the bench sensor, isum held at its rest level: the
    1-PE current out of isum (transient), then its admittance (ac)."""
    lines = [deck_head("model bench: buffer, 1 PE, isum held", header, netlist),
             f".param pe=1 t0={T0:g} hv=54", BIAS,
             "Vrb   rbs 0 {range_b*vdd}",
             "Rrb   rbs range_b 1k",
             f".include {SENSOR_INC}",
             "Xsens in hvn sn_sensor",
             "Vhv   hvn 0 {hv}",
             "Cpad  in 0 2p",
             "XWin  in 0 cap_cmim w=5.2u l=5.2u",
             "Xbuf  in isum range_b vbn vbnc vbp vbpc vdd 0 sn_buffer",
             f"Vis   isum 0 dc {v_isum:.6f} ac 1",
             ".save i(vis)",
             ".control",
             f"tran {STEP_BLOCK} {T0 + T_SHAPE:g}",
             f"wrdata {wave} -i(vis)",
             f"ac lin 1 {F_CAP:g} {F_CAP:g}",
             f"let m_c = imag(i(vis))/(2*pi*{F_CAP:g})*1e15",
             f"let m_g = real(i(vis))*1e6",
             'echo "cbuf_ff = $&m_c"',
             'echo "gbuf_us = $&m_g"',
             ".endc", ".end", ""]
    return "\n".join(lines)


def pwl_text(times: list[float], vals: list[float]) -> str:
    """A PWL source's points, four pairs a line."""
    pairs = [f"{t:.5e} {v:.6e}" for t, v in zip(times, vals)]
    rows = [" ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4)]
    return "\n+ ".join(rows)


def back_circuit(header: Path, netlist: Path, title: str, shape_t: list[float],
                 shape_ua: list[float], rest_ua: float, cbuf_ff: float,
                 i_extra: str) -> list[str]:
    """DAC, discriminator and driver with the buffer's current pulled out of
    isum beside the buffer's capacitance (a bench stand-in for the buffer's
    output): its rest (the servo's residual) and its 1-PE pulse scaled by
    pe; i_extra is a further source's value (dc, or a PWL)."""
    return [deck_head(title, header, netlist),
            f".param code={CODE} pe=0", BIAS, CODE_PINS,
            "Xdac  code0 code1 code2 code3 code4 code5 isum vbp vbpc vdd 0 sn_dac",
            "Xdisc isum dout doutb vbn vbp vdd 0 sn_disc",
            "Xlvds dout doutb outp outn vbn vbp vdd 0 sn_lvds",
            f"Cbuf  isum 0 {cbuf_ff:.3f}f",
            "XWisum isum  0 cap_cmim w=3.6u l=3.6u",
            "XWd    dout  0 cap_cmim w=2.6u l=2.6u",
            "XWdb   doutb 0 cap_cmim w=2.6u l=2.6u",
            "XWop   outp  0 cap_cmim w=3.6u l=3.6u",
            "XWon   outn  0 cap_cmim w=3.6u l=3.6u",
            "Coutp outp 0 2p", "Coutn outn 0 2p", "Rload outp outn 100",
            "Vshp  shp 0 pwl(" + pwl_text(shape_t, shape_ua) + ")",
            f"Bsig  isum 0 i = ({rest_ua:.6f} + pe*v(shp))*1e-6",
            f"Itri  isum 0 {i_extra}",
            ".save v(dout) v(outp) v(outn) v(isum)"]


def back_deck(header: Path, netlist: Path, shape_t: list[float],
              shape_ua: list[float], rest_ua: float, cbuf_ff: float,
              pes: tuple[float, ...], wave_stem: str) -> str:
    """The pulse at each pe: to the release up to 1 PE, 7 ns above it."""
    t_end = T0 + T_SHAPE
    lines = back_circuit(header, netlist, "model bench: discriminator and driver",
                         shape_t, shape_ua, rest_ua, cbuf_ff, "dc 0")
    lines.append(".control")
    for k, pe in enumerate(pes):
        stop = t_end if pe <= 1.0 else T0 + T_FAST
        lines += [f"alterparam pe={pe:g}", "reset",
                  f"tran {STEP_BLOCK} {stop:g}",
                  f"wrdata {wave_stem}_{k}.txt v(dout) v(outp)-v(outn) v(isum)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# trip and release: a slow ramp of current pulled out of isum on top of
# the rest, a transient from the resting operating point (a DC sweep
# stalls at the trip's fold, where the resting branch ends): quickly to
# RAMP_LO of the code-21 current, slowly up to RAMP_HI of it plus 1 uA
# over RAMP_T, held, slowly back down; ~0.005 uA/ns, so the
# discriminator's ~3 fC of decision charge moves each reading by about
# sqrt(2 Q slope) ~ 0.17 uA (the law's Q_d is fitted on the same level)
RAMP_LO   = 0.2
RAMP_HI   = 1.3
RAMP_T    = 3e-6
RAMP_FAST = 20e-9
RAMP_HOLD = 100e-9


def ramp_pwl(i_code: float) -> tuple[list[float], list[float]]:
    """The ramp's corners: times (s), currents (uA)."""
    lo, hi = RAMP_LO * i_code, RAMP_HI * i_code + 1.0
    t1 = RAMP_FAST
    t2 = t1 + RAMP_T
    t3 = t2 + RAMP_HOLD
    return [0.0, t1, t2, t3, t3 + RAMP_T], [0.0, lo, hi, hi, lo]


def ramp_deck(header: Path, netlist: Path, shape_t: list[float],
              shape_ua: list[float], rest_ua: float, cbuf_ff: float,
              i_code: float, wave: str) -> str:
    """The slow ramp up through the trip and down through the release."""
    ts, vs = ramp_pwl(i_code)
    pwl = " ".join(f"{t:.6g} {v * 1e-6:.6g}" for t, v in zip(ts, vs))
    lines = back_circuit(header, netlist, "model bench: discriminator trip and release",
                         shape_t, shape_ua, rest_ua, cbuf_ff, f"pwl({pwl})")
    lines += [".control",
              f"tran 1n {ts[-1]:g} 0 2n",
              f"wrdata {wave} v(dout)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def channel_deck(header: Path, netlist: Path, pes: tuple[float, ...]) -> str:
    """The transistor channel with the bench sensor at each pe, code 21:
    lib/delay.inc's delay_ns after each transient."""
    lines = [deck_head("model bench: the transistor channel", header, netlist),
             f".param code={CODE} pe={pes[0]:g} t0=5n hv=54 ramp0=1 tramp=1n",
             top_subckt(),
             f".include {SENSOR_INC}",
             f".include {CHANNEL_INC}",
             "X1    in outp outn iref range_b code0 code1 code2 code3 code4 code5 vdd 0 sn_channel",
             "Xsens in hvn sn_sensor",
             ".save v(outp) v(outn) v(x1.dout)"]
    for pe in pes:
        lines += [".control", f"alterparam pe={pe:g}", "reset", "tran 5p 15n",
                  f'echo "channel_pe = {pe:g}"', ".endc", f".include {DELAY_INC}"]
    lines += [".end", ""]
    return "\n".join(lines)


# ---- measures on waveforms ---------------------------------------------------
def interp(t: list[float], v: list[float], x: float) -> float:
    """v at x, linear between samples; x must lie inside the record (to a
    millionth of its length: the last sample's rounding)."""
    tol = 1e-6 * (t[-1] - t[0])
    if x < t[0] - tol or x > t[-1] + tol:
        raise BenchError(f"time {x:.4g} s lies outside the record")
    x = min(max(x, t[0]), t[-1])
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (x - t[lo]) * (v[hi] - v[lo]) / (t[hi] - t[lo])


def crossing(t: list[float], v: list[float], level: float, after: float,
             rising: bool) -> float | None:
    """First time after 'after' at which v passes level in the given
    direction, linear between samples; None if it never does."""
    for k in range(1, len(t)):
        if t[k] <= after:
            continue
        a, b = v[k - 1] - level, v[k] - level
        if (rising and a < 0.0 <= b) or (not rising and a > 0.0 >= b):
            return t[k - 1] + (t[k] - t[k - 1]) * (-a) / (b - a)
    return None


def pulse_table(t: list[float], v: list[float], t0: float, dt: float,
                length: float) -> tuple[float, list[float]]:
    """Baseline (mean over the ns before t0) and the pulse less it on a
    uniform grid from t0, in the record's unit."""
    rest = [x for tt, x in zip(t, v) if t0 - 1e-9 <= tt <= t0]
    if len(rest) < 3:
        raise BenchError("fewer than 3 samples in the ns before the pulse")
    base = sum(rest) / len(rest)
    n = int(round(length / dt)) + 1
    return base, [interp(t, v, t0 + k * dt) - base for k in range(n)]


def tail_tau(table: list[float], dt: float, span: float = 5e-9) -> float:
    """Time constant of the record's last span: a straight line through
    ln(s); the tail must fall."""
    n = int(round(span / dt))
    pts = [(k * dt, math.log(s)) for k, s in enumerate(table[-n:]) if s > 0.0]
    if len(pts) < n // 2:
        raise BenchError("the pulse's tail is not positive over its last 5 ns")
    mx = sum(p[0] for p in pts) / len(pts)
    my = sum(p[1] for p in pts) / len(pts)
    sxx = sum((p[0] - mx) ** 2 for p in pts)
    slope = sum((p[0] - mx) * (p[1] - my) for p in pts) / sxx
    if slope >= 0.0:
        raise BenchError("the pulse's tail does not fall")
    return -1.0 / slope


def fit_lsb(bits: dict[int, float]) -> float:
    """LSB through the origin from the six single-bit currents."""
    want = [1 << i for i in range(6)]
    if sorted(bits) != want:
        raise BenchError(f"the DAC fit needs codes {want}, got {sorted(bits)}")
    return sum(c * bits[c] for c in want) / sum(c * c for c in want)


def trip_release(wave: Path, i_code: float, vdd: float) -> tuple[float, float]:
    """Trip and release (uA) on the slow ramp: the ramp's current where
    dout rises through vdd/2 on the way up, and falls on the way down;
    dout must rest low before the slow part and at the end, and be high
    while held."""
    t, (vd,) = read_wrdata(wave)
    ts, vs = ramp_pwl(i_code)
    if t[-1] < ts[-1] * (1 - 1e-6):
        raise BenchError("the trip ramp's transient ends before the ramp")
    if interp(t, vd, ts[1]) > vdd / 2:
        raise BenchError("dout is high before the slow ramp: the trip lies under its start")
    if interp(t, vd, ts[3]) < vdd / 2:
        raise BenchError("dout is low at the ramp's top: the trip lies over its end")
    if vd[-1] > vdd / 2:
        raise BenchError("dout is still high at the ramp's end: no release above its start")
    t_on = crossing(t, vd, vdd / 2, ts[1], True)
    t_off = crossing(t, vd, vdd / 2, ts[3], False)
    if t_on is None or t_off is None or t_on > ts[2]:
        raise BenchError("dout did not rise on the slow way up and fall on the way down")
    i_on, i_off = interp(ts, vs, t_on), interp(ts, vs, t_off)
    if i_off >= i_on:
        raise BenchError(f"the release ({i_off:.4g} uA) is not under the trip ({i_on:.4g} uA)")
    return i_on, i_off


# ---- the model's trip law, as model/sn_channel.sv steps it -------------------
DT_MODEL = 5e-12                 # model step (s), the .sv's DT


def shape_at(table: list[float], dt: float, t: float) -> float:
    """The table linear between points, 0 before it (no tail: the fits
    stop inside the record)."""
    if t <= 0.0:
        return 0.0
    x = t / dt
    j = int(x)
    if j >= len(table) - 1:
        return table[-1]
    return table[j] + (x - j) * (table[j + 1] - table[j])


def model_trip(table: list[float], dt: float, pe: float, i_trip: float,
               q_d: float) -> tuple[float, float] | None:
    """Time after t0 at which the overdrive charge reaches q_d (fC), and the
    overdrive there (uA), as the .sv steps it: q += (pe s - i_trip) DT,
    never below 0; table in uA; None if it never does."""
    q = 0.0
    t = 0.0
    t_end = (len(table) - 1) * dt
    while t <= t_end:
        od = pe * shape_at(table, dt, t) - i_trip
        q_new = max(0.0, q + od * DT_MODEL * 1e9)
        if q_new >= q_d > q:
            return t - DT_MODEL * (q_new - q_d) / (q_new - q), od
        q = q_new
        t += DT_MODEL
    return None


@dataclass
class Law:
    q_d_fc:   float              # overdrive charge to decide
    t_d0:     float              # fixed part of the decision (s)
    k_d:      float              # overdrive part, s x uA
    err:      float              # largest residual (s)


def line_fit(xs: list[float], ys: list[float]) -> tuple[float, float]:
    """y = a + b x by least squares; the x must not all be equal."""
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx <= 0.0:
        raise BenchError("the delay law's points share one overdrive")
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return my - b * mx, b


def fit_law(table: list[float], dt: float, pes: list[float],
            t_dout: list[float], i_trip: float) -> Law:
    """The discriminator's law: dout = t_q + T_d0 + K_d / od(t_q), t_q the
    time at which the overdrive charge reaches Q_d. For each Q_d on a
    grid (then a finer one), T_d0 and K_d >= 0 by least squares; the Q_d
    whose largest residual is least wins."""
    if len(pes) != len(t_dout) or len(pes) < 3:
        raise BenchError("the delay law needs three or more measured points")

    def score(q: float) -> tuple[float, float, float] | None:
        got = [model_trip(table, dt, pe, i_trip, q) for pe in pes]
        if any(g is None for g in got):
            return None
        xs = [1.0 / g[1] for g in got]
        ys = [m - g[0] for m, g in zip(t_dout, got)]
        a, b = line_fit(xs, ys)
        if b < 0.0:
            return None
        return max(abs(y - a - b * x) for x, y in zip(xs, ys)), a, b

    best: tuple[float, float, float, float] | None = None
    for fine in (False, True):
        if not fine:
            qs = [0.1 * k for k in range(1, 301)]               # 0.1 to 30 fC
        elif best is not None:
            qs = [best[3] + 0.01 * k for k in range(-10, 11) if best[3] + 0.01 * k > 0]
        else:
            break
        for q in qs:
            sc = score(q)
            if sc is not None and (best is None or sc[0] < best[0]):
                best = (sc[0], sc[1], sc[2], q)
    if best is None:
        raise BenchError("no overdrive charge fits every measured point")
    return Law(q_d_fc=best[3], t_d0=best[1], k_d=best[2], err=best[0])


# ---- parameters file ---------------------------------------------------------
@dataclass
class Params:
    ipe_ua:    dict[int, float]          # range -> 1-PE peak
    rest_ua:   dict[int, float]          # range -> rest out of isum
    table:     dict[int, list[float]]    # range -> shape, peak 1
    tau_ps:    dict[int, float]          # range -> tail time constant
    lsb_ua:    float
    ioff_ua:   float
    ihys_ua:   float
    q_d_fc:    float
    t_d0_ps:   float
    k_d_psua:  float
    t_r0_ps:   float
    t_drv_ps:  float
    t_drvf_ps: float
    source:    str                       # corner and run, for the banner


def params_svh(p: Params) -> str:
    """The model's parameter include (see model/sn_channel.sv)."""
    n = len(p.table[0])
    if len(p.table[1]) != n:
        raise BenchError("the two ranges' shape tables differ in length")
    out = ["// " + "=" * 77,
           "// sn_channel_params.svh -- fitted parameters of the channel model",
           "// " + "=" * 77,
           "// generated by benches/model.py (the model bench); do not edit:",
           f"// {p.source}",
           "// ---- scalars " + "-" * 64,
           f"localparam real IPE_A_UA    = {p.ipe_ua[0]:>12.6g};  // 1-PE peak, range A",
           f"localparam real IPE_B_UA    = {p.ipe_ua[1]:>12.6g};  // 1-PE peak, range B",
           f"localparam real IREST_A_UA  = {p.rest_ua[0]:>12.6g};  // rest, range A",
           f"localparam real IREST_B_UA  = {p.rest_ua[1]:>12.6g};  // rest, range B",
           f"localparam real TAU_A_PS    = {p.tau_ps[0]:>12.6g};  // tail, range A",
           f"localparam real TAU_B_PS    = {p.tau_ps[1]:>12.6g};  // tail, range B",
           f"localparam real LSB_UA      = {p.lsb_ua:>12.6g};  // DAC unit",
           f"localparam real IOFF_UA     = {p.ioff_ua:>12.6g};  // trip under the DAC",
           f"localparam real IHYS_UA     = {p.ihys_ua:>12.6g};  // trip less release",
           f"localparam real Q_D_FC      = {p.q_d_fc:>12.6g};  // overdrive charge",
           f"localparam real T_D0_PS     = {p.t_d0_ps:>12.6g};  // decision, fixed",
           f"localparam real K_D_PSUA    = {p.k_d_psua:>12.6g};  // decision, / overdrive",
           f"localparam real T_R0_PS     = {p.t_r0_ps:>12.6g};  // release to dout",
           f"localparam real T_DRV_PS    = {p.t_drv_ps:>12.6g};  // driver, rise",
           f"localparam real T_DRVF_PS   = {p.t_drvf_ps:>12.6g};  // driver, fall",
           f"localparam real SHAPE_DT_PS = {DT_SHAPE * 1e12:>12.6g};  // table step",
           f"localparam int  SHAPE_N     = {n:>12d};",
           "// ---- shape tables " + "-" * 59,
           "real SHAPE_A [0:SHAPE_N-1];",
           "real SHAPE_B [0:SHAPE_N-1];",
           "initial begin"]
    for r, name in ((0, "SHAPE_A"), (1, "SHAPE_B")):
        vals = p.table[r]
        for k in range(0, n, 4):
            out.append("  " + " ".join(f"{name}[{j}] = {vals[j]:.6f};"
                                       for j in range(k, min(k + 4, n))))
    out += ["end", ""]
    return "\n".join(out)


# ---- Icarus ------------------------------------------------------------------
MODEL_LINE = re.compile(r"^model_pe = (\S+)\s+model_delay_ps = (\S+)\s+model_tot_ps = (\S+)\s*$")


def parse_model_out(text: str, pes: tuple[float, ...]) -> dict[float, float]:
    """The tb's delay per arrival, in s; every arrival must be there once."""
    got: dict[float, float] = {}
    for line in text.splitlines():
        if line.startswith("model_error"):
            raise BenchError(f"model bench: {line.strip()}")
        m = MODEL_LINE.match(line.strip())
        if m:
            try:
                pe, d = float(m.group(1)), float(m.group(2))
            except ValueError as exc:
                raise BenchError(f"unparsed model line: {line.strip()}") from exc
            if pe in got:
                raise BenchError(f"two model lines for {pe} PE")
            got[pe] = d * 1e-12
    for pe in pes:
        if pe not in got:
            raise BenchError(f"the model printed no delay for {pe:g} PE")
    return got


def run_model(folder: Path, params: Path | None, range_b: int, code: int,
              pes: tuple[float, float]) -> dict[float, float]:
    """The model in Icarus: with the parameter file given, or (None) as a
    user compiles it, -I model and the default sn_channel_params.svh."""
    tag = "committed" if params is None else "fit"
    sim = folder / f"sn_channel_tb_{tag}.vvp"
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on this machine")
    pick = [f"-I{MODEL_DIR}"] if params is None else [f'-DSN_PARAMS="{params}"']
    comp = subprocess.run(["iverilog", "-g2012", *pick,
                           "-o", str(sim), str(MODEL_SV), str(MODEL_TB)],
                          capture_output=True, text=True, timeout=300)
    (folder / f"iverilog_{tag}.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise BenchError(f"iverilog failed: {(comp.stdout + comp.stderr).strip()[:400]}")
    run = subprocess.run(["vvp", "-n", str(sim), f"+range_b={range_b}", f"+code={code}",
                          f"+pe1={pes[0]:g}", f"+pe2={pes[1]:g}"],
                         capture_output=True, text=True, timeout=600)
    (folder / f"vvp_{tag}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited {run.returncode}: {(run.stdout + run.stderr).strip()[-400:]}")
    return parse_model_out(run.stdout, pes)


COMMITTED_SOURCE = re.compile(r"^//\s*corner (\S+), ", re.MULTILINE)


def committed_corner(path: Path) -> str:
    """The corner that a committed parameter file was generated at, from its
    source line ('// corner tt, range A's run; ...'); none or two fail."""
    try:
        text = path.read_text()
    except OSError as exc:
        raise BenchError(f"cannot read {path}: {exc}") from exc
    found = COMMITTED_SOURCE.findall(text)
    if len(found) != 1:
        raise BenchError(f"{path.name}: expected one '// corner X, ...' source line, "
                         f"found {len(found)}")
    return found[0]


def delay_error(chan: dict[float, float], mod: dict[float, float],
                pes: tuple[float, ...]) -> float:
    """The larger |model - transistors| over the compared pe (s)."""
    for pe in pes:
        if pe not in chan or pe not in mod:
            raise BenchError(f"no delay at {pe:g} PE to compare")
    return max(abs(mod[pe] - chan[pe]) for pe in pes)


# ---- the bench ---------------------------------------------------------------
def env_path(name: str) -> Path:
    val = os.environ.get(name, "")
    if not val:
        raise BenchError(f"${name} is not set (the model bench runs under signoff)")
    path = Path(val)
    if not path.exists():
        raise BenchError(f"${name} names {val}, which does not exist")
    return path


def header_for_range(header: Path, folder: Path, range_b: int) -> Path:
    """A copy of the header whose range_b is the one given."""
    text = header.read_text()
    pat = re.compile(r"^\.param\s+range_b\s*=\s*\S+\s*$", re.MULTILINE)
    if len(pat.findall(text)) != 1:
        raise BenchError(f"{header.name}: expected one '.param range_b=' line")
    out = folder / f"header_range_b_{range_b}.spice"
    out.write_text(pat.sub(f".param range_b={range_b}", text))
    return out


def header_range(header: Path) -> int:
    m = re.search(r"^\.param\s+range_b\s*=\s*(\S+)\s*$", header.read_text(), re.MULTILINE)
    try:
        val = float(m.group(1)) if m else math.nan
    except ValueError:
        val = math.nan
    if val not in (0.0, 1.0):
        raise BenchError(f"{header.name}: no '.param range_b=' line of 0 or 1")
    return int(val)


def say(name: str, value: float) -> None:
    print(f"{name} = {value:.6g}", flush=True)


def bench() -> None:
    header  = env_path("SIGNOFF_HEADER")
    netlist = env_path("SIGNOFF_NETLIST")
    folder  = env_path("SIGNOFF_DIR")
    corner  = os.environ.get("SIGNOFF_CORNER", "?")
    rng     = header_range(header)
    pdk     = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
    init    = pdk / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.exists():
        raise BenchError(f"no ngspice set-up at {init} (PDK_ROOT)")
    shutil.copy(init, folder / ".spiceinit")

    # ---- DAC into the discriminator -----------------------------------------
    codes = [0, 1, 2, 4, 8, 16, 32, CODE, 63]
    deck = folder / "dac.sp"
    deck.write_text(dac_deck(header, netlist, codes))
    figs = parse_figures(run_ngspice(deck, folder / "dac.log"))
    cs = need(figs, "dac_code", len(codes))
    ia = need(figs, "dac_ua", len(codes))
    vs = need(figs, "isum_v", len(codes))
    if [int(c) for c in cs] != codes:
        raise BenchError(f"dac.sp printed codes {cs}, not {codes}")
    dac = dict(zip(codes, ia))
    lsb = fit_lsb({c: dac[c] for c in codes if c and c & (c - 1) == 0})
    v_rest = vs[codes.index(CODE)]
    say("dac_lsb_ua", lsb)
    say("dac21_ua", dac[CODE])
    say("isum_rest_v", v_rest)

    # ---- buffer, both ranges ---------------------------------------------------
    tables: dict[int, list[float]] = {}
    rest: dict[int, float] = {}
    ipe: dict[int, float] = {}
    tau: dict[int, float] = {}
    cbuf: dict[int, float] = {}
    for r in (0, 1):
        deck = folder / f"buffer_{r}.sp"
        wave = f"buffer_{r}.txt"
        deck.write_text(buffer_deck(header_for_range(header, folder, r), netlist,
                                    v_rest, wave))
        figs = parse_figures(run_ngspice(deck, folder / f"buffer_{r}.log"))
        cbuf[r] = -need(figs, "cbuf_ff")[0]
        t, cols = read_wrdata(folder / wave)
        rest[r], tab = pulse_table(t, [x * 1e6 for x in cols[0]], T0, DT_SHAPE, T_SHAPE)
        peak = max(tab)
        if peak <= 0.0:
            raise BenchError(f"range {'AB'[r]}: the buffer's 1-PE current has no positive peak")
        kpk = tab.index(peak)
        ipe[r] = peak
        tables[r] = [x / peak for x in tab]
        tau[r] = tail_tau(tables[r], DT_SHAPE) * 1e12
        say(f"ipe_{'ab'[r]}_ua", peak)
        say(f"tpk_{'ab'[r]}_ns", kpk * DT_SHAPE * 1e9)
        say(f"tail_{'ab'[r]}_ns", tau[r] * 1e-3)
        say(f"cbuf_{'ab'[r]}_ff", cbuf[r])
        say(f"irest_{'ab'[r]}_ua", rest[r])
    if cbuf[rng] <= 0.0:
        raise BenchError(f"the buffer's capacitance at isum reads {cbuf[rng]:.4g} fF")

    # ---- discriminator and driver ---------------------------------------------
    tab_ua = [ipe[rng] * s for s in tables[rng]]
    times = [T0 + k * DT_SHAPE for k in range(len(tab_ua))]
    deck = folder / "back.sp"
    deck.write_text(back_deck(header, netlist, [0.0] + times, [0.0] + tab_ua,
                              rest[rng], cbuf[rng], PE_BACK, "back"))
    run_ngspice(deck, folder / "back.log")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd) or vdd <= 0.0:
        raise BenchError("$SIGNOFF_VDD is not a positive number")
    t_dout, t_drv, t_drvf, fall_pts = [], [], [], []
    for k, pe in enumerate(PE_BACK):
        t, (v_dout, v_diff, _) = read_wrdata(folder / f"back_{k}.txt")
        td = crossing(t, v_dout, vdd / 2, T0, True)
        tz = crossing(t, v_diff, 0.0, T0, True)
        if td is None or tz is None:
            raise BenchError(f"back end at {pe:g} PE: dout or the output did not rise")
        t_dout.append(td - T0)
        t_drv.append(tz - td)
        tdf = crossing(t, v_dout, vdd / 2, td, False)
        tzf = crossing(t, v_diff, 0.0, tz, False)
        if tdf is not None and tzf is not None:
            fall_pts.append((pe, tdf - T0))
            t_drvf.append(tzf - tdf)
    # the ramp on top of the rest: the pulse's trip level is i_on; the
    # static trip in total current out of isum is i_on + rest
    deck = folder / "ramp.sp"
    deck.write_text(ramp_deck(header, netlist, [0.0] + times, [0.0] + tab_ua,
                              rest[rng], cbuf[rng], dac[CODE], "ramp.txt"))
    run_ngspice(deck, folder / "ramp.log")
    i_on, i_off = trip_release(folder / "ramp.txt", dac[CODE], vdd)
    ioff = CODE * lsb - (i_on + rest[rng])
    ihys = i_on - i_off
    law = fit_law(tab_ua, DT_SHAPE, list(PE_BACK), t_dout, i_on)
    if not fall_pts:
        raise BenchError("no back-end run released inside its record: no release delay")
    rel = []
    for pe, tf in fall_pts:
        k_pk = max(range(len(tab_ua)), key=lambda j: tab_ua[j])
        tr = crossing(times[k_pk:], [pe * x for x in tab_ua[k_pk:]], i_on - ihys,
                      times[k_pk], False)
        if tr is None:
            raise BenchError(f"{pe:g} PE fell at dout but not under the release level")
        rel.append(tf - (tr - T0))
    say("trip_ua", i_on)
    say("ioff_ua", ioff)
    say("ihys_ua", ihys)
    say("qd_fc", law.q_d_fc)
    say("td0_ns", law.t_d0 * 1e9)
    say("kd_nsua", law.k_d * 1e9)
    say("law_err_ps", law.err * 1e12)
    say("tr0_ns", sum(rel) / len(rel) * 1e9)
    say("tdrv_ns", sum(t_drv) / len(t_drv) * 1e9)
    for pe, td in zip(PE_BACK, t_dout):
        say(f"back_dout_{str(pe).replace('.', 'p')}pe_ns", td * 1e9)

    # ---- the transistor channel -----------------------------------------------
    deck = folder / "channel.sp"
    deck.write_text(channel_deck(header, netlist, PE_CHANNEL))
    figs = parse_figures(run_ngspice(deck, folder / "channel.log"))
    fired = need(figs, "delay_fired", len(PE_CHANNEL))
    if any(f != 1 for f in fired):
        raise BenchError(f"the transistor channel did not fire at every pe: {fired}")
    chan = dict(zip(PE_CHANNEL, [x * 1e-9 for x in need(figs, "delay_ns", len(PE_CHANNEL))]))

    # ---- the model ---------------------------------------------------------------
    par = Params(ipe_ua=ipe, rest_ua=rest, table=tables, tau_ps=tau, lsb_ua=lsb, ioff_ua=ioff,
                 ihys_ua=ihys, q_d_fc=law.q_d_fc, t_d0_ps=law.t_d0 * 1e12,
                 k_d_psua=law.k_d * 1e12,
                 t_r0_ps=sum(rel) / len(rel) * 1e12,
                 t_drv_ps=sum(t_drv) / len(t_drv) * 1e12,
                 t_drvf_ps=(sum(t_drvf) / len(t_drvf) if t_drvf else sum(t_drv) / len(t_drv)) * 1e12,
                 source=f"corner {corner}, range {'AB'[rng]}'s run; block runs of signoff's netlist"
                        " (the buffer and the discriminator extracted)")
    psvh = folder / "sn_channel_params.svh"
    psvh.write_text(params_svh(par))
    mod = run_model(folder, psvh, rng, CODE, PE_CHANNEL)
    for pe in PE_CHANNEL:
        tag = f"{pe:g}pe"
        say(f"chan_{tag}_ns", chan[pe] * 1e9)
        say(f"model_{tag}_ns", mod[pe] * 1e9)
    say("delay_err_ps", delay_error(chan, mod, PE_CHANNEL) * 1e12)

    # ---- the committed parameter file, at its own corner ------------------------
    made_at = committed_corner(COMMITTED)
    if made_at != corner:
        print(f"model bench: {COMMITTED.name} was generated at {made_at};"
              f" not compared at {corner}", flush=True)
        return
    com = run_model(folder, None, rng, CODE, PE_CHANNEL)
    for pe in PE_CHANNEL:
        say(f"committed_{pe:g}pe_ns", com[pe] * 1e9)
    say("committed_err_ps", delay_error(chan, com, PE_CHANNEL) * 1e12)


def main() -> int:
    try:
        bench()
    except BenchError as exc:
        print(f"model bench: {exc}", file=sys.stderr)
        print(f"model bench: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
