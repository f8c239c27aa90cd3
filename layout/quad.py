import sys

from kit import Drawing, db, picture

LAYERS = {
    "pSD": (14, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
}
TEXT = {"Metal1": (8, 25), "Metal3": (30, 25)}

# SWITCHES
# drain, gate and source of each switch, as in the schematic
SWITCHES = {1: ("IFP", "LGP", "DP"), 2: ("IFN", "LGN", "DP"), 3: ("IFN", "LGP", "DN"), 4: ("IFP", "LGN", "DN")}
# Rows from the bottom. Mirroring a column about the array centre swaps DP with DN and IFP with IFN, and mirroring a
# row swaps LGP with LGN and IFP with IFN, so each switch's four units keep the array centre as their centroid.
PATTERN = [[1, 2, 4, 3], [3, 4, 2, 1], [4, 3, 1, 2], [2, 1, 3, 4]]
SWAP_DRAIN_SOURCE = {"DP": "DN", "DN": "DP", "IFP": "IFN", "IFN": "IFP", "LGP": "LGP", "LGN": "LGN"}
SWAP_GATE = {"DP": "DP", "DN": "DN", "IFP": "IFN", "IFN": "IFP", "LGP": "LGN", "LGN": "LGP"}

# GEOMETRY (um)
UNIT_WIDTH = 1.83            # ng=3 unit as the PCell draws it
ACTIVE = 5.0
DUMMY_WIDTH = 0.81           # one 5 um finger
STRIPS = [0.15, 0.66, 1.17, 1.68]
PITCH = 2.6
GAP = PITCH - UNIT_WIDTH
SPAN = 3 * PITCH + UNIT_WIDTH
RING = 0.78
TRUNK = 2.0                  # 2 mA a side at the worst corner
IF_TRUNK = 1.2               # one at each side, so half the IF current each
GATE_TRUNK = 0.8
TRUNK_SPACE = 0.4

# Rows 1 and 3 are flipped, so rows 0 and 1 share one gate channel and rows 2 and 3 another, and the drawing is
# mirrored about the middle of the gap between rows 1 and 2.
BASES = [0.0, 7.75, 13.95, 21.7]
FLIPPED = [False, True, False, True]
HEIGHT = BASES[3] + ACTIVE
MIDDLE = HEIGHT / 2
CENTRE = SPAN / 2

# Tracks over the active are counted from the end away from the gate. DP and DN sit inside and the IF nets outside,
# so no source track lies beside a gate channel.
TRACKS = [(0.15, 1.05), (1.42, 2.32), (2.68, 3.58), (3.95, 4.85)]
ORDER = [["IFP", "DP", "DN", "IFN"], ["IFP", "DN", "DP", "IFN"]]
ORDER += [[SWAP_GATE[net] for net in ORDER[1 - row]] for row in range(2)]
GATE_TRACKS = {"LGP": (5.75, 6.25), "LGN": (6.5, 7.0)}    # channel of rows 0 and 1

drawing = Drawing("quad", LAYERS, TEXT)
top = drawing.top
rect, label, pcell = drawing.rect, drawing.label, drawing.pcell


def vias(name, x1, y1, x2, y2, enclosure=0.05):
    drawing.vias(name, x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure)


def local(row, y):
    """Height y above a row's far end, in the array."""
    return BASES[row] + ACTIVE - y if FLIPPED[row] else BASES[row] + y


def track(row, net):
    bottom, top_edge = TRACKS[ORDER[row].index(net)]
    return tuple(sorted((local(row, bottom), local(row, top_edge))))


def gate_track(channel, net):
    if channel == 0:
        return GATE_TRACKS[net]
    bottom, top_edge = GATE_TRACKS[SWAP_GATE[net]]
    return HEIGHT - top_edge, HEIGHT - bottom


# EDGE TRUNKS (Metal3)
# From the array outwards: the two IF trunks, then the two gate trunks. Each net changes trunk at the middle, where
# the pair crosses, so the upper half is the mirror of the lower half with LGP, LGN and IFP, IFN swapped.
dummy_left = -GAP - DUMMY_WIDTH
edge = {}
x = dummy_left - TRUNK_SPACE
for slot, width in (("if_inner", IF_TRUNK), ("if_outer", IF_TRUNK), ("gate_inner", GATE_TRUNK),
                    ("gate_outer", GATE_TRUNK)):
    edge[slot] = (x - width, x)
    x -= width + TRUNK_SPACE
# net of each left slot in the lower half; the upper half swaps it, and the right side is the mirror image
LOWER = {"if_inner": "IFP", "if_outer": "IFN", "gate_inner": "LGN", "gate_outer": "LGP"}

ring_left = edge["gate_outer"][0] - 0.5 - RING
ring_right = SPAN - ring_left
ring_bottom = -2 * RING
ring_top = HEIGHT + 2 * RING


def edge_trunks():
    """(slot x, net, lower half) of every edge trunk, right side included."""
    trunks = []
    for slot, (x1, x2) in edge.items():
        for lower in (True, False):
            net = LOWER[slot] if lower else SWAP_GATE[LOWER[slot]]
            trunks.append(((x1, x2), net, lower))
            trunks.append(((SPAN - x2, SPAN - x1), SWAP_DRAIN_SOURCE[net], lower))
    return trunks


def crossing(jog, other):
    """Shapes of a trunk pair that changes sides at the middle: the net whose lower trunk is at jog steps over on
    Metal2, and the net whose lower trunk is at other on Metal4."""
    shapes = [
        ("Metal3", jog[0], ring_bottom, jog[1], MIDDLE + 0.25),
        ("Metal2", min(jog[0], other[0]), MIDDLE - 0.25, max(jog[1], other[1]), MIDDLE + 0.25),
        ("Via2", jog[0], MIDDLE - 0.25, jog[1], MIDDLE + 0.25),
        ("Via2", other[0], MIDDLE - 0.25, other[1], MIDDLE + 0.25),
        ("Metal3", other[0], MIDDLE - 0.25, other[1], ring_top),
        ("Metal3", other[0], ring_bottom, other[1], MIDDLE - 0.75),
        ("Via3", other[0], MIDDLE - 1.35, other[1], MIDDLE - 0.75),
        ("Metal4", min(jog[0], other[0]), MIDDLE - 1.35, max(jog[1], other[1]), MIDDLE - 0.75),
        ("Metal4", jog[0], MIDDLE - 1.35, jog[1], MIDDLE + 1.35),
        ("Via3", jog[0], MIDDLE + 0.75, jog[1], MIDDLE + 1.35),
        ("Metal3", jog[0], MIDDLE + 0.7, jog[1], ring_top),
    ]
    return shapes


def draw(shapes, mirror_x=False, rotate=False):
    for layer, x1, y1, x2, y2 in shapes:
        if mirror_x or rotate:
            x1, x2 = SPAN - x2, SPAN - x1
        if rotate:
            y1, y2 = HEIGHT - y2, HEIGHT - y1
        if layer.startswith("Via"):
            vias(layer, x1, y1, x2, y2)
        else:
            rect(layer, x1, y1, x2, y2)


# The right IF crossing is the mirror of the left one, so IFP steps over on Metal2 on one side and IFN on the other.
# The right gate crossing is the left one turned by 180 degrees for the same reason, because a mirror keeps LGP.
if_crossing = crossing(edge["if_inner"], edge["if_outer"])
gate_crossing = crossing(edge["gate_outer"], edge["gate_inner"])
draw(if_crossing)
draw(if_crossing, mirror_x=True)
draw(gate_crossing)
draw(gate_crossing, rotate=True)


def tap(net, y1, y2, trunks):
    lower = y2 < MIDDLE
    for (x1, x2), trunk_net, trunk_lower in trunks:
        if trunk_net == net and trunk_lower == lower:
            vias("Via2", x1, y1, x2, y2)


trunks = edge_trunks()

# DP AND DN TRUNKS (Metal3), mirror images about the array centre
source_x = {"DP": (CENTRE - 1.6 - TRUNK, CENTRE - 1.6), "DN": (CENTRE + 1.6, CENTRE + 1.6 + TRUNK)}
for net, (x1, x2) in source_x.items():
    rect("Metal3", x1, ring_bottom, x2, ring_top)
    label("Metal3", net, (x1 + x2) / 2, ring_bottom + 0.4)

# UNITS
for row, switches in enumerate(PATTERN):
    flip = FLIPPED[row]
    base = BASES[row]
    anchor = base + ACTIVE if flip else base
    contact = base - 0.33 if flip else base + ACTIVE + 0.33
    bar = (base - 0.48, base - 0.18) if flip else (base + ACTIVE + 0.18, base + ACTIVE + 0.48)
    for column, switch in enumerate(switches):
        x0 = column * PITCH
        drain, gate, source = SWITCHES[switch]
        pcell("nmos", x0, anchor, flip=flip, w="15u", l="0.13u", ng=3)

        # gate bar and contacts
        rect("GatPoly", x0 + 0.34, bar[0], x0 + 1.49, bar[1])
        pcell("via_stack", x0 + UNIT_WIDTH / 2, contact, b_layer="GatPoly", t_layer="Metal1", vn_columns=3,
              vn_rows=1)

        # source and drain strips to their tracks; the right half is the mirror of the left
        for strip, x in enumerate(STRIPS):
            is_source = strip % 2 == (1 if column >= 2 else 0)
            bottom, top_edge = track(row, source if is_source else drain)
            middle = (bottom + top_edge) / 2
            rect("Metal1", x0 + x - 0.105, middle - 0.35, x0 + x + 0.105, middle + 0.35)
            vias("Via1", x0 + x - 0.105, middle - 0.35, x0 + x + 0.105, middle + 0.35, enclosure=0.01)

    # dummies, every terminal on VSS
    strap = (base - 0.41, base + 0.4) if flip else (base + 4.6, base + 5.41)
    for x0, (x1, x2) in ((dummy_left, (ring_left, -GAP)), (SPAN + GAP, (SPAN + GAP, ring_right))):
        pcell("nmos", x0, anchor, flip=flip, w="5u", l="0.13u", ng=1)
        pcell("via_stack", x0 + 0.405, contact, b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
        rect("Metal1", x1, strap[0], x2, strap[1])

    # Metal2 tracks: DP and DN over the units, the IF nets out to their edge trunks
    for net in ("DP", "DN", "IFP", "IFN"):
        bottom, top_edge = track(row, net)
        if net in source_x:
            x1, x2 = source_x[net]
            rect("Metal2", -0.1, bottom, SPAN + 0.1, top_edge)
            vias("Via2", x1, bottom, x2, top_edge)
        else:
            rect("Metal2", edge["if_outer"][0], bottom, SPAN - edge["if_outer"][0], top_edge)
            tap(net, bottom, top_edge, trunks)

# GATE CHANNELS
# One Metal1 riser a column joins the gate contacts of both rows of a channel and drops onto its gate track.
for channel, (lower_row, upper_row) in enumerate(((0, 1), (2, 3))):
    low = BASES[lower_row] + ACTIVE + 0.25
    high = BASES[upper_row] - 0.25
    for net in ("LGP", "LGN"):
        bottom, top_edge = gate_track(channel, net)
        rect("Metal2", edge["gate_outer"][0], bottom, SPAN - edge["gate_outer"][0], top_edge)
        tap(net, bottom, top_edge, trunks)
    for column in range(4):
        x0 = column * PITCH
        net = SWITCHES[PATTERN[lower_row][column]][1]
        bottom, top_edge = gate_track(channel, net)
        rect("Metal1", x0 + 0.81, low, x0 + 1.02, high)
        vias("Via1", x0 + 0.81, bottom, x0 + 1.02, top_edge, enclosure=0.01)

# port labels on the lower halves of the left trunks
for slot, net in LOWER.items():
    x1, x2 = edge[slot]
    label("Metal3", net, (x1 + x2) / 2, ring_bottom + 0.4)

# SUBSTRATE RING
width = ring_right - ring_left
height = ring_top - ring_bottom
drawing.ptap_ring(ring_left, ring_bottom, ring_right, ring_top, RING)

label("Metal1", "VSS", ring_left + RING / 2, ring_bottom + RING / 2)

# origin at the lower-left corner of the ring
top.transform(db.DTrans(db.DVector(-ring_left, -ring_bottom)))
drawing.write(sys.argv[1])
print(f"quad: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")

# PICTURE
if len(sys.argv) > 2:
    picture(sys.argv[1], sys.argv[2], 620, 700)
