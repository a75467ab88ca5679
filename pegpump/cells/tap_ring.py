"""Tap guard ring"""

from dataclasses import dataclass

from ..cell import Cell
from ..draw import Canvas
from ..units import length


@dataclass(frozen=True)
class TapRing(Cell):
    """A closed p+ tap ring with contacts, local interconnect and met1 around an inner box.

    The inner box runs from (0, 0) to (inner_width, inner_height); the ring lies outside it.
    """

    name: str
    inner_width: object = length("width inside the ring")
    inner_height: object = length("height inside the ring")
    kit: str = "sky130"

    @property
    def ports(self):
        return ("VSS",)

    def check(self):
        for field in ("inner_width", "inner_height"):
            if self.um[field] < self.tech.SPACING["difftap"]:
                raise ValueError(f"{field}: {self.um[field]:g} um is under the tap spacing across the ring")

    @property
    def ring(self):
        """The ring's diffusion width, um."""
        return self.tech.TAP_WIDTH

    def outline(self):
        """The ring's outer edges, um: left, bottom, right, top."""
        return (-self.ring, -self.ring, self.um["inner_width"] + self.ring, self.um["inner_height"] + self.ring)

    def sides(self):
        """Four boxes that make the ring: left and right full height, bottom and top between them."""
        left, bottom, right, top = self.outline()
        width, height = self.um["inner_width"], self.um["inner_height"]
        return [
            (left, bottom, 0.0, top),
            (width, bottom, right, top),
            (0.0, bottom, width, 0.0),
            (0.0, height, width, top),
        ]

    def subckt(self):
        return "\n".join([f".subckt {self.name} VSS", ".ends", ""])

    def draw(self, cell, library):
        canvas = Canvas(cell, library, self.tech)
        implant = self.tech.NATIVE["psdm_enclosure"]

        # draw tap, contacts, li and met1 on each side
        for left, bottom, right, top in self.sides():
            for layer in ("tap", "li", "met1"):
                canvas.box(layer, left, bottom, right, top)
            canvas.cuts("licon_tap", left, bottom, right, top)
            canvas.cuts("mcon", left, bottom, right, top)

        # draw the p+ implant over the ring
        left, bottom, right, top = self.outline()
        width, height = self.um["inner_width"], self.um["inner_height"]
        canvas.box("psdm", left - implant, bottom - implant, implant, top + implant)
        canvas.box("psdm", width - implant, bottom - implant, right + implant, top + implant)
        canvas.box("psdm", implant, bottom - implant, width - implant, implant)
        canvas.box("psdm", implant, height - implant, width - implant, top + implant)

        # label the ring
        canvas.label("met1", "VSS", left, bottom, right, 0.0)
