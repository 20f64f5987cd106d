"""Waveform measurements for the command benches."""

from pathlib import Path

import numpy as np


TREND_TOLERANCE = 0.01

# Bounds of a physical waveform
JUNCTION_DROP = 0.75
MACRO_CAPACITANCE = 20e-12
BACK_CURRENT_FLOOR = 100e-9


class MeasureError(ValueError):
    pass


def _waveforms(**named):
    """Check named waveforms for shape and finiteness; return them as float arrays in order."""
    arrays = []
    for name, values in named.items():
        if values is None:
            raise MeasureError(f"waveform {name} is missing")
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise MeasureError(f"waveform {name} is not numeric") from None
        if array.ndim != 1:
            raise MeasureError(f"waveform {name} must be one-dimensional, not shape {array.shape}")
        if array.size == 0:
            raise MeasureError(f"waveform {name} is empty")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"waveform {name} holds NaN or infinite samples")
        arrays.append(array)

    lengths = {name: array.size for name, array in zip(named, arrays)}
    if len(set(lengths.values())) > 1:
        raise MeasureError(f"waveforms differ in length: {lengths}")
    if arrays[0].size < 2:
        raise MeasureError("waveforms need at least two samples")
    return arrays


def _time(t, **named):
    arrays = _waveforms(t=t, **named)
    time = arrays[0]
    # Repeated time points do no harm to the interpolation, so only a step back is refused
    if np.any(np.diff(time) < 0):
        where = int(np.argmax(np.diff(time) < 0))
        raise MeasureError(f"time runs backwards after sample {where} ({time[where]:.6g} s)")
    if time[-1] <= time[0]:
        raise MeasureError("time does not advance")
    return arrays


