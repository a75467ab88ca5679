"""Inverter in an isolated p-well"""

from dataclasses import dataclass

from ..cell import Cell
from ..draw import Canvas
from ..units import um
from .dnw_ring import DnwRing
from .inverter import Inverter

# Space from the inverter's outline to the p+ ring, so that its n-well clears the ring's n-well
MARGIN = 0.7


@dataclass(frozen=True)
class IsolatedInverter(Cell):
    """An inverter whose nFET body is an isolated p-well inside a deep n-well ring.

    The inverter's n-well lies over the deep n-well and joins it, so the pFET's body is DNW. PWELL is
    both the inverter's p+ strip and the ring's inner p+ ring.
    """

    name: str
    inverter: Inverter
    kit: str = "sky130"

    @property
    def ports(self):
        return ("IN", "OUT", "VDD", "VSS", "PWELL", "DNW")

    def check(self):
        if self.inverter.kit != self.kit:
            raise ValueError(f"inverter: drawn for kit {self.inverter.kit!r}, not {self.kit!r}")

    def children(self):
        return [self.inverter]

    def ring(self):
        """The deep n-well ring and the inverter's offset inside its inner box."""
        left, bottom, right, top = self.inverter.outline()
        ring = DnwRing(
            name=f"{self.name}_ring",
            inner_width=(right - left + 2 * MARGIN) * um,
            inner_height=(top - bottom + 2 * MARGIN) * um,
            kit=self.kit,
        )
        return ring, (MARGIN - left, MARGIN - bottom)

    def subckt(self):
        return "\n".join(
            [
                f".subckt {self.name} {' '.join(self.ports)}",
                f"X1 IN OUT VDD VSS PWELL DNW {self.inverter.name}",
                ".ends",
                "",
            ]
        )

    def draw(self, cell, library):
        canvas = Canvas(cell, library, self.tech)

        # place the ring and the inverter inside it
        ring, (x, y) = self.ring()
        canvas.place(ring.layout(library), 0.0, 0.0)
        canvas.place(self.inverter.layout(library), x, y)

        # label the inverter's ports in this cell
        pins = self.inverter.pins()
        for port in ("IN", "OUT", "VDD", "VSS"):
            metal, (left, bottom, right, top) = pins[port]
            canvas.label(metal, port, left + x, bottom + y, right + x, top + y)

        # label the ring's ports
        (_, _), (dnw, (dx, dy)) = ring.rings()
        left, bottom, right, _ = dnw.outline()
        canvas.label("met1", "DNW", left + dx, bottom + dy, right + dx, dy)
        left, bottom, right, _ = ring.rings()[0][0].outline()
        canvas.label("met1", "PWELL", left, bottom, right, 0.0)
