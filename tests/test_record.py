import pytest

from measure.record import record
from measure.runlog import BenchError

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| offset | at most 2.5 | 2.9 | mV | ff_hot sample 14 | -2.45 | 2.9 | missed on the schematic |
"""
VALUES = """row,where,value,unit,netlist
offset,ff_hot sample 13,2.33,mV,schematic
offset,ff_hot sample 14,2.9,mV,schematic
"""


def sweep(tmp_path, values=VALUES, table=TABLE, runs=None):
    spec = tmp_path / "spec"
    spec.mkdir()
    runs = {"ff_hot_sample_2": "offset_mv = 1.5\nuntrimmed_mv = -4.1\ncpu_s = 900\n",
            "ff_hot_sample_10": "offset_mv = 2.9\nuntrimmed_mv = 3.2\n"} if runs is None else runs
    for name, log in runs.items():
        run = spec / "offset" / name
        run.mkdir(parents=True)
        if log is not None:
            (run / "run.log").write_text(log)
    if values is not None:
        (spec / "values.csv").write_text(values)
    if table is not None:
        (spec / "table.md").write_text(table)
    return tmp_path


def test_every_sample_is_kept_failing_ones_too(tmp_path):
    text = record(sweep(tmp_path), "make sweep-offset")
    assert "| offset | ff_hot sample 14 | 2.9 | mV | schematic |" in text
    assert "| offset | ff_hot sample 13 | 2.33 | mV | schematic |" in text
    assert "missed on the schematic" in text
    assert "Command: `make sweep-offset`" in text


def test_missing_values_fail(tmp_path):
    with pytest.raises(BenchError):
        record(sweep(tmp_path, values=None), "make sweep-offset")


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError):
        record(sweep(tmp_path, table=None), "make sweep-offset")


def test_empty_values_fail(tmp_path):
    with pytest.raises(BenchError):
        record(sweep(tmp_path, values="row,where,value,unit,netlist\n"), "make sweep-offset")


def test_garbled_values_fail(tmp_path):
    with pytest.raises(BenchError):
        record(sweep(tmp_path, values="no header here\n1,2\n"), "make sweep-offset")


def test_source_taken_before_the_run_is_kept(tmp_path):
    text = record(sweep(tmp_path), "make sweep-offset", "commit 1234567")
    assert "from a run on commit 1234567." in text


def test_every_run_is_listed_in_sample_order(tmp_path):
    text = record(sweep(tmp_path), "make sweep-offset")
    assert "| run | offset_mv | untrimmed_mv |" in text
    second = text.index("| offset ff_hot_sample_2 | 1.5 | -4.1 |")
    tenth = text.index("| offset ff_hot_sample_10 | 2.9 | 3.2 |")
    assert second < tenth
    assert "cpu_s" not in text


def test_post_script_figures_come_first(tmp_path):
    folder = sweep(tmp_path, runs={"tt": "error_mv = 9\n"})
    (folder / "spec" / "offset" / "tt" / "post.log").write_text("error_mv = 3.3\n")
    assert "| offset tt | 3.3 |" in record(folder, "make sweep-frame")


def test_failed_run_stays_in_the_record(tmp_path):
    runs = {"tt_sample_1": "offset_mv = 0.4\n", "tt_sample_2": "offset_mv = failed\n",
            "tt_sample_3": None}
    text = record(sweep(tmp_path, runs=runs), "make sweep-offset")
    assert "| offset tt_sample_2 | run failed:" in text
    assert "| offset tt_sample_3 | run failed: no log |" in text


def test_no_runs_fail(tmp_path):
    with pytest.raises(BenchError):
        record(sweep(tmp_path, runs={}), "make sweep-offset")
