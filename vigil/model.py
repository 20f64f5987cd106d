"""VIGIL threshold model: the trip is the VBAT at which the trimmed pull-up meets the pull-down."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# Trim array as designed: seven base cells, then groups of 1, 2, 4, 8 and 16 fingers
BASE = 7
GROUPS = (1, 2, 4, 8, 16)
CELLS = BASE + sum(GROUPS)
CODES = 2 ** len(GROUPS)

TEMPERATURES = (0, 27, 70)
FORMAT = "vigil-model-parameters"
VERSION = 1


class ParameterError(ValueError):
    pass


class ModelError(ValueError):
    pass


def units(code):
    """Unit cells that conduct at a trim code: the base and every enabled group."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ModelError(f"trim code {code!r} is not an integer from 0 to {CODES - 1}")
    return BASE + sum(size for bit, size in enumerate(GROUPS) if code >> bit & 1)


def enabled(code):
    """Mask over the CELLS unit cells (base first, then the groups in bit order) that conduct."""
    units(code)
    mask = [True] * BASE
    for bit, size in enumerate(GROUPS):
        mask += [bool(code >> bit & 1)] * size
    return np.array(mask)


# Tables from the block simulations

class Table:
    """Values on a rectangular grid, interpolated linearly along each axis. Currents are held as
    their logarithm where they vary exponentially, so that the interpolation follows them."""

    def __init__(self, name, axes, values, log=False):
        self.name = name
        self.axes = []
        for number, axis in enumerate(axes):
            axis = _array(f"{name} axis {number}", axis, 1)
            if axis.size < 2 or np.any(np.diff(axis) <= 0):
                raise ParameterError(f"{name}: axis {number} must rise strictly with two points or more")
            self.axes.append(axis)
        values = _array(name, values, len(self.axes))
        shape = tuple(axis.size for axis in self.axes)
        if values.shape != shape:
            raise ParameterError(f"{name}: values have shape {values.shape}, the axes {shape}")
        if log:
            if np.any(values <= 0):
                raise ParameterError(f"{name}: a current that must be positive is not")
            values = np.log(values)
        self.log = log
        self.values = values

    def __call__(self, *points):
        points = np.broadcast_arrays(*[np.asarray(point, dtype=float) for point in points])
        if len(points) != len(self.axes):
            raise ModelError(f"{self.name} takes {len(self.axes)} coordinates")
        indices, weights = [], []
        for axis, point, number in zip(self.axes, points, range(len(points))):
            if np.any(point < axis[0] - 1e-12) or np.any(point > axis[-1] + 1e-12):
                raise ModelError(f"{self.name}: coordinate {number} outside {axis[0]:g} to {axis[-1]:g}"
                                 f" ({np.min(point):.4g} to {np.max(point):.4g})")
            index = np.clip(np.searchsorted(axis, point) - 1, 0, axis.size - 2)
            indices.append(index)
            weights.append((point - axis[index]) / (axis[index + 1] - axis[index]))

        result = np.zeros(points[0].shape)
        for corner in range(2 ** len(self.axes)):
            weight = np.ones(points[0].shape)
            where = []
            for number in range(len(self.axes)):
                upper = corner >> number & 1
                weight = weight * (weights[number] if upper else 1 - weights[number])
                where.append(indices[number] + upper)
            result = result + weight * self.values[tuple(where)]
        return np.exp(result) if self.log else result


def _array(name, values, dimensions):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} is not a numeric array") from None
    if array.ndim != dimensions:
        raise ParameterError(f"{name} must have {dimensions} dimensions, not {array.ndim}")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} holds a non-finite value")
    return array


