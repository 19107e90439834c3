import csv
import functools
import math
import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path[:0] = [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/dac_core.gds"
BUSES = ROOT / "build/layout/dac_core_buses.csv"
UNITS = ROOT / "build/layout/dac_core_units.csv"

# device sizes, as in spice/dac_core.spice: PCell, w, l, fingers or bends
SIZES = {
    "unit_switch": ("nmosHV", "1u", "0.45u", 1),
    "unit_cascode": ("nmosHV", "1u", "7u", 1),
    "bias_diode": ("pmosHV", "2u", "2u", 2),
    "bias_off": ("pmosHV", "1u", "0.45u", 1),
    "follow_src": ("pmosHV", "14u", "2u", 14),
    "vcr_src": ("pmosHV", "2u", "2u", 2),
    "follow": ("pmosHV", "20u", "1u", 4),
    "vcr_diode": ("nmosHV", "4u", "1u", 1),
    "vcr_off": ("nmosHV", "1u", "0.45u", 1),
    "rep_cas": ("nmosHV", "16u", "1u", 8),
    "x_off": ("nmosHV", "1u", "0.45u", 1),
    "g_off": ("nmosHV", "1u", "0.45u", 1),
    "sink_cas": ("nmosHV", "20u", "0.5u", 4),
    "track": ("rppd", "0.5u", "90u", 3),
    "cx": ("cmim", "30u", "30u", None),
}

# periphery rows from the bottom up: device, drain, gate, source
PERIPHERY = {
    "nmos": [("vcr_diode", "vcr", "vcr", "track"), ("vcr_off", "vcr", "run_b", "vss"),
             ("rep_cas", "x", "vcr", "r"), ("x_off", "x", "run_b", "vss"),
             ("g_off", "g", "run_b", "vss"), ("sink_cas", "s", "cgs", "n")],
    "follower": [("follow", "vss", "xf", "g")],
    "pmos": [("bias_diode", "ibias", "ibias", "vddh"), ("bias_off", "ibias", "run", "vddh"),
             ("follow_src", "g", "ibias", "vddh"), ("vcr_src", "vcr", "ibias", "vddh")],
}
BULK = {"nmos": "vss", "follower": "g", "pmos": "vddh"}

# inner grid of units and one ring of dummies around it
INNER_COLUMNS, INNER_ROWS = 4, 18
BITS = [1, 2, 4, 8, 16, 32]
REPLICAS = 4
UNIT_GAP = 0.71

# Metal3 tracks over each row, Metal2 spines left of the rows; nets from the rows outwards
NETS = ["vss", "n", "r", "g", "sw0", "sw1", "sw2", "sw3", "sw4", "sw5", "vddh", "x", "xf", "cgs", "s",
        "ibias", "run", "run_b", "vcr", "track"]
PORTS = ["sw0", "sw1", "sw2", "sw3", "sw4", "sw5", "x", "xf", "cgs", "s", "r", "n", "ibias", "run", "run_b", "vddh", "vss"]
TRACK_WIDTH = {"vss": 0.6, "n": 0.5, "s": 0.8}
SPINE_WIDTH = {"vss": 4.0, "n": 3.0, "s": 1.5, "r": 0.6, "g": 0.6}
TRACK_SPACE = 0.3
SPINE_SPACE = 0.6
BUS_NETS = ("vss", "n", "r")

# typical sheet and via resistance of the kit's extraction rules
SHEET_OHMS = {"Metal2": 0.088, "Metal3": 0.088}
VIA_OHMS = 9.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
LABEL = (10, 25)
VIA = 0.19
GRID = 0.005



def micron(value):
    return float(str(value).removesuffix("u"))


def check_sizes():
    """Warn where the table differs from the schematic, since LVS will then fail."""
    text = (ROOT / "spice/dac_core.spice").read_text()
    for key, (_, w, l, count) in SIZES.items():
        name = {"unit_switch": "xsw", "unit_cascode": "xupper"}.get(key, f"x{key}")
        count_key = "b" if key == "track" else "ng"
        line = re.search(rf"^{name}\s[^;\n]*", text, re.M)
        found = dict(re.findall(r"(\w+)=(\S+)", line.group())) if line else {}
        drawn = {"w": w, "l": l, count_key: count or 1}
        wanted = {"w": found.get("w", 0), "l": found.get("l", 0), count_key: found.get(count_key, 1)}
        if any(not math.isclose(micron(drawn[k]), micron(wanted[k])) for k in drawn):
            print(f"warning: {name} is drawn at {drawn} but the schematic has {wanted}", file=sys.stderr)


layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("dac_core")
library = db.Library.library_by_name("SG13_dev")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def vias(layer, x1, y1, x2, y2, size=VIA, space=0.29):
    """As many vias as fit in the box, centred, at the spacing of large arrays; returns the count."""
    count_x = max(1, int((x2 - x1 - size) / (size + space)) + 1)
    count_y = max(1, int((y2 - y1 - size) / (size + space)) + 1)
    x0 = (x1 + x2 - count_x * size - (count_x - 1) * space) / 2
    y0 = (y1 + y2 - count_y * size - (count_y - 1) * space) / 2
    for i in range(count_x):
        for j in range(count_y):
            x, y = snap(x0 + i * (size + space)), snap(y0 + j * (size + space))
            box(layer, x, y, x + size, y + size)
    return count_x * count_y


def pcell(name, **values):
    declaration = library.layout().pcell_declaration(name)
    params = {p.name: p.default for p in declaration.get_parameters()}
    params.update(values)
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, x, y, rotation=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))


