import sys

from kit import Drawing, db, picture

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal3": (30, 25)}
PORTS = ["EN", "PD", "VG", "VBN", "VBA", "VBB", "VBP", "VBLO", "VDD", "VSS"]

# DEVICES
# One row a kind, from the bottom. MOS: name, drain gate source, W, L, ng (bulk on VSS or VDD); rppd: name, ends,
# W, L. Mirrors whose ratio matters sit side by side, alike. A ("pmos", device) entry in an NMOS row stands in an
# NWell of its own with an ntap1 beside it; the start-up PMOS does, because its few uA charge SU, and the wiring of a
# net that ran through two rows slowed the wake-up.
ROWS = [
    ("nmos", [
        ("xpdn", "PD EN VSS", 2, 0.13, 1), ("xenn", "ENI PD VSS", 1, 0.13, 1),
        ("xoffng", "NG PD VSS", 1, 0.13, 1), ("pmos", ("xsup", "SU PD VDD", 0.3, 8, 1)),
        ("xoffsu", "SU PD VSS", 1, 0.13, 1), ("xsun", "SU NG VSS", 2, 0.13, 1), ("xsu", "PG SU NG", 1, 0.13, 1),
        ("xcn1", "NG NG VSS", 4, 0.18, 1),
        ("xcn2a", "PG NG NS", 4, 0.18, 1), ("xcn2b", "PG NG NS", 4, 0.18, 1),
        ("xcn2c", "PG NG NS", 4, 0.18, 1), ("xcn2d", "PG NG NS", 4, 0.18, 1),
        ("xonsr", "SRX NG VSS", 80, 0.13, 16),
        ("xrvg", "VG VG SR", 6, 0.13, 1), ("xrsw", "VBLO VBLO DR", 30, 0.13, 6), ("xrax", "VBA VBA SA", 10, 0.13, 2),
        ("xoffvg", "VG PD VSS", 1, 0.13, 1), ("xoffba", "VBA PD VSS", 1, 0.13, 1),
    ]),
    ("nmos", [
        ("xoffbn", "VBN PD VSS", 1, 0.13, 1), ("xoffbb", "VBB PD VSS", 1, 0.13, 1),
        ("xdbb", "VBB VBB VSS", 9, 0.3, 2), ("xdbn", "VBN VBN VSS", 12, 0.3, 2),
        ("xqsk", "SXR VBN VSS", 11, 0.3, 2), ("xqta", "QT VBN VSS", 5.5, 0.3, 1), ("xqrs", "REF VBN VSS", 0.5, 0.3, 1),
        ("xqin", "DX VG SXR", 5, 0.13, 1), ("xqsw", "FR VBLO DX", 5, 0.13, 1), ("xqrf", "VBLO VBLO REF", 40, 0.13, 8),
        ("xqpa", "BQ1 REF QT", 20, 0.5, 4), ("xqpb", "VDD FR QT", 20, 0.5, 4),
        ("xdbq", "BQ BQ VSS", 4, 0.3, 1), ("xmbq", "VBP BQ VSS", 8, 0.3, 2), ("xoffbq", "BQ PD VSS", 1, 0.13, 1),
    ]),
    ("rppd", [
        ("xrs", "NS VSS", 2, 6.6), ("xrsr", "SR SRX", 2, 3.2), ("xrdr", "DR SR", 2, 5), ("xrsa", "SA VSS", 2, 17.4),
        ("xqld", "VDD FR", 1, 25.3),
    ]),
    ("pmos", [
        ("xcp1", "NG PG VDD", 40, 0.5, 8), ("xcp2", "PG PG VDD", 40, 0.5, 8),
        ("xpbn", "VBN PG VDD", 40, 0.5, 8), ("xpbb", "VBB PG VDD", 40, 0.5, 8), ("xpvg", "VG PG VDD", 40, 0.5, 8),
        ("xpbla", "VBLO PG VDD", 40, 0.5, 8), ("xpblb", "VBLO PG VDD", 40, 0.5, 8),
        ("xpblc", "VBLO PG VDD", 40, 0.5, 8), ("xpba", "VBA PG VDD", 40, 0.5, 8),
    ]),
    ("pmos", [
        ("xpdp", "PD EN VDD", 4, 0.13, 1), ("xenp", "ENI PD VDD", 2, 0.13, 1),
        ("xoffpg", "PG ENI VDD", 2, 0.13, 1), ("xoffbl", "VBLO ENI VDD", 2, 0.13, 1),
        ("xoffbp", "VBP ENI VDD", 2, 0.13, 1),
        ("xdbr", "BQ1 BQ1 VDD", 16, 0.5, 4), ("xmbr", "BQ BQ1 VDD", 16, 0.5, 4),
        ("xqbl", "DX VBP VDD", 1.335, 0.15, 1), ("xdbp", "VBP VBP VDD", 1.335, 0.3, 1),
    ]),
]
CAPS = [
    [("xcvg", "VG VSS", 52), ("xcbl", "VBLO VSS", 26), ("xcba", "VBA VSS", 26)],
    [("xcbn", "VBN VSS", 36), ("xcbp", "VBP VDD", 36), ("xcbb", "VBB VSS", 26)],
]

