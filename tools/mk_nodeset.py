#!/usr/bin/env python3
# ==============================================================================
# mk_nodeset.py -- operating-point guesses for the mismatch bench
# ==============================================================================
"""Writes benches/lib/mc_nodeset.inc: .nodeset lines for the channel's named
nets in each range and at each supply, from one operating point of each.

Direct Newton fails on the channel from a zero start (the bias loop and the
buffer need gmin stepping, about 700 iterations an operating point); the mc
bench solves seven operating points a sample.  A .nodeset is only the
starting guess of the first iterations: the solution is the same, and a
stale guess costs only the gmin stepping it would have cost anyway.

    python3 tools/mk_nodeset.py RUN [RUN ...] [-o FILE]
    python3 tools/mk_nodeset.py --from-raw VDD:RANGE:RAW [...] [-o FILE]

Each RUN is a signoff run folder of the mc bench (run.sp and cells.spice),
e.g. from `make nodeset`:

    signoff sim signoff/snitra.toml mc --corner tt,ss_cold --samples 1 --out build/ns

Its supply and range come from the deck's .param lines; every supply given
needs both ranges.  The include picks the block of the nearest supply (cut
midway between them) and then the range: the supply alone tells ss_hot's
1.14 V from tt's 1.2 V, and ss_cold's guesses also serve ss_hot (a guess
taken at tt made ss_cold fall back to gmin stepping).  The tool reruns
each deck's netlist with only an operating point (optran off) and reads
its ASCII raw file.  --from-raw reads such raw files directly, each named
with its supply and range (the tests use it).  Kept: nets of the channel instance x1 and the
top level whose every level is a name, not a numbered extracted instance
(x12), and no device-internal node (#).  Exit 1, and no file written, on
any run or parse failure.
"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

# ---- settings ----------------------------------------------------------------
ROOT     = Path(__file__).resolve().parent.parent
OUT      = ROOT / "benches" / "lib" / "mc_nodeset.inc"
TIMEOUT  = 300                   # seconds an operating point
DIGITS   = 4                     # volts, 0.1 mV
SKIP_TOP = ("xsens.", "xchk.", "hvn", "hvchk", "schk")   # bench sensor nets
NUMBERED = re.compile(r"^x\d+$")


class Failure(Exception):
    """A run or parse that cannot give guesses."""


# ---- raw file ----------------------------------------------------------------
def read_raw(text: str) -> dict[str, float]:
    """Node voltages of a one-point ASCII raw file: {net: volts}."""
    lines = text.splitlines()
    try:
        nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        ivar = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError, IndexError) as exc:
        raise Failure(f"not an ASCII raw file ({exc})") from None
    if npts != 1:
        raise Failure(f"raw file has {npts} points, an operating point has 1")
    names = []
    for line in lines[ivar + 1:ival]:
        parts = line.split()
        if len(parts) < 3:
            raise Failure(f"unparsed variable line: {line!r}")
        names.append((parts[1], parts[2]))
    if len(names) != nvar:
        raise Failure(f"raw file lists {len(names)} variables, header says {nvar}")
    tokens = " ".join(lines[ival + 1:]).split()
    if len(tokens) != nvar + 1:
        raise Failure(f"raw file holds {len(tokens)} values, expected {nvar + 1}")
    try:
        values = [float(t) for t in tokens[1:]]
    except ValueError as exc:
        raise Failure(f"unparsed value ({exc})") from None
    out = {}
    for (name, kind), value in zip(names, values):
        if kind != "voltage":
            continue
        m = re.fullmatch(r"v\((.+)\)", name)
        net = m.group(1) if m else name
        out[net] = value
    if not out:
        raise Failure("raw file holds no node voltage")
    return out


def keep(net: str) -> bool:
    """A named net of the channel or the top level."""
    if "#" in net or net.startswith(SKIP_TOP) or net == "0":
        return False
    levels = net.split(".")
    if len(levels) > 1 and levels[0] != "x1":
        return False
    return not any(NUMBERED.match(l) for l in levels[1:-1]) and not NUMBERED.match(levels[-1])


def guesses(volts: dict[str, float]) -> list[str]:
    """Sorted .nodeset lines."""
    lines = []
    for net in sorted(n for n in volts if keep(n)):
        value = volts[net]
        if value != value or abs(value) > 100:
            raise Failure(f"net {net} reads {value} V")
        lines.append(f".nodeset v({net}) = {value:.{DIGITS}f}")
    if not any(l.startswith(".nodeset v(x1.") for l in lines):
        raise Failure("no net of the channel instance x1")
    return lines


# ---- operating point ---------------------------------------------------------
def op_raw(run: Path) -> str:
    """The run folder's netlist with an operating point only: raw text."""
    deck, cells = run / "run.sp", run / "cells.spice"
    for f in (deck, cells):
        if not f.is_file():
            raise Failure(f"{f} is missing")
    text = deck.read_text()
    body = re.sub(r"^\.control\b.*?^\.endc\b.*?$", "", text, flags=re.S | re.M | re.I)
    body = re.sub(r"^\.(save|end)\b.*$", "", body, flags=re.M | re.I)
    # the deck's own guesses (inlined by signoff) are left out: a fresh start
    body = re.sub(r"^\.nodeset\b.*$", "", body, flags=re.M | re.I)
    body = re.sub(r"^\.include\s+\S*mc_nodeset\.inc\s*$", "", body, flags=re.M)
    body += ("\n.control\nset num_threads=1\noptran 1 1 1 0 0 0\nop\n"
             "set filetype=ascii\nwrite op.raw all\n.endc\n.end\n")
    pdk_root = os.environ.get("PDK_ROOT", "")
    init = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise Failure(f"the kit's .spiceinit is not at {init} (PDK_ROOT)")
    with tempfile.TemporaryDirectory() as tmp:
        t = Path(tmp)
        (t / "op.sp").write_text(body)
        shutil.copy(cells, t / "cells.spice")
        shutil.copy(init, t / ".spiceinit")
        env = dict(os.environ, PDK="ihp-sg13g2")
        try:
            res = subprocess.run(["ngspice", "-b", "op.sp"], cwd=t, env=env,
                                 capture_output=True, text=True, timeout=TIMEOUT)
        except (OSError, subprocess.TimeoutExpired) as exc:
            raise Failure(f"ngspice on {run}: {exc}") from None
        log = res.stdout + res.stderr
        if res.returncode != 0 or re.search(r"^\s*Error", log, re.M) or not (t / "op.raw").is_file():
            tail = "\n".join(log.splitlines()[-15:])
            raise Failure(f"the operating point of {run} failed:\n{tail}")
        return (t / "op.raw").read_text()


