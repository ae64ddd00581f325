import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet_table  # noqa: E402


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_of_a_maximum_row_in_both_orders(order):
    row = {"figure": "stage.residue_err_mv", "max": 1.0}
    values = {"tt": [0.25], "ss_hot": [0.28]}
    per_corner = {corner: values[corner] for corner in order}
    assert datasheet_table.worst(row, per_corner) == "0.28 (ss_hot)"


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_of_a_minimum_row_in_both_orders(order):
    row = {"figure": "model.sndr_db", "min": 56}
    values = {"tt": [56.77], "ss_hot": [56.29]}
    per_corner = {corner: values[corner] for corner in order}
    assert datasheet_table.worst(row, per_corner) == "56.29 (ss_hot)"


def test_worst_of_a_two_sided_row_takes_the_nearer_bound():
    row = {"figure": "subadc.err_high_mv", "min": -60, "max": 60}
    assert datasheet_table.worst(row, {"tt": [-34.8, 30.0], "ff_cold": [-40.5, 37.1]}) == "-40.5 (ff_cold)"


def test_status_of_a_missed_and_an_unmeasured_row():
    row = {"figure": "stress.excess_mv", "max": 50}
    assert datasheet_table.status(row, {"tt": [53.6]}) == "missed"
    assert datasheet_table.status(row, {}) == "not measured"
    assert datasheet_table.status({**row, "stretch": True}, {"tt": [40.0]}) == "met (stretch)"


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(datasheet_table.TableError, match="values.csv"):
        datasheet_table.values_of(tmp_path)
