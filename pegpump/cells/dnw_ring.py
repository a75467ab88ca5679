"""Deep n-well ring"""

from dataclasses import dataclass

from ..cell import Cell
from ..draw import Canvas
from ..units import length, um
from .tap_ring import TapRing, well_enclosure

# Space from the p+ ring to the n-well ring
TAP_TO_WELL = 0.4

# Where the deep n-well ends inside the n-well ring, and how far the ring reaches past it
DNWELL_EDGE = 1.05
WELL_PAST = 0.45


@dataclass(frozen=True)
class DnwRing(Cell):
    """A deep n-well with its n-well ring and a p+ ring that taps the isolated p-well inside.

    The inner box runs from (0, 0) to (inner_width, inner_height) and holds what sits in the
    isolated p-well. Outwards from it lie the p+ ring (PWELL), a gap, and the n-well ring with its
    n+ tap ring (DNW). The deep n-well ends under the n-well ring, as the well rules ask.
    """

    name: str
    inner_width: object = length("width of the isolated p-well inside the p+ ring")
    inner_height: object = length("height of the isolated p-well inside the p+ ring")
    kit: str = "sky130"

    @property
    def ports(self):
        return ("DNW", "PWELL")

    def check(self):
        for field in ("inner_width", "inner_height"):
            if self.um[field] < self.tech.SPACING["difftap"]:
                raise ValueError(f"{field}: {self.um[field]:g} um is under the tap spacing across the ring")

    # -- geometry, in um, with the inner box's lower left corner at the origin

    def rings(self):
        """The p+ and n+ rings, each with the offset of its inner box from the origin."""
        width, height = self.um["inner_width"], self.um["inner_height"]
        pwell = TapRing(name=f"{self.name}_ptap", inner_width=width * um, inner_height=height * um, kit=self.kit)
        tap = self.well_inner() + well_enclosure(self.tech)
        dnw = TapRing(
            name=f"{self.name}_ntap",
            inner_width=(width + 2 * tap) * um,
            inner_height=(height + 2 * tap) * um,
            implant="n",
            kit=self.kit,
        )
        return (pwell, (0.0, 0.0)), (dnw, (-tap, -tap))

    def well_inner(self):
        """Distance from the inner box to the n-well ring's inner edge."""
        return self.tech.TAP_WIDTH + TAP_TO_WELL

    def dnwell(self):
        """The deep n-well: left, bottom, right, top."""
        reach = self.well_inner() + DNWELL_EDGE
        return -reach, -reach, self.um["inner_width"] + reach, self.um["inner_height"] + reach

    def outline(self):
        """The cell's outer edges, um: the n-well ring's outer edge."""
        left, bottom, right, top = self.dnwell()
        return left - WELL_PAST, bottom - WELL_PAST, right + WELL_PAST, top + WELL_PAST

    # -- views

    def subckt(self):
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", ".ends", ""])

    def draw(self, cell, library):
        canvas = Canvas(cell, library, self.tech)

        # place both tap rings
        (pwell, pwell_offset), (dnw, dnw_offset) = self.rings()
        canvas.place(pwell.layout(library), *pwell_offset)
        canvas.place(dnw.layout(library), *dnw_offset)

        # draw the n-well ring and the deep n-well
        left, bottom, right, top = self.outline()
        inner = self.well_inner()
        width, height = self.um["inner_width"], self.um["inner_height"]
        canvas.box("nwell", left, bottom, -inner, top)
        canvas.box("nwell", width + inner, bottom, right, top)
        canvas.box("nwell", -inner, bottom, width + inner, -inner)
        canvas.box("nwell", -inner, height + inner, width + inner, top)
        canvas.box("dnwell", *self.dnwell())

        # label the ports on the rings' bottom sides
        ring_left, ring_bottom, ring_right, _ = dnw.outline()
        x, y = dnw_offset
        canvas.label("met1", "DNW", ring_left + x, ring_bottom + y, ring_right + x, y)
        ring_left, ring_bottom, ring_right, _ = pwell.outline()
        canvas.label("met1", "PWELL", ring_left, ring_bottom, ring_right, 0.0)
