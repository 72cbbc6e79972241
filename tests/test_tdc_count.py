"""Tests of the counter core's count measurement."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import tdc_count_post as post  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
PERIOD = 520e-12
FIRST_RISE = 2.0e-9


def window(code, open_at, npulse=40, gates=1):
    """rclk from FIRST_RISE at PERIOD, a gate opened at open_at for npulse periods, and the
    counter's bits holding code from the gate's close on."""
    t = np.arange(0.0, 30e-9, 2e-12)
    phase = np.mod(t - FIRST_RISE, PERIOD)
    rclk = np.where((t >= FIRST_RISE) & (phase < PERIOD / 2), VDD, 0.0)
    close = open_at + npulse * PERIOD
    gate = np.where((t >= open_at) & (t < close), VDD, 0.0)
    if gates == 2:
        gate = np.where((t >= close + 1e-9) & (t < close + 1.5e-9), VDD, gate)
    w = {"time": t, "rclk": rclk, "gclk": rclk * (gate > 0), "v(gate)": gate}
    for k in range(12):
        w[f"v(q{k})"] = np.where(t >= close, VDD * ((code >> k) & 1), VDD)
    return w


def in_high(k, fraction=0.1):
    return FIRST_RISE + (k + fraction) * PERIOD


def test_every_pulse_counted():
    code, pulses, err, phase = post.count_figures(window(39, in_high(5)), VDD)
    assert (code, pulses, err) == (39, 40, 0)
    assert phase == pytest.approx(0.1, abs=0.01)


def test_cut_pulse_counted_reads_one():
    assert post.count_figures(window(40, in_high(5)), VDD)[2] == 1


def test_half_the_pulses_read_as_such():
    code, pulses, err, _ = post.count_figures(window(19, in_high(5)), VDD)
    assert (pulses, err) == (40, 20)


def test_phase_follows_the_gate():
    assert post.count_figures(window(39, in_high(5, 0.3)), VDD)[3] == pytest.approx(0.3, abs=0.01)


def test_gate_in_low_half_fails():
    with pytest.raises(MeasureError, match="rclk low"):
        post.count_figures(window(39, in_high(5, 0.7)), VDD)


def test_two_gates_fail():
    with pytest.raises(MeasureError, match="2 gate pulses"):
        post.count_figures(window(39, in_high(5), gates=2), VDD)


def test_no_gate_fails():
    w = window(39, in_high(5))
    w["v(gate)"] = np.zeros_like(w["time"])
    with pytest.raises(MeasureError, match="0 gate pulses"):
        post.count_figures(w, VDD)


def test_bit_between_levels_fails():
    w = window(39, in_high(5))
    w["v(q3)"] = np.full_like(w["time"], 0.5 * VDD)
    with pytest.raises(MeasureError, match="bit 3"):
        post.count_figures(w, VDD)


def run_post(tmp_path, text):
    (tmp_path / "waves.txt").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "tdc_count_post.py")],
                          env=env, capture_output=True, text=True)


def test_post_script_prints_figures(tmp_path):
    w = window(39, in_high(5))
    names = ["rclk", "gclk", "v(gate)"] + [f"v(q{k})" for k in range(12)]
    rows = np.column_stack([w["time"]] + [w[n] for n in names])
    text = "time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in r) for r in rows)
    result = run_post(tmp_path, text)
    assert result.returncode == 0, result.stderr
    assert "count_err = 0" in result.stdout and "pulses = 40" in result.stdout


def test_post_script_fails_on_garbled_file(tmp_path):
    result = run_post(tmp_path, "time rclk\n0 x\n")
    assert result.returncode != 0
    assert "count_err" not in result.stdout


def test_post_script_fails_without_file(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "none"), SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "tdc_count_post.py")],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
