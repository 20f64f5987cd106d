"""Subthreshold gm/ID and inverter delay tables from the kit's models."""

import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

from vigil import kit
from vigil.measure import MeasureError, crossings, read_wrdata

DEVICES = {
    "sky130_fd_pr__nfet_05v0_nvt": dict(polarity=1, lengths=(1, 4, 25), vgs_from=-0.3),
    "sky130_fd_pr__nfet_g5v0d10v5": dict(polarity=1, lengths=(1, 4, 20), vgs_from=0.0),
    "sky130_fd_pr__pfet_g5v0d10v5": dict(polarity=-1, lengths=(1, 4, 20), vgs_from=0.0),
}
WIDTH = 1.0
VDS = 1.8
VGS_TOP = 2.0
VGS_STEP = 0.01
EXTENSION = 0.5

SUPPLIES = (0.9, 1.8, 3.3)
LOADS = (10e-15, 100e-15, 1e-12)
INPUT_EDGE = 1e-9
EDGE_AT = 10e-9

GMID_COLUMNS = ("device", "length_um", "vgs_v", "id_a_per_um", "gm_id_per_v", "slope_mv_per_dec")
DELAY_COLUMNS = ("wn_um", "wp_um", "length_um", "vbat_v", "load_f", "rise_s", "fall_s")

BUILD = Path(__file__).resolve().parents[1] / "build" / "tables"


def diffusion(width):
    """Drain and source junction geometry for a device of this width, in um."""
    area = width * EXTENSION
    perimeter = 2 * (width + EXTENSION)
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def sweeps():
    """Device instances and their source sense names, in table order."""
    lines, probes = [], []
    for device, setup in DEVICES.items():
        drain, gate = ("dn", "g") if setup["polarity"] > 0 else ("dp", "gp")
        for length in setup["lengths"]:
            index = len(probes)
            lines.append(f"vs{index} s{index} 0 0")
            lines.append(f"xm{index} {drain} {gate} s{index} 0 {device} w={WIDTH:g} l={length:g} "
                         f"{diffusion(WIDTH)}")
            probes.append((device, length, f"vs{index}"))
    return lines, probes


def inverters(wn, wp, length):
    """Two inverters per supply and load, one for each output edge."""
    lines, outputs = [], []
    for group, supply in enumerate(SUPPLIES):
        lines.append(f"vb{group} b{group} 0 {supply:g}")

        # Both input edges come early in the run. A rise delay taken from an edge 1 ms into the
        # transient came out up to three times short of the same delay with a finer step limit.
        start, end = EDGE_AT, EDGE_AT + INPUT_EDGE
        lines.append(f"vu{group} up{group} 0 pwl(0 0 {start:g} 0 {end:g} {supply:g})")
        lines.append(f"vd{group} down{group} 0 pwl(0 {supply:g} {start:g} {supply:g} {end:g} 0)")

        for index, load in enumerate(LOADS):
            pair = []
            for edge, source in (("fall", f"up{group}"), ("rise", f"down{group}")):
                node = f"{edge}{group}{index}"
                name = f"{edge[0]}{group}{index}"
                lines.append(f"xn{name} {node} {source} 0 0 sky130_fd_pr__nfet_g5v0d10v5 "
                             f"w={wn:g} l={length:g} {diffusion(wn)}")
                lines.append(f"xp{name} {node} {source} b{group} b{group} sky130_fd_pr__pfet_g5v0d10v5 "
                             f"w={wp:g} l={length:g} {diffusion(wp)}")
                lines.append(f"cl{name} {node} 0 {load:g}")
                pair.append((node, source))
            outputs.append((supply, load, *pair))
    return lines, outputs


