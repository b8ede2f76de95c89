#!/usr/bin/env python3
# ==============================================================================
# nodeset_tests.py -- tests of tools/mk_nodeset.py
# ==============================================================================
"""Runs tools/mk_nodeset.py --from-raw on small ASCII raw files and
checks the include it writes.

    python3 tests/nodeset_tests.py

The raw files are written from the table below into a temporary folder
at each run (raw files are kept out of the repository).  The last line
printed is "N passed, N failed"; exit 1 on any failure.
"""

from __future__ import annotations

import subprocess
import sys
import tempfile
from pathlib import Path

# ---- settings ----------------------------------------------------------------
HERE  = Path(__file__).resolve().parent
TOOL  = HERE.parent / "tools" / "mk_nodeset.py"

# ---- cases -------------------------------------------------------------------
# (file, vdd, isum, sg, in): every file also holds a numbered net, a device
# node, sensor nets, a current and vbn, which the tool must sort out
RAWS = [
    ("tt_a.raw",  1.20, 0.5934, 0.6662, 0.3355),
    ("tt_b.raw",  1.20, 0.5931, 0.6710, 0.3360),
    ("low_a.raw", 1.14, 0.5712, 0.8400, 0.3301),
    ("low_b.raw", 1.14, 0.5709, 0.8480, 0.3305),
]


def write_cases(cases: Path) -> None:
    for name, vdd, isum, sg, vin in RAWS:
        pairs = [("v(x1.isum)", isum), ("v(x1.xbuf.sg)", sg), ("v(x1.xbuf.x12.dt)", 9.0),
                 ("v(x1.xbuf.x12.n1)", 7.0), ("v(n.x1.xbuf.x74.nsg13_lv_nmos#gp)", 8.0),
                 ("v(xsens.x1.c1)", 0.33), ("v(hvn)", 54.0), ("i(vdd)", -0.004),
                 ("v(in)", vin), ("v(x1.vbn)", 0.44)]
        names = [("v(vdd)", "voltage")] + [(n, "current" if n.startswith("i(") else "voltage")
                                           for n, _ in pairs]
        vals = [vdd] + [v for _, v in pairs]
        out = ["Title: * nodeset test case, written by tests/nodeset_tests.py",
               "Date: none", "Plotname: Operating Point", "Flags: real",
               f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
        out += [f"\t{i}\t{n}\t{k}" for i, (n, k) in enumerate(names)]
        out += ["Values:", f" 0\t{vals[0]!r}"] + [f"\t{v!r}" for v in vals[1:]]
        (cases / name).write_text("\n".join(out) + "\n")
    # the header counts one variable more than the file lists
    text = (cases / "tt_a.raw").read_text().replace("No. Variables: 11", "No. Variables: 12")
    (cases / "garbled.raw").write_text(text)


def run(args: list[str], out: Path) -> tuple[int, str]:
    res = subprocess.run([sys.executable, str(TOOL), "--from-raw", *args, "-o", str(out)],
                         capture_output=True, text=True, timeout=60)
    return res.returncode, res.stdout + res.stderr


def block(text: str, vdd: str, rng: str) -> list[str]:
    """The .nodeset lines of one supply's block and range."""
    lines = text.splitlines()
    start = lines.index(f"* ---- vdd {vdd} V " + "-" * 62)
    i = start + 1
    assert lines[i] == ".if (range_b == 1)"
    j = lines.index(".else", i)
    k = lines.index(".endif", j)
    return lines[i + 1:j] if rng == "B" else lines[j + 1:k]


def main(argv: list[str]) -> int:
    if argv:
        print(f"nodeset_tests: no arguments are taken ({' '.join(argv)})")
        return 1
    passed = failed = 0

    def check(name: str, ok: bool, why: str = "") -> None:
        nonlocal passed, failed
        if ok:
            passed += 1
            print(f"PASS  {name}")
        else:
            failed += 1
            print(f"FAIL  {name}: {why}")

    with tempfile.TemporaryDirectory() as tmp:
        t = Path(tmp)
        write_cases(t)
        c = lambda n: str(t / n)
        four = [f"1.2:0:{c('tt_a.raw')}", f"1.2:1:{c('tt_b.raw')}",
                f"1.14:0:{c('low_a.raw')}", f"1.14:1:{c('low_b.raw')}"]
        # known answer: each block holds its own file's values
        rc, log = run(four, t / "a.inc")
        text = (t / "a.inc").read_text() if rc == 0 else ""
        if rc != 0:
            check("known_answer", False, log.strip())
        else:
            want = {("1.14", "B"): "0.8480", ("1.14", "A"): "0.8400",
                    ("1.2", "B"): "0.6710", ("1.2", "A"): "0.6662"}
            bad = []
            for (v, r), sg in want.items():
                got = [l for l in block(text, v, r) if l.startswith(".nodeset v(x1.xbuf.sg)")]
                if got != [f".nodeset v(x1.xbuf.sg) = {sg}"]:
                    bad.append(f"vdd {v} range {r}: {got}")
            check("known_answer", not bad, "; ".join(bad))
            # the lower supply's block first, cut midway at 1.17 V
            ifs = [l for l in text.splitlines() if l.startswith((".if (vdd", ".else", ".endif"))]
            check("supply_cut", ".if (vdd < 1.17)" in ifs and text.index("* ---- vdd 1.14 V") < text.index("* ---- vdd 1.2 V"),
                  f"conditions {ifs}")
            # kept: channel and top nets; dropped: numbered, device, sensor nets
            nets = {l.split("(")[1].split(")")[0] for l in block(text, "1.2", "A")}
            check("filter", nets == {"vdd", "in", "x1.isum", "x1.xbuf.sg", "x1.vbn"},
                  f"nets {sorted(nets)}")
        # the inputs in reverse order give the same include
        rc2, log2 = run(list(reversed(four)), t / "b.inc")
        check("order", rc2 == 0 and rc == 0 and (t / "b.inc").read_text().split("* starting")[1]
              == text.split("* starting")[1], log2.strip())
        # a missing range, a garbled file and a missing file fail, writing nothing
        for name, args in [("missing_range", four[:3]),
                           ("garbled", [f"1.2:0:{c('garbled.raw')}"] + four[1:]),
                           ("missing_file", [f"1.2:0:{c('none.raw')}"] + four[1:]),
                           ("bad_spec", ["1.2:2:" + c("tt_a.raw")] + four[1:])]:
            out = t / f"{name}.inc"
            rc3, log3 = run(args, out)
            check(name, rc3 == 1 and not out.exists() and "mk_nodeset:" in log3,
                  f"exit {rc3}, file written {out.exists()}: {log3.strip()}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
