import subprocess
import sys
from pathlib import Path

import pytest

from doc.plots import expected_corners, level_order, margin, read_values_csv, transfer, worst_margin
from measure.runlog import BenchError, read_values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_margin_of_a_window():
    assert margin(4.01975, 3.96, 4.04) == pytest.approx(0.02025)
    assert margin(3.97, 3.96, 4.04) == pytest.approx(0.01)


def test_margin_outside_is_negative():
    assert margin(0.593309, high=0.5) == pytest.approx(-0.093309)
    assert margin(-3.375, -3.3, 3.3) == pytest.approx(-0.075)
    assert margin(0.85, low=0.9) == pytest.approx(-0.05)


def test_margin_without_limits():
    assert margin(7.5) is None
    assert worst_margin([1.0, -2.0]) is None


def test_worst_sample_in_either_order():
    assert worst_margin([-0.8, 1.19], -2.5, 2.5) == pytest.approx(1.31)
    assert worst_margin([1.19, -0.8], -2.5, 2.5) == pytest.approx(1.31)
    assert worst_margin([-2.1, 0.3], -2.5, 2.5) == pytest.approx(0.4)
    assert worst_margin([0.3, -2.1], -2.5, 2.5) == pytest.approx(0.4)


def test_inl_known_answer():
    order, inputs = level_order()
    values = read_values((CASES / "inl_bow.log").read_text())
    outputs, inl = transfer(values, order, inputs)
    assert len(inl) == 11
    assert inl[5] == pytest.approx(0.2, abs=1e-6)
    assert max(abs(x) for k, x in enumerate(inl) if k != 5) == pytest.approx(0.0, abs=1e-6)
    assert outputs[0] == pytest.approx(-0.5)
    assert outputs[10] == pytest.approx(0.5)


def test_inl_needs_every_level():
    order, inputs = level_order()
    text = (CASES / "inl_bow.log").read_text().replace("sar_7 = -0.38\n", "")
    with pytest.raises(BenchError):
        transfer(read_values(text), order, inputs)


def test_garbled_values_fail():
    with pytest.raises(BenchError):
        read_values_csv(CASES / "garbled_run" / "hilt_ramp" / "spec" / "values.csv")


def run_plots(run, tmp_path):
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text("<!-- results begin -->\n<!-- results end -->\n")
    return subprocess.run([sys.executable, "-m", "doc.plots", str(run), "a test run",
                           "--out", str(tmp_path), "--datasheet", str(datasheet)],
                          cwd=ROOT, capture_output=True, text=True)


def test_missing_values_csv_exits_nonzero(tmp_path):
    result = run_plots(tmp_path / "nothing", tmp_path)
    assert result.returncode != 0
    assert "values.csv" in result.stderr
    assert not list(tmp_path.glob("*.png"))


def test_garbled_values_csv_exits_nonzero(tmp_path):
    result = run_plots(CASES / "garbled_run", tmp_path)
    assert result.returncode != 0
    assert "4.0.22" in result.stderr


def test_corners_of_a_row_run_at_a_supply_and_temperatures():
    configuration = {"corner": [{"name": "tt"}, {"name": "ss_cold"}]}
    assert expected_corners({"at": {"vdd": 1.32}}, configuration) == [
        ("tt", "vdd=1.32"), ("ss_cold", "vdd=1.32")]
    assert expected_corners({"corners": ["tt"], "at": {"temp": [27, 85]}}, configuration) == [
        ("tt", "27 C"), ("tt", "85 C")]
    assert expected_corners({}, configuration) == [("tt", ""), ("ss_cold", "")]


def test_a_supply_with_a_temperature_matches_the_run_in_either_order():
    from doc.plots import split_where
    configuration = {"corner": [{"name": "tt"}, {"name": "ff_hot"}]}
    expected = expected_corners({"corners": ["ff_hot"], "at": {"vdd": 1.32, "temp": -20}}, configuration)
    assert expected == [("ff_hot", "vdd=1.32 -20 C")]
    assert split_where("ff_hot temp=-20 vdd=1.32") == ("ff_hot", "vdd=1.32 -20 C", False)
    assert split_where("tt temp=85") == ("tt", "85 C", False)
