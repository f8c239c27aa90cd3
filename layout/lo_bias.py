import sys

from kit import Drawing, db, picture

LAYERS = {"pSD": (14, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal5": (67, 25), "TopMetal1": (126, 25)}

# GEOMETRY (um)
CAP = 45.0
ENCLOSURE = 0.6              # Metal5 around MIM, as the PCell draws it
PLATE = CAP + 2 * ENCLOSURE
SIDE_GAP = 8.0               # between the bottom plates, for the resistors
CENTRE = PLATE + SIDE_GAP / 2
RESISTOR_LENGTH = 7.5
RESISTOR_X = CENTRE - 2.2    # left edge of the LGP resistor's body, 1 um wide
RESISTOR_Y = PLATE / 2 - RESISTOR_LENGTH / 2
FOOT_Y = RESISTOR_Y - 2.5    # Metal1 to TopMetal1 stack under each resistor
STRAP = 1.64                 # TopMetal1 minimum width
TAB = 4.0                    # port tabs
RING = 1.0
RING_SPACE = 2.0             # ring to bottom plate

drawing = Drawing("lo_bias", LAYERS, TEXT)
top = drawing.top
rect, label, pcell, vias = drawing.rect, drawing.label, drawing.pcell, drawing.vias

ring_left = -RING_SPACE - RING
ring_right = 2 * CENTRE - ring_left
ring_bottom = -RING_SPACE - RING
ring_top = PLATE + RING_SPACE + RING

# COUPLING CAPS AND BIAS RESISTORS
# LGP on the left, LGN its mirror image on the right. The bottom plate is the LO pin's, so its substrate load hangs
# on the LO source and not on the quad's gates; the resistors sit between the plates and share the VBLO bar.
for lo, gate, mirror in (("LOP", "LGP", False), ("LON", "LGN", True)):

    def x(value):
        return 2 * CENTRE - value if mirror else value

    def box(layer, x1, y1, x2, y2):
        rect(layer, x(x1), y1, x(x2), y2)

    pcell("cmim", x(ENCLOSURE + CAP) if mirror else ENCLOSURE, ENCLOSURE, w=f"{CAP:g}u", l=f"{CAP:g}u")

    # LO pin tab on the bottom plate, gate tab on the top plate
    middle = PLATE / 2
    box("Metal5", middle - TAB / 2, ring_bottom, middle + TAB / 2, 0)
    label("Metal5", lo, x(middle), ring_bottom + 0.5)
    box("TopMetal1", middle - TAB / 2, PLATE - 3.0, middle + TAB / 2, ring_top)
    label("TopMetal1", gate, x(middle), ring_top - 0.5)

    # resistor, foot down to its stack, and the stack's strap onto the top plate
    body = x(RESISTOR_X + 1.0) if mirror else RESISTOR_X
    pcell("rppd", body, RESISTOR_Y, w="1u", l=f"{RESISTOR_LENGTH:g}u")
    foot = RESISTOR_X + 0.5
    box("Metal1", foot - 0.35, FOOT_Y - 0.31, foot + 0.35, RESISTOR_Y - 0.1)
    pcell("via_stack", x(foot), FOOT_Y, b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    box("TopMetal1", PLATE - 6.0, FOOT_Y - STRAP / 2, foot + 0.82, FOOT_Y + STRAP / 2)

# VBLO bar over both resistor heads, and a Metal2 track down the axis to the cell edge
head = RESISTOR_Y + RESISTOR_LENGTH
rect("Metal1", RESISTOR_X + 0.02, head + 0.05, 2 * CENTRE - RESISTOR_X - 0.02, head + 0.6)
rect("Metal1", CENTRE - 0.3, head, CENTRE + 0.3, head + 0.6)
vias("Via1", CENTRE - 0.25, head + 0.1, CENTRE + 0.25, head + 0.55)
rect("Metal2", CENTRE - 0.3, ring_bottom, CENTRE + 0.3, head + 0.6)
label("Metal2", "VBLO", CENTRE, ring_bottom + 0.5)

# SUBSTRATE RING
width = ring_right - ring_left
height = ring_top - ring_bottom
drawing.ptap_ring(ring_left, ring_bottom, ring_right, ring_top, RING)

label("Metal1", "VSS", ring_left + RING / 2, ring_bottom + RING / 2)

# origin at the lower-left corner of the ring
top.transform(db.DTrans(db.DVector(-ring_left, -ring_bottom)))
drawing.write(sys.argv[1])
print(f"lo_bias: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")

# PICTURE
if len(sys.argv) > 2:
    picture(sys.argv[1], sys.argv[2], 760, 400)
