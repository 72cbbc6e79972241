"""Tests of the datasheet plot script's readers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots as dp  # noqa: E402


def write_samples(run, codes):
    for k, (n, p) in enumerate(codes, 1):
        folder = run / "spec" / "code" / f"tt_sample_{k}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"code_n = {n}\ncode_p = {p}\nf_n = 7.3e8\n")


def test_samples_known_answer(tmp_path):
    write_samples(tmp_path, [(470, 431), (466, 433), (473, 429)])
    assert sorted(dp.samples(tmp_path)) == [(466, 433), (470, 431), (473, 429)]


def test_samples_need_two(tmp_path):
    write_samples(tmp_path, [(470, 431)])
    with pytest.raises(dp.PlotError):
        dp.samples(tmp_path)


def test_values_reads_rows_and_rejects_garbled(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "code_n_tt_27,tt,471.0,,extracted\n")
    assert dp.values(tmp_path) == {"code_n_tt_27": 471.0}
    (spec / "values.csv").write_text("row,where,value,unit,netlist\ncode_n_tt_27,tt,x,,e\n")
    with pytest.raises(dp.PlotError):
        dp.values(tmp_path)
    with pytest.raises(dp.PlotError):
        dp.values(tmp_path / "none")


def test_figures_missing_file(tmp_path):
    with pytest.raises(dp.PlotError):
        dp.figures(tmp_path / "post.log")
