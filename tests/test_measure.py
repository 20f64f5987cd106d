from pathlib import Path

import numpy as np
import pytest

from vigil import measure
from vigil.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def ramp(knots_t, knots_v, step):
    """Piecewise-linear VBAT through the knots, sampled every step seconds."""
    time = np.arange(0, knots_t[-1] + step / 2, step)
    return time, np.interp(time, knots_t, knots_v)


def comparator(vbat, releases, assertions):
    """RST of a die that releases at each rising threshold in turn and asserts at each falling one."""
    rst = np.empty_like(vbat)
    high, rise, fall = True, 0, 0
    for k, v in enumerate(vbat):
        going_up = k > 0 and v > vbat[k - 1]
        if high and rise < len(releases) and going_up and v >= releases[rise]:
            high, rise = False, rise + 1
        elif not high and fall < len(assertions) and not going_up and v <= assertions[fall]:
            high, fall = True, fall + 1
        rst[k] = v if high else 0.0
    return rst


def early_release():
    rows = np.loadtxt(CASES / "rst_early_release.csv", delimiter=",", comments="#", skiprows=2)
    return rows[:, 0], rows[:, 1], rows[:, 2]


# input checks shared by every measurement

GOOD_T = np.linspace(0, 1, 11)
GOOD_V = np.linspace(0, 3, 11)


@pytest.mark.parametrize("call", [
    lambda t, v: measure.crossings(t, v, 1.0, "rise"),
    lambda t, v: measure.rst_edges(t, v, v),
    lambda t, v: measure.trip_rise(t, v, v),
    lambda t, v: measure.trip_fall(t, v, v),
    lambda t, v: measure.tracking_error(t, v, v, 2.0),
    lambda t, v: measure.held_error(t, v, v),
    lambda t, v: measure.assert_delay(t, v, v, 0.5),
    lambda t, v: measure.peak_current(t, v, 0.0, 1.0),
])
@pytest.mark.parametrize("defect", ["none", "empty", "short", "unequal", "nan", "inf", "backwards",
                                    "text", "frozen"])
def test_bad_waveforms_are_refused(call, defect):
    t, v = GOOD_T.copy(), GOOD_V.copy()
    if defect == "none":
        v = None
    elif defect == "empty":
        t, v = np.array([]), np.array([])
    elif defect == "short":
        t, v = t[:1], v[:1]
    elif defect == "unequal":
        v = v[:-1]
    elif defect == "nan":
        v[4] = np.nan
    elif defect == "inf":
        t[-1] = np.inf
    elif defect == "backwards":
        t[6] = t[4]
    elif defect == "text":
        v = ["0.1"] * 10 + ["1,2"]
    else:
        t = np.zeros_like(t)
    with pytest.raises(MeasureError):
        call(t, v)


def test_measure_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)


# wrdata

def test_wrdata_pairs_are_split_by_name():
    data = measure.read_wrdata(CASES / "wrdata_pair.txt", ["vbat", "rst"])
    assert set(data) == {"time", "vbat", "rst"}
    assert np.allclose(data["time"], [0, 1e-6, 2e-6, 3e-6])
    assert np.allclose(data["vbat"], [0, 1.0, 2.0, 3.0])
    assert np.allclose(data["rst"], [0, 0.95, 1.8, 0.02])


@pytest.fixture
def pair_lines():
    return (CASES / "wrdata_pair.txt").read_text().splitlines()


@pytest.mark.parametrize("defect", ["garbled", "nan", "columns", "one row", "scale", "empty"])
def test_broken_wrdata_is_refused(tmp_path, pair_lines, defect):
    lines = list(pair_lines)
    if defect == "garbled":
        lines[2] = lines[2].replace("1.8000000000e+00", "1.8000000000e+0O")
    elif defect == "nan":
        lines[2] = lines[2].replace("1.8000000000e+00", "nan")
    elif defect == "columns":
        lines[1] = " ".join(lines[1].split()[:3])
    elif defect == "one row":
        lines = lines[:1]
    elif defect == "scale":
        lines[3] = lines[3].replace("3.0000000000e-06  2.0", "3.5000000000e-06  2.0")
    else:
        lines = []
    path = tmp_path / "broken.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["vbat", "rst"])


