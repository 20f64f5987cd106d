"""Detector study: which PMOS connection, if any, can replace the p-JFET of the zero-IQ pull-down.

Every candidate pull-down is swept against VBAT with DET held at VBAT/2, in one ngspice
run per process corner and at 0, 27 and 70 C. The trip of each candidate is taken
against the detector's own pull-up at the nominal code (a native head and a two-PMOS
stack of sixteen unit widths), which also gives the pre-trim temperature coefficient.
"""

import argparse
import math
from pathlib import Path

import numpy as np

from vigil import kit

ROOT = Path(__file__).resolve().parents[1]
TEMPS = (0, 27, 70)
JUDGED = {"tt": 27, "ss": 0, "ff": 70}
DEVICES = {"native": "nfet_05v0_nvt", "nmos": "nfet_g5v0d10v5", "pmos": "pfet_g5v0d10v5"}

# criteria
RATIO_MIN = 40.0
V_LOW = 1.74
V_HIGH = 3.3
C_DET = 20e-15
DET_SWING = 0.6
T_FALL = 25e-6
TEMPCO_MAX = 0.5e-3


def mos(name, kind, drain, gate, source, body, width, length):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{DEVICES[kind]} w={width} l={length} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


# Each candidate is a pull-down from node "top" to VSS, plus whatever helper paths it
# draws from VBAT. Node names get the candidate's prefix.
CANDIDATES = {
    "floor": ("native, gate and source at VSS (0.42/20)", [
        ("native", "top", "0", "0", "0", 0.42, 20)]),
    "floor_wide": ("native floor sized for assertion (2/1)", [
        ("native", "top", "0", "0", "0", 2, 1)]),
    "degenerated": ("native over a diode-connected 5 V NMOS", [
        ("native", "top", "0", "deg", "0", 2, 1),
        ("nmos", "deg", "deg", "0", "0", 4, 1)]),
    "pmos_below": ("native over a PMOS to VSS, gate VSS, well at VBAT", [
        ("native", "top", "0", "mid", "0", 2, 1),
        ("pmos", "0", "0", "mid", "vbat", 2, 1)]),
    "pmos_above": ("PMOS from DET, gate VSS, over the native", [
        ("pmos", "mid", "0", "top", "vbat", 2, 1),
        ("native", "mid", "0", "0", "0", 2, 1)]),
    "pinch": ("native over a native whose gate falls once VBAT is good (chosen)", [
        ("native", "top", "0", "mid", "0", 2, 1),
        ("native", "mid", "gate", "0", "0", 0.42, 2),
        ("native", "vbat", "0", "gate1", "0", 0.42, 20),
        ("nmos", "gate1", "level", "0", "0", 0.42, 20),
        ("native", "vbat", "gate1", "gate", "0", 0.42, 20),
        ("nmos", "gate", "level", "0", "0", 0.42, 20),
        ("pmos", "shift1", "shift1", "vbat", "vbat", 0.42, 4),
        ("pmos", "shift2", "shift2", "shift1", "vbat", 0.42, 4),
        ("pmos", "level", "level", "shift2", "vbat", 0.42, 4),
        ("native", "level", "0", "0", "0", 0.42, 20)]),
}


def candidate_lines(name, devices):
    lines = [f"Vhold_{name} det det_{name} 0", f"Vsupply_{name} vbat vbat_{name} 0"]
    for k, (kind, drain, gate, source, body, width, length) in enumerate(devices):
        nodes = []
        for node in (drain, gate, source, body):
            if node == "0":
                nodes.append("0")
            elif node == "vbat":
                nodes.append(f"vbat_{name}")
            elif node == "top":
                nodes.append(f"det_{name}")
            else:
                nodes.append(f"{node}_{name}")
        lines.append(mos(f"{name}{k}", kind, *nodes, width, length))
    return lines


def pull_up_lines():
    # detector pull-up at the nominal code, DET held at VSS
    lines = ["Vpullup vbat head 0", mos("head", "native", "head", "head", "ta", "0", 2, 4)]
    for k in range(16):
        lines += [mos(f"diode{k}", "pmos", f"m{k}", f"m{k}", "ta", "ta", 0.42, 0.65),
                  mos(f"pull{k}", "pmos", f"s{k}", "0", f"m{k}", "ta", 0.42, 0.65),
                  mos(f"switch{k}", "nmos", f"s{k}", "head", "tb", "0", 0.42, 0.5)]
    lines.append(mos("cascode", "native", "tb", "head", "0", "0", 0.42, 1))
    return lines


