"""Body-bias resistor"""

from dataclasses import dataclass

from ..cell import Cell
from ..draw import Canvas
from ..units import count, length, um
from .tap_ring import TapRing

# Space between neighbouring segments
GAP = 0.6

# Space from the resistor's implants to the substrate ring, over the resistor-to-diffusion rule
MARGIN = 1.0


@dataclass(frozen=True)
class BodyBias(Cell):
    """A res_xhigh_po resistor from a supply to an isolated p-well, folded into straight segments.

    Segments stand side by side from the left, each a poly strip with a contact head at both ends.
    Local interconnect joins neighbouring heads, alternately at the top and the bottom, so the
    segments are in series from SUPPLY at the bottom of the first to PWELL at the free end of the
    last. The resistor lies over the substrate, which a p+ ring ties to VSS.
    """

    name: str
    width: object = length("width of the resistor's poly")
    length: object = length("body length of one segment")
    segments: int = count("number of segments in series")
    kit: str = "sky130"

    @property
    def ports(self):
        return ("SUPPLY", "PWELL", "VSS")

    def check(self):
        self.device_range("res_xhigh_po", "length", "width")
        widths = self.tech.RESISTOR["widths"]
        if not any(abs(self.um["width"] - width) < 1e-9 for width in widths):
            raise ValueError(f"width: {self.um['width']:g} um is not one of the kit's widths {', '.join(f'{w:g}' for w in widths)} um")

    # -- geometry, in um, with the first segment's lower left corner at the origin

    @property
    def pitch(self):
        """Distance from one segment to the next."""
        return self.um["width"] + GAP

    @property
    def height(self):
        """Length of a segment's poly, heads included."""
        return 2 * self.tech.RESISTOR["head"] + self.um["length"]

    def segment(self, index):
        """Left and right edge of a segment's poly."""
        left = index * self.pitch
        return left, left + self.um["width"]

    def heads(self, index):
        """The bottom and top head of a segment: left, bottom, right, top."""
        left, right = self.segment(index)
        head = self.tech.RESISTOR["head"]
        return (left, 0.0, right, head), (left, self.height - head, right, self.height)

    def ends(self):
        """The heads that carry SUPPLY and PWELL."""
        last = self.segments - 1
        return self.heads(0)[0], self.heads(last)[(last + 1) % 2]

    def implants(self):
        """The box over every segment that the implants enclose."""
        return 0.0, 0.0, self.segment(self.segments - 1)[1], self.height

    def urpm_reach(self):
        """How far the resistor implant reaches past the segments on the left and right."""
        rules = self.tech.RESISTOR
        left, _, right, _ = self.implants()
        reach = max(rules["urpm_enclosure"], (rules["urpm_width"] - (right - left)) / 2)
        return self.tech.GRID * round(reach / self.tech.GRID + 0.5 - 1e-6)

    def ring(self):
        """The substrate ring and the offset of its inner box from the first segment's origin."""
        reach = self.urpm_reach() + MARGIN
        left, bottom, right, top = self.implants()
        ring = TapRing(
            name=f"{self.name}_ring",
            inner_width=(right - left + 2 * reach) * um,
            inner_height=(top - bottom + 2 * reach) * um,
            kit=self.kit,
        )
        return ring, (-reach, -reach)

    def outline(self):
        """The cell's outer edges, um, in the first segment's coordinates."""
        ring, (x, y) = self.ring()
        left, bottom, right, top = ring.outline()
        return left + x, bottom + y, right + x, top + y

    # -- views

    def nodes(self):
        """The net at each end of each segment, from SUPPLY to PWELL."""
        inner = [f"R{index}" for index in range(1, self.segments)]
        return list(zip(["SUPPLY"] + inner, inner + ["PWELL"]))

    @property
    def model(self):
        """The kit's subcircuit for this width, such as sky130_fd_pr__res_xhigh_po_0p35."""
        return self.tech.resistor_model(self.um["width"])

    @property
    def model_length(self):
        """The model's length: the body and the marker's reach into both heads, as Magic extracts it."""
        return self.um["length"] + 2 * self.tech.RESISTOR["slot_border"]

    def subckt(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for index, (first, second) in enumerate(self.nodes()):
            lines.append(f"XR{index + 1} {first} {second} VSS {self.model} l={self.model_length:g}")
        lines += [".ends", ""]
        return "\n".join(lines)

    def draw(self, cell, library):
        canvas = Canvas(cell, library, self.tech)
        rules = self.tech.RESISTOR
        head, border, slot = rules["head"], rules["slot_border"], rules["slot_width"]

        # draw each segment: poly, the resistor marker over its body, a contact slot and li in each head
        for index in range(self.segments):
            left, right = self.segment(index)
            canvas.box("poly", left, 0.0, right, self.height)
            canvas.box("poly_resistor", left, head - border, right, self.height - head + border)
            for box in self.heads(index):
                canvas.box("li", *box)
                middle = (left + right) / 2
                canvas.box("licon", middle - slot / 2, box[1] + border, middle + slot / 2, box[3] - border)

        # join neighbouring heads, alternately at the top and the bottom
        for index in range(self.segments - 1):
            end = (index + 1) % 2
            first, second = self.heads(index)[end], self.heads(index + 1)[end]
            canvas.box("li", first[0], first[1], second[2], first[3])

        # draw the implants round all segments
        left, bottom, right, top = self.implants()
        for layer, enclosure in (("npc", rules["npc_enclosure"]), ("psdm", rules["psdm_enclosure"])):
            canvas.box(layer, left - enclosure, bottom - enclosure, right + enclosure, top + enclosure)
        reach = self.urpm_reach()
        canvas.box("urpm", left - reach, bottom - rules["urpm_enclosure"], right + reach, top + rules["urpm_enclosure"])

        # bring both ends up to met1
        supply, pwell = self.ends()
        for box in (supply, pwell):
            canvas.box("met1", *box)
            canvas.cuts("mcon", *box)

        # place the substrate ring
        ring, (x, y) = self.ring()
        canvas.place(ring.layout(library), x, y)

        # label the ports
        canvas.label("met1", "SUPPLY", *supply)
        canvas.label("met1", "PWELL", *pwell)
        left, bottom, right, top = self.outline()
        canvas.label("met1", "VSS", left, bottom, right, bottom + ring.ring)
