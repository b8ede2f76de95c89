#!/usr/bin/env python3
# ==============================================================================
# noise_tests.py -- tests of tools/mk_tail_noise.py
# ==============================================================================
"""Checks the tail bench's noise generator and the seed choice that its
include makes in ngspice.

    python3 tests/noise_tests.py

Known answers: seed 0 is the bench's first waveform (values copied from
the include as first committed); seeds 1..8 have unit rms and the lag-1
correlation of two real poles at 350 MHz sampled every 100 ps; the include
holds one branch a seed.  In ngspice (empty .spiceinit, temporary folder)
a written include gives seed K's value at a set time, and an unknown seed
stops the run.  Bad seed arguments must fail.  The last line printed is
"N passed, N failed"; exit 1 on any failure.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

# ---- settings ----------------------------------------------------------------
HERE  = Path(__file__).resolve().parent
ROOT  = HERE.parent
TOOL  = ROOT / "tools" / "mk_tail_noise.py"
sys.path.insert(0, str(ROOT / "tools"))
import mk_tail_noise as mk  # noqa: E402

# ---- known answers -----------------------------------------------------------
# seed 0, (time ns, value): the include as first committed (one seed)
SEED0 = [(0.1, -0.0201), (6.3, 2.0293), (27.2, -2.2336), (60.8, 3.2130),
         (95.2, -2.6373), (100.0, 0.0)]
# lag-1 correlation of two equal real poles, a = exp(-2 pi f T):
# 2a/(1+a^2); 0.976 at 350 MHz (0.911 at 700, 0.994 at 175)
A_POLE = math.exp(-2 * math.pi * 350e6 * 100e-12)
RHO1   = 2 * A_POLE / (1 + A_POLE ** 2)


def rho1(v: list[float]) -> float:
    return sum(v[i] * v[i + 1] for i in range(len(v) - 1)) / sum(x * x for x in v)


def ngspice_value(inc: Path, seed: str, t_ns: float, tmp: Path) -> tuple[int, str]:
    """Runs a deck that includes INC with .param seed=SEED and tnz=1n;
    prints v(nzu) at T_NS after tnz as 'nz = VALUE'."""
    deck = tmp / f"seed_{seed.replace('.', 'p')}.cir"
    deck.write_text("\n".join([
        "* noise include, one seed",
        f".param seed={seed} tnz=1n",
        f".include {inc}",
        "Rl nzu 0 1k",
        ".control",
        "set num_threads=1",
        "tran 0.1n 110n",
        f"meas tran nzm find v(nzu) at={(t_ns + 1.0):.1f}n",
        'echo "nz = $&nzm"',
        ".endc",
        ".end",
    ]) + "\n")
    (tmp / ".spiceinit").write_text("")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp))
    res = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp, env=env,
                         capture_output=True, text=True, timeout=60)
    return res.returncode, res.stdout + res.stderr


def tool(args: list[str]) -> tuple[int, str]:
    res = subprocess.run([sys.executable, str(TOOL), *args],
                         capture_output=True, text=True, timeout=120)
    return res.returncode, res.stdout + res.stderr


def main(argv: list[str]) -> int:
    if argv:
        print(f"noise_tests: no arguments are taken ({' '.join(argv)})")
        return 1
    passed = failed = 0

    def check(name: str, ok: bool, why: str = "") -> None:
        nonlocal passed, failed
        if ok:
            passed += 1
            print(f"PASS {name}")
        else:
            failed += 1
            print(f"FAIL {name}: {why}")

    # ---- waveforms -----------------------------------------------------------
    w0 = mk.waveform(0)
    check("seed 0 length", len(w0) == 1001, f"{len(w0)} points")
    for t, want in SEED0:
        got = w0[int(round(t * 10))]
        check(f"seed 0 at {t} ns", abs(got - want) < 6e-5, f"{got:+.5f}, want {want:+.4f}")
    seeds = {k: mk.waveform(k) for k in range(1, 9)}
    for k, v in seeds.items():
        mid = v[20:-20]
        rms = math.sqrt(sum(x * x for x in mid) / len(mid))
        check(f"seed {k} rms", 0.9 < rms < 1.1, f"rms {rms:.4f} between the tapers")
        check(f"seed {k} taper", v[0] == 0.0 and v[-1] == 0.0 and abs(v[1]) < 0.05,
              f"ends {v[0]}, {v[1]}, {v[-1]}")
    r = sum(rho1(v[20:-20]) for v in seeds.values()) / len(seeds)
    check("band, lag-1 correlation", abs(r - RHO1) < 0.006,
          f"{r:.4f} over seeds 1..8, two poles at 350 MHz give {RHO1:.4f}")
    for a, b in ((0, 1), (1, 2), (2, 1), (7, 8)):
        va, vb = (w0 if a == 0 else seeds[a]), seeds[b]
        c = sum(x * y for x, y in zip(va, vb)) / math.sqrt(
            sum(x * x for x in va) * sum(y * y for y in vb))
        check(f"seeds {a} and {b} differ", abs(c) < 0.3, f"correlation {c:.3f}")

    # ---- bad seeds -----------------------------------------------------------
    for bad in (-1, 1000, 1.5, True, "3"):
        try:
            mk.waveform(bad)  # type: ignore[arg-type]
            check(f"waveform({bad!r}) refused", False, "no error")
        except ValueError:
            check(f"waveform({bad!r}) refused", True)

    # ---- include text --------------------------------------------------------
    txt = mk.text(3)
    lines = txt.splitlines()
    check("include banner", lines[1].startswith("* tail_noise.inc --")
          and "generated by tools/mk_tail_noise.py" in lines[3], lines[3])
    conds = [l for l in lines if l.startswith(".")]
    want = [".if (seed == 0)", ".elseif (seed == 1)", ".elseif (seed == 2)",
            ".elseif (seed == 3)", ".else", ".endif"]
    check("include branches", conds == want, f"{conds}")
    for k in range(4):
        i = lines.index(".if (seed == 0)" if k == 0 else f".elseif (seed == {k})")
        j = next(n for n in range(i + 1, len(lines)) if lines[n].startswith("."))
        vals = [float(x) for x in re.findall(r"n ([+-]\d\.\d{4})", " ".join(lines[i + 1:j]))]
        ref = mk.waveform(k)
        ok = len(vals) == len(ref) and max(abs(x - y) for x, y in zip(vals, ref)) < 6e-5
        check(f"include branch of seed {k}", ok, f"{len(vals)} values")
    committed = mk.OUT.read_text()
    check("committed include holds seeds 0..8", committed == mk.text(8),
          "differs from text(8)")

    # ---- command line --------------------------------------------------------
    tmp = Path(tempfile.mkdtemp(prefix="snitra-noise-"))
    try:
        inc = tmp / "n3.inc"
        rc, out = tool(["--seeds", "3", "--out", str(inc)])
        check("--seeds 3 writes", rc == 0 and inc.is_file(), out.strip())
        rc, out = tool(["--check", "--seeds", "3", "--out", str(inc)])
        check("--check on a fresh include", rc == 0, out.strip())
        garbled = tmp / "garbled.inc"
        garbled.write_text(inc.read_text().replace("+0.", "-0.", 1))
        rc, out = tool(["--check", "--seeds", "3", "--out", str(garbled)])
        check("--check on a garbled include fails", rc == 1, out.strip())
        rc, out = tool(["--check", "--seeds", "3", "--out", str(tmp / "none.inc")])
        check("--check on a missing include fails", rc == 1, out.strip())
        for bad in ("0", "-2", "2.5", "x", "1000"):
            dest = tmp / f"bad_{bad}.inc"
            rc, out = tool(["--seeds", bad, "--out", str(dest)])
            check(f"--seeds {bad} fails", rc != 0 and not dest.exists(),
                  f"exit {rc}: {out.strip()}")

        # ---- the seed choice in ngspice ----------------------------------------
        if shutil.which("ngspice") is None:
            check("ngspice", False, "ngspice is not installed")
        else:
            for seed, k, t in (("0", 0, 6.3), ("2", 2, 40.0), ("3.0", 3, 60.8), ("1", 1, 27.2)):
                rc, out = ngspice_value(inc, seed, t, tmp)
                m = re.search(r"^nz = (\S+)", out, re.M)
                want = round(mk.waveform(k)[int(round(t * 10))], 4)
                ok = rc == 0 and m is not None and abs(float(m.group(1)) - want) < 1e-6
                check(f"ngspice seed={seed} at {t} ns", ok,
                      f"exit {rc}, {m.group(0) if m else 'no value'}, want {want:+.4f}")
            for seed in ("4", "2.5", "-1"):
                rc, out = ngspice_value(inc, seed, 6.3, tmp)
                ok = rc != 0 and mk.UNKNOWN in out and not re.search(r"^nz = ", out, re.M)
                check(f"ngspice seed={seed} stops", ok, f"exit {rc}")
    finally:
        shutil.rmtree(tmp, ignore_errors=True)

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
