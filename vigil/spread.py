"""Threshold spread of many model dies, before and after the production trim."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from vigil import model, trim

LIMITS = (1.94, 2.06)
TEMPERATURES = (0, 27, 70)
RATE = 1.0


def spread(vigil, count, seed, table):
    """Untrimmed 27 C trip, trim code (-1 where the trim reach does not serve the die) and trips at
    0, 27 and 70 C after trim, of count dies drawn from the kit's mismatch."""
    shift = vigil.draw(np.random.default_rng(seed), count)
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
    lags = {code: {temp: vigil.lag(code, temp, RATE) for temp in TEMPERATURES} for code in set(codes[served])}
    trimmed = np.full((count, len(TEMPERATURES)), np.nan)
    for column, temp in enumerate(TEMPERATURES):
        static = vigil.static_trips(codes[served].tolist(), temp, shift=kept)
        trimmed[served, column] = static + [lags[code][temp] for code in codes[served]]
    return untrimmed, codes, trimmed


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


def summary(corner, untrimmed, codes, trimmed):
    served = codes >= 0
    inside = served & np.all((trimmed >= LIMITS[0]) & (trimmed <= LIMITS[1]), axis=1)
    lines = [f"{corner}: {untrimmed.size} dies",
             f"  untrimmed at 27 C: mean {untrimmed.mean():.4f} V, sigma {1000 * untrimmed.std(ddof=1):.1f} mV, "
             f"{untrimmed.min():.4f} to {untrimmed.max():.4f} V",
             f"  served by the trim reach: {100 * served.mean():.2f} %"]
    if served.any():
        after = trimmed[served]
        lines.append(f"  after trim, 0 to 70 C: {np.min(after):.4f} to {np.max(after):.4f} V, "
                     f"drift up to {1000 * np.max(np.ptp(after, axis=1)):.1f} mV")
    lines.append(f"  within {LIMITS[0]:.2f} to {LIMITS[1]:.2f} V at 0, 27 and 70 C after trim: {100 * inside.mean():.2f} %")
    return "\n".join(lines)


def plot(results, samples, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (before, after) = plt.subplots(1, 2, figsize=(6.4, 4.0), dpi=100, sharey=False)
    colours = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
    bins = np.linspace(1.80, 2.20, 161)
    for corner, (untrimmed, codes, trimmed) in results.items():
        colour = colours.get(corner)
        before.hist(untrimmed, bins=bins, histtype="step", color=colour, label=f"{corner} model")
        if corner in samples:
            before.plot(samples[corner], np.zeros_like(samples[corner]) - 3, "|", color=colour, markersize=10)
        served = codes >= 0
        after.hist(trimmed[served].ravel(), bins=np.linspace(1.90, 2.10, 161), histtype="step", color=colour,
                   label=corner)
    for axis in (before, after):
        axis.set_ylabel("dies")
    before.set_xlabel("untrimmed trip at 27 C (V)")
    after.set_xlabel("trimmed trip, 0 to 70 C (V)")
    for limit in LIMITS:
        after.axvline(limit, color="grey", linestyle="--", linewidth=0.8)
    before.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vigil.spread")
    parser.add_argument("parameters", nargs="+", help="parameters.json of the model bench, one per corner")
    parser.add_argument("--samples", type=int, default=3000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--table", default=str(trim.STEP_TABLE))
    parser.add_argument("--transistors", help="threshold bench folder of a sign-off run, for its mismatch samples")
    parser.add_argument("--plot", help="PNG to write")
    arguments = parser.parse_args(argv)

    table = trim.read_table(arguments.table)
    results, samples = {}, {}
    for number, path in enumerate(arguments.parameters):
        vigil = model.read(path)
        corner = vigil.corner.get("name", Path(path).parent.name)
        results[corner] = spread(vigil, arguments.samples, arguments.seed + number, table)
        print(summary(corner, *results[corner]))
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
