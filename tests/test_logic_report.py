"""Tests of benches/logic/run_logic.py on printed counts and small benches of known outcome."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))
from run_logic import LogicError, count, run, simulate  # noqa: E402

CASES = "tests/cases"


def bench(name, figure="failures"):
    return (name, [f"{CASES}/{name}.sv"], figure)


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# ---------------------------------------------------------------- reading the count

def test_count_known_answer():
    text = "case normal_n: ring N, code 470\nFAIL dr8_wrap: valid 1\nfailures = 7\nchecks run: 12\n"
    assert count(text, "failures") == 7
    assert count("reset_unknowns = 0\n", "reset_unknowns") == 0


def test_count_ignores_longer_names():
    assert count("failures_total = 3\nfailures = 1\n", "failures") == 1


def test_count_missing_line_fails():
    with pytest.raises(LogicError, match="0 'failures' lines"):
        count("checks run: 12\nFAIL normal_n: code 470\n", "failures")


@pytest.mark.parametrize("line", ["failures = x", "failures = 3.5", "failures = -1",
                                  "failures: 3", "failures =", "failures = 3 of 9"])
def test_count_garbled_line_fails(line):
    with pytest.raises(LogicError, match="garbled"):
        count(f"checks run: 12\n{line}\n", "failures")


def test_count_twice_fails():
    with pytest.raises(LogicError, match="2 'failures' lines"):
        count("failures = 0\nfailures = 4\n", "failures")


# ---------------------------------------------------------------- running benches

def test_failures_pass_through(folder):
    assert simulate(folder, *bench("logic_counts"), root=ROOT) == 2


def test_compile_error_fails(folder):
    with pytest.raises(LogicError, match="did not compile"):
        simulate(folder, *bench("logic_broken"), root=ROOT)


def test_fatal_stop_fails(folder):
    with pytest.raises(LogicError, match="stopped with exit 1"):
        simulate(folder, *bench("logic_fatal"), root=ROOT)


def test_missing_count_fails(folder):
    with pytest.raises(LogicError, match="0 'failures' lines"):
        simulate(folder, *bench("logic_silent"), root=ROOT)


def test_missing_source_fails(folder):
    with pytest.raises(LogicError, match="did not compile"):
        simulate(folder, "logic_none", [f"{CASES}/logic_none.sv"], "failures", root=ROOT)


def test_run_prints_every_figure(folder, capsys):
    benches = [bench("logic_counts"), bench("logic_counts")]
    assert run(benches, ROOT) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 2", "failures = 2"]


@pytest.mark.parametrize("broken", ["logic_broken", "logic_fatal", "logic_silent"])
def test_run_prints_no_figure_when_one_fails(folder, capsys, broken):
    assert run([bench("logic_counts"), bench(broken)], ROOT) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert out.err.splitlines()[-1].startswith("logic: ")
