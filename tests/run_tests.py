#!/usr/bin/env python3
# ==============================================================================
# run_tests.py -- runs the measurement tests in tests/cases
# ==============================================================================
"""Runs the measurement tests in tests/cases/ (R6).

Each case is a small ngspice deck, tests/cases/NAME.cir, with synthetic
waveforms; it includes the product measurement from benches/lib/ and ends with
a control block that echoes the line "@case-end".  Its expectations are comment
lines in the deck itself:

    * expect: NAME = VALUE            the figure is printed once, equal to VALUE
    * expect: NAME = VALUE +- TOL     ... within TOL
    * expect: absent NAME [NAME ...]  the figure is not printed at all
    * expect: void                    the run must be void: ngspice printed a
                                      line starting with Error:/error: or a
                                      failed meas ('... failed!')
    * expect: timeout SECONDS         this case's time-out (default 60 s)

A figure is a stdout line "name = number", as the sign-off tool reads it.
Lines of internal measures (names holding "_m_", printed by meas itself) are
not figures here; every other figure printed must be expected, or the case
fails.  A case fails when ngspice crashes, times out, exits non-zero, prints a
figure line it cannot parse, prints an error in a case not marked void (or
none in a case marked void), or does not reach "@case-end".  In a void case
other figures may be printed: the sign-off tool discards them with the run.

Each case runs as "ngspice -b DECK" in its own temporary folder holding an
empty .spiceinit, with SPICE_USERINIT_DIR pointing there too, so that no kit
or OSDI set-up is loaded (these decks need no models).  At most 4 cases run at
once (-j, default 2: the machine's house limit for ngspice processes).

tests/misses.txt lists known misses, one case name a line with its reason
after '#'.  A listed case that fails is reported as MISS and does not make
the exit code non-zero; any other failure exits 1.  The last line printed is
always "N passed, N failed" (listed misses count as failed).

Python 3.11, standard library only.
"""

from __future__ import annotations

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

# ---- settings ----------------------------------------------------------------
HERE            = Path(__file__).resolve().parent
CASES           = HERE / "cases"
MISSES          = HERE / "misses.txt"
MAX_JOBS        = 4              # cases at once, at most
DEFAULT_JOBS    = 2              # house limit, ngspice runs
DEFAULT_TIMEOUT = 60.0           # seconds a case
END_MARK        = "@case-end"

# ---- line patterns -----------------------------------------------------------
DIRECTIVE    = re.compile(r"^\*\s*expect:\s*(.*?)\s*$", re.IGNORECASE)
EXPECT_VALUE = re.compile(
    r"^([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s*\+-\s*(\S+))?$")
FIGURE       = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
INTERNAL     = re.compile(r"_m_")                   # meas lines
VOID_LINE    = re.compile(r"^\s*(Error|error):")   # voids a run


# ---- records -----------------------------------------------------------------
@dataclass
class Case:
    name:     str
    path:     Path
    expect:   dict[str, tuple[float, float]] = field(default_factory=dict)
    absent:   list[str] = field(default_factory=list)
    void:     bool = False
    timeout:  float = DEFAULT_TIMEOUT
    problems: list[str] = field(default_factory=list)


@dataclass
class Result:
    case:    Case
    ok:      bool
    reasons: list[str]


