import os
import sys

from kit import Drawing, db, picture, snap

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal3": (30, 25), "TopMetal1": (126, 25)}

# FLOORPLAN (um)
# Coupling caps side by side with the bias resistors between them, the NMOS stack (aux pair under
# the tail) above the resistors with the tail cap on its left, the PMOS block on its right.
CHANNEL = 3.0               # half the gap between the coupling caps' bottom plates
AXIS = 18.6 + CHANNEL       # symmetry axis of SP/SN, GAP/GAN and the aux pair
GATE_TAP = 3.7              # GAP and GAN via stacks, either side of the axis
TAP_Y = 19.3
AUX_Y = 22.0
TAIL_Y = AUX_Y + 6.8
RING = 6.99                 # half width of the tail's ptap ring
MIRROR_Y = 23.0
BLEED_Y = MIRROR_Y + 7.325
BLEED_X = 30.88
NWELL = (29.2, MIRROR_Y - 0.8, 45.6, BLEED_Y + 5.8)

# aux fingers: A is xauxp (GAP), B is xauxn (GAN), common centroid over 16
AUX_ORDER = "ABBAABBAABBAABBA"
# bleed groups of two fingers in each row: A is xbleedp (DP), B is xbleedn (DN)
BLEED_ORDER = "ABBAABBAABBA"
BLEED_FINGER = 1.335        # 32 um over 24 fingers, on the 5 nm grid

drawing = Drawing("im2_injector", LAYERS, TEXT)
layout, top, layer = drawing.layout, drawing.top, drawing.layer
rect, label, pcell, vias = drawing.rect, drawing.label, drawing.pcell, drawing.vias


def stack(x, y, bottom, top_layer, columns=2, rows=2):
    pcell("via_stack", x, y, b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows)


