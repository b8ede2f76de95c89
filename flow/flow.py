#!/usr/bin/env python3
# ==============================================================================
# flow.py -- sn_cfg through ORFS, timed at each corner
# ==============================================================================
"""Usage: python3 flow/flow.py [WORK]   (WORK: $SIGNOFF_DIR when set)"""

from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# ---- settings ----------------------------------------------------------------
ROOT       = Path(__file__).resolve().parent.parent
FLOW_DIR   = ROOT / "flow"
CONFIG     = FLOW_DIR / "config.mk"
SDC        = FLOW_DIR / "sn_cfg.sdc"
STA_TCL    = FLOW_DIR / "sta.tcl"
PLATFORM   = "ihp-sg13g2"
DESIGN     = "sn_cfg"
NUM_CORES  = 2                   # CI shares 8 cores
TARGET     = "finish"            # routed, filled, GDS
MAKE_TO    = 1200                # s, safety only
STA_TO     = 300                 # s, safety only
SLACK_MAX  = 1e3                 # ns; above: no path
CORNERS    = (                   # one at a time
    ("slow", "sg13g2_stdcell_slow_1p08V_125C.lib"),
    ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib"),
)
TOOLS      = ("make", "yosys", "openroad", "klayout")
DRC_KEY    = "detailedroute__route__drc_errors"


class FlowError(Exception):
    """A step that failed: the script prints no figure."""


# ---- parsing: route ----------------------------------------------------------
_VIOL = re.compile(r"^\s*violation type:\s*\S")
_SRCS = re.compile(r"^\s*srcs:")
_BBOX = re.compile(r"^\s*bbox = \(\s*[-\d.e]+,\s*[-\d.e]+\s*\) - "
                   r"\(\s*[-\d.e]+,\s*[-\d.e]+\s*\) on Layer \S+\s*$")


def drc_count(text: str) -> int:
    """Violations in the detailed router's report (empty: none)."""
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if len(lines) % 3:
        raise FlowError("route report: entries are not three lines each")
    n = 0
    for i in range(0, len(lines), 3):
        head, srcs, bbox = lines[i:i + 3]
        if not (_VIOL.match(head) and _SRCS.match(srcs) and _BBOX.match(bbox)):
            raise FlowError(f"route report: unread entry at '{head.strip()}'")
        n += 1
    return n


def drc_metric(text: str) -> int:
    """The router's final violation count from its metrics file."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as exc:
        raise FlowError("route metrics: not JSON") from exc
    value = data.get(DRC_KEY) if isinstance(data, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"route metrics: no count under {DRC_KEY}")
    return value


def violations(report: str, metrics: str) -> int:
    """Report and metrics must agree."""
    a, b = drc_count(report), drc_metric(metrics)
    if a != b:
        raise FlowError(f"route: report has {a} violations, metrics {b}")
    return a


# ---- parsing: timing ---------------------------------------------------------
_NUM   = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
_WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
_PER   = re.compile(r"^sn_period (\S+)\s*$")
_UNANN = re.compile(r"^Found (\d+) unannotated drivers\.\s*$")
_OPEN  = re.compile(r"^sn_open (\S+)\s*$")


def number(text: str, what: str) -> float:
    if not re.fullmatch(_NUM, text):
        raise FlowError(f"{what}: '{text}' is not a number")
    x = float(text)
    if not math.isfinite(x) or abs(x) > SLACK_MAX:
        raise FlowError(f"{what}: {text} (no constrained path)")
    return x


def setup_holes(log: str) -> list[str]:
    """check_setup's warnings between its markers."""
    if "sn_check begin" not in log or "sn_check end" not in log:
        raise FlowError("timing: check_setup did not run")
    body = log.split("sn_check begin", 1)[1].split("sn_check end", 1)[0]
    return [ln.strip() for ln in body.splitlines()
            if ln.strip().startswith(("Warning", "Error", "[WARNING", "[ERROR"))]


def unannotated(log: str) -> list[str]:
    """Drivers without parasitics, less output pins with no net."""
    lines = log.splitlines()
    found = [i for i, ln in enumerate(lines) if _UNANN.match(ln)]
    if len(found) != 1:
        raise FlowError("timing: no single parasitics annotation report")
    i = found[0]
    n = int(_UNANN.match(lines[i]).group(1))
    pins = [ln.strip() for ln in lines[i + 1:i + 1 + n]]
    if len(pins) != n or any(not p or " " in p for p in pins):
        raise FlowError("timing: annotation report lists fewer pins than counted")
    bare = {m.group(1) for ln in lines if (m := _OPEN.match(ln))}
    return [p for p in pins if p not in bare]


