import sys

from kit import Drawing, db, picture

LAYERS = {
    "pSD": (14, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0),
}
TEXT = {"Metal1": (8, 25), "Metal3": (30, 25)}

# SWITCHES
# drain, gate and source of each switch, as in the schematic
SWITCHES = {1: ("IFP", "LGP", "DP"), 2: ("IFN", "LGN", "DP"), 3: ("IFN", "LGP", "DN"), 4: ("IFP", "LGN", "DN")}
# rows from the bottom; each switch's four units are point-symmetric about the array centre
PATTERN = [[1, 2, 3, 4], [3, 4, 1, 2], [2, 1, 4, 3], [4, 3, 2, 1]]

# GEOMETRY (um)
UNIT_WIDTH = 1.83            # ng=3 unit as the PCell draws it
DUMMY_WIDTH = 0.81           # one 5 um finger
STRIPS = [0.15, 0.66, 1.17, 1.68]  # source, drain, source, drain
PITCH = 2.6
ROW = 7.2
GAP = PITCH - UNIT_WIDTH
SPAN = 3 * PITCH + UNIT_WIDTH
RING = 0.78
TRUNK = 2.0                  # 2 mA a side at the worst corner
GATE_TRUNK = 0.8
GATE_Y = 5.33                # gate contact row, 0.25 um above the active
# track (bottom, top) in each row; odd rows swap each pair so DP, DN, IFP and IFN see the same surroundings
TRACKS = {"DP": (0.15, 1.05), "IFP": (1.42, 2.32), "IFN": (2.68, 3.58), "DN": (3.95, 4.85),
          "LGP": (5.6, 6.1), "LGN": (6.35, 6.85)}
SWAP = {"DP": "DN", "DN": "DP", "IFP": "IFN", "IFN": "IFP", "LGP": "LGN", "LGN": "LGP"}

drawing = Drawing("quad", LAYERS, TEXT)
top = drawing.top
rect, label, pcell = drawing.rect, drawing.label, drawing.pcell


def vias(name, x1, y1, x2, y2, enclosure=0.05):
    drawing.vias(name, x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure)


def track(net, row):
    name = SWAP[net] if row % 2 else net
    bottom, top_edge = TRACKS[name]
    return row * ROW + bottom, row * ROW + top_edge


# TRUNKS (Metal3), mirror-symmetric about the array centre
centre = SPAN / 2
trunk_x = {}
for offset, (left, right) in ((0.2, ("IFP", "IFN")), (2.6, ("DP", "DN"))):
    trunk_x[left] = (centre - offset - TRUNK, centre - offset)
    trunk_x[right] = (centre + offset, centre + offset + TRUNK)
trunk_x["LGP"] = (-GAP - DUMMY_WIDTH - 0.5 - GATE_TRUNK, -GAP - DUMMY_WIDTH - 0.5)
trunk_x["LGN"] = (SPAN + GAP + DUMMY_WIDTH + 0.5, SPAN + GAP + DUMMY_WIDTH + 0.5 + GATE_TRUNK)

ring_left = trunk_x["LGP"][0] - 0.5 - RING
ring_right = trunk_x["LGN"][1] + 0.5 + RING
ring_bottom = -RING - RING
ring_top = 3 * ROW + TRACKS["LGN"][1] + 0.45 + RING

