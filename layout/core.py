"""Layout of the VIGIL core, drawn with gdstk."""

import argparse
import re
from functools import partial
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent


def cell_size():
    """Finger count, W and L of the unit cell's diode and pull PMOS, read from the schematic so that
    the drawing follows it."""
    text = (ROOT / "ip" / "trim_array.spice").read_text()
    body = text[text.index(".subckt trim_unit"):text.index(".ends trim_unit")]
    sizes = {"diode": [], "pull": []}
    for match in re.finditer(r"(?im)^X(diode|pull)\d*\s.*?\bw=([\d.]+)\s+l=([\d.]+)", body):
        sizes[match[1].lower()].append((float(match[2]), float(match[3])))
    shapes = set(sizes["diode"] + sizes["pull"])
    if not sizes["diode"] or len(sizes["diode"]) != len(sizes["pull"]) or len(shapes) != 1:
        raise SystemExit("ip/trim_array.spice: the unit cell needs as many diode as pull fingers, "
                         f"all of one size, found {sizes}")
    return (len(sizes["diode"]), *shapes.pop())


# Unit cell and array
FINGERS, PMOS_W, PMOS_L = cell_size()
NMOS_W = 0.42
NMOS_L = 0.5
TRIM_BITS = 5

# Layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVI = (75, 20)
HVNTM = (125, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16)}

# Rules of the kit for 5 V devices (um)
CONTACT = 0.17
VIA = 0.15
CONTACT_TO_GATE = 0.06
DIFF_OVER_CONTACT = 0.06
SOURCE = DIFF_OVER_CONTACT + CONTACT + CONTACT_TO_GATE
ENDCAP = 0.13
POLY_SPACE = 0.21
POLY_CONTACT_TO_DIFF = 0.235
POLY_OVER_CONTACT = 0.08
NPC_OVER_CONTACT = 0.1
LI_OVER_CONTACT = 0.09
LI_SPACE = 0.17
MET1_OVER_MCON = 0.06
METAL_OVER_VIA = 0.085
METAL_SPACE = 0.14
TAP_WIDTH = 0.29
TAP_OVER_CONTACT = 0.12
TAP_TO_DIFF = 0.27
DIFF_SPACE = 0.3
CELL_WIDTH = FINGERS * PMOS_W + (FINGERS - 1) * DIFF_SPACE
IMPLANT_OVER_DIFF = 0.125
NWELL_OVER_DIFF = 0.33
NTAP_TO_PTAP = 0.76
PTAP_TO_NDIFF = 0.37
HVNTM_OVER_NDIFF = 0.185
HVI_OVER_DIFF = 0.185

GRID = 0.005

# Both strips of a unit are contacted on one column, so the drain strap runs straight
CENTRE = min(PMOS_W, NMOS_W) / 2


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# Drawing primitives

def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size, margin=0.0):
    x, y = snap(x), snap(y)
    half = size / 2 + margin
    box(cell, layer, x - half, y - half, x + half, y + half)


def diff_contact(cell, x, y, vertical=True):
    """Contact from diffusion or tap to li, with li reaching past it along one axis."""
    x, y = snap(x), snap(y)
    square(cell, LICON, x, y, CONTACT)
    half = CONTACT / 2
    reach = half + LI_OVER_CONTACT
    if vertical:
        box(cell, LI, x - half, y - reach, x + half, y + reach)
    else:
        box(cell, LI, x - reach, y - half, x + reach, y + half)


def poly_contact(cell, x, y):
    x, y = snap(x), snap(y)
    square(cell, LICON, x, y, CONTACT)
    square(cell, POLY, x, y, CONTACT, POLY_OVER_CONTACT)
    square(cell, NPC, x, y, CONTACT, NPC_OVER_CONTACT)
    half = CONTACT / 2
    box(cell, LI, x - half, y - half - LI_OVER_CONTACT, x + half, y + half + LI_OVER_CONTACT)


def mcon(cell, x, y):
    square(cell, MCON, x, y, CONTACT)
    square(cell, MET1, x, y, CONTACT, MET1_OVER_MCON)


def via1(cell, x, y):
    square(cell, VIA1, x, y, VIA)
    square(cell, MET1, x, y, VIA, METAL_OVER_VIA)
    square(cell, MET2, x, y, VIA, METAL_OVER_VIA)


def label(cell, layer, text, x, y):
    square(cell, PIN[layer], x, y, 0.14)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def tap_bar(cell, x0, y0, x1, y1, metal=False, pitch=0.5):
    """A tap bar with a row of contacts and li along its length, and met1 if asked."""
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, LI, x0, y0, x1, y1)
    if metal:
        box(cell, MET1, x0, y0, x1, y1)
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, int((length - 2 * TAP_OVER_CONTACT - CONTACT) / pitch) + 1)
    span = (count - 1) * pitch
    for k in range(count):
        offset = -span / 2 + k * pitch
        xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
        if horizontal:
            xc += offset
        else:
            yc += offset
        diff_contact(cell, xc, yc, vertical=not horizontal)
        if metal:
            mcon(cell, xc, yc)


def ring(cell, x0, y0, x1, y1, implant, metal=False):
    """Tap ring whose outer edge is the given box, with its implant and optionally met1 over it.
    The side bars stop at the top and bottom bars, so no two contacts meet at a corner."""
    sides = [(x0, y0, x1, y0 + TAP_WIDTH), (x0, y1 - TAP_WIDTH, x1, y1),
             (x0, y0 + TAP_WIDTH, x0 + TAP_WIDTH, y1 - TAP_WIDTH),
             (x1 - TAP_WIDTH, y0 + TAP_WIDTH, x1, y1 - TAP_WIDTH)]
    for side in sides:
        tap_bar(cell, *side, metal=metal)
        box(cell, implant, side[0] - IMPLANT_OVER_DIFF, side[1] - IMPLANT_OVER_DIFF,
            side[2] + IMPLANT_OVER_DIFF, side[3] + IMPLANT_OVER_DIFF)


