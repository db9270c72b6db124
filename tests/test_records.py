import numpy as np
import pytest

from conftest import CASES
from measure import MeasureError
from measure.records import read_columns, read_point


def test_reads_every_column():
    columns = read_columns(CASES / "tran_good.txt", ["iin", "lp"], scale="time")
    assert list(columns) == ["time", "iin", "lp"]
    assert len(columns["time"]) == 5
    assert columns["lp"][-1] == pytest.approx(1.041e-12)
    assert columns["iin"][2] == pytest.approx(15e-12)


def test_operating_point_takes_any_scale():
    point = read_point(CASES / "op_point.txt", ["lp", "iref"])
    assert point == {"lp": pytest.approx(-1.6543612251e-24), "iref": pytest.approx(150e-12)}


@pytest.mark.parametrize("case, reason", [
    ("tran_cut.txt", "cut short"),
    ("tran_garbled.txt", "not a number"),
    ("tran_short_row.txt", "2 fields, expected 3"),
    ("no_such_record.txt", "no such file"),
])
def test_broken_record_fails(case, reason):
    with pytest.raises(MeasureError, match=reason):
        read_columns(CASES / case, ["iin", "lp"], scale="time")


def test_other_vectors_fail():
    with pytest.raises(MeasureError, match="header"):
        read_columns(CASES / "tran_good.txt", ["lp", "iin"], scale="time")
    with pytest.raises(MeasureError, match="header"):
        read_columns(CASES / "tran_good.txt", ["iin", "lp"], scale="frequency")


def test_empty_and_header_only_fail(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError):
        read_columns(empty, ["iin", "lp"], scale="time")
    header = tmp_path / "header.txt"
    header.write_text((CASES / "tran_good.txt").read_text().split("\n")[0] + "\n")
    with pytest.raises(MeasureError, match="0 rows"):
        read_columns(header, ["iin", "lp"], scale="time")


def test_time_running_back_fails(tmp_path):
    lines = (CASES / "tran_good.txt").read_text().split("\n")
    lines[3], lines[4] = lines[4], lines[3]
    swapped = tmp_path / "swapped.txt"
    swapped.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="decreases"):
        read_columns(swapped, ["iin", "lp"], scale="time")


def test_repeated_time_keeps_last_row(tmp_path):
    lines = (CASES / "tran_good.txt").read_text().split("\n")
    other = lines[3].split()
    repeat = " ".join([lines[2].split()[0], *other[1:]])
    lines.insert(2, repeat)
    repeated = tmp_path / "repeated.txt"
    repeated.write_text("\n".join(lines))
    plain = read_columns(CASES / "tran_good.txt", ["iin", "lp"], scale="time")
    merged = read_columns(repeated, ["iin", "lp"], scale="time")
    assert len(merged["time"]) == len(plain["time"])
    assert merged["lp"][1] == plain["lp"][1]


def test_not_finite_fails(tmp_path):
    text = (CASES / "tran_good.txt").read_text().replace("3.3200000000e-13", "nan", 1)
    (tmp_path / "nan.txt").write_text(text)
    with pytest.raises(MeasureError, match="finite"):
        read_columns(tmp_path / "nan.txt", ["iin", "lp"], scale="time")


def test_operating_point_has_one_row():
    with pytest.raises(MeasureError, match="one row"):
        read_point(CASES / "tran_good.txt", ["iin", "lp"])
    assert np.isfinite(read_point(CASES / "op_point.txt", ["lp", "iref"])["iref"])


def test_record_short_of_its_stop_fails():
    with pytest.raises(MeasureError, match="before the analysis"):
        read_columns(CASES / "tran_good.txt", ["iin", "lp"], scale="time", until=10.0)
