"""Tests of the thermometer bench's arithmetic and deck."""

import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import thermometer as th  # noqa: E402
from measure import MeasureError  # noqa: E402

TEMPS = [-40, 0, 27, 85, 125]
HEADER = """* run at ss, 1.08 V, -40 C
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_typ
.option seed=1 method=gear
.temp -40
.param vdd=1.08
"""


def straight(slope=0.5, code_27=250.0, temps=TEMPS):
    return [code_27 + slope * (t - 27) for t in temps]


# ---------------------------------------------------------------- codes and lines

def test_code_is_frequency_times_window_less_one():
    # the mode's 64-cycle window, 1280 ns
    assert th.code(400e6) == pytest.approx(511.0)
    assert th.code(800e6) == pytest.approx(1023.0)


def test_straight_line_gives_zero():
    codes = straight()
    assert th.line(TEMPS, codes) == pytest.approx((0.5, 250.0 - 13.5))
    assert th.line_deviation_c(TEMPS, codes) == pytest.approx(0, abs=1e-9)
    assert th.trim_error_c(TEMPS, codes, 0.5) == pytest.approx(0, abs=1e-9)


def test_known_bow_from_own_line():
    # codes 2T plus a bow of 1, 0, 1: line 2T + 2/3, residuals 1/3, -2/3, 1/3 code
    assert th.line_deviation_c([-1, 0, 1], [-1, 0, 3]) == pytest.approx(1 / 3)


def test_known_bow_after_trim():
    # 0.0005 (T - 27)^2 codes over a 0.5 code/C slope: 9.604 C at 125 C, 4.489 C at -40 C
    codes = [c + 0.0005 * (t - 27) ** 2 for t, c in zip(TEMPS, straight())]
    assert th.trim_error_c(TEMPS, codes, 0.5) == pytest.approx(9.604)


@pytest.mark.parametrize("design, worst", [(0.25, 98.0), (1.0, 49.0)])
def test_slope_off_by_two_is_caught(design, worst):
    assert th.trim_error_c(TEMPS, straight(0.5), design) == pytest.approx(worst)


@pytest.mark.parametrize("low, high", [(1.0, -2.0), (2.0, -1.0), (-2.0, 1.0), (-1.0, 2.0)])
def test_worst_error_taken_at_either_end(low, high):
    # a step of 1 code is 2 C at 0.5 code/C; the larger end wins whatever its sign
    codes = straight()
    codes[0] += low
    codes[-1] += high
    assert th.trim_error_c(TEMPS, codes, 0.5) == pytest.approx(4.0)


@pytest.mark.parametrize("first, last, slope", [(3.0, 1.0, 9.6), (1.0, 3.0, 10.4)])
def test_line_deviation_takes_the_larger_either_end(first, last, slope):
    # slope 10 over -2..2 with bumps at the ends: the line moves by 0.8 and tilts by
    # (last - first)/5, so the larger bump lies 1.4 codes from it
    temps = [-2, -1, 0, 1, 2]
    codes = [10.0 * t for t in temps]
    codes[0] += first
    codes[-1] += last
    assert th.line(temps, codes)[0] == pytest.approx(slope)
    assert th.line_deviation_c(temps, codes) == pytest.approx(1.4 / slope)


def test_figures_known_answer():
    codes = straight(-0.5)
    lines = dict(x.split(" = ") for x in th.figures(TEMPS, codes, slope_die=-0.5))
    assert float(lines["code_27"]) == pytest.approx(250.0)
    assert float(lines["code_range"]) == pytest.approx(82.5)
    assert float(lines["lin_err_c"]) == pytest.approx(0, abs=1e-3)
    assert float(lines["dev_line_c"]) == pytest.approx(0, abs=1e-3)
    assert float(lines["slope"]) == pytest.approx(-0.5)


def test_residual_at_27_corrects_a_bowed_line():
    # a bow of 4 codes at 27 C over a line of 0.75 code/C: the trim with the line's own slope
    # and its residual at 27 C leaves only the deviation from the line
    temps = [-40, 0, 27, 85, 125]
    codes = [500 + 0.75 * (t - 27) - 0.0012 * (t - 27) ** 2 + 0.02 * t for t in temps]
    slope, _ = th.line(temps, codes)
    r27 = th.residual_27(temps, codes)
    with_r27 = th.trim_error_c(temps, codes, slope, r27=r27)
    without = th.trim_error_c(temps, codes, slope)
    assert with_r27 == pytest.approx(th.line_deviation_c(temps, codes), rel=1e-6)
    assert without > with_r27 + 1
    assert th.residual_27(temps, [c + 3 for c in codes]) == pytest.approx(r27)


@pytest.mark.parametrize("temps, codes, why", [
    (TEMPS, [250, 260, float("nan"), 270, 280], "finite"),
    (TEMPS, [250, 260, 270], "temperatures against"),
    ([-40, 0, 85, 125, 150], [1, 2, 3, 4, 5], "trim temperature"),
    ([-40, 27], [1, 2], "at least 3"),
    ([-40, 27, 27], [1, 2, 3], "twice"),
])
def test_bad_codes_fail(temps, codes, why):
    with pytest.raises(MeasureError, match=why):
        th.trim_error_c(temps, codes, 0.5)