def deck(corner, wn, wp, length, settle):
    setup = kit.CORNERS[corner]
    device_lines, probes = sweeps()
    inverter_lines, outputs = inverters(wn, wp, length)
    currents = " ".join(f"i({probe})" for _, _, probe in probes)
    nodes = sorted({name for _, _, *pairs in outputs for pair in pairs for name in pair})
    saves = " ".join([f"{probe}#branch" for _, _, probe in probes] + nodes)
    lowest = min(setup["vgs_from"] for setup in DEVICES.values())
    text = "\n".join([
        f"* gm/ID and inverter delay tables, corner {corner}",
        kit.header(setup["process"], setup["temp"], setup["res"], setup["cap"], setup["vdd"]),
        "* device sweeps",
        "vg g 0 0",
        # Turn the NMOS gate sweep into the PMOS one so that a single .dc covers every device
        "egate gp 0 g 0 -1",
        f"vdn dn 0 {VDS:g}",
        f"vdp dp 0 {-VDS:g}",
        *device_lines,
        "",
        "* inverters",
        *inverter_lines,
        "",
        ".control",
        f"save {saves}",
        f"dc vg {lowest:g} {VGS_TOP:g} {VGS_STEP:g}",
        f"wrdata sweep_{corner}.txt {currents}",
        f"tran {INPUT_EDGE:g} {settle:g} 0 {settle / 1000:g}",
        f"wrdata delay_{corner}.txt {' '.join(nodes)}",
        ".endc",
        ".end",
    ])
    return text, probes, outputs, nodes


