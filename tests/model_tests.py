#!/usr/bin/env python3
# ==============================================================================
# model_tests.py -- the model bench's parsing, fits and model
# ==============================================================================
"""Short tests of benches/model.py and model/sn_channel.sv.

Known answers tight enough to catch a factor of 2 or a swapped edge, both
orders where a worst is picked, and missing or garbled inputs that must
fail. The last tests compile the model in Icarus with a synthetic parameter
file and hold its delay to the fit's own law (the two must step alike).

Run by tests/runner.py (known misses in tests/misses.txt; the last line is
'N passed, N failed'). Python 3.11, standard library only.
"""

from __future__ import annotations

import math
import shutil
import sys
import tempfile
from pathlib import Path

# ---- settings ----------------------------------------------------------------
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import model as mb  # noqa: E402

sys.path.insert(0, str(HERE))
import runner  # noqa: E402
test = runner.test


def fails(fn, *args, **kw) -> bool:
    """True when fn raises the bench's error."""
    try:
        fn(*args, **kw)
    except mb.BenchError:
        return True
    return False


def close(a: float, b: float, tol: float) -> bool:
    return abs(a - b) <= tol


# ---- figures and waveforms ---------------------------------------------------
@test
def figures_known():
    got = mb.parse_figures("x = 1.5\nnoise line\ny = -2e-3\nx = 3\n")
    assert got == {"x": [1.5, 3.0], "y": [-2e-3]}, got


@test
def figures_garbled():
    assert fails(mb.parse_figures, "x = 1.5.2\n")
    assert fails(mb.parse_figures, "x = inf\n")


@test
def need_count():
    figs = {"a": [1.0, 2.0]}
    assert mb.need(figs, "a", 2) == [1.0, 2.0]
    assert fails(mb.need, figs, "a", 1)
    assert fails(mb.need, figs, "b", 1)


@test
def wrdata_known_and_bad():
    with tempfile.TemporaryDirectory() as d:
        p = Path(d) / "w.txt"
        p.write_text("0 1 0 5\n1e-9 2 1e-9 6\n")
        t, cols = mb.read_wrdata(p)
        assert t == [0.0, 1e-9] and cols == [[1.0, 2.0], [5.0, 6.0]], (t, cols)
        p.write_text("0 1 0\n1e-9 2 1e-9\n")
        assert fails(mb.read_wrdata, p)                  # odd columns
        p.write_text("0 1 0 5\n1e-9 2\n")
        assert fails(mb.read_wrdata, p)                  # ragged
        p.write_text("0 1\n1e-9 x\n")
        assert fails(mb.read_wrdata, p)                  # garbled
        p.write_text("0 1\n")
        assert fails(mb.read_wrdata, p)                  # one row
        assert fails(mb.read_wrdata, Path(d) / "none.txt")


@test
def crossing_edges():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 1.0, 2.0, 1.0, 0.0]
    assert close(mb.crossing(t, v, 1.5, 0.0, True), 1.5, 1e-12)
    assert close(mb.crossing(t, v, 1.5, 0.0, False), 2.5, 1e-12)   # swapped edge
    assert mb.crossing(t, v, 3.0, 0.0, True) is None
    assert mb.crossing(t, v, 1.5, 2.0, True) is None                # after the rise


@test
def interp_bounds():
    t, v = [0.0, 1.0, 2.0], [0.0, 10.0, 20.0]
    assert close(mb.interp(t, v, 0.25), 2.5, 1e-12)
    assert fails(mb.interp, t, v, 2.5)
    assert fails(mb.interp, t, v, -0.5)


@test
def pulse_table_known():
    dt = 1e-10
    t = [k * dt for k in range(60)]
    v = [3.0 if tt < 2e-9 else 3.0 + 2.0 * (tt - 2e-9) / 1e-9 for tt in t]
    base, tab = mb.pulse_table(t, v, 2e-9, dt, 3e-9)
    assert close(base, 3.0, 1e-9), base
    assert close(tab[10], 2.0, 1e-6) and close(tab[0], 0.0, 1e-9), tab[:11]
    assert fails(mb.pulse_table, t[20:], v[20:], 2e-9, dt, 3e-9)  # no rest


