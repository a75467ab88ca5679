"""Dickson charge pump"""

from dataclasses import dataclass

from ..cell import Cell
from ..draw import Canvas
from ..units import count, um
from .mim_array import MimArray
from .native_diode import NativeDiode
from .tap_ring import TapRing

# Width of each clock bus and the gaps around it
BUS = 1.0

# Space between the diode column and the capacitors, and inside the guard ring
GAP = 2.0

# Height of the met4 strap from a node's top plate to its diodes
STRAP = 1.0

# Gap between neighbouring diode rings, over the tap spacing and under twice the thick-oxide
# enclosure, so that the rings stay apart while their markers merge. The p+ implant is bridged
# across the gap, which is narrower than its spacing rule.
RING_GAP = 0.3


@dataclass(frozen=True)
class DicksonPump(Cell):
    """A Dickson pump: a chain of diodes whose inner nodes are pumped by stage capacitors on two clocks.

    Diode 0 runs from IN to node 1 and diode `stages` from the last node to OUT. Odd nodes hang on CLK1
    and even nodes on CLK2. The diodes stand in a column on the left, one per band with diode 0 at the
    top, and each node's capacitor row lies in the band below its first diode. A p+ guard ring encloses
    the whole pump.
    """

    name: str
    diode: NativeDiode
    capacitor: MimArray
    stages: int = count("number of pumped nodes")
    kit: str = "sky130"

    @property
    def ports(self):
        return ("IN", "CLK1", "CLK2", "OUT", "VSS")

    def check(self):
        for field in ("diode", "capacitor"):
            if getattr(self, field).kit != self.kit:
                raise ValueError(f"{field}: drawn for kit {getattr(self, field).kit!r}, not {self.kit!r}")

    def children(self):
        return [self.diode, self.capacitor]

    def node(self, index):
        """The net between diode index - 1 and diode index."""
        if index == 0:
            return "IN"
        if index == self.stages + 1:
            return "OUT"
        return f"N{index}"

    def clock(self, index):
        """The clock that pumps a node."""
        return "CLK1" if index % 2 else "CLK2"

    def stage_capacitance(self, corner="tt"):
        """The modelled capacitance of one stage."""
        return self.capacitor.capacitance(corner)

    def subckt(self):
        lines = [f".subckt {self.name} IN CLK1 CLK2 OUT VSS"]
        for index in range(self.stages + 1):
            lines.append(f"XD{index} {self.node(index)} {self.node(index + 1)} VSS {self.diode.name}")
        for index in range(1, self.stages + 1):
            lines.append(f"XC{index} {self.node(index)} {self.clock(index)} {self.capacitor.name}")
        lines += [".ends", ""]
        return "\n".join(lines)

    # -- geometry, in um, with the lowest band's lower left corner at the origin

    @property
    def pitch(self):
        """Height of one band."""
        left, bottom, right, top = self.diode.outline()
        plate = self.capacitor.outline()
        return max(top - bottom + RING_GAP, plate[3] - plate[1] + self.tech.CAPM["plate_spacing"])

    def band(self, diode):
        """Bottom of the band that holds a diode."""
        return (self.stages - diode) * self.pitch

    def diode_origin(self, diode):
        """Where a diode's own origin lies in the pump."""
        left, bottom, right, top = self.diode.outline()
        return -left, self.band(diode) - bottom

    def capacitor_origin(self, node):
        """Where a node's capacitor row has its own origin, in the band of diode `node`, against its top."""
        plate = self.capacitor.outline()
        diode = self.diode.outline()
        left = diode[2] - diode[0] + GAP - plate[0]
        spacing = self.tech.CAPM["plate_spacing"] / 2
        return left, self.band(node) + self.pitch - spacing - plate[3]

    def shifted(self, box, origin):
        left, bottom, right, top = box
        return left + origin[0], bottom + origin[1], right + origin[0], top + origin[1]

    def clock_bus(self, phase):
        """The met2 bus of CLK1 (phase 1) or CLK2 (phase 2)."""
        plate = self.shifted(self.capacitor.outline(), self.capacitor_origin(1))
        left = plate[2] + BUS + (phase - 1) * 2 * BUS
        return left, 0.0, left + BUS, self.band(0) + self.pitch

    def contents(self):
        """The box that the guard ring encloses."""
        oxide = self.tech.NATIVE["hvi_enclosure"]
        right = self.clock_bus(2)[2]
        return -oxide, -oxide, right, self.band(0) + self.pitch + oxide

    def ring(self):
        left, bottom, right, top = self.contents()
        ring = TapRing(
            name=f"{self.name}_ring",
            inner_width=(right - left + 2 * GAP) * um,
            inner_height=(top - bottom + 2 * GAP) * um,
            kit=self.kit,
        )
        return ring, (left - GAP, bottom - GAP)

    def outline(self):
        ring, origin = self.ring()
        return self.shifted(ring.outline(), origin)

    def draw(self, cell, library):
        canvas = Canvas(cell, library, self.tech)
        diode_cell = self.diode.layout(library)
        capacitor_cell = self.capacitor.layout(library)

        # place the diodes and the capacitor rows
        for index in range(self.stages + 1):
            canvas.place(diode_cell, *self.diode_origin(index))

        # bridge the p+ implant between neighbouring diode rings
        implant = self.tech.NATIVE["psdm_enclosure"]
        for index in range(self.stages):
            left, bottom, right, top = self.shifted(self.diode.outline(), self.diode_origin(index + 1))
            canvas.box("psdm", left - implant, top - implant, right + implant, top + RING_GAP + implant)
        for index in range(1, self.stages + 1):
            canvas.place(capacitor_cell, *self.capacitor_origin(index))

        # strap each node's top plate to the cathode above it and the anode beside it
        for index in range(1, self.stages + 1):
            cathode = self.shifted(self.diode.cathode_bus(), self.diode_origin(index - 1))
            anode = self.shifted(self.diode.anode_bus(), self.diode_origin(index))
            canvas.stack("met1", "met4", *cathode)
            canvas.stack("met1", "met4", *anode)
            canvas.box("met4", anode[0], anode[1], anode[2], cathode[3])
            plate = self.shifted(self.capacitor.top_plate(), self.capacitor_origin(index))
            canvas.box("met4", anode[0], plate[3] - STRAP, plate[0] + STRAP, plate[3])

        # join each bottom plate to its clock bus
        for phase in (1, 2):
            canvas.box("met2", *self.clock_bus(phase))
        for index in range(1, self.stages + 1):
            tab = self.shifted(self.capacitor.tab(), self.capacitor_origin(index))
            bus = self.clock_bus(1 if index % 2 else 2)
            canvas.box("met3", tab[0], tab[1], bus[2], tab[3])
            canvas.cuts("via2", bus[0], tab[1], bus[2], tab[3])

        # enclose the pump in its guard ring
        ring, origin = self.ring()
        canvas.place(ring.layout(library), *origin)

        # label the ports
        canvas.label("met1", "IN", *self.shifted(self.diode.anode_bus(), self.diode_origin(0)))
        canvas.label("met1", "OUT", *self.shifted(self.diode.cathode_bus(), self.diode_origin(self.stages)))
        for phase in (1, 2):
            left, bottom, right, top = self.clock_bus(phase)
            canvas.label("met2", f"CLK{phase}", left, top - BUS, right, top)
        left, bottom, right, top = self.outline()
        canvas.label("met1", "VSS", left, bottom, right, bottom + ring.ring)
