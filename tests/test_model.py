"""Tests of the model bench's fit and error arithmetic, its header edits, and the model in Icarus."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import command  # noqa: E402
import model  # noqa: E402
import thermometer as th  # noqa: E402
sys.path.insert(0, str(ROOT / "scripts"))
import model_table  # noqa: E402
from measure import MeasureError  # noqa: E402

HEADER = """* ss
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_wcs
.option seed=1 method=gear
.temp -40
.param vdd=1.08
"""


def quadratic(f, k_v, k_t, k_vv, k_tt, k_vt):
    def surface(v, t):
        dv, dt = v - 1.2, t - 27
        return f * (1 + k_v * dv + k_t * dt + k_vv * dv * dv + k_tt * dt * dt + k_vt * dv * dt)
    return surface


# ---------------------------------------------------------------- fit

QUADRATIC = [(7.0e8, 0.75, 3.5e-4, -0.45, -1.5e-6, -4.0e-3),
             (6.0e8, -0.5, -2.0e-4, 0.30, 2.0e-6, 1.0e-3)]


@pytest.mark.parametrize("coef", QUADRATIC)
def test_fit_recovers_quadratic_coefficients(coef):
    f = quadratic(*coef)
    points = [(v, t, f(v, t)) for v, t in model.GRID]
    assert model.fit(points) == pytest.approx(coef, rel=1e-9)
    assert model.surface(model.fit(points), 1.14, 85) == pytest.approx(f(1.14, 85), rel=1e-12)


def test_fit_sign_of_slopes():
    # faster with supply and slower when hot: K_V > 0, K_T < 0
    points = [(v, t, 7e8 * (1 + 0.7 * (v - 1.2) - 3e-4 * (t - 27))) for v, t in model.GRID]
    f, k_v, k_t, k_vv, k_tt, k_vt = model.fit(points)
    assert f == pytest.approx(7e8)
    assert k_v == pytest.approx(0.7) and k_t == pytest.approx(-3e-4)


def test_fit_fails_on_missing_duplicated_or_stray_point():
    f = quadratic(*QUADRATIC[0])
    points = [(v, t, f(v, t)) for v, t in model.GRID]
    with pytest.raises(MeasureError, match="0 fit points at 1.32 V, 125 C"):
        model.fit(points[:-1])
    with pytest.raises(MeasureError, match="2 fit points"):
        model.fit(points[:-1] + [points[0]])
    with pytest.raises(MeasureError, match="1.14 V"):
        model.fit(points + [(1.14, 85, f(1.14, 85))])


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -7e8])
def test_fit_fails_on_garbled_frequency(bad):
    f = quadratic(*QUADRATIC[0])
    points = [(v, t, f(v, t)) for v, t in model.GRID]
    points[4] = (points[4][0], points[4][1], bad)
    with pytest.raises(MeasureError, match="positive"):
        model.fit(points)


def test_tag_names_supply_and_temperature():
    assert model.tag(1.14, 85) == "1v14_85c"
    assert model.tag(1.26, -7) == "1v26_m7c"


# ---------------------------------------------------------------- sigma and error

def test_sigma_rel_known_answer():
    assert model.sigma_rel([99.0, 101.0]) == pytest.approx(2 ** 0.5 / 100)
    with pytest.raises(MeasureError):
        model.sigma_rel([100.0])


@pytest.mark.parametrize("m, r, pct", [(480, 471, 1.9108), (462, 471, 1.9108), (471, 471, 0.0)])
def test_err_pct_both_signs(m, r, pct):
    assert model.err_pct(m, r) == pytest.approx(pct, abs=1e-4)


def test_err_pct_rejects_bad_reference():
    with pytest.raises(MeasureError):
        model.err_pct(471, 0)


# ---------------------------------------------------------------- ring run log

def test_ring_frequencies_reads_both():
    log = "junk\nf_n = 7.356e+08\nf_p                 =  6.755e+08\n"
    assert model.ring_frequencies(log) == (7.356e8, 6.755e8)


@pytest.mark.parametrize("log", ["f_n = 7.3e8\n", "f_n = 7.3e8\nf_p = x\n",
                                 "f_n = 7.3e8\nf_p = 7.3e8\nf_p = 7.3e8\n",
                                 "f_n = 7.3e8\nf_p = 7.3e2\n"])
def test_ring_frequencies_rejects_missing_garbled_or_absurd(log):
    with pytest.raises(MeasureError):
        model.ring_frequencies(log)


# ---------------------------------------------------------------- header edits

def test_at_moves_supply_and_temperature_only():
    text = command.at(HEADER, 1.26, 61)
    assert ".param vdd=1.26" in text and ".temp 61" in text
    assert "vdd=1.08" not in text and ".temp -40" not in text
    assert "mos_ss" in text and "cap_wcs" in text


def test_mismatch_switches_mos_and_rppd_and_seed():
    text = command.mismatch(HEADER, 7)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerRES.lib res_typ_mismatch" in text
    assert "cornerMOShv.lib mos_ss\n" in text          # high-voltage devices are not in the rings
    assert "seed=7 " in text and "seed=1" not in text


def test_header_edits_fail_without_their_line():
    with pytest.raises(MeasureError, match="temperature"):
        command.at(HEADER.replace(".temp -40\n", ""), temp=27)
    with pytest.raises(MeasureError, match="supply"):
        command.at(HEADER + ".param vdd=1.2\n", vdd=1.2)
    with pytest.raises(MeasureError, match="seed"):
        command.mismatch(HEADER.replace("seed=1 ", ""), 3)


def test_missing_header_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        model.main()


# ---------------------------------------------------------------- the model in Icarus

# A test table: every corner at 1 GHz (N) and 0.5 GHz (P) with K_V = 0.8 per V, ss 10 % slow
def make_table(tmp_path, k_v=0.8, shifts=None):
    sets = {c: {"n": [1.0e9 * (0.9 if c == "ss" else 1.0), k_v, 0, 0, 0, 0, 0.0],
                "p": [0.5e9 * (0.9 if c == "ss" else 1.0), k_v, 0, 0, 0, 0, 0.0]}
            for c in model_table.CORNERS}
    shifts = shifts or {r: {"typ": 0.0, "bcs": 0.07, "wcs": -0.06} for r in "np"}
    # mode lines: tt 600 codes at 27 C, the others 50 codes apart; 0.8 code/C, 1.2 code/mV
    therm = {c: [0.8, -2.0, 600.0 + 50 * k, 1.2] for k, c in enumerate(model_table.CORNERS)}
    path = tmp_path / "table.sv"
    path.write_text(model_table.table_text(sets, shifts, "a test", therm, (0.85, 1280.0)))
    return str(path)


def test_model_codes_follow_frequency(tmp_path):
    # 640 ns window: 1 GHz gives 640 falling edges, code 639; 0.5 GHz gives 319
    run = model.model_run(tmp_path / "tt", "tt", table=make_table(tmp_path))
    assert abs(run["code_n"] - 639) <= 1 and abs(run["code_p"] - 319) <= 1
    assert run["f_n"] == pytest.approx(1e9) and run["f_p"] == pytest.approx(0.5e9)
    slow = model.model_run(tmp_path / "ss", "ss", table=make_table(tmp_path))
    assert abs(slow["code_n"] - 575) <= 1 and abs(slow["code_p"] - 287) <= 1


def test_model_supply_slope_sign(tmp_path):
    table = make_table(tmp_path)
    low = model.model_run(tmp_path / "low", "tt", vdd=1.08, table=table)
    high = model.model_run(tmp_path / "high", "tt", vdd=1.32, table=table)
    # K_V = 0.8 per V: -9.6 % and +9.6 %
    assert abs(low["code_n"] - (1e9 * 0.904 * 640e-9 - 1)) <= 1
    assert abs(high["code_n"] - (1e9 * 1.096 * 640e-9 - 1)) <= 1


def test_supply_sign_flip_fails_the_comparison(tmp_path):
    # the bench's frequency check at 1.14 V against a table whose supply term has the wrong sign
    right = model.model_run(tmp_path / "right", "tt", vdd=1.14, table=make_table(tmp_path))
    (tmp_path / "flip").mkdir()
    flipped = make_table(tmp_path / "flip", k_v=-0.8)
    wrong = model.model_run(tmp_path / "wrong", "tt", vdd=1.14, table=flipped)
    ring = 1e9 * (1 - 0.8 * 0.06)
    assert model.err_pct(right["f_n"], ring) < 1e-6
    assert model.err_pct(wrong["f_n"], ring) > 2


def test_model_unknown_corner_fails(tmp_path):
    with pytest.raises(MeasureError, match="model run failed"):
        model.model_run(tmp_path, "nokit", table=make_table(tmp_path))


@pytest.mark.parametrize("sheet, f_n", [("bcs", 1.07e9), ("wcs", 0.94e9), ("typ", 1.0e9)])
def test_model_rppd_shift(tmp_path, sheet, f_n):
    run = model.model_run(tmp_path, "tt", rppd=sheet, table=make_table(tmp_path))
    assert run["f_n"] == pytest.approx(f_n) and run["f_p"] == pytest.approx(f_n / 2)


# ---------------------------------------------------------------- transistor reference

@pytest.mark.parametrize("n", [(472, 433), (433, 472)])
def test_reference_codes_known_answer(tmp_path, n):
    from test_measure import code_scene
    code_scene(tmp_path, n, (0.74e9, 0.68e9))
    assert model.reference_codes(tmp_path / "waves.txt", 1.2) == (n[0] - 1, n[1] - 1)


def test_reference_codes_fail_without_gate_or_edges(tmp_path):
    from test_measure import code_scene
    code_scene(tmp_path, (472, 433), (0.74e9, 0.68e9), gates=())
    with pytest.raises(MeasureError, match="gate"):
        model.reference_codes(tmp_path / "waves.txt", 1.2)
    code_scene(tmp_path, (472, 433), (0.74e9, 0.68e9), gclk_p=False)
    with pytest.raises(MeasureError, match="gclk_p"):
        model.reference_codes(tmp_path / "waves.txt", 1.2)
    with pytest.raises(MeasureError):
        model.reference_codes(tmp_path / "none.txt", 1.2)


def test_stage_frequencies_read_apart_from_the_rings():
    log = "f_n = 7.3e+08\nf_p = 7.0e+08\nf_q0_n = 3.65e+08\nf_q0_p = 3.5e+08\n"
    assert model.ring_frequencies(log) == (7.3e8, 7.0e8)
    assert model.ring_frequencies(log, ("f_q0_n", "f_q0_p")) == (3.65e8, 3.5e8)
    # a first stage that toggles on both clock edges runs at the ring's frequency
    assert model.err_pct(7.3e8 / 2, 3.65e8) == pytest.approx(0.0)
    assert model.err_pct(7.3e8 / 2, 7.3e8) == pytest.approx(50.0)
    with pytest.raises(MeasureError):
        model.ring_frequencies("f_n = 7.3e+08\nf_p = 7.0e+08\n", ("f_q0_n", "f_q0_p"))


def therm_codes(tmp_path, corner, table):
    """{temperature: code} of the controller and model in thermometer mode (therm_tb)."""
    sources = [table] + th.PLACE_SOURCES[1:]
    defs = [f'-Ptherm_tb.CORNER="{corner}"', "-Ptherm_tb.CODE_N=465", "-Ptherm_tb.CODE_P=448"]
    rc, stdout = command.icarus(tmp_path / corner, "therm_tb", sources, defs)
    assert rc == 0, stdout
    return th.die_figures(stdout)[2]


def test_model_thermometer_lines(tmp_path):
    # code = line27 + 0.8 (T - 27 C) in the 64-cycle window, each corner on its own line
    table = make_table(tmp_path)
    for corner, line27 in (("tt", 600.0), ("ss", 650.0), ("fs", 800.0)):
        codes = therm_codes(tmp_path, corner, table)
        for temp, code in codes.items():
            assert abs(code - (line27 + 0.8 * (temp - 27))) <= 1, (corner, temp, code)


# ---------------------------------------------------------------- table generator

def fit_lines(f=7e8, sigma=0.6, sigma8=None):
    lines = [f"{name}_{ring} = {value}" for ring in "np"
             for name, value in zip(model.COEFS, [f, 0.7, 2e-4, -0.6, -1e-6, -1e-3])]
    lines += [f"sigma_{ring}_pct = {sigma}" for ring in "np"]
    if sigma8 is not None:
        lines += [f"sigma8_{ring}_pct = {sigma8}" for ring in "np"]
    return model_table.figures("\n".join(lines))


def test_table_scales_eight_samples_to_thirty():
    fits = {c: fit_lines(sigma=0.5) for c in model_table.CORNERS}
    fits["tt"] = fit_lines(sigma=0.6, sigma8=0.4)
    sets = model_table.corner_sets(fits)
    assert sets["tt"]["n"][-1] == pytest.approx(0.006)
    assert sets["ss"]["p"][-1] == pytest.approx(0.005 * 0.6 / 0.4)
    assert sets["ff"]["n"][:6] == pytest.approx([7e8, 0.7, 2e-4, -0.6, -1e-6, -1e-3])


def test_table_fails_on_missing_repeated_or_garbled_figure():
    fits = {c: fit_lines() for c in model_table.CORNERS}
    with pytest.raises(model_table.TableError, match="sigma8"):
        model_table.corner_sets(fits)
    fits["tt"] = fit_lines(sigma8=0.4)
    fits["sf"]["k_v_n"].append("0.8")
    with pytest.raises(model_table.TableError, match="2 'k_v_n' lines"):
        model_table.corner_sets(fits)
    fits["sf"]["k_v_n"] = ["x"]
    with pytest.raises(model_table.TableError, match="not a number"):
        model_table.corner_sets(fits)
    del fits["fs"]
    with pytest.raises(model_table.TableError, match="fits for"):
        model_table.corner_sets(fits)


def test_rppd_shifts_read_signed():
    values = model_table.figures("shift_n_bcs_pct = 8.034\nshift_pct = 8.034\nshift_n_wcs_pct = "
                                 "-6.813\nshift_pct = 6.813\nshift_p_bcs_pct = 7.702\n"
                                 "shift_p_wcs_pct = -6.604\n")
    shifts = model_table.rppd_shifts(values)
    assert shifts["n"]["bcs"] == pytest.approx(0.08034)
    assert shifts["p"]["wcs"] == pytest.approx(-0.06604)
    with pytest.raises(model_table.TableError):
        model_table.rppd_shifts(model_table.figures("shift_n_bcs_pct = 8.0\n"))


def test_table_carries_the_thermometer_lines(tmp_path):
    lines = {c: model_table.figures(f"slope = {0.7 + 0.01 * k}\nr27 = -{k}.5\n"
                                    f"line27 = {600 + k}\nper_mv = 1.{k}\n"
                                    "vdd_ring = 0.85\nwindow_ns = 1280.0\n")
             for k, c in enumerate(model_table.CORNERS)}
    therm = model_table.therm_lines(lines)
    assert therm["ss"] == pytest.approx([0.71, -1.5, 601, 1.1])
    assert model_table.therm_mode(lines) == (0.85, 1280.0)
    text = model_table.table_text({c: {"n": [1e9, 0, 0, 0, 0, 0, 0], "p": [1e9, 0, 0, 0, 0, 0, 0]}
                                   for c in model_table.CORNERS},
                                  {r: {"typ": 0.0, "bcs": 0.0, "wcs": 0.0} for r in "np"},
                                  "a test", therm, (0.85, 1280.0))
    assert "4: return 7.100000e-01;  // ss slope" in text
    assert "5: return -1.500000e+00;  // ss r27" in text
    assert "6: return 6.010000e+02;  // ss line27" in text
    assert "localparam real    THERM_VDD = 0.85;" in text
    lines["sf"]["vdd_ring"] = ["0.9"]
    with pytest.raises(model_table.TableError, match="one supply and window"):
        model_table.therm_mode(lines)
    del lines["fs"]
    with pytest.raises(model_table.TableError, match="thermometer lines"):
        model_table.therm_lines(lines)


def test_garbled_mismatch_switch_fails(monkeypatch):
    monkeypatch.setenv("MODEL_MISMATCH", "yes")
    with pytest.raises(MeasureError, match="MODEL_MISMATCH"):
        model.main()


def test_table_generator_runs_the_model_bench_with_its_samples(tmp_path, monkeypatch):
    seen = {}

    def run(cmd, **kw):
        seen.update(cmd=cmd, env=kw.get("env", {}))
        return subprocess.CompletedProcess(cmd, 0, "", "")
    monkeypatch.setattr(model_table.subprocess, "run", run)
    model_table.sim("model", "tt", str(tmp_path / "model_tt"))
    assert seen["env"].get("MODEL_MISMATCH") == "1"
    assert seen["cmd"][:4] == ["signoff", "sim", model_table.CONFIG, "model"]