def test_zero_slope_fails():
    with pytest.raises(MeasureError, match="zero"):
        th.trim_error_c(TEMPS, straight(), 0)
    with pytest.raises(MeasureError, match="does not move"):
        th.line_deviation_c(TEMPS, [250.0] * 5)


# ---------------------------------------------------------------- waveforms

def square(f, t_stop=35e-9, start=2e-9, step=5e-12, vdd=0.8):
    t = np.arange(0, t_stop, step)
    v = np.where((t > start) & (((t - start) * f) % 1.0 < 0.5), vdd, 0.0)
    return t, v


def test_ring_frequency_known_answer():
    t, v = square(400e6)
    assert th.ring_frequency(t, v, 0.8) == pytest.approx(400e6, rel=1e-3)


def test_ring_that_stops_fails():
    t, v = square(400e6, t_stop=12e-9)
    with pytest.raises(MeasureError, match="did not run"):
        th.ring_frequency(t, v, 0.8)
    with pytest.raises(MeasureError, match="did not run"):
        th.ring_frequency(t, np.zeros_like(t), 0.8)


def test_chain_error_zero_and_lost_edge():
    t, ring = square(400e6)
    _, half = square(200e6, start=2.2e-9)
    w = {"v(ring_p)": ring, "v(gclk)": ring, "v(q0)": half}
    assert th.chain_error_pct(t, w, 0.8, 400e6) == pytest.approx(0, abs=0.2)
    _, third = square(400e6 / 3, start=2.2e-9)
    w["v(q0)"] = third
    assert th.chain_error_pct(t, w, 0.8, 400e6) > 30


# ---------------------------------------------------------------- deck and runs

def test_deck_sets_ring_supply_and_temperature_only():
    text = th.deck(HEADER, ".subckt ro_pair a b\n.ends ro_pair", 0.8, 85)
    lines = text.splitlines()
    assert ".temp 85" in lines and ".param vdd=1.08" in lines and "vring vdd_ring 0 0.8" in lines
    assert ".temp -40" not in lines
    assert "cornerMOSlv.lib mos_ss" in text
    assert "Xdut en_n en_p ring_n ring_p vdd_ring 0 ro_pair" in text
    assert "Xls_p ring_p tap_p vdd_ring vdd 0 lvl_shift" in text
    assert not any(x.lower().startswith(".include") for x in lines)


def test_n_deck_runs_the_n_ring_through_the_selector():
    text = th.deck(HEADER, "", 0.8, 27, 80, 10, "n")
    lines = text.splitlines()
    assert "ven_n en_n_s 0 pwl(0 0 1n 0 1.2n {vdd})" in lines
    assert "ven_p en_p_s 0 0" in lines and "vsel sel_s 0 0" in lines
    assert "wrdata waves.txt v(ring_n) v(gclk) v(q0)" in lines
    assert th.deck(HEADER, "", 0.8, 27) == th.deck(HEADER, "", 0.8, 27, ring="p")
    with pytest.raises(MeasureError, match="neither"):
        th.deck(HEADER, "", 0.8, 27, ring="x")


def test_header_without_temperature_fails():
    with pytest.raises(MeasureError, match="temp"):
        th.deck(HEADER.replace(".temp -40\n", ""), "", 0.8, 27)


def run_bench(tmp_path, **env):
    full = dict(os.environ, SIGNOFF_DIR=str(tmp_path), **env)
    return subprocess.run([sys.executable, "benches/thermometer.py"], cwd=ROOT, env=full,
                          capture_output=True, text=True)


def test_missing_header_fails(tmp_path):
    out = run_bench(tmp_path, SIGNOFF_HEADER=str(tmp_path / "none"),
                    SIGNOFF_NETLIST=str(tmp_path / "none"))
    assert out.returncode != 0 and "SIGNOFF_HEADER" in out.stderr and out.stdout == ""


def test_failed_simulation_fails(tmp_path, monkeypatch):
    def broken(folder, text):
        raise MeasureError(f"ngspice failed in {folder}")
    monkeypatch.setattr(th, "simulate", broken)
    (tmp_path / "h").write_text(HEADER)
    (tmp_path / "n").write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("THERMOMETER_TABLE", raising=False)
    with pytest.raises(MeasureError, match="ngspice failed"):
        th.main()


def test_sweep_records_a_failed_point(tmp_path, monkeypatch):
    def broken(folder, text):
        raise MeasureError("ngspice failed")
    monkeypatch.setattr(th, "simulate", broken)
    table = tmp_path / "t.csv"
    for name, value in (("THERMOMETER_SUPPLIES", "0.7 0.8"), ("THERMOMETER_TEMPS", "-40 27"),
                        ("THERMOMETER_TABLE", str(table))):
        monkeypatch.setenv(name, value)
    (tmp_path / "h").write_text(HEADER)
    (tmp_path / "n").write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert th.main() == ["points = 4", "failed_points = 4"]
    rows = list(csv.DictReader(table.open()))
    assert len(rows) == 4 and all(r["failure"] == "ngspice failed" for r in rows)


