"""Datasheet plots drawn from the run folders of a sign-off run."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter, LogLocator, NullFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vigil import measure, trim  # noqa: E402

DRIFT_CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPERATURES = (0, 27, 70)
RAMPS = {"ramp_us": "1 V/µs", "ramp_ms": "1 V/ms"}
LIMITS = ROOT / "signoff" / "vigil.limits.toml"

# VBAT counts as flat while it stays within this of where the flat part began
FLAT_TOLERANCE = 1e-3
# A level's settled current is its average over this last part of it, as the iq_sweep bench takes it
SETTLED_WINDOW = 2e-3

ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
STAIRCASE_FOLDER = re.compile(r"^(?P<corner>.+)_temp_(?P<temp>[\d.]+)_vdd_[\d.]+$")


class FigureError(ValueError):
    pass


def _naming(path, error):
    """The error's message, led by the file name unless it already holds it."""
    text = str(error)
    return FigureError(text if str(path) in text else f"{path}: {text}")


def _number(path, name, text):
    if not trim.NUMBER.fullmatch(text):
        raise FigureError(f"{path}: {name} = '{text}' is not a number")
    return float(text)


# Bench logs

def read_log(path, names):
    """Values of the named 'name = value' lines of a bench's command.log, as strings."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} does not exist")
    found = {}
    for line in path.read_text().splitlines():
        match = ASSIGNMENT.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise FigureError(f"{path}: {match[1]} appears twice")
        found[match[1]] = match[2]
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"{path}: no line for {', '.join(missing)}")
    return found


def read_drift(folder):
    """Trim code and post-trim rising threshold at each of TEMPERATURES from one drift corner."""
    path = Path(folder) / "command.log"
    names = ["trim_code"] + [f"vrise_{temp}c" for temp in TEMPERATURES]
    values = read_log(path, names)
    if not re.fullmatch(r"\d+", values["trim_code"]) or int(values["trim_code"]) >= trim.CODES:
        raise FigureError(f"{path}: trim_code = '{values['trim_code']}' is not a code from 0 to {trim.CODES - 1}")
    rising = np.array([_number(path, name, values[name]) for name in names[1:]])
    return int(values["trim_code"]), rising


def read_limits(path=LIMITS, row="vth_rise"):
    """Lower and upper limit of one row of the specification's table."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} does not exist")
    try:
        rows = [spec for spec in tomllib.loads(path.read_text()).get("spec", []) if spec.get("name") == row]
    except tomllib.TOMLDecodeError as error:
        raise _naming(path, error) from None
    if len(rows) != 1 or not all(isinstance(rows[0].get(key), (int, float)) for key in ("min", "max")):
        raise FigureError(f"{path}: no single row {row} with a numeric min and max")
    return float(rows[0]["min"]), float(rows[0]["max"])


# Waveforms

def deck_vectors(path):
    """Vector names of the deck's 'wrdata wave.txt' line, in column order."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} does not exist")
    lines = [line.lower().split() for line in re.sub(r"\n\+", " ", path.read_text()).splitlines()]
    written = [words[2:] for words in lines if words[:2] == ["wrdata", "wave.txt"]]
    if len(written) != 1 or not written[0]:
        raise FigureError(f"{path}: expected one 'wrdata wave.txt' line with vectors, found {len(written)}")
    names = written[0]

    saved = [name for words in lines if words[:1] == ["save"] for name in words[1:]]
    unsaved = [name for name in names if name not in saved]
    if "all" not in saved and unsaved:
        raise FigureError(f"{path}: {', '.join(unsaved)} written but not on a save line")
    return names


def read_wave(folder, needed):
    """{name: array} of a bench run folder's wave.txt, with 'time', checked for the needed vectors."""
    folder = Path(folder)
    names = deck_vectors(folder / "deck.sp")
    missing = [name for name in needed if name not in names]
    if missing:
        raise FigureError(f"{folder / 'deck.sp'}: {', '.join(missing)} not written to wave.txt")
    path = folder / "wave.txt"
    try:
        return measure.read_wrdata(path, names)
    except measure.MeasureError as error:
        raise _naming(path, error) from None


