"""Low-threshold two-input NOR"""

from dataclasses import dataclass

from ..cell import Cell, finger_junctions
from ..draw import Canvas
from ..units import count, length
from .inverter import Inverter

# Inputs of the gates from the left, repeating, in the order of a mirrored pair of pFET stacks
INPUTS = ("A", "B", "B", "A")


@dataclass(frozen=True)
class Nor(Cell):
    """A two-input NOR of nfet_01v8_lvt and pfet_01v8_lvt with both bodies on ports of their own.

    The rows stand where an inverter of twice the fingers puts them, so that the NOR and the inverter
    sit side by side in one row. The nFET row holds nfet_fingers fingers for each input, every drain on
    OUT and every source on VSS. The pFET row holds pfet_fingers series stacks, VDD, gate A, a middle
    diffusion, gate B, OUT, and each stack is the mirror of the one before, so that neighbours share
    their VDD or OUT diffusion. The gates of both rows take their inputs in the order A, B, B, A from the
    left, so that each column of gates carries one input. Between the rows, each column's poly contacts
    are joined on li and reach the met1 bus of their input, A over the nFET's contacts and B over the
    pFET's. Bus A runs out to the cell's left edge and bus B to its right edge.
    """

    name: str
    nfet_width: object = length("width of one nFET finger")
    nfet_fingers: int = count("number of nFET fingers of each input")
    pfet_width: object = length("width of one pFET finger")
    pfet_fingers: int = count("number of pFET stacks in parallel")
    length: object = length("gate length of both devices")
    kit: str = "sky130"

    @property
    def ports(self):
        return ("A", "B", "OUT", "VDD", "VSS", "PWELL", "NWELL")

    def check(self):
        self.device_range("nfet_01v8_lvt", "length", "nfet_width")
        self.device_range("pfet_01v8_lvt", "length", "pfet_width")

        # take the rows' geometry from an inverter of the same rows
        frame = Inverter(
            name=f"{self.name}_frame",
            nfet_width=self.nfet_width,
            nfet_fingers=2 * self.nfet_fingers,
            pfet_width=self.pfet_width,
            pfet_fingers=2 * self.pfet_fingers,
            length=self.length,
            kit=self.kit,
        )
        object.__setattr__(self, "frame", frame)

    # -- geometry, in um, with the nFET diffusion's lower left corner at the origin

    @staticmethod
    def gate_input(finger):
        """The input of a gate, counted from the left in either row."""
        return INPUTS[finger % len(INPUTS)]

    def diffusion_nets(self, device):
        """The net of each diffusion of the "nfet" or "pfet" row, from the left."""
        if device == "nfet":
            return ["OUT" if index % 2 else "VSS" for index in range(2 * self.nfet_fingers + 1)]
        stacks = ("VDD", "MID", "OUT", "MID")
        nets = [stacks[index % 4] for index in range(2 * self.pfet_fingers + 1)]
        return [f"MID{index // 2 + 1}" if net == "MID" else net for index, net in enumerate(nets)]

    @property
    def columns(self):
        """Number of gate columns, those of the longer row."""
        return 2 * max(self.nfet_fingers, self.pfet_fingers)

    def input_bus(self, port):
        """The met1 bus of input A over the nFET's poly contacts, or of B over the pFET's."""
        nfet_contact, pfet_contact = self.frame.gate_contacts()
        bottom, top = nfet_contact if port == "A" else pfet_contact
        enclosure = self.tech.CUTS["mcon"].above_enclosure
        left, _, right, _ = self.outline()
        if port == "A":
            right = self.frame.gate_edges()[1]
        else:
            left = self.frame.gate_edges()[0]
        return left, bottom - enclosure, right, top + enclosure

    def outline(self):
        """The cell's outer edges, um: the taps' implants and the n-well."""
        return tuple(round(value, 3) for value in self.frame.outline())

    def pins(self):
        """Each port's metal and labelled box, um: {port: (metal, (left, bottom, right, top))}."""
        ptap, ntap = self.frame.body_taps()
        boxes = {
            "A": ("met1", self.input_bus("A")),
            "B": ("met1", self.input_bus("B")),
            "OUT": ("met2", self.frame.output_plate()),
            "VDD": ("met1", self.frame.supply_bus()),
            "VSS": ("met1", self.frame.ground_bus()),
            "PWELL": ("met1", ptap),
            "NWELL": ("met1", ntap),
        }
        return {port: (metal, tuple(round(value, 3) for value in box)) for port, (metal, box) in boxes.items()}

    # -- views

    def subckt(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        source_drain = self.tech.THIN["source_drain"]
        rows = (
            ("N", "nfet", self.um["nfet_width"], "PWELL"),
            ("P", "pfet", self.um["pfet_width"], "NWELL"),
        )
        for prefix, device, width, body in rows:
            model = self.tech.DEVICES[f"{device}_01v8_lvt"].model
            nets = self.diffusion_nets(device)
            fingers = len(nets) - 1
            for finger in range(fingers):
                # take the drain on the odd diffusion, as the inverter does
                drain, source = (finger + 1, finger) if finger % 2 == 0 else (finger, finger + 1)
                junctions = dict(zip((drain, source), finger_junctions(fingers, finger, width, source_drain)))

                # turn a stack's finger at OUT so that its drain is OUT
                if nets[source] == "OUT":
                    drain, source = source, drain
                (ad, pd), (as_, ps) = junctions[drain], junctions[source]
                lines.append(
                    f"X{prefix}{finger + 1} {nets[drain]} {self.gate_input(finger)} {nets[source]} {body} {model} "
                    f"w={width:g} l={self.um['length']:g} ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}"
                )
        lines += [".ends", ""]
        return "\n".join(lines)

    def draw(self, cell, library):
        canvas = Canvas(cell, library, self.tech)
        frame = self.frame

        # draw the rows on the frame inverter
        for device in ("nfet", "pfet"):
            frame.draw_row(canvas, device, self.diffusion_nets(device))

        # join each column's gate contacts on li and drop it to the bus of its input
        nfet_contact, pfet_contact = frame.gate_contacts()
        pins = self.pins()
        for column in range(self.columns):
            left, right = frame.gate(column)
            _, bottom, _, top = pins[self.gate_input(column)][1]
            canvas.box("li", left, nfet_contact[0], right, pfet_contact[1])
            canvas.cuts("mcon", left, bottom, right, top)

        # draw the input buses
        for port in ("A", "B"):
            canvas.box("met1", *pins[port][1])

        # draw the layers over both rows and the bodies
        frame.draw_cover(canvas)
        frame.draw_bodies(canvas)

        # label the ports
        for port, (metal, box) in pins.items():
            canvas.label(metal, port, *box)