def test_wrdata_with_the_wrong_vector_count_is_refused():
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(CASES / "wrdata_pair.txt", ["vbat"])
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(CASES / "wrdata_pair.txt", ["vbat", "rst", "filt"])


def test_missing_wrdata_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        measure.read_wrdata(tmp_path / "none.txt", ["vbat"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_pair.txt", [])
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_pair.txt", ["time", "rst"])


# crossings

def test_crossings_of_a_triangle_between_samples():
    t = np.linspace(0, 10, 101)
    y = np.minimum(t, 10 - t)
    assert measure.crossings(t, y, 2.55, "rise") == pytest.approx([2.55])
    assert measure.crossings(t, y, 2.55, "fall") == pytest.approx([7.45])


def test_crossings_of_a_sine_in_order():
    t = np.linspace(0, 2, 4001)
    y = np.sin(2 * np.pi * t)
    assert measure.crossings(t, y, 0.5, "rise") == pytest.approx([1 / 12, 1 + 1 / 12], abs=1e-6)
    assert measure.crossings(t, y, 0.5, "fall") == pytest.approx([5 / 12, 1 + 5 / 12], abs=1e-6)


def test_crossings_against_a_moving_level():
    t = np.linspace(0, 10, 11)
    y = np.full_like(t, 1.0)
    level = 0.3 * t
    assert measure.crossings(t, y, level, "fall") == pytest.approx([10 / 3])
    with pytest.raises(MeasureError):
        measure.crossings(t, y, level, "rise")


def test_crossings_refuse_bad_requests():
    t = np.linspace(0, 1, 5)
    with pytest.raises(MeasureError, match="never"):
        measure.crossings(t, t, 2.0, "rise")
    with pytest.raises(MeasureError, match="direction"):
        measure.crossings(t, t, 0.5, "up")
    with pytest.raises(MeasureError):
        measure.crossings(t, t, np.ones(4), "rise")
    with pytest.raises(MeasureError):
        measure.crossings(t, t, None, "rise")
    with pytest.raises(MeasureError):
        measure.crossings(t, t, "half", "rise")


# RST edges

def cycle():
    """VBAT 0 to 3.3 V, down to 1.0 V and up again at 1 V/ms, with a 2.00/1.84 V window."""
    t, vbat = ramp([0, 3.3e-3, 5.6e-3, 7.9e-3], [0, 3.3, 1.0, 3.3], 1e-6)
    return t, vbat, comparator(vbat, [2.0, 2.0], [1.84])


def test_edges_of_a_clean_cycle():
    t, vbat, rst = cycle()
    assert measure.rst_edges(t, vbat, rst) == 3


def test_noise_inside_the_band_is_not_an_edge():
    t, vbat, rst = cycle()
    low = rst < 0.3 * vbat
    wiggle = 0.5 * vbat * (1 + 0.3 * np.sin(np.arange(t.size)))
    noisy = np.where(low & (t > 3.5e-3) & (t < 4.0e-3), wiggle, rst)
    assert measure.rst_edges(t, vbat, noisy) == 3


def test_glitch_through_both_levels_counts_twice():
    t, vbat, rst = cycle()
    glitch = (t > 3.6e-3) & (t < 3.61e-3)
    rst = np.where(glitch, vbat, rst)
    assert measure.rst_edges(t, vbat, rst) == 5


def test_edges_below_vmin_are_ignored():
    t, vbat, rst = cycle()
    chatter = (vbat < 0.85) & (np.arange(t.size) % 7 == 0)
    rst = np.where(chatter, 0.0, rst)
    assert measure.rst_edges(t, vbat, rst) == 3
    assert measure.rst_edges(t, vbat, rst, vmin=0.5) > 3


def test_undefined_start_takes_the_first_defined_state():
    t, vbat = ramp([0, 3.3e-3], [0, 3.3], 1e-6)
    rst = np.where(vbat < 1.2, 0.5 * vbat, np.where(vbat < 2.0, vbat, 0.0))
    assert measure.rst_edges(t, vbat, rst) == 1
    low_start = np.where(vbat < 1.2, 0.5 * vbat, np.where(vbat < 1.5, 0.0, vbat))
    assert measure.rst_edges(t, vbat, low_start) == 1


def test_edges_need_a_powered_and_defined_rst():
    t, vbat = ramp([0, 1e-3], [0, 0.8], 1e-6)
    with pytest.raises(MeasureError, match="never reaches"):
        measure.rst_edges(t, vbat, vbat)
    t, vbat = ramp([0, 1e-3], [0, 3.0], 1e-6)
    with pytest.raises(MeasureError, match="logic level"):
        measure.rst_edges(t, vbat, 0.5 * vbat)


# trip points

def window_ramps(releases, assertions):
    """From 1.5 V up to 2.5 V, down to 1.5 V, and again, at 1 V/s sampled every 50 us."""
    t, vbat = ramp([0, 1, 2, 3, 4], [1.5, 2.5, 1.5, 2.5, 1.5], 50e-6)
    return t, vbat, comparator(vbat, releases, assertions)


@pytest.mark.parametrize("releases,assertions", [
    ([2.003, 2.041], [1.841, 1.802]),
    ([2.041, 2.003], [1.802, 1.841]),
])
def test_first_release_and_assertion(releases, assertions):
    t, vbat, rst = window_ramps(releases, assertions)
    assert measure.trip_rise(t, vbat, rst) == pytest.approx(releases[0], abs=1e-4)
    assert measure.trip_fall(t, vbat, rst) == pytest.approx(assertions[0], abs=1e-4)


def test_power_up_from_zero_ignores_the_start():
    t, vbat = ramp([0, 1, 2], [0, 2.5, 1.5], 50e-6)
    rst = comparator(vbat, [2.012], [1.851])
    # RST dips under VBAT/2 while VBAT is still below 0.9 V, which must not read as a release
    early = (vbat > 0.3) & (vbat < 0.5) & (t < 1)
    rst[early] = 0.3 * vbat[early]
    assert measure.trip_rise(t, vbat, rst) == pytest.approx(2.012, abs=1e-4)
    assert measure.trip_fall(t, vbat, rst) == pytest.approx(1.851, abs=1e-4)


def test_fall_on_a_falling_vbat_is_not_a_release():
    t, vbat = ramp([0, 1, 2, 3], [2.5, 1.5, 2.5, 1.5], 50e-6)
    rst = np.where((t > 0.3) & (t < 0.4), 0.0, vbat)
    rst = np.where(t > 1.0, comparator(vbat, [2.007], [1.833]), rst)
    assert measure.trip_rise(t, vbat, rst) == pytest.approx(2.007, abs=1e-4)
    assert measure.trip_fall(t, vbat, rst) == pytest.approx(1.833, abs=1e-4)


def test_trend_turns_only_past_the_tolerance():
    t, vbat = ramp([0, 1, 1.5, 2.5, 3], [1.5, 2.5, 2.5, 1.5, 1.5], 1e-3)
    dip = (t > 0.5) & (t < 0.502)
    vbat = np.where(dip, vbat - 0.004, vbat)
    direction = measure.trend(vbat)
    assert np.all(direction[(t > 0.011) & (t <= 1.5)] == 1)
    assert np.all(direction[t > 1.5] == -1)
    assert np.all(direction[t < 0.009] == 0)


def test_release_during_a_supply_dip_is_still_on_the_rise():
    # a release current through the source impedance pulls VBAT down 3 mV as RST falls
    t, vbat = ramp([0, 1, 2], [1.5, 2.5, 1.5], 50e-6)
    rst = comparator(vbat, [2.004], [1.846])
    released = np.argmax(rst < 0.5 * vbat)
    vbat = vbat.copy()
    vbat[released:released + 40] -= 0.003
    rst = np.where(rst > 0, vbat, 0.0)
    # VBAT falls across the crossing sample itself, and the crossing sits halfway into the dip
    assert vbat[released] < vbat[released - 1]
    assert measure.trip_rise(t, vbat, rst) == pytest.approx(2.004 - 0.0015, abs=2e-4)
    assert measure.trip_fall(t, vbat, rst) == pytest.approx(1.846, abs=1e-4)


def test_release_on_a_flat_top_and_assertion_on_a_flat_bottom():
    t, vbat = ramp([0, 0.5, 1, 1.2, 2], [1.5, 2.02, 2.02, 1.80, 1.80], 50e-6)
    rst = np.where((t > 0.6) & (t < 1.5), 0.0, vbat)
    assert measure.trip_rise(t, vbat, rst) == pytest.approx(2.02)
    assert measure.trip_fall(t, vbat, rst) == pytest.approx(1.80)


def test_release_while_vbat_settles_is_skipped():
    # RST drops while VBAT sits at 2.2 V, asserts at 1.84 V on the way down and releases at 2.01 V
    t, vbat = ramp([0, 0.1, 0.8, 1.8], [2.2, 2.2, 1.5, 2.5], 50e-6)
    high = (t < 0.05) | ((t >= 0.46) & (t < 1.31))
    rst = np.where(high, vbat, 0.0)
    assert measure.trip_rise(t, vbat, rst) == pytest.approx(2.01, abs=1e-4)


def test_missing_release_or_assertion_is_refused():
    t, vbat, rst = window_ramps([], [])
    with pytest.raises(MeasureError, match="never released"):
        measure.trip_rise(t, vbat, rst)
    with pytest.raises(MeasureError, match="never released"):
        measure.trip_fall(t, vbat, rst)
    t, vbat, rst = window_ramps([2.0], [])
    assert measure.trip_rise(t, vbat, rst) == pytest.approx(2.0, abs=1e-4)
    with pytest.raises(MeasureError, match="never asserted"):
        measure.trip_fall(t, vbat, rst)


# tracking

def tracking_ramp(error_percent):
    """VBAT 0 to 3 V at 1 V/us, RST low by error_percent(vbat) until 2.0 V, then released."""
    t, vbat = ramp([0, 3e-6], [0, 3.0], 1e-9)
    rst = vbat * (1 - error_percent(vbat) / 100)
    rst[vbat < 0.5] = 0.0
    rst[vbat > 2.05] = 0.0
    return t, vbat, rst


@pytest.mark.parametrize("first,second", [(3.0, 7.0), (7.0, 3.0)])
def test_tracking_takes_the_worst(first, second):
    t, vbat, rst = tracking_ramp(lambda v: np.where(v < 1.4, first, second))
    assert measure.tracking_error(t, vbat, rst, 2.0) == pytest.approx(7.0, abs=1e-6)


def test_rst_above_vbat_counts_by_magnitude():
    t, vbat, rst = tracking_ramp(lambda v: np.where(v < 1.4, -4.0, 3.0))
    assert measure.tracking_error(t, vbat, rst, 2.0) == pytest.approx(4.0, abs=1e-6)
    t, vbat, rst = tracking_ramp(lambda v: np.where(v < 1.4, -2.0, 5.0))
    assert measure.tracking_error(t, vbat, rst, 2.0) == pytest.approx(5.0, abs=1e-6)


def test_tracking_window_is_v_start_to_v_end():
    t, vbat, rst = tracking_ramp(lambda v: np.full_like(v, 2.5))
    assert measure.tracking_error(t, vbat, rst, 2.0) == pytest.approx(2.5, abs=1e-6)
    # moving the end past the release brings the released RST into the window
    assert measure.tracking_error(t, vbat, rst, 2.2) == pytest.approx(100.0)
    assert measure.tracking_error(t, vbat, rst, 2.0, v_start=0.4) == pytest.approx(100.0)


def test_early_release_fails_tracking():
    t, vbat, rst = early_release()
    assert measure.tracking_error(t, vbat, rst, 2.0) == pytest.approx(100.0)
    assert measure.tracking_error(t, vbat, rst, 2.0) > 10.0


def test_tracking_uses_the_first_complete_passage():
    t, vbat = ramp([0, 1e-3, 2e-3, 3e-3, 4e-3], [0, 1.5, 0.5, 2.5, 0.0], 1e-6)
    first_ramp = t < 2e-3
    rst = np.where(first_ramp, 0.9 * vbat, 0.97 * vbat)
    rst[vbat > 2.1] = 0.0
    assert measure.tracking_error(t, vbat, rst, 2.0) == pytest.approx(3.0, abs=1e-6)


def test_tracking_needs_vbat_to_reach_v_end():
    t, vbat = ramp([0, 1e-3], [0, 1.9], 1e-6)
    with pytest.raises(MeasureError, match="never rises"):
        measure.tracking_error(t, vbat, vbat, 2.0)


def test_tracking_needs_two_samples_in_the_window():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    vbat = np.array([0.0, 1.0, 2.5, 3.0])
    with pytest.raises(MeasureError, match="at least 2"):
        measure.tracking_error(t, vbat, vbat, 2.0)


def test_tracking_refuses_an_empty_window():
    t, vbat = ramp([0, 1e-3], [0, 3.0], 1e-6)
    with pytest.raises(MeasureError):
        measure.tracking_error(t, vbat, vbat, 0.8)
    with pytest.raises(MeasureError):
        measure.tracking_error(t, vbat, vbat, None)


# power-up that holds below the rising threshold

def plateau(release_at=None, level=1.95):
    """VBAT 0 to level at 1 V/ms and held 5 ms, RST 2 % under VBAT, released at release_at."""
    t, vbat = ramp([0, level * 1e-3, level * 1e-3 + 5e-3], [0, level, level], 1e-6)
    rst = 0.98 * vbat
    if release_at is not None:
        rst[t >= release_at] = 0.0
    return t, vbat, rst


def test_held_error_reads_the_whole_hold():
    t, vbat, rst = plateau()
    assert measure.held_error(t, vbat, rst) == pytest.approx(2.0, abs=1e-6)
    # a release at the end of the hold counts, however late
    t, vbat, rst = plateau(release_at=6.9e-3)
    assert measure.held_error(t, vbat, rst) == pytest.approx(100.0)


def test_held_error_starts_at_v_start():
    t, vbat, rst = plateau()
    rst[vbat < 0.85] = 0.0
    assert measure.held_error(t, vbat, rst) == pytest.approx(2.0, abs=1e-6)
    assert measure.held_error(t, vbat, rst, v_start=0.8) == pytest.approx(100.0)


def test_held_error_refuses_a_second_power_up():
    t, vbat = ramp([0, 2e-3, 3e-3, 5e-3], [0, 2.0, 0.5, 2.0], 1e-6)
    with pytest.raises(MeasureError, match="not one power-up"):
        measure.held_error(t, vbat, vbat)


@pytest.mark.parametrize("v_start", [3.5, 0.0, None])
def test_held_error_refuses_an_empty_window(v_start):
    t, vbat, rst = plateau()
    with pytest.raises(MeasureError):
        measure.held_error(t, vbat, rst, v_start=v_start)


# assertion delay

def falling_step(delay):
    """VBAT steps from 1.94 V to 1.74 V at 1 ms with a 1 us edge, RST rises 2 us wide after delay."""
    t, vbat = ramp([0, 0.2e-3, 1e-3, 1.001e-3, 2e-3], [0, 1.94, 1.94, 1.74, 1.74], 0.1e-6)
    start = 1e-3 + delay
    fraction = np.clip((t - start) / 2e-6, 0, 1)
    rst = vbat * fraction
    # an earlier assertion and release during power-up must be skipped
    rst = np.where((t > 0.1e-3) & (t < 0.5e-3), vbat, rst)
    return t, vbat, rst


@pytest.mark.parametrize("delay", [20e-6, 7e-6])
def test_assertion_delay_after_the_step(delay):
    t, vbat, rst = falling_step(delay)
    # RST reaches half of VBAT halfway through its 2 us edge
    assert measure.assert_delay(t, vbat, rst, 1e-3) == pytest.approx(delay + 1e-6, abs=0.02e-6)


def test_no_assertion_after_the_step_is_refused():
    t, vbat, rst = falling_step(20e-6)
    rst = np.where(t > 0.9e-3, 0.0, rst)
    with pytest.raises(MeasureError, match="never asserted"):
        measure.assert_delay(t, vbat, rst, 1e-3)
    with pytest.raises(MeasureError):
        measure.assert_delay(t, vbat, rst, 5e-3)
    with pytest.raises(MeasureError):
        measure.assert_delay(t, vbat, rst, None)


# peak current

@pytest.mark.parametrize("positive_at,negative_at", [(2e-3, 3e-3), (3e-3, 2e-3)])
def test_peak_current_is_the_largest_magnitude(positive_at, negative_at):
    t = np.linspace(0, 6e-3, 6001)
    i = 1e-9 * np.ones_like(t)
    i[np.argmin(abs(t - positive_at))] = 300e-9
    i[np.argmin(abs(t - negative_at))] = -500e-9
    i[np.argmin(abs(t - 5e-3))] = 1e-6
    assert measure.peak_current(t, i, 1e-3, 4e-3) == pytest.approx(500e-9)
    assert measure.peak_current(t, i, 1e-3, min(positive_at, negative_at) + 0.5e-3) == \
        pytest.approx(300e-9 if positive_at < negative_at else 500e-9)
    assert measure.peak_current(t, i, 0, 6e-3) == pytest.approx(1e-6)


def test_peak_current_window_must_hold_samples():
    t = np.linspace(0, 1e-3, 11)
    i = np.ones_like(t) * 1e-9
    with pytest.raises(MeasureError, match="no samples"):
        measure.peak_current(t, i, 0.31e-3, 0.39e-3)
    with pytest.raises(MeasureError, match="backwards"):
        measure.peak_current(t, i, 0.5e-3, 0.2e-3)
    with pytest.raises(MeasureError):
        measure.peak_current(t, i, None, 0.2e-3)


# average current

def test_average_of_a_ramp_and_a_step():
    t = np.linspace(0, 1, 11)
    assert measure.average(t, t, 0.25, 0.75) == pytest.approx(0.5)
    step = np.where(t < 0.55, 2e-9, 6e-9)
    # 0.3 of the window at 2 nA and 0.1 at 6 nA, with the edge itself 0.1 wide
    assert measure.average(t, step, 0.2, 0.7) == pytest.approx((0.3 * 2 + 0.1 * 4 + 0.1 * 6) / 0.5 * 1e-9)


def test_average_weighs_by_time_not_samples():
    # ngspice samples densely around an edge; the crowded samples must not count more
    t = np.concatenate((np.linspace(0, 0.5, 501), [0.75, 1.0]))
    y = np.where(t < 0.5, 1.0, 3.0)
    assert measure.average(t, y, 0.0, 1.0) == pytest.approx(2.0, abs=2e-3)


@pytest.mark.parametrize("window", [(0.5, 0.5), (0.8, 0.2), (-0.1, 0.5), (0.5, 1.1), (None, 0.5)])
def test_average_window_must_lie_inside(window):
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.average(t, t, *window)


# runts

DIP_RISE = 2.0


def dip_wave(rst_shape, dips=(1,), bottom=0.9):
    """Two dips from 3.3 V to bottom with 1 V/us edges, each 20 us long, 300 us apart, with RST from
    rst_shape(time since the dip's start) in percent of VBAT in the dips listed."""
    edge = (3.3 - bottom) * 1e-6
    knots_t = [0, 50e-6, 50e-6 + edge, 70e-6 + edge, 70e-6 + 2 * edge, 300e-6, 300e-6 + edge, 320e-6 + edge,
               320e-6 + 2 * edge, 600e-6]
    knots_v = [3.3, 3.3, bottom, bottom, 3.3, 3.3, bottom, bottom, 3.3, 3.3]
    t, vbat = ramp(knots_t, knots_v, 0.1e-6)
    percent = np.zeros_like(t)
    for dip in dips:
        inside = (t >= 300e-6 * dip) & (t < 300e-6 * (dip + 1))
        percent[inside] = rst_shape(t[inside] - 300e-6 * dip - 50e-6 * (dip == 0))
    return t, vbat, vbat * percent / 100, [(0, 300e-6), (300e-6, 600e-6)]


def clean_pulse(t):
    # up while VBAT is low, held through the return, released 100 us later
    return np.where((t >= 10e-6) & (t < 130e-6), np.clip((t - 10e-6) / 5e-6, 0, 1) * 100, 0.0)


def runt_pulse(t):
    # the runt of a short dip, 66 % of VBAT for a while
    return np.where((t >= 25e-6) & (t < 40e-6), 66.0, 0.0)


def early_drop(t):
    # full height, but let go before VBAT is back above the rising threshold
    return np.where((t >= 8e-6) & (t < 22e-6), 100.0, 0.0)


def test_runts_of_a_clean_pulse_and_no_pulse():
    t, vbat, rst, windows = dip_wave(clean_pulse)
    assert measure.runts(t, vbat, rst, windows, DIP_RISE) == 0
    t, vbat, rst, windows = dip_wave(lambda t: np.zeros_like(t))
    assert measure.runts(t, vbat, rst, windows, DIP_RISE) == 0


def test_a_runt_counts_once_in_either_dip():
    for dips, count in (((1,), 1), ((0,), 1), ((0, 1), 2)):
        t, vbat, rst, windows = dip_wave(runt_pulse, dips)
        assert measure.runts(t, vbat, rst, windows, DIP_RISE) == count


def test_runts_edges_of_the_levels():
    t, vbat, rst, windows = dip_wave(lambda t: np.where((t > 10e-6) & (t < 40e-6), 9.0, 0.0))
    assert measure.runts(t, vbat, rst, windows, DIP_RISE) == 0
    t, vbat, rst, windows = dip_wave(lambda t: np.where((t > 10e-6) & (t < 40e-6), 89.0, 0.0))
    assert measure.runts(t, vbat, rst, windows, DIP_RISE) == 1


def test_a_release_before_the_return_is_a_runt():
    t, vbat, rst, windows = dip_wave(early_drop)
    assert measure.runts(t, vbat, rst, windows, DIP_RISE) == 1
    # the same pulse judged against a rising threshold that VBAT passes later still fails
    assert measure.runts(t, vbat, rst, windows, 3.0) == 1


def damaged(defect, rst, windows, vbat):
    """RST and the windows with one defect that every event measurement must refuse."""
    if defect == "missing":
        rst = None
    elif defect == "garbled":
        rst = rst.astype(object)
        rst[5] = "0,1"
    elif defect == "no windows":
        windows = []
    elif defect == "empty window":
        windows = [(700e-6, 800e-6)]
    elif defect == "high start":
        rst = vbat.copy()
    return rst, windows


EVENT_DEFECTS = ["missing", "garbled", "no windows", "empty window", "high start"]


@pytest.mark.parametrize("defect", EVENT_DEFECTS + ["no return", "threshold"])
def test_runts_refuse_bad_input(defect):
    t, vbat, rst, windows = dip_wave(clean_pulse)
    rst, windows = damaged(defect, rst, windows, vbat)
    rise = {"no return": 3.5, "threshold": 0.5}.get(defect, DIP_RISE)
    with pytest.raises(MeasureError):
        measure.runts(t, vbat, rst, windows, rise)


# false resets

def reset_pulse(t):
    return np.where((t >= 10e-6) & (t < 150e-6), 100.0, 0.0)


def test_false_resets_count_each_sag_with_a_pulse():
    for sags, count in (((), 0), ((1,), 1), ((0,), 1), ((0, 1), 2)):
        t, vbat, rst, windows = dip_wave(reset_pulse, sags, bottom=1.9)
        assert measure.false_resets(t, vbat, rst, windows) == count


def test_false_resets_edges_of_the_level():
    t, vbat, rst, windows = dip_wave(lambda t: np.where((t > 10e-6) & (t < 20e-6), 9.0, 0.0), bottom=1.9)
    assert measure.false_resets(t, vbat, rst, windows) == 0
    t, vbat, rst, windows = dip_wave(lambda t: np.where((t > 10e-6) & (t < 20e-6), 11.0, 0.0), bottom=1.9)
    assert measure.false_resets(t, vbat, rst, windows) == 1


@pytest.mark.parametrize("defect", EVENT_DEFECTS)
def test_false_resets_refuse_bad_input(defect):
    t, vbat, rst, windows = dip_wave(reset_pulse, bottom=1.9)
    rst, windows = damaged(defect, rst, windows, vbat)
    with pytest.raises(MeasureError):
        measure.false_resets(t, vbat, rst, windows)
