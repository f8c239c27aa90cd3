import sys

from kit import Drawing, cuts, picture, snap

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
}
TEXT = {"Metal1": (8, 25), "Metal3": (30, 25)}

# DEVICES
IN_W, IN_L, IN_FINGERS = 5.0, 0.13, 6      # one finger group of xinp or xinn
SINK_W, SINK_L, SINK_FINGERS = 5.5, 0.3, 2  # one finger group of xsinkp or xsinkn
IN_PITCH = IN_L + 0.38  # contact and its gate spacing on both sides
SINK_PITCH = SINK_L + 0.38
IN_GROUP = 0.3 + IN_FINGERS * IN_PITCH
IN_DUMMY = 0.3 + 2 * IN_PITCH
SINK_GROUP = SINK_FINGERS * SINK_PITCH
IN_GAP = 0.5
IN_ORDER = "ABBABAAB"
SINK_ORDERS = ("ABBA" * 6, "BAAB" * 6)

# FLOORPLAN
RING = 0.78
TAP = 1.5
SINK2_BASE = 1.8
TAP_Y = SINK2_BASE + SINK_W + 0.4
SINK1_BASE = TAP_Y + TAP + 0.4
CHANNEL_FLOOR = SINK1_BASE + SINK_W + 0.71
CHANNEL = {"SP": (CHANNEL_FLOOR + 0.1, CHANNEL_FLOOR + 1.3), "SN": (CHANNEL_FLOOR + 2.0, CHANNEL_FLOOR + 3.2)}
IN_BASE = CHANNEL_FLOOR + 3.9
HEIGHT = IN_BASE + IN_W + 1.0 + RING
ROW_X = RING + 0.42
IN_LENGTH = 2 * IN_DUMMY + len(IN_ORDER) * IN_GROUP + (len(IN_ORDER) + 1) * IN_GAP
SINK_LENGTH = (len(SINK_ORDERS[0]) + 2) * SINK_GROUP + 0.3
# the sink rows are the longer ones at L 0.13 um, so the input row is centred over them
ROW_LENGTH = max(IN_LENGTH, SINK_LENGTH + 0.96)
WIDTH = ROW_X + ROW_LENGTH + 0.4 + RING
IN_X = ROW_X + (ROW_LENGTH - IN_LENGTH) / 2
SINK_X = ROW_X + (ROW_LENGTH - SINK_LENGTH) / 2

# buses over the active area, in the row's own frame
IN_BUS = {"DP": (0.45, 2.2), "DN": (2.8, 4.55)}
# SP and SN swap halves between the sink rows, so each net has one bus beside the VSS strip
SINK_BUSES = ({"SP": (0.15, 2.3), "SN": (3.2, 5.35)}, {"SN": (0.15, 2.3), "SP": (3.2, 5.35)})
STRAPS = ("SP", "SN", "SN", "SP", "SP", "SN", "SN", "SP")
STRAP_WIDTH = 1.4

drawing = Drawing("cg_pair", LAYERS, TEXT)
layout, top, layer = drawing.layout, drawing.top, drawing.layer
rect, label, pcell, vias = drawing.rect, drawing.label, drawing.pcell, drawing.vias


