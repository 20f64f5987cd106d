import sys
from pathlib import Path

import numpy as np
import pytest

from vigil import measure
from vigil.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def window(rate=1.0, step=1e-3):
    """VBAT from 1.5 V up to 2.35 V and back at rate V/s, RST released between 2.0 and 1.84 V."""
    span = 0.85 / rate
    t = np.arange(0, 2 * span + step / 2, step)
    vbat = np.interp(t, [0, span, 2 * span], [1.5, 2.35, 1.5])
    released = (t > 0.5 / rate) & (t < span + 0.51 / rate)
    rst = np.where(released, 0.0, vbat)
    filt = np.where(released, vbat, 0.0)
    ivbat = np.full_like(t, -2e-9)
    return t, vbat, ivbat, {"rst": rst, "v(xdut.filt)": filt}


def fall(capacitance, rate=1e6):
    """VBAT from 3.6 V to 0.9 V at rate V/s, and the current that capacitance returns meanwhile."""
    t = np.linspace(0, 10e-6, 2001)
    start, stop = 2e-6, 2e-6 + 2.7 / rate
    vbat = np.interp(t, [0, start, stop, t[-1]], [3.6, 3.6, 0.9, 0.9])
    falling = (t > start) & (t < stop)
    ivbat = np.where(falling, capacitance * rate, -1e-9)
    return t, vbat, ivbat, {"rst": np.zeros_like(t)}


def test_clean_window_passes():
    assert measure.physical(*window()) is None


def test_node_held_above_a_falling_vbat_passes():
    t, vbat, ivbat, nodes = fall(13e-12)
    nodes["v(xdut.filt)"] = np.full_like(t, 3.6 + 0.7)
    measure.physical(t, vbat, ivbat, nodes)


@pytest.mark.parametrize("level,where", [(21.0, 1.2), (-3.0, 0.3), (2.35 + 0.8, 0.9), (-0.8, 1.6)])
def test_node_off_the_rails_is_refused(level, where):
    t, vbat, ivbat, nodes = window()
    k = int(np.argmin(np.abs(t - where)))
    nodes["v(xdut.xdriver.sink)"] = np.where(t >= t[k], level, 0.0)
    with pytest.raises(MeasureError, match=r"v\(xdut\.xdriver\.sink\) is at") as error:
        measure.physical(t, vbat, ivbat, nodes)
    assert f"{level:.4g} V" in str(error.value)
    assert f"at {t[k]:.6g} s" in str(error.value)


@pytest.mark.parametrize("order", [("v(xdut.filt)", "v(xdut.xdriver.sink)"), ("v(xdut.xdriver.sink)", "v(xdut.filt)")])
def test_earliest_escape_is_named(order):
    t, vbat, ivbat, nodes = window()
    nodes = {"rst": nodes["rst"]}
    nodes[order[0]] = np.zeros_like(t)
    nodes[order[1]] = np.zeros_like(t)
    nodes["v(xdut.filt)"] = np.where(t > 1.2005, 21.0, 0.0)
    nodes["v(xdut.xdriver.sink)"] = np.where(t > 0.7005, -3.0, 0.0)
    with pytest.raises(MeasureError, match=r"sink\) is at -3 V at 0.701 s"):
        measure.physical(t, vbat, ivbat, nodes)


def test_ceiling_follows_the_highest_vbat_so_far():
    t, vbat, ivbat, nodes = window()
    # 3.05 V is within a junction drop of the 2.35 V peak, but not of 1.9 V before it
    nodes["v(xdut.hys)"] = np.where(t > 0.85, 3.05, 0.0)
    measure.physical(t, vbat, ivbat, nodes)
    nodes["v(xdut.hys)"] = np.where((t > 0.40) & (t < 0.41), 3.05, 0.0)
    with pytest.raises(MeasureError, match="hys\\) is at 3.05 V at 0.401 s"):
        measure.physical(t, vbat, ivbat, nodes)


def test_supply_taking_current_back_on_a_slow_ramp_is_refused():
    t, vbat, ivbat, nodes = window()
    ivbat = np.where(t > 1.316, 2e-3, ivbat)
    with pytest.raises(MeasureError, match="supply absorbs 0.002 A at 1.317 s"):
        measure.physical(t, vbat, ivbat, nodes)


def test_back_current_floor():
    t, vbat, ivbat, nodes = window()
    measure.physical(t, vbat, np.where(t > 1.3, 90e-9, ivbat), nodes)
    with pytest.raises(MeasureError, match="absorbs"):
        measure.physical(t, vbat, np.where(t > 1.3, 110e-9, ivbat), nodes)