def _number(name, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ParameterError(f"{name} must be positive: {value!r}")
    return float(value)


def _field(data, key, where):
    if not isinstance(data, dict) or key not in data:
        raise ParameterError(f"{where} has no '{key}'")
    return data[key]


@dataclass
class Blocks:
    """The blocks at one temperature, each a function of its terminal voltages.

    finger(v_ta, v_tb)           one unit cell's current from TA to TB
    head(vbat, drop)             current of the resistor and native diode from VBAT into TA, drop = VBAT - TA
    pulldown(state, vbat, v_det) current out of DET, with the hysteresis leg (rising) or without
    sense(state, vbat, drop, v_det)      current that the sense inverter takes from TA
    output(state, vbat, drop, v_det)     the detector's TRIP output

    The detector was swept with TA held at drop below VBAT, on the head's own grid, so the sense
    current is the head's current less what reached the held TA, at the same grid points.
    """

    temp: float
    finger: Table
    head: Table
    pulldown: dict
    sensing: dict
    output: dict
    capacitance: float
    chain_delay: float
    slope: dict

    def sense(self, state, vbat, v_ta, v_det):
        """Current that the sense inverter takes from TA, with DET held."""
        return self.sensing[state](vbat, vbat - v_ta, v_det)

    def switch(self, state, vbat, v_ta):
        """DET at which TRIP crosses half of VBAT, for each v_ta."""
        table = self.output[state]
        v_det = table.axes[2]
        vbat, v_ta = np.broadcast_arrays(np.asarray(vbat, float), np.asarray(v_ta, float))
        grid = table(vbat[..., None], vbat[..., None] - v_ta[..., None], v_det) - vbat[..., None] / 2
        rising = (grid[..., :-1] < 0) & (grid[..., 1:] >= 0)
        index = np.argmax(rising, axis=-1)
        low = np.take_along_axis(grid, index[..., None], -1)[..., 0]
        high = np.take_along_axis(grid, index[..., None] + 1, -1)[..., 0]
        point = v_det[index] + (v_det[index + 1] - v_det[index]) * (-low) / (high - low)
        return np.where(rising.any(axis=-1), point, np.nan)

    def span(self, state, vbat):
        """For each VBAT, the v_ta range over which the sense inverter switches inside the sweeps."""
        vbat = np.asarray(vbat, dtype=float)
        v_ta = vbat[:, None] - self.output[state].axes[1][::-1][None, :]
        v_sw = self.switch(state, vbat[:, None], v_ta)
        valid = (np.isfinite(v_sw) & (v_ta >= self.finger.axes[0][0]) & (v_ta <= self.finger.axes[0][-1])
                 & (v_sw >= self.finger.axes[1][0]) & (v_sw <= self.finger.axes[1][-1]))
        if not np.all(valid.any(axis=1)):
            raise ModelError(f"TRIP does not switch inside the swept DET at VBAT = "
                             f"{float(vbat[~valid.any(axis=1)][0]):.3f} V")
        first = np.argmax(valid, axis=1)
        last = valid.shape[1] - 1 - np.argmax(valid[:, ::-1], axis=1)
        rows = np.arange(vbat.size)
        return v_ta[rows, first], v_ta[rows, last]


@dataclass
class Shift:
    """Threshold shifts of the devices, in V (mismatch), for one die or, as arrays, for many.
    Cells are ordered as in enabled()."""

    cells: np.ndarray = field(default_factory=lambda: np.zeros(CELLS))
    head: float = 0.0
    floor: float = 0.0
    leg: float = 0.0
    sense: float = 0.0


class Model:
    """The threshold model with its parameters from one corner's block simulations."""

    def __init__(self, parameters):
        data = parameters
        if _field(data, "format", "parameters") != FORMAT:
            raise ParameterError(f"parameters are not {FORMAT}")
        if _field(data, "version", "parameters") != VERSION:
            raise ParameterError(f"parameters have version {data['version']!r}, the model reads {VERSION}")
        self.corner = _field(data, "corner", "parameters")
        self.mismatch = {name: _number(f"mismatch {name}", _field(_field(data, "mismatch", "parameters"), name, "mismatch"))
                         for name in ("cell", "head", "floor", "leg", "sense")}
        temps = _field(data, "temperatures", "parameters")
        if not isinstance(temps, dict):
            raise ParameterError("temperatures must be a table by temperature")
        self.blocks = {}
        for key, block in temps.items():
            try:
                temp = float(key)
            except ValueError:
                raise ParameterError(f"temperature '{key}' is not a number") from None
            self.blocks[temp] = self._blocks(temp, block)
        missing = [temp for temp in TEMPERATURES if float(temp) not in self.blocks]
        if missing:
            raise ParameterError(f"no block simulations at {missing} C")
        noise = data.get("noise")
        self.noise = None if noise is None else {
            "temp": _number("noise temp", _field(noise, "temp", "noise"), positive=False),
            "frequency": _array("noise frequency", _field(noise, "frequency", "noise"), 1),
            "density": _array("noise density", _field(noise, "density", "noise"), 1)}

    @staticmethod
    def _blocks(temp, data):
        where = f"block simulations at {temp:g} C"
        finger = _field(data, "finger", where)
        head = _field(data, "head", where)
        detector = _field(data, "detector", where)
        head = Table(f"head at {temp:g} C", [_field(head, "vbat", where), _field(head, "drop", where)],
                     _field(head, "current", where))
        tables = {"pulldown": {}, "sensing": {}, "output": {}}
        for state in ("rising", "falling"):
            table = _field(detector, state, where)
            axes = [_field(table, name, f"{where}, detector {state}") for name in ("vbat", "drop", "v_det")]
            output = Table(f"output {state} at {temp:g} C", axes, _field(table, "output", where))
            available = Table(f"available {state} at {temp:g} C", axes, _field(table, "available", where))
            vbat, drop, v_det = output.axes
            tables["output"][state] = output
            tables["sensing"][state] = Table(f"sense {state} at {temp:g} C", output.axes,
                                             head(vbat[:, None, None], drop[None, :, None]) - available.values)
            # DET's own current does not depend on TA, so the pull-down is read at the first drop
            pulldown = _array(f"{where}: detector {state} pulldown", _field(table, "pulldown", where), 3)
            if pulldown.shape != available.values.shape:
                raise ParameterError(f"{where}: detector {state} pulldown has shape {pulldown.shape}")
            tables["pulldown"][state] = Table(f"pulldown {state} at {temp:g} C", [vbat, v_det],
                                              pulldown[:, 0, :], log=True)
        slope = _field(data, "slope", where)
        return Blocks(
            temp=temp,
            finger=Table(f"finger at {temp:g} C", [_field(finger, "v_ta", where), _field(finger, "v_tb", where)],
                         _field(finger, "current", where)),
            head=head, pulldown=tables["pulldown"], sensing=tables["sensing"], output=tables["output"],
            capacitance=_number(f"{where}: capacitance", _field(data, "capacitance", where)),
            chain_delay=_number(f"{where}: chain_delay", _field(data, "chain_delay", where)),
            slope={name: _number(f"{where}: slope {name}", _field(slope, name, where)) for name in ("floor", "leg")})

    # Trip equation

    def static_trip(self, code, temp, state="rising", shift=None):
        """VBAT at which DET reaches the sense inverter's switching point, on a slow ramp.

        At the trip the cells' current into DET equals the pull-down's, with DET at the switching
        point of the sense inverter (whose source is TA), and the head carries the cells' and the
        sense inverter's current from VBAT down to TA:

            sum over enabled cells of finger(v_ta - d_cell, v_sw) = pulldown(v_sw)
            head(vbat - d_head, vbat - d_head - v_ta) = cells + sense(v_ta - d_sense, v_sw)

        A temperature between the simulated ones is interpolated linearly on the trip.
        """
        return float(self.static_trips([code], temp, state, shift)[0])

    def static_trips(self, codes, temp, state="rising", shift=None):
        """static_trip of many dies at once, one code each. The fields of shift are arrays with one
        row per die, or scalars for all."""
        temp = float(temp)
        known = sorted(self.blocks)
        if temp in self.blocks:
            return self._trips(self.blocks[temp], codes, state, shift or Shift())
        if not known[0] < temp < known[-1]:
            raise ModelError(f"temperature {temp:g} C is outside the simulated {known[0]:g} to {known[-1]:g} C")
        upper = next(t for t in known if t > temp)
        lower = max(t for t in known if t < temp)
        low = self._trips(self.blocks[lower], codes, state, shift or Shift())
        high = self._trips(self.blocks[upper], codes, state, shift or Shift())
        return low + (high - low) * (temp - lower) / (upper - lower)

    def _trips(self, blocks, codes, state, shift):
        return self._solve(blocks, codes, state, shift)[0]

    def _solve(self, blocks, codes, state, shift):
        """VBAT, TA and DET at the trip of each die."""
        if state not in ("rising", "falling"):
            raise ModelError(f"state must be rising or falling, not {state!r}")
        codes = list(codes)
        count = len(codes)
        mask = np.array([enabled(code) for code in codes])
        cells = np.where(mask, np.broadcast_to(np.asarray(shift.cells, dtype=float), (count, CELLS)), 0.0)
        head, floor, leg, sense = (np.broadcast_to(np.asarray(value, dtype=float), (count,))
                                   for value in (shift.head, shift.floor, shift.leg, shift.sense))
        where = f"({state}, code {codes[0]}{' and others' if count > 1 else ''}, {blocks.temp:g} C)"

        def pulldown(vbat, v_det):
            total = blocks.pulldown[state](vbat, v_det)
            if state == "falling":
                return total * np.exp(-blocks.slope["floor"] * floor)
            base = blocks.pulldown["falling"](vbat, v_det)
            return (base * np.exp(-blocks.slope["floor"] * floor)
                    + (total - base) * np.exp(-blocks.slope["leg"] * leg))

        def surplus(v_ta, vbat):
            v_sw = blocks.switch(state, vbat, v_ta - sense)
            up = np.sum(blocks.finger(v_ta[:, None] - cells, v_sw[:, None]) * mask, axis=1)
            return up - pulldown(vbat, v_sw), v_sw, up

        # The shifted cells and sense inverter must stay inside the sweeps
        margin = np.maximum(np.max(np.abs(cells), axis=1), np.abs(sense))

        # Fixed point in VBAT: the blocks depend on it only through bodies and switch gates. The
        # sweeps hold TA within a drop range below VBAT, so a die whose cells cannot meet the
        # pull-down in that range first moves its VBAT towards the side where they can.
        vbat = np.full(count, 2.0)
        vbats, drops = blocks.head.axes
        for _ in range(4):
            for _ in range(8):
                low, high = blocks.span(state, vbat)
                low, high = low + margin, high - margin
                below = surplus(low, vbat)[0] > 0
                above = surplus(high, vbat)[0] < 0
                if not (below.any() or above.any()):
                    break
                vbat = np.clip(vbat - 0.1 * below + 0.1 * above, vbats[0], vbats[-1])
            v_ta = _bisect(lambda v: surplus(v, vbat)[0], low, high,
                           f"cells meet the pull-down {where}")
            _, v_sw, up = surplus(v_ta, vbat)
            current = up + blocks.sense(state, vbat, v_ta - sense, v_sw)
            low = np.maximum(vbats[0], v_ta + drops[0])
            high = np.minimum(vbats[-1], v_ta + drops[-1])
            shifted = _bisect(lambda v: blocks.head(v, v - v_ta) - current, low, high,
                              f"head carries the trip current {where}")
            vbat = shifted + head
        return vbat, v_ta, v_sw

    def lag(self, code, temp, rate, state="rising"):
        """How far VBAT moves past the static trip on a ramp of rate V/s before RST responds.

        DET follows with its time constant C_DET / g, where g is the net conductance of the
        pull-down and the cells at DET, and the filter and driver add their delay.
        """
        blocks = self._nearest(temp)
        vbat, v_ta, v_sw = self._solve(blocks, [code], state, Shift())
        n = units(code)
        step = 5e-3
        conductance = ((blocks.pulldown[state](vbat, v_sw + step) - blocks.pulldown[state](vbat, v_sw - step))
                       - n * (blocks.finger(v_ta, v_sw + step) - blocks.finger(v_ta, v_sw - step))) / (2 * step)
        conductance = float(conductance[0])
        if conductance <= 0:
            raise ModelError(f"DET has no restoring conductance at the trip ({conductance:.3g} S)")
        return abs(rate) * (blocks.capacitance / conductance + blocks.chain_delay)

    def trip(self, code, temp, rate=1.0, state="rising", shift=None):
        """Trip on a ramp of rate V/s: the static trip moved by the lag in the ramp's direction."""
        static = self.static_trip(code, temp, state, shift)
        lag = self.lag(code, temp, rate, state)
        return static + lag if state == "rising" else static - lag

    def _nearest(self, temp):
        return self.blocks[min(self.blocks, key=lambda known: abs(known - float(temp)))]

    # Mismatch

    def sensitivities(self, code, temp):
        """dV_trip / dV_th of each device group, by a 1 mV step of the model."""
        base = self.static_trip(code, temp)
        step = 1e-3
        cells = np.where(enabled(code), step, 0.0)
        shifts = {"cells": Shift(cells=cells), "head": Shift(head=step), "floor": Shift(floor=step),
                  "leg": Shift(leg=step), "sense": Shift(sense=step)}
        return {name: (self.static_trip(code, temp, shift=shift) - base) / step for name, shift in shifts.items()}

    def sigma(self, code, temp):
        """Trip sigma from the kit's threshold mismatch, propagated through the model. The cells'
        shifts average over the enabled cells, so their share falls as one over the root of their number."""
        gains = self.sensitivities(code, temp)
        sigmas = dict(self.mismatch, cells=self.mismatch["cell"] / math.sqrt(units(code)))
        terms = {name: gains[name] * sigmas[name] for name in gains}
        return math.sqrt(sum(term ** 2 for term in terms.values())), terms

    def draw(self, generator, count=None):
        """Threshold shifts of one die, or of count dies, drawn from the kit's mismatch."""
        size = None if count is None else (count,)
        return Shift(cells=generator.normal(0.0, self.mismatch["cell"], (CELLS,) if count is None else (count, CELLS)),
                     head=generator.normal(0.0, self.mismatch["head"], size),
                     floor=generator.normal(0.0, self.mismatch["floor"], size),
                     leg=generator.normal(0.0, self.mismatch["leg"], size),
                     sense=generator.normal(0.0, self.mismatch["sense"], size))

    # Noise

    def noise_rms(self, low=1.0, high=None):
        """Threshold noise referred to VBAT, in V rms from low to high Hz (an estimate from .noise:
        ngspice's devices are silent in transient). high defaults to the filter's bandwidth."""
        if self.noise is None:
            raise ModelError("the parameters hold no noise analysis")
        frequency, density = self.noise["frequency"], self.noise["density"]
        if np.any(density < 0):
            raise ModelError("the noise density is negative somewhere, so the analysis cannot be used")
        high = high if high is not None else self._bandwidth()
        inside = (frequency >= low) & (frequency <= high)
        if inside.sum() < 2:
            raise ModelError(f"the noise analysis has fewer than two points from {low:g} to {high:g} Hz")
        return math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside]))

    def _bandwidth(self):
        """The filter and driver's bandwidth at the noise analysis's temperature, in Hz."""
        return 1 / (2 * math.pi * self._nearest(self.noise["temp"]).chain_delay)

    def chatter(self, hysteresis, rate=1.0, low=1.0, high=None):
        """Expected extra RST edges on one ramp of rate V/s through the trip.

        After the rising trip the falling threshold lies the hysteresis below, and VBAT moves away
        from it at the ramp rate, so noise must make an excursion of at least the hysteresis. By
        Rice's formula a Gaussian noise of rms sigma and bandwidth B crosses a level a at
        B / sqrt(3) * exp(-a^2 / (2 sigma^2)) per second, and the ramp lets that level grow as r t.
        """
        sigma = self.noise_rms(low, high)
        high = high if high is not None else self._bandwidth()
        exponent = -hysteresis ** 2 / (2 * sigma ** 2)
        if exponent < -700:
            return 0.0, sigma
        crossing = high / math.sqrt(3) * math.exp(exponent)
        return crossing * sigma ** 2 / (hysteresis * abs(rate)), sigma


def _bisect(function, low, high, what, tolerance=1e-6):
    """Roots of an increasing or decreasing function between low and high, element by element."""
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    f_low, f_high = function(low), function(high)
    if not (np.all(np.isfinite(f_low)) and np.all(np.isfinite(f_high)) and np.all(f_low * f_high <= 0)):
        bad = int(np.argmax(~(np.isfinite(f_low) & np.isfinite(f_high) & (f_low * f_high <= 0))))
        raise ModelError(f"no solution where the {what}: no sign change from "
                         f"{np.ravel(low)[bad]:g} to {np.ravel(high)[bad]:g} V")
    while np.max(high - low) > tolerance:
        middle = (low + high) / 2
        f_middle = function(middle)
        same = (f_middle > 0) == (f_low > 0)
        low, f_low = np.where(same, middle, low), np.where(same, f_middle, f_low)
        high = np.where(same, high, middle)
    return (low + high) / 2


def read(path):
    """The model from a parameter file written by the model bench."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"parameter file {path} does not exist")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"parameter file {path} is not valid JSON: {error}") from None
    return Model(data)


def write(data, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data))