# UNITS
for row, switches in enumerate(PATTERN):
    y0 = row * ROW
    for column, switch in enumerate(switches):
        x0 = column * PITCH
        drain, gate, source = SWITCHES[switch]
        pcell("nmos", x0, y0, w="15u", l="0.13u", ng=3)

        # gate bar and contacts
        rect("GatPoly", x0 + 0.34, y0 + 5.18, x0 + 1.49, y0 + 5.48)
        pcell("via_stack", x0 + UNIT_WIDTH / 2, y0 + GATE_Y, b_layer="GatPoly", t_layer="Metal1", vn_columns=3,
              vn_rows=1)
        gate_bottom, gate_top = track(gate, row)
        rect("Metal1", x0 + 0.81, y0 + 5.25, x0 + 1.02, (gate_bottom + gate_top) / 2 + 0.145)
        vias("Via1", x0 + 0.81, gate_bottom, x0 + 1.02, gate_top, enclosure=0.01)

        # source and drain strips to their tracks
        for strip, x in enumerate(STRIPS):
            bottom, top_edge = track(drain if strip % 2 else source, row)
            middle = (bottom + top_edge) / 2
            rect("Metal1", x0 + x - 0.105, middle - 0.35, x0 + x + 0.105, middle + 0.35)
            vias("Via1", x0 + x - 0.105, middle - 0.35, x0 + x + 0.105, middle + 0.35, enclosure=0.01)

    # dummies, every terminal on VSS
    for x0, strap in ((-GAP - DUMMY_WIDTH, (ring_left, -GAP)), (SPAN + GAP, (SPAN + GAP + 0.07, ring_right))):
        pcell("nmos", x0, y0, w="5u", l="0.13u", ng=1)
        pcell("via_stack", x0 + 0.405, y0 + GATE_Y, b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
        rect("Metal1", strap[0], y0 + 4.6, strap[1], y0 + 5.41)

    # Metal2 tracks
    for net in ("DP", "DN", "IFP", "IFN"):
        bottom, top_edge = track(net, row)
        rect("Metal2", -0.1, bottom, SPAN + 0.1, top_edge)
    for net in ("LGP", "LGN"):
        bottom, top_edge = track(net, row)
        rect("Metal2", trunk_x["LGP"][0], bottom, trunk_x["LGN"][1], top_edge)

    # trunk taps
    for net, (x1, x2) in trunk_x.items():
        bottom, top_edge = track(net, row)
        vias("Via2", x1, bottom, x2, top_edge)

# Metal3 trunks: DP and DN leave at the bottom, IF and LO at the top
last = 3 * ROW + max(TRACKS["DP"][1], TRACKS["DN"][1])
first_if = min(TRACKS["IFP"][0], TRACKS["IFN"][0])
first_gate = min(TRACKS["LGP"][0], TRACKS["LGN"][0])
spans = {"DP": (ring_bottom, last), "DN": (ring_bottom, last), "IFP": (first_if, ring_top),
         "IFN": (first_if, ring_top), "LGP": (first_gate, ring_top), "LGN": (first_gate, ring_top)}
for net, (x1, x2) in trunk_x.items():
    y1, y2 = spans[net]
    rect("Metal3", x1, y1, x2, y2)
    label("Metal3", net, (x1 + x2) / 2, y1 + 0.4 if y1 == ring_bottom else y2 - 0.4)

# SUBSTRATE RING
width = ring_right - ring_left
height = ring_top - ring_bottom
side = height - 2 * RING - 0.6
pcell("ptap1", ring_left, ring_bottom, w=f"{width:.3f}u", l=f"{RING}u")
pcell("ptap1", ring_left, ring_top - RING, w=f"{width:.3f}u", l=f"{RING}u")
pcell("ptap1", ring_left, ring_bottom + RING + 0.3, w=f"{RING}u", l=f"{side:.3f}u")
pcell("ptap1", ring_right - RING, ring_bottom + RING + 0.3, w=f"{RING}u", l=f"{side:.3f}u")
for metal in ("pSD", "Metal1"):
    grow = 0.03 if metal == "pSD" else 0  # pSD joins the four bars at the corners (pSD.b)
    rect(metal, ring_left - grow, ring_bottom - grow, ring_right + grow, ring_bottom + RING + grow)
    rect(metal, ring_left - grow, ring_top - RING - grow, ring_right + grow, ring_top + grow)
    rect(metal, ring_left - grow, ring_bottom - grow, ring_left + RING + grow, ring_top + grow)
    rect(metal, ring_right - RING - grow, ring_bottom - grow, ring_right + grow, ring_top + grow)

label("Metal1", "VSS", ring_left + RING / 2, ring_bottom + RING / 2)

# origin at the lower-left corner of the ring
top.transform(db.DTrans(db.DVector(-ring_left, -ring_bottom)))
drawing.write(sys.argv[1])
print(f"quad: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")

# PICTURE
if len(sys.argv) > 2:
    picture(sys.argv[1], sys.argv[2], 520, 900)
