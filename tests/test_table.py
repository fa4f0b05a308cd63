import pytest

from conftest import write_table
from measure.table import MeasureError, read, supply


def test_reads_appended_blocks_in_named_order(tmp_path):
    path = tmp_path / "t.txt"
    write_table(path, ["frequency", "a", "b"], [[1, 2, 3], [1, 4, 5], [1, 6, 7]], blocks=3)
    assert read(path, ["b", "a"]) == [[3, 2], [5, 4], [7, 6]]


@pytest.mark.parametrize("text", [
    "frequency a\n1 2\n1 x\n",           # a field that is no number
    "frequency a\n1 2 3\n",              # a row longer than its header
    "frequency a\n1 nan\n",              # not finite
    "frequency a\n1 2\nfrequency b\n1 2\n",  # headers that differ
    "1 2\n",                             # data with no header
    "frequency a\n",                     # no data
    "",                                  # empty
])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read(path, ["a"])


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path / "absent.txt", ["a"])
    path = tmp_path / "t.txt"
    write_table(path, ["frequency", "a"], [[1, 2]])
    with pytest.raises(MeasureError):
        read(path, ["b"])


def test_supply_comes_from_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert supply() == 1.62
    for bad in ("", "abc", "0", "18"):
        monkeypatch.setenv("SIGNOFF_VDD", bad)
        with pytest.raises(MeasureError):
            supply()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasureError):
        supply()
