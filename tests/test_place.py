"""Tests of the placement function in Icarus and of the placement check's figures."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import place  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]


def probe(tmp_path, corner, vdd=1.2, temp=27.0, vdd_read=None, place_source=None):
    """{name: value} printed by tests/cases/place_probe.sv for one corner's die."""
    vvp = tmp_path / f"probe_{corner}_{vdd}_{temp}.vvp"
    sources = [ROOT / "model/codmon_table.sv", place_source or ROOT / "model/codmon_place.sv",
               ROOT / "tests/cases/place_probe.sv"]
    defs = [f"-Pplace_probe.CORNER={CORNERS.index(corner)}", f"-Pplace_probe.VDD={vdd}",
            f"-Pplace_probe.TEMP={temp}", f"-Pplace_probe.VDD_READ={vdd_read or vdd}"]
    subprocess.run(["iverilog", "-g2012", "-s", "place_probe", "-o", str(vvp)] + defs
                   + [str(s) for s in sources], check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True)
    values = {}
    for line in out.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = value if name == "label" else float(value)
    return values


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("vdd, temp", [(1.2, 27.0), (1.08, -40.0), (1.32, 125.0)])
def test_corner_die_placed_at_its_speed(tmp_path, corner, vdd, temp):
    # one count is under 0.3 % of a code; the corners' speeds are 4 to 10 % apart
    v = probe(tmp_path, corner, vdd, temp)
    assert v["speed_n"] == pytest.approx(v["true_n"], abs=0.4)
    assert v["speed_p"] == pytest.approx(v["true_p"], abs=0.4)
    assert v["skew"] == pytest.approx(v["speed_n"] - v["speed_p"], abs=1e-3)
    assert 5 < v["band"] < 25


def test_skewed_corners_keep_their_rings_apart(tmp_path):
    # sf: N slow, P fast; fs the other way round
    sf, fs = probe(tmp_path, "sf"), probe(tmp_path, "fs")
    assert sf["speed_n"] < -3 and sf["speed_p"] > 3
    assert fs["speed_n"] > 3 and fs["speed_p"] < -3


def test_labels_err_slow(tmp_path):
    assert probe(tmp_path, "ss")["label"] == "ss"
    assert probe(tmp_path, "ff")["label"] == "tt"


def test_supply_read_low_places_faster(tmp_path):
    # a die read at 1.32 V but reported at 1.30 V looks faster than it is
    right = probe(tmp_path, "tt", 1.32, 27.0)
    low = probe(tmp_path, "tt", 1.32, 27.0, vdd_read=1.30)
    assert low["speed_n"] > right["speed_n"] + 0.5


def test_supply_sign_slip_moves_the_placement(tmp_path):
    slipped = tmp_path / "codmon_place.sv"
    text = (ROOT / "model/codmon_place.sv").read_text()
    assert text.count("dv = vdd - V0;") == 1
    slipped.write_text(text.replace("dv = vdd - V0;", "dv = V0 - vdd;"))
    v = probe(tmp_path, "tt", 1.32, 27.0, place_source=slipped)
    assert v["speed_n"] > 10


# ---------------------------------------------------------------- the check's figures

GOOD = "\n".join(["place_tb: die tt", f"placements = {place.PLACEMENTS}", "placed_fast = 0",
                  "speed_err_pct = 13.803", "skew_err_pct = 3.423", "band_min_pct = 7.9",
                  "band_max_pct = 19.0"]) + "\n"


def test_figures_known_answer():
    v = place.figures(GOOD)
    assert v["placed_fast"] == 0 and v["speed_err_pct"] == 13.803 and v["skew_err_pct"] == 3.423


@pytest.mark.parametrize("text", [GOOD.replace("placed_fast = 0\n", ""),
                                  GOOD + "placed_fast = 3\n",
                                  GOOD.replace("speed_err_pct = 13.803", "speed_err_pct = x"),
                                  GOOD.replace(f"placements = {place.PLACEMENTS}",
                                               "placements = 100")])
def test_figures_fail_on_missing_repeated_garbled_or_short(text):
    with pytest.raises(MeasureError):
        place.figures(text)