# GEOMETRY (um)
GAP = 1.5           # between devices of a row
CAP_GAP = 3.5       # keeps TopMetal1 plates 1.64 apart
CAP_CHANNEL = 2     # the channel over the resistors, near the middle of the caps' height
CAP_CLEAR = 1.5     # a TopMetal1 landing to the other cap row's plates
STRAP = 0.3         # Metal3 strap from a terminal to its track
TRACK = 0.4         # Metal4 track
POWER_TRACK = 0.8
TRACK_SPACE = 0.35
RISER_SPACE = 0.4
TIE_PITCH = 30.0
CLEAR = 1.2         # row to channel and channel to row
POWER = {"VDD", "VSS"}
# SU is charged by the start-up PMOS's leakage alone, so its track lies between the supplies, away from PD
ORDER = {"VSS": 0, "SU": 1, "VDD": 2}

drawing = Drawing("bias", LAYERS, TEXT)
top = drawing.top
rect, label = drawing.rect, drawing.label


def place(name, x, y, rotation=db.DTrans.R0, **params):
    cell = drawing.layout.create_cell(name, "SG13_dev", params)
    if cell is None or cell.bbox().empty():
        sys.exit(f"PCell {name} {params} came out empty")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, db.DVector(x, y))))


def cut(name, x, y, size=0.19):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pad(x, y, width=0.34, height=0.46):
    """Via1 and a Metal2 landing at a terminal's Metal1."""
    cut("Via1", x, y)
    rect("Metal2", x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# DEVICE DRAWING
# Each device returns its pins: (net, x, y) of a Metal2 landing from which a Metal3 strap rises to the net's track.
def mos(kind, x0, base, name, nets, width, length, fingers):
    drain, gate, source = nets.split()
    finger = round(width / fingers, 3)
    pitch = length + 0.38
    place(kind, x0, base, w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
    x1 = x0 + 0.3 + fingers * pitch
    columns = [x0 + 0.15 + i * pitch for i in range(fingers + 1)]
    gates = [x0 + 0.34 + length / 2 + i * pitch for i in range(fingers)]

    # sources: even columns down to a Metal1 bar under the device
    sources = columns[0::2]
    for x in sources:
        rect("Metal1", x - 0.08, base - 0.55, x + 0.08, base)
    rect("Metal1", x0 - 0.6, base - 0.55, sources[-1] + 0.08, base - 0.25)
    pad(x0 - 0.4, base - 0.4)

    # drains: odd columns onto a Metal2 strip across the middle of the active
    drains = columns[1::2]
    middle = base + finger / 2
    for x in drains:
        rect("Metal1", x - 0.13, base - (0.05 if finger < 0.4 else 0), x + 0.13, base + finger)  # M1.d
        cut("Via1", x, middle)
    rect("Metal2", drains[0] - 0.15, middle - 0.25, drains[-1] + 0.15, middle + 0.25)
    tap = min(drains, key=lambda x: abs(x - (x0 + x1) / 2))

    # gate bar over the finger ends, contacted at every finger
    bar = base + finger + 0.33
    rect("GatPoly", min(gates[0] - length / 2, gates[0] - 0.15), base + finger + 0.1,
         max(gates[-1] + length / 2, gates[-1] + 0.15), base + finger + 0.56)
    for x in gates:
        cut("Cont", x, bar, 0.16)
    rect("Metal1", min(gates[0] - 0.13, gates[0] - length / 2), bar - 0.145, x1 + 0.6, bar + 0.145)
    pad(x1 + 0.4, bar)

    return x1, [(source, x0 - 0.4, base - 0.4), (drain, tap, middle), (gate, x1 + 0.4, bar)]


def rppd(x0, base, name, nets, width, length):
    """A resistor laid along x; R270 turns the PCell's heads to the left and right ends."""
    left, right = nets.split()
    x = x0 + 0.45
    place("rppd", x, base + width, db.DTrans.R270, w=f"{width:g}u", l=f"{length:g}u")
    middle = base + width / 2
    pad(x - 0.28, middle, 0.3, 0.6)
    pad(x + length + 0.28, middle, 0.3, 0.6)
    return x + length + 0.45, [(left, x - 0.28, middle), (right, x + length + 0.28, middle)]


def tie(kind, x0, base):
    """A one-by-two ptap1 or ntap1 on the row's supply."""
    place(kind, x0, base, w="1u", l="2u")
    pad(x0 + 0.5, base + 1.0)
    return x0 + 1.0, [("VSS" if kind == "ptap1" else "VDD", x0 + 0.5, base + 1.0)]


def device_width(kind, device):
    if device[0] == "pmos":
        return 1.0 + GAP + device_width("pmos", device[1])
    if kind == "rppd":
        return device[3] + 0.9
    name, nets, width, length, fingers = device
    return 1.5 + fingers * (length + 0.38)


def height(kind, devices):
    if kind in ("nmos", "pmos"):
        devices = [device[1] if device[0] == "pmos" else device for device in devices]
        return max(width / fingers for _, _, width, _, fingers in devices) + 0.6
    return max(device[2] for device in devices)


# ROWS AND CHANNELS
# Every row has a channel of Metal4 tracks above it, one a net of that row. Nets in more than one channel, and
# every port, also run on a Metal3 riser at the left edge. The caps lie over the rows in two rows of their own,
# under and over the channel CAP_CHANNEL, which also carries their nets.
cap_pins, caps = [], []  # top net, bottom net, x, y, side, facing up, x of the top and bottom plate landings
for facing_up, row in zip((True, False), CAPS):
    x = 0.0
    for name, nets, side in row:
        top_net, bottom_net = nets.split()
        x_top, x_bottom = (x + side - 2.2, x + 0.8) if facing_up else (x + side / 2, x + side / 2 + 3.0)
        caps.append([top_net, bottom_net, x, None, side, facing_up, x_top, x_bottom])
        cap_pins += [(top_net, x_top, None), (bottom_net, x_bottom, None)]
        x += side + 1.2 + CAP_GAP

channels = []    # (y of each net's track, pins)
y = 0.6
for index, (kind, devices) in enumerate(ROWS):
    pins = []
    x = 0.0
    last_tie = None
    for device in devices:
        # a tie at least every TIE_PITCH along a row, for the latch-up rules
        if last_tie is None or x + device_width(kind, device) > last_tie + TIE_PITCH:
            x, found = tie("ntap1" if kind == "pmos" else "ptap1", x, y)
            last_tie = x
            pins += found
            x += GAP
        if device[0] == "pmos":
            island = x - 0.3
            x, found = tie("ntap1", x, y)
            pins += found
            x, found = mos("pmos", x + GAP + 0.6, y, *device[1])
            rect("NWell", island, y - 0.8, x + 0.3, y + 2.3)
            x += 0.6
        elif kind in ("nmos", "pmos"):
            x, found = mos(kind, x + 0.6, y, *device)
            x += 0.6
        else:
            x, found = rppd(x, y, *device)
        pins += found
        x += GAP
    row_top = y + height(kind, devices)
    if kind == "pmos":
        rect("NWell", -0.3, y - 0.8, x, row_top + 0.3)
    if index == CAP_CHANNEL:
        pins += cap_pins  # at x from 0 until the risers are known

    nets = sorted({net for net, _, _ in pins}, key=lambda net: (ORDER.get(net, len(ORDER)), net))
    tracks, level = {}, row_top + CLEAR
    for net in nets:
        size = POWER_TRACK if net in POWER else TRACK
        tracks[net] = (level, level + size)
        level += size + TRACK_SPACE
    channels.append((tracks, pins))
    if index == CAP_CHANNEL:
        for cap in caps:
            side = cap[4]
            cap[3] = row_top + CLEAR - CAP_CLEAR - 0.6 - side if cap[5] else level - TRACK_SPACE + CAP_CLEAR + 0.6
    y = level - TRACK_SPACE + CLEAR + 0.6

# RISERS
counts = {}
for tracks, _ in channels:
    for net in tracks:
        counts[net] = counts.get(net, 0) + 1
shared = sorted((net for net in counts if counts[net] > 1 or net in PORTS), key=lambda net: (net not in POWER, net))
risers = {}
x = -1.0
for net in shared:
    size = 1.0 if net in POWER else STRAP
    risers[net] = (x - size, x)
    x -= size + RISER_SPACE

for net, (x1, x2) in risers.items():
    levels = [tracks[net] for tracks, _ in channels if net in tracks]
    low, high = min(level[0] for level in levels), max(level[1] for level in levels)
    if high - low < 2.0:
        low -= 1.0
    rect("Metal3", x1, low, x2, high)
    for bottom, top_edge in levels:
        drawing.vias("Via3", x1 + 0.05, bottom + 0.05, x2 - 0.05, top_edge - 0.05)
    if net in PORTS:
        label("Metal3", net, (x1 + x2) / 2, low + 0.5)

# The caps start at the left edge, over the risers
shift = min(x1 for x1, _ in risers.values())
for cap in caps:
    cap[2] += shift
    cap[6] += shift
    cap[7] += shift
tracks, pins = channels[CAP_CHANNEL]
channels[CAP_CHANNEL] = (tracks, [(net, x + shift if y is None else x, y) for net, x, y in pins])

# STRAPS AND TRACKS
for tracks, pins in channels:
    reach = {}
    for net, x, y in pins:
        bottom, top_edge = tracks[net]
        middle = (bottom + top_edge) / 2
        if y is not None:
            cut("Via2", x, y)
            rect("Metal3", x - STRAP / 2, y - 0.2, x + STRAP / 2, top_edge)
            cut("Via3", x, middle)
        reach.setdefault(net, []).append(x)
    for net, (bottom, top_edge) in tracks.items():
        x1 = min([min(reach[net]) - 0.5] + ([risers[net][0]] if net in risers else []))
        rect("Metal4", x1, bottom, max(reach[net]) + 0.5, top_edge)

# CAPS
# The bottom plate (Metal5) reaches its track and lands on Via4. The top plate reaches its track on TopMetal1 and
# lands on a stack of TopVia1, a Metal5 pad and Via4, away from the bottom plate's Metal5.
tracks = channels[CAP_CHANNEL][0]
for top_net, bottom_net, x, y, side, facing_up, x_top, x_bottom in caps:
    place("cmim", x, y, w=f"{side}u", l=f"{side}u")
    edge = y + side if facing_up else y

    bottom, top_edge = tracks[bottom_net]
    middle = (bottom + top_edge) / 2
    rect("Metal5", x_bottom - 0.35, edge, x_bottom + 0.35, top_edge if facing_up else bottom)
    for dx in (-0.21, 0.21):
        cut("Via4", x_bottom + dx, middle)

    bottom, top_edge = tracks[top_net]
    middle = (bottom + top_edge) / 2
    reach = (edge - 1.5, middle + 0.82) if facing_up else (middle - 0.82, edge + 1.5)
    rect("TopMetal1", x_top - 0.82, reach[0], x_top + 0.82, reach[1])
    cut("TopVia1", x_top, middle, 0.42)
    rect("Metal5", x_top - 0.4, middle - 0.4, x_top + 0.4, middle + 0.4)
    for dx in (-0.21, 0.21):
        cut("Via4", x_top + dx, middle)

# origin at the lower-left corner
box = top.dbbox()
top.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
drawing.write(sys.argv[1])
print(f"bias: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")

# PICTURE
if len(sys.argv) > 2:
    picture(sys.argv[1], sys.argv[2], 760, 660)