def corner_timing(log: str) -> tuple[float, float, float]:
    """(setup, hold, period) from one corner's log; no constraint holes."""
    holes = setup_holes(log)
    if holes:
        raise FlowError(f"timing: constraints incomplete: {holes[0]}")
    left = unannotated(log)
    if left:
        raise FlowError(f"timing: {len(left)} drivers without parasitics ({left[0]})")
    worst: dict[str, list[float]] = {"max": [], "min": []}
    period: list[float] = []
    for ln in log.splitlines():
        if m := _WORST.match(ln):
            worst[m.group(1)].append(number(m.group(2), f"worst slack {m.group(1)}"))
        elif m := _PER.match(ln):
            period.append(number(m.group(1), "period"))
    for kind, vals in worst.items():
        if len(vals) != 1:
            raise FlowError(f"timing: {len(vals)} 'worst slack {kind}' lines")
    if len(period) != 1 or period[0] <= 0:
        raise FlowError("timing: no single clock period")
    return worst["max"][0], worst["min"][0], period[0]


def worst_of(setup: float, hold: float) -> float:
    """A corner's figure: the smaller slack."""
    return min(setup, hold)


# ---- running -----------------------------------------------------------------
def run(cmd: list[str], cwd: Path, env: dict, log: Path, limit: int, what: str) -> str:
    try:
        with log.open("w") as fh:
            proc = subprocess.run(cmd, cwd=cwd, env=env, stdout=fh,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  timeout=limit)
    except FileNotFoundError as exc:
        raise FlowError(f"{what}: {cmd[0]} is not on this machine") from exc
    except subprocess.TimeoutExpired as exc:
        raise FlowError(f"{what}: ran past {limit} s (see {log})") from exc
    if proc.returncode != 0:
        raise FlowError(f"{what}: exit {proc.returncode} (see {log})")
    return log.read_text(errors="replace")


def read(path: Path, what: str) -> str:
    if not path.is_file():
        raise FlowError(f"{what}: {path} is missing")
    return path.read_text(errors="replace")


def environment(flow_home: Path, work: Path) -> dict:
    env = {k: v for k, v in os.environ.items()
           if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env.update(TMPDIR    = "/tmp",             # yosys-abc: a short TMPDIR
               FLOW_HOME = str(flow_home),
               WORK_HOME = str(work),
               SN_ROOT   = str(ROOT),
               NUM_CORES = str(NUM_CORES))
    return env


def flow(out: Path) -> dict[str, float]:
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on this machine")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile under FLOW_HOME={flow_home}")
    libdir = flow_home / "platforms" / PLATFORM / "lib"
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = environment(flow_home, work)

    # stock flow
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
         f"FLOW_HOME={flow_home}", f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}",
         TARGET], work, env, out / "make.log", MAKE_TO, "flow")
    sub = Path(PLATFORM) / DESIGN / "base"
    results, reports, logs = (work / d / sub for d in ("results", "reports", "logs"))
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for f in (odb, spef):
        read(f, "flow result")

    # route
    figures: dict[str, float] = {
        "violations": violations(read(reports / "5_route_drc.rpt", "route report"),
                                 read(logs / "5_2_route.json", "route metrics"))}

    # timing, one corner at a time
    period = set()
    for name, lib in CORNERS:
        env_c = dict(env, SN_LIB=str(libdir / lib),
                     SN_ODB=str(odb), SN_SDC=str(SDC), SN_SPEF=str(spef))
        read(libdir / lib, f"{name} Liberty")
        log = run(["openroad", "-no_init", "-no_splash", "-threads", str(NUM_CORES),
                   "-exit", str(STA_TCL)],
                  out, env_c, out / f"sta_{name}.log", STA_TO, f"timing {name}")
        setup, hold, per = corner_timing(log)
        figures[f"slack_{name}_ns"] = worst_of(setup, hold)
        period.add(per)
    if len(period) != 1:
        raise FlowError(f"timing: corners timed at different periods {sorted(period)}")
    figures["clock_period_ns"] = period.pop()
    return figures


def main(argv: list[str]) -> int:
    where = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else "")
    if not where:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    out = Path(where).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        figures = flow(out)
    except FlowError as exc:
        print(f"flow: {exc}", file=sys.stderr)
        return 1
    lines = [f"violations = {int(figures['violations'])}"]
    for key in ("slack_slow_ns", "slack_fast_ns", "clock_period_ns"):
        lines.append(f"{key} = {figures[key]:.4f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
