#!/usr/bin/env python3
# ==============================================================================
# bench_times.py -- time of each bench of a signoff run
# ==============================================================================
"""Time of each bench of a signoff run, from its run folders.

A run folder spec/BENCH/POINT/ of a deck holds run.sp (written as the run starts) and
run.log (written to its end); one of a command bench holds command.log.cmd and
command.log the same way. Per bench it prints the number of runs, their summed time and
the wall span from the first start to the last end. A run folder without either pair is
an error: the times would be incomplete.
"""
import pathlib
import sys


# ---- reading the run folders -------------------------------------------------
def bench_times(root):
    spec = pathlib.Path(root) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"bench_times: no folder {spec}: run signoff first")
    rows = []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        starts, ends, total = [], [], 0.0
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            # a deck's pair or a command's, or an error
            pairs = [(run / a, run / b) for a, b in (("run.sp", "run.log"),
                                                    ("command.log.cmd", "command.log"))]
            found = [(d, l) for d, l in pairs if d.is_file() and l.is_file()]
            if not found:
                raise SystemExit(f"bench_times: {run} lacks run.sp and run.log"
                                 " (or command.log.cmd and command.log)")
            deck, log = found[0]
            # written at the run's start and end
            start, end = deck.stat().st_mtime, log.stat().st_mtime
            starts.append(start)
            ends.append(end)
            total += max(0.0, end - start)
        if starts:
            rows.append((bench.name, len(starts), total, max(ends) - min(starts)))
    if not rows:
        raise SystemExit(f"bench_times: no bench runs under {spec}")
    return rows


# ---- command line ------------------------------------------------------------
def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: bench_times.py BUILD_FOLDER (e.g. build/signoff/snitra)")
    print(f"{'bench':10s} {'runs':>5s} {'summed s':>10s} {'wall s':>8s}")
    for name, count, total, wall in bench_times(argv[1]):
        print(f"{name:10s} {count:5d} {total:10.1f} {wall:8.1f}")


if __name__ == "__main__":
    main(sys.argv)
