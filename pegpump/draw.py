"""Drawing with klayout.db"""

import math

import klayout.db as db


class Canvas:
    """Shapes in um on one cell, snapped to the kit's grid."""

    def __init__(self, cell, library, tech):
        self.cell = cell
        self.library = library
        self.tech = tech

    def layer(self, name):
        """The layout's index of a named layer."""
        number, purpose = self.tech.LAYERS[name]
        return self.library.layer(number, purpose)

    def units(self, microns):
        """Database units of a length in um, which must lie on the grid."""
        steps = microns / self.tech.GRID
        if abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"{microns} um is off the {self.tech.GRID * 1000:g} nm grid")
        return round(steps) * round(self.tech.GRID / self.library.dbu)

    def box(self, layer, left, bottom, right, top):
        """A rectangle on a named layer."""
        if right <= left or top <= bottom:
            raise ValueError(f"empty box on {layer}: {left}, {bottom}, {right}, {top}")
        shape = db.Box(self.units(left), self.units(bottom), self.units(right), self.units(top))
        self.cell.shapes(self.layer(layer)).insert(shape)

    def snap(self, microns):
        """A length rounded down to the grid."""
        return math.floor(microns / self.tech.GRID + 1e-6) * self.tech.GRID

    def cuts(self, name, left, bottom, right, top):
        """As many cuts of a kind as fit in a box of both metals; returns how many."""
        boxes = self.cut_boxes(name, left, bottom, right, top)
        for box in boxes:
            self.box(self.tech.CUTS[name].layer, *box)
        return len(boxes)

    def cut_boxes(self, name, left, bottom, right, top):
        """The boxes, um, of as many cuts of a kind as fit in a box of both metals, drawing nothing."""
        cut = self.tech.CUTS[name]
        pitch = cut.size + cut.spacing
        side = max(cut.below_enclosure, cut.above_enclosure)
        end = max(cut.below_end, cut.above_end)

        # keep the larger enclosure on every edge, or on the ends of a single row or column
        def fits(span, inset):
            return int((span - 2 * inset + cut.spacing) / pitch + 1e-6)

        width, height = right - left, top - bottom
        inset_x = inset_y = end
        if fits(width, end) < 1 and fits(width, side) == 1:
            inset_x = side
        if fits(height, end) < 1 and fits(height, side) == 1:
            inset_y = side
        across, up = fits(width, inset_x), fits(height, inset_y)
        if across < 1 or up < 1:
            raise ValueError(f"no {name} fits in {left}, {bottom}, {right}, {top}")

        # centre the array on the grid
        x0 = self.snap(left + (width - across * pitch + cut.spacing) / 2)
        y0 = self.snap(bottom + (height - up * pitch + cut.spacing) / 2)
        boxes = []
        for column in range(across):
            for row in range(up):
                x, y = x0 + column * pitch, y0 + row * pitch
                boxes.append((x, y, x + cut.size, y + cut.size))
        return boxes

    def stack(self, lowest, highest, left, bottom, right, top):
        """Metal and vias from one metal up to another over a box, climbing the kit's vias."""
        climb = {cut.below: name for name, cut in self.tech.CUTS.items() if cut.below.startswith("met")}
        metal = lowest
        self.box(metal, left, bottom, right, top)
        while metal != highest:
            if metal not in climb:
                raise ValueError(f"no via leads from {lowest} up to {highest}")
            self.cuts(climb[metal], left, bottom, right, top)
            metal = self.tech.CUTS[climb[metal]].above
            self.box(metal, left, bottom, right, top)

    def label(self, metal, text, left, bottom, right, top):
        """A port: a pin shape and its text on a metal's pin purpose, over drawn metal."""
        self.box(metal + "_pin", left, bottom, right, top)
        number, purpose = self.tech.LAYERS[metal + "_pin"]
        centre = db.Trans(self.units(self.snap((left + right) / 2)), self.units(self.snap((bottom + top) / 2)))
        self.cell.shapes(self.library.layer(number, purpose)).insert(db.Text(text, centre))

    def place(self, child, x, y):
        """An instance of a child cell with its origin at (x, y)."""
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(self.units(x), self.units(y))))