@test
def tail_tau_known():
    dt = 1e-11
    tab = [math.exp(-k * dt / 3e-9) for k in range(2001)]
    assert close(mb.tail_tau(tab, dt), 3e-9, 3e-11)
    assert fails(mb.tail_tau, [1.0 + k * 1e-3 for k in range(2001)], dt)  # rises


@test
def lsb_known():
    bits = {c: 0.7 * c for c in (1, 2, 4, 8, 16, 32)}
    assert close(mb.fit_lsb(bits), 0.7, 1e-12)
    bits[16] = 0.7 * 32                                   # bit 4 doubled
    assert mb.fit_lsb(bits) > 0.8
    del bits[32]
    assert fails(mb.fit_lsb, bits)


# ---- deck text -----------------------------------------------------------------
@test
def decks_build():
    h, n = Path("/h/header.spice"), Path("/n/cells.spice")
    dac = mb.dac_deck(h, n, [1, 21])
    assert dac.count("alterparam code=") == 2 and "Xdisc isum" in dac
    buf = mb.buffer_deck(h, n, 0.59, "b.txt")
    assert "Vis   isum 0 dc 0.590000 ac 1" in buf and "wrdata b.txt" in buf
    shape_t, shape_ua = [0.0, 2e-9, 3e-9], [0.0, 0.0, 10.0]
    back = mb.back_deck(h, n, shape_t, shape_ua, -0.5, 320.0, (1.0, 4.0), "bk")
    assert back.count("\ntran ") == 2 and "wrdata bk_1.txt" in back
    assert "Bsig  isum 0 i = (-0.500000 + pe*v(shp))*1e-6" in back
    ramp = mb.ramp_deck(h, n, shape_t, shape_ua, -0.5, 320.0, 10.0, "r.txt")
    assert "Itri  isum 0 pwl(0 0 2e-08 2e-06 3.02e-06 1.4e-05" in ramp and "wrdata r.txt" in ramp
    ch = mb.channel_deck(h, n, (1.0, 4.0))
    assert ch.count("alterparam pe=") == 2 and ch.count("delay.inc") == 2
    assert ".subckt sn_channel " in ch and ".include" in ch
    for text in (dac, buf, back, ramp, ch):
        assert text.startswith("* model bench") and "set num_threads=1" in text
        assert f".include {h}" in text and f".include {n}" in text


# ---- trip and release on the slow ramp -----------------------------------------
def ramp_wave(path: Path, i_code: float, i_on: float | None, i_rel: float | None,
              stop: float) -> None:
    """dout on the ramp: high once over i_on, low again under i_rel."""
    ts, vs = mb.ramp_pwl(i_code)
    rows, fired = [], False
    t = 0.0
    while t <= stop * (1 + 1e-9):
        i = mb.interp(ts, vs, min(t, ts[-1]))
        if i_on is not None and i > i_on:
            fired = True
        if fired and i_rel is not None and t > ts[3] and i < i_rel:
            fired = False
        rows.append(f"{t:.6e} {1.2 if fired else 0.0}\n")
        t += 2e-9
    path.write_text("".join(rows))


@test
def trip_release_known():
    with tempfile.TemporaryDirectory() as d:
        w = Path(d) / "ramp.txt"
        end = mb.ramp_pwl(14.0)[0][-1]
        ramp_wave(w, 14.0, 8.4, 8.0, end)
        on, off = mb.trip_release(w, 14.0, 1.2)
        assert close(on, 8.4, 0.02) and close(off, 8.0, 0.02), (on, off)
        ramp_wave(w, 14.0, 8.0, 8.4, end)                   # release over the trip
        assert fails(mb.trip_release, w, 14.0, 1.2)
        ramp_wave(w, 14.0, None, None, end)                 # never trips
        assert fails(mb.trip_release, w, 14.0, 1.2)
        ramp_wave(w, 14.0, 8.4, None, end)                  # never releases
        assert fails(mb.trip_release, w, 14.0, 1.2)
        ramp_wave(w, 14.0, 1.0, 0.5, end)                   # trips under the ramp's start
        assert fails(mb.trip_release, w, 14.0, 1.2)
        ramp_wave(w, 14.0, 8.4, 8.0, end / 2)               # cut short
        assert fails(mb.trip_release, w, 14.0, 1.2)


# ---- the trip law ------------------------------------------------------------
def step_table(level: float, n: int = 401, dt: float = 1e-11) -> list[float]:
    return [level] * n


