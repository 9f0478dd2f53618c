"""Tests of the comparison of two sign-off runs"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import compare_runs  # noqa: E402

ROWS = {"f3db": {"name": "f3db", "min": 485, "max": 515},
        "thd": {"name": "thd", "max": -60},
        "noise": {"name": "noise", "max": 200, "stretch": True}}


def write(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},u,schematic\n" for row, where, value in lines))
    return folder


def test_move_against_margin(tmp_path):
    before = write(tmp_path / "a", [("f3db", "tt", 500), ("thd", "tt", -70), ("noise", "tt", 210)])
    after = write(tmp_path / "b", [("f3db", "tt", 502), ("thd", "tt", -69.5), ("noise", "tt", 205)])
    lines = compare_runs.compare(ROWS, compare_runs.read_values(before),
                                 compare_runs.read_values(after))
    shares = {line[0]: line[5] for line in lines}
    assert shares["f3db"] == pytest.approx(2 / 15)
    assert shares["thd"] == pytest.approx(0.05)
    assert shares["noise"] is None


def test_a_row_in_one_run_only_fails(tmp_path):
    before = write(tmp_path / "a", [("f3db", "tt", 500), ("thd", "tt", -70)])
    after = write(tmp_path / "b", [("f3db", "tt", 500)])
    with pytest.raises(compare_runs.CompareError):
        compare_runs.compare(ROWS, compare_runs.read_values(before),
                             compare_runs.read_values(after))


def test_a_new_row_is_allowed_only_by_name(tmp_path):
    before = write(tmp_path / "a", [("f3db", "tt", 500)])
    after = write(tmp_path / "b", [("f3db", "tt", 501), ("thd", "tt", -70)])
    lines = compare_runs.compare(ROWS, compare_runs.read_values(before),
                                 compare_runs.read_values(after), new_rows=["thd"])
    assert [line[0] for line in lines] == ["f3db"]
    assert compare_runs.added(compare_runs.read_values(after), ["thd"]) == [("thd", "tt", -70)]
    with pytest.raises(compare_runs.CompareError, match="named new but is in the first run"):
        compare_runs.compare(ROWS, compare_runs.read_values(before),
                             compare_runs.read_values(after), new_rows=["thd", "f3db"])


def test_unparsed_value_fails(tmp_path):
    before = write(tmp_path / "a", [("f3db", "tt", "nan?")])
    with pytest.raises(compare_runs.CompareError):
        compare_runs.read_values(before)
