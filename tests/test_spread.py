import numpy as np
import pytest

from test_model import parameters
from vigil import model, spread, trim

TEMPERATURES = (0, 27, 70)
NAN = float("nan")

# Eight dies: three good, two outside the threshold window, one outside the hysteresis window, one
# outside both, and one beyond the reach whose trips (never measured) would otherwise be the extremes
CODES = [9, 12, 3, 10, 8, 9, 14, -1]
RISING = [[1.990, 2.000, 2.010],
          [1.940, 2.000, 2.060],
          [1.970, 1.995, 2.030],
          [1.990, 2.000, 1.935],
          [2.065, 2.010, 2.020],
          [1.990, 2.000, 2.010],
          [2.070, 2.000, 2.010],
          [1.800, 1.800, 2.300]]
HYSTERESIS = [[0.150, 0.160, 0.170],
              [0.100, 0.150, 0.250],
              [0.140, 0.150, 0.160],
              [0.150, 0.160, 0.170],
              [0.150, 0.160, 0.170],
              [0.120, 0.095, 0.130],
              [0.150, 0.160, 0.256],
              [0.010, 0.010, 0.400]]


def test_yield_counts_each_window():
    verdict = spread.judge(CODES, RISING, HYSTERESIS, TEMPERATURES)
    assert list(np.flatnonzero(~verdict.served)) == [7]
    assert list(np.flatnonzero(~verdict.threshold)) == [3, 4, 6, 7]
    assert list(np.flatnonzero(~verdict.hysteresis)) == [5, 6, 7]
    assert list(np.flatnonzero(verdict.good)) == [0, 1, 2]
    assert verdict.percent(verdict.good) == pytest.approx(37.5)
    assert verdict.percent(verdict.served) == pytest.approx(87.5)
    assert verdict.percent(verdict.threshold) == pytest.approx(50.0)
    assert verdict.percent(verdict.hysteresis) == pytest.approx(62.5)


def test_worst_dies_in_both_orders():
    forward = spread.judge(CODES, RISING, HYSTERESIS, TEMPERATURES).extremes
    backward = spread.judge(CODES[::-1], RISING[::-1], HYSTERESIS[::-1], TEMPERATURES).extremes
    last = len(CODES) - 1
    expected = {"vrise_low": (1.935, 3, 70), "vrise_high": (2.070, 6, 0),
                "hyst_low": (0.095, 5, 27), "hyst_high": (0.256, 6, 70)}
    for name, (value, die, temp) in expected.items():
        assert (forward[name].value, forward[name].die, forward[name].temp) == (pytest.approx(value), die, temp)
        assert (backward[name].value, backward[name].die, backward[name].temp) == (pytest.approx(value), last - die, temp)


def test_missing_value_is_not_inside():
    rising = [row[:] for row in RISING]
    rising[0][2] = NAN
    verdict = spread.judge(CODES, rising, HYSTERESIS, TEMPERATURES)
    assert list(np.flatnonzero(verdict.good)) == [1, 2]
    assert verdict.served[0] and verdict.hysteresis[0]


def test_figures_print_the_yield_and_its_parts():
    lines = spread.figures(spread.judge(CODES, RISING, HYSTERESIS, TEMPERATURES))
    values = dict(line.split(" = ") for line in lines if not line.startswith("note:"))
    assert float(values["yield"]) == 37.5
    assert float(values["yield_served"]) == 87.5
    assert float(values["yield_threshold"]) == 50.0
    assert float(values["yield_hysteresis"]) == 62.5
    assert float(values["yield_vrise_low"]) == 1.935
    assert float(values["yield_hyst_low"]) == 95.0
    assert float(values["yield_hyst_high"]) == 256.0


@pytest.mark.parametrize("codes, rising, hysteresis", [
    ([], [], []),
    (CODES[:-1], RISING, HYSTERESIS),
    (CODES, [row[:2] for row in RISING], HYSTERESIS),
    (CODES, RISING, None),
    (CODES, [["x", 2.0, 2.0]] + RISING[1:], HYSTERESIS),
    (CODES, RISING, [[float("inf"), 0.1, 0.1]] + HYSTERESIS[1:]),
    ([9.0] * len(CODES), RISING, HYSTERESIS),
    (None, RISING, HYSTERESIS),
])
def test_garbled_dies_are_refused(codes, rising, hysteresis):
    with pytest.raises(spread.YieldError):
        spread.judge(codes, rising, hysteresis, TEMPERATURES)


