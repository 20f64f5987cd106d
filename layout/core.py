"""Layout of the VIGIL core, drawn with gdstk."""

import argparse
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# Unit cell and array
PMOS_W = 0.42
PMOS_L = 0.57
NMOS_W = 0.42
NMOS_L = 0.5
BASE_CELLS = 7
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
    """Unit counts of the base and of each trim bit, with the net on its switch gates."""
    return [("base", BASE_CELLS, "VBAT")] + [(f"bit{k}", 2 ** k, f"TRIM{k}") for k in range(TRIM_BITS)]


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
    width = max(PMOS_W, NMOS_W)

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
    """One trim unit: diode and pull PMOS in one strip, the switch below. A dummy has every device
    shorted, the PMOS to TA and the switch to VSS, so LVS drops it."""
    dummy = name == "dummy"
    strip_x = x + CENTRE
    side_x = x + contact_x
    half = CONTACT / 2
    reach = half + LI_OVER_CONTACT

    # PMOS pair: drain, pull gate, middle, diode gate, TA
    (drain, middle, source), (pull, diode) = strip(cell, x, rows["pmos"], PMOS_W, [PMOS_L, PMOS_L], strip_x)
    gate(cell, x, diode, PMOS_W, PMOS_L, right=contact_x - PMOS_W + half + POLY_OVER_CONTACT)
    poly_contact(cell, side_x, diode)
    box(cell, LI, strip_x - half, middle - reach, side_x + half, middle + reach)
    box(cell, LI, side_x - half, middle - half, side_x + half, diode + reach)
    box(cell, LI, strip_x - half, source, strip_x + half, rows["ntap_top"])
    mcon(cell, strip_x, source)

    # Switch: TB, gate, drain
    (tb, switch_drain), (switch_gate,) = strip(cell, x, rows["switch"], NMOS_W, [NMOS_L], strip_x)
    gate(cell, x, switch_gate, NMOS_W, NMOS_L, right=contact_x - NMOS_W + half + POLY_OVER_CONTACT)
    poly_contact(cell, side_x, switch_gate)

    if dummy:
        # Own pull gate, and every PMOS terminal on TA; switch terminals on the substrate bar
        gate(cell, x, pull, PMOS_W, PMOS_L, right=contact_x - PMOS_W + half + POLY_OVER_CONTACT)
        poly_contact(cell, side_x, pull)
        box(cell, LI, strip_x - half, drain - reach, side_x + half, drain + reach)
        box(cell, LI, side_x - half, drain - reach, side_x + half, rows["ntap_top"])
        box(cell, LI, strip_x - half, tb - reach, side_x + half, tb + reach)
        box(cell, LI, side_x - half, tb - reach, side_x + half, rows["bar_top"])
        box(cell, LI, strip_x - half, switch_drain, strip_x + half, rows["bar_top"])
        return

    # Drain strap on met1 across the n-tap and substrate bars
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


def build(path):
    library = gdstk.Library("vigil_core", unit=1e-6, precision=1e-9)
    cell = library.new_cell("trim_array")
    columns = trim_array(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return cell, columns


# Layers in the plot, bottom first, with their colours
PLOT_LAYERS = [(NWELL, "#d8d0a8", "n-well"), (DIFF, "#3c9a3c", "diffusion"), (TAP, "#7cc47c", "tap"),
               (POLY, "#d03030", "poly"), (LI, "#5a6fd6", "li"), (MET1, "#9a4fc0", "met1"),
               (MET2, "#30b0c0", "met2")]
SHORT_NAMES = {"dummy": "D", "base": "B"}


def plot(cell, columns, path):
    """Whole array with each column's group above it, and the left end up close."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch

    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, (whole, close) = plt.subplots(2, 1, figsize=(11, 7.5), dpi=100,
                                          gridspec_kw={"height_ratios": [1, 2.2]})
    for axes in (whole, close):
        for layer, colour, _ in PLOT_LAYERS:
            shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=0.6 if layer == NWELL else 0.45))
        axes.set_aspect("equal")
        axes.set_xlabel("um")
    for xc, name in columns:
        whole.text(xc + PMOS_W / 2, y1 + 0.3, SHORT_NAMES.get(name, name.removeprefix("bit")),
                   fontsize=7, ha="center", va="bottom")
    whole.set_xlim(x0, x1)
    whole.set_ylim(y0, y1 + 1.4)
    whole.set_title(f"trim_array, {x1 - x0:.1f} by {y1 - y0:.1f} um (D dummy, B base, 0 to 4 trim bit)",
                    fontsize=10)

    for text in cell.labels:
        close.annotate(text.text, text.origin, fontsize=8, ha="left", va="center")
    close.set_xlim(x0, columns[3][0] + 1.5)
    close.set_ylim(y0, y1)
    close.set_title("left end: guard rings, dummy and first three units", fontsize=10)
    close.legend(handles=[Patch(color=colour, alpha=0.6, label=name) for _, colour, name in PLOT_LAYERS],
                 loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(path, bbox_inches="tight")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build/layout/trim_array.gds")
    parser.add_argument("--plot", type=Path, help="also write a PNG of the drawn array")
    arguments = parser.parse_args()
    cell, columns = build(arguments.out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{arguments.out}: trim_array {x1 - x0:.2f} by {y1 - y0:.2f} um")
    print("columns: " + " ".join(SHORT_NAMES.get(name, name.removeprefix("bit")) for _, name in columns))
    if arguments.plot:
        plot(cell, columns, arguments.plot)


if __name__ == "__main__":
    main()
