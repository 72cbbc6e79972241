"""Measurements on ngspice waveforms"""
import os
import sys
import warnings

import numpy as np


class MeasureError(Exception):
    """An input that cannot give a figure: missing, garbled or without the needed edges."""


def load(path, names):
    """Read a wrdata file: {'time': t, name: v, ...} for the requested names.

    The header is 'time' and the vector names as written in the deck (v(gclk), i(vana));
    names match without regard to case, as SPICE node names do.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as f:
        header = f.readline().lower().split()
        if not header:
            raise MeasureError(f"{path}: empty file or no header line")
        if header[0] != "time":
            raise MeasureError(f"{path}: first column is '{header[0]}', not 'time'")
        if len(set(header)) != len(header):
            raise MeasureError(f"{path}: repeated column name (wr_singlescale not set?)")
        for name in names:
            if name.lower() not in header:
                raise MeasureError(f"{path}: no column '{name}'")
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")      # an empty table is caught below
                data = np.loadtxt(f, comments=None, ndmin=2)
        except ValueError as e:
            raise MeasureError(f"{path}: garbled data line: {e}") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: {data.shape[0]} data rows, need at least 2")
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} fields a row, header has {len(header)}")
    if not np.all(np.isfinite(data)):
        n = 2 + int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise MeasureError(f"{path}:{n}: value is not a finite number")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        n = 3 + int(np.argmax(np.diff(t) <= 0))
        hint = " (equal at the digits written: set numdgt)" if t[n - 2] == t[n - 3] else ""
        raise MeasureError(f"{path}:{n}: time does not increase{hint}")
    out = {"time": t}
    for name in names:
        out[name] = data[:, header.index(name.lower())]
    return out


def edges(t, v, kind, lo, hi, t0=None, t1=None):
    """Times of falling ('fall') or rising ('rise') edges, with hysteresis.

    A falling edge counts once the signal, having been above hi, goes below lo; its time
    is the last downward crossing of mid = (lo + hi)/2 before that, interpolated linearly.
    A rising edge is a falling edge of -v. Edges are kept when t0 <= time <= t1.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if kind == "rise":
        v, lo, hi = -v, -hi, -lo
    elif kind != "fall":
        raise MeasureError(f"edge kind '{kind}' is neither 'rise' nor 'fall'")
    if not lo < hi:
        raise MeasureError(f"hysteresis band lo = {lo} is not below hi = {hi}")
    mid = 0.5 * (lo + hi)
    # level state of each sample outside the band: +1 above hi, -1 below lo
    k = np.flatnonzero((v > hi) | (v < lo))
    state = np.where(v[k] > hi, 1, -1)
    # a falling edge: a sample below lo whose previous out-of-band sample was above hi
    ends = k[1:][(state[:-1] == 1) & (state[1:] == -1)]
    # downward crossings of mid, from sample j (>= mid) to j + 1 (< mid)
    j_all = np.flatnonzero((v[:-1] >= mid) & (v[1:] < mid))
    j = j_all[np.searchsorted(j_all, ends) - 1]
    times = t[j] + (mid - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])
    keep = np.ones(times.shape, dtype=bool)
    if t0 is not None:
        keep &= times >= t0
    if t1 is not None:
        keep &= times <= t1
    return times[keep]


def pulses(t, v, lo, hi):
    """High pulses (rise, fall) of a signal, in order.

    A fall before the first rise (high at the record's start) is no pulse; a rise
    without its fall (high at the record's end) is a cut-off pulse and raises.
    """
    rise = edges(t, v, "rise", lo, hi)
    fall = edges(t, v, "fall", lo, hi)
    if len(fall) and (not len(rise) or fall[0] < rise[0]):
        fall = fall[1:]
    if len(rise) != len(fall):
        raise MeasureError(f"pulse rising at {rise[-1]:.4e} s has not fallen by the record's end")
    return list(zip(rise, fall))


def single_pulse(t, v, lo, hi, name):
    """(rise, fall) of the one high pulse of a signal; none, or more than one, raises."""
    found = pulses(t, v, lo, hi)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} {name} pulses, need 1")
    return found[0]


def frequency(t, v, lo, hi, t0, t1):
    """Frequency over whole periods: n rising edges in [t0, t1] give (n - 1)/(t_n - t_1)."""
    r = edges(t, v, "rise", lo, hi, t0, t1)
    if len(r) < 3:
        raise MeasureError(f"{len(r)} rising edges in [{t0:.4e}, {t1:.4e}] s, need at least 3")
    return (len(r) - 1) / (r[-1] - r[0])


def level_at(t, v, when):
    """v(when), linearly interpolated; a time outside the record raises."""
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when:.4e} s outside the record [{t[0]:.4e}, {t[-1]:.4e}] s")
    return float(np.interp(when, t, v))


def bit_at(t, v, when, vdd, name="bit"):
    """The logic level of v at when: 1 above 0.7 vdd, 0 below 0.3 vdd; in between raises."""
    x = level_at(t, v, when)
    if x > 0.7 * vdd:
        return 1
    if x < 0.3 * vdd:
        return 0
    raise MeasureError(f"{name} at {when:.4e} s is {x:.3f} V, neither 0 nor 1")


def code_at(t, bits, when, vdd, nbits=12):
    """The number sum(b_k 2^k) read from bit waveforms bits[0] (LSB) .. bits[nbits-1].

    A bit is 1 above 0.7 vdd, 0 below 0.3 vdd; a bit in between is no code and raises.
    """
    if len(bits) != nbits:
        raise MeasureError(f"{len(bits)} bit waveforms, need {nbits}")
    return sum(bit_at(t, b, when, vdd, f"bit {k}") << k for k, b in enumerate(bits))


def average_power(t, i, vdd, t0, t1):
    """Mean of p = -i vdd over [t0, t1] (trapezoids), in W.

    ngspice's current through a voltage source is negative when the source delivers power.
    """
    if not t0 < t1:
        raise MeasureError(f"power window [{t0:.4e}, {t1:.4e}] s is empty")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    iw = np.concatenate(([level_at(t, i, t0)], i[inside], [level_at(t, i, t1)]))
    p = -iw * vdd
    return float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(tw)) / (t1 - t0))


def supply():
    """vdd from $SIGNOFF_VDD, in V."""
    text = os.environ.get("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"SIGNOFF_VDD is '{text}', not a voltage") from None
    if not vdd > 0:
        raise MeasureError(f"SIGNOFF_VDD is {vdd}, not a positive voltage")
    return vdd


def waves(names):
    """The columns of $SIGNOFF_DIR/waves.txt."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return load(os.path.join(folder, "waves.txt"), names)


def report(main, name):
    """Run a post-script's main(): print its figure lines, or exit 1 with one line on stderr
    and no figure when any measurement failed."""
    try:
        lines = main()
    except MeasureError as e:
        sys.exit(f"{name}: {e}")
    print("\n".join(lines))