def flat_parts(time, vbat, tolerance=FLAT_TOLERANCE):
    """(first, last) sample index of every part where VBAT holds still.

    A run of samples counts only if it lasts at least half as long as the longest run, so that
    a few close samples on a ramp or an edge are never taken for a level.
    """
    runs, start = [], 0
    for index in range(1, len(vbat)):
        if abs(vbat[index] - vbat[start]) > tolerance:
            runs.append((start, index - 1))
            start = index
    runs.append((start, len(vbat) - 1))
    durations = [time[last] - time[first] for first, last in runs]
    longest = max(durations)
    if longest <= 0:
        return []
    return [run for run, duration in zip(runs, durations) if duration >= longest / 2]


def settled_levels(time, vbat, current, window=SETTLED_WINDOW):
    """VBAT and the current of every flat part of VBAT, each averaged over the part's last window.

    The average and not the last sample: the last sample within the flatness tolerance can lie a
    few ns into the next edge, where the current that charges the macro's capacitance is tens to
    hundreds of times the settled current. In the average such a sample weighs only its few ns.
    """
    time, vbat, current = (np.asarray(array, dtype=float) for array in (time, vbat, current))
    parts = flat_parts(time, vbat)

    # A staircase holds VBAT for most of its run, and a ramp read as one would give made-up levels
    held = sum(time[last] - time[first] for first, last in parts)
    if held < (time[-1] - time[0]) / 2:
        raise FigureError(f"VBAT is flat for only {held:.3g} s of {time[-1] - time[0]:.3g} s, "
                          "too little for a staircase")
    levels, currents = [], []
    for first, last in parts:
        if time[last] - time[first] < window:
            raise FigureError(f"VBAT holds {vbat[last]:.4g} V for {time[last] - time[first]:.3g} s, "
                              f"shorter than the {window:.3g} s that the current is averaged over")
        start = time[last] - window
        levels.append(measure.average(time, vbat, start, time[last]))
        currents.append(measure.average(time, current, start, time[last]))
    return np.array(levels), np.array(currents)


def read_staircase(folder):
    """VBAT levels in V and supply currents in nA, each a level's last 2 ms, of one iq_sweep run folder."""
    bench = Path(folder) / "staircase"
    wave = read_wave(bench, ["v(vbat)", "i(vbat)"])
    # i(vbat) of the source is negative while it delivers current
    try:
        levels, currents = settled_levels(wave["time"], wave["v(vbat)"], -wave["i(vbat)"] * 1e9)
    except FigureError as error:
        raise _naming(bench / "wave.txt", error) from None
    if levels.size < 2:
        raise FigureError(f"{bench / 'wave.txt'}: VBAT holds {levels.size} flat levels, a staircase has at least 2")
    if np.any(currents <= 0):
        raise FigureError(f"{bench / 'wave.txt'}: settled supply current "
                          f"{currents.min():.4g} nA is not positive and has no place on a log axis")
    return levels, currents


def read_ramp(folder, rising_only=False):
    """VBAT and RST of one dynamics run folder, up to VBAT's first maximum if rising_only."""
    wave = read_wave(folder, ["v(vbat)", "v(rst)"])
    vbat, rst = wave["v(vbat)"], wave["v(rst)"]
    if rising_only:
        top = int(np.argmax(vbat >= vbat.max() - FLAT_TOLERANCE))
        if top < 1:
            raise FigureError(f"{Path(folder) / 'wave.txt'}: VBAT does not rise")
        vbat, rst = vbat[:top + 1], rst[:top + 1]
    return vbat, rst


def read_steps(path=trim.STEP_TABLE):
    """Trip voltage of every code, the nominal code and the step to the next code in V."""
    try:
        trips = trim.read_table(path)
        return trips, trim.nominal(trips), trim.steps(trips)
    except trim.TrimError as error:
        raise _naming(path, error) from None


def staircase_label(name):
    match = STAIRCASE_FOLDER.match(name)
    return f"{match['corner']}, {match['temp']} °C" if match else name


def collect(run):
    """Every plot's data, read in full before anything is drawn."""
    run = Path(run)
    if not run.is_dir():
        raise FigureError(f"run folder {run} does not exist")
    data = {}

    data["drift"] = {corner: read_drift(run / "drift" / corner) for corner in DRIFT_CORNERS}
    data["limits"] = read_limits()

    sweeps = sorted(folder for folder in (run / "iq_sweep").glob("*") if folder.is_dir())
    if not sweeps:
        raise FigureError(f"{run / 'iq_sweep'} holds no run folders")
    data["iq_sweep"] = {folder.name: read_staircase(folder) for folder in sweeps}

    data["ramps"] = {name: read_ramp(run / "dynamics" / "tt" / name, rising_only=name == "ramp_ms")
                     for name in RAMPS}

    data["steps"] = read_steps()
    return data


