"""Threshold spread of many model dies, before and after the production trim."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vigil import model, trim

THRESHOLD = (1.94, 2.06)
HYSTERESIS = (0.100, 0.250)
TEMPERATURES = (0, 27, 70)
RATE = 1.0
DIES = 3000
# Every corner draws from the same seed, so the yield of a corner does not change with its name or
# with the order in which the corners are given
SEED = 1


class YieldError(ValueError):
    pass


@dataclass
class Population:
    """Dies after the production trim. codes holds -1 where the trim reach does not serve the die, and
    rising and falling (one column per temperature) are NaN there."""

    untrimmed: np.ndarray
    codes: np.ndarray
    rising: np.ndarray
    falling: np.ndarray
    temperatures: tuple = TEMPERATURES

    @property
    def hysteresis(self):
        return self.rising - self.falling

    def verdict(self):
        return judge(self.codes, self.rising, self.hysteresis, self.temperatures)


def draw(vigil, count=DIES, seed=SEED):
    """Threshold shifts of count dies from the kit's mismatch."""
    return vigil.draw(np.random.default_rng(seed), count)


def trimmed(vigil, shift, table, temperatures=TEMPERATURES):
    """Trim every die from its untrimmed 27 C trip at the nominal code, as the tester does, then its
    rising and falling trips on 1 V/s ramps at each temperature."""
    count = np.size(shift.head)
    nominal = trim.nominal(table)
    untrimmed = vigil.static_trips([nominal] * count, 27, shift=shift) + vigil.lag(nominal, 27, RATE)

    codes = np.full(count, -1)
    for number, measured in enumerate(untrimmed):
        try:
            codes[number] = trim.choose(measured, table)
        except trim.TrimError:
            pass

    served = codes >= 0
    kept = model.Shift(cells=shift.cells[served], head=shift.head[served], floor=shift.floor[served],
                       leg=shift.leg[served], sense=shift.sense[served])
    chosen = codes[served].tolist()
    rising = np.full((count, len(temperatures)), np.nan)
    falling = np.full((count, len(temperatures)), np.nan)
    for column, temp in enumerate(temperatures):
        for state, trips, sign in (("rising", rising, 1), ("falling", falling, -1)):
            lags = {code: vigil.lag(code, temp, RATE, state) for code in set(chosen)}
            static = vigil.static_trips(chosen, temp, state, shift=kept)
            trips[served, column] = static + sign * np.array([lags[code] for code in chosen])
    return Population(untrimmed, codes, rising, falling, tuple(temperatures))


# Judgement of each die

@dataclass
class Extreme:
    value: float
    die: int
    temp: float


@dataclass
class Verdict:
    """Masks over the dies: served by the trim reach, every rising trip inside the threshold window,
    every hysteresis inside its window, and all three."""

    served: np.ndarray
    threshold: np.ndarray
    hysteresis: np.ndarray
    good: np.ndarray
    extremes: dict

    @property
    def count(self):
        return self.served.size

    def percent(self, mask):
        return 100.0 * np.count_nonzero(mask) / self.count


def judge(codes, rising, hysteresis, temperatures):
    """Verdict on every die from its trim code (negative where the reach does not serve it), its
    rising trip and its hysteresis (V, one column per temperature). A die with a value missing (NaN)
    is not inside that window."""
    codes = np.asarray(codes)
    try:
        rising = np.asarray(rising, dtype=float)
        hysteresis = np.asarray(hysteresis, dtype=float)
    except (TypeError, ValueError):
        raise YieldError("rising trips and hysteresis must be numeric arrays") from None
    temperatures = tuple(temperatures)
    if codes.ndim != 1 or codes.size == 0:
        raise YieldError("the trim codes must be a list of one code per die, with at least one die")
    if codes.dtype.kind not in "iu":
        raise YieldError(f"the trim codes must be integers, not {codes.dtype}")
    shape = (codes.size, len(temperatures))
    for name, values in (("rising trips", rising), ("hysteresis", hysteresis)):
        if values.shape != shape:
            raise YieldError(f"{name} have shape {values.shape}, not {shape} (dies, temperatures)")
        if np.any(np.isinf(values)):
            raise YieldError(f"{name} hold an infinite value")

    served = codes >= 0
    with np.errstate(invalid="ignore"):
        threshold = served & np.all((rising >= THRESHOLD[0]) & (rising <= THRESHOLD[1]), axis=1)
        inside = served & np.all((hysteresis >= HYSTERESIS[0]) & (hysteresis <= HYSTERESIS[1]), axis=1)

    extremes = {}
    for name, values in (("vrise", rising), ("hyst", hysteresis)):
        known = np.where(served[:, None] & np.isfinite(values), values, np.nan)
        if np.all(np.isnan(known)):
            continue
        for end, pick in (("low", np.nanargmin), ("high", np.nanargmax)):
            die, column = np.unravel_index(pick(known), known.shape)
            extremes[f"{name}_{end}"] = Extreme(float(known[die, column]), int(die), temperatures[column])
    return Verdict(served, threshold, inside, threshold & inside, extremes)