def _number(name, value):
    if value is None:
        raise MeasureError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} {value!r} is not a number") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def _level(level, size):
    if level is None or np.ndim(level) == 0:
        return np.full(size, _number("crossing level", level))
    (array,) = _waveforms(level=level)
    if array.size != size:
        raise MeasureError(f"level has {array.size} samples, the waveform {size}")
    return array


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: array}, with the scale as 'time'."""
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if "time" in names or len(set(names)) != len(names):
        raise MeasureError(f"vector names must be unique and not 'time': {names}")
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"wrdata file {path} does not exist")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != 2 * len(names):
            raise MeasureError(f"{path}, line {number}: {len(tokens)} columns, expected "
                               f"{2 * len(names)} for {len(names)} vectors")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: non-numeric token in '{line.strip()}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} rows, at least 2 are needed")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds NaN or infinite values")
    scale = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], scale):
            raise MeasureError(f"{path}: scale column {column + 1} differs from column 1")
    result = {"time": scale}
    for index, name in enumerate(names):
        result[name] = table[:, 2 * index + 1]
    return result


def _crossing_indices(y, level, direction):
    difference = y - level
    if direction == "rise":
        return np.flatnonzero((difference[:-1] < 0) & (difference[1:] >= 0))
    if direction == "fall":
        return np.flatnonzero((difference[:-1] > 0) & (difference[1:] <= 0))
    raise MeasureError(f"direction must be 'rise' or 'fall', not {direction!r}")


def _interpolate(t, y, level, indices):
    difference = y - level
    before, after = difference[indices], difference[indices + 1]
    fraction = before / (before - after)
    return t[indices] + fraction * (t[indices + 1] - t[indices])


def crossings(t, y, level, direction):
    """Times at which y crosses level in the given direction, linearly interpolated."""
    t, y = _time(t, y=y)
    level = _level(level, y.size)
    indices = _crossing_indices(y, level, direction)
    if indices.size == 0:
        raise MeasureError(f"signal never crosses the level in direction '{direction}'")
    return _interpolate(t, y, level, indices)


def rst_edges(t, vbat, rst, vmin=0.9):
    """Number of RST logic changes while VBAT is at least vmin."""
    t, vbat, rst = _time(t, vbat=vbat, rst=rst)
    vmin = _number("vmin", vmin)
    powered = vbat >= vmin
    if not np.any(powered):
        raise MeasureError(f"VBAT never reaches {vmin} V")

    # The band between 30% and 70% of VBAT holds the last state
    states = np.where(rst > 0.7 * vbat, 1, np.where(rst < 0.3 * vbat, 0, -1))[powered]
    defined = states[states >= 0]
    if defined.size == 0:
        raise MeasureError("RST never reaches a logic level while VBAT is powered")
    return int(np.count_nonzero(np.diff(defined)))


def _powered(vbat, indices, vmin):
    return np.maximum(vbat[indices], vbat[indices + 1]) >= _number("vmin", vmin)


def trend(vbat, tolerance=TREND_TOLERANCE):
    """Direction of VBAT at every sample: +1 rising, -1 falling, 0 before it first moves.

    A turn is taken only once VBAT has come back by more than the tolerance, so the dip that a
    release current makes across the source impedance does not count as a fall. A flat top stays
    with the rise before it and a flat bottom with the fall.
    """
    (vbat,) = _waveforms(vbat=vbat)
    direction = np.zeros(vbat.size, dtype=int)
    moved = np.flatnonzero(np.abs(vbat - vbat[0]) > tolerance)
    if moved.size == 0:
        return direction
    state = 1 if vbat[moved[0]] > vbat[0] else -1
    start = 0
    for _ in range(vbat.size):
        segment = vbat[start:] * state
        extreme = np.maximum.accumulate(segment)
        turned = np.flatnonzero(segment < extreme - tolerance)
        if turned.size == 0:
            direction[start:] = state
            break
        reached = segment[:turned[0] + 1]
        turn = start + turned[0] - int(np.argmax(reached[::-1]))
        direction[start:turn + 1] = state
        start, state = turn + 1, -state
    direction[:moved[0]] = 0
    return direction


def _release_index(t, vbat, rst, vmin):
    indices = _crossing_indices(rst, vbat / 2, "fall")
    rising = trend(vbat)[indices + 1] > 0
    indices = indices[rising & _powered(vbat, indices, vmin)]
    if indices.size == 0:
        raise MeasureError("RST is never released while VBAT rises")
    return indices[0]


def trip_rise(t, vbat, rst, vmin=0.9):
    """VBAT at the first release of RST (falling through VBAT/2) on a rising VBAT."""
    t, vbat, rst = _time(t, vbat=vbat, rst=rst)

    # Below vmin RST and VBAT/2 both sit near zero, where any wiggle would read as a release
    index = _release_index(t, vbat, rst, vmin)
    time = _interpolate(t, rst, vbat / 2, np.array([index]))[0]
    return float(np.interp(time, t, vbat))


def trip_fall(t, vbat, rst, vmin=0.9):
    """VBAT at the first assertion of RST (rising through VBAT/2) on a falling VBAT, after release."""
    t, vbat, rst = _time(t, vbat=vbat, rst=rst)
    release = _release_index(t, vbat, rst, vmin)

    indices = _crossing_indices(rst, vbat / 2, "rise")
    indices = indices[indices > release]
    indices = indices[(trend(vbat)[indices + 1] < 0) & _powered(vbat, indices, vmin)]
    if indices.size == 0:
        raise MeasureError("RST is never asserted while VBAT falls after the release")
    time = _interpolate(t, rst, vbat / 2, indices[:1])[0]
    return float(np.interp(time, t, vbat))


def tracking_error(t, vbat, rst, v_end, v_start=0.9):
    """Worst |VBAT - RST| in percent of VBAT on the first rising passage from v_start to v_end."""
    t, vbat, rst = _time(t, vbat=vbat, rst=rst)
    v_start, v_end = _number("v_start", v_start), _number("v_end", v_end)
    if not 0 < v_start < v_end:
        raise MeasureError(f"tracking window {v_start} to {v_end} V is empty or below zero")

    # A passage starts where VBAT enters [v_start, inf) and must reach v_end before it leaves
    above = vbat >= v_start
    entries = np.flatnonzero(above & ~np.concatenate(([False], above[:-1])))
    window = None
    for start in entries:
        if vbat[start] >= v_end:
            continue
        leaving = np.flatnonzero(~above[start:])
        stop = start + (leaving[0] if leaving.size else vbat.size - start)
        reached = np.flatnonzero(vbat[start:stop] >= v_end)
        if reached.size:
            window = slice(start, start + reached[0])
            break
    if window is None:
        raise MeasureError(f"VBAT never rises from {v_start} V to {v_end} V")
    return _worst_error(vbat, rst, window, f"between {v_start} V and {v_end} V")


def _worst_error(vbat, rst, window, where):
    """Worst |VBAT - RST| in percent of VBAT over a slice of samples, of which at least 2 are needed."""
    count = window.stop - window.start
    if count < 2:
        raise MeasureError(f"{count} samples {where}, at least 2 are needed to judge tracking")
    error = 100 * (vbat[window] - rst[window]) / vbat[window]
    return float(np.max(np.abs(error)))


def held_error(t, vbat, rst, v_start=0.9):
    """Worst |VBAT - RST| in percent of VBAT from VBAT's first rise through v_start to the end of
    the waveform, for a power-up that stops below the rising threshold and holds there. VBAT must
    stay at or above v_start once it has reached it."""
    t, vbat, rst = _time(t, vbat=vbat, rst=rst)
    v_start = _number("v_start", v_start)
    if v_start <= 0:
        raise MeasureError(f"v_start {v_start} V must lie above zero")
    above = np.flatnonzero(vbat >= v_start)
    if above.size == 0:
        raise MeasureError(f"VBAT never reaches {v_start} V")
    window = slice(above[0], vbat.size)
    if np.any(vbat[window] < v_start):
        raise MeasureError(f"VBAT falls below {v_start} V after reaching it, so the hold is not one power-up")
    return _worst_error(vbat, rst, window, f"at or above {v_start} V")


def assert_delay(t, vbat, rst, t_step):
    """Time from t_step until RST first rises through VBAT/2."""
    t, vbat, rst = _time(t, vbat=vbat, rst=rst)
    t_step = _number("step time", t_step)
    if not t[0] <= t_step < t[-1]:
        raise MeasureError(f"step time {t_step:.6g} s lies outside the waveform")

    indices = _crossing_indices(rst, vbat / 2, "rise")
    times = _interpolate(t, rst, vbat / 2, indices)
    times = times[times >= t_step]
    if times.size == 0:
        raise MeasureError(f"RST is never asserted after {t_step:.6g} s")
    return float(times[0] - t_step)


def peak_current(t, i, t_from, t_to):
    """Largest |i| between t_from and t_to, inclusive."""
    t, i = _time(t, i=i)
    t_from, t_to = _number("window start", t_from), _number("window end", t_to)
    if t_from > t_to:
        raise MeasureError(f"current window {t_from:.6g} to {t_to:.6g} s runs backwards")
    inside = (t >= t_from) & (t <= t_to)
    if not np.any(inside):
        raise MeasureError(f"no samples between {t_from:.6g} and {t_to:.6g} s")
    return float(np.max(np.abs(i[inside])))


def average(t, y, t_from, t_to):
    """Time average of y between t_from and t_to, trapezoidal, with both ends interpolated."""
    t, y = _time(t, y=y)
    t_from, t_to = _number("window start", t_from), _number("window end", t_to)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasureError(f"averaging window {t_from:.6g} to {t_to:.6g} s is empty or outside the waveform")
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.interp(times, t, y)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (t_to - t_from))


def physical(t, vbat, ivbat, nodes, margin=JUNCTION_DROP, capacitance=MACRO_CAPACITANCE,
             floor=BACK_CURRENT_FLOOR):
    """Refuse a waveform that no die can produce.

    Every node must stay within the rails by a junction drop, where the upper rail is the highest
    VBAT so far. ivbat is ngspice's current into the source's positive terminal, positive when the
    supply absorbs current. The macro can only give back charge that its capacitance released as
    VBAT fell, so what the supply absorbs beyond the floor may never add up to more than
    capacitance times the falls of VBAT so far.
    """
    if not isinstance(nodes, dict) or not nodes:
        raise MeasureError("no node waveforms to check")
    named = {f"node {name}": values for name, values in nodes.items()}
    t, vbat, ivbat, *values = _time(t, vbat=vbat, ivbat=ivbat, **named)
    margin, capacitance, floor = (_number("margin", margin), _number("capacitance", capacitance),
                                  _number("floor", floor))
    if min(margin, capacitance, floor) < 0:
        raise MeasureError("margin, capacitance and floor must not be negative")

    # Nodes against the rails, the earliest escape first
    ceiling = np.maximum.accumulate(vbat) + margin
    escapes = []
    for name, value in zip(["vbat", *nodes], [vbat, *values]):
        outside = (value < -margin) | (value > ceiling)
        if np.any(outside):
            k = int(np.argmax(outside))
            escapes.append((k, name, value[k]))
    if escapes:
        k, name, value = min(escapes, key=lambda escape: escape[0])
        raise MeasureError(f"{name} is at {value:.4g} V at {t[k]:.6g} s, outside -{margin:g} V "
                           f"to {ceiling[k]:.4g} V (highest VBAT so far plus {margin:g} V)")

    # Charge back into the supply
    released = capacitance * np.maximum(0.0, -np.diff(vbat))
    excess = np.maximum(0.0, ivbat - floor)
    returned = np.diff(t) * (excess[1:] + excess[:-1]) / 2
    balance = np.cumsum(released - returned)
    if np.any(balance < 0):
        k = int(np.argmax(balance < 0)) + 1
        raise MeasureError(f"the supply absorbs {ivbat[k]:.4g} A at {t[k]:.6g} s (VBAT {vbat[k]:.4g} V), and has "
                           f"taken back {np.sum(returned[:k]) * 1e12:.4g} pC beyond {floor * 1e9:g} nA, where "
                           f"{capacitance * 1e12:g} pF can have released {np.sum(released[:k]) * 1e12:.4g} pC")


def _event_ratios(t, vbat, rst, windows, vmin, event):
    """RST over VBAT in each window, where VBAT is at least vmin, with the samples' indices. Each
    window holds one supply event and its recovery, and RST must be under 10 % of VBAT where it
    begins."""
    if not windows:
        raise MeasureError(f"no {event} windows given")
    for begin, end in windows:
        begin, end = _number("window start", begin), _number("window end", end)
        inside = np.flatnonzero((t >= begin) & (t <= end) & (vbat >= vmin))
        if begin >= end or inside.size < 2:
            raise MeasureError(f"{event} window {begin:.6g} to {end:.6g} s holds no powered samples")
        ratio = rst[inside] / vbat[inside]
        if ratio[0] >= 0.1:
            raise MeasureError(f"RST is at {ratio[0] * 100:.0f} % of VBAT where the {event} at {begin:.6g} s begins")
        yield begin, end, inside, ratio


def runts(t, vbat, rst, windows, v_rise, vmin=0.9):
    """Number of supply dips after which RST gives a runt pulse.

    Each window holds one dip and the recovery after it, and RST must be low (under 10 % of VBAT)
    where it begins. RST is judged against VBAT wherever VBAT is at least vmin. A dip is clean if
    RST stays under 10 % of VBAT, or if RST reaches 90 % of VBAT and stays there until VBAT climbs
    back through the rising threshold v_rise. Everything else (a partial pulse, or an assertion
    that lets go before VBAT has recovered) is a runt.
    """
    t, vbat, rst = _time(t, vbat=vbat, rst=rst)
    v_rise, vmin = _number("rising threshold", v_rise), _number("vmin", vmin)
    if not 0 < vmin < v_rise:
        raise MeasureError(f"rising threshold {v_rise} V must lie above vmin {vmin} V")

    count = 0
    for begin, end, inside, ratio in _event_ratios(t, vbat, rst, windows, vmin, "dip"):
        # Return of VBAT through the rising threshold, after the dip's bottom
        bottom = inside[int(np.argmin(vbat[inside]))]
        back = np.flatnonzero((np.arange(t.size) > bottom) & (t <= end) & (vbat >= v_rise))
        if back.size == 0:
            raise MeasureError(f"VBAT does not return to {v_rise} V after the dip at {begin:.6g} s")

        if np.max(ratio) < 0.1:
            continue
        full = np.flatnonzero(ratio >= 0.9)
        if full.size == 0:
            count += 1
            continue
        held = (t[inside] >= t[inside[full[0]]]) & (t[inside] <= t[back[0]])
        if np.any(ratio[held] < 0.9):
            count += 1
    return count


def false_resets(t, vbat, rst, windows, vmin=0.9):
    """Number of supply sags after which RST rises above 10 % of VBAT.

    Each window holds one sag that never reaches the falling threshold, and its recovery. RST must
    be low where the window begins, and is judged against VBAT wherever VBAT is at least vmin.
    """
    t, vbat, rst = _time(t, vbat=vbat, rst=rst)
    vmin = _number("vmin", vmin)
    return int(sum(np.max(ratio) >= 0.1 for *_, ratio in _event_ratios(t, vbat, rst, windows, vmin, "sag")))