# ---------------------------------------------------------------- counted window

def window(f=450e6, code=575, gate=(20e-9, 1300e-9), vdd=1.2, vdd_ring=0.85, step=20e-12,
           gclk_rise=False):
    """A counted run: the ring at f throughout, gclk passing it while the gate is open, the
    counter's bits holding code."""
    t = np.arange(0, 1310e-9, step)
    phase = ((t - 1e-9) * f) % 1.0
    ring = np.where((t > 1e-9) & (phase < 0.5), vdd_ring, 0.0)
    inside = (t > gate[0]) & (t < gate[1])
    gclk = np.where(inside & ((phase < 0.5) ^ gclk_rise), vdd, 0.0)
    w = {"time": t, "ring": ring, "gclk": gclk,
         "v(gate)": np.where(inside, vdd, 0.0)}
    for k in range(12):
        w[f"v(q{k})"] = np.full_like(t, vdd if (code >> k) & 1 else 0.0)
    return w


def test_counted_window_known_answer():
    # 450 MHz over 1280 ns: 576 falling edges at gclk, so code 575
    code, err, f = th.count_figures(window(), 1.2, 0.85)
    assert (code, err) == (575, 0)
    assert f == pytest.approx(450e6, rel=1e-3)
    assert th.code(f) == pytest.approx(575, abs=1)


def test_counted_window_lost_edge_either_way():
    assert th.count_figures(window(code=574), 1.2, 0.85)[1] == 1
    assert th.count_figures(window(code=577), 1.2, 0.85)[1] == 2
    # 200 MHz at the counter: 256 falling edges against code + 1 = 576
    assert th.count_figures(window(f=200e6), 1.2, 0.85)[1] == 320


def test_counted_window_of_the_normal_length_fails():
    with pytest.raises(MeasureError, match="not the mode's"):
        th.count_figures(window(gate=(20e-9, 660e-9)), 1.2, 0.85)


def test_counted_window_with_a_bit_between_levels_fails():
    w = window()
    w["v(q3)"] = np.full_like(w["time"], 0.6)
    with pytest.raises(MeasureError, match="neither 0 nor 1"):
        th.count_figures(w, 1.2, 0.85)


def test_counted_window_without_a_gate_fails():
    w = window()
    w["v(gate)"] = np.zeros_like(w["time"])
    with pytest.raises(MeasureError, match="0 gate pulses"):
        th.count_figures(w, 1.2, 0.85)


def test_counted_post_reads_the_window(tmp_path):
    w = window()
    names = ["ring", "gclk", "v(gate)"] + [f"v(q{k})" for k in range(12)]
    path = tmp_path / "waves.txt"
    np.savetxt(path, np.column_stack([w["time"]] + [w[n] for n in names]),
               header=" ".join(["time"] + names), comments="")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    out = subprocess.run([sys.executable, "benches/therm_count_post.py"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    assert "count_code = 575" in out.stdout and "count_err = 0" in out.stdout
    path.write_text("time ring\n0 0\n")
    out = subprocess.run([sys.executable, "benches/therm_count_post.py"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert out.returncode != 0 and "count_err" not in out.stdout


# ---------------------------------------------------------------- die line and model codes

DIE = "slope = 0.781000\nr27 = -2.250000\nmodel_code -40 577\nmodel_code 0 605\n" \
      "model_code 27 625\nmodel_code 85 671\nmodel_code 125 706\n"


def test_die_figures_known_answer():
    slope, r27, codes = th.die_figures(DIE)
    assert (slope, r27) == (0.781, -2.25)
    assert codes == {-40: 577, 0: 605, 27: 625, 85: 671, 125: 706}


def test_die_figures_missing_or_repeated_fail():
    with pytest.raises(MeasureError, match="slope"):
        th.die_figures(DIE.replace("slope", "slop"))
    with pytest.raises(MeasureError, match="two model codes"):
        th.die_figures(DIE + "model_code 27 625\n")
    with pytest.raises(MeasureError, match="not positive"):
        th.die_figures(DIE.replace("0.781000", "-0.781000"))


def test_model_error_known_answer_and_worst_either_end():
    codes = [500.0, 520.0, 540.0, 580.0, 600.0]
    model = dict(zip(TEMPS, [505, 520, 540, 580, 600]))
    assert th.model_error_pct(codes, model) == pytest.approx(1.0)
    model = dict(zip(TEMPS, [500, 520, 540, 580, 594]))
    assert th.model_error_pct(codes, model) == pytest.approx(1.0)
    del model[85]
    with pytest.raises(MeasureError, match="model codes at"):
        th.model_error_pct(codes, model)


def test_code_per_mv_known_answer_and_order():
    # 24 codes over 20 mV
    assert th.code_per_mv(571.0, 595.0) == pytest.approx(1.2)
    with pytest.raises(MeasureError, match="not above"):
        th.code_per_mv(595.0, 571.0)
    with pytest.raises(MeasureError, match="not above"):
        th.code_per_mv(float("nan"), 595.0)