def test_coupling_current_of_a_fast_fall_passes():
    measure.physical(*fall(13e-12))


def tail(charge, tau):
    """A 1 V/us fall with 13 pF of coupling, then charge returned over tau after VBAT settles."""
    t, vbat, ivbat, nodes = fall(13e-12)
    after = t > 4.7e-6
    ivbat = np.where(after, charge / tau * np.exp(-(t - 4.7e-6) / tau), ivbat)
    return t, vbat, ivbat, nodes


def test_charge_returned_after_the_fall_passes():
    # a 0.4 pF node 2 V above VBAT, returning through 5 MOhm
    measure.physical(*tail(0.8e-12, 2e-6))


def test_more_charge_than_the_fall_released_is_refused():
    with pytest.raises(MeasureError, match="absorbs"):
        measure.physical(*tail(60e-12, 2e-6))


def test_twice_the_bound_on_a_fast_fall_is_refused():
    with pytest.raises(MeasureError, match="20 pF can have released"):
        measure.physical(*fall(40e-12))


def test_back_current_on_a_rise_is_refused():
    t, vbat, ivbat, nodes = fall(13e-12)
    with pytest.raises(MeasureError, match="absorbs"):
        measure.physical(t, vbat[::-1], ivbat, nodes)


def test_false_state_is_refused():
    # RST, FILT and supply current of the false state seen on the 1 V/s fall at ff_hot and 27 C,
    # typed in at five points around the 1.834 V where it set in
    wave = measure.read_wrdata(CASES / "false_state.txt", ["vbat", "rst", "ivbat", "filt"])
    with pytest.raises(MeasureError, match="rst is at -0.84 V at 1.316 s"):
        measure.physical(wave["time"], wave["vbat"], wave["ivbat"], {"rst": wave["rst"], "filt": wave["filt"]})
    with pytest.raises(MeasureError, match="filt is at 21 V at 1.316 s"):
        measure.physical(wave["time"], wave["vbat"], wave["ivbat"], {"filt": wave["filt"]})
    with pytest.raises(MeasureError, match="absorbs 0.0023 A"):
        measure.physical(wave["time"], wave["vbat"], wave["ivbat"], {"vbat": wave["vbat"]})


@pytest.mark.parametrize("defect", ["no nodes", "not a dict", "none", "nan", "text", "unequal", "backwards",
                                    "negative bound"])
def test_broken_input_is_refused(defect):
    t, vbat, ivbat, nodes = window()
    bound = {}
    if defect == "no nodes":
        nodes = {}
    elif defect == "not a dict":
        nodes = [nodes["rst"]]
    elif defect == "none":
        nodes["rst"] = None
    elif defect == "nan":
        ivbat = ivbat.copy()
        ivbat[7] = np.nan
    elif defect == "text":
        nodes["rst"] = ["0.0"] * (t.size - 1) + ["2,1"]
    elif defect == "unequal":
        vbat = vbat[:-1]
    elif defect == "backwards":
        t = t.copy()
        t[9] = t[3]
    else:
        bound = {"capacitance": -20e-12}
    with pytest.raises(MeasureError):
        measure.physical(t, vbat, ivbat, nodes, **bound)


# nets that a bench watches

def watched(cells):
    sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
    import die
    return die.watched_nets(cells)


def test_watched_nets_of_the_macro():
    root = Path(__file__).parent.parent / "ip"
    cells = "".join((root / f"{cell}.spice").read_text()
                    for cell in ["detector", "trim_array", "hysteresis", "glitch_filter", "output_driver"])
    vectors = watched(cells)
    for net in ["ta", "tb", "ha", "hb", "trip", "filt", "hys"]:
        assert f"v(xdut.{net})" in vectors
    assert "v(xdut.rst)" not in vectors and "v(xdut.vbat)" not in vectors
    assert len(vectors) == len(set(vectors))


def test_watched_nets_follow_poly_resistors():
    cells = """
.subckt glitch_filter TRIP FILT VSS
Xr1 TRIP f1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xr2 f1 FILT VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100 $ two segments
.ends glitch_filter
.subckt output_driver VBAT VSS FILT RST HYS
Xa VBAT h1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
Xb h1 FEED VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* Xc FEED hidden VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xd RST DRIVE SINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends output_driver
"""
    vectors = watched(cells)
    assert "v(xdut.xfilter.f1)" in vectors
    assert "v(xdut.xdriver.feed)" in vectors
    assert "v(xdut.xdriver.h1)" not in vectors
    for net in ["xfilter.trip", "xfilter.filt", "xdriver.hidden", "xdriver.sink", "xdriver.drive", "xdriver.vbat"]:
        assert f"v(xdut.{net})" not in vectors
