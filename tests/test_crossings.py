"""Crossing runner tests."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import crossings  # noqa: E402


def test_kit_cells_follow_the_deck():
    print("crossings: a deck with two kit cells, one named twice")
    deck = "x1 a b sky130_fd_sc_hd__buf_2\nx2 c d sky130_fd_sc_hd__inv_1\nx3 e f sky130_fd_sc_hd__buf_2\n"
    text = crossings.kit_cells(deck)
    assert text.count(".subckt sky130_fd_sc_hd__buf_2 ") == 1
    assert text.count(".subckt sky130_fd_sc_hd__inv_1 ") == 1
    assert ".subckt sky130_fd_sc_hd__and2_1 " not in text


def test_unknown_kit_cell_fails():
    print("crossings: a cell that the kit does not have")
    with pytest.raises(SystemExit):
        crossings.kit_cells("x1 a b sky130_fd_sc_hd__nokit_9\n")


def test_header_names_the_passive_files():
    print("crossings: ss with low passives, ff with high passives")
    slow = crossings.header("ss", "low", "low", 1.71, 125)
    assert "parameters_res_low.spice" in slow and "res_low__cap_low.spice" in slow
    assert ".temp 125" in slow and ".param vdd=1.71" in slow
    fast = crossings.header("ff", "high", "high", 1.89, -40)
    assert "parameters_fet_ff.spice" in fast and "parameters_cap_high.spice" in fast
