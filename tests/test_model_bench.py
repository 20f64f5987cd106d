import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model as bench  # noqa: E402


def test_grid_keeps_both_ends():
    values = bench.grid(0.2, 0.7, 0.025)
    assert values.size == 21
    assert values[0] == 0.2 and values[-1] == 0.7


def test_device_sizes_come_from_the_netlists():
    sizes = bench.device_sizes()
    assert sizes["cell"] == (1.26, 0.84, "sky130_fd_pr__pfet_g5v0d10v5")
    assert sizes["floor"] == (2.0, 1.0, "sky130_fd_pr__nfet_05v0_nvt")
    assert sizes["leg"] == (2.8, 1.0, "sky130_fd_pr__nfet_05v0_nvt")


def test_mismatch_follows_the_kit_constants():
    sigmas = bench.kit_mismatch()
    # 12 mV um for the 5 V PMOS, 6 mV um for the native, and two PMOS of three fingers in every cell
    assert sigmas["cell"] == pytest.approx(math.sqrt(2) * 0.012 / math.sqrt(3 * 0.42 * 0.84), rel=1e-9)
    assert sigmas["head"] == pytest.approx(0.006 / 2.0, rel=1e-9)
    assert sigmas["floor"] == pytest.approx(0.006 / math.sqrt(2.0), rel=1e-9)
    assert sigmas["sense"] == pytest.approx(0.012 / math.sqrt(0.5), rel=1e-9)


def test_wrdata_columns_are_the_values(tmp_path):
    table = bench.Bench.table
    holder = type("Holder", (), {"folder": tmp_path})()
    (tmp_path / "sweep.txt").write_text("0.1 5.0 0.1 -2.0\n0.2 6.0 0.2 -3.0\n")
    first, second = table(holder, "sweep.txt", 2)
    assert list(first) == [5.0, 6.0] and list(second) == [-2.0, -3.0]
    with pytest.raises(bench.SimulationError):
        table(holder, "sweep.txt", 3)
    with pytest.raises(bench.SimulationError):
        table(holder, "missing.txt", 2)


def test_off_rail_sweep_is_refused(tmp_path):
    holder = type("Holder", (), {"folder": tmp_path, "resistor_nets": ["top"]})()
    bench.Bench.on_rails(holder, "ok.txt", [np.array([0.0, 1.9])], 2.0)
    with pytest.raises(bench.SimulationError):
        bench.Bench.on_rails(holder, "bad.txt", [np.array([0.0, -100.0])], 2.0)


def test_cell_currents_split_enabled_and_disabled_cells():
    # 10 nA enabled and -1 pA disabled: code 0 has 7 and 31 of them, code 1 has 8 and 30
    enabled, idle = 10e-9, -1e-12
    code0 = np.array([7 * enabled + 31 * idle, 7 * 2 * enabled + 31 * 2 * idle])
    code1 = np.array([8 * enabled + 30 * idle, 8 * 2 * enabled + 30 * 2 * idle])
    found_enabled, found_idle = bench.cell_currents(code0, code1)
    assert found_enabled == pytest.approx([enabled, 2 * enabled], rel=1e-9)
    assert found_idle == pytest.approx([idle, 2 * idle], rel=1e-6)
    with pytest.raises(bench.SimulationError):
        bench.cell_currents(code0, code1[:1])


def test_agreements_take_the_hysteresis_of_each_side():
    rise, hyst = bench.agreements(2.000, 1.850, 1.998, 1.860)
    assert rise == pytest.approx(2.0) and hyst == pytest.approx(12.0)
    rise, hyst = bench.agreements(1.998, 1.860, 2.000, 1.850)
    assert rise == pytest.approx(2.0) and hyst == pytest.approx(12.0)
    assert bench.agreements(2.0, 1.9, 2.0, 1.85)[1] == pytest.approx(50.0)