def deck(process, folder):
    lines = [f"detector study {process}", kit.header(process, 27), "Vbat vbat 0 3.3", "Edet det 0 vbat 0 0.5"]
    for name, (_, devices) in CANDIDATES.items():
        lines += candidate_lines(name, devices)
    lines += pull_up_lines()
    vectors = ["i(Vpullup)"] + [f"i(Vhold_{name})" for name in CANDIDATES] + [f"i(Vsupply_{name})" for name in CANDIDATES]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for temp in TEMPS:
        control += [f"option temp={temp}", "dc Vbat 0.5 3.6 0.005",
                    f"wrdata {folder}/{process}_{temp}.txt " + " ".join(vectors)]
    control.append(".endc")
    return "\n".join(lines + control) + "\n.end\n"


def load(path):
    if not path.exists():
        raise RuntimeError(f"missing sweep {path}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 2 + 2 * len(CANDIDATES):
        raise RuntimeError(f"garbled sweep {path}")
    return data


def crossing(vbat, up, down):
    gap = np.log(np.abs(up) + 1e-30) - np.log(np.abs(down) + 1e-30)
    rising = np.where((gap[:-1] < 0) & (gap[1:] >= 0))[0]
    if not len(rising):
        return math.nan
    k = rising[0]
    return vbat[k] - gap[k] * (vbat[k + 1] - vbat[k]) / (gap[k + 1] - gap[k])


def analyse(folder):
    rows, curves = [], {}
    for process in JUDGED:
        trips = {}
        for temp in TEMPS:
            data = load(folder / f"{process}_{temp}.txt")
            vbat, pull_up = data[:, 0], data[:, 1]
            for k, name in enumerate(CANDIDATES):
                sink = np.abs(data[:, 2 + k])
                supply = np.abs(data[:, 2 + len(CANDIDATES) + k])
                trips.setdefault(name, {})[temp] = crossing(vbat, pull_up, sink)
                if temp == JUDGED[process]:
                    curves[(name, process)] = (vbat, sink)
                    low, high = np.interp(V_LOW, vbat, sink), np.interp(V_HIGH, vbat, sink)
                    idle = np.interp(V_HIGH, vbat, supply)
                    net = low - np.interp(V_LOW, vbat, np.abs(pull_up))
                    rows.append(dict(name=name, process=process, low=low, high=high, idle=idle, net=net))
        for row in rows:
            if row["process"] == process:
                t = trips[row["name"]]
                row["tempco"] = max(abs(t[27] - t[0]) / 27, abs(t[70] - t[27]) / 43)
                row["trip"] = t[27]
    for row in rows:
        row["ratio"] = row["low"] / row["high"]
        failures = []
        if row["ratio"] < RATIO_MIN:
            failures.append("pinch")
        if row["process"] == "ss" and row["net"] < C_DET * DET_SWING / T_FALL:
            failures.append("assert")
        if not row["tempco"] <= TEMPCO_MAX:
            failures.append("tempco")
        row["verdict"] = "pass" if not failures else "fail: " + ", ".join(failures)
    return rows, curves


def table(rows):
    head = f"{'candidate':<12} {'corner':<7} {'I(1.74 V)':>10} {'I(3.3 V)':>10} {'ratio':>7} {'idle':>9} {'trip':>6} {'mV/K':>6}  verdict"
    lines = [head, "-" * len(head)]
    for r in rows:
        corner = f"{r['process']}/{JUDGED[r['process']]}C"
        lines.append(f"{r['name']:<12} {corner:<7} {r['low']:10.3g} {r['high']:10.3g} {r['ratio']:7.1f} "
                     f"{r['idle']:9.3g} {r['trip']:6.3f} {r['tempco']*1e3:6.2f}  {r['verdict']}")
    return "\n".join(lines)


def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.6), sharey=True)
    for axis, process in zip(axes, JUDGED):
        for name in CANDIDATES:
            vbat, sink = curves[(name, process)]
            axis.semilogy(vbat, sink, label=name)
        axis.axvline(V_LOW, color="grey", lw=0.6)
        axis.axvline(V_HIGH, color="grey", lw=0.6)
        axis.set_title(f"{process}, {JUDGED[process]} C")
        axis.set_xlabel("VBAT (V)")
        axis.set_ylim(1e-13, 1e-6)
    axes[0].set_ylabel("pull-down current (A)")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--plot", action="store_true")
    args = parser.parse_args()
    folder = ROOT / "build" / "study"
    for process in JUDGED:
        kit.run(deck(process, folder.resolve()), folder, f"study_{process}")
    rows, curves = analyse(folder)
    text = table(rows)
    (folder / "table.txt").write_text(text + "\n")
    print(text)
    if args.plot:
        plot(curves, ROOT / "doc" / "detector_study.png")


if __name__ == "__main__":
    main()