@test
def trip_known():
    # 10 uA from t = 0 against a 4 uA trip: 6 uA of overdrive reaches
    # 3 fC at 0.5 ns
    got = mb.model_trip(step_table(10.0), 1e-11, 1.0, 4.0, 3.0)
    assert got is not None and close(got[0], 0.5e-9, 6e-12), got
    assert close(got[1], 6.0, 1e-9), got
    got2 = mb.model_trip(step_table(10.0), 1e-11, 2.0, 4.0, 3.0)   # 16 uA
    assert close(got2[0], 3.0 / 16.0 * 1e-9, 6e-12), got2
    assert mb.model_trip(step_table(3.0), 1e-11, 1.0, 4.0, 3.0) is None


def rounded_table(n: int = 2001, dt: float = 1e-11) -> list[float]:
    """A 1-PE-like pulse: rise to 20 uA near 1.3 ns, slow fall."""
    out = []
    for k in range(n):
        t = k * dt * 1e9
        out.append(20.0 * (t / 1.3) ** 2 * math.exp(2.0 * (1.0 - t / 1.3)))
    return out


@test
def law_recovers_known():
    tab, dt = rounded_table(), 1e-11
    pes = [0.9, 1.0, 1.5, 2.0, 4.0]
    q, t0, k = 3.0, 0.8e-9, 8e-9
    meas = []
    for pe in pes:
        tq, od = mb.model_trip(tab, dt, pe, 9.0, q)
        meas.append(tq + t0 + k / od)
    law = mb.fit_law(tab, dt, pes, meas, 9.0)
    assert close(law.q_d_fc, q, 0.05), law
    assert close(law.t_d0, t0, 10e-12) and close(law.k_d, k, 0.3e-9), law
    assert law.err < 3e-12, law
    rev = mb.fit_law(tab, dt, pes[::-1], meas[::-1], 9.0)       # other order
    assert close(rev.q_d_fc, law.q_d_fc, 1e-9) and close(rev.t_d0, law.t_d0, 1e-15)
    assert fails(mb.fit_law, tab, dt, pes[:2], meas[:2], 9.0)
    assert fails(mb.fit_law, tab, dt, [0.1, 0.2, 0.3], [1e-9, 2e-9, 3e-9], 9.0)


@test
def delay_error_worst():
    pes = (1.0, 4.0)
    chan = {1.0: 3.00e-9, 4.0: 2.00e-9}
    assert close(mb.delay_error(chan, {1.0: 3.05e-9, 4.0: 2.12e-9}, pes), 0.12e-9, 1e-15)
    assert close(mb.delay_error(chan, {1.0: 2.88e-9, 4.0: 2.05e-9}, pes), 0.12e-9, 1e-15)
    assert fails(mb.delay_error, chan, {1.0: 3e-9}, pes)


# ---- the tb's output ---------------------------------------------------------
@test
def model_out_parse():
    text = ("model_pe = 1.0000  model_delay_ps = 2767.500  model_tot_ps = 9000.0\n"
            "model_pe = 4.0000  model_delay_ps = 1862.000  model_tot_ps = 20000.0\n")
    got = mb.parse_model_out(text, (1.0, 4.0))
    assert close(got[1.0], 2.7675e-9, 1e-15) and close(got[4.0], 1.862e-9, 1e-15), got
    assert fails(mb.parse_model_out, text.splitlines()[0], (1.0, 4.0))
    assert fails(mb.parse_model_out, "model_error: stuck\n" + text, (1.0, 4.0))
    assert fails(mb.parse_model_out, text + text.splitlines()[0], (1.0, 4.0))


@test
def header_range_lines():
    with tempfile.TemporaryDirectory() as d:
        h = Path(d) / "h.spice"
        h.write_text(".param vdd=1.2\n.param range_b=1\n")
        assert mb.header_range(h) == 1
        assert mb.header_for_range(h, Path(d), 0).read_text().count(".param range_b=0") == 1
        h.write_text(".param vdd=1.2\n.param range_b=0.0\n")
        assert mb.header_range(h) == 0
        h.write_text(".param vdd=1.2\n.param range_b=2\n")
        assert fails(mb.header_range, h)
        h.write_text(".param vdd=1.2\n.param range_b=x\n")
        assert fails(mb.header_range, h)
        h.write_text(".param vdd=1.2\n")
        assert fails(mb.header_range, h)
        assert fails(mb.header_for_range, h, Path(d), 0)


