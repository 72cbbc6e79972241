"""Tests of the thermometer sweep's tables, figures and choice."""

import csv
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import thermometer_sweep as sweep  # noqa: E402
from measure import MeasureError  # noqa: E402

WINDOW = sweep.window()


def hz(code):
    """The frequency whose code in the 64-cycle window is code."""
    return (code + 1) / WINDOW


def grid(code_at, supplies=(0.8,), temps=sweep.TEMPS):
    """A table keyed (vdd, temp) with the code that code_at(vdd, temp) gives."""
    return {(round(v, 3), float(t)): {"f": hz(code_at(v, t)), "chain": 0.01, "failure": ""}
            for v in supplies for t in temps}


def line(slope=1.2, code_27=600.0, per_mv=0.0, bow=0.0):
    return lambda v, t: code_27 + slope * (t - 27) + per_mv * 1e3 * (v - 0.8) + bow * t * t


def dv(code_at, vdd=0.8):
    return grid(code_at, supplies=(vdd - sweep.DV, vdd + sweep.DV), temps=[sweep.T_TRIM])


def tables(corners, p_of, n_of):
    out = {}
    for corner in corners:
        out[f"p_{corner}"] = grid(p_of(corner))
        out[f"p_{corner}_dv"] = dv(p_of(corner))
        out[f"n_{corner}"] = grid(n_of(corner))
        out[f"n_{corner}_dv"] = dv(n_of(corner))
    return out


# ---------------------------------------------------------------- windows and plan

def test_code_in_the_64_and_128_cycle_windows():
    assert sweep.window() == pytest.approx(1280e-9)
    assert sweep.code(400e6) == pytest.approx(511.0)
    assert sweep.code(400e6, 128) == pytest.approx(1023.0)


def test_plan_has_every_corner_ring_and_sensitivity_run():
    names = [p[0] for p in sweep.plan()]
    assert len(names) == 20 and len(set(names)) == 20
    dv = dict((p[0], p) for p in sweep.plan())["p_ss_dv"]
    assert dv[3] == [0.74, 0.76, 0.79, 0.81, 0.84, 0.86, 0.89, 0.91, 0.94, 0.96, 0.99, 1.01]
    assert dv[4] == [27]


# ---------------------------------------------------------------- lines and sensitivity

def test_curve_known_line():
    c = sweep.curve(grid(line(1.2, 600.0)), 0.8)
    assert c["counts"] and c["silent"] == [] and c["lost"] == []
    assert c["slope"] == pytest.approx(1.2, rel=1e-9)
    assert c["code_27"] == pytest.approx(600.0)
    assert c["range"] == pytest.approx(1.2 * 165)
    assert c["dev_c"] == pytest.approx(0, abs=1e-9)
    assert c["trim_c"] == pytest.approx(0, abs=1e-9)
    assert c["count_c"] == pytest.approx(0.5 / 1.2)
    assert c["f_low"] == pytest.approx(hz(600.0 - 1.2 * 67))
    assert (c["low"], c["high"]) == pytest.approx((600.0 - 1.2 * 67, 600.0 + 1.2 * 98))


def test_curve_known_bow():
    # 0.001 T^2 on 8 temperatures: the line's residual is largest at 125 C
    c = sweep.curve(grid(line(1.0, 600.0, bow=0.001)), 0.8)
    codes = [0.001 * t * t for t in sweep.TEMPS]
    slope, offset = np.polyfit(sweep.TEMPS, codes, 1)
    residual = [x - slope * t - offset for t, x in zip(sweep.TEMPS, codes)]
    assert c["dev_c"] == pytest.approx(max(abs(r) for r in residual) / (1 + slope))
    at = sweep.TEMPS.index(27)
    assert c["trim_c"] == pytest.approx(max(abs(r - residual[at]) for r in residual)
                                        / (1 + slope))


def test_supply_sensitivity_known_answer():
    # 0.5 code/mV over 1.25 code/C is 0.4 C/mV; 4.4 C of error leaves 1.5 mV
    c_per_mv = sweep.supply_c_per_mv(dv(line(1.25, per_mv=0.5)), 0.8, 1.25)
    assert c_per_mv == pytest.approx(0.4)
    assert sweep.accuracy_mv(4.4, c_per_mv) == pytest.approx(1.5)
    assert sweep.accuracy_mv(5.2, c_per_mv) == 0.0


def test_difference_nulls_the_supply_at_27c():
    p = sweep.curve(grid(line(1.2, 600.0)), 0.8)
    n = sweep.curve(grid(line(0.2, 700.0)), 0.8)
    d = sweep.compensated(p, n, dv(line(1.2, 600.0, per_mv=0.9)), dv(line(0.2, 700.0, per_mv=0.6)),
                          0.8)
    assert d["k"] == pytest.approx(1.5)
    assert d["c_per_mv"] == pytest.approx(0, abs=1e-9)
    assert d["slope"] == pytest.approx(1.2 - 1.5 * 0.2)
    assert d["count_c"] == pytest.approx(0.5 * 2.5 / 0.9)
    fixed = sweep.compensated(p, n, dv(line(1.2, 600.0, per_mv=0.9)),
                              dv(line(0.2, 700.0, per_mv=0.6)), 0.8, k=1.0)
    assert fixed["c_per_mv"] == pytest.approx(0.3 / 1.0)


# ---------------------------------------------------------------- silent points