def setting(run: Path, name: str) -> float:
    """A .param of the run's deck, as a number."""
    m = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", (run / "run.sp").read_text(), re.M)
    if not m:
        raise Failure(f"{run}/run.sp sets no .param {name}")
    try:
        return float(m.group(1))
    except ValueError:
        raise Failure(f"{run}/run.sp: .param {name} = {m.group(1)} is not a number") from None


# ---- include -----------------------------------------------------------------
def include(blocks: dict[tuple[float, int], list[str]], source: list[str]) -> str:
    """Blocks keyed by (vdd, range): one .if chain on vdd, then range."""
    vdds = sorted({v for v, _ in blocks})
    for v in vdds:
        for r in (0, 1):
            if (v, r) not in blocks:
                raise Failure(f"no operating point in range {'AB'[r]} at vdd {v:g} V")
    bar = "* " + "=" * 78
    out = [bar, "* mc_nodeset.inc -- operating-point guesses, by supply and range", bar,
           "* generated by tools/mk_nodeset.py; do not edit: rerun it (make nodeset)",
           *[f"* from {s}" for s in source],
           "* starting guesses only: the operating point solved is the same"]
    for i, v in enumerate(vdds):
        if len(vdds) > 1:
            if i == len(vdds) - 1:
                out.append(".else")
            else:
                cut = (v + vdds[i + 1]) / 2
                out.append(f"{'.if' if i == 0 else '.elseif'} (vdd < {cut:.4g})")
        out.append(f"* ---- vdd {v:g} V " + "-" * 62)
        out += [".if (range_b == 1)", *blocks[(v, 1)], ".else", *blocks[(v, 0)], ".endif"]
    if len(vdds) > 1:
        out.append(".endif")
    return "\n".join(out) + "\n"


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("inputs", nargs="+", help="run folders or, with --from-raw, VDD:RANGE:RAW")
    ap.add_argument("--from-raw", action="store_true", help="read ASCII raw files, run nothing")
    ap.add_argument("-o", "--out", type=Path, default=OUT)
    args = ap.parse_args(argv)
    blocks: dict[tuple[float, int], list[str]] = {}
    source = []
    try:
        for item in args.inputs:
            if args.from_raw:
                parts = item.split(":", 2)
                if len(parts) != 3 or parts[1] not in ("0", "1"):
                    raise Failure(f"{item!r} is not VDD:RANGE:RAW with RANGE 0 or 1")
                try:
                    vdd = float(parts[0])
                except ValueError:
                    raise Failure(f"{item!r}: {parts[0]!r} is not a supply in volts") from None
                rng, f = int(parts[1]), Path(parts[2])
                if not f.is_file():
                    raise Failure(f"{f} is missing")
                raw = f.read_text(errors="replace")
                name = f.name
            else:
                run = Path(item)
                vdd, rng = setting(run, "vdd"), int(setting(run, "range_b"))
                if rng not in (0, 1):
                    raise Failure(f"{run}: range_b is {rng}")
                raw = op_raw(run)
                name = run.name
            if (vdd, rng) in blocks:
                raise Failure(f"two operating points in range {'AB'[rng]} at vdd {vdd:g} V")
            blocks[(vdd, rng)] = guesses(read_raw(raw))
            source.append(f"{name} (vdd {vdd:g} V, range {'AB'[rng]})")
        text = include(blocks, source)
    except Failure as exc:
        print(f"mk_nodeset: {exc}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"mk_nodeset: wrote {args.out} ({len(blocks)} blocks)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
