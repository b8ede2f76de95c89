#!/usr/bin/env python3
# ==============================================================================
# plots.py -- the datasheet's plots from a whole run
# ==============================================================================
"""Draw doc/datasheet_pulse.png, doc/datasheet_threshold.png and
doc/datasheet_delay.png from the whole run in RUN_DIR (func's waveform
files, the model bench's and the walk bench's run logs), each titled with
the run it comes from. The layouts' pictures are `make layout-png`'s.

Usage: python3 tools/plots.py RUN_DIR RUN [OUT_DIR]   (matplotlib needed:
`make plots` installs it into build/plotenv)

A missing file or figure exits 1 before any picture is written.
"""
from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import datasheet as ds  # noqa: E402

# ---- settings ----------------------------------------------------------------
OUT    = HERE.parent / "doc"
DPI    = 80
SIZE   = (7.0, 4.2)                       # inches
COLORS = {"tt": "k", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
PE     = (1, 2, 4)                        # the walk bench's points


# ---- data ----------------------------------------------------------------------
def wave(run: Path, rng: int) -> tuple[list[float], list[float], list[float]]:
    """(t in ns after t0, isum_ua, vdiff_mv) of func at tt, 1 PE."""
    path = run / "spec" / "func" / f"tt_range_b_{rng}" / "func_wave.txt"
    if not path.is_file():
        raise ds.DatasheetError(f"no {path} (func's waveform file)")
    t, i, v = [], [], []
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "isum_ua", "vdiff_mv"]:
        raise ds.DatasheetError(f"{path}: no 'time isum_ua vdiff_mv' header")
    for line in lines[1:]:
        w = line.split()
        try:
            a, b, c = (float(x) for x in w)
        except ValueError:
            raise ds.DatasheetError(f"{path}: unread line {line!r}") from None
        t.append(a)
        i.append(b)
        v.append(c)
    if len(t) < 50:
        raise ds.DatasheetError(f"{path}: {len(t)} points")
    t0 = t[0] + 5e-9                      # the file starts at t0 - 5 ns
    return [(x - t0) * 1e9 for x in t], i, v


def thresholds(run: Path, corner: str, rng: int) -> list[float]:
    fit = ds.fit_of(ds.bench_log(run, "model", f"{corner}_range_b_{rng}"), rng)
    return [ds.threshold_pe(k, *fit) for k in range(64)]


def delays(run: Path, corner: str, rng: int) -> list[float | None]:
    log = ds.bench_log(run, "walk", f"{corner}_range_b_{rng}")
    return [log.get(f"delay{p}_ns") for p in PE]


def model_points(run: Path, corner: str, rng: int) -> tuple[list[float | None], list[float | None]]:
    """(model, channel) delays at 1 and 4 PE from the model bench."""
    log = ds.bench_log(run, "model", f"{corner}_range_b_{rng}")
    return ([log.get("model_1pe_ns"), log.get("model_4pe_ns")],
            [log.get("chan_1pe_ns"), log.get("chan_4pe_ns")])


