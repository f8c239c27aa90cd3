import sys

from kit import Drawing, db, picture, snap

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
}
TEXT = {"Metal1": (8, 25)}

# DEVICES
# bit: width of its switch, and the l and b of its resistor as in the schematic
BITS = {0: (0.15, "19.79u", 51), 1: (0.3, "19.80u", 25), 2: (0.6, "19.82u", 12),
        3: (1.2, "18.38u", 6), 4: (2.4, "16.05u", 3), 5: (4.8, "16.16u", 1)}
BANK_ORDER = [5, 4, 3, 2, 1, 0]       # left to right
RESISTOR_WIDTH = {0: 35.18, 1: 17.5, 2: 8.66, 3: 4.58, 4: 2.54, 5: 1.18}   # body as the PCell bends it
LOWER_CONTACT = {0: -0.44, 1: -0.31, 4: -0.30, 5: -0.28}
UPPER_CONTACT = {2: 21.42, 3: 19.89}  # an even bend count ends the body at the top
BODY_SPACE = 1.0                      # SalBlock spacing (Sal.b) between the bodies
PITCH = 0.51                          # contact, its gate spacing and a 0.13 um gate

# FLOORPLAN (um)
# The P half (IFP bank, its bit switches, the sign switch and the header) lies above y = 0 and the N half is
# its mirror image below, so both banks, their switches and their IF buses are drawn alike. Between the
# halves runs a channel of Metal3 tracks that carries the code lines from the inverters at the left; the
# bit switches of both halves share one poly gate across it.
ROW = 3.2                             # switch rows start this far from the axis
INVERTER_PITCH = 1.6
VDD_X = 12.4                          # the two halves' taps joined here
HEADER_X = 14.0
SIGN_X = 17.14
BIT_X = 20.6
BIT_PITCH = 1.5
TAP_Y = ROW + 5.9                     # ntap strip, clear of the sign switch's gate bar
TRACK_Y = TAP_Y + 1.7                 # first bit line to the bank
TRACK_PITCH = 0.6
BUS_Y = TRACK_Y + 6 * TRACK_PITCH     # IF bus
BANK_Y = BUS_Y + 2.3                  # origin of the resistor bodies
PTAP_Y = -(ROW + 1.8)

# channel tracks (Metal3), by net and height
CHANNEL = {"TRIMS": 2.1, "G0": 1.5, "G1": 0.9, "G2": 0.3, "G3": -0.3, "G4": -0.9, "G5": -1.5, "SB": -2.1}
INVERTERS = ["0", "1", "2", "3", "4", "5", "S"]     # TRIM0 to TRIM5, then TRIMS

drawing = Drawing("if_trim", LAYERS, TEXT)
top = drawing.top
rect, label, pcell, vias = drawing.rect, drawing.label, drawing.pcell, drawing.vias

METALS = ["Metal1", "Metal2", "Metal3"]
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2"}


def square(name, x, y, half=0.2):
    rect(name, x - half, y - half, x + half, y + half)


def stack(x, y, low="Metal1", high="Metal3"):
    """Pads of 0.4 um from low to high metal with one cut between each pair, over the M1.d and M2.d areas."""
    layers = METALS[METALS.index(low):METALS.index(high) + 1]
    for lower, upper in zip(layers, layers[1:]):
        square(lower, x, y)
        square(upper, x, y)
        square(CUTS[(lower, upper)], x, y, 0.095)


def poly_contact(x, y):
    square("GatPoly", x, y, 0.18)
    square("Cont", x, y, 0.08)
    square("Metal1", x, y)


class Half:
    """Drawing in the frame of one half: y grows away from the axis, and the N half is mirrored."""

    def __init__(self, sign):
        self.sign = sign

    def rect(self, name, x1, y1, x2, y2):
        rect(name, x1, self.sign * y1, x2, self.sign * y2)

    def vias(self, name, x1, y1, x2, y2):
        vias(name, x1, self.sign * y1, x2, self.sign * y2)

    def square(self, name, x, y, half=0.2):
        square(name, x, self.sign * y, half)

    def stack(self, x, y, low="Metal1", high="Metal3"):
        stack(x, self.sign * y, low, high)

    def pcell(self, name, x, y, **params):
        pcell(name, x, self.sign * y, self.sign < 0, **params)