# ---- case files --------------------------------------------------------------
def parse_case(path: Path) -> Case:
    case = Case(name=path.stem, path=path)
    text = path.read_text(errors="replace")
    # expect lines
    for line in text.splitlines():
        m = DIRECTIVE.match(line)
        if not m:
            continue
        body = m.group(1)
        words = body.split()
        if not words:
            case.problems.append("empty expect line")
        elif words[0].lower() == "absent":
            if len(words) < 2:
                case.problems.append("'absent' names no figure")
            case.absent.extend(words[1:])
        elif words[0].lower() == "void" and len(words) == 1:
            case.void = True
        elif words[0].lower() == "timeout" and len(words) == 2:
            try:
                case.timeout = float(words[1])
            except ValueError:
                case.problems.append(f"bad timeout '{words[1]}'")
        else:
            v = EXPECT_VALUE.match(body)
            if not v:
                case.problems.append(f"unreadable expect line '{body}'")
                continue
            try:
                value = float(v.group(2))
                tol = float(v.group(3)) if v.group(3) else 0.0
            except ValueError:
                case.problems.append(f"unreadable expect line '{body}'")
                continue
            if v.group(1) in case.expect:
                case.problems.append(f"'{v.group(1)}' expected twice")
            case.expect[v.group(1)] = (value, tol)
    # the case as a whole
    if not case.expect and not case.absent and not case.void:
        case.problems.append("the deck states no expectation")
    for name in case.absent:
        if name in case.expect:
            case.problems.append(f"'{name}' both expected and absent")
    if not re.search(r'^\s*echo\s+"?' + re.escape(END_MARK), text, re.M):
        case.problems.append(f"the deck does not echo {END_MARK}")
    return case


# ---- known misses ------------------------------------------------------------
def read_misses(path: Path) -> tuple[dict[str, str], list[str]]:
    listed: dict[str, str] = {}
    notes: list[str] = []
    if not path.exists():
        return listed, notes
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        name, sep, reason = line.partition("#")
        name, reason = name.strip(), reason.strip()
        if not sep or not reason:
            notes.append(f"note: misses.txt line {n}: '{name}' gives no "
                         f"reason after '#'; not honoured")
            continue
        listed[name] = reason
    return listed, notes


# ---- running a case ----------------------------------------------------------
def as_number(text: str) -> float | None:
    words = text.split()
    if not words:
        return None
    try:
        value = float(words[0])
    except ValueError:
        return None
    if math.isnan(value) or math.isinf(value):
        return None
    return value


