import sys

from kit import Drawing, db, picture

LAYERS = {"pSD": (14, 0), "Metal1": (8, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}
TEXT = {"Metal1": (8, 25), "Metal5": (67, 25), "TopMetal1": (126, 25)}

# GEOMETRY (um)
# The kit's DRC allows at most 5625 um2 of MIM a device (MIM.g), so each 89 x 89 um block is two 89 x 44.5 um
# units stacked on one Metal5 plate, their top plates joined across the gap.
UNIT_WIDTH = 89.0
UNIT_LENGTH = 44.5
UNIT_GAP = 1.2               # MIM to MIM, at least 0.6
ENCLOSURE = 0.6              # Metal5 around MIM, as the PCell draws it
PLATE_INSET = 0.4            # TopMetal1 inside MIM at the sides, as the PCell draws it
SIDE_GAP = 3.0               # between the P and N bottom plates
TAB = 6.0                    # port tabs
RING = 1.0
RING_SPACE = 2.0             # ring to bottom plate

PLATE_HEIGHT = 2 * UNIT_LENGTH + UNIT_GAP + 2 * ENCLOSURE
PLATE_WIDTH = UNIT_WIDTH + 2 * ENCLOSURE
CENTRE = PLATE_WIDTH + SIDE_GAP / 2

drawing = Drawing("rf_dcblock", LAYERS, TEXT)
top = drawing.top
rect, label, pcell = drawing.rect, drawing.label, drawing.pcell

ring_left = -RING_SPACE - RING
ring_right = 2 * CENTRE - ring_left
ring_bottom = -RING_SPACE - RING
ring_top = PLATE_HEIGHT + RING_SPACE + RING

# MIM UNITS
# P on the left, N its mirror image on the right. The bottom plate is the RF pin's, so its substrate load hangs on
# the 50 ohm source, and the top plate carries SP or SN.
for rf, sp, mirror in (("RFP", "SP", False), ("RFN", "SN", True)):

    def x(value):
        return 2 * CENTRE - value if mirror else value

    def box(layer, x1, y1, x2, y2):
        rect(layer, x(x1), y1, x(x2), y2)

    for unit in range(2):
        y = ENCLOSURE + unit * (UNIT_LENGTH + UNIT_GAP)
        origin = x(ENCLOSURE + UNIT_WIDTH) if mirror else ENCLOSURE
        pcell("cmim", origin, y, w=f"{UNIT_WIDTH:g}u", l=f"{UNIT_LENGTH:g}u")

    # one bottom plate under both units, and a tab down to the cell edge
    box("Metal5", 0, 0, PLATE_WIDTH, PLATE_HEIGHT)
    middle = PLATE_WIDTH / 2
    box("Metal5", middle - TAB / 2, ring_bottom, middle + TAB / 2, 0)
    label("Metal5", rf, x(middle), ring_bottom + 0.5)

    # top plates joined over the gap, and a tab up to the cell edge
    gap_bottom = ENCLOSURE + UNIT_LENGTH - 0.2
    box("TopMetal1", ENCLOSURE + PLATE_INSET, gap_bottom, ENCLOSURE + UNIT_WIDTH - PLATE_INSET,
        gap_bottom + UNIT_GAP + 0.4)
    plate_top = PLATE_HEIGHT - ENCLOSURE - 0.2
    box("TopMetal1", middle - TAB / 2, plate_top - 1.0, middle + TAB / 2, ring_top)
    label("TopMetal1", sp, x(middle), ring_top - 0.5)

# SUBSTRATE RING
width = ring_right - ring_left
height = ring_top - ring_bottom
drawing.ptap_ring(ring_left, ring_bottom, ring_right, ring_top, RING)

label("Metal1", "VSS", ring_left + RING / 2, ring_bottom + RING / 2)

# origin at the lower-left corner of the ring
top.transform(db.DTrans(db.DVector(-ring_left, -ring_bottom)))
drawing.write(sys.argv[1])
print(f"rf_dcblock: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")

# PICTURE
if len(sys.argv) > 2:
    picture(sys.argv[1], sys.argv[2], 760, 400)