# ---- pictures --------------------------------------------------------------------
def draw(run: Path, name: str, out: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read everything first: no picture from a half-read run
    waves = {r: wave(run, r) for r, _ in ds.RANGES}
    thr = {(c, r): thresholds(run, c, r) for c in ds.CORNERS for r, _ in ds.RANGES}
    dly = {(c, r): delays(run, c, r) for c in ds.CORNERS for r, _ in ds.RANGES}
    mod = {r: model_points(run, "tt", r) for r, _ in ds.RANGES}
    mcm = {(c, r): ds.mc_mean(run, c, r) for c in ds.CORNERS for r, _ in ds.RANGES}
    bis = {(c, r): [(k, ds.thr_bisect(run, c, r, k)) for k in ds.CODES]
           for c in ds.CORNERS for r, _ in ds.RANGES}
    foot = f"tools/plots.py, {name}"
    done = []

    # 1-PE current at isum and the output
    fig, (a1, a2) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for r, rn in ds.RANGES:
        t, i, v = waves[r]
        a1.plot(t, i, label=f"range {rn}")
        a2.plot(t, v, label=f"range {rn}")
    a1.set_ylabel("current out of isum (uA)")
    a2.set_ylabel("outp - outn (mV)")
    a2.set_xlabel("time after charge arrival (ns)")
    a1.legend(fontsize=8)
    a1.set_title(f"1 PE, code 21, tt, extracted\n{foot}", fontsize=7)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    done.append(save(fig, out / "datasheet_pulse.png"))

    # threshold against code
    fig, ax = plt.subplots(figsize=SIZE)
    codes = list(range(64))
    for (c, r), y in thr.items():
        ax.plot(codes, y, color=COLORS[c], ls="-" if r == 0 else "--",
                label=f"{c}, range {'B' if r else 'A'}")
    ax.plot(codes, [k / 32 for k in codes], color="0.6", lw=0.8, label="code / 32")
    for (c, r), m in mcm.items():
        if m is not None:
            ax.plot([21], [m], color=COLORS[c], marker="o" if r == 0 else "s", ms=4, ls="none")
    for c in ds.CORNERS:
        for r, _ in ds.RANGES:
            pts = [(k, v) for k, v in bis[(c, r)] if v is not None]
            ax.plot([k for k, _ in pts], [v for _, v in pts], color=COLORS[c],
                    marker="x" if r == 0 else "+", ms=6, ls="none")
    ax.plot([], [], color="0.3", marker="o", ls="none", ms=4, label="mc mean at 21 (A o, B s)")
    ax.plot([], [], color="0.3", marker="x", ls="none", ms=6, label="thr bisection (A x, B +)")
    ax.set_xlabel("code")
    ax.set_ylabel("threshold (PE)")
    ax.set_title(f"lines: model fit's static trip; points: thr and mc bisections; extracted\n{foot}",
                 fontsize=7)
    ax.legend(fontsize=7, ncol=2)
    ax.grid(alpha=0.3)
    done.append(save(fig, out / "datasheet_threshold.png"))

    # delay against photoelectrons
    fig, ax = plt.subplots(figsize=SIZE)
    for (c, r), y in dly.items():
        pts = [(p, d) for p, d in zip(PE, y) if d is not None]
        ax.plot([p for p, _ in pts], [d for _, d in pts], color=COLORS[c], marker="o",
                ls="-" if r == 0 else "--", label=f"walk bench, {c}, range {'B' if r else 'A'}")
    for r, rn in ds.RANGES:
        m, _ = mod[r]
        pts = [(p, d) for p, d in zip((1, 4), m) if d is not None]
        ax.plot([p for p, _ in pts], [d for _, d in pts], ls="none", marker="x", ms=9,
                color="tab:purple" if r == 0 else "tab:orange", label=f"model, tt, range {rn}")
    ax.axhline(3.0, color="0.5", lw=0.8)
    ax.set_xscale("log", base=2)
    ax.set_xticks(PE, [str(p) for p in PE])
    ax.set_xlabel("photoelectrons")
    ax.set_ylabel("delay to the output's zero crossing (ns)")
    ax.set_title(f"code 21, extracted\n{foot}", fontsize=7)
    ax.legend(fontsize=6, ncol=2)
    ax.grid(alpha=0.3)
    done.append(save(fig, out / "datasheet_delay.png"))
    return done


def save(fig, path: Path) -> Path:
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    import matplotlib.pyplot as plt
    plt.close(fig)
    return path


def main(argv: list[str]) -> int:
    if len(argv) not in (3, 4) or not argv[2].strip():
        print("usage: plots.py RUN_DIR RUN [OUT_DIR]", file=sys.stderr)
        return 1
    run, name = Path(argv[1]), argv[2]
    out = Path(argv[3]) if len(argv) == 4 else OUT
    if not run.is_dir():
        print(f"plots: no run folder {run}", file=sys.stderr)
        return 1
    try:
        for p in draw(run, name, out):
            print(f"plots: wrote {p} ({p.stat().st_size // 1024} kB)")
    except ds.DatasheetError as e:
        print(f"plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
