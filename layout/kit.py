"""Drawing primitives of the quadgen layout: the kit's PCells, rectangles, via stacks and labels, in um."""
import pya

DBU = 0.001
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}


class Kit:
    def __init__(self):
        self.ly = pya.Layout()
        self.ly.dbu = DBU
        self.layer = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.text = {k: self.ly.layer(*v) for k, v in TEXT.items()}
        self.cache = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.ly.create_cell(name, "SG13_dev", {k: (v if isinstance(v, int) else str(v)) for k, v in params.items()})
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {name}")
            # A PCell whose code fails is drawn empty and KLayout goes on, so stop here.
            if cell.bbox().empty():
                raise RuntimeError(f"the PCell {name} drew nothing for {params}")
            self.cache[key] = cell
        return self.cache[key]

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layer[layer]).insert(
            pya.Box(round(min(x1, x2) / DBU), round(min(y1, y2) / DBU), round(max(x1, x2) / DBU), round(max(y1, y2) / DBU)))

    def put(self, parent, child, x, y, rot=0, mirror=False):
        t = pya.Trans(rot // 90, mirror, round(x / DBU), round(y / DBU))
        return parent.insert(pya.CellInstArray(child.cell_index(), t))

    def bbox(self, cell):
        b = cell.bbox()
        return (b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU)

    def via(self, parent, bottom, top, x, y, cols=1, rows=1):
        """A via stack from bottom to top, centred on (x, y)."""
        v = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=cols, vn_rows=rows,
                       vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
        x1, y1, x2, y2 = self.bbox(v)
        return self.put(parent, v, x - (x1 + x2) / 2, y - (y1 + y2) / 2)

    def label(self, cell, layer, name, x, y):
        cell.shapes(self.text[layer]).insert(pya.Text(name, round(x / DBU), round(y / DBU)))