# Model dies placed by hand: a head shift moves the trip one for one at every temperature and in
# both directions, so a die can be put a chosen residual away from the trim target at a chosen code.
# The 1.35 mV/K coefficient lifts every trimmed trip by 58 mV at 70 C, so a residual above 2 mV fails.
TEMPCO = 1.35e-3


@pytest.fixture(scope="module")
def synthetic():
    # A crowbar of 1 nA adds 10 mV to every die's hysteresis, which keeps the leg's share in charge
    vigil = model.Model(parameters(tempco=TEMPCO, output_conductance=0.2, floor_share=0.6, peak=1e-9))
    table = np.array([vigil.trip(code, 27, spread.RATE) for code in range(trim.CODES)])
    return vigil, table


def placed_dies(vigil, table):
    nominal = trim.nominal(table)
    leg = 0.03
    untrimmed_leg = vigil.static_trip(nominal, 27, shift=model.Shift(leg=leg)) + vigil.lag(nominal, 27, spread.RATE)
    heads = [2.000 - table[9],
             1.997 - table[4],
             2.004 - table[2],
             2.000 - untrimmed_leg,
             2.190 - table[nominal],
             1.800 - table[nominal]]
    legs = [0, 0, 0, leg, 0, 0]
    count = len(heads)
    return model.Shift(cells=np.zeros((count, model.CELLS)), head=np.array(heads), floor=np.zeros(count),
                       leg=np.array(legs, dtype=float), sense=np.zeros(count))


def test_model_dies_after_trim(synthetic):
    vigil, table = synthetic
    population = spread.trimmed(vigil, placed_dies(vigil, table), table)
    assert list(population.codes[[0, 1, 2, 4, 5]]) == [9, 4, 2, -1, -1]
    assert population.rising[:3, 1] == pytest.approx([2.000, 1.997, 2.004], abs=2e-5)
    assert population.rising[0, 2] - population.rising[0, 1] == pytest.approx(43 * TEMPCO, rel=0.02)
    assert population.hysteresis[0, 1] == pytest.approx(vigil.trip(9, 27) - vigil.trip(9, 27, state="falling"), abs=2e-5)
    assert population.hysteresis[3, 1] < 0.1
    assert np.all(np.isnan(population.rising[4:]))

    verdict = population.verdict()
    assert list(np.flatnonzero(verdict.served)) == [0, 1, 2, 3]
    assert list(np.flatnonzero(verdict.threshold)) == [0, 1, 3]
    assert list(np.flatnonzero(verdict.hysteresis)) == [0, 1, 2]
    assert verdict.percent(verdict.good) == pytest.approx(100 / 3)
    assert verdict.extremes["vrise_high"].die == 2
    assert verdict.extremes["hyst_low"].die == 3


def test_model_dies_in_reverse_order(synthetic):
    vigil, table = synthetic
    shift = placed_dies(vigil, table)
    reverse = model.Shift(cells=shift.cells[::-1], head=shift.head[::-1], floor=shift.floor[::-1],
                          leg=shift.leg[::-1], sense=shift.sense[::-1])
    verdict = spread.trimmed(vigil, reverse, table).verdict()
    assert list(np.flatnonzero(verdict.good)) == [4, 5]
    assert verdict.extremes["vrise_high"].die == 3
    assert verdict.extremes["hyst_low"].die == 2


def test_draw_is_fixed_by_its_seed(synthetic):
    vigil, _ = synthetic
    first, second = spread.draw(vigil, 5), spread.draw(vigil, 5)
    assert np.array_equal(first.cells, second.cells) and np.array_equal(first.leg, second.leg)
    assert not np.array_equal(first.head, spread.draw(vigil, 5, seed=spread.SEED + 1).head)


def test_short_step_table_is_refused(synthetic):
    vigil, table = synthetic
    with pytest.raises(trim.TableError):
        spread.trimmed(vigil, placed_dies(vigil, table), table[:-1])


def test_missing_parameters_are_refused(tmp_path):
    with pytest.raises(model.ParameterError):
        spread.main([str(tmp_path / "parameters.json"), "--samples", "10"])
