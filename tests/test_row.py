import math
import shutil
from pathlib import Path

import pytest

from measure.runlog import BenchError
from model import row

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def columns(text=None, count=4, rows=2):
    lines = (CASES / "row_columns.log").read_text() if text is None else text
    return row.read_columns(lines.splitlines(), count, rows)


def result(column, zero, gain=4.0, cycles=6, done=True):
    return {"column": column, "done": done, "cycles": cycles, "code": 0, "zero": zero, "gain": gain,
            "pixels": [zero, zero]}


def test_known_answer():
    figures = row.figures(columns())
    assert figures["offset_sigma_mv"] == pytest.approx(math.sqrt(2.5))
    assert figures["offset_min_mv"] == pytest.approx(-2.0)
    assert figures["offset_max_mv"] == pytest.approx(2.0)
    assert figures["fpn_mv"] == pytest.approx(1000 * math.sqrt(5e-6) / 4)
    assert not figures["outside_offset"] and not figures["outside_gain"] and not figures["outside_cycles"]


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_column_in_both_orders(worst_first):
    zeros = [-0.0121, 0.004, -0.002, 0.0081]
    if not worst_first:
        zeros.reverse()
    results = [result(index, zero) for index, zero in enumerate(zeros)]
    figures = row.figures(results)
    assert figures["worst"]["zero"] == -0.0121
    assert figures["worst"]["column"] == (0 if worst_first else 3)
    assert [c["zero"] for c in figures["outside_offset"]] == [-0.0121]


def test_columns_outside_limits_are_counted():
    results = [result(0, 0.0), result(1, 0.0, gain=4.05), result(2, 0.0, cycles=13), result(3, 0.0, done=False)]
    figures = row.figures(results)
    assert [c["column"] for c in figures["outside_gain"]] == [1]
    assert [c["column"] for c in figures["outside_cycles"]] == [2, 3]


def test_statistics_of_the_samples():
    (nominal, params), samples = row.bench_runs(CASES / "row")
    assert nominal["threshold_mv"] == -16.0 and params.name == "params.txt"
    terms = row.statistics(samples)
    assert terms["gain"] == (pytest.approx(4.0), pytest.approx(math.sqrt(2) * 0.002))
    assert terms["threshold_mv"][1] == pytest.approx(math.sqrt(2))


def test_draw_is_seeded():
    (nominal, _), samples = row.bench_runs(CASES / "row")
    terms = row.statistics(samples)
    first = row.draw(50, nominal, terms, 7)
    assert first == row.draw(50, nominal, terms, 7)
    assert first != row.draw(50, nominal, terms, 8)
    assert all(-15 <= column["start"] <= 15 for column in first)


def test_missing_column_fails():
    text = (CASES / "row_columns.log").read_text().replace("column 2 ", "columm 2 ")
    with pytest.raises(BenchError, match="missing"):
        columns(text)


def test_garbled_pixels_fail():
    text = (CASES / "row_columns.log").read_text().replace("pixels 0.001 0.003", "pixels 0.001")
    with pytest.raises(BenchError, match="pixels"):
        columns(text)


def test_column_reported_twice_fails():
    text = (CASES / "row_columns.log").read_text()
    with pytest.raises(BenchError, match="twice"):
        columns(text + text.splitlines()[0] + "\n")


def copy_run(tmp_path):
    folder = tmp_path / "row"
    shutil.copytree(CASES / "row", folder)
    return folder


def test_garbled_sample_fails(tmp_path):
    folder = copy_run(tmp_path)
    log = folder / "spec" / "row" / "tt_sample_2" / "command.log"
    log.write_text(log.read_text().replace("gain = 3.9980000", "gain = 3.99.8"))
    with pytest.raises(BenchError, match="gain"):
        row.bench_runs(folder)


def test_missing_nominal_parameters_fail(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "spec" / "row" / "tt" / "params.txt").unlink()
    with pytest.raises(BenchError, match="params.txt"):
        row.bench_runs(folder)


def test_missing_sample_log_fails(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "spec" / "row" / "tt_sample_1" / "command.log").unlink()
    with pytest.raises(BenchError, match="command.log"):
        row.bench_runs(folder)


def test_missing_run_fails(tmp_path):
    with pytest.raises(BenchError):
        row.bench_runs(tmp_path / "nothing")
    with pytest.raises(BenchError):
        row.read_source(tmp_path)
