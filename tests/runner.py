# ==============================================================================
# runner.py -- registry and runner of function-style tests
# ==============================================================================
"""Each test file registers its functions with `test` and ends with
`sys.exit(runner.main())`. tests/misses.txt lists known misses (one test
name a line, reason after '#'): a listed test that fails is reported as
MISS and does not fail the run. The last line is 'N passed, N failed'
(misses count as failed). Python 3.11, standard library only."""

from __future__ import annotations

import traceback
from pathlib import Path

# ---- registry ----------------------------------------------------------------
MISSES = Path(__file__).resolve().parent / "misses.txt"
TESTS: list = []


def test(fn):
    TESTS.append(fn)
    return fn


# ---- known misses --------------------------------------------------------------
def misses() -> set[str]:
    if not MISSES.exists():
        return set()
    out = set()
    for line in MISSES.read_text().splitlines():
        name = line.split("#", 1)[0].strip()
        if name:
            out.add(name)
    return out


# ---- running -------------------------------------------------------------------
def main() -> int:
    listed = misses()
    passed = failed = 0
    bad = False
    if not TESTS:
        print("FAIL (no tests registered)")
        print("0 passed, 1 failed")
        return 1
    for fn in TESTS:
        try:
            fn()
        except Exception:                                  # noqa: BLE001
            failed += 1
            if fn.__name__ in listed:
                print(f"MISS {fn.__name__}")
            else:
                bad = True
                print(f"FAIL {fn.__name__}")
                traceback.print_exc()
        else:
            passed += 1
            print(f"ok   {fn.__name__}")
    print(f"{passed} passed, {failed} failed")
    return 1 if bad else 0
