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
VERSION = 2

# Search for the fold of the DET balance, in V of DET: the nominal scan, each die's steps, and how
# far each die's window reaches beyond its code's crowbar peak and falling fold
SCAN = 0.01
STEP = 0.02
MARGIN = 0.04
# The sense current is the difference of two currents of tens of nA, so below about a pA it is
# rounding. It is held at this floor there, which keeps its logarithm finite.
SENSE_FLOOR = 1e-12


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
        self.flat = np.ascontiguousarray(values).ravel()
        self.even = len(self.axes) == 2 and all(np.allclose(np.diff(axis), axis[1] - axis[0], rtol=1e-6, atol=0)
                                                 for axis in self.axes)

    def __call__(self, *points):
        if len(points) != len(self.axes):
            raise ModelError(f"{self.name} takes {len(self.axes)} coordinates")
        if self.even:
            return self._even(*points)
        points = np.broadcast_arrays(*[np.asarray(point, dtype=float) for point in points])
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

    def _even(self, first, second):
        """The same interpolation on two evenly spaced axes, with the cell found by division. The
        cell sums of many dies spend most of the model's time here."""
        indices, weights = [], []
        for number, (axis, point) in enumerate(zip(self.axes, (first, second))):
            point = np.asarray(point, dtype=float)
            if point.size and (point.min() < axis[0] - 1e-12 or point.max() > axis[-1] + 1e-12):
                raise ModelError(f"{self.name}: coordinate {number} outside {axis[0]:g} to {axis[-1]:g}"
                                 f" ({np.min(point):.4g} to {np.max(point):.4g})")
            position = (point - axis[0]) * ((axis.size - 1) / (axis[-1] - axis[0]))
            index = np.maximum(np.minimum(position.astype(np.intp), axis.size - 2), 0)
            indices.append(index)
            weights.append(position - index)
        (row, column), (down, across) = indices, weights
        values = self.flat
        corner = row * self.axes[1].size + column
        low = values.take(corner)
        low = low + (values.take(corner + 1) - low) * across
        corner += self.axes[1].size
        high = values.take(corner)
        high = high + (values.take(corner + 1) - high) * across
        result = low + (high - low) * down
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

    finger(v_ta, v_tb)           current of one enabled unit cell from TA to TB
    idle(v_ta, v_tb)             current of one disabled unit cell from TA to TB
    head(vbat, drop)             current of the resistor and native diode from VBAT into TA, drop = VBAT - TA
    pulldown[state](vbat, v_det) current out of DET, with the hysteresis leg (rising) or without
    sensing[state](vbat, drop, v_det)    current that the sense inverter takes from TA

    The detector was swept with TA held at drop below VBAT, on the head's own grid, so the sense
    current is the head's current less what reached the held TA, at the same grid points.
    """

    temp: float
    finger: Table
    idle: Table
    head: Table
    pulldown: dict
    sensing: dict
    capacitance: float
    chain_delay: float
    slope: dict

    def sense(self, state, vbat, v_ta, v_det):
        """Current that the sense inverter takes from TA, with DET held."""
        return self.sensing[state](vbat, vbat - v_ta, v_det)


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
        tables = {"pulldown": {}, "sensing": {}}
        for state in ("rising", "falling"):
            table = _field(detector, state, where)
            axes = [_field(table, name, f"{where}, detector {state}") for name in ("vbat", "drop", "v_det")]
            available = Table(f"available {state} at {temp:g} C", axes, _field(table, "available", where))
            vbat, drop, v_det = available.axes
            # The crowbar current rises and falls exponentially with TA and DET, so it is interpolated
            # on its logarithm: across the 0.1 V steps of VBAT a linear interpolation overstated it twofold
            sense = head(vbat[:, None, None], drop[None, :, None]) - available.values
            tables["sensing"][state] = Table(f"sense {state} at {temp:g} C", available.axes,
                                             np.maximum(sense, SENSE_FLOOR), log=True)
            # DET's own current does not depend on TA, so the pull-down is read at the first drop
            pulldown = _array(f"{where}: detector {state} pulldown", _field(table, "pulldown", where), 3)
            if pulldown.shape != available.values.shape:
                raise ParameterError(f"{where}: detector {state} pulldown has shape {pulldown.shape}")
            tables["pulldown"][state] = Table(f"pulldown {state} at {temp:g} C", [vbat, v_det],
                                              pulldown[:, 0, :], log=True)
        slope = _field(data, "slope", where)
        axes = [_field(finger, "v_ta", where), _field(finger, "v_tb", where)]
        return Blocks(
            temp=temp,
            finger=Table(f"finger at {temp:g} C", axes, _field(finger, "current", where)),
            idle=Table(f"idle finger at {temp:g} C", axes, _field(finger, "idle", where)),
            head=head, pulldown=tables["pulldown"], sensing=tables["sensing"],
            capacitance=_number(f"{where}: capacitance", _field(data, "capacitance", where)),
            chain_delay=_number(f"{where}: chain_delay", _field(data, "chain_delay", where)),
            slope={name: _number(f"{where}: slope {name}", _field(slope, name, where)) for name in ("floor", "leg")})

    # Trip equation

    def static_trip(self, code, temp, state="rising", shift=None):
        """VBAT at which the DET balance folds, on a slow ramp.

        With DET held at v_det, the enabled cells carry the pull-down's current into DET, and the
        head carries the cells' and the sense inverter's current from VBAT down to TA:

            sum over enabled cells of finger(v_ta - d_cell, v_det) = pulldown(v_det)
            head(vbat - d_head, vbat - d_head - v_ta) = cells + sense(v_ta - d_sense, v_det)

        which gives the balance VBAT(v_det). The sense inverter's crowbar current passes through the
        head, so VBAT(v_det) has a hump where the inverter switches. On a rising ramp DET follows
        the balance upwards until its maximum past the hump and then jumps, and on a falling ramp it
        follows it downwards until its minimum above the hump. Those two extremes are the trips.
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
        dies = _Dies(codes, shift)
        where = f"{state}, code {codes[0]}{' and others' if count > 1 else ''}, {blocks.temp:g} C"
        low, high = self._det_range(blocks)

        # Each code's nominal die over the whole swept DET
        scan = np.arange(math.ceil(low / SCAN - 1e-9), math.floor(high / SCAN + 1e-9) + 1) * SCAN
        nominal = {}
        for code in sorted(set(codes)):
            die = _Dies([code], Shift())
            vbat, v_ta = self._balance(blocks, state, die, scan[None, :])
            current = self._sense(blocks, state, die, vbat, v_ta, scan[None, :])
            peak, fold, _ = _folds(state, vbat, current)
            lowest = _folds("falling", vbat, current)[1]
            if not (0 < fold[0] < scan.size - 1 and np.isfinite(vbat[0, fold[0] - 1:fold[0] + 2]).all()):
                raise ModelError(f"the DET balance has no {'maximum' if state == 'rising' else 'minimum'} "
                                 f"inside the swept DET ({state}, code {code}, {blocks.temp:g} C)")
            nominal[code] = (scan[peak[0]], scan[fold[0]], scan[lowest[0]], vbat[0], v_ta[0])

        # Every die from below its code's crowbar peak to past its falling fold, started from the
        # nominal balance. A die whose trip sits on the edge of that window is searched again with
        # the window moved by half its width.
        starts = np.array([nominal[code][0] - MARGIN for code in codes])
        steps = int(math.ceil(max(nominal[code][2] - nominal[code][0] for code in set(codes)) / STEP
                              + 2 * MARGIN / STEP)) + 1
        v_det = np.zeros((count, steps))
        vbat, v_ta = np.zeros((count, steps)), np.zeros((count, steps))
        pick = np.zeros(count, dtype=int)
        pending = np.arange(count)
        for _ in range(4):
            subset = dies.take(pending)
            window = np.clip(starts[pending, None] + np.arange(steps)[None, :] * STEP, low, high)
            guess = [(np.interp(row, scan, nominal[code][3]), np.interp(row, scan, nominal[code][4]))
                     for row, code in zip(window, subset.codes)]
            # The window only has to find the extreme, so it takes at most four passes (about 1 mV);
            # the parabolas below settle to 2 uV
            part = self._balance(blocks, state, subset, window, np.array([g[0] for g in guess]) + subset.head,
                                 np.array([g[1] for g in guess]), tolerance=5e-5, passes=4)
            current = self._sense(blocks, state, subset, *part, window)
            _, chosen, known = _folds(state, part[0], current)
            if not known.all():
                bad = pending[int(np.argmin(known))]
                raise ModelError(f"no balance of DET inside the sweeps for die {bad} (code {codes[bad]}, {where})")
            v_det[pending], vbat[pending], v_ta[pending], pick[pending] = window, part[0], part[1], chosen
            at = window[np.arange(pending.size), chosen]
            # A trip beside a point without a balance is the edge of the sweeps, not a fold
            beside = np.isfinite(part[0][np.arange(pending.size), np.clip(chosen - 1, 0, steps - 1)]) & \
                np.isfinite(part[0][np.arange(pending.size), np.clip(chosen + 1, 0, steps - 1)])
            if not beside.all():
                bad = pending[int(np.argmin(beside))]
                raise ModelError(f"the fold of the DET balance of die {bad} (code {codes[bad]}) meets the edge "
                                 f"of the sweeps ({where})")
            edge = ((chosen == 0) & (at > low)) | ((chosen == steps - 1) & (at < high))
            if not edge.any():
                break
            starts[pending[edge]] += np.where(chosen[edge] == 0, -1, 1) * (steps // 2) * STEP
            pending = pending[edge]
        else:
            bad = int(pending[0])
            raise ModelError(f"the fold of the DET balance of die {bad} (code {codes[bad]}) leaves the swept "
                             f"DET ({where})")

        # Parabolas through the extreme and two neighbours, at half a step and then at an eighth of
        # one, place the fold between the steps. Each keeps its vertex only where it is better.
        rows = np.arange(count)
        sign = 1.0 if state == "rising" else -1.0
        best_vbat, best_v_ta, best_v_det = vbat[rows, pick], v_ta[rows, pick], v_det[rows, pick]
        for width in (STEP / 2, STEP / 8):
            points = np.clip(best_v_det[:, None] + np.array([-width, 0.0, width])[None, :], low, high)
            around, around_ta = self._balance(blocks, state, dies, points, np.repeat(best_vbat[:, None], 3, axis=1),
                                              np.repeat(best_v_ta[:, None], 3, axis=1))
            before, middle, after = (sign * around[:, column] for column in range(3))
            curvature = before - 2 * middle + after
            with np.errstate(divide="ignore", invalid="ignore"):
                offset = np.where(curvature < 0, 0.5 * (before - after) / curvature, 0.0)
            offset = np.where(np.isfinite(offset), np.clip(offset, -1, 1), 0.0)
            vertex = np.clip(best_v_det + offset * width, low, high)
            found, found_ta = self._balance(blocks, state, dies, vertex[:, None], best_vbat[:, None], best_v_ta[:, None])
            found, found_ta = found[:, 0], found_ta[:, 0]
            better = np.isfinite(found) & (sign * found >= sign * best_vbat)
            best_vbat = np.where(better, found, best_vbat)
            best_v_ta = np.where(better, found_ta, best_v_ta)
            best_v_det = np.where(better, vertex, best_v_det)
        return best_vbat, best_v_ta, best_v_det

    @staticmethod
    def _det_range(blocks):
        """DET range that both the detector and the finger sweeps hold."""
        v_det = blocks.pulldown["rising"].axes[1]
        v_tb = blocks.finger.axes[1]
        return max(v_det[0], v_tb[0]), min(v_det[-1], v_tb[-1])

    @staticmethod
    def _pulldown(blocks, state, dies, vbat, v_det):
        total = blocks.pulldown[state](vbat, v_det)
        floor = np.exp(-blocks.slope["floor"] * dies.floor)
        if state == "falling":
            return total * floor
        base = blocks.pulldown["falling"](vbat, v_det)
        return base * floor + (total - base) * np.exp(-blocks.slope["leg"] * dies.leg)

    @staticmethod
    def _cells(blocks, dies, v_ta, v_det):
        """Current of the enabled cells with their shifts, and of the disabled ones, into TB. Dies
        with the same code are taken together, so that only their enabled cells are evaluated."""
        v_ta, v_det = np.broadcast_arrays(v_ta, v_det)
        total = dies.idle * blocks.idle(v_ta, v_det)
        for rows, shifts in dies.groups:
            shifted = v_ta[rows, :, None] - shifts[:, None, :]
            total[rows] += np.sum(blocks.finger(shifted, np.broadcast_to(v_det[rows, :, None], shifted.shape)), axis=-1)
        return total

    @staticmethod
    def _sense(blocks, state, dies, vbat, v_ta, v_det):
        """Sense current at each balance, zero where there is none."""
        sensed = blocks.sensing[state].axes
        known = np.isfinite(vbat)
        held = np.clip(np.where(known, vbat, sensed[0][0]), sensed[0][0], sensed[0][-1])
        drop = np.clip(held - np.where(known, v_ta, held - sensed[1][0]) + dies.sense, sensed[1][0], sensed[1][-1])
        return np.where(known, blocks.sensing[state](held, drop, v_det), 0.0)

    def _balance(self, blocks, state, dies, v_det, vbat=None, v_ta=None, tolerance=2e-6, passes=8):
        """VBAT and TA of the balance with DET held at v_det (one row per die), NaN where the
        sweeps hold no solution. The blocks depend on VBAT only through bodies and switch gates,
        so a few passes of a fixed point from vbat settle it to within tolerance (V)."""
        v_det = np.broadcast_to(np.asarray(v_det, dtype=float), (dies.count, np.shape(v_det)[-1]))
        vbats, drops = blocks.head.axes
        pulled = blocks.pulldown[state].axes[0]
        v_ta_axis = blocks.finger.axes[0]
        margin = np.maximum(dies.margin[:, None], np.abs(dies.sense))
        low_ta = np.broadcast_to(v_ta_axis[0] + margin, v_det.shape)
        high_ta = np.broadcast_to(v_ta_axis[-1] - margin, v_det.shape)

        vbat = np.full(v_det.shape, 0.5 * (pulled[0] + pulled[-1])) if vbat is None else np.array(vbat, dtype=float)
        vbat = np.where(np.isfinite(vbat), vbat, 0.5 * (pulled[0] + pulled[-1]))
        guess = None if v_ta is None else np.where(np.isfinite(v_ta), v_ta, np.nan)
        for _ in range(passes):
            held = np.clip(np.where(np.isfinite(vbat), vbat, 0.5 * (pulled[0] + pulled[-1])), pulled[0], pulled[-1])
            target = np.log(self._pulldown(blocks, state, dies, held, v_det))

            def balance(v):
                return np.log(np.maximum(self._cells(blocks, dies, v, v_det), 1e-30)) - target

            # The cells' log current is nearly straight near the last TA, so a narrow bracket there
            # takes few steps, and only the dies that leave it are searched over the whole sweep
            v_ta = np.full(v_det.shape, np.nan)
            if guess is not None:
                near = np.isfinite(guess)
                v_ta = _root(balance, np.where(near, np.maximum(guess - 0.03, low_ta), low_ta),
                             np.where(near, np.minimum(guess + 0.03, high_ta), low_ta), residual=5 * tolerance)
            lost = ~np.isfinite(v_ta)
            if lost.any():
                v_ta = np.where(lost, _root(balance, low_ta, np.where(lost, high_ta, low_ta), residual=5 * tolerance), v_ta)
            known = np.isfinite(v_ta)
            guess = np.where(known, v_ta, np.nan)
            v_ta = np.where(known, v_ta, low_ta)
            current = self._cells(blocks, dies, v_ta, v_det) + self._sense(blocks, state, dies, held, v_ta, v_det)
            low = np.maximum(vbats[0], v_ta + drops[0])
            high = np.maximum(low, np.minimum(vbats[-1], v_ta + drops[-1]))
            shifted = _bisect(lambda v: blocks.head(v, v - v_ta) - current, low, high, tolerance / 2)
            known &= np.isfinite(shifted) & (shifted + dies.head >= pulled[0]) & (shifted + dies.head <= pulled[-1])
            # A balance beyond the head's sweep goes on from the sweep's end, so that a pass started
            # far away can still come back into it
            beyond = blocks.head(low, low - v_ta) > current
            shifted = np.where(np.isfinite(shifted), shifted, np.where(beyond, low, high))
            previous, vbat = vbat, shifted + dies.head
            if np.max(np.abs(vbat - previous)) < tolerance:
                break
        return np.where(known, vbat, np.nan), np.where(known, v_ta, np.nan)

    def lag(self, code, temp, rate, state="rising"):
        """How far VBAT moves past the static trip on a ramp of rate V/s before RST responds.

        DET follows with its time constant C_DET / g, where g is the net conductance of the
        pull-down and the cells at DET, and the filter and driver add their delay.
        """
        blocks = self._nearest(temp)
        vbat, v_ta, v_det = self._solve(blocks, [code], state, Shift())
        n = units(code)
        step = 5e-3
        conductance = ((blocks.pulldown[state](vbat, v_det + step) - blocks.pulldown[state](vbat, v_det - step))
                       - n * (blocks.finger(v_ta, v_det + step) - blocks.finger(v_ta, v_det - step))) / (2 * step)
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


class _Dies:
    """Threshold shifts of a batch of dies, one row each, with the cells that their codes enable."""

    def __init__(self, codes, shift):
        self.codes = list(codes)
        self.count = len(codes)
        self.mask = np.array([enabled(code) for code in codes])
        cells = np.broadcast_to(np.asarray(shift.cells, dtype=float), (self.count, CELLS))
        self.cells = np.where(self.mask, cells, 0.0)
        self.idle = (CELLS - self.mask.sum(axis=1))[:, None]
        self.head, self.floor, self.leg, self.sense = (
            np.broadcast_to(np.asarray(value, dtype=float), (self.count,))[:, None]
            for value in (shift.head, shift.floor, shift.leg, shift.sense))
        # The shifted cells must stay inside the finger's sweep
        self.margin = np.max(np.abs(self.cells), axis=1)
        codes = np.asarray(codes)
        self.groups = [(np.flatnonzero(codes == code), self.cells[codes == code][:, enabled(int(code))])
                       for code in np.unique(codes)]

    def take(self, rows):
        return _Dies([self.codes[row] for row in rows],
                     Shift(cells=self.cells[rows], head=self.head[rows, 0], floor=self.floor[rows, 0],
                           leg=self.leg[rows, 0], sense=self.sense[rows, 0]))


def _folds(state, vbat, current):
    """Indices along each row of the balance VBAT(v_det): the crowbar's peak, and the trip there,
    the minimum above the peak (falling) or the maximum between the peak and that minimum
    (rising). Also whether each row has a balance at all."""
    known = np.isfinite(vbat)
    columns = np.arange(vbat.shape[1])[None, :]
    peak = np.argmax(np.where(known, current, -np.inf), axis=1)
    above = known & (columns >= peak[:, None])
    low = np.argmin(np.where(above, vbat, np.inf), axis=1)
    if state == "falling":
        return peak, low, known.any(axis=1)
    between = above & (columns <= low[:, None])
    return peak, np.argmax(np.where(between, vbat, -np.inf), axis=1), known.any(axis=1)


def _root(function, low, high, tolerance=1e-6, residual=1e-5):
    """Roots of an increasing or decreasing function between low and high, element by element, by
    false position with the Illinois step, NaN where it does not change sign there. It stops when
    the bracket is narrower than tolerance or the function is within residual of zero."""
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    f_low, f_high = function(low), function(high)
    found = np.isfinite(f_low) & np.isfinite(f_high) & (f_low * f_high <= 0)
    f_low, f_high = np.where(found, f_low, -1.0), np.where(found, f_high, 1.0)
    estimate = np.where(np.abs(f_low) < np.abs(f_high), low, high)
    side = np.zeros(low.shape)
    for _ in range(60):
        if np.all(~found | (high - low < tolerance) | (np.minimum(np.abs(f_low), np.abs(f_high)) < residual)):
            break
        with np.errstate(divide="ignore", invalid="ignore"):
            middle = np.where(f_high != f_low, high - f_high * (high - low) / (f_high - f_low), 0.5 * (low + high))
        middle = np.where((middle > low) & (middle < high), middle, 0.5 * (low + high))
        f_middle = function(middle)
        upper = (f_middle > 0) == (f_high > 0)
        high, f_high = np.where(upper, middle, high), np.where(upper, f_middle, f_high)
        low, f_low = np.where(upper, low, middle), np.where(upper, f_low, f_middle)
        # A side kept twice in a row has its value halved, so that both ends converge
        f_low = np.where(upper & (side > 0), 0.5 * f_low, f_low)
        f_high = np.where(~upper & (side < 0), 0.5 * f_high, f_high)
        side = np.where(upper, 1.0, -1.0)
        estimate = middle
    return np.where(found, estimate, np.nan)


def _bisect(function, low, high, tolerance=1e-6):
    """Roots of an increasing or decreasing function between low and high, element by element,
    NaN where it does not change sign there."""
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    f_low, f_high = function(low), function(high)
    found = np.isfinite(f_low) & np.isfinite(f_high) & (f_low * f_high <= 0)
    width = np.max(high - low, initial=0.0)
    for _ in range(max(1, math.ceil(math.log2(max(width, tolerance) / tolerance)))):
        middle = (low + high) / 2
        f_middle = function(middle)
        same = (f_middle > 0) == (f_low > 0)
        low, f_low = np.where(same, middle, low), np.where(same, f_middle, f_low)
        high = np.where(same, high, middle)
    return np.where(found, (low + high) / 2, np.nan)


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
