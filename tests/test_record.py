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


def sweep(tmp_path, values=VALUES, table=TABLE):
    spec = tmp_path / "spec"
    spec.mkdir()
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
