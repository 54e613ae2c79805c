# LMPC core layout

import os
import sys
from collections import defaultdict

import klayout.db as db

# Device sizes as in the netlists: (w per finger, l, fingers) in um, the netlist's w being their product
SIZES = {
    "store_cap_unit": (25.8, 25.8),  # XCA, XCB: four units each, 51.6u x 51.6u in all
    "pre": (4.0, 0.13, 2),  # XMPREA, XMPREB, XMAWAY
    "dis": (7.0, 0.13, 16),  # XMDISA, XMDISB, with half-size dummies XMDIS?C and XMDIS?O
    "dump": (8.0, 0.13, 8),  # XMDUMPA, XMDUMPB
    "dump_dummy": (7.4, 0.13, 4),  # XMDUMPAC, XMDUMPBC
    "enp": (1.0, 0.13, 1),  # xmenp
    "enn": (0.5, 0.13, 1),  # xmenn
    "mirror": (7.3, 2.2, 2),  # one unit of xmdiode or xmout0..5, two units each
    "off": (1.0, 0.13, 1),  # xmoff
    "tail": (5.1, 2.2, 1),  # xmtail
    "pair": (2.0, 2.0, 4),  # xminp and xminn, two fingers each
    "load": (1.5, 5.0, 1),  # xmloadd, xmload
    "cc": (8.0, 8.0),  # xcc
    "rlink": (1.0, 0.5),  # xrlink
    "goff": (1.0, 0.13, 1),  # xmgoff
    "fol": (10.0, 2.0, 6),  # xmfol
    "kickp": (0.5, 15.0, 1),  # xmkickp
    "kickoff": (0.5, 0.13, 1),  # xmkickoff
    "sense": (1.0, 2.0, 1),  # xmsense
    "kickota": (1.0, 0.5, 1),  # xmkickota
    "kick": (1.0, 5.0, 1),  # xmkick
    "sw3": (3.5, 0.13, 1),  # xmsw3
    "sw2": (3.7, 0.13, 2),  # xmsw2
    "sw1": (8.0, 0.13, 2),  # xmsw1
    "sw0": (8.25, 0.13, 4),  # xmsw0
    "foot": (5.0, 0.13, 4),  # xmfoot
}

# Mirror row, one letter per two-finger unit: X dummy, O output copy, D diode
MIRROR_ORDER = "XOOOOOODDOOOOOOX"

# Trim array from the follower down, xrfix* then xrs3* to xrs0*: (from, middle, to, rhigh (w, l), rsil (w, l)).
# Each rsil is drawn as an even number of equal series pieces, so that every chain ends at the bottom.
TRIM_SEGMENTS = [
    ("fb", "rfm", "t3", (1.0, 1.99), (0.5, 172.5)),
    ("t3", "m3", "t2", (1.0, 2.28), (0.5, 197.3)),
    ("t2", "m2", "t1", (1.0, 1.01), (0.5, 93.0)),
    ("t1", "m1", "t0", (3.6, 1.91), (0.5, 42.5)),
    ("t0", "m0", "foot", (4.2, 1.0), (0.5, 19.4)),
]
# Every extra piece adds two contact heads of about 9 ohm. At tt the extracted I_P at code 8 is 1.7 % under the
# schematic with 25 um pieces, against 0.7 % with 50 um pieces, which cost 25 um more height.
PIECE_MAX = 25.0

PORTS = ["VDD", "VSS", "VREF", "REF_EN", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "OUT", "PREA_N", "PREB_N", "AWAY_N",
         "DISA", "DISA_N", "DISB", "DISB_N", "DUMPA", "DUMPA_N", "DUMPB", "DUMPB_N"]
TRACK_SPACE = 0.3
WIDE = {"VSS": 1.2, "VDD": 0.8, "OUT": 1.6, "csa": 1.6, "csb": 1.6, "ip": 0.6}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
LABEL = {"Metal4": (50, 25), "Metal5": (67, 25)}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lmpc_core")
pins = defaultdict(list)  # net: [(row, x, y)]
drops = defaultdict(list)  # row: [(x, y0, y1, net)]


