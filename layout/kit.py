import math
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path[:0] = [os.path.join(KIT, "python"),
                os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def snap(value):
    return round(value / 0.005) * 0.005


def cuts(low, high, size, space):
    count = max(1, math.floor((high - low + space) / (size + space) + 1e-6))
    start = (low + high) / 2 - (count * size + (count - 1) * space) / 2
    return [start + i * (size + space) for i in range(count)]


class Drawing:
    """One top cell of IHP's technology, drawn with plain shapes and the kit's PCells."""

    def __init__(self, name, layers, text):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in layers.items()}
        self.text = text

    def rect(self, name, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer[name]).insert(box)

    def label(self, name, text, x, y):
        index = self.layout.layer(*self.text[name])
        self.top.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def pcell(self, name, x, y, flip=False, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None or cell.bbox().empty():
            sys.exit(f"PCell {name} {params} came out empty")
        rotation = db.DTrans.M0 if flip else db.DTrans.R0
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, db.DVector(snap(x), snap(y)))))

    def vias(self, name, x1, y1, x2, y2, size=0.19, space=0.22):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = cuts(x1, x2, size, space)
        rows = cuts(y1, y2, size, space)
        # arrays over two by two keep the wider spacing of large via arrays
        if len(columns) > 2 and len(rows) > 2:
            columns = cuts(x1, x2, size, 0.29)
            rows = cuts(y1, y2, size, 0.29)
        for x in columns:
            for y in rows:
                self.rect(name, x, y, x + size, y + size)

    def ptap_ring(self, left, bottom, right, top, ring):
        """A substrate ring of four ptap bars inside the box, with pSD and Metal1 joined over the corners."""
        width, height = right - left, top - bottom
        side = height - 2 * ring - 0.6
        self.pcell("ptap1", left, bottom, w=f"{width:.3f}u", l=f"{ring}u")
        self.pcell("ptap1", left, top - ring, w=f"{width:.3f}u", l=f"{ring}u")
        self.pcell("ptap1", left, bottom + ring + 0.3, w=f"{ring}u", l=f"{side:.3f}u")
        self.pcell("ptap1", right - ring, bottom + ring + 0.3, w=f"{ring}u", l=f"{side:.3f}u")
        for metal in ("pSD", "Metal1"):
            grow = 0.03 if metal == "pSD" else 0  # pSD joins the four bars at the corners (pSD.b)
            self.rect(metal, left - grow, bottom - grow, right + grow, bottom + ring + grow)
            self.rect(metal, left - grow, top - ring - grow, right + grow, top + grow)
            self.rect(metal, left - grow, bottom - grow, left + ring + grow, top + grow)
            self.rect(metal, right - ring - grow, bottom - grow, right + grow, top + grow)

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)


def picture(gds, png, width, height):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)
