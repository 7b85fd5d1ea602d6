"""Sizing sweep parsing and arithmetic"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import gmid_sweep  # noqa: E402


def square_law(threshold=0.4, gain=1e-4):
    vgs = np.arange(0.45, 1.8, 0.005)
    current = gain * (vgs - threshold) ** 2
    gm = 2 * gain * (vgs - threshold)
    return vgs, current, gm


def test_parse_wrdata_reads_columns():
    text = (" v-sweep  a  b\n"
            " 0.0  1.0e-3  2.0\n"
            " 0.5  3.0e-3  4.0\n")
    table = gmid_sweep.parse_wrdata(text, 2)
    assert table.shape == (2, 3)
    assert table[1, 1] == pytest.approx(3e-3)
    assert table[1, 2] == pytest.approx(4.0)


@pytest.mark.parametrize("text", [
    "",
    " v-sweep a\n",
    " v-sweep a b\n 0.0 1.0\n 0.5 2.0\n",
    " v-sweep a b\n 0.0 1.0 x\n 0.5 2.0 3.0\n",
    " v-sweep a b\n 0.0 1.0 nan\n 0.5 2.0 3.0\n",
])
def test_parse_wrdata_rejects_bad_output(text):
    with pytest.raises(ValueError):
        gmid_sweep.parse_wrdata(text, 2)


def test_gm_id_points_square_law():
    print("checking gm/ID interpolation against a square law")
    vgs, current, gm = square_law()
    gds = gm / 50.0
    cgg = np.full_like(vgs, 1e-15)
    points = gmid_sweep.gm_id_points(vgs, current, gm, gds, cgg, targets=(5.0, 10.0, 20.0))

    # gm/ID = 2 / (vgs - vt) for a square law
    expected = {5.0: 0.8, 10.0: 0.6, 20.0: 0.5}
    for point in points:
        vov = expected[point["gm_id"]] - 0.4
        assert point["vgs"] == pytest.approx(expected[point["gm_id"]], abs=2e-3)
        assert point["current"] == pytest.approx(1e-4 * vov ** 2, rel=0.02)
        assert point["gm_gds"] == pytest.approx(50.0, rel=1e-6)
        assert point["ft"] == pytest.approx(2e-4 * vov / (2 * np.pi * 1e-15), rel=0.02)


def test_gm_id_points_ignores_subthreshold_bump():
    vgs, current, gm = square_law()

    # a flat weak-inversion shelf ahead of the square law must not be used
    shelf = np.linspace(0.0, 0.445, 90)
    vgs = np.concatenate([shelf, vgs])
    current = np.concatenate([np.full_like(shelf, 1e-9), current])
    gm = np.concatenate([np.full_like(shelf, 1e-9 * 12.0), gm])
    ones = np.ones_like(vgs)
    points = gmid_sweep.gm_id_points(vgs, current, gm, gm / 10, 1e-15 * ones, targets=(10.0,))
    assert points[0]["vgs"] == pytest.approx(0.6, abs=2e-3)


def test_gm_id_points_fails_out_of_range():
    vgs, current, gm = square_law()
    ones = np.ones_like(vgs)
    with pytest.raises(ValueError):
        gmid_sweep.gm_id_points(vgs, current, gm, gm, ones, targets=(60.0,))
    with pytest.raises(ValueError):
        gmid_sweep.gm_id_points(vgs, current, gm, gm, ones, targets=(1.0,))
    with pytest.raises(ValueError):
        gmid_sweep.gm_id_points(vgs, 0 * current, gm, gm, ones, targets=(10.0,))


def test_on_resistance_width():
    values = gmid_sweep.on_resistance_width(1e-3, [1e-6, 2e-6], 2.0)
    assert values == pytest.approx([2000.0, 1000.0])
    with pytest.raises(ValueError):
        gmid_sweep.on_resistance_width(1e-3, [1e-6, 0.0], 2.0)


def test_failed_run_raises(monkeypatch, tmp_path):
    print("checking that a failed ngspice run stops the sweep")

    def failing(*args, **kwargs):
        return subprocess.CompletedProcess(args, 1, stdout="", stderr="Error: no model")
    monkeypatch.setattr(gmid_sweep.subprocess, "run", failing)
    monkeypatch.setattr(gmid_sweep.tempfile, "mkdtemp", lambda prefix: str(tmp_path))
    with pytest.raises(RuntimeError):
        gmid_sweep.run_corner("tt", tmp_path / "missing.lib", keep=True)


def test_missing_output_raises(monkeypatch, tmp_path):
    def silent(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout="", stderr="")
    monkeypatch.setattr(gmid_sweep.subprocess, "run", silent)
    monkeypatch.setattr(gmid_sweep.tempfile, "mkdtemp", lambda prefix: str(tmp_path))
    with pytest.raises(RuntimeError):
        gmid_sweep.run_corner("tt", tmp_path / "missing.lib", keep=True)


def test_deck_names_every_switch():
    deck = gmid_sweep.build_deck("ss_cold", "models.lib", "/tmp/out")
    assert ".lib models.lib ss" in deck
    assert ".temp -20" in deck
    for number in range(len(gmid_sweep.switch_list())):
        assert f"vr{number} r{number} sw" in deck


def test_drive_point_reads_the_full_drive_row():
    vgs = np.linspace(-0.3, 1.8, 421)
    current = np.where(vgs > 0.5, 100e-6 * (vgs - 0.5) ** 2, 0.0)
    cgg = np.full_like(vgs, 5e-15)
    point = gmid_sweep.drive_point(vgs, current, cgg, 1.8)
    assert point["current"] == pytest.approx(100e-6 * 1.3 ** 2)
    assert point["cgg"] == pytest.approx(5e-15)


def test_drive_point_fails_short_of_the_supply_or_without_current():
    vgs = np.linspace(-0.3, 1.5, 361)
    with pytest.raises(ValueError):
        gmid_sweep.drive_point(vgs, np.ones_like(vgs), np.ones_like(vgs), 1.8)
    vgs = np.linspace(-0.3, 1.8, 421)
    with pytest.raises(ValueError):
        gmid_sweep.drive_point(vgs, np.zeros_like(vgs), np.ones_like(vgs), 1.8)
