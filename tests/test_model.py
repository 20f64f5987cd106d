import json
import math

import numpy as np
import pytest

from vigil import model

# Blocks with closed-form answers: exponential cells whose current falls with TB, a constant
# pull-down, a resistive head, and a sense inverter whose crowbar current is a bump in DET alone.
CELL_CURRENT = 2e-9
CELL_VOLTAGE = 1.6
SLOPE = 0.08
PULLDOWN = 30e-9
FLOOR_SHARE = 0.4
HEAD_RESISTANCE = 1e7
OUTPUT_CONDUCTANCE = 0.2
SENSE_PEAK = 5e-9
SENSE_CENTRE = 0.75
SENSE_WIDTH = 0.03
TEMPCO = 1.5e-3
CAPACITANCE = 40e-15
CHAIN_DELAY = 4e-6


def crowbar(v_det, peak=SENSE_PEAK):
    return peak * np.exp(-0.5 * ((v_det - SENSE_CENTRE) / SENSE_WIDTH) ** 2)


def parameters(slope=SLOPE, tempco=TEMPCO, floor_share=FLOOR_SHARE, output_conductance=OUTPUT_CONDUCTANCE,
               peak=SENSE_PEAK, idle=0.0, sense_tempo=None):
    vbat = np.linspace(1.4, 2.5, 12)
    drop = np.linspace(0.01, 0.8, 80)
    detector_drop = np.linspace(0.05, 0.8, 16)
    v_det = np.linspace(0.2, 1.3, 221)
    v_tb = np.linspace(0.2, 1.3, 12)
    finger_v_ta = np.linspace(1.2, 2.2, 1001)
    temperatures = {}
    for temp in model.TEMPERATURES:
        voltage = CELL_VOLTAGE + tempco * (temp - 27)
        finger = (CELL_CURRENT * np.exp((finger_v_ta[:, None] - voltage) / slope)
                  * (1 - output_conductance * (v_tb[None, :] - 0.7)))
        head = drop[None, :] / HEAD_RESISTANCE * np.ones((vbat.size, 1))
        grid_vbat, grid_drop, grid_det = np.meshgrid(vbat, detector_drop, v_det, indexing="ij")
        sense = crowbar(grid_det, peak)
        if sense_tempo is not None:
            sense = sense * np.exp((grid_vbat - 2.0) / sense_tempo)
        available = grid_drop / HEAD_RESISTANCE - sense
        detector = {}
        for state, current in (("rising", PULLDOWN), ("falling", PULLDOWN * floor_share)):
            detector[state] = {"vbat": vbat.tolist(), "drop": detector_drop.tolist(), "v_det": v_det.tolist(),
                               "pulldown": np.full(grid_vbat.shape, current).tolist(),
                               "available": available.tolist()}
        temperatures[str(temp)] = {
            "detector": detector, "capacitance": CAPACITANCE, "chain_delay": CHAIN_DELAY,
            "head": {"vbat": vbat.tolist(), "drop": drop.tolist(), "current": head.tolist()},
            "finger": {"v_ta": finger_v_ta.tolist(), "v_tb": v_tb.tolist(), "current": finger.tolist(),
                       "idle": np.broadcast_to(-idle * v_tb[None, :], finger.shape).tolist()},
            "slope": {"floor": 25.0, "leg": 30.0}}
    frequency = np.logspace(0, 6, 61)
    return {"format": model.FORMAT, "version": model.VERSION, "corner": {"name": "test"},
            "mismatch": {"cell": 0.03, "head": 0.003, "floor": 0.004, "leg": 0.0035, "sense": 0.017},
            "temperatures": temperatures,
            "noise": {"temp": 27, "frequency": frequency.tolist(), "density": np.full(61, 1e-6).tolist()}}