class Row:
    """A device row whose active area spans local y 0 to width; flipped rows grow downward."""

    def __init__(self, kind, x, base, width, length, fingers, flip=False):
        self.kind, self.x, self.base, self.width, self.length = kind, x, base, width, length
        self.fingers, self.flip = fingers, flip
        self.pitch = length + 0.38

    def y(self, local):
        return self.base + (self.width - local if self.flip else local)

    def rect(self, name, x1, y1, x2, y2):
        rect(name, x1, self.y(y1), x2, self.y(y2))

    def vias(self, name, x1, y1, x2, y2):
        vias(name, x1, self.y(y1), x2, self.y(y2))

    def column(self, index):
        return self.x + 0.15 + index * self.pitch

    def finger(self, index):
        return self.x + 0.34 + self.length / 2 + index * self.pitch

    def draw(self):
        width = f"{snap(self.width * self.fingers):g}u"
        pcell(self.kind, self.x, self.y(0), self.flip, w=width, l=f"{self.length:g}u", ng=self.fingers)

    def strip(self, index, low=0.0, high=None):
        """Metal1 of a contact column, widened for Via1 and stretched from local low to high."""
        x = self.column(index)
        self.rect("Metal1", x - 0.13, low, x + 0.13, self.width if high is None else high)

    def gate_bar(self, fingers, side=1):
        """Poly bar over the given fingers' ends with a contact each; side -1 is the y = 0 end."""
        centres = [self.finger(k) for k in fingers]
        near = self.width + 0.10 if side > 0 else -0.10
        far = near + 0.46 * side
        middle = (near + far) / 2
        x1 = min(centres[0] - self.length / 2, centres[0] - 0.15)
        x2 = max(centres[-1] + self.length / 2, centres[-1] + 0.15)
        self.rect("GatPoly", x1, near, x2, far)
        contacts = [sum(centres) / len(centres)] if len(centres) == 2 else centres
        for x in contacts:
            self.rect("Cont", x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
        return x1, x2, middle


# COUPLING CAPS AND BIAS RESISTORS
# A MIM's top plate is its first terminal, so SP and SN sit on TopMetal1 and GAP, GAN on Metal5
pcell("cmim", 0, 0, w="18u", l="18u")
pcell("cmim", AXIS + CHANNEL + 0.6, 0, w="18u", l="18u")
label("TopMetal1", "SP", 9.0, 9.0)
label("TopMetal1", "SN", AXIS + CHANNEL + 9.6, 9.0)

for side in (-1, 1):
    resistor_x = AXIS + side * 0.75 - 0.25
    pcell("rppd", resistor_x, 0.02, w="0.5u", l="19u")
    tap_x = AXIS + side * GATE_TAP
    stack(tap_x, TAP_Y, "Metal1", "Metal5")
    rect("Metal5", tap_x - 0.35, 18.3, tap_x + 0.35, TAP_Y + 0.3)
    head = resistor_x + 0.25 - side * 0.23
    rect("Metal1", tap_x, TAP_Y - 0.15, head, TAP_Y + 0.15)

rect("Metal1", AXIS - 0.98, -0.41, AXIS + 0.98, -0.11)
label("Metal1", "VBA", AXIS, -0.26)

# AUX PAIR
# One 16-finger device whose gates alternate between GAP and GAN; every gate is contacted at the
# bottom end and dropped on Metal1 to its own Metal2 strap.
aux = Row("nmos", snap(AXIS - 4.19), AUX_Y, 5.0, 0.13, 16)
aux.draw()
strap_band = {"A": (AUX_Y - 1.2, AUX_Y - 0.9), "B": (AUX_Y - 1.75, AUX_Y - 1.45)}
reach = {"A": [], "B": []}
runs = []
for index, side in enumerate(AUX_ORDER):
    if runs and runs[-1][0] == side:
        runs[-1][1].append(index)
    else:
        runs.append((side, [index]))
for side, fingers in runs:
    x1, x2, middle = aux.gate_bar(fingers, side=-1)
    x = (x1 + x2) / 2
    low, high = strap_band[side]
    rect("Metal1", x - 0.13, low, x + 0.13, aux.y(middle) + 0.13)
    vias("Via1", x - 0.095, low + 0.055, x + 0.095, high - 0.055)
    reach[side] += [x - 0.13, x + 0.13]

# GAP leaves to the left over the GAN strap's end, GAN to the right under the GAP strap
low, high = strap_band["A"]
rect("Metal2", AXIS - GATE_TAP - 0.2, low, max(reach["A"]), high)
rect("Metal2", AXIS - GATE_TAP - 0.2, TAP_Y - 0.3, AXIS - GATE_TAP + 0.2, high)
low, high = strap_band["B"]
rect("Metal2", min(reach["B"]), low, AXIS + GATE_TAP + 0.2, high)
rect("Metal2", AXIS + GATE_TAP - 0.2, TAP_Y - 0.3, AXIS + GATE_TAP + 0.2, high)

# sources on TAIL (even columns) under the upper bus, drains on MD under the lower one
md_bus = (AUX_Y + 0.15, AUX_Y + 2.35)
for index in range(17):
    aux.strip(index)
    x = aux.column(index)
    low, high = (2.65, 4.85) if index % 2 == 0 else (0.15, 2.35)
    aux.vias("Via1", x - 0.095, low + 0.06, x + 0.095, high - 0.06)
md_x1, md_x2 = aux.column(0) - 0.2, aux.column(16) + 0.2
rect("Metal2", md_x1, md_bus[0], md_x2, md_bus[1])
vias("Via2", md_x1 + 0.1, md_bus[0] + 0.1, md_x2 - 0.1, md_bus[1] - 0.1)

# TAIL
tail = Row("nmos", snap(AXIS - 5.59), TAIL_Y, 4.0, 0.3, 16)
tail.draw()
for index in range(17):
    if index % 2 == 0:
        tail.strip(index, AUX_Y + 6.2 - TAIL_Y)
    else:
        tail.strip(index)
        x = tail.column(index)
        tail.vias("Via1", x - 0.095, 0.2, x + 0.095, 1.9)
x1, x2, middle = tail.gate_bar(range(16))
tail.rect("Metal1", x1, middle - 0.145, x2, middle + 0.145)
label("Metal1", "VBB", x1 + 0.3, tail.y(middle))

# one Metal2 plate carries TAIL from the aux sources to the tail drains
rect("Metal2", AXIS - 5.6, AUX_Y + 2.65, AXIS + 5.6, TAIL_Y + 2.0)

# ptap strips under and over the tail, joined by Metal1 at both sides
strips = (AUX_Y + 5.4, TAIL_Y + 4.8)
for bottom in strips:
    pcell("ptap1", AXIS - RING, bottom, w=f"{2 * RING:g}u", l="1u")
    rect("Metal1", AXIS - RING, bottom, AXIS + RING, bottom + 1.0)
for side in (-1, 1):
    rect("Metal1", AXIS + side * RING, strips[0], AXIS + side * (RING - 1.0), strips[1] + 1.0)
label("Metal1", "VSS", AXIS, strips[1] + 0.5)

# TAIL CAP
# Top plate on TAIL through a stack from the TAIL plate, bottom plate to the ring's corner
cap_x, cap_y = 2.0, 22.7
pcell("cmim", cap_x, cap_y, w="10u", l="10u")
pcell("via_stack", 13.3, 27.7, b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
      vt1_columns=1, vt1_rows=1)
rect("TopMetal1", cap_x + 9.5, 27.7 - 0.82, 13.3 + 0.82, 27.7 + 0.82)
rect("Metal2", 13.0, 27.4, AXIS - 5.5, 28.0)
corner_x, corner_y = AXIS - RING + 0.5, strips[1] + 0.5
stack(corner_x, corner_y, "Metal1", "Metal5")
rect("Metal5", cap_x + 10.0, cap_y + 10.2, corner_x + 0.35, corner_y + 0.31)

# PMOS BLOCK
# Mirror row at the bottom (gates down, facing the MD feed), an ntap strip, then the two bleed
# rows mirrored about a middle ntap strip with VBP bars on the outer sides.
rect("NWell", *NWELL)
ntap_x1, ntap_x2 = NWELL[0] + 0.3, NWELL[2] - 0.3
mirror_tap = MIRROR_Y + 5.6
middle_tap = BLEED_Y + 1.935
for bottom in (mirror_tap, middle_tap):
    pcell("ntap1", ntap_x1, bottom, w=f"{snap(ntap_x2 - ntap_x1):g}u", l="1u")
rect("Metal1", ntap_x1, MIRROR_Y + 5.25, ntap_x2, mirror_tap + 1.0)
rect("Metal1", ntap_x1, BLEED_Y + 1.585, ntap_x2, BLEED_Y + 3.285)
rect("Metal1", 29.3, mirror_tap, 29.7, middle_tap + 1.0)
label("Metal1", "VDD", ntap_x1 + 0.5, middle_tap + 0.5)

# mirror outputs: one two-finger device, DP | VDD | DN, under bleed source columns
output = Row("pmos", snap(BLEED_X + 0.04 + 2 * 1.06), MIRROR_Y, 2.5, 0.13, 2)
output.draw()
output.gate_bar([0, 1], side=-1)
output.strip(1, 0, mirror_tap - MIRROR_Y)
for index in (0, 2):
    output.strip(index)
    x = output.column(index)
    output.vias("Via1", x - 0.095, 0.1, x + 0.095, 2.4)

# dummies beside the outputs, every terminal on VDD
for x in (output.x - 1.31, output.x + 1.82):
    dummy = Row("pmos", snap(x), MIRROR_Y, 2.5, 0.13, 1)
    dummy.draw()
    x1, x2, middle = dummy.gate_bar([0])
    for index in (0, 1):
        dummy.strip(index, 0, mirror_tap - MIRROR_Y)
    dummy.rect("Metal1", dummy.column(0) - 0.13, middle - 0.145, dummy.column(1) + 0.13, middle + 0.145)

diode = Row("pmos", snap(output.x + 3.13), MIRROR_Y, 5.0, 0.13, 4)
diode.draw()
x1, x2, middle = diode.gate_bar(range(4), side=-1)
for index in range(5):
    if index % 2:
        diode.strip(index, middle - 0.145)
    else:
        diode.strip(index, 0, mirror_tap - MIRROR_Y)

# one pSD over the row, so the gaps between devices leave no notch (pSD.b)
rect("pSD", output.x - 1.49, MIRROR_Y - 0.3, diode.x + 2.52, MIRROR_Y + 5.3)

# MD: aux drains over Metal3 to a stack at the mirror's gate strap
md_stack = 31.0
diode.rect("Metal1", md_stack - 0.35, middle - 0.145, x2, middle + 0.145)
stack(md_stack, diode.y(middle), "Metal1", "Metal3")
rect("Metal3", md_x1, md_bus[0], md_stack + 0.35, md_bus[1])

# bleed rows
dp_bus = (BLEED_Y - 0.8, BLEED_Y + 1.67)
dn_bus = (BLEED_Y + 3.2, BLEED_Y + 5.67)
bleed_rows = (Row("pmos", BLEED_X, BLEED_Y, BLEED_FINGER, 0.15, 24),
              Row("pmos", BLEED_X, BLEED_Y + 3.535, BLEED_FINGER, 0.15, 24, flip=True))
vbp = []
for row in bleed_rows:
    row.draw()
    x1, x2, middle = row.gate_bar(range(24), side=-1)
    row.rect("Metal1", x1, middle - 0.145, BLEED_X + 13.2, middle + 0.145)
    vbp.append(row.y(middle))
    for index in range(25):
        if index % 2 == 0:
            row.strip(index, 0, 1.935)
        else:
            row.strip(index)
            x = row.column(index)
            row.vias("Via1", x - 0.095, 0.1, x + 0.095, row.width - 0.1)
    for x in (BLEED_X - 1.33, BLEED_X + 13.52):
        dummy = Row("pmos", x, row.base, BLEED_FINGER, 0.15, 1, row.flip)
        dummy.draw()
        x1, x2, middle = dummy.gate_bar([0], side=-1)
        for index in (0, 1):
            dummy.strip(index, middle - 0.145, 1.935)
        dummy.rect("Metal1", dummy.column(0) - 0.13, middle - 0.145, dummy.column(1) + 0.13, middle + 0.145)
    row.rect("pSD", BLEED_X - 1.51, -0.3, BLEED_X + 14.53, BLEED_FINGER + 0.3)
label("Metal1", "VBP", BLEED_X + 0.6, vbp[0])

# VBP bars of the two rows joined on Metal2 at the right end
vbp_x = BLEED_X + 13.0
rect("Metal2", vbp_x - 0.15, vbp[0] - 0.145, vbp_x + 0.15, vbp[1] + 0.145)
for y in vbp:
    vias("Via1", vbp_x - 0.095, y - 0.095, vbp_x + 0.095, y + 0.095)

# drain straps on Metal2 through both rows, each taken up to its own bus
for group, side in enumerate(BLEED_ORDER):
    x = bleed_rows[0].column(2 * group + 1)
    rect("Metal2", x - 0.18, BLEED_Y + 0.05, x + 0.18, BLEED_Y + 4.82)
    low, high = (BLEED_Y + 0.1, BLEED_Y + 1.6) if side == "A" else (BLEED_Y + 3.3, BLEED_Y + 4.75)
    vias("Via2", x - 0.095, low, x + 0.095, high)

# mirror outputs to the buses: DP short, DN up between bleed straps
x = output.column(0)
rect("Metal2", x - 0.13, MIRROR_Y + 0.05, x + 0.13, BLEED_Y - 0.25)
vias("Via2", x - 0.095, BLEED_Y - 0.75, x + 0.095, BLEED_Y - 0.3)
x = output.column(2)
rect("Metal2", x - 0.13, MIRROR_Y + 0.05, x + 0.13, BLEED_Y + 3.65)
vias("Via2", x - 0.095, BLEED_Y + 3.25, x + 0.095, BLEED_Y + 3.6)

bus_x1, bus_x2 = BLEED_X - 0.1, BLEED_X + 13.12
for net, (low, high) in (("DP", dp_bus), ("DN", dn_bus)):
    rect("Metal3", bus_x1, low, bus_x2, high)
    label("Metal3", net, (bus_x1 + bus_x2) / 2, (low + high) / 2)

# VDD doubled on Metal4 over the middle strip, stitched between the drain straps
rect("Metal4", bus_x1, BLEED_Y + 1.9, bus_x2, BLEED_Y + 2.97)
for index in range(2, 24, 2):
    x = bleed_rows[0].column(index)
    if abs(x - output.column(2)) < 0.1:
        continue
    for metal in ("Metal2", "Metal3"):
        rect(metal, x - 0.13, BLEED_Y + 2.0, x + 0.13, BLEED_Y + 2.87)
    for cut in ("Via1", "Via2", "Via3"):
        vias(cut, x - 0.095, BLEED_Y + 2.1, x + 0.095, BLEED_Y + 2.77)

# origin at the lower-left corner
box = top.dbbox()
top.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])
print(f"im2_injector: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")

# PICTURE
if len(sys.argv) > 2:
    picture(sys.argv[1], sys.argv[2], 760, 620)
