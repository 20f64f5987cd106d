"""Area of VIGIL's blocks: drawn where a layout exists, otherwise estimated from the device areas."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["detector", "trim_array", "hysteresis", "glitch_filter", "output_driver"]
DRAWN = ["detector", "trim_array", "hysteresis"]

DEVICE = re.compile(r"^X\S*\s.*?\b(sky130_fd_pr__\w+)\b(.*)$", re.I)
SIZE = re.compile(r"\b([wl])=([\d.]+)")

# Room around each device in um, for contacts, end caps, heads and spacing: (across W, along L)
MARGIN = {"fet": (0.8, 1.0), "res": (0.5, 2.5), "cap": (0.5, 0.5)}


def device_area(path, subcircuit=None):
    """Sum of the footprints of every kit device in a netlist, in um2: W x L of the gate, resistor
    body or capacitor plate with the margins above, subcircuit instances expanded by their count."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    blocks, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            blocks[current] = {"area": 0.0, "calls": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "Xx":
            match = DEVICE.match(line)
            if match:
                sizes = dict(SIZE.findall(match[2]))
                if set(sizes) != {"w", "l"}:
                    raise SystemExit(f"error: {path}: no W and L on '{line.strip()}'")
                kind = next(kind for kind in MARGIN if kind in match[1])
                across, along = MARGIN[kind]
                blocks[current]["area"] += (float(sizes["w"]) + 2 * across) * (float(sizes["l"]) + 2 * along)
            else:
                blocks[current]["calls"].append(words[-1])

    def total(name):
        if name not in blocks:
            raise SystemExit(f"error: {path}: subcircuit {name} is not defined")
        return blocks[name]["area"] + sum(total(call) for call in blocks[name]["calls"])

    return total(subcircuit or Path(path).stem)


def drawn_area(path):
    import gdstk
    library = gdstk.read_gds(str(path))
    top = library.top_level()
    if len(top) != 1:
        raise SystemExit(f"error: {path} has {len(top)} top cells")
    (low_x, low_y), (high_x, high_y) = top[0].bounding_box()
    return (high_x - low_x) * (high_y - low_y)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--layout", default=str(ROOT / "build" / "layout"))
    arguments = parser.parse_args(argv)

    devices = {block: device_area(ROOT / "ip" / f"{block}.spice") for block in BLOCKS}
    drawn = {}
    for block in DRAWN:
        path = Path(arguments.layout) / f"{block}.gds"
        if not path.is_file():
            raise SystemExit(f"error: {path} does not exist; run make layout")
        drawn[block] = drawn_area(path)
    ratio = sum(drawn.values()) / sum(devices[block] for block in DRAWN)

    print("block        footprint um2   area um2   from")
    total = 0.0
    for block in BLOCKS:
        if block in drawn:
            area, source = drawn[block], "drawn"
        else:
            area, source = devices[block] * ratio, f"estimate, footprints x {ratio:.2f}"
        total += area
        print(f"{block:14s} {devices[block]:10.1f} {area:10.1f}   {source}")
    print(f"{'total':14s} {sum(devices.values()):10.1f} {total:10.1f}")
    print(f"The drawn blocks cover {ratio:.2f} times their devices' footprints, which the estimates assume.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
