"""MIM capacitor array"""

from dataclasses import dataclass

from ..cell import Cell
from ..draw import Canvas
from ..units import count, fF, length, pF

# Met3 tab beside the array that carries the bottom plate's connection
TAB = 1.5

# Side of the via3 field in the middle of each unit's top plate
VIA_FIELD = 3.0


@dataclass(frozen=True)
class MimArray(Cell):
    """Unit cap_mim_m3_1 capacitors in rows and columns on one bottom plate.

    The bottom plate (met3) is the clock side and carries a tab on the right. Each unit's top plate
    is joined by via3 to one met4 sheet, the pump node.
    """

    name: str
    unit_width: object = length("width of a unit capacitor")
    unit_length: object = length("length of a unit capacitor")
    rows: int = count("rows of units")
    columns: int = count("columns of units")
    kit: str = "sky130"

    @property
    def ports(self):
        return ("TOP", "BOTTOM")

    def check(self):
        self.device_range("cap_mim_m3_1", "unit_length", "unit_width")

    @property
    def units(self):
        return self.rows * self.columns

    def capacitance(self, corner="tt"):
        """The array's modelled capacitance at a corner of the kit's MIM model, tt or low."""
        if corner not in self.tech.MIM:
            raise ValueError(f"corner: no MIM model corner {corner!r}; choose one of {', '.join(self.tech.MIM)}")
        model = self.tech.MIM[corner]
        unit = model.area * (self.um["unit_width"] + model.edge) * (self.um["unit_length"] + model.edge)
        return (self.units * unit * fF).to(pF)

    # -- geometry, in um, with the first unit's lower left corner at the origin

    def unit_box(self, row, column):
        """A unit's capm: left, bottom, right, top."""
        spacing = self.tech.CAPM["spacing"]
        left = column * (self.um["unit_width"] + spacing)
        bottom = row * (self.um["unit_length"] + spacing)
        return left, bottom, left + self.um["unit_width"], bottom + self.um["unit_length"]

    def top_plate(self):
        """The met4 sheet over every unit."""
        last = self.unit_box(self.rows - 1, self.columns - 1)
        return 0.0, 0.0, last[2], last[3]

    def bottom_plate(self):
        """The met3 plate under every unit, with its tab on the right."""
        enclosure = self.tech.CAPM["met3_enclosure"]
        left, bottom, right, top = self.top_plate()
        return left - enclosure, bottom - enclosure, right + enclosure + TAB, top + enclosure

    def tab(self):
        """The bottom plate's tab, clear of the top plate."""
        left, bottom, right, top = self.bottom_plate()
        return right - TAB, bottom, right, top

    def outline(self):
        return self.bottom_plate()

    # -- views

    def subckt(self):
        device = self.tech.DEVICES["cap_mim_m3_1"].model
        lines = [f".subckt {self.name} TOP BOTTOM"]
        for index in range(self.units):
            lines.append(f"X{index + 1} TOP BOTTOM {device} w={self.um['unit_width']:g} l={self.um['unit_length']:g}")
        lines += [".ends", ""]
        return "\n".join(lines)

    def draw(self, cell, library):
        canvas = Canvas(cell, library, self.tech)

        # draw the plates
        canvas.box("met3", *self.bottom_plate())
        canvas.box("met4", *self.top_plate())

        # draw each unit's capm and the vias to its top plate
        for row in range(self.rows):
            for column in range(self.columns):
                left, bottom, right, top = self.unit_box(row, column)
                canvas.box("capm", left, bottom, right, top)
                middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
                half = min(VIA_FIELD, right - left, top - bottom) / 2 - self.tech.CAPM["via3_enclosure"]
                canvas.cuts("via3", middle_x - half, middle_y - half, middle_x + half, middle_y + half)

        # label the plates
        canvas.label("met4", "TOP", *self.top_plate())
        canvas.label("met3", "BOTTOM", *self.tab())
