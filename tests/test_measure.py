"""Tests of the measurement code and post-scripts"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from measure import (MeasureError, average_power, code_at, edges, frequency,  # noqa: E402
                     level_at, load, pulses, single_pulse)

VDD = 1.2
LO, HI = 0.3 * VDD, 0.7 * VDD
NS = 1e-9
# Every synthetic edge is a 10 ps ramp centred on its time, so it crosses vdd/2 exactly there.
TR = 10e-12


# ---------------------------------------------------------------- waveform helpers

def pwl(start, transitions):
    """Breakpoints (t, v) of a logic signal: start level (0 or 1), then (time, level)."""
    tb, vb, level = [], [], start
    for tm, new in transitions:
        tb += [tm - TR / 2, tm + TR / 2]
        vb += [level * VDD, new * VDD]
        level = new
    return np.array(tb), np.array(vb), start * VDD, level * VDD


def square(t_a, t_b, f, duty=0.3):
    """Transitions of a square wave of frequency f between t_a and t_b, first rise at
    t_a + a quarter period, ending low before t_b."""
    out, p = [], 1 / f
    k = 0
    while t_a + (k + 0.25) * p + duty * p + TR < t_b:
        r = t_a + (k + 0.25) * p
        out += [(r, 1), (r + duty * p, 0)]
        k += 1
    return out


def clock_falls(falls, width, start_high=False, end_high_at=None):
    """Transitions of a pulse train whose falling edges are at falls: each fall follows a
    rise width earlier (none before the first one when the train starts high)."""
    out = []
    for k, f in enumerate(falls):
        if k > 0 or not start_high:
            out.append((f - width, 1))
        out.append((f, 0))
    if end_high_at is not None:
        out.append((end_high_at, 1))
    return out


def write_waves(folder, signals, t_end, analog=None):
    """Write waves.txt as ngspice's wrdata does (header, then time and one column a vector).

    signals: {name: (start level, transitions)}; analog: {name: (t, v)} breakpoints.
    The time grid joins every breakpoint with a 1 ns grid and a few fixed-seed points.
    """
    analog = analog or {}
    cols = {name: pwl(start, tr) for name, (start, tr) in signals.items()}
    grid = [np.arange(0, t_end, NS), [t_end],
            np.random.default_rng(1).uniform(0, t_end, 200)]
    grid += [c[0] for c in cols.values()] + [a[0] for a in analog.values()]
    t = np.concatenate(grid)
    t = t[(t >= 0) & (t <= t_end)]
    t = np.unique([float(f"{x:.8e}") for x in t])   # distinct at ngspice's 9 digits
    data = [t]
    for tb, vb, v0, v1 in cols.values():
        data.append(np.interp(t, tb, vb, left=v0, right=v1) if len(tb) else np.full_like(t, v0))
    for ta, va in analog.values():
        data.append(np.interp(t, ta, va))
    names = ["time"] + list(cols) + list(analog)
    with open(Path(folder) / "waves.txt", "w") as f:
        f.write(" " + "".join(f"{n:<16}" for n in names) + "\n")
        for row in np.array(data).T:
            f.write("".join(f"{x: .8e} " for x in row) + "\n")


def run_post(script, folder, vdd=VDD):
    """Run a post-script as the sign-off does: from the project root, with its environment."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, f"benches/{script}"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(result):
    """[(name, value)] of the lines 'name = value' a post-script printed."""
    assert result.returncode == 0, result.stderr
    out = []
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        out.append((name, float(value)))
    return out


def assert_fails(result):
    """Exit non-zero, a one-line message on stderr, no figure on stdout."""
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def garble(folder, row=40):
    """Replace one number of waves.txt by a non-number."""
    path = Path(folder) / "waves.txt"
    lines = path.read_text().splitlines()
    fields = lines[row].split()
    fields[1] = fields[1].replace("e", "x")
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def drop_column(folder, name):
    """Remove one column from waves.txt."""
    path = Path(folder) / "waves.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    k = rows[0].index(name)
    path.write_text("\n".join(" ".join(r[:k] + r[k + 1:]) for r in rows) + "\n")


# ---------------------------------------------------------------- load

# as ngspice 45 writes it (wrdata with wr_singlescale and wr_vecnames)
NGSPICE_TEXT = """\
 time            v(clk)          v(out)          i(vdd)         
 0.00000000e+00  0.00000000e+00  0.00000000e+00 -1.20000000e-03 
 1.00000000e-13  0.00000000e+00  0.00000000e+00 -1.20000000e-03 
 2.00000000e-13  1.20000000e+00  3.50000000e-03 -1.10000000e-03 
"""