def figures(verdict, population=None):
    """The yield and its parts as 'name = number' lines, with notes naming the worst dies."""
    lines = [f"yield = {verdict.percent(verdict.good):.2f}",
             f"yield_served = {verdict.percent(verdict.served):.2f}",
             f"yield_threshold = {verdict.percent(verdict.threshold):.2f}",
             f"yield_hysteresis = {verdict.percent(verdict.hysteresis):.2f}"]
    units = {"vrise": (1.0, "V", 4), "hyst": (1000.0, "mV", 1)}
    notes = []
    for name, extreme in verdict.extremes.items():
        scale, unit, digits = units[name.split("_")[0]]
        lines.append(f"yield_{name} = {scale * extreme.value:.{digits}f}")
        code = "" if population is None else f", code {population.codes[extreme.die]}"
        notes.append(f"die {extreme.die}{code} at {extreme.temp:g} C, {scale * extreme.value:.{digits}f} {unit}")
    if population is not None and not verdict.served.all():
        beyond = population.untrimmed[~verdict.served]
        notes.append(f"{beyond.size} dies beyond the reach, untrimmed {beyond.min():.4f} to {beyond.max():.4f} V")
    if notes:
        lines.append("note: yield extremes: " + "; ".join(notes))
    return lines


# Reports of make model-spread

def transistor_samples(folder, corner):
    """Untrimmed 27 C trips that the threshold bench's mismatch samples measured before their trim."""
    values = {}
    for log in sorted(Path(folder).glob(f"{corner}_temp_*_sample_*/command.log")):
        sample = re.search(r"_sample_(\d+)$", log.parent.name)[1]
        match = re.search(r"^trim_measured_v = (\S+)$", log.read_text(), re.M)
        if not match:
            raise SystemExit(f"error: no trim_measured_v in {log}")
        values[sample] = float(match[1])
    if not values:
        raise SystemExit(f"error: no mismatch samples of {corner} in {folder}")
    return np.array(list(values.values()))


def summary(corner, population):
    verdict = population.verdict()
    untrimmed = population.untrimmed
    lines = [f"{corner}: {untrimmed.size} dies",
             f"  untrimmed at 27 C: mean {untrimmed.mean():.4f} V, sigma {1000 * untrimmed.std(ddof=1):.1f} mV, "
             f"{untrimmed.min():.4f} to {untrimmed.max():.4f} V",
             f"  served by the trim reach: {verdict.percent(verdict.served):.2f} %"]
    if verdict.served.any():
        after = population.rising[verdict.served]
        hysteresis = population.hysteresis[verdict.served]
        lines.append(f"  after trim, 0 to 70 C: {np.min(after):.4f} to {np.max(after):.4f} V, "
                     f"drift up to {1000 * np.max(np.ptp(after, axis=1)):.1f} mV, "
                     f"hysteresis {1000 * np.min(hysteresis):.1f} to {1000 * np.max(hysteresis):.1f} mV")
    lines += [f"  within {THRESHOLD[0]:.2f} to {THRESHOLD[1]:.2f} V at 0, 27 and 70 C after trim: "
              f"{verdict.percent(verdict.threshold):.2f} %",
              f"  hysteresis within {1000 * HYSTERESIS[0]:.0f} to {1000 * HYSTERESIS[1]:.0f} mV at 0, 27 and 70 C: "
              f"{verdict.percent(verdict.hysteresis):.2f} %",
              f"  yield (served, and inside both windows): {verdict.percent(verdict.good):.2f} %"]
    return "\n".join(lines)


def plot(results, samples, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (before, after) = plt.subplots(1, 2, figsize=(6.4, 4.0), dpi=100, sharey=False)
    colours = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
    bins = np.linspace(1.80, 2.20, 161)
    for corner, population in results.items():
        colour = colours.get(corner)
        before.hist(population.untrimmed, bins=bins, histtype="step", color=colour, label=f"{corner} model")
        if corner in samples:
            before.plot(samples[corner], np.zeros_like(samples[corner]) - 3, "|", color=colour, markersize=10)
        served = population.codes >= 0
        after.hist(population.rising[served].ravel(), bins=np.linspace(1.90, 2.10, 161), histtype="step",
                   color=colour, label=corner)
    for axis in (before, after):
        axis.set_ylabel("dies")
    before.set_xlabel("untrimmed trip at 27 C (V)")
    after.set_xlabel("trimmed trip, 0 to 70 C (V)")
    for limit in THRESHOLD:
        after.axvline(limit, color="grey", linestyle="--", linewidth=0.8)
    before.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vigil.spread")
    parser.add_argument("parameters", nargs="+", help="parameters.json of the model bench, one per corner")
    parser.add_argument("--samples", type=int, default=DIES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--table", default=str(trim.STEP_TABLE))
    parser.add_argument("--transistors", help="threshold bench folder of a sign-off run, for its mismatch samples")
    parser.add_argument("--plot", help="PNG to write")
    arguments = parser.parse_args(argv)

    table = trim.read_table(arguments.table)
    results, samples = {}, {}
    for path in arguments.parameters:
        vigil = model.read(path)
        corner = vigil.corner.get("name", Path(path).parent.name)
        results[corner] = trimmed(vigil, draw(vigil, arguments.samples, arguments.seed), table)
        print(summary(corner, results[corner]))
        sigma, _ = vigil.sigma(trim.nominal(table), 27)
        print(f"  model sigma at the nominal code, linearised: {1000 * sigma:.1f} mV")
        if arguments.transistors:
            samples[corner] = transistor_samples(arguments.transistors, corner)
            print(f"  transistor samples at 27 C before trim: {samples[corner].size} dies, mean "
                  f"{samples[corner].mean():.4f} V, sigma {1000 * samples[corner].std(ddof=1):.1f} mV")
    if arguments.plot:
        plot(results, samples, arguments.plot)
        print(f"{arguments.plot} from {', '.join(arguments.parameters)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