def strip(cell, x, y, width, gates, contact_x):
    """Vertical diffusion strip from y upward with gates of the given lengths, contacted at
    contact_x. Returns the centres of the contact regions and of the gates, bottom first."""
    contacts, centres = [], []
    top = y
    for k, length in enumerate([None] + list(gates)):
        if length is not None:
            centres.append(top + length / 2)
            top += length
        contacts.append(top + SOURCE / 2 if k == 0 else top + CONTACT_TO_GATE + CONTACT / 2)
        top += SOURCE if k in (0, len(gates)) else 2 * CONTACT_TO_GATE + CONTACT
    box(cell, DIFF, x, y, x + width, top)
    for yc in contacts:
        diff_contact(cell, contact_x, yc)
    return contacts, centres


def gate(cell, x, yc, width, length, left=ENDCAP, right=ENDCAP):
    """Horizontal gate over a strip at x; left and right are the poly extensions past the diffusion."""
    box(cell, POLY, x - left, yc - length / 2, x + width + right, yc + length / 2)


# Trim array

def groups():
    """Unit counts of the base and of each trim bit, with the net on its switch gates.

    The counts are read from the schematic, so the drawing follows it unit for unit and LVS
    compares the wiring. A group of the wrong size in the schematic is therefore drawn as such,
    and it is the threshold model, with the design's weights, that disagrees with the transistors."""
    text = (ROOT / "ip" / "trim_array.spice").read_text()
    body = text[text.index(".subckt trim_array"):text.index(".ends trim_array")]
    gates = [line.split()[5] for line in body.splitlines()
             if line.startswith("X") and line.split()[-1] == "trim_unit"]
    nets = ["VBAT"] + [f"TRIM{k}" for k in range(TRIM_BITS)]
    unknown = set(gates) - set(nets)
    if unknown:
        raise SystemExit(f"ip/trim_array.spice: unit cells with their switch gate on {sorted(unknown)}")
    return [("base", gates.count("VBAT"), "VBAT")] + [(f"bit{k}", gates.count(f"TRIM{k}"), f"TRIM{k}")
                                                       for k in range(TRIM_BITS)]


