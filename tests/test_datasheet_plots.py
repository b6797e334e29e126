import pathlib

import pytest

from ikat import datasheet_plots as plots

CASES = pathlib.Path(__file__).parent / "cases"


def test_where_splits_corner_conditions_and_sample():
    assert plots.parse_where("ss_0C_1v62 ripple_mv=150 sample 3") == ("ss_0C_1v62", {"ripple_mv": "150"}, 3)
    assert plots.parse_where("tt_25C_1v80") == ("tt_25C_1v80", {}, 0)


@pytest.mark.parametrize("where", ["nokit_corner", "", "tt_25C_1v80 sample", "tt_25C_1v80 sample x", "tt_25C_1v80 ??"])
def test_garbled_where_fails(where):
    with pytest.raises(plots.ValuesError):
        plots.parse_where(where)


def test_access_in_corner_order():
    values = plots.read_values(CASES / "datasheet_values.csv")
    assert plots.by_corner(values["read_access"], {}) == [("tt_25C_1v80", 2.5), ("ss_0C_1v62", 3.8), ("ff_85C_1v98", 1.9)]


def test_samples_pair_up_whatever_their_order():
    values = plots.read_values(CASES / "datasheet_values.csv")
    pairs = plots.pairs_by_sample(values["sense_offset"], values["sense_offset_untrimmed"])
    # untrimmed 12 goes with trimmed 4.25, untrimmed 3 with 1.5; the tt sample has no trimmed figure
    assert pairs == [("ss_0C_1v62", 1, 12.0, 4.25), ("ss_0C_1v62", 2, 3.0, 1.5)]


def test_rippled_samples_stay_apart():
    values = plots.read_values(CASES / "datasheet_values.csv")
    with pytest.raises(plots.ValuesError):
        plots.pairs_by_sample(values["ripple_offset"], values["sense_offset_untrimmed"], {"ripple_mv": "0"})


def test_same_corner_twice_fails():
    entries = [("tt_25C_1v80", {}, 0, 1.0, "layout"), ("tt_25C_1v80", {}, 0, 2.0, "layout")]
    with pytest.raises(plots.ValuesError):
        plots.by_corner(entries, {})


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(plots.ValuesError):
        plots.read_values(tmp_path / "absent.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\nread_access,tt_25C_1v80,fast,ns,layout\n")
    with pytest.raises(plots.ValuesError):
        plots.read_values(bad)
    headless = tmp_path / "headless.csv"
    headless.write_text("a,b\n1,2\n")
    with pytest.raises(plots.ValuesError):
        plots.read_values(headless)
