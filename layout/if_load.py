import sys

from kit import Drawing, db, picture

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25)}

# FLOORPLAN (um)
# The header row on top with its ntap strip above it, then the two loads mirrored about x = 0 on either side of
# the IF capacitor, and a ptap strip along the bottom.
FINGERS = 80
FINGER = 5.0
PITCH = 0.51                # contact, its gate spacing and a 0.13 um gate
ROW_WIDTH = FINGERS * PITCH + 0.3  # as the PCell draws it
ROW_X = -ROW_WIDTH / 2
TAP_Y = FINGER + 0.6
LOAD_X = 11.6               # inner edge of each load's body
LOAD_WIDTH = 10.0
LOAD_LENGTH = 10.26
LOAD_Y = -11.76             # the body's top clears the header's gate strap by 1.1 um
CAP_Y = -19.6
STACK_Y = -14.26
PTAP_Y = -22.0
EDGE = 22.2

drawing = Drawing("if_load", LAYERS, TEXT)
top = drawing.top
rect, label, pcell, vias = drawing.rect, drawing.label, drawing.pcell, drawing.vias


def column(index):
    return ROW_X + 0.15 + index * PITCH


def stack(x, y, top_layer, **counts):
    pcell("via_stack", x, y, b_layer="Metal1", t_layer=top_layer, **counts)


# HEADER
# One 80-finger PMOS; sources rise on Metal1 to the ntap strip, drains drop through Via1 to the VL plate
pcell("pmos", ROW_X, 0, w=f"{FINGERS * FINGER:g}u", l="0.13u", ng=FINGERS)
for index in range(FINGERS + 1):
    x = column(index)
    if index % 2 == 0:
        rect("Metal1", x - 0.13, 0, x + 0.13, TAP_Y + 0.5)
    else:
        rect("Metal1", x - 0.13, 0, x + 0.13, FINGER)
        vias("Via1", x - 0.095, 0.3, x + 0.095, FINGER - 0.3)
rect("Metal2", column(1) - 0.2, 0.2, column(FINGERS - 1) + 0.2, FINGER - 0.2)

# gate bar under the row, one contact a finger, with the PD strap on Metal1
gates = [ROW_X + 0.405 + index * PITCH for index in range(FINGERS)]
bar_x1, bar_x2 = gates[0] - 0.15, gates[-1] + 0.15
rect("GatPoly", bar_x1, -0.10, bar_x2, -0.56)
for x in gates:
    rect("Cont", x - 0.08, -0.41, x + 0.08, -0.25)
rect("Metal1", bar_x1, -0.475, bar_x2, -0.185)
label("Metal1", "PD", 0, -0.33)

# body tie
pcell("ntap1", ROW_X, TAP_Y, w=f"{ROW_WIDTH:g}u", l="1u")
rect("Metal1", ROW_X, TAP_Y, -ROW_X, TAP_Y + 1.0)
rect("NWell", ROW_X - 0.31, -0.31, -ROW_X + 0.31, TAP_Y + 1.24)
label("Metal1", "VDD", 0, TAP_Y + 0.5)

# LOADS
# Mirror images about x = 0, so both IF nets see the same body, contacts and VL strap
for side in (-1, 1):
    body_x = -LOAD_X - LOAD_WIDTH if side < 0 else LOAD_X
    pcell("rppd", body_x, LOAD_Y, w=f"{LOAD_WIDTH:g}u", l=f"{LOAD_LENGTH:g}u")
    middle = body_x + LOAD_WIDTH / 2

    # VL strap from the header's plate to the upper contact
    rect("Metal2", middle - 1.5, LOAD_Y + LOAD_LENGTH - 0.1, middle + 1.5, 1.0)
    vias("Via1", middle - 1.4, LOAD_Y + LOAD_LENGTH + 0.13 + 0.055, middle + 1.4, LOAD_Y + LOAD_LENGTH + 0.43 - 0.055)

    # lower contact down to the IF stack
    rect("Metal1", middle - 1.0, STACK_Y - 0.5, middle + 1.0, LOAD_Y - 0.13)

# IF CAPACITOR
# The top plate is the first terminal (IFP) on TopMetal1, the bottom plate IFN on Metal5
pcell("cmim", -9.0, CAP_Y, w="18u", l="18u")
left = -LOAD_X - LOAD_WIDTH / 2
stack(left, STACK_Y, "TopMetal1", vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)
rect("TopMetal1", left - 0.82, STACK_Y - 0.82, -8.0, STACK_Y + 0.82)
right = LOAD_X + LOAD_WIDTH / 2
stack(right, STACK_Y, "Metal5", vn_columns=2, vn_rows=2)
rect("Metal5", 9.0, STACK_Y - 0.82, right + 0.35, STACK_Y + 0.82)

label("Metal1", "IFP", left, LOAD_Y - 0.28)
label("Metal1", "IFN", right, LOAD_Y - 0.28)

# SUBSTRATE TIE
pcell("ptap1", -EDGE, PTAP_Y, w=f"{2 * EDGE:g}u", l="1u")
rect("Metal1", -EDGE, PTAP_Y, EDGE, PTAP_Y + 1.0)
label("Metal1", "VSS", 0, PTAP_Y + 0.5)

# origin at the lower-left corner
box = top.dbbox()
top.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
drawing.write(sys.argv[1])
print(f"if_load: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")

# PICTURE
if len(sys.argv) > 2:
    picture(sys.argv[1], sys.argv[2], 640, 520)
