"""Native nFET diode"""

from dataclasses import dataclass

from ..cell import Cell, finger_junctions
from ..draw import Canvas
from ..units import count, length, um
from .tap_ring import TapRing

# Native devices that the cell can draw
NATIVES = ("nfet_05v0_nvt", "nfet_03v3_nvt")

# Width of the anode and cathode buses, room for a via stack to met4
BUS = 0.6

# Space from a bus to the tap ring's met1
BUS_TO_RING = 0.3


@dataclass(frozen=True)
class NativeDiode(Cell):
    """A diode-connected native nFET: gate and drain are the anode, source the cathode, body the substrate.

    Fingers alternate source and drain from the left, so the outer diffusions are sources while the
    finger count is even. A p+ tap ring around the device ties the substrate.
    """

    name: str
    width: object = length("width of one finger")
    length: object = length("gate length")
    fingers: int = count("number of gate fingers")
    device: str = "nfet_05v0_nvt"
    kit: str = "sky130"

    @property
    def ports(self):
        return ("ANODE", "CATHODE", "VSS")

    def check(self):
        if self.device not in NATIVES:
            raise ValueError(f"device: {self.device!r} is not a native nFET; choose one of {', '.join(NATIVES)}")
        self.device_range(self.device, "length", "width")

    # -- geometry, in um, with the diffusion's lower left corner at the origin

    @property
    def pitch(self):
        """Distance from one gate to the next."""
        return self.um["length"] + self.tech.NATIVE["source_drain"]

    @property
    def diffusion_width(self):
        """Width of the whole diffusion across the fingers."""
        return self.fingers * self.pitch + self.tech.NATIVE["source_drain"]

    def gate(self, finger):
        """Left and right edge of a finger's poly."""
        left = self.tech.NATIVE["source_drain"] + finger * self.pitch
        return left, left + self.um["length"]

    def diffusion(self, index):
        """Left and right edge of source or drain number `index`, counted from the left."""
        left = index * self.pitch
        return left, left + self.tech.NATIVE["source_drain"]

    def gate_contact(self):
        """Bottom and top of the poly contacts above the diffusion."""
        bottom = self.um["width"] + self.tech.NATIVE["gate_contact_to_diff"]
        return bottom, bottom + self.tech.CUTS["licon_poly"].size

    def anode_bus(self):
        """The met1 bus above the fingers: left, bottom, right, top."""
        bottom = self.gate_contact()[0] - self.tech.CUTS["mcon"].above_enclosure
        return 0.0, bottom, self.diffusion_width, bottom + BUS

    def cathode_bus(self):
        """The met1 bus below the fingers: left, bottom, right, top."""
        top = -(self.gate_contact()[0] - self.um["width"] - self.tech.CUTS["mcon"].above_enclosure)
        return 0.0, top - BUS, self.diffusion_width, top

    def ring(self):
        """The substrate tap ring and the offset of its inner box from the diffusion's origin."""
        rules = self.tech.NATIVE
        side = rules["diff_to_tap"]
        above = max(self.anode_bus()[3] + BUS_TO_RING, self.gate_contact()[1] + rules["gate_pad_end"] + rules["poly_to_tap"]) - self.um["width"]
        below = -self.cathode_bus()[1] + BUS_TO_RING
        ring = TapRing(
            name=f"{self.name}_ring",
            inner_width=(self.diffusion_width + 2 * side) * um,
            inner_height=(self.um["width"] + above + below) * um,
            kit=self.kit,
        )
        return ring, (-side, -below)

    def outline(self):
        """The cell's outer edges, um, in the diffusion's coordinates."""
        ring, (x, y) = self.ring()
        left, bottom, right, top = ring.outline()
        return left + x, bottom + y, right + x, top + y

    # -- views

    def junctions(self, finger):
        """Drain and source area (um2) and perimeter (um) of one finger, shared diffusions split in half."""
        return finger_junctions(self.fingers, finger, self.um["width"], self.tech.NATIVE["source_drain"])

    def subckt(self):
        model = self.tech.DEVICES[self.device].model
        lines = [f".subckt {self.name} ANODE CATHODE VSS"]
        for finger in range(self.fingers):
            (ad, pd), (as_, ps) = self.junctions(finger)
            lines.append(
                f"X{finger + 1} ANODE ANODE CATHODE VSS {model} w={self.um['width']:g} l={self.um['length']:g} "
                f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}"
            )
        lines += [".ends", ""]
        return "\n".join(lines)

    def draw(self, cell, library):
        canvas = Canvas(cell, library, self.tech)
        rules = self.tech.NATIVE
        width, span = self.um["width"], self.diffusion_width
        contact_bottom, contact_top = self.gate_contact()
        pad_top = contact_top + rules["gate_pad_end"]

        # draw the diffusion and its implants
        canvas.box("diff", 0.0, 0.0, span, width)
        implant = rules["nsdm_enclosure"]
        canvas.box("nsdm", -implant, -implant, span + implant, width + implant)
        marker = rules["hvntm_enclosure"]
        canvas.box("hvntm", -marker, -marker, span + marker, width + marker)
        first, last = self.gate(0)[0], self.gate(self.fingers - 1)[1]
        threshold = rules["lvtn_enclosure"]
        canvas.box("lvtn", first - threshold, -threshold, last + threshold, width + threshold)

        # draw each gate with its contact pad and, for the 3.3 V device, its LVID marker
        for finger in range(self.fingers):
            left, right = self.gate(finger)
            canvas.box("poly", left, -rules["poly_endcap"], right, pad_top)
            canvas.cuts("licon_poly", left, contact_bottom - self.tech.CUTS["licon_poly"].below_end, right, pad_top)
            if self.device == "nfet_03v3_nvt":
                lvid = rules["lvid_enclosure"]
                canvas.box("lvid", left - lvid, -lvid, right + lvid, width + lvid)
        npc = rules["npc_enclosure"]
        canvas.box("npc", first, contact_bottom - npc, last, contact_top + npc)
        canvas.box("li", first, contact_bottom, last, contact_top)

        # draw the anode bus over the gate contacts
        left, bottom, right, top = self.anode_bus()
        canvas.box("met1", left, bottom, right, top)
        for finger in range(self.fingers):
            gate_left, gate_right = self.gate(finger)
            canvas.cuts("mcon", gate_left, bottom, gate_right, contact_top + self.tech.CUTS["mcon"].above_enclosure)

        # draw each source and drain column, joined to its bus
        cathode = self.cathode_bus()
        canvas.box("met1", *cathode)
        for index in range(self.fingers + 1):
            left, right = self.diffusion(index)
            middle = (left + right) / 2
            li = self.tech.WIDTH["li"] / 2
            canvas.box("li", middle - li, 0.0, middle + li, width)
            canvas.cuts("licon_diff", left, 0.0, right, width)
            metal = li + self.tech.CUTS["mcon"].above_enclosure
            canvas.cuts("mcon", middle - metal, 0.0, middle + metal, width)
            if index % 2 == 0:
                canvas.box("met1", middle - metal, cathode[3] - BUS / 2, middle + metal, width)
            else:
                canvas.box("met1", middle - metal, 0.0, middle + metal, bottom + BUS / 2)

        # place the substrate ring and cover the device with thick oxide
        ring, (x, y) = self.ring()
        canvas.place(ring.layout(library), x, y)
        left, bottom, right, top = self.outline()
        oxide = rules["hvi_enclosure"]
        canvas.box("hvi", left - oxide, bottom - oxide, right + oxide, top + oxide)

        # label the ports
        canvas.label("met1", "ANODE", *self.anode_bus())
        canvas.label("met1", "CATHODE", *cathode)
        canvas.label("met1", "VSS", left, bottom, right, bottom + ring.ring)