def shapes_of(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted((b.left * layout.dbu, b.bottom * layout.dbu, b.right * layout.dbu, b.top * layout.dbu)
                  for b in (p.bbox() for p in region.each()))


@functools.cache
def transistor(key):
    kind, w, l, fingers = SIZES[key]
    cell = pcell(kind, w=w, l=l, ng=str(fingers))
    columns = [(x1 + x2) / 2 for x1, _, x2, _ in shapes_of(cell, "Metal1")]
    gates = [(x1, x2) for x1, _, x2, _ in shapes_of(cell, "GatPoly")]
    active = shapes_of(cell, "Activ")[-1]
    return cell, columns, gates, active[3] - active[1], active[2]


# A terminal is (x, y, net, landing, name). The landing is "sd" for a Metal1 contact column,
# "pad" for a Metal1 pad and "m2" for a Metal2 pad.
def gate_contact(x1, x2, top_of_active, xc):
    """Poly bar over the gate ends from x1 to x2, with a contact at xc."""
    yb = top_of_active + 0.18
    box("GatPoly", x1, yb, x2, yb + 0.44)
    yc = yb + 0.22
    box("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    box("Metal1", xc - 0.15, yc - 0.17, xc + 0.15, yc + 0.17)
    return yc


def mos(key, x, y, drain, gate, source):
    cell, columns, gates, finger, _ = transistor(key)
    place(cell, x, y)
    terminals = []
    for i, column in enumerate(columns):
        net, pin = (source, "s") if i % 2 == 0 else (drain, "d")
        terminals.append((x + column, y + finger / 2, net, "sd", f"x{key}.{pin}{i}"))
    middle = gates[len(gates) // 2]
    xc = x + (middle[0] + middle[1]) / 2
    yc = gate_contact(x + gates[0][0], x + gates[-1][1], y + finger, xc)
    terminals.append((xc, yc, gate, "pad", f"x{key}.g"))
    return terminals, x + cell.dbbox().right, finger


def unit_length():
    _, sw_columns, _, _, _ = transistor("unit_switch")
    _, cas_columns, _, _, cas_right = transistor("unit_cascode")
    upper = sw_columns[-1] - cas_columns[0]
    return upper + cas_columns[-1] - cas_columns[0] + cas_right


def unit(name, x, y, drain, gate, enable):
    """Switch and two cascode devices in one strip of Activ, sharing their inner contact columns."""
    switch, sw_columns, sw_gates, finger, _ = transistor("unit_switch")
    cascode, cas_columns, cas_gates, _, cas_right = transistor("unit_cascode")
    upper = x + sw_columns[-1] - cas_columns[0]
    lower = upper + cas_columns[-1] - cas_columns[0]
    for cell, at in ((switch, x), (cascode, upper), (cascode, lower)):
        place(cell, at, y)
    en_x = x + sum(sw_gates[0]) / 2
    yc = gate_contact(x + sw_gates[0][0], x + sw_gates[0][1], y + finger, en_x)
    g_x = upper + cas_columns[-1]
    gate_contact(upper + cas_gates[0][0], lower + cas_gates[0][1], y + finger, g_x)
    terminals = [(x + sw_columns[0], y + finger / 2, drain, "sd", f"{name}.d"), (en_x, yc, enable, "pad", f"{name}.en"),
                 (g_x, yc, gate, "pad", f"{name}.g"), (lower + cas_columns[-1], y + finger / 2, "vss", "sd", f"{name}.vss")]
    return terminals, lower + cas_right, finger


def stub(x, y_from, y_to, landing):
    """Metal2 from a terminal up to a Metal3 track, with the vias at both ends."""
    if landing == "sd":
        box("Metal1", x - 0.11, y_from - 0.15, x + 0.11, y_from + 0.15)
    if landing != "m2":
        box("Via1", x - VIA / 2, y_from - VIA / 2, x + VIA / 2, y_from + VIA / 2)
    box("Metal2", x - 0.1, y_from - 0.15, x + 0.1, y_to + 0.15)
    box("Via2", x - VIA / 2, y_to - VIA / 2, x + VIA / 2, y_to + VIA / 2)


# common-centroid assignment of the inner grid
CENTRE = ((INNER_ROWS - 1) / 2, (INNER_COLUMNS - 1) / 2)
ASPECT = 0.5  # about the row pitch over the unit pitch, only for ranking places by distance


def distance(a, b):
    return math.hypot((a[0] - b[0]) * ASPECT, a[1] - b[1])


def assign_array():
    """Point-symmetric pairs: replicas at the centre, the spare pairs in the corners, each bit spread out."""
    rows, columns = INNER_ROWS, INNER_COLUMNS
    pairs = sorted({tuple(sorted([(r, c), (rows - 1 - r, columns - 1 - c)])) for r in range(rows) for c in range(columns)},
                   key=lambda p: (distance(p[0], CENTRE), p))
    grid = {}
    for pair in pairs[:REPLICAS // 2]:
        grid.update(dict.fromkeys(pair, "replica"))
    # the single LSB unit sits next to the replicas, and a dummy takes its mirror place
    grid[pairs[REPLICAS // 2][0]], grid[pairs[REPLICAS // 2][1]] = "bit0", "dummy"
    spares = len(pairs) - REPLICAS // 2 - 1 - sum(BITS[1:]) // 2
    rest = pairs[REPLICAS // 2 + 1:len(pairs) - spares]
    for pair in pairs[len(pairs) - spares:]:
        grid.update(dict.fromkeys(pair, "dummy"))
    # largest bit first, each pair as far as can be from the pairs of its bit already placed
    for bit in reversed(range(1, len(BITS))):
        taken = []
        for _ in range(BITS[bit] // 2):
            pair = max(rest, key=lambda p: (min((distance(a, b) for a in p for b in taken), default=0), -distance(p[0], CENTRE)))
            rest.remove(pair)
            taken += pair
            grid.update(dict.fromkeys(pair, f"bit{bit}"))
    return grid


def unit_nets(role):
    if role == "replica":
        return "r", "g", "vddh"
    if role == "dummy":
        return "vss", "vss", "vss"
    return "n", "g", f"sw{role[3:]}"


def instance_names(grid):
    """Schematic names for the units of the full grid, counted row by row from the bottom."""
    counts, names = {}, {}
    prefix = {"replica": "xrep", "dummy": "xdummy"}
    for row in range(INNER_ROWS + 2):
        for column in range(INNER_COLUMNS + 2):
            role = grid.get((row - 1, column - 1), "dummy")
            index = counts.get(role, 0)
            counts[role] = index + 1
            names[row, column] = f"{prefix.get(role, 'x' + role + '_')}{index}", role
    return names


def channel_nets(terminals, bulk):
    return sorted({net for _, _, net, _, _ in terminals} | {bulk}, key=NETS.index)


def channel_height(nets):
    return sum(TRACK_WIDTH.get(net, 0.3) + TRACK_SPACE for net in nets)


def channel(tag, bulk, terminals, right, top_of_devices, well):
    """Tap strip, Metal3 tracks and stubs over one row; returns its tracks and the top of the channel."""
    tap_y = top_of_devices + 1.02
    tap_height = 1.0 if well else 0.78
    place(pcell("ntap1" if well else "ptap1", w=f"{right + 1.2:.3f}u", l=f"{tap_height}u"), -0.6, tap_y)
    tracks, y = tracks_over(tag, terminals, bulk, tap_y + tap_height + 0.5, right, tap_y + tap_height / 2)
    return tracks, y, tap_y + tap_height


stubs = []  # (net, terminal, x, y from, y to, via cuts in series)
units = []  # (name, role, row, column, active strip from x1, y1 to x2, y2)


def cap_and_resistor():
    """The track resistor with the MIM cap above it, their leads brought up on Metal2 to one channel."""
    kind, w, l, bends = SIZES["track"]
    resistor = pcell(kind, w=w, l=l, b=str(bends))
    right, y = 0.6 + resistor.dbbox().top, 0.8
    place(resistor, right, y, 90)
    # both heads end on one side, so the lower one's Metal1 is led out past the upper one
    heads = [(right - y2, y + x1, right - y1, y + x2) for x1, y1, x2, y2 in shapes_of(resistor, "Metal1")]
    lower, upper = sorted(heads, key=lambda head: head[1])
    box("Metal1", lower[0], lower[1], lower[2] + 1.0, lower[3])
    terminals = [(lower[2] + 0.8, (lower[1] + lower[3]) / 2, "track", "pad", "xtrack.1"),
                 ((upper[0] + upper[2]) / 2, (upper[1] + upper[3]) / 2, "vss", "pad", "xtrack.2")]

    cap = pcell("cmim", w=SIZES["cx"][1], l=SIZES["cx"][2])
    base = y + resistor.dbbox().right + 2.0
    place(cap, 0.6, base + 0.6)
    lead_y = base + cap.dbbox().height() + 1.0
    middle = 0.6 + cap.dbbox().width() / 2
    top_lead, bottom_lead = middle - 4.0, middle + 4.0

    # top plate on TopMetal1, bottom plate on Metal5, both down to Metal2 past the plate's edge
    box("TopMetal1", top_lead - 1.5, lead_y - 3.0, top_lead + 1.5, lead_y + 2.5)
    box("Metal5", top_lead - 1.0, lead_y, top_lead + 1.0, lead_y + 2.0)
    vias("TopVia1", top_lead - 0.9, lead_y + 0.1, top_lead + 0.9, lead_y + 1.9, size=0.42, space=0.42)
    box("Metal5", bottom_lead - 1.0, lead_y - 2.0, bottom_lead + 1.0, lead_y + 2.0)
    for x in (top_lead, bottom_lead):
        for layer, via in (("Metal4", "Via4"), ("Metal3", "Via3"), ("Metal2", "Via2")):
            box(layer, x - 1.0, lead_y, x + 1.0, lead_y + 2.0)
            vias(via, x - 0.9, lead_y + 0.1, x + 0.9, lead_y + 1.9)
    terminals += [(top_lead, lead_y + 1.0, "x", "m2", "xcx.top"), (bottom_lead, lead_y + 1.0, "vss", "m2", "xcx.bottom")]
    return tracks_over("cap", terminals, "vss", lead_y + 2.8, None)


def tracks_over(tag, terminals, bulk, y, right, tap_middle=None):
    """One Metal3 track for each net from y up, and a stub from every terminal to its track."""
    tracks = []
    for net in channel_nets(terminals, bulk):
        width = TRACK_WIDTH.get(net, 0.3)
        taps = sorted((x, name) for x, _, n, _, name in terminals if n == net)
        end = right if net == bulk and right else taps[-1][0] + 0.3
        tracks.append({"net": net, "tag": tag, "y": y + width / 2, "width": width, "right": end, "taps": taps})
        y += width + TRACK_SPACE
    height = {track["net"]: track["y"] for track in tracks}
    for x, y_from, net, landing, name in terminals:
        stub(x, y_from, height[net], landing)
        stubs.append((net, name, x, y_from, height[net], 1 if landing == "m2" else 2))
        if net == bulk and tap_middle:
            box("Via1", x - VIA / 2, tap_middle - VIA / 2, x + VIA / 2, tap_middle + VIA / 2)
    return tracks, y


def build():
    tracks, y = cap_and_resistor()
    y += 2.0

    for name, devices in PERIPHERY.items():
        terminals, x, tallest = [], 0.0, 0.0
        for key, drain, gate, source in devices:
            found, right, finger = mos(key, x, y, drain, gate, source)
            terminals += found
            x, tallest = right + 1.0, max(tallest, finger)
        right = x - 1.0
        found, y_next, tap_top = channel(name, BULK[name], terminals, right, y + tallest, name != "nmos")
        box("ThickGateOx", -1.3, y - 0.7, right + 1.3, tap_top + 0.7)
        if name != "nmos":
            box("NWell", -1.3, y - 0.7, right + 1.3, tap_top + 0.7)
        tracks += found
        y = y_next + 2.5

    # unit array, at one row pitch that fits the fullest channel
    grid = assign_array()
    names = instance_names(grid)
    row_nets = [{"g", "vss"} | {net for column in range(INNER_COLUMNS + 2) for net in unit_nets(names[row, column][1])}
                for row in range(INNER_ROWS + 2)]
    finger = transistor("unit_switch")[3]
    unit_pitch = snap(unit_length() + UNIT_GAP)
    row_pitch = math.ceil((finger + 2.3 + max(channel_height(nets) for nets in row_nets) + 1.0) * 10) / 10
    y += 0.6
    for row in range(INNER_ROWS + 2):
        terminals = []
        for column in range(INNER_COLUMNS + 2):
            name, role = names[row, column]
            found, right, finger = unit(name, column * unit_pitch, y, *unit_nets(role))
            terminals += found
            units.append([name, role, row, column, f"{column * unit_pitch:.3f}", f"{y:.3f}", f"{right:.3f}", f"{y + finger:.3f}"])
        found, y_next, tap_top = channel(f"row{row}", "vss", terminals, right, y + finger, False)
        box("ThickGateOx", -1.3, y - 0.7, right + 1.3, tap_top + 0.3)
        tracks += found
        y += row_pitch

    # spines, joined to their tracks
    spines, x = {}, -1.5
    for net in NETS:
        heights = [track["y"] for track in tracks if track["net"] == net]
        if not heights:
            continue
        width = SPINE_WIDTH.get(net, 0.4)
        foot = min(heights) - (1.0 if net in PORTS else TRACK_WIDTH.get(net, 0.3))
        spines[net] = {"left": x - width, "right": x, "foot": foot, "top": max(heights) + TRACK_WIDTH.get(net, 0.3)}
        box("Metal2", x - width, foot, x, spines[net]["top"])
        x -= width + SPINE_SPACE
    for track in tracks:
        spine, y, half = spines[track["net"]], track["y"], track["width"] / 2
        box("Metal3", spine["left"], y - half, track["right"], y + half)
        track["cuts"] = vias("Via2", spine["left"] + 0.05, y - half + 0.05, spine["right"] - 0.05, y + half - 0.05)

    for net in PORTS:
        spine = spines[net]
        text = db.DText(net, db.DTrans(db.DVector((spine["left"] + spine["right"]) / 2, spine["foot"] + 0.5)))
        top.shapes(layout.layer(*LABEL)).insert(text)
    return grid, names, tracks, spines, unit_pitch, row_pitch


def bus_segments(tracks, spines):
    """Wire segments of the vss, n and r buses: spines, tracks between taps, and stubs."""
    rows = []

    def add(start, end, layer, length, width, cuts=0):
        ohms = SHEET_OHMS[layer] * length / width
        rows.append([start, end, layer, f"{length:.3f}", f"{width:.3f}", f"{ohms:.4f}", f"{VIA_OHMS * cuts:.2f}"])

    for net in BUS_NETS:
        spine = spines[net]
        width = spine["right"] - spine["left"]
        joints = sorted((track["y"], f"{net}.spine.{track['tag']}") for track in tracks if track["net"] == net)
        previous = (spine["foot"] + 0.5, f"{net}.pin")
        for joint in joints:
            add(previous[1], joint[1], "Metal2", joint[0] - previous[0], width)
            previous = joint
        for track in (t for t in tracks if t["net"] == net):
            # a Via2 array joins the track to the spine at the spine's middle
            previous = ((spine["left"] + spine["right"]) / 2, f"{net}.spine.{track['tag']}")
            first = True
            for x, name in track["taps"]:
                add(previous[1], f"{name}.bus", "Metal3", x - previous[0], track["width"], 1 / track["cuts"] if first else 0)
                previous, first = (x, f"{name}.bus"), False
    for net, name, x, y_from, y_to, cuts in stubs:
        if net in BUS_NETS:
            add(f"{name}.bus", name, "Metal2", y_to - y_from, 0.2, cuts)
    return rows


check_sizes()
grid, names, tracks, spines, unit_pitch, row_pitch = build()
GDS.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(GDS))

BUSES.parent.mkdir(parents=True, exist_ok=True)
with BUSES.open("w", newline="") as file:
    writer = csv.writer(file)
    writer.writerow(["from", "to", "layer", "length_um", "width_um", "ohms", "via_ohms"])
    writer.writerows(bus_segments(tracks, spines))

with UNITS.open("w", newline="") as file:
    writer = csv.writer(file)
    writer.writerow(["name", "role", "row", "column", "x1_um", "y1_um", "x2_um", "y2_um"])
    writer.writerows(units)

size = top.dbbox()
print(f"wrote {GDS.relative_to(ROOT)}: {size.width():.1f} x {size.height():.1f} um, "
      f"units at {unit_pitch:.2f} x {row_pitch:.2f} um; {BUSES.relative_to(ROOT)}, {UNITS.relative_to(ROOT)}")