def gm_over_id(vgs, current):
    """gm/ID in 1/V and the local subthreshold slope in mV per decade."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if vgs.size < 3 or vgs.shape != current.shape:
        raise ValueError("gm/ID needs at least three points of equal-length Vgs and ID")
    if np.any(current <= 0) or np.any(np.diff(vgs) <= 0):
        raise ValueError("gm/ID needs a rising Vgs and a nonzero current")
    ratio = np.gradient(np.log(current), vgs)
    with np.errstate(divide="ignore"):
        slope = 1000 * np.log(10) / ratio
    return ratio, slope


def gmid_rows(sweep, probes):
    rows = []
    magnitude = sweep["time"]
    for device, length, probe in probes:
        keep = magnitude >= DEVICES[device]["vgs_from"] - VGS_STEP / 2
        vgs = np.round(magnitude[keep], 9)
        current = np.abs(sweep[probe][keep]) / WIDTH
        ratio, slope = gm_over_id(vgs, current)
        for values in zip(vgs, current, ratio, slope):
            rows.append((device, length, *values))
    return rows


def delay_rows(waves, outputs, wn, wp, length, settle):
    rows = []
    time_axis = waves["time"]
    for supply, load, (falling, rising_input), (rising, falling_input) in outputs:
        half = supply / 2
        try:
            fall = (crossings(time_axis, waves[falling], half, "fall")[0]
                    - crossings(time_axis, waves[rising_input], half, "rise")[0])
            rise = (crossings(time_axis, waves[rising], half, "rise")[0]
                    - crossings(time_axis, waves[falling_input], half, "fall")[0])
        except MeasureError as error:
            raise RuntimeError(f"inverter at {supply:g} V with {load:g} F did not switch within "
                               f"{settle:g} s ({error}), so the delay table needs a longer --settle") from None
        if rise <= 0 or fall <= 0:
            raise RuntimeError(f"inverter at {supply:g} V with {load:g} F switched before its input")
        rows.append((wn, wp, length, supply, load, rise, fall))
    return rows


def write_csv(path, comment, columns, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([value if isinstance(value, str) else f"{value:.6g}" for value in row])


def read_csv(path, columns):
    """Rows of a table CSV as dicts, numbers as floats; the comment line is skipped."""
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None or tuple(field.strip() for field in header) != tuple(columns):
        raise ValueError(f"{path}: header must be {','.join(columns)}")
    rows = []
    for number, fields in enumerate(reader, 1):
        if len(fields) != len(columns):
            raise ValueError(f"{path}, data row {number}: {len(fields)} fields, expected {len(columns)}")
        row = {}
        for name, field in zip(columns, fields):
            if name == "device":
                row[name] = field.strip()
                continue
            try:
                row[name] = float(field)
            except ValueError:
                raise ValueError(f"{path}, data row {number}: {name} '{field}' is not a number") from None
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


def read_gmid(path):
    """A gm/ID table as {(device, length_um): {column: array}}, sorted by Vgs."""
    curves = {}
    for row in read_csv(path, GMID_COLUMNS):
        curve = curves.setdefault((row["device"], row["length_um"]), {name: [] for name in GMID_COLUMNS[2:]})
        for name in GMID_COLUMNS[2:]:
            curve[name].append(row[name])
    for curve in curves.values():
        order = np.argsort(curve["vgs_v"])
        for name in curve:
            curve[name] = np.asarray(curve[name])[order]
    return curves


def read_delay(path):
    return read_csv(path, DELAY_COLUMNS)


def build(folder, wn, wp, length, settle):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    summary = {}
    for corner, setup in kit.CORNERS.items():
        text, probes, outputs, nodes = deck(corner, wn, wp, length, settle)
        kit.run(text, folder, f"tables_{corner}")

        sweep = read_wrdata(folder / f"sweep_{corner}.txt", [probe for *_, probe in probes])
        waves = read_wrdata(folder / f"delay_{corner}.txt", nodes)
        gmid = gmid_rows(sweep, probes)
        delays = delay_rows(waves, outputs, wn, wp, length, settle)

        conditions = f"{setup['process']}, {setup['temp']} C"
        write_csv(folder / f"gmid_{corner}.csv",
                  f"corner {corner} ({conditions}), W {WIDTH:g} um, |Vds| {VDS:g} V, "
                  f"PMOS rows as |Vgs| and |ID|", GMID_COLUMNS, gmid)
        write_csv(folder / f"delay_{corner}.csv",
                  f"corner {corner} ({conditions}), 5 V inverter, input edges {INPUT_EDGE:g} s",
                  DELAY_COLUMNS, delays)
        summary[corner] = (gmid, delays)
    return summary


def report(summary, folder, seconds):
    print(f"gm/ID and delay tables in {folder}, {len(summary)} ngspice runs, {seconds:.1f} s of CPU")
    print(f"{'corner':8} {'device':30} {'L um':>5} {'ID/um at Vgs=0':>15} {'min slope':>10} {'max gm/ID':>10}")
    for corner, (gmid, delays) in summary.items():
        for device, setup in DEVICES.items():
            for length in setup["lengths"]:
                rows = [row for row in gmid if row[0] == device and row[1] == length]
                vgs, current, ratio, slope = (np.array([row[k] for row in rows]) for k in range(2, 6))
                at_zero = np.exp(np.interp(0.0, vgs, np.log(current)))
                print(f"{corner:8} {device:30} {length:5g} {at_zero:13.3g} A {np.min(slope):7.1f} mV "
                      f"{np.max(ratio):8.1f} /V")
    print(f"{'corner':8} {'VBAT':>5} {'load':>8} {'rise':>11} {'fall':>11}")
    for corner, (gmid, delays) in summary.items():
        for wn, wp, length, supply, load, rise, fall in delays:
            if load == max(LOADS):
                print(f"{corner:8} {supply:5g} {load * 1e12:5g} pF {rise * 1e9:8.1f} ns {fall * 1e9:8.1f} ns")


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vigil.tables",
                                     description="gm/ID and inverter delay tables at the three corners.")
    parser.add_argument("folder", nargs="?", default=str(BUILD), help="output and run folder")
    parser.add_argument("--wn", type=float, default=1.0, help="inverter NMOS width, um")
    parser.add_argument("--wp", type=float, default=2.0, help="inverter PMOS width, um")
    parser.add_argument("--length", type=float, default=0.5, help="inverter channel length, um")
    parser.add_argument("--settle", type=float, default=100e-6, help="time allowed for each inverter edge, s")
    arguments = parser.parse_args(argv)

    start = cpu_seconds()
    summary = build(arguments.folder, arguments.wn, arguments.wp, arguments.length, arguments.settle)
    report(summary, arguments.folder, cpu_seconds() - start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
