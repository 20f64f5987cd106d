import re
from pathlib import Path

import numpy as np
import pytest

from vigil import tables

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("slope_mv", [60.0, 120.0])
def test_gm_over_id_of_an_exponential(slope_mv):
    vgs = np.linspace(-0.3, 0.5, 81)
    current = 1e-12 * 10 ** (vgs / (slope_mv / 1000))
    ratio, slope = tables.gm_over_id(vgs, current)
    assert np.allclose(slope, slope_mv, rtol=1e-6)
    assert np.allclose(ratio, np.log(10) / (slope_mv / 1000), rtol=1e-6)


def test_gm_over_id_takes_pmos_current_by_magnitude():
    vgs = np.linspace(0, 1, 11)
    ratio, _ = tables.gm_over_id(vgs, -1e-15 * np.exp(25 * vgs))
    assert np.allclose(ratio, 25.0)


def test_gm_over_id_refuses_zero_current():
    with pytest.raises(ValueError):
        tables.gm_over_id([0, 0.1, 0.2], [1e-12, 0.0, 1e-11])


def test_tiny_gmid_table_is_read_by_device_and_length():
    curves = tables.read_gmid(CASES / "gmid_tiny.csv")
    assert set(curves) == {("sky130_fd_pr__nfet_05v0_nvt", 4.0), ("sky130_fd_pr__pfet_g5v0d10v5", 20.0)}
    native = curves[("sky130_fd_pr__nfet_05v0_nvt", 4.0)]
    assert list(native["vgs_v"]) == [0.0, 0.1]
    assert list(native["id_a_per_um"]) == [1e-9, 4e-9]


def test_table_with_a_wrong_header_or_garbled_value_is_refused(tmp_path):
    lines = (CASES / "gmid_tiny.csv").read_text().splitlines()
    path = tmp_path / "bad.csv"
    path.write_text("\n".join([lines[0], lines[1].replace("vgs_v", "vg")] + lines[2:]) + "\n")
    with pytest.raises(ValueError, match="header"):
        tables.read_gmid(path)
    path.write_text("\n".join(lines[:3] + [lines[3].replace("1e-09", "1e-O9")]) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        tables.read_gmid(path)


def test_deck_gives_every_mos_its_junctions():
    text, probes, outputs, nodes = tables.deck("tt", 1.0, 2.0, 0.5, 100e-6)
    devices = [line for line in text.splitlines() if re.match(r"x\w+ .*sky130_fd_pr__[np]fet", line)]
    assert len(devices) == len(probes) + 4 * len(outputs) == 9 + 36
    for line in devices:
        for name in ("ad", "as", "pd", "ps", "w", "l"):
            assert re.search(rf"\b{name}=[0-9.]+", line), line
        assert not re.search(r"\bm=", line)
    assert text.count("\ndc ") == 1 and text.count("\ntran ") == 1
    assert ".temp 27" in text
