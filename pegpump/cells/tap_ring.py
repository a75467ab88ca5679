"""Tap guard ring"""

from dataclasses import dataclass

from ..cell import Cell
from ..draw import Canvas
from ..units import length

# Implant and port of each kind of ring
KINDS = {"p": ("psdm", "VSS"), "n": ("nsdm", "VDD")}


def well_enclosure(tech):
    """How far an n+ ring's n-well reaches past its tap on each side, um, for the well's width rule."""
    least = tech.THIN["nwell_enclosure"]
    half = (tech.WELL["nwell_width"] - tech.TAP_WIDTH) / 2
    return max(least, tech.GRID * round(half / tech.GRID + 0.5 - 1e-6))


@dataclass(frozen=True)
class TapRing(Cell):
    """A closed tap ring with contacts, local interconnect and met1 around an inner box.

    The inner box runs from (0, 0) to (inner_width, inner_height); the ring lies outside it. A p+ ring
    ties the substrate or a p-well to VSS. An n+ ring sits in an n-well ring of its own, wide enough
    for the n-well's width rule, and ties that well to VDD.
    """

    name: str
    inner_width: object = length("width inside the ring")
    inner_height: object = length("height inside the ring")
    implant: str = "p"
    kit: str = "sky130"

    @property
    def ports(self):
        return (KINDS[self.implant][1],)

    def check(self):
        if self.implant not in KINDS:
            raise ValueError(f"implant: {self.implant!r} is not p or n")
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

    def band(self, layer, outward, inward):
        """A closed band on a layer from `inward` inside the ring's inner edge to `outward` past its outer edge."""
        left, bottom, right, top = self.outline()
        width, height = self.um["inner_width"], self.um["inner_height"]
        return [
            (left - outward, bottom - outward, inward, top + outward),
            (width - inward, bottom - outward, right + outward, top + outward),
            (inward, bottom - outward, width - inward, inward),
            (inward, height - inward, width - inward, top + outward),
        ]

    def subckt(self):
        return "\n".join([f".subckt {self.name} {self.ports[0]}", ".ends", ""])

    def draw(self, cell, library):
        canvas = Canvas(cell, library, self.tech)
        implant, port = KINDS[self.implant]
        enclosure = self.tech.THIN[f"{implant}_enclosure"]

        # draw tap, li and met1 on each side
        for box in self.sides():
            for layer in ("tap", "li", "met1"):
                canvas.box(layer, *box)

        # draw the contacts, keeping those of the bottom and top clear of the corners' by a cut spacing
        for index, (left, bottom, right, top) in enumerate(self.sides()):
            for name in ("licon_tap", "mcon"):
                cut = self.tech.CUTS[name]
                clear = cut.spacing if index >= 2 else 0.0
                along = max(right - left, top - bottom)
                if along - 2 * clear - 2 * max(cut.below_end, cut.above_end) >= cut.size:
                    canvas.cuts(name, left + clear, bottom, right - clear, top)

        # draw the implant over the ring, and an n+ ring's well
        for box in self.band(implant, enclosure, enclosure):
            canvas.box(implant, *box)
        if self.implant == "n":
            for box in self.band("nwell", well_enclosure(self.tech), well_enclosure(self.tech)):
                canvas.box("nwell", *box)

        # label the ring
        left, bottom, right, top = self.outline()
        canvas.label("met1", port, left, bottom, right, 0.0)