def run_case(case: Case, ngspice: str, keep: Path | None) -> Result:
    reasons: list[str] = list(case.problems)
    if reasons:
        return Result(case, False, reasons)
    # own folder, empty .spiceinit
    with tempfile.TemporaryDirectory(prefix=f"snitra-{case.name}-") as tmp:
        tmpdir = Path(tmp)
        (tmpdir / ".spiceinit").write_text("")
        env = dict(os.environ)
        env["SPICE_USERINIT_DIR"] = str(tmpdir)
        try:
            proc = subprocess.Popen(
                [ngspice, "-b", str(case.path)], cwd=tmpdir, env=env,
                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                stderr=subprocess.PIPE, text=True, errors="replace",
                start_new_session=True)
        except OSError as exc:
            return Result(case, False, [f"cannot start ngspice: {exc}"])
        try:
            out, err = proc.communicate(timeout=case.timeout)
        except subprocess.TimeoutExpired:
            # only the process group this runner started
            try:
                os.killpg(proc.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            out, err = proc.communicate()
            return Result(case, False, [f"timed out after {case.timeout:g} s"])
    if keep is not None:
        keep.mkdir(parents=True, exist_ok=True)
        (keep / f"{case.name}.out").write_text(out)
        (keep / f"{case.name}.err").write_text(err)
    # exit code, end mark, errors
    rc = proc.returncode
    out_lines = out.splitlines()
    err_lines = err.splitlines()

    if rc < 0:
        reasons.append(f"ngspice crashed (signal {-rc})")
    elif rc > 1 or (rc == 1 and not case.void):
        reasons.append(f"ngspice exited with {rc}")
    if not any(line.strip() == END_MARK for line in out_lines):
        reasons.append(f"the run did not reach {END_MARK}")

    void_lines = [l.strip() for l in out_lines + err_lines
                  if VOID_LINE.match(l)]
    void_lines += [l.strip() for l in out_lines if "failed!" in l]
    if case.void and not void_lines:
        reasons.append("expected a void run (an error or a failed meas), "
                       "saw none")
    if not case.void and void_lines:
        reasons.append(f"ngspice reported: {void_lines[0]}")

    # figures against expectations
    figures: dict[str, list[float]] = {}
    for line in out_lines:
        m = FIGURE.match(line)
        if not m or INTERNAL.search(m.group(1)):
            continue
        value = as_number(m.group(2))
        if value is None:
            reasons.append(f"unparsed figure line '{line.strip()}'")
            continue
        figures.setdefault(m.group(1), []).append(value)

    for name, (want, tol) in case.expect.items():
        got = figures.get(name)
        if not got:
            reasons.append(f"{name} missing (expected {want:g})")
        elif len(got) > 1:
            reasons.append(f"{name} printed {len(got)} times")
        else:
            lim = tol if tol > 0 else 1e-9 * max(1.0, abs(want))
            if abs(got[0] - want) > lim:
                reasons.append(f"{name} = {got[0]:g}, expected {want:g}"
                               + (f" +- {tol:g}" if tol > 0 else ""))
    for name in case.absent:
        if name in figures:
            reasons.append(f"{name} = {figures[name][0]:g} printed, "
                           f"expected absent")
    # a void run's figures are all discarded by the sign-off tool
    for name in ([] if case.void else figures):
        if name not in case.expect and name not in case.absent:
            reasons.append(f"unexpected figure {name} = {figures[name][0]:g}")
    return Result(case, not reasons, reasons)


# ---- command line ------------------------------------------------------------
def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("names", nargs="*", help="cases to run (default: all)")
    ap.add_argument("-j", "--jobs", type=int, default=DEFAULT_JOBS,
                    help=f"cases at once, 1 to {MAX_JOBS} "
                         f"(default {DEFAULT_JOBS})")
    ap.add_argument("--ngspice", default=os.environ.get("NGSPICE", "ngspice"))
    ap.add_argument("--keep", type=Path, default=None,
                    help="write each case's stdout and stderr into this folder")
    args = ap.parse_args()
    jobs = max(1, min(MAX_JOBS, args.jobs))

    # cases chosen, misses listed
    paths = sorted(CASES.glob("*.cir"))
    if args.names:
        wanted = set(args.names)
        paths = [p for p in paths if p.stem in wanted]
        for name in sorted(wanted - {p.stem for p in paths}):
            print(f"FAIL  {name}: no such case")
    listed, notes = read_misses(MISSES)
    for note in notes:
        print(note)
    known = {p.stem for p in sorted(CASES.glob("*.cir"))}
    for name in sorted(set(listed) - known):
        print(f"note: misses.txt lists '{name}', which is no case")

    ngspice = shutil.which(args.ngspice) or args.ngspice
    cases = [parse_case(p) for p in paths]
    if not cases and not args.names:
        print(f"FAIL  (no cases in {CASES})")
        print("0 passed, 1 failed")
        return 1
    passed = failed = unlisted = 0
    failed += len(set(args.names) - {p.stem for p in paths}) if args.names else 0
    unlisted += failed
    misses_seen = 0
    # run and report
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for res in pool.map(lambda c: run_case(c, ngspice, args.keep), cases):
            name = res.case.name
            if res.ok:
                passed += 1
                extra = (f" (listed in misses.txt: remove it)"
                         if name in listed else "")
                print(f"PASS  {name}{extra}")
            elif name in listed:
                failed += 1
                misses_seen += 1
                print(f"MISS  {name}: {'; '.join(res.reasons)} "
                      f"(listed: {listed[name]})")
            else:
                failed += 1
                unlisted += 1
                print(f"FAIL  {name}: {'; '.join(res.reasons)}")
    if misses_seen:
        print(f"{misses_seen} of the failed are listed misses")
    print(f"{passed} passed, {failed} failed")
    return 1 if unlisted else 0


if __name__ == "__main__":
    sys.exit(main())