# Drawing

def _figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=(6.4, 4.0), dpi=100, layout="constrained", **options)


def _save(figure, path):
    figure.savefig(path, dpi=100)
    plt.close(figure)


def draw_trip_temperature(drift, limits, path):
    figure, axes = _figure()
    for corner, (code, rising) in drift.items():
        axes.plot(TEMPERATURES, rising, marker="o", label=f"{corner}, code {code}")
    for limit in limits:
        axes.axhline(limit, color="black", linestyle="--", linewidth=1)
    axes.plot([], [], color="black", linestyle="--", linewidth=1,
              label=f"limits {limits[0]:.2f} and {limits[1]:.2f} V")
    margin = 0.2 * (limits[1] - limits[0])
    axes.set_ylim(limits[0] - margin, limits[1] + margin)
    axes.set_xticks(TEMPERATURES)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Rising threshold after trim (V)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", ncols=2, fontsize="small")
    _save(figure, path)


def draw_supply_current(sweeps, path):
    figure, axes = _figure()
    for name, (levels, currents) in sweeps.items():
        axes.plot(levels, currents, marker="o", label=staircase_label(name))
    axes.set_yscale("log")
    currents = np.concatenate([currents for _, currents in sweeps.values()])
    axes.set_ylim(10 ** np.floor(np.log10(currents.min())), 10 ** np.ceil(np.log10(currents.max())))
    axes.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("VBAT (V)")
    axes.set_ylabel("Settled supply current (nA)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize="small")
    _save(figure, path)


def draw_rst_ramps(ramps, path):
    figure, panels = _figure(1, len(ramps), sharey=True)
    top = max(vbat.max() for vbat, _ in ramps.values())
    for axes, (name, (vbat, rst)) in zip(panels, ramps.items()):
        axes.plot([0, top], [0, top], color="gray", linewidth=0.8, label="RST = VBAT")
        axes.plot(vbat, rst, color="tab:blue", label=f"{RAMPS[name]} ramp, tt")
        axes.set_xlabel("VBAT (V)")
        axes.grid(alpha=0.3)
        axes.legend(loc="upper left", fontsize="small")
    panels[0].set_ylabel("RST (V)")
    _save(figure, path)


def draw_trim_steps(steps, path):
    trips, nominal, sizes = steps
    codes = np.arange(trips.size)
    figure, (upper, lower) = _figure(2, 1, sharex=True, height_ratios=[3, 2])

    upper.plot(codes, trips, marker="o", markersize=3, label="trip voltage")
    upper.plot(nominal, trips[nominal], marker="o", markersize=8, linestyle="none",
               markerfacecolor="none", color="tab:red", label=f"nominal code {nominal}, {trips[nominal]:.3f} V")
    upper.set_ylabel("Rising trip (V)")
    upper.grid(alpha=0.3)
    upper.legend(fontsize="small")

    lower.bar(codes[:-1] + 0.5, sizes * 1e3, width=0.8, color="tab:gray")
    lower.axvline(nominal, color="tab:red", linewidth=1)
    lower.set_ylabel("Step to next code (mV)")
    lower.set_xlabel("Trim code")
    lower.set_xlim(-0.5, trips.size - 0.5)
    lower.grid(alpha=0.3, axis="y")
    _save(figure, path)


def _shown(path):
    try:
        return path.resolve().relative_to(Path.cwd())
    except ValueError:
        return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off run.")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "vigil" / "spec",
                        help="sign-off run folder of the vigil configuration")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    try:
        data = collect(arguments.run)
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    run, out = _shown(arguments.run), _shown(arguments.out)

    draw_trip_temperature(data["drift"], data["limits"], arguments.out / "trip_temperature.png")
    print(f"{out / 'trip_temperature.png'} from {run}/drift/{{{','.join(DRIFT_CORNERS)}}}")

    draw_supply_current(data["iq_sweep"], arguments.out / "supply_current.png")
    print(f"{out / 'supply_current.png'} from {run}/iq_sweep/{{{','.join(data['iq_sweep'])}}}")

    draw_rst_ramps(data["ramps"], arguments.out / "rst_ramps.png")
    print(f"{out / 'rst_ramps.png'} from {run}/dynamics/tt/{{{','.join(RAMPS)}}}")

    draw_trim_steps(data["steps"], arguments.out / "trim_steps.png")
    print(f"{out / 'trim_steps.png'} from {_shown(trim.STEP_TABLE)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