def common_centroid():
    """Column order of the units, symmetric about the array's centre.

    Groups with an odd count (bit 0, and the base when it is odd) take the centre columns, so their
    centroids sit at most half a column off. The rest go in mirrored pairs, interleaved by error
    diffusion so that every group spreads over the whole half."""
    counts = {name: count for name, count, _ in groups()}
    centre = [name for name, count in counts.items() if count % 2]
    pairs = {name: count // 2 for name, count in counts.items()}
    half = sum(pairs.values())
    order, placed = [], {name: 0 for name in pairs}
    for position in range(half):
        debt = {name: (position + 1) * pairs[name] / half - placed[name] for name in pairs}
        name = max(debt, key=lambda n: (debt[n], pairs[n]))
        order.append(name)
        placed[name] += 1
    return order + centre + order[::-1]


def trim_array(cell, x=0.0, y=0.0):
    columns = ["dummy"] + common_centroid() + ["dummy"]
    buses = [net for _, _, net in groups()]
    gate_net = {name: net for name, _, net in groups()}
    width = max(CELL_WIDTH, NMOS_W)

    # Column pitch from the poly contact beside each gate
    contact_x = width + POLY_CONTACT_TO_DIFF + CONTACT / 2
    poly_right = contact_x + CONTACT / 2 + POLY_OVER_CONTACT
    pitch = snap(poly_right + POLY_SPACE + ENDCAP)

    # Columns start past the left ring and n-tap; the right n-tap clears the last poly contact
    ntap_left = x + TAP_WIDTH + (NTAP_TO_PTAP - NWELL_OVER_DIFF) + NWELL_OVER_DIFF
    first = snap(ntap_left + TAP_WIDTH + TAP_TO_DIFF)
    column_x = [first + k * pitch for k in range(len(columns))]
    ntap_right = column_x[-1] + contact_x + CONTACT / 2 + POLY_CONTACT_TO_DIFF
    ring_right = ntap_right + TAP_WIDTH + NWELL_OVER_DIFF + (NTAP_TO_PTAP - NWELL_OVER_DIFF) + TAP_WIDTH

    # Switch buses above the bottom ring
    bus_width = VIA + 2 * METAL_OVER_VIA
    bus_pitch = bus_width + METAL_SPACE
    bus_y = {}
    lowest = y + TAP_WIDTH + METAL_SPACE + bus_width / 2
    for k, net in enumerate(reversed(buses)):
        bus_y[net] = lowest + k * bus_pitch
    buses_top = lowest + (len(buses) - 1) * bus_pitch + bus_width / 2

    # Switch row; its gate contact drops on li under the TB bus to a met1 pad
    pad = CONTACT + 2 * MET1_OVER_MCON
    switch_y = snap(buses_top + METAL_SPACE + pad + METAL_SPACE)
    bar_y = snap(switch_y + 2 * SOURCE + NMOS_L + PTAP_TO_NDIFF)
    well_y = bar_y + TAP_WIDTH + (NTAP_TO_PTAP - NWELL_OVER_DIFF)
    ntap_y = well_y + NWELL_OVER_DIFF
    pmos_y = ntap_y + TAP_WIDTH + TAP_TO_DIFF
    pmos_top = pmos_y + 3 * SOURCE + 2 * PMOS_L
    ntap_top = pmos_top + TAP_TO_DIFF + TAP_WIDTH
    well_top = ntap_top + NWELL_OVER_DIFF
    ring_top = well_top + (NTAP_TO_PTAP - NWELL_OVER_DIFF) + TAP_WIDTH

    # Guard rings: substrate on VSS around everything and between the rows, n-tap on TA
    ring(cell, x, y, ring_right, ring_top, PSDM, metal=True)
    tap_bar(cell, x + TAP_WIDTH, bar_y, ring_right - TAP_WIDTH, bar_y + TAP_WIDTH)
    box(cell, PSDM, x, bar_y - IMPLANT_OVER_DIFF, ring_right, bar_y + TAP_WIDTH + IMPLANT_OVER_DIFF)
    well_left = x + TAP_WIDTH + NTAP_TO_PTAP - NWELL_OVER_DIFF
    well_right = ring_right - TAP_WIDTH - (NTAP_TO_PTAP - NWELL_OVER_DIFF)
    box(cell, NWELL, well_left, well_y, well_right, well_top)
    inner = (well_left + NWELL_OVER_DIFF, ntap_y, well_right - NWELL_OVER_DIFF, ntap_top)
    ring(cell, *inner, NSDM)
    box(cell, PSDM, inner[0] + TAP_WIDTH + IMPLANT_OVER_DIFF, inner[1] + TAP_WIDTH + IMPLANT_OVER_DIFF,
        inner[2] - TAP_WIDTH - IMPLANT_OVER_DIFF, inner[3] - TAP_WIDTH - IMPLANT_OVER_DIFF)

    # TA bus over the PMOS sources and the top of the n-tap ring
    ta_bottom = pmos_top - SOURCE
    box(cell, MET1, inner[0], ta_bottom, inner[2], ntap_top)
    for xc in column_x:
        mcon(cell, xc + CENTRE, ntap_top - TAP_WIDTH / 2)
    label(cell, MET1, "TA", inner[0] + 0.3, (ta_bottom + ntap_top) / 2)

    # Pull gates on VSS, one poly strip across the active columns. Poly tabs beside the drains of
    # the end columns take it down to the substrate bar on met1, clear of the drain straps.
    pull_y = pmos_y + SOURCE + PMOS_L / 2
    drain_y = pmos_y + SOURCE / 2
    active = [xc for xc, name in zip(column_x, columns) if name != "dummy"]
    box(cell, POLY, active[0] - ENDCAP, pull_y - PMOS_L / 2, active[-1] + contact_x + CONTACT / 2
        + POLY_OVER_CONTACT, pull_y + PMOS_L / 2)
    for xc in (active[0] + contact_x, active[-1] + contact_x):
        box(cell, POLY, xc - CONTACT / 2 - POLY_OVER_CONTACT, drain_y, xc + CONTACT / 2 + POLY_OVER_CONTACT,
            pull_y)
        poly_contact(cell, xc, drain_y)
        mcon(cell, xc, drain_y)
        mcon(cell, xc, bar_y + TAP_WIDTH / 2)
        box(cell, MET1, xc - pad / 2, bar_y + TAP_WIDTH / 2, xc + pad / 2, drain_y)

    # Implants of the switch row
    nmos_top = switch_y + 2 * SOURCE + NMOS_L
    for layer, margin in ((NSDM, IMPLANT_OVER_DIFF), (HVNTM, HVNTM_OVER_NDIFF)):
        box(cell, layer, column_x[0] - margin, switch_y - margin, column_x[-1] + NMOS_W + margin,
            nmos_top + margin)

    # Buses
    tb_y = switch_y + SOURCE / 2
    box(cell, MET1, active[0], tb_y - pad / 2, active[-1] + NMOS_W, tb_y + pad / 2)
    label(cell, MET1, "TB", active[0] + 0.2, tb_y)
    bus_left = column_x[0]
    bus_right = column_x[-1] + pitch
    for net, yc in bus_y.items():
        box(cell, MET2, bus_left, yc - bus_width / 2, bus_right, yc + bus_width / 2)
        label(cell, MET2, net, bus_left + 0.2, yc)
    label(cell, MET1, "VSS", x + TAP_WIDTH / 2, y + TAP_WIDTH / 2)

    rows = dict(pmos=pmos_y, switch=switch_y, bar_top=bar_y + TAP_WIDTH, ntap_top=ntap_top, bus=bus_y)
    for xc, name in zip(column_x, columns):
        unit(cell, xc, name, gate_net.get(name), rows, contact_x)

    # Thick-oxide marker over the whole array
    box(cell, HVI, x - HVI_OVER_DIFF, y - HVI_OVER_DIFF, ring_right + HVI_OVER_DIFF, ring_top + HVI_OVER_DIFF)
    return list(zip(column_x, columns))


def unit(cell, x, name, net, rows, contact_x):
    """One trim unit: diode and pull PMOS stacked in each finger's strip, the switch below. A dummy
    has every device shorted, the PMOS to TA and the switch to VSS, so LVS drops it."""
    dummy = name == "dummy"
    strip_x = x + CENTRE
    side_x = x + contact_x
    half = CONTACT / 2
    reach = half + LI_OVER_CONTACT

    # PMOS fingers, each a strip of drain, pull gate, middle, diode gate and TA; li joins the middles
    finger_x = [snap(x + k * (PMOS_W + DIFF_SPACE)) for k in range(FINGERS)]
    for fx in finger_x:
        (drain, middle, source), (pull, diode) = strip(cell, fx, rows["pmos"], PMOS_W, [PMOS_L, PMOS_L],
                                                       fx + CENTRE)
        box(cell, LI, fx + CENTRE - half, source, fx + CENTRE + half, rows["ntap_top"])
        mcon(cell, fx + CENTRE, source)
    gate(cell, x, diode, CELL_WIDTH, PMOS_L, right=contact_x - CELL_WIDTH + half + POLY_OVER_CONTACT)
    poly_contact(cell, side_x, diode)
    box(cell, LI, strip_x - half, middle - reach, side_x + half, middle + reach)
    box(cell, LI, side_x - half, middle - half, side_x + half, diode + reach)

    # Switch: TB, gate, drain
    (tb, switch_drain), (switch_gate,) = strip(cell, x, rows["switch"], NMOS_W, [NMOS_L], strip_x)
    gate(cell, x, switch_gate, NMOS_W, NMOS_L, right=contact_x - NMOS_W + half + POLY_OVER_CONTACT)
    poly_contact(cell, side_x, switch_gate)

    if dummy:
        # Own pull gate, and every PMOS terminal on TA; switch terminals on the substrate bar
        gate(cell, x, pull, CELL_WIDTH, PMOS_L, right=contact_x - CELL_WIDTH + half + POLY_OVER_CONTACT)
        poly_contact(cell, side_x, pull)
        box(cell, LI, strip_x - half, drain - reach, side_x + half, drain + reach)
        box(cell, LI, side_x - half, drain - reach, side_x + half, rows["ntap_top"])
        box(cell, LI, strip_x - half, tb - reach, side_x + half, tb + reach)
        box(cell, LI, side_x - half, tb - reach, side_x + half, rows["bar_top"])
        box(cell, LI, strip_x - half, switch_drain, strip_x + half, rows["bar_top"])
        return

    # Drains joined on li, then a met1 strap across the n-tap and substrate bars
    box(cell, LI, strip_x - half, drain - reach, finger_x[-1] + CENTRE + half, drain + reach)
    mcon(cell, strip_x, drain)
    mcon(cell, strip_x, switch_drain)
    pad = CONTACT + 2 * MET1_OVER_MCON
    box(cell, MET1, strip_x - pad / 2, switch_drain, strip_x + pad / 2, drain)

    # TB, and the switch gate down to its bus
    mcon(cell, strip_x, tb)
    drop = tb - pad / 2 - METAL_SPACE - pad / 2
    box(cell, LI, side_x - half, drop - half, side_x + half, switch_gate)
    mcon(cell, side_x, drop)
    via1(cell, side_x, rows["bus"][net])
    width = VIA + 2 * METAL_OVER_VIA
    box(cell, MET1, side_x - width / 2, rows["bus"][net], side_x + width / 2, drop)


# Detector

# Every device of the detector, in the order it is placed. MOS terminals are drain, gate, source and
# body, and a MIM's top plate comes first. Natives and NMOS share one row in a VSS ring, PMOS sit in
# one n-well for each body net, and the capacitors beside them.
DETECTOR = [
    # name, kind, W, L, terminals
    ("sensen1", "nmos", 0.42, 0.5, ("SENSE", "HA", "SENSEMID", "VSS")),
    ("sensen2", "nmos", 0.42, 0.5, ("SENSEMID", "HA", "VSS", "VSS")),
    ("casc", "native", 0.42, 1.0, ("TB", "VBAT", "HA", "VSS")),
    ("head", "native", 2.0, 2.0, ("VBAT", "VBAT", "TOP", "VSS")),
    ("outn", "nmos", 2.0, 0.5, ("TRIP", "SENSE", "VSS", "VSS")),
    ("kick", "native", 0.42, 8.0, ("HA", "VSS", "FALL", "VSS")),
    ("restore", "native", 0.42, 1.0, ("FALL", "FALL", "VSS", "VSS")),
    # The pinch gate's devices sit together below its mirror, so that GATE's track is short, and
    # the level chain's natives follow them from below its diodes
    ("floor", "native", 2.0, 1.0, ("HA", "VSS", "HB", "VSS")),
    ("pinch", "native", 0.42, 2.0, ("HB", "GATE", "VSS", "VSS")),
    ("load", "native", 1.68, 4.0, ("VBAT", "GATE", "GATE", "VSS")),
    ("enable", "nmos", 0.42, 0.5, ("GATE", "TRIP", "DROP", "VSS")),
    ("drop", "nmos", 0.63, 2.0, ("DROP", "LEVEL", "VSS", "VSS")),
    ("bias1", "native", 0.42, 10.0, ("SHIFT", "VSS", "VSS", "VSS")),
    ("bias2", "native", 0.42, 10.0, ("SHIFT", "VSS", "VSS", "VSS")),
    ("sink1", "native", 0.42, 8.0, ("LEVEL", "VSS", "FALL", "VSS")),
    ("sink2", "native", 0.42, 8.0, ("LEVEL", "VSS", "FALL", "VSS")),
    ("sink3", "native", 0.42, 8.0, ("LEVEL", "VSS", "FALL", "VSS")),
    ("sink4", "native", 0.42, 8.0, ("LEVEL", "VSS", "FALL", "VSS")),
    ("outnative", "native", 0.42, 16.0, ("TRIP", "SENSE", "VSS", "VSS")),
    ("sensep", "pmos", 1.0, 0.5, ("SENSE", "HA", "TA", "VBAT")),
    ("outp", "pmos", 0.42, 16.0, ("TRIP", "SENSE", "VBAT", "VBAT")),
    ("rtop", "pmos", 0.42, 1.75, ("TA", "VSS", "TOP", "VBAT")),
    ("source", "pmos", 0.42, 2.0, ("GATE", "SHIFT", "VBAT", "VBAT")),
    ("shift1a", "pmos", 0.84, 2.0, ("SHIFT", "SHIFT", "VBAT", "VBAT")),
    ("shift1b", "pmos", 0.84, 2.0, ("SHIFT", "SHIFT", "VBAT", "VBAT")),
    ("shift1c", "pmos", 0.84, 2.0, ("SHIFT", "SHIFT", "VBAT", "VBAT")),
    ("shift1d", "pmos", 0.84, 2.0, ("SHIFT", "SHIFT", "VBAT", "VBAT")),
    ("shift2a", "pmos", 0.84, 2.0, ("LEVEL", "LEVEL", "SHIFT", "VBAT")),
    ("shift2b", "pmos", 0.84, 2.0, ("LEVEL", "LEVEL", "SHIFT", "VBAT")),
    ("shift2c", "pmos", 0.84, 2.0, ("LEVEL", "LEVEL", "SHIFT", "VBAT")),
    ("shift2d", "pmos", 0.84, 2.0, ("LEVEL", "LEVEL", "SHIFT", "VBAT")),
    ("clevel", "mim", 1.4, 1.4, ("LEVEL", "VBAT")),
    ("cshift", "mim", 2.0, 2.0, ("SHIFT", "VBAT")),
    ("cta", "mim", 12.5, 12.5, ("VBAT", "TA")),
    ("cdetb", "mim", 2.0, 2.0, ("VBAT", "SENSE")),
    ("ctrip", "mim", 2.0, 2.0, ("TRIP", "VSS")),
    ("cfall", "mim", 7.5, 7.5, ("VBAT", "FALL")),
]
DETECTOR_PORTS = ["VBAT", "VSS", "TRIP", "TA", "TB", "HA", "HB"]
# GATE carries a few tenths of a nA at ss and 0 C, so its track is the channel's lowest, beside the
# substrate ring and away from TRIP and FALL, which move with VBAT
DETECTOR_QUIET = ["GATE"]

# Hysteresis pair, whose HB port reaches no device
HYSTERESIS = [
    ("on", "native", 0.42, 2.0, ("HA", "HYS", "LEG", "VSS")),
    ("leg", "native", 2.8, 1.0, ("LEG", "RISE", "VSS", "VSS")),
    ("settle", "native", 0.42, 1.0, ("RISE", "RISE", "VSS", "VSS")),
    ("crise", "mim", 4.0, 4.0, ("RISE", "VBAT")),
]
HYSTERESIS_PORTS = ["VBAT", "VSS", "HYS", "HA", "HB"]

# Layers of the natives and passives
LVTN = (125, 44)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

# Rules and spacings of the detector and the hysteresis pair (um)
STUB = CONTACT + 2 * MET1_OVER_MCON
TRACK = VIA + 2 * METAL_OVER_VIA
STUB_PITCH = TRACK + METAL_SPACE
LICON_PITCH = 0.34
GATE_CONTACT_Y = POLY_CONTACT_TO_DIFF + CONTACT / 2
NPC_REACH = GATE_CONTACT_Y + CONTACT / 2 + NPC_OVER_CONTACT
LVTN_OVER_GATE = 0.18
RING_CLEARANCE = 0.3
DEVICE_GAP = 0.4
WELL_GAP = 2.5
PASSIVE_GAP = 1.0
VIA2_SIZE = 0.2
VIA3_SIZE = 0.2
MET2_OVER_VIA2 = 0.085
MET3_PAD = 0.5
MET4_OVER_VIA3 = 0.09
MET3_OVER_CAPM = 0.2
CAPM_TO_METAL3 = 1.4
CAPM_OVER_VIA3 = 0.2
VIA3_PITCH = 0.4
CAP_GAP = 1.5

# Step and bound of the placement search
SLIDE = 0.05
SLIDES = 400


def clear(pins, blocked):
    """An upper stub passes a lower one only when its track lies above the lower one's."""
    return all(abs(x - other) >= STUB_PITCH - 1e-6 or track > other_track
               for x, track in pins for other, other_track in blocked)


def slide(x, offsets, blocked):
    """First x from the given one at which pins at these offsets, each with its track, clear the
    blocked stubs."""
    for k in range(SLIDES):
        trial = snap(x + k * SLIDE)
        if clear([(trial + offset, track) for offset, track in offsets], blocked):
            return trial
    raise RuntimeError(f"no free pin column within {SLIDES * SLIDE:.1f} um of x = {x:.2f}")


def track_order(devices, ports, quiet=()):
    """Nets in the order of their tracks from the substrate row upwards: the quiet nets first, then
    nets mostly wired below, so that few stubs from the two sides have to pass each other."""
    below, above = {}, {}
    for _, kind, _, _, terminals in devices:
        if kind in ("native", "nmos"):
            row, tie = below, "VSS"
        else:
            row, tie = above, terminals[3] if kind == "pmos" else None
        for net in terminals[:3]:
            if net != tie:
                row[net] = row.get(net, 0) + 1
    nets = list(dict.fromkeys(list(below) + list(above) + ports))
    return sorted(nets, key=lambda net: (net not in quiet,
                                         above.get(net, 0) / max(1, above.get(net, 0) + below.get(net, 0))))


def mos_columns(length):
    """Drain contact, gate centre and source contact from the diffusion's left edge, and its length.
    Short gates get wider contact gaps, so that each terminal has its own stub column."""
    gap = max(CONTACT_TO_GATE, STUB_PITCH - CONTACT / 2 - length / 2)
    drain = DIFF_OVER_CONTACT + CONTACT / 2
    centre = drain + CONTACT / 2 + gap + length / 2
    source = centre + length / 2 + gap + CONTACT / 2
    return drain, centre, source, source + CONTACT / 2 + DIFF_OVER_CONTACT


def mos_pins(length, nets, tie):
    drain, centre, source, _ = mos_columns(length)
    return [(x, net) for x, net in zip((drain, centre, source), nets[:3]) if net != tie]


def mos(cell, x, width, length, nets, tie, far):
    """Horizontal device whose diffusion has its top edge at y = 0. Terminals on the tie net go
    down on li to the ring bar at y = far, the others end in an mcon above. Returns the pins."""
    drain_x, centre, source_x, end = mos_columns(length)
    box(cell, DIFF, x, -width, x + end, 0)
    drain, gate_net, source = nets[:3]
    pins = []

    # Source and drain columns
    count = max(1, int((width - 2 * DIFF_OVER_CONTACT - CONTACT) / LICON_PITCH + 1e-6) + 1)
    top = -width / 2 + (count - 1) * LICON_PITCH / 2
    bottom = top - (count - 1) * LICON_PITCH
    half = CONTACT / 2
    for xc, net in ((x + drain_x, drain), (x + source_x, source)):
        for k in range(count):
            square(cell, LICON, xc, top - k * LICON_PITCH, CONTACT)
        low = far if net == tie else bottom - half - LI_OVER_CONTACT
        box(cell, LI, xc - half, low, xc + half, top + half + LI_OVER_CONTACT)
        if net != tie:
            mcon(cell, xc, top)
            pins.append((xc, top, net))

    # Gate, contacted above or, when tied, below
    xg = x + centre
    if gate_net == tie:
        yc = -width - GATE_CONTACT_Y
        box(cell, POLY, xg - length / 2, yc, xg + length / 2, ENDCAP)
        poly_contact(cell, xg, yc)
        box(cell, LI, xg - half, far, xg + half, yc)
    else:
        yc = GATE_CONTACT_Y
        box(cell, POLY, xg - length / 2, -width - ENDCAP, xg + length / 2, yc)
        poly_contact(cell, xg, yc)
        mcon(cell, xg, yc)
        pins.append((xg, yc, gate_net))
    return pins, (xg - length / 2, -width, xg + length / 2, 0), end


def device_row(cell, devices, tie, start, tracks, blocked):
    """One row of MOS in a tap ring on the tie net, drawn with the diffusions' top edges at y = 0
    and the pins above them. Each device moves right until its pins clear the blocked stubs.
    Returns the pins, the gates, the ring's outer box and the device boxes."""
    placed, cursor = [], start + TAP_WIDTH + RING_CLEARANCE + DEVICE_GAP
    for name, kind, width, length, nets in devices:
        offsets = [(x, tracks[net]) for x, net in mos_pins(length, nets, tie)]
        x = slide(cursor, offsets, blocked)
        placed.append((x, name, kind, width, length, nets))
        cursor = x + mos_columns(length)[3] + DEVICE_GAP
    lowest = min(-width for _, _, _, width, _, _ in placed)
    far = lowest - NPC_REACH - RING_CLEARANCE
    outer = (start, far - TAP_WIDTH, cursor + RING_CLEARANCE + TAP_WIDTH, NPC_REACH + RING_CLEARANCE + TAP_WIDTH)

    pins, gates, boxes = [], [], []
    for x, name, kind, width, length, nets in placed:
        device_pins, gate_box, end = mos(cell, x, width, length, nets, tie, far)
        pins += device_pins
        gates.append((kind, gate_box))
        boxes.append((name, (x, -width, x + end, 0)))

    # Ring, tapped to its net by one stub from the near bar
    implant = NSDM if devices[0][1] == "pmos" else PSDM
    ring(cell, *outer, implant)
    bar = outer[3] - TAP_WIDTH / 2
    # Stubs on the same side always block
    own = [(x, float("inf")) for x, _, _ in pins]
    xr = slide(outer[0] + TAP_WIDTH + STUB, [(0.0, tracks[tie])], blocked + own)
    mcon(cell, xr, bar)
    pins.append((xr, bar, tie))
    return pins, gates, outer, boxes


def substrate_row(cell, devices, tracks):
    pins, gates, outer, boxes = device_row(cell, devices, "VSS", 0.0, tracks, [])
    left = min(shape[0] for _, shape in boxes)
    bottom = min(shape[1] for _, shape in boxes)
    right = max(shape[2] for _, shape in boxes)
    for layer, margin in ((NSDM, IMPLANT_OVER_DIFF), (HVNTM, HVNTM_OVER_NDIFF)):
        box(cell, layer, left - margin, bottom - margin, right + margin, margin)
    for kind, (x0, y0, x1, y1) in gates:
        if kind == "native":
            box(cell, LVTN, x0 - LVTN_OVER_GATE, y0 - LVTN_OVER_GATE, x1 + LVTN_OVER_GATE, y1 + LVTN_OVER_GATE)
    box(cell, HVI, outer[0] - HVI_OVER_DIFF, outer[1] - HVI_OVER_DIFF, outer[2] + HVI_OVER_DIFF,
        outer[3] + HVI_OVER_DIFF)
    return pins, outer, boxes


def well_rows(cell, devices, tracks, blocked):
    """PMOS in one n-well for each body net, side by side from x = 0."""
    pins, boxes, start, outers = [], [], 0.0, []
    bodies = list(dict.fromkeys(nets[3] for *_, nets in devices))
    for body in bodies:
        group = [device for device in devices if device[4][3] == body]
        group_pins, _, outer, group_boxes = device_row(cell, group, body, start, tracks, blocked)
        pins += group_pins
        boxes += group_boxes
        inner = [outer[0] + TAP_WIDTH + IMPLANT_OVER_DIFF, outer[1] + TAP_WIDTH + IMPLANT_OVER_DIFF,
                 outer[2] - TAP_WIDTH - IMPLANT_OVER_DIFF, outer[3] - TAP_WIDTH - IMPLANT_OVER_DIFF]
        box(cell, PSDM, *inner)
        well = (outer[0] - NWELL_OVER_DIFF, outer[1] - NWELL_OVER_DIFF, outer[2] + NWELL_OVER_DIFF,
                outer[3] + NWELL_OVER_DIFF)
        box(cell, NWELL, *well)
        box(cell, HVI, well[0] - HVI_OVER_DIFF, well[1] - HVI_OVER_DIFF, well[2] + HVI_OVER_DIFF,
            well[3] + HVI_OVER_DIFF)
        outers.append(well)
        start = well[2] + WELL_GAP + NWELL_OVER_DIFF
    return pins, outers, boxes


def via_stack(cell, x, y, metal4=False):
    """From met1 up to met3, or met4, at one point."""
    via1(cell, x, y)
    square(cell, VIA2, x, y, VIA2_SIZE)
    square(cell, MET2, x, y, VIA2_SIZE, MET2_OVER_VIA2)
    square(cell, MET3, x, y, MET3_PAD)
    if metal4:
        square(cell, VIA3, x, y, VIA3_SIZE)
        square(cell, MET4, x, y, VIA3_SIZE, MET4_OVER_VIA3)


def mim_pins(side):
    return [MET3_PAD / 2, MET3_OVER_CAPM + side - MET3_PAD / 2]


def mim(cell, x, y, side, nets):
    """cap_mim_m3_1 whose met3 plate starts at x. The plate comes down on a tab, and the top plate on
    a met4 strap, to via stacks at y; the strap's landing keeps the kit's distance from the capm."""
    top_net, bottom_net = nets
    capm_y = y + MET3_PAD / 2 + CAPM_TO_METAL3
    capm_x = x + MET3_OVER_CAPM
    box(cell, CAPM, capm_x, capm_y, capm_x + side, capm_y + side)
    box(cell, MET3, x, capm_y - MET3_OVER_CAPM, capm_x + side + MET3_OVER_CAPM, capm_y + side + MET3_OVER_CAPM)
    bottom_x, top_x = (x + offset for offset in mim_pins(side))

    # Bottom plate
    box(cell, MET3, x, y, x + MET3_PAD, capm_y)
    via_stack(cell, bottom_x, y)

    # Top plate: via3 field, met4 over it and the strap
    count = int((side - 2 * CAPM_OVER_VIA3 - VIA3_SIZE) / VIA3_PITCH + 1e-6) + 1
    span = (count - 1) * VIA3_PITCH
    for i in range(count):
        for j in range(count):
            square(cell, VIA3, capm_x + side / 2 - span / 2 + i * VIA3_PITCH,
                   capm_y + side / 2 - span / 2 + j * VIA3_PITCH, VIA3_SIZE)
    cover = CAPM_OVER_VIA3 - MET4_OVER_VIA3
    box(cell, MET4, capm_x + cover, capm_y + cover, capm_x + side - cover, capm_y + side - cover)
    box(cell, MET4, top_x - MET3_PAD / 2, y, top_x + MET3_PAD / 2, capm_y + cover + MET3_PAD)
    via_stack(cell, top_x, y, metal4=True)
    outline = (x, y - MET3_PAD / 2, capm_x + side + MET3_OVER_CAPM, capm_y + side + MET3_OVER_CAPM)
    return [(bottom_x, y, bottom_net), (top_x, y, top_net)], outline


def channel_block(cell, devices, ports, quiet=()):
    """Substrate row at the bottom, n-wells and passives at the top, and between them one met2 track
    for each net, reached by met1 stubs from both sides."""
    lower = [device for device in devices if device[1] in ("native", "nmos")]
    wired = [device for device in lower if device[4][3] != "VSS"]
    if wired:
        raise ValueError(f"{wired[0][0]} has its body on {wired[0][4][3]}, but the substrate is VSS")
    nets = track_order(devices, ports, quiet)
    tracks = {net: k for k, net in enumerate(nets)}

    # Lower row, drawn in place
    lower_pins, lower_ring, boxes = substrate_row(cell, lower, tracks)
    below = [(x, tracks[net]) for x, _, net in lower_pins]

    # Upper rows, drawn with their pins up and then flipped over the channel
    upper = gdstk.Cell("upper")
    pmos = [device for device in devices if device[1] == "pmos"]
    well_pins, wells, well_boxes = well_rows(upper, pmos, tracks, below)

    # Channel, one track for each net
    track_pitch = TRACK + METAL_SPACE
    channel_bottom = lower_ring[3] + RING_CLEARANCE
    track_y = {net: channel_bottom + TRACK / 2 + k * track_pitch for k, net in enumerate(nets)}
    channel_top = channel_bottom + len(nets) * track_pitch - METAL_SPACE + RING_CLEARANCE
    upper_pins = []
    if wells:
        flip = channel_top + max(well[3] for well in wells) - NWELL_OVER_DIFF
        cell.add(gdstk.Reference(upper, (0, flip), x_reflection=True))
        upper_pins = [(x, flip - y, net) for x, y, net in well_pins]
        boxes += [(name, (x0, flip - y1, x1, flip - y0)) for name, (x0, y0, x1, y1) in well_boxes]

    # Passives beside the wells, pins at one height
    taken = list(below)
    cursor = max((well[2] for well in wells), default=0.0) + PASSIVE_GAP
    pin_y = channel_top + MET3_PAD / 2 + RING_CLEARANCE
    for name, kind, width, length, terminals in devices:
        if kind == "mim":
            offsets = [(offset, tracks[net]) for offset, net in zip(mim_pins(width), terminals[::-1])]
            x = slide(cursor, offsets, taken)
            pins, outline = mim(cell, x, pin_y, width, terminals)
        else:
            continue
        upper_pins += pins
        boxes.append((name, outline))
        cursor = outline[2] + CAP_GAP

    # Stubs and tracks
    spans = {}
    for x, y, net in lower_pins + upper_pins:
        yt = track_y[net]
        box(cell, MET1, x - STUB / 2, min(y, yt), x + STUB / 2, max(y, yt))
        via1(cell, x, yt)
        spans.setdefault(net, []).append(x)

    # A port that reaches no device still gets a short piece of its track, so that its label lies on
    # metal and LVS finds every port of the schematic.
    left = min(x for x, _, _ in lower_pins + upper_pins)
    for net in nets:
        xs = spans.get(net, [left, left + STUB_PITCH])
        yt = track_y[net]
        box(cell, MET2, min(xs) - TRACK / 2, yt - TRACK / 2, max(xs) + TRACK / 2, yt + TRACK / 2)
        if net in ports:
            label(cell, MET2, net, min(xs), yt)

    cell.flatten()
    return boxes


def build(folder):
    """Writes each block to its own GDS file, with the block as the top cell."""
    folder.mkdir(parents=True, exist_ok=True)
    drawn = {}
    blocks = [("trim_array", trim_array),
              ("detector", partial(channel_block, devices=DETECTOR, ports=DETECTOR_PORTS, quiet=DETECTOR_QUIET)),
              ("hysteresis", partial(channel_block, devices=HYSTERESIS, ports=HYSTERESIS_PORTS))]
    for name, draw in blocks:
        library = gdstk.Library("vigil_core", unit=1e-6, precision=1e-9)
        cell = library.new_cell(name)
        drawn[name] = (cell, draw(cell))
        library.write_gds(str(folder / f"{name}.gds"))
    return drawn


# Layers in the plot, bottom first, with their colours
PLOT_LAYERS = [(NWELL, "#d8d0a8", "n-well"), (DIFF, "#3c9a3c", "diffusion"), (TAP, "#7cc47c", "tap"),
               (POLY, "#d03030", "poly"), (LI, "#5a6fd6", "li"), (MET1, "#9a4fc0", "met1"),
               (MET2, "#30b0c0", "met2"), (MET3, "#c09030", "met3"), (CAPM, "#e07020", "capm"),
               (MET4, "#607080", "met4")]
SHORT_NAMES = {"dummy": "D", "base": "B"}
CORE_GAP = 5.0
CLOSE_UP = 30.0


def plot(drawn, path):
    """The trim array with each column's group above it, the detector and the hysteresis pair beside
    it, as the three sit in the core, and the detector's left end up close."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch

    trim, columns = drawn["trim_array"]
    block, devices = drawn["detector"]
    pair, pair_devices = drawn["hysteresis"]
    (tx0, ty0), (tx1, ty1) = trim.bounding_box()
    (dx0, dy0), (dx1, dy1) = block.bounding_box()
    (hx0, hy0), (hx1, hy1) = pair.bounding_box()
    shift = tx1 + CORE_GAP - dx0
    pair_shift = dx1 + shift + CORE_GAP - hx0

    figure, (core, close) = plt.subplots(2, 1, figsize=(12, 7.5), dpi=110,
                                         gridspec_kw={"height_ratios": [1, 1.4]})
    for axes, offset in ((core, shift), (close, 0.0)):
        for layer, colour, _ in PLOT_LAYERS:
            shapes = [p.points + (offset, 0) for p in block.polygons if (p.layer, p.datatype) == layer]
            if axes is core:
                shapes += [p.points for p in trim.polygons if (p.layer, p.datatype) == layer]
                shapes += [p.points + (pair_shift, 0) for p in pair.polygons if (p.layer, p.datatype) == layer]
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=0.6 if layer == NWELL else 0.45))
        narrow = 2.5 if axes is core else 1.5
        for name, (x0, y0, x1, y1) in devices:
            if axes is core or x1 < dx0 + CLOSE_UP:
                axes.text((x0 + x1) / 2 + offset, (y0 + y1) / 2, name, fontsize=5 if axes is core else 8,
                          ha="center", va="center", rotation=90 if x1 - x0 < narrow else 0)
        axes.set_aspect("equal")
        axes.set_xlabel("um")
    for name, (x0, y0, x1, y1) in pair_devices:
        core.text((x0 + x1) / 2 + pair_shift, (y0 + y1) / 2, name, fontsize=5, ha="center", va="center",
                  rotation=90 if x1 - x0 < 2.5 else 0)
    for xc, name in columns:
        core.text(xc + CELL_WIDTH / 2, ty1 + 0.3, SHORT_NAMES.get(name, name.removeprefix("bit")),
                  fontsize=5, ha="center", va="bottom")
    core.set_xlim(tx0 - 1, hx1 + pair_shift + 1)
    core.set_ylim(min(ty0, dy0, hy0) - 1, max(ty1 + 1.5, dy1, hy1) + 1)
    core.set_title(f"trim_array {tx1 - tx0:.1f} by {ty1 - ty0:.1f} um (D dummy, B base, 0 to 4 trim bit), "
                   f"detector {dx1 - dx0:.1f} by {dy1 - dy0:.1f} um, "
                   f"hysteresis {hx1 - hx0:.1f} by {hy1 - hy0:.1f} um", fontsize=9)

    for text in block.labels:
        if text.origin[0] < dx0 + CLOSE_UP:
            close.annotate(text.text, text.origin, fontsize=7, ha="right", va="center")
    close.set_xlim(dx0 - 1, dx0 + CLOSE_UP)
    close.set_ylim(dy0, max(y1 for _, (x0, _, _, y1) in devices if x0 < dx0 + CLOSE_UP) + 1.5)
    close.set_title("detector, left end: substrate row, channel with its port labels, n-well row", fontsize=9)
    close.legend(handles=[Patch(color=colour, alpha=0.6, label=name) for _, colour, name in PLOT_LAYERS],
                 loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(path, bbox_inches="tight")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build/layout", help="folder for the GDS files")
    parser.add_argument("--plot", type=Path, help="also write a PNG of the drawn core")
    arguments = parser.parse_args()
    drawn = build(arguments.out)
    for name, (cell, _) in drawn.items():
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{arguments.out / name}.gds: {name} {x1 - x0:.2f} by {y1 - y0:.2f} um")
    columns = drawn["trim_array"][1]
    print("columns: " + " ".join(SHORT_NAMES.get(name, name.removeprefix("bit")) for _, name in columns))
    if arguments.plot:
        plot(drawn, arguments.plot)


if __name__ == "__main__":
    main()