def gate_bar(half, x, fingers, y_near, side):
    """Poly bar over the ends of a row of fingers from x, with a contact each and a Metal1 strap."""
    gates = [x + 0.405 + k * PITCH for k in range(fingers)]
    near = y_near + 0.10 * side
    far = near + 0.46 * side
    middle = (near + far) / 2
    half.rect("GatPoly", gates[0] - 0.15, near, gates[-1] + 0.15, far)
    for centre in gates:
        half.rect("Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
    half.rect("Metal1", gates[0] - 0.15, middle - 0.145, gates[-1] + 0.15, middle + 0.145)
    return middle


# CODE INVERTERS
# PMOS above the channel and NMOS below it share one gate line, contacted on a jog to the left of the drain
# line, which leaves Metal2 free for the TRIMS input's own stack
for column, name in enumerate(INVERTERS):
    x = column * INVERTER_PITCH
    pcell("pmos", x, ROW, w="0.3u", l="0.13u", ng=1)
    pcell("nmos", x, -ROW - 0.3, w="0.3u", l="0.13u", ng=1)
    rect("GatPoly", x + 0.34, -ROW + 0.1, x + 0.47, ROW - 0.1)
    rect("GatPoly", x - 0.08, 1.92, x + 0.47, 2.28)
    square("Cont", x + 0.1, 2.1, 0.08)
    rect("Metal1", x - 0.1, 1.9, x + 0.3, 2.3)
    label("Metal1", f"TRIM{name}", x + 0.1, 2.1)

    # sources to the taps, drains joined by one Metal1 line
    rect("Metal1", x + 0.07, ROW, x + 0.23, TAP_Y + 0.5)
    rect("Metal1", x + 0.07, PTAP_Y + 0.5, x + 0.23, -ROW)
    rect("Metal1", x + 0.51, -ROW - 0.3, x + 0.81, ROW + 0.3)
    output = "SB" if name == "S" else f"G{name}"
    stack(x + 0.66, CHANNEL[output], "Metal1", "Metal3")
    if name == "S":
        stack(x + 0.1, CHANNEL["TRIMS"], "Metal1", "Metal3")

# each track starts at its inverter's stack; TRIMS at the input of the last inverter
tracks_left = {"TRIMS": (len(INVERTERS) - 1) * INVERTER_PITCH + 0.1}
for column, name in enumerate(INVERTERS):
    tracks_left["SB" if name == "S" else f"G{name}"] = column * INVERTER_PITCH + 0.46
tracks_right = {}

ptap_width = len(INVERTERS) * INVERTER_PITCH - 0.6
pcell("ptap1", -0.3, PTAP_Y - 0.5, w=f"{ptap_width:g}u", l="1u")
rect("Metal1", -0.3, PTAP_Y - 0.5, ptap_width - 0.3, PTAP_Y + 0.5)
label("Metal1", "VSS", 0.5, PTAP_Y)

# HEADER
# P half only; sources rise to the ntap strip, drains go down on Metal2 to both sign switches
pcell("pmos", HEADER_X, ROW, w="20u", l="0.13u", ng=4)
for k in range(5):
    x = HEADER_X + 0.15 + k * PITCH
    if k % 2 == 0:
        rect("Metal1", x - 0.13, ROW, x + 0.13, TAP_Y + 0.5)
    else:
        rect("Metal1", x - 0.13, ROW, x + 0.13, ROW + 5.0)
        vias("Via1", x - 0.095, ROW + 2.7, x + 0.095, ROW + 4.7)
middle = gate_bar(Half(1), HEADER_X, 4, ROW, -1)
label("Metal1", "PD", HEADER_X + 1.17, middle)

# VT from the header's strap to the N half's
vt_x = HEADER_X + 0.4
rect("Metal2", vt_x, -ROW - 4.8, vt_x + 0.5, ROW + 4.8)

# VDD of the two halves' taps joined across the channel
rect("Metal2", VDD_X - 0.2, -TAP_Y - 0.9, VDD_X + 0.2, TAP_Y + 0.9)

banks = {}
for sign, if_net, gate in ((1, "IFP", "TRIMS"), (-1, "IFN", "SB")):
    half = Half(sign)
    last = BIT_X + 5 * BIT_PITCH + 0.87

    # VT strap over the header (P) or its empty place (N) and the sign switch's sources
    half.rect("Metal2", vt_x, ROW + 2.6, SIGN_X + 2.5, ROW + 4.8)

    # SIGN SWITCH
    # drains down to the common bar, sources up to the VT strap, gate bar on the far side
    half.pcell("pmos", SIGN_X, ROW, w="20u", l="0.13u", ng=4)
    for k in range(5):
        x = SIGN_X + 0.15 + k * PITCH
        if k % 2 == 0:
            half.rect("Metal1", x - 0.13, ROW, x + 0.13, ROW + 5.0)
            half.vias("Via1", x - 0.095, ROW + 2.7, x + 0.095, ROW + 4.7)
        else:
            half.rect("Metal1", x - 0.13, ROW - 0.6, x + 0.13, ROW + 5.0)
    middle = gate_bar(half, SIGN_X, 4, ROW + 5.0, 1)
    riser = SIGN_X + 1.17
    half.stack(riser, middle + 0.1)
    half.rect("Metal3", riser - 0.2, CHANNEL[gate] * sign, riser + 0.2, middle + 0.1)
    tracks_right[gate] = riser + 0.2

    # common bar under the bit switches
    half.rect("Metal1", SIGN_X + 0.58, ROW - 0.6, last, ROW - 0.3)

    # BIT SWITCHES
    # one pSD over the row, so the gaps between the narrow switches leave no notch (pSD.b)
    half.rect("pSD", BIT_X - 0.18, ROW - 0.3, last + 0.18, ROW + 5.1)
    for bit in range(6):
        width = BITS[bit][0]
        x = BIT_X + bit * BIT_PITCH
        narrow = width < 0.3
        gate_x = x + (0.435 if narrow else 0.405)
        drain_x = x + (0.72 if narrow else 0.66)
        low = 0.02 if narrow else 0.0
        half.pcell("pmos", x, ROW, w=f"{width:g}u", l="0.13u", ng=1)
        half.rect("Metal1", x + 0.02, ROW - 0.6, x + 0.28, ROW + max(width, 0.3) - low)

        # drain up to the bit line of this bank
        top_y = ROW + max(width, 0.3) + 0.45
        half.rect("Metal1", drain_x - 0.08, ROW + low, drain_x + 0.08, top_y)
        half.stack(drain_x, top_y)
        track = TRACK_Y + bit * TRACK_PITCH
        half.rect("Metal3", drain_x - 0.2, top_y, drain_x + 0.2, track + 0.2)
        half.square("Via2", drain_x, track, 0.095)
        banks.setdefault(sign, {})[bit] = (drain_x, track)

        # one gate line for both halves, drawn once
        if sign > 0:
            rect("GatPoly", gate_x - 0.065, -ROW + 0.05, gate_x + 0.065, ROW - 0.05)
            poly_contact(gate_x, CHANNEL[f"G{bit}"])
            stack(gate_x, CHANNEL[f"G{bit}"], "Metal1", "Metal3")
            tracks_right[f"G{bit}"] = gate_x + 0.2

    # BANK
    # Each resistor's first contact goes to the IF bus and its other end to its bit line: the lower
    # right contact, or the upper one where an even bend count ends the body at the top.
    cursor = 0.0
    bus_right = 0.0
    for bit in BANK_ORDER:
        _, length, bends = BITS[bit]
        body_x = cursor + 0.2
        half.pcell("rppd", body_x, BANK_Y, w="0.5u", l=length, b=bends)
        body = RESISTOR_WIDTH[bit]
        cursor = body_x + body + BODY_SPACE - 0.2

        # first contact down to the IF bus
        half.rect("Metal1", body_x + 0.02, BUS_Y + 0.3, body_x + 0.48, BANK_Y - 0.13)
        half.vias("Via1", body_x + 0.06, BUS_Y + 0.4, body_x + 0.44, BUS_Y + 0.8)

        # other contact to the bit line
        end_x = body_x + body - 0.25
        if bends % 2:
            end_y = BANK_Y + LOWER_CONTACT[bit]
        else:
            end_y = BANK_Y + UPPER_CONTACT[bit]
        half.square("Via1", end_x, end_y, 0.095)
        half.stack(end_x, end_y, "Metal2", "Metal3")
        drain_x, track = banks[sign][bit]
        half.rect("Metal3", end_x - 0.2, track - 0.2, end_x + 0.2, end_y)
        half.square("Via2", end_x, track, 0.095)
        half.rect("Metal2", min(drain_x, end_x) - 0.2, track - 0.15, max(drain_x, end_x) + 0.2, track + 0.15)
        bus_right = body_x + body

    half.rect("Metal2", -0.2, BUS_Y, bus_right, BUS_Y + 1.0)
    label("Metal1", if_net, 0.45, sign * (BUS_Y + 0.6))

    # TAP
    tap_left = -0.3 if sign > 0 else VDD_X - 0.5
    half.pcell("ntap1", tap_left, TAP_Y, w=f"{snap(last + 0.3 - tap_left):g}u", l="1u")
    half.rect("Metal1", tap_left, TAP_Y, last + 0.3, TAP_Y + 1.0)
    half.vias("Via1", VDD_X - 0.1, TAP_Y + 0.3, VDD_X + 0.1, TAP_Y + 0.7)
    well_left = -0.61 if sign > 0 else tap_left - 0.31
    half.rect("NWell", well_left, ROW - 0.31, last + 0.61, TAP_Y + 1.24)
    if sign > 0:
        label("Metal1", "VDD", 0.5, TAP_Y + 0.5)

# CHANNEL TRACKS
for net, y in CHANNEL.items():
    rect("Metal3", tracks_left[net] - 0.2, y - 0.14, tracks_right[net], y + 0.14)

# origin at the lower-left corner
box = top.dbbox()
top.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
drawing.write(sys.argv[1])
print(f"if_trim: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")

# PICTURE
if len(sys.argv) > 2:
    picture(sys.argv[1], sys.argv[2], 760, 760)
