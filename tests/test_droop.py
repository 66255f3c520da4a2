"""Standby droop tests."""

import pytest

from model import droop


def write_table(folder, lines):
    path = folder / "hold_leak.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# Known answers

def test_droop_of_a_known_leak():
    # 0.3 nA on 5 pF over 100 us is the 6 mV of the droop row
    worst, where, unsound = droop.worst_droop(5e-12, [(0.85, 0.3e-9, 0.85), (0.5, 0.1e-9, 0.5)], 1.8)
    assert worst == pytest.approx(6e-3, rel=1e-9)
    assert where == 0.85
    assert unsound == 0


def test_droop_keeps_the_sign():
    # current into the node raises vctrl, a negative droop as the model counts it
    worst, _, _ = droop.worst_droop(5e-12, [(0.85, -0.1e-9, 0.85), (0.5, 0.01e-9, 0.5)], 1.8)
    assert worst == pytest.approx(-2e-3, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_by_magnitude_in_both_orders(order):
    points = [(0.5, 2e-12, 0.5), (1.2, -40e-12, 1.2), (0.85, 10e-12, 0.85)][::order]
    worst, where, _ = droop.worst_droop(4e-12, points, 1.8)
    assert worst == pytest.approx(-40e-12 * 100e-6 / 4e-12)
    assert where == 1.2


def test_guard_outside_the_rails_is_left_out_and_counted():
    points = [(0.85, 1e-12, 0.85), (0.6, 2e-12, 0.6), (0.5, 2e-3, -11.8), (1.2, 1e-3, 2.1)]
    worst, where, unsound = droop.worst_droop(5e-12, points, 1.89)
    assert unsound == 2
    assert where == 0.6
    assert worst == pytest.approx(2e-12 * 100e-6 / 5e-12)


def test_too_few_sound_points_void_the_run():
    with pytest.raises(droop.DroopError, match="guard"):
        droop.worst_droop(5e-12, [(0.85, 1e-12, 0.85), (0.5, 2e-3, -11.8)], 1.89)


# Reading the bench's table

def test_read_table(tmp_path):
    path = write_table(tmp_path, ["cloop_f 5.06e-12", "leak_a 0.5 -2.4e-12 0.5", "leak_a 1.2 1.5e-12 1.2"])
    capacitance, points = droop.read_leakage(path)
    assert capacitance == pytest.approx(5.06e-12)
    assert points == [(0.5, -2.4e-12, 0.5), (1.2, 1.5e-12, 1.2)]


def test_missing_table_fails(tmp_path):
    with pytest.raises(droop.DroopError, match="no such file"):
        droop.read_leakage(tmp_path / "hold_leak.txt")


@pytest.mark.parametrize("lines, message", [
    (["leak_a 0.5 1e-12 0.5", "leak_a 0.6 1e-12 0.6"], "loop capacitor"),
    (["cloop_f 5e-12", "leak_a 0.5 1e-12 0.5"], "at least 2"),
    (["cloop_f 5e-12", "leak_a 0.5 oops 0.5", "leak_a 0.6 1e-12 0.6"], "not numeric"),
    (["cloop_f 5e-12", "leak_a 0.5 1e-12", "leak_a 0.6 1e-12 0.6"], "unknown line"),
    (["cloop_f 5e-12", "leak_a 0.5 nan 0.5", "leak_a 0.6 1e-12 0.6"], "not finite"),
    (["cloop_f 5e-9", "leak_a 0.5 1e-12 0.5", "leak_a 0.6 1e-12 0.6"], "loop capacitor"),
])
def test_garbled_table_fails(tmp_path, lines, message):
    with pytest.raises(droop.DroopError, match=message):
        droop.read_leakage(write_table(tmp_path, lines))


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    write_table(tmp_path, ["cloop_f 5e-12", "leak_a 0.5 0.1e-9 0.5", "leak_a 1.2 0.05e-9 1.2"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert droop.main() == 0
    out = capsys.readouterr().out
    assert "droop_mv = 2.0000" in out
    assert "unsound_points = 0" in out


def test_main_without_the_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert droop.main() == 1