def balance(code, temp=27, slope=SLOPE, pulldown=PULLDOWN, peak=SENSE_PEAK, conductance=OUTPUT_CONDUCTANCE,
            idle=0.0):
    """VBAT of the balance against DET on a fine grid, from the closed forms."""
    v_det = np.arange(0.5, 1.1, 1e-4)
    cells = pulldown + idle * v_det * (model.CELLS - model.units(code))
    v_ta = (CELL_VOLTAGE + TEMPCO * (temp - 27)
            + slope * np.log(cells / (model.units(code) * CELL_CURRENT * (1 - conductance * (v_det - 0.7)))))
    return v_det, v_ta + HEAD_RESISTANCE * (pulldown + crowbar(v_det, peak))


def expected_trip(code, temp=27, state="rising", share=FLOOR_SHARE, **options):
    """The trip and DET there: the balance's minimum above the crowbar's peak (falling) or its
    maximum between the peak and that minimum (rising)."""
    pulldown = PULLDOWN if state == "rising" else PULLDOWN * share
    v_det, vbat = balance(code, temp, pulldown=pulldown, **options)
    above = np.flatnonzero(v_det >= SENSE_CENTRE)
    index = above[np.argmin(vbat[above])]
    if state == "rising":
        between = above[above <= index]
        index = between[np.argmax(vbat[between])]
    return vbat[index], v_det[index]


@pytest.fixture(scope="module")
def vigil():
    return model.Model(parameters())


def test_units_follow_the_design_groups():
    assert model.units(0) == 7
    assert model.units(9) == 16
    assert model.units(31) == 38
    assert model.enabled(9).sum() == 16
    assert list(np.flatnonzero(model.enabled(2))) == list(range(7)) + [8, 9]
    for code in (-1, 32, 2.0, True):
        with pytest.raises(model.ModelError):
            model.units(code)


@pytest.mark.parametrize("code", [0, 9, 31])
@pytest.mark.parametrize("state", ["rising", "falling"])
def test_trip_is_the_fold_of_the_balance(vigil, code, state):
    assert vigil.static_trip(code, 27, state) == pytest.approx(expected_trip(code, state=state)[0], abs=2e-4)


def test_rising_trip_carries_the_crowbar_and_falling_trip_does_not(vigil):
    # At the rising fold the head carries the crowbar's peak, at the falling one almost nothing
    rising, v_rise = expected_trip(9)
    falling, v_fall = expected_trip(9, state="falling")
    assert v_rise == pytest.approx(SENSE_CENTRE, abs=0.005)
    assert HEAD_RESISTANCE * crowbar(v_fall) < 1e-3
    doubled = model.Model(parameters(peak=2 * SENSE_PEAK))
    extra = ((doubled.static_trip(9, 27) - doubled.static_trip(9, 27, "falling"))
             - (vigil.static_trip(9, 27) - vigil.static_trip(9, 27, "falling")))
    assert extra == pytest.approx(HEAD_RESISTANCE * SENSE_PEAK, rel=0.05)


def test_sense_current_is_interpolated_on_its_logarithm():
    # A crowbar current that grows e-fold in 50 mV of VBAT, read halfway between the 0.1 V steps
    vigil = model.Model(parameters(sense_tempo=0.05))
    blocks = vigil.blocks[27.0]
    vbat = 1.65
    exact = crowbar(SENSE_CENTRE) * math.exp((vbat - 2.0) / 0.05)
    assert blocks.sense("rising", vbat, vbat - 0.3, SENSE_CENTRE) == pytest.approx(exact, rel=1e-3)


def test_idle_cells_take_their_current_from_the_enabled_ones():
    # Disabled cells that take 0.1 nA per volt of TB: the enabled ones make it up, so TA rises
    idle = 1e-10
    drained = model.Model(parameters(idle=idle))
    plain = model.Model(parameters())
    for code in (0, 31):
        shift = drained.static_trip(code, 27, "falling") - plain.static_trip(code, 27, "falling")
        assert shift == pytest.approx(expected_trip(code, state="falling", idle=idle)[0]
                                      - expected_trip(code, state="falling")[0], abs=2e-4)
    assert drained.static_trip(0, 27, "falling") - plain.static_trip(0, 27, "falling") > 5e-3
    assert drained.static_trip(31, 27, "falling") == pytest.approx(plain.static_trip(31, 27, "falling"), abs=1e-5)


