"""Booster"""

from dataclasses import dataclass

from ..cell import Cell
from ..draw import Canvas
from .dickson_pump import DicksonPump

# Space between the pump's guard ring and the drive's foot
PUMP_GAP = 4.0

# VOUT's lead below the pump: how far it reaches past the guard ring, its width and its inset from the bus's left end
LEAD = 1.0
LEAD_WIDTH = 2.0
LEAD_INSET = 1.0

# Overlap of a clock's riser with the top of its bus
BUS_OVERLAP = 1.0


@dataclass(frozen=True)
class Booster(Cell):
    """The booster: a clock drive above the Dickson pump that it clocks, both fed from VIN.

    `drive` is any cell with the ports CLK1, CLK2, VIN and VSS whose `pins()` gives CLK1 and CLK2 on
    met3 stubs at its right, VIN on met4 and VSS on met1 at its foot, as `ClockDrive` draws them.
    The pump stays as it is drawn when the drive changes.
    """

    name: str
    drive: Cell
    pump: DicksonPump
    kit: str = "sky130"

    @property
    def ports(self):
        return ("VIN", "VOUT", "VSS")

    def check(self):
        for field in ("drive", "pump"):
            value = getattr(self, field)
            if value.kit != self.kit:
                raise ValueError(f"{field}: drawn for kit {value.kit!r}, not {self.kit!r}")
        if not isinstance(self.pump, DicksonPump):
            raise ValueError(f"pump: {type(self.pump).__name__} given where DicksonPump is needed")
        if tuple(self.drive.ports) != ("CLK1", "CLK2", "VIN", "VSS"):
            raise ValueError(f"drive: ports {' '.join(self.drive.ports)}, not CLK1 CLK2 VIN VSS")

    def children(self):
        return [self.drive, self.pump]

    def subckt(self):
        lines = [
            f".subckt {self.name} {' '.join(self.ports)}",
            f"Xdrive CLK1 CLK2 VIN VSS {self.drive.name}",
            f"Xpump VIN CLK1 CLK2 VOUT VSS {self.pump.name}",
            ".ends",
            "",
        ]
        return "\n".join(lines)

    # -- geometry, in um, in the pump's own coordinates

    def drive_origin(self):
        """Where the drive's origin lies: its left edge over the pump's input, its foot above the pump."""
        return 0.0, self.pump.outline()[3] + PUMP_GAP

    def drive_pin(self, port):
        """A port of the drive in the booster's coordinates."""
        metal, box = self.drive.pins()[port]
        x, y = self.drive_origin()
        return metal, (box[0] + x, box[1] + y, box[2] + x, box[3] + y)

    def input_contact(self):
        """Where VIN climbs from the pump's input bus to met4, under the drive's VIN foot."""
        _, (left, _, right, _) = self.drive_pin("VIN")
        bus = self.pump.shifted(self.pump.diode.anode_bus(), self.pump.diode_origin(0))
        return left, bus[1], right, bus[3]

    def output_lead(self):
        """The met2 lead of VOUT from the pump's output bus down past its guard ring."""
        bus = self.pump.shifted(self.pump.diode.cathode_bus(), self.pump.diode_origin(self.pump.stages))
        bottom = self.pump.outline()[1] - LEAD
        return bus[0] + LEAD_INSET, bottom, bus[0] + LEAD_INSET + LEAD_WIDTH, bus[3]

    def outline(self):
        """The cell's outer edges, um."""
        pump = self.pump.outline()
        drive = self.drive.outline()
        x, y = self.drive_origin()
        return min(pump[0], drive[0] + x), self.output_lead()[1], max(pump[2], drive[2] + x), drive[3] + y

    def pins(self):
        """Each port's metal and box, um: {port: (metal, (left, bottom, right, top))}."""
        pump_top = self.pump.outline()[3]
        _, vin = self.drive_pin("VIN")
        _, vss = self.drive_pin("VSS")
        lead = self.output_lead()
        return {
            "VIN": ("met4", (vin[0], pump_top, vin[2], vin[1])),
            "VOUT": ("met2", (lead[0], lead[1], lead[2], lead[1] + LEAD)),
            "VSS": ("met1", (vss[0], pump_top, vss[2], vss[1])),
        }

    # -- views

    def draw(self, cell, library):
        canvas = Canvas(cell, library, self.tech)

        # place the pump and the drive above it
        canvas.place(self.pump.layout(library), 0.0, 0.0)
        canvas.place(self.drive.layout(library), *self.drive_origin())

        # climb from the pump's input to met4 and run up to the drive's VIN foot
        contact = self.input_contact()
        canvas.stack("met1", "met4", *contact)
        _, vin = self.drive_pin("VIN")
        canvas.box("met4", contact[0], contact[1], contact[2], vin[3])

        # join the drive's VSS foot to the pump's guard ring
        ring_top = self.pump.outline()[3] - self.tech.TAP_WIDTH
        _, vss = self.drive_pin("VSS")
        canvas.box("met1", vss[0], ring_top, vss[2], vss[3])

        # run each clock from the drive's stub across to its bus and down the bus into the pump
        for phase in (1, 2):
            _, stub = self.drive_pin(f"CLK{phase}")
            bus = self.pump.clock_bus(phase)
            canvas.box("met3", stub[0], stub[1], bus[2], stub[3])
            canvas.box("met2", bus[0], bus[3] - BUS_OVERLAP, bus[2], stub[3])
            canvas.cuts("via2", bus[0], stub[1], bus[2], stub[3])

        # lead VOUT from the pump's output bus down past the guard ring
        lead = self.output_lead()
        canvas.box("met2", *lead)
        bus = self.pump.shifted(self.pump.diode.cathode_bus(), self.pump.diode_origin(self.pump.stages))
        canvas.cuts("via1", lead[0], bus[1], lead[2], bus[3])

        # label the ports
        for port, (metal, box) in self.pins().items():
            canvas.label(metal, port, *box)