class Row:
    """A device row whose active area spans local y 0 to w; flipped rows grow downward."""

    def __init__(self, base, width, flip=False):
        self.base, self.width, self.flip = base, width, flip

    def y(self, local):
        return self.base + (self.width - local if self.flip else local)

    def rect(self, name, x1, y1, x2, y2):
        rect(name, x1, self.y(y1), x2, self.y(y2))

    def vias(self, name, x1, y1, x2, y2, **kwargs):
        vias(name, x1, self.y(y1), x2, self.y(y2), **kwargs)

    def device(self, x, **params):
        pcell("nmos", x, self.y(0), self.flip, **params)

    def gate_bar(self, x1, x2, contacts, side=1):
        """Poly bar joining the finger ends with contacts and a Metal1 strap; side -1 is the source end."""
        near = self.width + 0.10 if side > 0 else -0.10
        far = near + 0.46 * side
        middle = (near + far) / 2
        self.rect("GatPoly", x1, near, x2, far)
        for x in contacts:
            self.rect("Cont", x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
        return middle - 0.145, middle + 0.145


def drain(row, x, low, high, half):
    """Widened Metal1 over a drain column, taken up to its Metal3 bus only under that bus."""
    row.rect("Metal1", x - 0.13, 0, x + 0.13, row.width)
    row.vias("Via1", x - 0.095, low, x + 0.095, high)
    row.rect("Metal2", x - half, low - 0.05, x + half, high + 0.05)
    row.vias("Via2", x - 0.095, low + 0.1, x + 0.095, high - 0.1)


def strap(row, x1, x2, y1, y2, step=0.6):
    """Metal1 gate strap doubled on Metal2."""
    row.rect("Metal1", x1, y1, x2, y2)
    row.rect("Metal2", x1, y1, x2, y2)
    for x in cuts(x1 + 0.1, x2 - 0.1, 0.19, step - 0.19):
        row.rect("Via1", x, (y1 + y2) / 2 - 0.095, x + 0.19, (y1 + y2) / 2 + 0.095)


# INPUT PAIR
# Islands of six fingers in the order ABBABAAB, a shorted dummy at each end
input_row = Row(IN_BASE, IN_W)
x = IN_X
input_dummies = [x, IN_X + IN_LENGTH - IN_DUMMY]
input_groups = []
x += IN_DUMMY + IN_GAP
for side in IN_ORDER:
    input_groups.append((side, x))
    x += IN_GROUP + IN_GAP

in_fingers = []
in_columns = {"DP": [], "DN": [], "SP": [], "SN": []}
for side, gx in input_groups:
    input_row.device(gx, w=f"{IN_W * IN_FINGERS:g}u", l=f"{IN_L:g}u", ng=IN_FINGERS)
    drain_net, source_net = ("DP", "SP") if side == "A" else ("DN", "SN")
    for k in range(IN_FINGERS + 1):
        in_columns[source_net if k % 2 == 0 else drain_net].append(gx + 0.15 + k * IN_PITCH)
    in_fingers += [gx + 0.34 + k * IN_PITCH for k in range(IN_FINGERS)]

# Sources leave on Metal1 below the active area and drop to the channel on Metal2, which keeps
# Metal2 of SP and SN away from the drain columns and cuts the drain to source capacitance.
for net in ("DP", "DN"):
    for xc in in_columns[net]:
        drain(input_row, xc, *IN_BUS[net], 0.17)
for net in ("SP", "SN"):
    low, high = CHANNEL[net]
    for xc in in_columns[net]:
        input_row.rect("Metal1", xc - 0.15, -0.95, xc + 0.15, IN_W)
        input_row.vias("Via1", xc - 0.095, -0.85, xc + 0.095, -0.25)
        input_row.rect("Metal2", xc - 0.17, CHANNEL_FLOOR - IN_BASE, xc + 0.17, -0.2)
        vias("Via2", xc - 0.095, low + 0.1, xc + 0.095, high - 0.1)

first, last = in_fingers[0], in_fingers[-1] + IN_L
y1, y2 = input_row.gate_bar(first, last, [f + IN_L / 2 for f in in_fingers[1:-1]])
strap(input_row, first, last, y1, y2)
label("Metal1", "VG", first + 0.3, input_row.y((y1 + y2) / 2))

# drain buses on Metal3 and Metal4 over the pair
bus_x1 = min(in_columns["DP"] + in_columns["DN"]) - 0.3
bus_x2 = max(in_columns["DP"] + in_columns["DN"]) + 0.3
for net, (low, high) in IN_BUS.items():
    input_row.rect("Metal3", bus_x1, low, bus_x2, high)
    input_row.rect("Metal4", bus_x1, low, bus_x2, high)
    input_row.vias("Via3", bus_x1 + 0.1, low + 0.1, bus_x2 - 0.1, high - 0.1)
    label("Metal3", net, (bus_x1 + bus_x2) / 2, input_row.y((low + high) / 2))

# source buses in the channel under the pair
src_x1 = min(in_columns["SP"] + in_columns["SN"]) - 0.3
src_x2 = max(in_columns["SP"] + in_columns["SN"]) + 0.3
for net, (low, high) in CHANNEL.items():
    rect("Metal3", src_x1, low, src_x2, high)
    label("Metal3", net, (src_x1 + src_x2) / 2, (low + high) / 2)

# dummies: gate, source and drain on one Metal1 bar that reaches the ring
for gx in input_dummies:
    input_row.device(gx, w=f"{2 * IN_W:g}u", l=f"{IN_L:g}u", ng=2)
    xs = [gx + 0.15 + k * IN_PITCH for k in range(3)]
    y1, y2 = input_row.gate_bar(gx + 0.34, gx + 0.34 + IN_PITCH + IN_L, [xs[1]], side=-1)
    for xc in xs:
        input_row.rect("Metal1", xc - 0.08, -0.3, xc + 0.08, 0)
    if gx < WIDTH / 2:
        input_row.rect("Metal1", RING - 0.1, y1, xs[2] + 0.08, y2)
    else:
        input_row.rect("Metal1", xs[0] - 0.08, y1, WIDTH - RING + 0.1, y2)

# SINKS
# Two-finger groups abutted on shared VSS sources, ABBA in the upper row and BAAB in the lower one
sink_rows = (Row(SINK1_BASE, SINK_W), Row(SINK2_BASE, SINK_W, flip=True))
for row, order, buses in zip(sink_rows, SINK_ORDERS, SINK_BUSES):
    groups = "D" + order + "D"
    for index in range(len(groups)):
        row.device(SINK_X + index * SINK_GROUP, w=f"{SINK_W * SINK_FINGERS:g}u", l=f"{SINK_L:g}u",
                   ng=SINK_FINGERS)
    fingers = []
    for index, side in enumerate(groups):
        gx = SINK_X + index * SINK_GROUP
        source = gx + 0.15
        drain_x = source + SINK_PITCH
        row.rect("Metal1", source - 0.13, -0.45, source + 0.13, SINK_W)
        if side == "D":
            row.rect("Metal1", drain_x - 0.13, -0.45, drain_x + 0.13, SINK_W)
            y1, y2 = row.gate_bar(gx + 0.34, gx + 0.34 + SINK_PITCH + SINK_L, [drain_x])
            if index == 0:
                row.rect("Metal1", RING - 0.1, y1, drain_x + 0.13, y2)
            else:
                row.rect("Metal1", drain_x - 0.13, y1, WIDTH - RING + 0.1, y2)
            continue
        net = "SP" if side == "A" else "SN"
        drain(row, drain_x, *buses[net], 0.15)
        fingers += [gx + 0.34, gx + 0.34 + SINK_PITCH]
    last_source = SINK_X + len(groups) * SINK_GROUP + 0.15
    row.rect("Metal1", last_source - 0.13, -0.45, last_source + 0.13, SINK_W)

    first, last = fingers[0], fingers[-1] + SINK_L
    y1, y2 = row.gate_bar(first, last, [f + SINK_L / 2 for f in fingers[1:-1]])
    strap(row, first, last, y1, y2)
    row.rect("Metal2", 0.2, y1, first + 0.3, y2)
    for net, (low, high) in buses.items():
        row.rect("Metal3", first - 0.3, low, last + 0.3, high)
label("Metal1", "VBN", fingers[0] + 0.3, sink_rows[1].y((y1 + y2) / 2))

# VBN straps of the two rows joined on Metal2 over the left ring
rect("Metal2", 0.2, sink_rows[1].y(SINK_W + 0.475), 0.6, sink_rows[0].y(SINK_W + 0.475))

# SP AND SN STRAPS
# Metal4 ties the channel buses to the sink buses
strap_bottom = sink_rows[1].y(SINK_W - 0.15)
for index, net in enumerate(STRAPS):
    xc = snap(src_x1 + (index + 0.5) * (src_x2 - src_x1) / len(STRAPS))
    x1, x2 = xc - STRAP_WIDTH / 2, xc + STRAP_WIDTH / 2
    rect("Metal4", x1, strap_bottom, x2, CHANNEL["SN"][1])
    vias("Via3", x1 + 0.1, CHANNEL[net][0] + 0.1, x2 - 0.1, CHANNEL[net][1] - 0.1)
    for row, buses in zip(sink_rows, SINK_BUSES):
        low, high = buses[net]
        row.vias("Via3", x1 + 0.1, low + 0.1, x2 - 0.1, high - 0.1)

# SUBSTRATE TIES
# Ring and middle strip of ptap1 on VSS, with Metal1 over the whole ring
inner = f"{WIDTH - 2 * RING:g}u"
pcell("ptap1", 0, 0, w=f"{RING:g}u", l=f"{HEIGHT:g}u")
pcell("ptap1", WIDTH - RING, 0, w=f"{RING:g}u", l=f"{HEIGHT:g}u")
pcell("ptap1", RING, 0, w=inner, l=f"{RING:g}u")
pcell("ptap1", RING, HEIGHT - RING, w=inner, l=f"{RING:g}u")
pcell("ptap1", RING, TAP_Y, w=inner, l=f"{TAP:g}u")
rect("Metal1", 0, 0, RING, HEIGHT)
rect("Metal1", WIDTH - RING, 0, WIDTH, HEIGHT)
rect("Metal1", 0, 0, WIDTH, RING)
rect("Metal1", 0, HEIGHT - RING, WIDTH, HEIGHT)
rect("Metal1", 0, TAP_Y, WIDTH, TAP_Y + TAP)
label("Metal1", "VSS", WIDTH / 2, RING / 2)

# VSS of the sources also on Metal2 and Metal3 along the middle strip, out to the right edge
rect("Metal2", ROW_X, TAP_Y + 0.05, WIDTH, TAP_Y + TAP - 0.05)
rect("Metal3", ROW_X, TAP_Y + 0.05, WIDTH, TAP_Y + TAP - 0.05)
vias("Via1", ROW_X + 0.1, TAP_Y + 0.15, WIDTH - 0.1, TAP_Y + TAP - 0.15)
vias("Via2", ROW_X + 0.1, TAP_Y + 0.15, WIDTH - 0.1, TAP_Y + TAP - 0.15)

layout.write(sys.argv[1])

# PICTURE
if len(sys.argv) > 2:
    picture(sys.argv[1], sys.argv[2], 720, 490)
