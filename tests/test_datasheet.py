import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet  # noqa: E402

UPPER = {"name": "inl", "max": 1.0}
LOWER = {"name": "loop_pm", "min": 50}


def test_worst_of_an_upper_limit_is_the_largest_in_either_order():
    entries = [("tt sample 1", 0.2), ("ss_cold sample 1", 0.7), ("tt sample 2", 0.4)]
    for order in (entries, entries[::-1]):
        row = datasheet.summarise(order, UPPER)
        assert row["worst"] == 0.7 and row["where"] == "ss_cold sample 1"
        assert row["best"] == 0.2
        assert row["typical"] == pytest.approx(0.3)


def test_worst_of_a_lower_limit_is_the_smallest_in_either_order():
    entries = [("tt", 89.5), ("ff_hot", 61.0), ("ss_cold", 91.0)]
    for order in (entries, entries[::-1]):
        row = datasheet.summarise(order, LOWER)
        assert row["worst"] == 61.0 and row["where"] == "ff_hot"
        assert row["best"] == 91.0
        assert row["typical"] == 89.5


def test_typical_of_a_row_without_tt_is_the_median_of_all():
    row = datasheet.summarise([("ss_cold sample 1", 0.01), ("ss_cold sample 2", 0.05), ("ss_cold sample 3", 0.02)],
                              UPPER)
    assert row["typical"] == 0.02


def test_typical_of_a_row_at_its_own_conditions_is_the_tt_run():
    row = datasheet.summarise([("tt refsel=1", 60.4), ("ss_cold refsel=1", 61.6), ("ff_hot refsel=1", 57.3)], LOWER)
    assert row["typical"] == 60.4


def test_no_figures_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.summarise([], UPPER)


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\ninl,tt sample 1,0.1x,LSB,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(garbled)
    headless = tmp_path / "headless.csv"
    headless.write_text("inl;tt;0.1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(headless)


def test_values_group_by_row_and_skip_unmeasured(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ninl,tt sample 1,0.1,LSB,schematic\n"
                      "inl,tt sample 2,0.3,LSB,schematic\nmodel_inl,,,LSB,\n")
    assert datasheet.read_values(values) == {"inl": [("tt sample 1", 0.1), ("tt sample 2", 0.3)]}


def test_limits_read_as_written():
    assert datasheet.limit_text(UPPER) == "1 or less"
    assert datasheet.meets(UPPER, 1.0) and not datasheet.meets(UPPER, 1.01)
    assert datasheet.meets(LOWER, 50) and not datasheet.meets(LOWER, 49.9)


def test_run_outside_a_checkout_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_name(tmp_path)