def test_load_ngspice_text(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(NGSPICE_TEXT)
    w = load(p, ["v(out)", "i(vdd)", "V(CLK)"])
    assert list(w["time"]) == [0.0, 1e-13, 2e-13]
    assert list(w["v(out)"]) == [0.0, 0.0, 3.5e-3]
    assert list(w["i(vdd)"]) == [-1.2e-3, -1.2e-3, -1.1e-3]
    assert list(w["V(CLK)"]) == [0.0, 0.0, 1.2]


@pytest.mark.parametrize("text, why", [
    ("", "empty"),
    ("\n" + NGSPICE_TEXT, "empty"),
    (NGSPICE_TEXT.replace("time", "t"), "first column"),
    ("\n".join(NGSPICE_TEXT.splitlines()[:1]), "0 data rows"),
    ("\n".join(NGSPICE_TEXT.splitlines()[:2]), "1 data rows"),
    (NGSPICE_TEXT.replace("3.50000000e-03", "3.5000000Oe-03"), "garbled.*3.5000000Oe-03"),
    (NGSPICE_TEXT.replace("3.50000000e-03", ""), "garbled.*columns"),
    (NGSPICE_TEXT.replace(" 3.50000000e-03 ", " 3.50000000e-03 7 ", 1)
     .replace(" 1.00000000e-13 ", " 1.00000000e-13 7 ", 1)
     .replace(" 0.00000000e+00 ", " 0.00000000e+00 7 ", 1), "5 fields"),
    (NGSPICE_TEXT.replace("3.50000000e-03", "nan"), "finite"),
    (NGSPICE_TEXT.replace("2.00000000e-13", "1.00000000e-13"), "does not increase"),
    (NGSPICE_TEXT.replace("2.00000000e-13", "0.50000000e-13"), "does not increase"),
    (NGSPICE_TEXT.replace("v(out)", "time  "), "repeated"),
])
def test_load_rejects_garbled(tmp_path, text, why):
    p = tmp_path / "w.txt"
    p.write_text(text)
    with pytest.raises(MeasureError, match=why):
        load(p, ["v(out)"])


def test_load_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        load(tmp_path / "none.txt", ["v(out)"])
    p = tmp_path / "w.txt"
    p.write_text(NGSPICE_TEXT)
    with pytest.raises(MeasureError, match="no column 'v\\(gclk\\)'"):
        load(p, ["v(out)", "v(gclk)"])


# ---------------------------------------------------------------- edges

def sampled(start, transitions, t_end):
    tb, vb, v0, v1 = pwl(start, transitions)
    t = np.unique(np.concatenate([tb, np.arange(0, t_end, 0.37 * NS), [t_end]]))
    return t, np.interp(t, tb, vb, left=v0, right=v1)


# 1 GHz, 30 % duty: rises (vdd/2) at k ns, falls at k + 0.3 ns, k = 1 .. 650
GHZ = [tr for k in range(1, 651) for tr in ((k * NS, 1), ((k + 0.3) * NS, 0))]


def test_edges_square_wave_counts_and_times():
    t, v = sampled(0, GHZ, 700 * NS)
    # [1.2, 640.4] ns holds falls 1.3 .. 640.3 (640) but rises 2 .. 640 (639);
    # [0.9, 640.1] ns holds rises 1 .. 640 (640) but falls 1.3 .. 639.3 (639)
    assert len(edges(t, v, "fall", LO, HI, 1.2 * NS, 640.4 * NS)) == 640
    assert len(edges(t, v, "rise", LO, HI, 1.2 * NS, 640.4 * NS)) == 639
    assert len(edges(t, v, "rise", LO, HI, 0.9 * NS, 640.1 * NS)) == 640
    assert len(edges(t, v, "fall", LO, HI, 0.9 * NS, 640.1 * NS)) == 639
    fall = edges(t, v, "fall", LO, HI)
    rise = edges(t, v, "rise", LO, HI)
    assert len(fall) == len(rise) == 650
    assert fall[0] == pytest.approx(1.3 * NS, abs=1e-15)
    assert rise[0] == pytest.approx(1.0 * NS, abs=1e-15)
    assert fall[-1] == pytest.approx(650.3 * NS, abs=1e-15)


def test_edges_window_is_inclusive():
    t, v = sampled(0, GHZ[:20], 20 * NS)
    r = edges(t, v, "rise", LO, HI)
    assert len(edges(t, v, "rise", LO, HI, r[2], r[5])) == 4


def test_edges_interpolate_mid_crossing_between_samples():
    t = np.array([0, 0.13, 0.41, 0.77, 1.0, 2.0, 2.2, 3.0]) * NS   # samples miss vdd/2
    v = np.interp(t, [0, 1 * NS, 2 * NS, 3 * NS], [0, VDD, VDD, 0])
    assert edges(t, v, "rise", LO, HI)[0] == pytest.approx(0.5 * NS, abs=1e-16)
    assert edges(t, v, "fall", LO, HI)[0] == pytest.approx(2.5 * NS, abs=1e-16)


def test_edges_hysteresis():
    # high, a dip to 0.45 vdd (inside the band, below vdd/2), high again, then low
    t = np.array([0, 1, 2, 3, 4, 5, 6, 7]) * NS
    v = np.array([0, 1, 1, 0.45, 1, 1, 0, 0]) * VDD
    assert len(edges(t, v, "fall", LO, HI)) == 1
    assert edges(t, v, "fall", LO, HI)[0] == pytest.approx(5.5 * NS)
    assert len(edges(t, v, "rise", LO, HI)) == 1
    # starting high: the first fall counts; starting inside the band: it does not
    assert len(edges(t, [1, 1, 0, 0, 0, 0, 0, 0], "fall", 0.3, 0.7)) == 1
    assert len(edges(t, [0.5, 0.5, 0, 0, 0, 0, 0, 0], "fall", 0.3, 0.7)) == 0
    # wiggling around vdd/2 inside the band is one edge, at the last crossing
    w = np.array([1, 1, 0.55, 0.45, 0.55, 0.45, 0, 0]) * VDD
    f = edges(t, w, "fall", LO, HI)
    assert len(f) == 1 and f[0] == pytest.approx(4.5 * NS)


def test_edges_rejects_bad_kind_and_band():
    t, v = sampled(0, GHZ[:10], 10 * NS)
    with pytest.raises(MeasureError):
        edges(t, v, "falling", LO, HI)
    with pytest.raises(MeasureError):
        edges(t, v, "fall", HI, LO)


# ---------------------------------------------------------------- pulses

def test_ring_pulsesin_order_and_leading_fall_dropped():
    t = np.arange(9) * NS
    v = np.array([1, 0, 0, 1, 1, 0, 1, 0, 0]) * VDD      # high at the start: no pulse
    p = pulses(t, v, LO, HI)
    assert len(p) == 2
    assert p[0] == pytest.approx((2.5 * NS, 4.5 * NS))
    assert p[1] == pytest.approx((5.5 * NS, 6.5 * NS))
    with pytest.raises(MeasureError, match="not fallen"):
        pulses(t, np.array([0, 1, 0, 0, 1, 1, 0, 1, 1]) * VDD, LO, HI)


def test_single_pulse_found_and_extra_or_none_fail():
    t = np.arange(9) * NS
    one = np.array([0, 0, 1, 1, 1, 0, 0, 0, 0]) * VDD
    assert single_pulse(t, one, LO, HI, "gate") == pytest.approx((1.5 * NS, 4.5 * NS))
    with pytest.raises(MeasureError, match="2 gate pulses"):
        single_pulse(t, np.array([0, 1, 0, 0, 1, 1, 0, 0, 0]) * VDD, LO, HI, "gate")
    with pytest.raises(MeasureError, match="0 gate pulses"):
        single_pulse(t, np.zeros(9), LO, HI, "gate")


# ---------------------------------------------------------------- frequency

def test_frequency_whole_periods():
    t, v = sampled(0, GHZ, 700 * NS)
    # rises 1 .. 10 ns in [0.5, 10.9] ns: 9 periods in 9 ns (not 10 edges / 10.4 ns)
    assert frequency(t, v, LO, HI, 0.5 * NS, 10.9 * NS) == pytest.approx(1e9, rel=1e-9)
    fast = square(0, 100 * NS, 2.5e9)
    t, v = sampled(0, fast, 100 * NS)
    assert frequency(t, v, LO, HI, 10 * NS, 90 * NS) == pytest.approx(2.5e9, rel=1e-9)


def test_frequency_needs_three_edges():
    t, v = sampled(0, GHZ, 700 * NS)
    with pytest.raises(MeasureError, match="2 rising"):
        frequency(t, v, LO, HI, 0.5 * NS, 2.5 * NS)


# ---------------------------------------------------------------- level_at

def test_level_at():
    t = np.array([0, 1, 3]) * NS
    v = np.array([0.0, 1.0, 0.2])
    assert level_at(t, v, 0.25 * NS) == pytest.approx(0.25)
    assert level_at(t, v, 2.0 * NS) == pytest.approx(0.6)
    for when in (-0.1 * NS, 3.1 * NS):
        with pytest.raises(MeasureError, match="outside"):
            level_at(t, v, when)


# ---------------------------------------------------------------- code_at

def bit_waves(codes_at):
    """12 bit waveforms holding codes_at[k][1] from time codes_at[k][0]."""
    t = np.array([0, 9.99, 10.01, 30]) * NS
    before, after = codes_at
    return t, [np.where(t < 10 * NS, (before >> k) & 1, (after >> k) & 1) * VDD
               for k in range(12)]


def test_code_at_reads_lsb_first():
    t, bits = bit_waves((2049, 6))            # bits 0 and 11, then bits 1 and 2
    assert code_at(t, bits, 5 * NS, VDD) == 2049
    assert code_at(t, bits, 20 * NS, VDD) == 6
    t, bits = bit_waves((2, 4095))
    assert code_at(t, bits, 5 * NS, VDD) == 2
    assert code_at(t, bits, 20 * NS, VDD) == 4095


def test_code_at_thresholds():
    t = np.array([0, 1]) * NS
    bits = [np.full(2, 0.25 * VDD)] * 12
    assert code_at(t, [np.full(2, 0.75 * VDD)] + bits[1:], 0.5 * NS, VDD) == 1
    for level in (0.35, 0.6, 0.65):
        with pytest.raises(MeasureError, match="bit 0"):
            code_at(t, [np.full(2, level * VDD)] + bits[1:], 0.5 * NS, VDD)


def test_code_at_rejects_mid_level_and_wrong_width():
    t, bits = bit_waves((2049, 6))
    with pytest.raises(MeasureError, match="neither"):
        code_at(t, bits, 10 * NS, VDD)        # bits 0 and 1 are both passing vdd/2
    bits[5] = np.full(4, 0.5 * VDD)
    with pytest.raises(MeasureError, match="bit 5"):
        code_at(t, bits, 5 * NS, VDD)
    with pytest.raises(MeasureError):
        code_at(t, bits[:11], 5 * NS, VDD)
    with pytest.raises(MeasureError, match="outside"):
        code_at(t, bit_waves((1, 1))[1], 31 * NS, VDD)


# ---------------------------------------------------------------- average_power

def test_average_power_sign_and_value():
    t = np.array([0, 3, 7, 10]) * NS
    assert average_power(t, np.full(4, -1e-3), VDD, 0, 10 * NS) == pytest.approx(1.2e-3)
    # i ramps from 0 to -2 mA over 10 ns: its mean over [5, 10] ns is -1.5 mA
    i = -2e-3 * t / (10 * NS)
    assert average_power(t, i, VDD, 5 * NS, 10 * NS) == pytest.approx(1.8e-3, rel=1e-12)
    assert average_power(t, i, VDD, 0, 5 * NS) == pytest.approx(0.6e-3, rel=1e-12)


def test_average_power_rejects_bad_window():
    t = np.array([0, 3, 7, 10]) * NS
    i = np.full(4, -1e-3)
    with pytest.raises(MeasureError):
        average_power(t, i, VDD, 5 * NS, 5 * NS)
    with pytest.raises(MeasureError, match="outside"):
        average_power(t, i, VDD, 5 * NS, 11 * NS)


# ---------------------------------------------------------------- code_post.py

def code_scene(folder, n, f_gate, gates=((100 * NS, 740 * NS),), gclk_p=True):
    """One window, gate 100 .. 740 ns, record 0 .. 800 ns.

    n = (falls at gclk_n, at gclk_p); f_gate = (ring_n, ring_p) inside the gate; outside it
    ring_n runs at 1.0 GHz and ring_p at 0.8 GHz. gclk_n starts high and falls once at
    20 ns, before the gate, as the N ring's does when it starts under the preset; gclk_p
    ends high. Rises and falls in the gate differ by one on each.
    """
    end = 800 * NS
    a, b = 100 * NS, 740 * NS
    gate = [tr for x, y in gates for tr in ((x, 1), (y, 0))]
    ring = {}
    for name, f_in, f_out in (("v(ring_n)", f_gate[0], 1.0e9), ("v(ring_p)", f_gate[1], 0.8e9)):
        ring[name] = (0, square(0, a, f_out) + square(a, b, f_in) + square(b, end, f_out))
    falls_n = 100.3 * NS + np.arange(n[0]) * 640 * NS / n[0]
    falls_p = 100.3 * NS + np.arange(n[1]) * 640 * NS / n[1]
    signals = {"v(gclk_n)": (1, clock_falls(np.concatenate(([20 * NS], falls_n)), 0.2 * NS,
                                            start_high=True))}
    if gclk_p:
        signals["v(gclk_p)"] = (0, clock_falls(falls_p, 0.2 * NS, end_high_at=760 * NS))
    else:
        signals["v(gclk_p)"] = (0, [])
    write_waves(folder, {**signals, **ring, "v(gate)": (0, gate)}, end)


@pytest.mark.parametrize("n, f", [((1281, 960), (2.0e9, 1.5e9)),
                                  ((960, 1281), (1.5e9, 2.0e9))])
def test_code_post_known_answer(tmp_path, n, f):
    code_scene(tmp_path, n, f)
    out = figures(run_post("code_post.py", tmp_path))
    assert [name for name, _ in out] == ["code_n", "code_p", "f_n", "f_p"]
    got = dict(out)
    assert (got["code_n"], got["code_p"]) == (n[0] - 1, n[1] - 1)
    assert got["f_n"] == pytest.approx(f[0], rel=1e-6)
    assert got["f_p"] == pytest.approx(f[1], rel=1e-6)


def test_code_post_fails(tmp_path):
    assert_fails(run_post("code_post.py", tmp_path))                   # no waves.txt
    code_scene(tmp_path, (1281, 960), (2e9, 1.5e9), gates=())
    assert_fails(run_post("code_post.py", tmp_path))                   # no gate pulse
    code_scene(tmp_path, (1281, 960), (2e9, 1.5e9),
               gates=((100 * NS, 740 * NS), (760 * NS, 780 * NS)))
    assert_fails(run_post("code_post.py", tmp_path))                   # two gate pulses
    code_scene(tmp_path, (1281, 960), (2e9, 1.5e9), gclk_p=False)
    assert_fails(run_post("code_post.py", tmp_path))                   # no edge at gclk_p
    code_scene(tmp_path, (1281, 960), (2e9, 1.5e9))
    assert_fails(run_post("code_post.py", tmp_path, vdd="x"))          # no supply
    drop_column(tmp_path, "v(ring_p)")
    assert_fails(run_post("code_post.py", tmp_path))                   # missing column
    code_scene(tmp_path, (1281, 960), (2e9, 1.5e9))
    garble(tmp_path)
    assert_fails(run_post("code_post.py", tmp_path))                   # garbled line


def test_code_post_fails_on_slow_ring(tmp_path):
    code_scene(tmp_path, (1281, 960), (2e9, 2.2e6))    # one P ring period in the gate
    assert_fails(run_post("code_post.py", tmp_path))


# ---------------------------------------------------------------- conversion_post.py

CONV_GATES = [(100 * NS, 740 * NS), (1000 * NS, 1640 * NS)]
CONV_DONE = [(800 * NS, 1), (950 * NS, 0), (1700 * NS, 1)]
CONV_END = 1800 * NS


def conv_scene(folder, meas, gates=CONV_GATES, done=CONV_DONE, rings=(0, 1), flags=None):
    """Two measurements; meas[k] = (ring frequency in gate k, code read after done rises,
    falls at gclk from 50 ns before the gate rise to done, supply current in the gate).

    rings[k] is the ring whose enable is high from 50 ns before gate k to 20 ns after it
    (0: en_n, 1: en_p, None: neither); flags[k] = (valid, code_sel) read after done k
    rises, by default (1, rings[k]). The code bits and flags take their values 10 ns before
    done rises and go to 0 20 ns after it; gclk falls before the counted span (80 .. 60 ns
    before each gate rise) and after done (65 .. 95 ns after each gate fall; done rises 60 ns
    after it) must not count.
    """
    flags = flags or [(1, r) for r in rings[:len(meas)]]
    reads = [(790 * NS, 820 * NS), (1690 * NS, 1720 * NS)]
    held = {f"v(code{k})": [m[1] >> k & 1 for m in meas] for k in range(12)}
    held["v(valid)"] = [f[0] for f in flags]
    held["v(code_sel)"] = [f[1] for f in flags]
    bits = {name: (0, [tr for (a, b), x in zip(reads, values) if x for tr in ((a, 1), (b, 0))])
            for name, values in held.items()}
    enables = {name: (0, [tr for (a, b), r in zip(gates, rings) if r == which
                          for tr in ((a - 50 * NS, 1), (b + 20 * NS, 0))])
               for which, name in enumerate(["v(en_n)", "v(en_p)"])}
    ring, gclk, it, iv = [], [], [0.0], [-1e-5]
    t_from = 0.0
    for (a, b), (f, _, n, i) in zip(gates, meas):
        ring += square(t_from, a, 0.5e9) + square(a, b, f)
        t_from = b
        falls = (a - 50 * NS + 1 * NS) + np.arange(n) * (b + 40 * NS - a) / n
        gclk += clock_falls(a - 80 * NS + np.arange(3) * 10 * NS, 2 * NS)   # not counted
        gclk += clock_falls(falls, 0.2 * NS, end_high_at=falls[-1] + 0.4 * NS)
        gclk += [(b + 65 * NS, 0)] + clock_falls(b + np.arange(80, 100, 5) * NS, 2 * NS)
        it += [a - 2 * NS, a - 1 * NS, b + 1 * NS, b + 2 * NS]
        iv += [-1e-5, i, i, -1e-5]
    ring += square(t_from, CONV_END, 0.5e9)
    it += [CONV_END]
    iv += [-1e-5]
    write_waves(folder, {"gclk": (0, gclk), "ring": (0, ring),
                         "v(gate)": (0, [tr for a, b in gates for tr in ((a, 1), (b, 0))]),
                         "v(done)": (0, done), **bits, **enables}, CONV_END,
                analog={"i(vana)": (np.array(it), np.array(iv))})


# (f in gate, code, gclk falls counted, current): code 1291 is 1292/640 ns = 2.01875 GHz,
# 0.9375 % above 2 GHz; code 955 is 956/640 ns = 1.49375 GHz, 0.41667 % below 1.5 GHz
M_FAST = (2.0e9, 1291, 1290, -1e-3)
M_SLOW = (1.5e9, 955, 957, -2e-3)


def expected(m, ring):
    f, code, n, i = m
    return [("code", code), ("err_pct", round(100 * abs(f - (code + 1) / 640e-9) / f, 4)),
            ("p_active_uw", round(-i * VDD * 1e6, 2)), ("count_err", abs(code + 1 - n)),
            ("valid", 1), ("code_sel", ring), ("sel_err", 0),
            ("f_osc", f), ("f_code", (code + 1) / 640e-9)]


@pytest.mark.parametrize("meas, rings", [((M_FAST, M_SLOW), (0, 1)),
                                         ((M_SLOW, M_FAST), (1, 0))])
def test_conversion_post_known_answer(tmp_path, meas, rings):
    conv_scene(tmp_path, meas, rings=rings)
    out = figures(run_post("conversion_post.py", tmp_path))
    want = expected(meas[0], rings[0]) + expected(meas[1], rings[1])
    assert [name for name, _ in out] == [name for name, _ in want]
    for (name, got), (_, value) in zip(out, want):
        assert got == pytest.approx(value, rel=1e-6), name
    # spelled out for the first order: 0.9375 %, 1200 uW, 2 edges off, N then P
    if meas[0] is M_FAST:
        assert out[:7] == [("code", 1291), ("err_pct", 0.9375), ("p_active_uw", 1200.0),
                           ("count_err", 2), ("valid", 1), ("code_sel", 0), ("sel_err", 0)]
        assert out[9:16] == [("code", 955), ("err_pct", 0.4167), ("p_active_uw", 2400.0),
                             ("count_err", 1), ("valid", 1), ("code_sel", 1), ("sel_err", 0)]


@pytest.mark.parametrize("rings", [(0, 1), (1, 0)])
def test_conversion_post_catches_swapped_sel(tmp_path, rings):
    swapped = [(1, 1 - r) for r in rings]
    conv_scene(tmp_path, (M_FAST, M_SLOW), rings=rings, flags=swapped)
    got = figures(run_post("conversion_post.py", tmp_path))
    assert [v for name, v in got if name == "code_sel"] == [1 - r for r in rings]
    assert [v for name, v in got if name == "sel_err"] == [1, 1]
    # only the second measurement's flag swapped
    conv_scene(tmp_path, (M_FAST, M_SLOW), rings=rings, flags=[(1, rings[0]), swapped[1]])
    got = figures(run_post("conversion_post.py", tmp_path))
    assert [v for name, v in got if name == "sel_err"] == [0, 1]


@pytest.mark.parametrize("flags", [[(0, 0), (1, 1)], [(1, 0), (0, 1)]])
def test_conversion_post_reads_invalid(tmp_path, flags):
    conv_scene(tmp_path, (M_FAST, M_SLOW), flags=flags)
    got = figures(run_post("conversion_post.py", tmp_path))
    assert [v for name, v in got if name == "valid"] == [f[0] for f in flags]
    assert [v for name, v in got if name == "sel_err"] == [0, 0]


def test_conversion_post_fails(tmp_path):
    assert_fails(run_post("conversion_post.py", tmp_path))             # no waves.txt
    conv_scene(tmp_path, (M_FAST, M_SLOW), gates=CONV_GATES[:1])
    assert_fails(run_post("conversion_post.py", tmp_path))             # one measurement
    three = CONV_GATES + [(1750 * NS, 1760 * NS)]
    conv_scene(tmp_path, (M_FAST, M_SLOW, M_SLOW), gates=three, rings=(0, 1, 1))
    assert_fails(run_post("conversion_post.py", tmp_path))             # three measurements
    conv_scene(tmp_path, (M_FAST, M_SLOW), done=CONV_DONE[2:])
    assert_fails(run_post("conversion_post.py", tmp_path))             # no done for N
    conv_scene(tmp_path, (M_FAST, M_SLOW), rings=(0, None), flags=[(1, 0), (1, 1)])
    assert_fails(run_post("conversion_post.py", tmp_path))             # no ring in gate 2
    for name in ("v(code11)", "i(vana)", "v(valid)", "v(code_sel)", "v(en_n)", "v(en_p)"):
        conv_scene(tmp_path, (M_FAST, M_SLOW))
        drop_column(tmp_path, name)
        assert_fails(run_post("conversion_post.py", tmp_path))         # missing column
    conv_scene(tmp_path, (M_FAST, M_SLOW))
    garble(tmp_path, row=300)
    assert_fails(run_post("conversion_post.py", tmp_path))             # garbled line


def test_conversion_post_fails_on_both_rings(tmp_path):
    conv_scene(tmp_path, (M_FAST, M_SLOW))
    path = tmp_path / "waves.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    k = rows[0].index("v(en_p)")
    for r in rows[1:]:
        r[k] = f"{VDD:.8e}"
    path.write_text("\n".join(" ".join(r) for r in rows) + "\n")
    assert_fails(run_post("conversion_post.py", tmp_path))


@pytest.mark.parametrize("name", ["v(code3)", "v(valid)", "v(code_sel)"])
def test_conversion_post_fails_on_half_level_bit(tmp_path, name):
    conv_scene(tmp_path, (M_FAST, M_SLOW))
    path = tmp_path / "waves.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    k = rows[0].index(name)
    for r in rows[1:]:
        r[k] = f"{0.5 * VDD:.8e}"
    path.write_text("\n".join(" ".join(r) for r in rows) + "\n")
    assert_fails(run_post("conversion_post.py", tmp_path))


# ---------------------------------------------------------------- testmode_post.py

def tm_scene(folder, phases, sel_moves=True, enters=True, ring_lost=()):
    """Two phases, [0, 600) ns and [600, 1200] ns; test_mode rises at 1 ns; sel starts high
    and falls at 600 ns.

    phases[k] = (test_out period, ring frequency, gclk falls in each of 4 pin periods).
    Within the first 150 ns of a phase test_out runs at a 7 ns period (not measured);
    then five rises start 5 ns after the settling time. ring_lost: (phase, pin period)
    pairs in whose middle one ring pulse is missing.
    """
    starts, end = [0.0, 600 * NS], 1200 * NS
    tout, ring, gclk = [], [], []
    for j, (t0, t1, (period, f, counts)) in enumerate(zip(starts, starts[1:] + [end], phases)):
        tout += [tr for k in range(12) for tr in ((t0 + (2 + 7 * k) * NS, 1),
                                                  (t0 + (5 + 7 * k) * NS, 0))]
        r = t0 + 156 * NS + np.arange(5) * period
        tout += [tr for x in r for tr in ((x, 1), (x + period / 2, 0))]
        ring_pulses = np.reshape(square(t0, t1, f), (-1, 2, 2))
        for k in range(4):
            if (j, k) in ring_lost:
                middle = r[k] + period / 2
                ring_pulses = ring_pulses[np.abs(ring_pulses[:, 0, 0] - middle) > 0.5 / f]
        ring += [tuple(tr) for pulse in ring_pulses for tr in pulse]
        for a, n in zip(r, counts):
            # each period's first pulse rises before the period starts
            gclk += clock_falls(a + (np.arange(n) + 0.2) * period / n, 0.3 * NS)
    sel = [(600 * NS, 0)] if sel_moves else []
    tm = [(1 * NS, 1)] if enters else []
    write_waves(folder, {"v(test_out)": (0, tout), "gclk": (0, gclk), "ring": (0, ring),
                         "v(sel)": (1, sel), "v(test_mode)": (0, tm)}, end)


# 25 ns pin period = 40 MHz, 64 x = 2.56 GHz against a 2.6 GHz ring: 1.5385 %, 65 ring
# periods a pin period; 40 ns = 25 MHz, 64 x = 1.6 GHz against 1.5 GHz: 6.6667 %, 60 periods
PH_A = (25 * NS, 2.6e9, (64, 63, 64, 65))
PH_B = (40 * NS, 1.5e9, (62, 64, 64, 66))


def tm_expected(ph):
    period, f, counts = ph
    return ([("err_pct", round(100 * abs(64 / period - f) / f, 4))]
            + [("edges_per_period", n) for n in counts]
            + [("ring_edges_per_period", round(period * f))] * 4)


@pytest.mark.parametrize("phases", [(PH_A, PH_B), (PH_B, PH_A)])
def test_testmode_post_known_answer(tmp_path, phases):
    tm_scene(tmp_path, phases)
    out = figures(run_post("testmode_post.py", tmp_path))
    assert out == tm_expected(phases[0]) + tm_expected(phases[1])
    assert ("err_pct", 1.5385) in out and ("err_pct", 6.6667) in out
    assert ("ring_edges_per_period", 65) in out and ("ring_edges_per_period", 60) in out


@pytest.mark.parametrize("lost", [(0, 2), (1, 0)])
def test_testmode_post_counts_lost_ring_edge(tmp_path, lost):
    tm_scene(tmp_path, (PH_A, PH_B), ring_lost=[lost])
    ring = [v for name, v in figures(run_post("testmode_post.py", tmp_path))
            if name == "ring_edges_per_period"]
    want = [65] * 4 + [60] * 4
    want[4 * lost[0] + lost[1]] -= 1
    assert ring == want


def tm_aligned_scene(folder, slip=None):
    """Both phases with a regular 1 GHz ring and gclk, each test_out rise within 15 ps
    (fixed-seed jitter) of a gclk fall, as when the pin's delay is a whole number of ring
    periods. slip = (phase, pin period): the counter misses one edge there, so that period
    spans 65 gclk periods."""
    starts, end, T = [0.0, 600 * NS], 1200 * NS, 1 * NS
    jitter = np.random.default_rng(5).uniform(-15e-12, 15e-12, 10)
    tout, ring, gclk = [], [], []
    for j, t0 in enumerate(starts):
        tout += [tr for k in range(12) for tr in ((t0 + (2 + 7 * k) * NS, 1),
                                                  (t0 + (5 + 7 * k) * NS, 0))]
        falls = t0 + 150 * NS + np.arange(400) * T
        gclk += clock_falls(falls, 0.3 * NS)
        ring += clock_falls(falls - 0.1 * NS, 0.3 * NS)
        index = [10 + 64 * k + (1 if slip and slip[0] == j and k > slip[1] else 0)
                 for k in range(5)]
        r = falls[index] + jitter[5 * j:5 * j + 5]
        tout += [tr for x in r for tr in ((x, 1), (x + 32 * T, 0))]
    write_waves(folder, {"v(test_out)": (0, tout), "gclk": (0, gclk), "ring": (0, ring),
                         "v(sel)": (1, [(600 * NS, 0)]), "v(test_mode)": (0, [(1 * NS, 1)])},
                end)


def test_testmode_post_pin_on_gclk_edges(tmp_path):
    tm_aligned_scene(tmp_path)
    out = figures(run_post("testmode_post.py", tmp_path))
    assert [v for name, v in out if name == "edges_per_period"] == [64] * 8
    assert [v for name, v in out if name == "ring_edges_per_period"] == [64] * 8


@pytest.mark.parametrize("slip", [(0, 1), (1, 2)])
def test_testmode_post_pin_on_gclk_edges_with_a_slip(tmp_path, slip):
    tm_aligned_scene(tmp_path, slip)
    gated = [v for name, v in figures(run_post("testmode_post.py", tmp_path))
             if name == "edges_per_period"]
    want = [64] * 8
    want[4 * slip[0] + slip[1]] = 65
    assert gated == want


def test_testmode_post_fails(tmp_path):
    assert_fails(run_post("testmode_post.py", tmp_path))               # no waves.txt
    tm_scene(tmp_path, (PH_A, PH_B), sel_moves=False)
    assert_fails(run_post("testmode_post.py", tmp_path))               # sel never moves
    tm_scene(tmp_path, (PH_A, PH_B), enters=False)
    assert_fails(run_post("testmode_post.py", tmp_path))               # test_mode never rises
    tm_scene(tmp_path, (PH_A, PH_B))
    drop_column(tmp_path, "v(test_mode)")
    assert_fails(run_post("testmode_post.py", tmp_path))               # missing test_mode
    tm_scene(tmp_path, (PH_A, (150 * NS, 1.5e9, (1, 1, 1, 1))))
    assert_fails(run_post("testmode_post.py", tmp_path))               # < 5 pin edges
    for name in ("v(test_out)", "ring", "gclk"):
        tm_scene(tmp_path, (PH_A, PH_B))
        drop_column(tmp_path, name)
        assert_fails(run_post("testmode_post.py", tmp_path))           # missing column
    tm_scene(tmp_path, (PH_A, PH_B))
    garble(tmp_path, row=1000)
    assert_fails(run_post("testmode_post.py", tmp_path))               # garbled line