def um(value):
    """Database units, on the kit's 5 nm drawing grid."""
    return int(round(value * 200)) * 5


def rect(layer, x0, y0, x1, y1):
    box = db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def pcell(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", {key: value for key, value in params.items()})
    if cell is None:
        sys.exit(f"no PCell {name}")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, False, um(x), um(y))))
    return cell


def shapes_of(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return sorted((box.to_dtype(layout.dbu) for box in (shape.bbox() for shape in region.each_merged())), key=lambda b: (b.left, b.bottom))


def via(bottom, top_layer, x, y, columns=1, rows=1):
    params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows,
              "vt1_columns": max(1, columns // 2), "vt1_rows": max(1, rows // 2)}
    pcell("via_stack", params, x, y)


def stack(bottom, top_layer, x, y):
    """A via stack over several metals, with each metal between them large enough for its minimum area."""
    via(bottom, top_layer, x, y)
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    for name in metals[max(1, metals.index(bottom)):metals.index(top_layer) if top_layer in metals else None]:
        rect(name, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def pin(row, net, x, y, pad=None):
    """An M2 point that drops on M3 to its net's track in the channel below the row.
    pad (-1, 0 or 1) adds Metal2 to the left, both sides or the right, for the minimum area."""
    via("Metal2", "Metal3", x, y)
    if pad is not None:
        rect("Metal2", x - 0.145 - 0.21 * (pad <= 0), y - 0.15, x + 0.145 + 0.21 * (pad >= 0), y + 0.15)
    pins[net].append((row, x, y))


# Transistors

def mos(row, kind, size, x, y, stripes, gates):
    """One PCell; stripes and gates name the net of each source/drain stripe and finger. Returns the right edge."""
    width, length, fingers = size
    gates = gates * fingers if len(gates) == 1 else gates
    assert len(gates) == fingers and len(stripes) == fingers + 1, kind
    cell = pcell(kind, {"w": f"{width * fingers:.4g}u", "l": f"{length:g}u", "ng": str(fingers)}, x, y)
    metal = shapes_of(cell, "Metal1")
    poly = shapes_of(cell, "GatPoly")
    stripe_x = [x + (b.left + b.right) / 2 for b in metal]
    gate_x = [(x + b.left, x + b.right) for b in poly]
    assert len(stripe_x) == fingers + 1 and len(gate_x) == fingers, (kind, len(stripe_x), len(gate_x))
    right = x + max(b.right for b in metal) + 0.07
    # Contact each gate above (first net) or below (second net) the channel
    order = list(dict.fromkeys(gates))
    for side, net in enumerate(order):
        level = y + width + 0.45 if side == 0 else y - 0.45
        reach = (y + width, level + 0.15) if side == 0 else (level - 0.15, y)
        centres = []
        for (left, right_edge), gate in zip(gate_x, gates):
            if gate != net:
                continue
            centre = (left + right_edge) / 2
            rect("GatPoly", left, reach[0], right_edge, reach[1])
            via("GatPoly", "Metal1", centre, level, columns=max(1, int((right_edge - left - 0.14) // 0.36)))
            centres.append(centre)
        end = x - 0.7 if side == 0 else right + 0.7
        rect("Metal1", min(centres + [end]) - 0.15, level - 0.13, max(centres + [end]) + 0.15, level + 0.13)
        via("Metal1", "Metal2", end, level)
        pin(row, net, end, level, pad=-1 if side == 0 else 1)
    # Join the stripes of each source/drain net on Metal2
    nets = list(dict.fromkeys(stripes))
    taken = []
    for index, net in enumerate(nets):
        level = y + width / 2 if len(nets) == 1 else y + 0.15 + (width - 0.3) * index / (len(nets) - 1)
        places = [sx for sx, stripe in zip(stripe_x, stripes) if stripe == net]
        for sx in places:
            via("Metal1", "Metal2", sx, level)
        if len(places) > 1:
            rect("Metal2", places[0] - 0.145, level - 0.15, places[-1] + 0.145, level + 0.15)
        # Take the stripe farthest from the pins already taken, to keep the drops apart
        chosen = max(places, key=lambda sx: min([abs(sx - other) for other in taken] + [99.0]))
        taken.append(chosen)
        outward = -1 if chosen < (stripe_x[0] + stripe_x[-1]) / 2 else 1
        pin(row, net, chosen, level, pad=None if len(places) > 1 else outward)
    return right


def row_of(row, kind, y, start, devices, gap=2.0):
    """Place transistors left to right, each (size key, stripes, gates)."""
    x = start
    for key, stripes, gates in devices:
        x = mos(row, kind, SIZES[key], x, y, stripes, gates) + gap
    return x


def ptap(row, x0, x1, y):
    pcell("ptap1", {"w": f"{x1 - x0:.4g}u", "l": "0.8u"}, x0, y)
    via("Metal1", "Metal2", x1 - 0.5, y + 0.4)
    pin(row, "VSS", x1 - 0.5, y + 0.4, pad=0)


def ntap(row, net, x0, x1, y):
    """An n+ strip in the well, drawn by hand because the kit's ntap1 also draws nBuLay."""
    rect("Activ", x0, y, x1, y + 0.8)
    rect("Metal1", x0 + 0.05, y + 0.2, x1 - 0.05, y + 0.6)
    count = int((x1 - x0 - 0.4) // 0.36)
    for index in range(count):
        cx = x0 + 0.2 + index * 0.36
        rect("Cont", cx, y + 0.32, cx + 0.16, y + 0.48)
    via("Metal1", "Metal2", x0 + 0.6, y + 0.4)
    pin(row, net, x0 + 0.6, y + 0.4, pad=0)


# Resistors

def terminals(cell, x, y):
    boxes = shapes_of(cell, "Metal1")
    return [db.DBox(x + b.left, y + b.bottom, x + b.right, y + b.top) for b in boxes]


def resistor(kind, width, length, x, y):
    cell = pcell(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "b": "0", "ps": "0.18u"} if kind == "rhigh"
                 else {"w": f"{width:g}u", "l": f"{length:g}u"}, x, y)
    return terminals(cell, x, y)


def metal1(box):
    rect("Metal1", box.left, box.bottom, box.right, box.top)


def join(*boxes):
    metal1(db.DBox(min(b.left for b in boxes), min(b.bottom for b in boxes), max(b.right for b in boxes), max(b.top for b in boxes)))


def terminal_pin(row, net, box, x=None):
    x = (box.left + box.right) / 2 if x is None else x
    y = (box.bottom + box.top) / 2
    via("Metal1", "Metal2", x, y)
    pin(row, net, x, y, pad=0)


def pieces(total):
    """An even count of pieces of at most PIECE_MAX, on the 5 nm grid, that add up to total."""
    count = max(2, -(-int(total * 1000) // int(PIECE_MAX * 1000)))
    count += count % 2
    piece = round(total / count / 0.005) * 0.005
    return [piece] * (count - 1) + [round(total - piece * (count - 1), 3)]


def dummy_column(row, x, y, length):
    body = resistor("rsil", 0.5, length, x, y + 0.33)
    rect("Metal1", x + 0.02, body[0].bottom, x + 0.48, body[1].top)
    terminal_pin(row, "VSS", body[0])


def trim_array(row, x, y):
    """Each segment is an rhigh under its first rsil piece, then the other pieces in a serpentine. Returns the right edge."""
    dummy_column(row, x, y, PIECE_MAX)
    x += 1.6
    previous = None
    for start, _, end, (high_w, high_l), (sil_w, sil_l) in TRIM_SEGMENTS:
        lengths = pieces(sil_l)
        high = resistor("rhigh", high_w, high_l, x, y + 0.41)
        sil_x = x + (high_w - sil_w) / 2
        first = resistor("rsil", sil_w, lengths[0], sil_x, y + 0.41 + high_l + 1.6)
        join(high[1], first[0])
        if previous is not None:
            join(previous, high[0])
        terminal_pin(row, start, high[0])
        columns = [first]
        x += max(high_w, sil_w) + 0.8
        for length in lengths[1:]:
            columns.append(resistor("rsil", sil_w, length, x, y + 0.33))
            x += sil_w + 1.1
        # Join the pieces top, bottom, top ...
        for index in range(len(columns) - 1):
            side = 1 if index % 2 == 0 else 0
            join(columns[index][side], columns[index + 1][side])
        previous = columns[-1][0]
        if end == TRIM_SEGMENTS[-1][2]:
            terminal_pin(row, end, previous)
        x += 0.3
    dummy_column(row, x + 0.5, y, PIECE_MAX)
    return x + 2.0


# Capacitors

def store_caps(y_top, x0):
    """Two rows of four units, A B A B over B A B A, with the plate buses between the rows. Returns (bottom, bus ends)."""
    side, _ = SIZES["store_cap_unit"]
    gap = 1.2
    pitch = side + gap
    channel = 10.0
    upper = y_top - side
    lower = upper - channel - side
    rows = [(upper, "ABAB"), (lower, "BABA")]
    bus_y = lower + side + channel / 2
    right = x0 + 4 * pitch
    for row_y, pattern in rows:
        for index, store in enumerate(pattern):
            cx = x0 + index * pitch
            pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, cx, row_y)
            facing = row_y if row_y == upper else row_y + side  # the plate edge that faces the buses
            toward = -1 if row_y == upper else 1
            tab_x = cx + side / 2
            # Overlap the plate by 2 um: Magic left a plate open whose tab only touched its edge
            inside = facing - toward * 2.0
            if store == "A":
                rect("TopMetal1", tab_x - 1.5, inside, tab_x + 1.5, bus_y)
            else:
                stub = facing + toward * 1.1
                rect("TopMetal1", tab_x - 1.2, inside, tab_x + 1.2, stub + toward * 1.0)
                via("TopMetal1", "TopMetal2", tab_x, stub)
                rect("TopMetal2", tab_x - 1.5, stub, tab_x + 1.5, bus_y)
    # Merge the bottom plates into one VSS sheet
    rect("Metal5", x0 - 0.6, lower - 0.6, right - gap + 0.6, y_top + 0.6)
    # Run the buses out to the right edge. They lie on top of each other, so TopMetal1 stops short of the B drop.
    rect("TopMetal1", x0, bus_y - 1.2, right + 1.6, bus_y + 1.2)
    rect("TopMetal2", x0, bus_y - 1.2, right + 7.0, bus_y + 1.2)
    stack("Metal4", "TopMetal1", right + 0.5, bus_y)
    stack("Metal4", "TopMetal2", right + 5.5, bus_y)
    return lower - 0.6, {"csa": (right + 0.5, bus_y), "csb": (right + 5.5, bus_y)}


# Floor plan, built from the top down

channels = {}


def channel_nets(row):
    here = defaultdict(list)
    for net, places in pins.items():
        for place in places:
            if place[0] == row:
                here[net].append(place)
    return here


def track_pitch(net):
    return WIDE.get(net, 0.3) + TRACK_SPACE


def open_channel(row, top_y):
    """Reserve the channel below a row; its tracks are drawn once the columns are known."""
    here = channel_nets(row)
    height = sum(track_pitch(net) for net in here) + 0.6
    channels[row] = (top_y, here)
    return top_y - height


# Place the stores' unit capacitors
print("placing the store capacitors")
cursor = 0.0
X0 = 4.0
cap_bottom, cap_ends = store_caps(cursor, X0)
cursor = cap_bottom - 3.0

# Place the discharge and dump switches with their dummies, then the steering switches in their own well on IP
print("placing the store switches")
height = max(SIZES[key][0] for key in ("dis", "dump", "dump_dummy", "pre"))
y = cursor - height - 1.2
# Derive the dummies and the stripes from the size table
SIZES["dis_dummy"] = SIZES["dis"][:2] + (SIZES["dis"][2] // 2,)
dis_pairs = SIZES["dis"][2] // 2
dump_pairs = SIZES["dump"][2] // 2
dummy_fingers = SIZES["dis_dummy"][2]
switches = []
for store, gate_suffix in (("csa", "A"), ("csb", "B")):
    dump = ("dump", ["VSS", store] * dump_pairs + ["VSS"], ["DUMP" + gate_suffix])
    dump_dummy = ("dump_dummy", [store] * (SIZES["dump_dummy"][2] + 1), ["DUMP" + gate_suffix + "_N"])
    store_dummy = ("dis_dummy", [store] * (dummy_fingers + 1), ["DIS" + gate_suffix + "_N"])
    discharge = ("dis", [store, "OUT"] * dis_pairs + [store], ["DIS" + gate_suffix])
    out_dummy = ("dis_dummy", ["OUT"] * (dummy_fingers + 1), ["DIS" + gate_suffix + "_N"])
    group = [dump, dump_dummy, store_dummy, discharge, out_dummy]
    # Mirror store B, so that the two OUT dummies meet in the middle
    switches += group if store == "csa" else group[::-1]
right = row_of("store", "nmos", y, X0 + 8.0, switches)
ptap("store", X0 + 6.0, right + 1.0, y - 2.0)
steering = [
    ("pre", ["ip", "csa", "ip"], ["PREA_N"]),
    ("pre", ["ip", "VSS", "ip"], ["AWAY_N"]),
    ("pre", ["ip", "csb", "ip"], ["PREB_N"]),
]
well = right + 2.4
right = row_of("store", "pmos", y, well + 2.4, steering)
rect("NWell", well, y - 2.6, right + 0.6, y + SIZES["pre"][0] + 0.6)
ntap("store", "ip", well + 0.4, right, y - 2.0)
cursor = open_channel("store", y - 2.6)

reference_top = round(cursor - 2.0, 2)
cursor = reference_top - 2.0

# Place the mirror in one row, the diode in the middle and a dummy at each end
print("placing the mirror")
width, length, fingers = SIZES["mirror"]
units = len(MIRROR_ORDER)
SIZES["mirror_row"] = (width, length, fingers * units)
drain = {"X": "VDD", "O": "ip", "D": "pg"}
stripes, gates = [], []
for letter in MIRROR_ORDER:
    stripes += ["VDD", drain[letter]]
    gates += ["VDD" if letter == "X" else "pg"] * fingers
stripes.append("VDD")
y = cursor - width - 1.2
right = row_of("mirror", "pmos", y, X0 + 4.0, [("mirror_row", stripes, gates)])
rect("NWell", X0 + 1.6, y - 2.6, right - 1.6, y + width + 0.6)
ntap("mirror", "VDD", X0 + 2.0, right - 2.0, y - 2.0)
cursor = open_channel("mirror", y - 2.6)

# Place the OTA, tail, enable and kick PMOS in the VDD well
print("placing the OTA")
height = max(SIZES["tail"][0], SIZES["cc"][0])
y = cursor - height - 1.2
dummy = ("pair_dummy", ["VDD", "VDD"], ["VDD"])
SIZES["pair_dummy"] = SIZES["pair"][:2] + (1,)
pmos_row = [
    ("enp", ["VDD", "enb"], ["REF_EN"]),
    ("off", ["VDD", "pg"], ["REF_EN"]),
    ("kickp", ["VDD", "kick"], ["enb"]),
    dummy,
    ("pair", ["nd", "cs", "ota", "cs", "nd"], ["VREF", "fb", "fb", "VREF"]),
    dummy,
    ("tail", ["VDD", "cs"], ["pg"]),
]
right = row_of("ota", "pmos", y, X0 + 2.0, pmos_row)
rect("NWell", X0 - 0.4, y - 2.6, right - 1.6, y + height + 0.6)
ntap("ota", "VDD", X0, right - 2.0, y - 2.0)
# Add the compensation capacitor beside the well
cc_side = SIZES["cc"][0]
cc_x = right + 2.0
pcell("cmim", {"w": f"{cc_side:g}u", "l": f"{cc_side:g}u"}, cc_x, y)
rect("TopMetal1", cc_x + cc_side / 2 - 1.0, y + cc_side / 2, cc_x + cc_side + 3.0, y + cc_side / 2 + 2.0)
stack("Metal2", "TopMetal1", cc_x + cc_side + 2.0, y + cc_side / 2 + 1.0)
pin("ota", "ota", cc_x + cc_side + 2.0, y + cc_side / 2 + 1.0)
rect("Metal5", cc_x - 0.6, y - 1.6, cc_x + 1.4, y)
stack("Metal2", "Metal5", cc_x + 0.4, y - 1.1)
pin("ota", "VSS", cc_x + 0.4, y - 1.1)
# Keep the columns off the capacitor and off the Metal5 pad of its top-plate stack
CC_SPAN = (cc_x - 1.0, cc_x + cc_side + 2.5)
# Place the OTA loads, kick and enable NMOS beside the capacitor
ota_nmos = [
    ("load", ["nd", "VSS"], ["nd"]),
    ("load", ["ota", "VSS"], ["nd"]),
    ("sense", ["kick", "VSS"], ["ota"]),
    ("kickota", ["VDD", "ota"], ["kick"]),
    ("kick", ["pg", "VSS"], ["kick"]),
    ("kickoff", ["kick", "VSS"], ["enb"]),
    ("goff", ["fg", "VSS"], ["enb"]),
    ("enn", ["enb", "VSS"], ["REF_EN"]),
]
nmos_start = cc_x + cc_side + 4.5
right = row_of("ota", "nmos", y, nmos_start, ota_nmos)
ptap("ota", nmos_start - 1.5, right + 1.0, y - 2.0)
link_w, link_l = SIZES["rlink"]
link = resistor("rsil", link_w, link_l, right + 2.0, y + 2.0)
rect("Metal1", link[1].left, link[1].bottom, link[1].right + 1.2, link[1].top)
terminal_pin("ota", "ota", link[0], link[0].left + 0.3)
terminal_pin("ota", "fg", link[1], link[1].right + 0.9)
cursor = open_channel("ota", y - 2.6)

# Draw the trim array, then its switches and the follower
print("drawing the trim array")
# Leave room for the tallest segment, an rhigh under its first rsil piece
tallest = max(0.41 + high_l + 1.6 + pieces(sil_l)[0] for _, _, _, (_, high_l), (_, sil_l) in TRIM_SEGMENTS)
y = cursor - max(tallest, PIECE_MAX) - 2.5
after = trim_array("array", X0 + 1.0, y)
nmos_row = [
    ("sw3", ["t3", "t2"], ["TRIM3"]),
    ("sw2", ["t2", "t1", "t2"], ["TRIM2"]),
    ("sw1", ["t1", "t0", "t1"], ["TRIM1"]),
    ("sw0", ["t0", "foot"] * 2 + ["t0"], ["TRIM0"]),
    ("foot", ["foot", "VSS"] * 2 + ["foot"], ["REF_EN"]),
    ("fol", ["fb", "pg"] * 3 + ["fb"], ["fg"]),
]
right = row_of("array", "nmos", y, after + 2.0, nmos_row)
ptap("array", after + 0.5, right + 1.0, y - 2.0)
cursor = open_channel("array", y - 2.6)
reference_bottom = round(cursor - 1.0, 2)


# Route: each row's pins drop on Metal3 to Metal4 tracks below it, and Metal5 columns join the tracks of a net

def spread(net):
    return sorted({place[0] for place in pins[net]})


# Give each net that spans rows a Metal5 column near its pins, clear of the compensation capacitor
print("routing")
column_x = {"csa": cap_ends["csa"][0], "csb": cap_ends["csb"][0], "VSS": X0 + 1.0}
column_top = {"csa": cap_ends["csa"][1], "csb": cap_ends["csb"][1], "VSS": cap_bottom + 2.0}
taken = list(column_x.values())
for net in sorted(pins, key=lambda net: -len(spread(net))):
    if net in column_x or len(spread(net)) < 2:
        continue
    wanted = sum(place[1] for place in pins[net]) / len(pins[net])
    for step in range(400):
        x = round(wanted + (step // 2 + 1) * 0.8 * (-1) ** step, 1)
        clear = all(abs(x - other) >= 0.8 for other in taken)
        if clear and not CC_SPAN[0] - 0.5 < x < CC_SPAN[1] + 0.5 and x > X0 + 0.5:
            break
    column_x[net] = x
    taken.append(x)

# Draw each channel's tracks and the drops from the pins to them
tracks = defaultdict(list)  # net: [track y]
for row, (top_y, here) in channels.items():
    level = top_y - 0.3
    for net in sorted(here):
        half = WIDE.get(net, 0.3) / 2
        level -= half
        xs = [place[1] for place in here[net]]
        if net in column_x:
            xs.append(column_x[net])
            tracks[net].append(level)
            via("Metal4", "Metal5", column_x[net], level)
        if len(xs) < 2 and net not in PORTS:
            level -= half + TRACK_SPACE
            continue
        rect("Metal4", min(xs) - 0.3, level - half, max(xs) + 0.3, level + half)
        for _, x, y in here[net]:
            rect("Metal3", x - 0.15, level, x + 0.15, y)
            via("Metal3", "Metal4", x, level)
            drops[row].append((x, min(level, y), max(level, y), net))
        if net in PORTS and net not in column_x:
            top.shapes(layout.layer(*LABEL["Metal4"])).insert(db.Text(net, db.Trans(um(min(xs)), um(level))))
        level -= half + TRACK_SPACE

# Draw the columns and label the ports on them
for net, x in column_x.items():
    ys = tracks[net] + ([column_top[net]] if net in column_top else [])
    if not ys:
        continue
    rect("Metal5", x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3)
    if net in PORTS:
        top.shapes(layout.layer(*LABEL["Metal5"])).insert(db.Text(net, db.Trans(um(x), um(min(ys)))))

# Warn about drops of different nets that touch
for row, found in drops.items():
    found.sort()
    for index, (x, low, high, net) in enumerate(found):
        for other in found[index + 1:]:
            if other[0] - x >= 0.5:
                break
            if other[3] != net and other[1] < high + 0.3 and low < other[2] + 0.3:
                print(f"warning: {row}: drops of {net} and {other[3]} touch at x = {x:.2f}")

# Ring the reference with ptap
box = top.dbbox()
ring_left, ring_right = round(box.left - 1.5, 2), round(box.right + 1.5, 2)
for y0 in (reference_bottom - 0.8, reference_top):
    pcell("ptap1", {"w": f"{ring_right - ring_left:.4g}u", "l": "0.8u"}, ring_left, y0)
for x0 in (ring_left, ring_right - 0.8):
    pcell("ptap1", {"w": "0.8u", "l": f"{reference_top - reference_bottom:.4f}u"}, x0, reference_bottom)
    rect("Metal1", x0 + 0.1, reference_bottom - 0.6, x0 + 0.7, reference_top + 0.6)
stack("Metal1", "Metal5", column_x["VSS"], reference_top + 0.4)
stack("Metal1", "Metal5", column_x["VSS"], reference_bottom - 0.4)
rect("Metal5", column_x["VSS"] - 0.3, reference_bottom - 0.7, column_x["VSS"] + 0.3, reference_top)

# Move the origin to the lower left corner and write the GDS
box = top.dbbox()
top.transform(db.Trans(-um(box.left), -um(box.bottom)))
print(f"lmpc_core: {box.width():.1f} x {box.height():.1f} um")
target = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "lmpc_core.gds")
os.makedirs(os.path.dirname(target), exist_ok=True)
layout.write(os.path.normpath(target))
print(f"wrote {os.path.normpath(target)}")
