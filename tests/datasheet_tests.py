#!/usr/bin/env python3
# ==============================================================================
# datasheet_tests.py -- the datasheet's reading and spans
# ==============================================================================
"""Short tests of tools/datasheet.py on tests/cases/datasheet/: known
minimum, typical and maximum over corners (unequal values in both orders,
a point with no value), points chosen by range and parameters, the static
trip's formula, mismatch samples, the open list, and missing or garbled
inputs that must fail. Run by tests/runner.py. Python 3.11, standard
library only; no matplotlib, no simulation."""

from __future__ import annotations

import shutil
import sys
import tempfile
from pathlib import Path

# ---- settings ----------------------------------------------------------------
HERE  = Path(__file__).resolve().parent
CASES = HERE / "cases" / "datasheet"
sys.path.insert(0, str(HERE.parent / "tools"))
sys.path.insert(0, str(HERE))
import datasheet as ds  # noqa: E402
import runner           # noqa: E402
test = runner.test


def fails(fn, *args) -> bool:
    try:
        fn(*args)
    except ds.DatasheetError:
        return True
    return False


def vals():
    return ds.values(CASES / "run")


# ---- spans over corners ------------------------------------------------------
@test
def span_range_a():
    # 2.5 at tt, 3.25 ss_hot, 1.25 ss_cold, ff_cold no value
    lo, typ, hi, lo_c, hi_c = ds.span(ds.per_corner(vals()["delay"], 0))
    assert (lo, typ, hi, lo_c, hi_c) == (1.25, 2.5, 3.25, "ss_cold", "ss_hot"), (lo, typ, hi)


@test
def span_range_b_other_order():
    # the extremes at the other corners: 1.0 ss_hot, 4.0 ss_cold
    lo, typ, hi, lo_c, hi_c = ds.span(ds.per_corner(vals()["delay"], 1))
    assert (lo, typ, hi, lo_c, hi_c) == (1.0, 2.0, 4.0, "ss_hot", "ss_cold"), (lo, typ, hi)


@test
def no_value_stays_none():
    pts = ds.per_corner(vals()["delay"], 0)
    assert pts["ff_cold"] is None and ds.f(pts["ff_cold"]) == "no value"


@test
def corners_text_cases():
    assert ds.corners_text((1.0, 1.0, 1.0, "tt", "tt")) == "tt only"
    assert ds.corners_text((1.0, 1.0, 1.0, "ff_cold", "tt")) == "all alike"
    assert ds.corners_text((1.0, 2.0, 3.0, "ss_cold", "ss_hot")) == "ss_cold / ss_hot"


@test
def points_by_parameters():
    v = vals()
    assert ds.per_corner(v["fire_4pe_code63"], 0) == {}
    assert ds.per_corner(v["fire_4pe_code63"], 0, code=63, pe=4) == {"tt": 1.0}
    assert ds.per_corner(v["pm_driver"], None) == {"tt": 120.0, "ss_cold": 110.0}


@test
def parse_where_cases():
    assert ds.parse_where("ss_hot code=63 range_b=1, sigma of 30 samples") == \
        ("ss_hot", {"code": "63", "range_b": "1"}, "sigma of 30 samples")
    assert ds.parse_where("tt range_b=0 sample 3") == ("tt", {"range_b": "0"}, "sample 3")
    assert fails(ds.parse_where, "nokit range_b=0")


@test
def mismatch_samples():
    s = ds.samples(vals()["fire_1pe"], 0, "tt")
    assert sorted(s) == [0.0, 1.0, 1.0]


# ---- static trip -------------------------------------------------------------
@test
def threshold_known_answer():
    # 21 x 0.7 - 6.2 - 0.3 = 8.2 uA over 20 uA
    assert abs(ds.threshold_pe(21, 0.7, 6.2, 0.3, 20.0) - 0.41) < 1e-9
    assert fails(ds.threshold_pe, 21, 0.7, 6.2, 0.3, 0.0)


@test
def fit_takes_its_range():
    log = {"dac_lsb_ua": 0.7, "ioff_ua": 6.2, "irest_a_ua": 0.3, "irest_b_ua": 0.5,
           "ipe_a_ua": 20.0, "ipe_b_ua": 10.0}
    assert ds.fit_of(log, 0) == (0.7, 6.2, 0.3, 20.0)
    assert ds.fit_of(log, 1) == (0.7, 6.2, 0.5, 10.0)
    del log["ipe_b_ua"]
    assert fails(ds.fit_of, log, 1)


# ---- open list -----------------------------------------------------------------
@test
def pending_read():
    got = ds.pending(CASES / "pending_ok")
    assert got == [("snitra:spec:delay", "3.36 ns at ss_hot against 3 ns"),
                   ("datasheet", "not built yet")], got


@test
def pending_without_reason_fails():
    assert fails(ds.pending, CASES / "pending_noreason")


# ---- the thr bench's bisection -------------------------------------------------
@test
def thr_bisect_reads_its_run():
    with tempfile.TemporaryDirectory() as d:
        for code, val in ((21, 0.7123), (63, 2.05)):
            f = Path(d) / "spec" / "thr" / f"tt_code_{code}_range_b_1"
            f.mkdir(parents=True)
            (f / "run.log").write_text(f"thr_err_pe = 0.05\nthr_pe = {val}\n")
        assert abs(ds.thr_bisect(Path(d), "tt", 1, 21) - 0.7123) < 1e-9
        assert abs(ds.thr_bisect(Path(d), "tt", 1, 63) - 2.05) < 1e-9
        assert fails(ds.thr_bisect, Path(d), "tt", 0, 21)


@test
def thr_bisect_without_figure_is_none():
    with tempfile.TemporaryDirectory() as d:
        f = Path(d) / "spec" / "thr" / "ss_cold_code_6_range_b_0"
        f.mkdir(parents=True)
        (f / "run.log").write_text("thr.inc: a step whose rest is not low; no figures\n")
        assert ds.thr_bisect(Path(d), "ss_cold", 0, 6) is None
        (f / "run.log").unlink()
        assert fails(ds.thr_bisect, Path(d), "ss_cold", 0, 6)


# ---- missing and garbled -------------------------------------------------------
@test
def missing_run_fails():
    assert fails(ds.values, CASES / "nothing_here")


@test
def garbled_value_fails():
    with tempfile.TemporaryDirectory() as d:
        (Path(d) / "spec").mkdir()
        shutil.copy(CASES / "garbled.csv", Path(d) / "spec" / "values.csv")
        assert fails(ds.values, Path(d))


@test
def missing_report_fails():
    assert fails(ds.statuses, CASES / "run")


@test
def failed_build_leaves_the_file():
    with tempfile.TemporaryDirectory() as d:
        out = Path(d) / "datasheet.rst"
        out.write_text("old\n")
        rc = ds.main(["datasheet.py", str(CASES / "run"), "run", str(CASES / "run"), "sweep",
                      str(out)])
        assert rc == 1 and out.read_text() == "old\n"


# ---- runner ------------------------------------------------------------------
if __name__ == "__main__":
    sys.exit(runner.main())
