import pytest

from juris import datasheet

HIGHEST = {"name": "supply", "max": 300}
LOWEST = {"name": "sndr", "min": 56}
WINDOW = {"name": "trim_step", "min": 2.0, "max": 3.0}


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_of_a_ceiling_is_the_highest(values):
    assert datasheet.worst(HIGHEST, values) == 3.0


@pytest.mark.parametrize("values", [[61.1, 58.0], [58.0, 61.1]])
def test_worst_of_a_floor_is_the_lowest(values):
    assert datasheet.worst(LOWEST, values) == 58.0


@pytest.mark.parametrize("values", [[1.75, 3.19], [3.19, 1.75], [2.5, 1.75]])
def test_worst_of_a_window_is_furthest_outside(values):
    assert datasheet.worst(WINDOW, values) == 1.75


def test_cells_take_their_corner_and_samples():
    measured = [("tt sample 1", 2.4), ("tt sample 2", 3.1), ("slow sample 1", 1.9), ("fast", 2.5)]
    assert [datasheet.cell(WINDOW, measured, corner) for corner in datasheet.CORNERS] == ["3.1", "1.9", "2.5"]


def test_a_share_of_samples_is_shown_with_its_count():
    row = {"name": "dnl", "min": 0.95, "statistic": "mean"}
    assert datasheet.cell(row, [("tt, mean of 40 samples", 0.975)], "tt") == "0.975 (mean of 40 samples)"
    with pytest.raises(ValueError):
        datasheet.cell(row, [("tt sample 1", 1.0), ("tt sample 2", 0.0)], "tt")


def test_a_corner_without_a_value_says_so():
    assert datasheet.cell(LOWEST, [("tt", 60.0)], "slow") == "not run"
    assert datasheet.cell(dict(LOWEST, corners=["tt"]), [("tt", 60.0)], "slow") == ""
    assert datasheet.cell(dict(LOWEST, samples=40), [("tt, mean of 40 samples", 1.0)], "fast") == ""


def test_a_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "VALUES", tmp_path / "values.csv")
    with pytest.raises(OSError):
        datasheet.values()