def test_step_is_slope_times_log_of_cell_ratio(vigil):
    step = vigil.static_trip(0, 27) - vigil.static_trip(1, 27)
    assert step == pytest.approx(SLOPE * math.log(8 / 7), rel=0.02)


def test_doubled_slope_doubles_the_step():
    doubled = model.Model(parameters(slope=2 * SLOPE))
    step = doubled.static_trip(0, 27) - doubled.static_trip(31, 27)
    assert step == pytest.approx(2 * SLOPE * math.log(38 / 7), rel=0.01)
    assert doubled.static_trip(9, 27) == pytest.approx(expected_trip(9, slope=2 * SLOPE)[0], abs=3e-4)


def test_temperature_coefficient_keeps_its_sign(vigil):
    drift = vigil.static_trip(9, 70) - vigil.static_trip(9, 0)
    assert drift == pytest.approx(70 * TEMPCO, rel=0.01)
    falling = model.Model(parameters(tempco=-TEMPCO))
    assert falling.static_trip(9, 70) - falling.static_trip(9, 0) == pytest.approx(-70 * TEMPCO, rel=0.01)


def test_temperature_between_simulated_points_is_interpolated(vigil):
    assert vigil.static_trip(9, 50) == pytest.approx(expected_trip(9, temp=50)[0], abs=3e-4)
    with pytest.raises(model.ModelError):
        vigil.static_trip(9, 85)


def test_falling_trip_loses_the_leg(vigil):
    hysteresis = vigil.static_trip(9, 27) - vigil.static_trip(9, 27, "falling")
    exact = expected_trip(9)[0] - expected_trip(9, state="falling")[0]
    assert hysteresis == pytest.approx(exact, abs=3e-4)
    assert hysteresis > 0


def test_sensitivities(vigil):
    gains = vigil.sensitivities(9, 27)
    assert gains["cells"] == pytest.approx(1.0, abs=0.02)
    assert gains["head"] == pytest.approx(1.0, abs=0.02)
    assert gains["sense"] == pytest.approx(0.0, abs=0.02)
    # A higher floor threshold lowers the pull-down, so the cells meet it lower
    floor = -SLOPE * 25.0 * FLOOR_SHARE - HEAD_RESISTANCE * PULLDOWN * 25.0 * FLOOR_SHARE
    leg = -SLOPE * 30.0 * (1 - FLOOR_SHARE) - HEAD_RESISTANCE * PULLDOWN * 30.0 * (1 - FLOOR_SHARE)
    assert gains["floor"] == pytest.approx(floor, rel=0.03)
    assert gains["leg"] == pytest.approx(leg, rel=0.03)


def test_sigma_adds_the_groups_in_quadrature(vigil):
    sigma, terms = vigil.sigma(9, 27)
    gains = vigil.sensitivities(9, 27)
    cells = gains["cells"] * 0.03 / math.sqrt(16)
    assert terms["cells"] == pytest.approx(cells, rel=1e-6)
    assert sigma == pytest.approx(math.sqrt(sum(term ** 2 for term in terms.values())), rel=1e-9)
    assert sigma > abs(cells)


def test_drawn_die_moves_the_trip_by_the_mean_cell_shift(vigil):
    cells = np.zeros(model.CELLS)
    cells[model.enabled(9)] = 0.004
    shifted = vigil.static_trip(9, 27, shift=model.Shift(cells=cells))
    assert shifted - vigil.static_trip(9, 27) == pytest.approx(0.004, abs=2e-4)
    # A shift on a cell that is switched off does nothing
    idle = np.zeros(model.CELLS)
    idle[~model.enabled(9)] = 0.05
    assert vigil.static_trip(9, 27, shift=model.Shift(cells=idle)) == pytest.approx(vigil.static_trip(9, 27), abs=1e-6)


