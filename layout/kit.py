import os
import sys
from pathlib import Path

import gdstk

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "TopMetal1": (126, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

# via size, space, and the enclosure kept by the metals below and above
VIA_RULE = {
    "Via1": (0.19, 0.22, 0.05, 0.05),
    "Via2": (0.19, 0.22, 0.05, 0.05),
    "Via3": (0.19, 0.22, 0.05, 0.05),
    "Via4": (0.19, 0.22, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
}
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Kit:
    """KLayout renders each PCell alone into its own file, which gdstk then references."""

    def __init__(self, library, folder):
        self.library = library
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cells = {}
        self._db = None

    def _load(self):
        os.environ["TMPDIR"] = str(self.folder)
        base = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
        sys.path[:0] = [str(base), str(base / "pycell4klayout-api/source/python")]
        import klayout.db
        import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)
        self._db = klayout.db

    def cell(self, kind, **params):
        name = kind + "".join(f"_{key}{value}" for key, value in sorted(params.items()))
        name = name.replace(".", "p").replace("-", "m")
        if name in self.cells:
            return self.cells[name]
        if self._db is None:
            self._load()
        db = self._db
        layout = db.Layout()
        variant = layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        static = layout.convert_cell_to_static(variant.cell_index())
        layout.rename_cell(static, name)
        options = db.SaveLayoutOptions()
        options.select_cell(static)
        path = self.folder / f"{name}.gds"
        layout.write(str(path), options)
        [cell] = [c for c in gdstk.read_gds(str(path)).cells if c.name == name]
        self.library.add(cell)
        self.cells[name] = cell
        return cell


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=mirror))

    def label(self, text, layer, x, y):
        number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def vias(self, via, x0, y0, x1, y1, enclosure=None):
        size, space, below, above = VIA_RULE[via]
        margin = max(below, above) if enclosure is None else enclosure
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        spaces = [space, space]
        count = self._fit(via, size, spaces, margin, x0, y0, x1, y1)
        if via != "TopVia1" and min(count) > 3:
            # arrays over 3 by 3 need the wider space in one direction
            spaces[0] = 0.29
            count = self._fit(via, size, spaces, margin, x0, y0, x1, y1)
        steps = [size + spaces[0], size + spaces[1]]
        start_x = (x0 + x1) / 2 - (count[0] * steps[0] - spaces[0]) / 2
        start_y = (y0 + y1) / 2 - (count[1] * steps[1] - spaces[1]) / 2
        for i in range(count[0]):
            for j in range(count[1]):
                left = snap(start_x + i * steps[0])
                bottom = snap(start_y + j * steps[1])
                self.rect(via, left, bottom, left + size, bottom + size)

    @staticmethod
    def _fit(via, size, spaces, margin, x0, y0, x1, y1):
        count = []
        for (low, high), space in zip(((x0, x1), (y0, y1)), spaces):
            n = int((high - low - 2 * margin + space) // (size + space) + 1e-9)
            if n < 1:
                raise ValueError(f"{via} does not fit in {x0:.3f},{y0:.3f} {x1:.3f},{y1:.3f}")
            count.append(n)
        return count

    def stack(self, bottom, top, x0, y0, x1, y1):
        """Metal on every level from bottom to top over one rectangle, with the vias between."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for metal in levels:
            if metal == "TopMetal1" or (metal == "Metal5" and top == "TopMetal1"):
                grow = max(0.0, (1.64 - (x1 - x0)) / 2), max(0.0, (1.64 - (y1 - y0)) / 2)
                self.rect(metal, x0 - grow[0], y0 - grow[1], x1 + grow[0], y1 + grow[1])
            else:
                self.rect(metal, x0, y0, x1, y1)
        for metal in levels[:-1]:
            via = VIA_ABOVE[metal]
            if via == "TopVia1":
                grow = max(0.0, (1.64 - (x1 - x0)) / 2), max(0.0, (1.64 - (y1 - y0)) / 2)
                self.vias(via, x0 - grow[0], y0 - grow[1], x1 + grow[0], y1 + grow[1])
            else:
                self.vias(via, x0, y0, x1, y1)


class Mos:
    """One multi-finger MOS PCell, with its gate strap and the pads that reach its strips."""

    def __init__(self, drawing, kit, kind, w, l, ng, x, y, gate="top"):
        self.d = drawing
        self.l, self.ng, self.x, self.y = l, ng, x, y
        self.finger = w / ng
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.3
        self.top = y + self.finger
        cell = kit.cell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        drawing.place(cell, x, y)
        self.gate_line = self._strap(gate) if gate else None

    def strip(self, i):
        return self.x + i * self.pitch + 0.15

    def finger_centre(self, j):
        return self.x + 0.34 + j * self.pitch + self.l / 2

    def _strap(self, side):
        first, last = self.finger_centre(0), self.finger_centre(self.ng - 1)
        reach = max(0.15, self.l / 2)
        if side == "top":
            base, sign = self.top, 1
        else:
            base, sign = self.y, -1
        self.d.rect("GatPoly", first - reach, base + sign * 0.10, last + reach, base + sign * 0.48)
        for j in range(self.ng):
            c = self.finger_centre(j)
            self.d.rect("Cont", c - 0.08, base + sign * 0.24, c + 0.08, base + sign * 0.40)
        left, right = first - 0.13, last + 0.13
        if right - left < 0.4:
            # a lone finger's line would miss the Metal1 area rule
            left, right = first - 0.2, first + 0.2
        line = self.d.rect("Metal1", left, base + sign * 0.19, right, base + sign * 0.45)
        self.gate_side = side
        return line

    def gate_vias(self):
        """Via1 along the gate line, between fingers, for a Metal2 bus over it."""
        x0, y0, x1, y1 = self.gate_line
        centre = (y0 + y1) / 2
        positions = [self.finger_centre(j) + self.pitch / 2 for j in range(self.ng - 1)]
        if not positions:
            positions = [self.finger_centre(0)]
        for px in positions:
            self.d.rect("Via1", px - 0.095, centre - 0.095, px + 0.095, centre + 0.095)
        return centre

    def tie_gate(self):
        """Gate and every strip on one Metal1 shape, as a dummy's are."""
        x0, y0, x1, y1 = self.gate_line
        for i in range(self.ng + 1):
            if self.gate_side == "top":
                self.extend(i, self.top, y1)
            else:
                self.extend(i, y0, self.y)
        self.d.rect("Metal1", self.strip(0) - 0.08, y0, self.strip(self.ng) + 0.08, y1)

    def extend(self, i, y0, y1):
        s = self.strip(i)
        self.d.rect("Metal1", s - 0.08, y0, s + 0.08, y1)

    def pad(self, i, y0, y1):
        """Via1 column on strip i between y0 and y1, with the strip widened under it."""
        s = self.strip(i)
        self.d.rect("Metal1", s - 0.105, y0, s + 0.105, y1)
        count = int((y1 - y0 - 0.10 + 0.22) // 0.41 + 1e-9)
        if count < 1:
            raise ValueError("via pad too short")
        start = (y0 + y1) / 2 - (count * 0.41 - 0.22) / 2
        for k in range(count):
            b = start + k * 0.41
            self.d.rect("Via1", s - 0.095, b, s + 0.095, b + 0.19)