# ---- the model in Icarus -----------------------------------------------------
def synthetic_params(tab: list[float], ipe: float, rest: float, ioff: float,
                     q: float, t0_ps: float, k_psua: float) -> mb.Params:
    shape = [x / ipe for x in tab]
    return mb.Params(ipe_ua={0: ipe, 1: ipe}, rest_ua={0: rest, 1: rest},
                     table={0: shape, 1: shape}, tau_ps={0: 5000.0, 1: 5000.0},
                     lsb_ua=0.7, ioff_ua=ioff, ihys_ua=0.5, q_d_fc=q,
                     t_d0_ps=t0_ps, k_d_psua=k_psua, t_r0_ps=3000.0,
                     t_drv_ps=200.0, t_drvf_ps=210.0, source="model_tests.py")


@test
def icarus_matches_law():
    if shutil.which("iverilog") is None:
        raise AssertionError("iverilog is not on this machine")
    tab, dt = rounded_table(), 1e-11
    rest, ioff = -0.5, 6.0
    trip = 21 * 0.7 - ioff - rest                       # pulse trip level, uA
    par = synthetic_params(tab, max(tab), rest, ioff, 3.0, 800.0, 8000.0)
    with tempfile.TemporaryDirectory() as d:
        p = Path(d) / "p.svh"
        p.write_text(mb.params_svh(par))
        got = mb.run_model(Path(d), p, 0, 21, (1.0, 4.0))
    for pe in (1.0, 4.0):
        tq, od = mb.model_trip(tab, dt, pe, trip, 3.0)
        want = tq + 0.8e-9 + 8e-9 / od + 0.2e-9
        assert close(got[pe], want, 2e-12), (pe, got[pe], want)


@test
def icarus_rests_fired_at_low_code():
    # code 2 puts the trip (1.4 - 6 uA) under the rest: the output rests
    # high, and the tb must refuse to time an arrival
    tab = rounded_table()
    par = synthetic_params(tab, max(tab), 0.0, 6.0, 3.0, 800.0, 8000.0)
    with tempfile.TemporaryDirectory() as d:
        p = Path(d) / "p.svh"
        p.write_text(mb.params_svh(par))
        assert fails(mb.run_model, Path(d), p, 0, 2, (1.0, 4.0))


@test
def params_tables_must_match():
    par = synthetic_params([1.0, 0.5, 0.25], 1.0, 0.0, 6.0, 3.0, 800.0, 8000.0)
    par.table[1] = [1.0, 0.5]
    assert fails(mb.params_svh, par)


@test
def committed_corner_read():
    with tempfile.TemporaryDirectory() as d:
        p = Path(d) / "p.svh"
        p.write_text("// generated by benches/model.py\n"
                     "// corner ss_hot, range A's run; block runs\n")
        assert mb.committed_corner(p) == "ss_hot"
        p.write_text("// corner tt, range A's run\n// corner ff_cold, range B's run\n")
        assert fails(mb.committed_corner, p)            # two source lines
        p.write_text("// generated by benches/model.py\n")
        assert fails(mb.committed_corner, p)            # none
        assert fails(mb.committed_corner, Path(d) / "absent.svh")


@test
def icarus_committed_is_the_default_include():
    # compiled as a user compiles it (-I model), the model reads the
    # committed file: the same delays as naming that file explicitly
    if shutil.which("iverilog") is None:
        raise AssertionError("iverilog is not on this machine")
    with tempfile.TemporaryDirectory() as d:
        a = mb.run_model(Path(d), None, 0, 21, (1.0, 4.0))
        b = mb.run_model(Path(d), mb.COMMITTED, 0, 21, (1.0, 4.0))
        tab = rounded_table()
        par = synthetic_params(tab, max(tab), -0.5, 6.0, 3.0, 800.0, 8000.0)
        p = Path(d) / "p.svh"
        p.write_text(mb.params_svh(par))
        c = mb.run_model(Path(d), p, 0, 21, (1.0, 4.0))
    for pe in (1.0, 4.0):
        assert close(a[pe], b[pe], 1e-15), (pe, a[pe], b[pe])
    assert abs(a[1.0] - c[1.0]) > 10e-12, (a[1.0], c[1.0])

# ---- runner ------------------------------------------------------------------
if __name__ == "__main__":
    sys.exit(runner.main())