def test_lag_grows_with_the_ramp_rate(vigil):
    slow, fast = vigil.lag(9, 27, 1.0), vigil.lag(9, 27, 1e3)
    assert fast == pytest.approx(1e3 * slow, rel=1e-9)
    # The pull-down is flat, so DET is held by the cells' output conductance alone
    _, v_det = expected_trip(9)
    restoring = PULLDOWN * OUTPUT_CONDUCTANCE / (1 - OUTPUT_CONDUCTANCE * (v_det - 0.7))
    assert slow == pytest.approx(CAPACITANCE / restoring + CHAIN_DELAY, rel=0.02)
    assert vigil.trip(9, 27, 1.0) - vigil.static_trip(9, 27) == pytest.approx(slow, rel=1e-9)
    assert vigil.trip(9, 27, 1.0, "falling") < vigil.static_trip(9, 27, "falling")


def test_detector_without_a_fold_is_refused():
    # Cells whose current grows with TB give a balance that falls all the way past the crowbar, so
    # it has no minimum inside the sweeps, and DET has no restoring conductance at the rising trip
    unstable = model.Model(parameters(output_conductance=-0.2))
    with pytest.raises(model.ModelError):
        unstable.static_trip(9, 27, "falling")
    with pytest.raises(model.ModelError):
        unstable.lag(9, 27, 1.0)


def test_noise_integrates_the_density(vigil):
    assert vigil.noise_rms(1.0, 1e4) == pytest.approx(1e-6 * math.sqrt(1e4 - 1), rel=0.01)
    events, sigma = vigil.chatter(0.1, 1.0, 1.0, 1e4)
    assert events == 0.0
    events, sigma = vigil.chatter(3 * sigma, 1.0, 1.0, 1e4)
    assert 0 < events < 1


def test_negative_noise_density_is_refused():
    data = parameters()
    data["noise"]["density"][5] = -1e-7
    with pytest.raises(model.ModelError):
        model.Model(data).noise_rms(1.0, 1e4)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(model.ParameterError):
        model.read(tmp_path / "parameters.json")


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters())[:-200])
    with pytest.raises(model.ParameterError):
        model.read(path)


def test_written_parameters_read_back(tmp_path):
    path = tmp_path / "parameters.json"
    model.write(parameters(), path)
    assert model.read(path).static_trip(9, 27) == pytest.approx(expected_trip(9)[0], abs=2e-4)


@pytest.mark.parametrize("damage", [
    lambda data: data.pop("mismatch"),
    lambda data: data["temperatures"].pop("70"),
    lambda data: data["temperatures"]["27"].pop("finger"),
    lambda data: data["temperatures"]["27"]["head"]["current"][3].pop(),
    lambda data: data["temperatures"]["27"]["detector"]["rising"]["pulldown"][0][0].__setitem__(4, -1e-9),
    lambda data: data["temperatures"]["27"]["finger"]["v_ta"].reverse(),
    lambda data: data["temperatures"]["27"]["detector"]["rising"]["available"][0][0].__setitem__(0, "x"),
    lambda data: data["temperatures"]["27"]["finger"].pop("idle"),
    lambda data: data["temperatures"]["27"]["finger"]["idle"].pop(),
    lambda data: data["temperatures"]["0"].__setitem__("capacitance", float("nan")),
    lambda data: data["temperatures"]["0"].__setitem__("chain_delay", -1.0),
    lambda data: data["mismatch"].__setitem__("cell", "0.03"),
    lambda data: data.__setitem__("version", 99),
    lambda data: data.__setitem__("format", "other"),
])
def test_damaged_parameters_are_refused(damage):
    data = parameters()
    damage(data)
    with pytest.raises(model.ParameterError):
        model.Model(data)