def test_silent_tap_and_lost_edges_do_not_count():
    table = grid(line())
    table[(0.8, -40.0)] = {"f": math.nan, "chain": math.nan, "failure": "did not run"}
    table[(0.8, -20.0)]["chain"] = 3.3
    c = sweep.curve(table, 0.8)
    assert not c["counts"] and c["silent"] == [-40] and c["lost"] == [-20]
    assert "slope" not in c
    assert sweep.silent(c) == "tap silent at -40 C; edges lost at -20 C"


def test_a_silent_corner_keeps_its_supply_out_of_the_choice():
    good = tables(["tt", "ss"], lambda k: line(1.2, 600.0, per_mv=0.1),
                  lambda k: line(0.2, 700.0, per_mv=0.1))
    good["p_ss"][(0.8, -40.0)].update(f=math.nan, failure="did not run")
    s = sweep.assess(good, supplies=[0.8], corners=["tt", "ss"])[0.8]
    assert not s["counts"] and list(s["silent"]) == ["ss"]
    with pytest.raises(MeasureError, match="no supply"):
        sweep.choose([s])


# ---------------------------------------------------------------- tables

def write(path, rows):
    with open(path, "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(sweep.COLUMNS)
        out.writerows(rows)


def good_rows():
    return [[v, t, f"{hz(500.0):.6e}", "0", "0.01", ""] for v in (0.75, 0.8) for t in (-40, 27)]


def test_table_reads_back(tmp_path):
    write(tmp_path / "t.csv", good_rows())
    table = sweep.read_table(tmp_path / "t.csv", [0.75, 0.8], [-40, 27])
    assert len(table) == 4 and table[(0.8, 27.0)]["f"] == pytest.approx(hz(500.0), rel=1e-6)


@pytest.mark.parametrize("edit, why", [
    (lambda r: r[:-1], "1 points missing"),
    (lambda r: r + [r[0]], "twice"),
    (lambda r: r[:1] + [[0.75, 27, "abc", "0", "0.01", ""]] + r[2:], "garbled"),
    (lambda r: r[:1] + [[0.75, 27, "nan", "nan", "nan", ""]] + r[2:], "no reason"),
    (lambda r: r[:-1] + [[0.9, 27, "4e8", "0", "0.01", ""]], "not asked for"),
])
def test_garbled_or_missing_row_fails(tmp_path, edit, why):
    write(tmp_path / "t.csv", edit(good_rows()))
    with pytest.raises(MeasureError, match=why):
        sweep.read_table(tmp_path / "t.csv", [0.75, 0.8], [-40, 27])


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        sweep.read_table(tmp_path / "none.csv", [0.8], [27])


# ---------------------------------------------------------------- worst and choice

@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_sets_the_supply_accuracy_in_either_order(order):
    # ss moves 0.4 C/mV against tt's 0.1, so ss sets the accuracy whichever comes first
    per_mv = {"tt": 0.12, "ss": 0.48}
    corners = ["tt", "ss"][::order]
    t = tables(corners, lambda k: line(1.2, 600.0, per_mv=per_mv[k]),
               lambda k: line(0.2, 700.0, per_mv=0.1))
    s = sweep.assess(t, supplies=[0.8], corners=corners)[0.8]
    assert s["accuracy_corner"] == "ss"
    assert s["accuracy_mv"] == pytest.approx((5.0 - 0.5 / 1.2) / 0.4)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_loosest_accuracy_among_usable_in_either_order(order):
    cases = [{"vdd": 0.8, "counts": True, "range": 90.0, "accuracy_mv": 2.0},
             {"vdd": 0.85, "counts": True, "range": 85.0, "accuracy_mv": 3.0},
             {"vdd": 0.9, "counts": True, "range": 80.0, "accuracy_mv": 9.0},
             {"vdd": 0.75, "counts": False}]
    assert sweep.choose(cases[::order])["vdd"] == 0.85


@pytest.mark.parametrize("values", [[3.0, 1.0], [1.0, 3.0]])
def test_worst_takes_the_larger_in_either_order(values):
    assert sweep.worst(values, key=lambda x: x) == 3.0
    assert sweep.worst(values, key=lambda x: -x) == 1.0


def test_tables_written_for_a_whole_sweep(tmp_path):
    # N ring run only from 0.80 V, as where the P ring counts at every corner
    t = {}
    for corner in sweep.CORNERS:
        for ring, slope, per_mv, supplies in (("p", 1.2, 1.8, sweep.SUPPLIES),
                                              ("n", 0.3, 1.0, sweep.SUPPLIES[1:])):
            at = line(slope, 600.0, per_mv=per_mv)
            t[f"{ring}_{corner}"] = grid(at, supplies=supplies)
            t[f"{ring}_{corner}_dv"] = grid(at, supplies=[round(v + s * sweep.DV, 3)
                                                          for v in supplies for s in (-1, 1)],
                                            temps=[sweep.T_TRIM])
    t["p_fs"][(0.75, -40.0)].update(f=math.nan, failure="did not run")
    assessed = list(sweep.assess(t).values())
    assert not assessed[0]["counts"] and all(s["counts"] for s in assessed[1:])
    assert not assessed[0]["compensated"] and all(s["compensated"] for s in assessed[1:])
    d = assessed[1]["corners"]["ss"]["difference"]
    assert d["k"] == pytest.approx(1.8) and d["c_per_mv"] == pytest.approx(0, abs=1e-9)
    assert d["secant"] == pytest.approx([0] * 8, abs=1e-9)
    best = sweep.choose(assessed)
    sweep.write_tables(assessed, best, tmp_path / "sweep.md", 64)
    text = (tmp_path / "sweep.md").read_text()
    assert "| 0.75 | fs | tap silent at -40 C |" in text and "(chosen)" in text
