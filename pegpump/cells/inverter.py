"""Low-threshold inverter"""

from dataclasses import dataclass

from ..cell import Cell, finger_junctions
from ..draw import Canvas
from ..units import count, length

# Width of the supply buses and of the drain straps that carry via1
BUS = 0.6
STRAP = 0.29

# Space from a supply bus to the body tap beyond it
BUS_TO_TAP = 0.14

# Space between the two rows of gate pads, the poly spacing rule
PAD_GAP = 0.21


@dataclass(frozen=True)
class Inverter(Cell):
    """An inverter of nfet_01v8_lvt and pfet_01v8_lvt with both bodies on ports of their own.

    The nFET row lies at the bottom with its diffusion from (0, 0), the pFET row above it in an
    n-well. Both rows have their gates contacted between them, where one met1 bus joins them as IN.
    Fingers alternate source and drain from the left; sources run out to VSS below and VDD above,
    and drains climb by via1 to one met2 plate, OUT. A p+ tap strip under VSS is the nFET's body,
    PWELL, and an n+ tap strip over VDD is the pFET's n-well, NWELL, so that the nFET can sit in an
    isolated p-well and the n-well can be tied apart from the pFET's source.
    """

    name: str
    nfet_width: object = length("width of one nFET finger")
    nfet_fingers: int = count("number of nFET fingers")
    pfet_width: object = length("width of one pFET finger")
    pfet_fingers: int = count("number of pFET fingers")
    length: object = length("gate length of both devices")
    kit: str = "sky130"

    @property
    def ports(self):
        return ("IN", "OUT", "VDD", "VSS", "PWELL", "NWELL")

    def check(self):
        self.device_range("nfet_01v8_lvt", "length", "nfet_width")
        self.device_range("pfet_01v8_lvt", "length", "pfet_width")

    # -- geometry, in um, with the nFET diffusion's lower left corner at the origin

    @property
    def pitch(self):
        """Distance from one gate to the next."""
        return self.um["length"] + self.tech.THIN["source_drain"]

    def span(self, fingers):
        """Width of a row's diffusion across its fingers."""
        return fingers * self.pitch + self.tech.THIN["source_drain"]

    @property
    def width(self):
        """Width of the wider row."""
        return self.span(max(self.nfet_fingers, self.pfet_fingers))

    def gate(self, finger):
        """Left and right edge of a finger's poly, the same in both rows."""
        left = self.tech.THIN["source_drain"] + finger * self.pitch
        return left, left + self.um["length"]

    def diffusion(self, index):
        """Left and right edge of source or drain number `index`, counted from the left."""
        left = index * self.pitch
        return left, left + self.tech.THIN["source_drain"]

    def contact_height(self, spacing):
        """From a diffusion's edge to the far edge of its gate pad, the contact `spacing` from the diffusion."""
        return self.tech.THIN[spacing] + self.tech.CUTS["licon_poly"].size + self.tech.THIN["gate_pad_end"]

    @property
    def pfet_bottom(self):
        """Bottom of the pFET diffusion."""
        pads = self.contact_height("gate_contact_to_diff") + self.contact_height("gate_contact_to_pdiff")
        return self.um["nfet_width"] + pads + PAD_GAP

    def gate_contacts(self):
        """Bottom and top of the nFET's and the pFET's rows of poly contacts."""
        size = self.tech.CUTS["licon_poly"].size
        nfet = self.um["nfet_width"] + self.tech.THIN["gate_contact_to_diff"]
        pfet = self.pfet_bottom - self.tech.THIN["gate_contact_to_pdiff"] - size
        return (nfet, nfet + size), (pfet, pfet + size)

    def gate_contact(self, device, finger):
        """The box over which a finger of the "nfet" or "pfet" row takes its poly contacts."""
        end = self.tech.CUTS["licon_poly"].below_end
        left, right = self.gate(finger)
        bottom, top = self.gate_contacts()[0 if device == "nfet" else 1]
        return left, bottom - end, right, top + end

    def gate_edges(self):
        """Left edge of the first gate and right edge of the last, over both rows."""
        return self.gate(0)[0], self.gate(max(self.nfet_fingers, self.pfet_fingers) - 1)[1]

    def input_bus(self):
        """The met1 bus over both rows of gate contacts."""
        (bottom, _), (_, top) = self.gate_contacts()
        enclosure = self.tech.CUTS["mcon"].above_enclosure
        first, last = self.gate_edges()
        return first, bottom - enclosure, last, top + enclosure

    def ground_bus(self):
        """The met1 VSS bus below the nFET."""
        top = -(self.tech.THIN["gate_contact_to_diff"] - self.tech.CUTS["mcon"].above_enclosure)
        return 0.0, top - BUS, self.span(self.nfet_fingers), top

    def supply_bus(self):
        """The met1 VDD bus above the pFET."""
        bottom = self.pfet_bottom + self.um["pfet_width"] + self.tech.THIN["gate_contact_to_diff"]
        bottom -= self.tech.CUTS["mcon"].above_enclosure
        return 0.0, bottom, self.span(self.pfet_fingers), bottom + BUS

    def body_taps(self):
        """The p+ strip under VSS and the n+ strip over VDD."""
        tap = self.tech.TAP_WIDTH
        ground = self.ground_bus()[1] - BUS_TO_TAP
        supply = self.supply_bus()[3] + BUS_TO_TAP
        return (0.0, ground - tap, self.span(self.nfet_fingers), ground), (0.0, supply, self.span(self.pfet_fingers), supply + tap)

    def nwell(self):
        """The pFET's n-well over the pFET row and the n+ strip."""
        rules = self.tech.THIN
        enclosure = rules["nwell_enclosure"]
        bottom = self.um["nfet_width"] + rules["nwell_to_ndiff"]
        bottom = max(bottom, self.pfet_bottom - enclosure - 2 * rules["psdm_enclosure"])
        _, ntap = self.body_taps()
        return -enclosure, bottom, self.span(self.pfet_fingers) + enclosure, ntap[3] + enclosure

    def diffusion_nets(self, device):
        """The net of each diffusion of the "nfet" or "pfet" row, from the left."""
        if device == "nfet":
            return ["OUT" if index % 2 else "VSS" for index in range(self.nfet_fingers + 1)]
        return ["OUT" if index % 2 else "VDD" for index in range(self.pfet_fingers + 1)]

    def row(self, device):
        """The implant, bottom, top and supply bus of the "nfet" or "pfet" row."""
        if device == "nfet":
            return "nsdm", 0.0, self.um["nfet_width"], self.ground_bus()
        return "psdm", self.pfet_bottom, self.pfet_bottom + self.um["pfet_width"], self.supply_bus()

    def output_plate(self):
        """The met2 plate over every drain."""
        return 0.0, 0.0, self.width, self.pfet_bottom + self.um["pfet_width"]

    def pins(self):
        """Each port's metal and box, um, as the layout labels it: {port: (metal, (left, bottom, right, top))}."""
        ptap, ntap = self.body_taps()
        return {
            "IN": ("met1", self.input_bus()),
            "OUT": ("met2", self.output_plate()),
            "VDD": ("met1", self.supply_bus()),
            "VSS": ("met1", self.ground_bus()),
            "PWELL": ("met1", ptap),
            "NWELL": ("met1", ntap),
        }

    def outline(self):
        """The cell's outer edges, um: the taps' implants and the n-well."""
        ptap, _ = self.body_taps()
        implant = self.tech.THIN["psdm_enclosure"]
        left, _, right, top = self.nwell()
        return min(left, -implant), ptap[1] - implant, max(right, self.span(self.nfet_fingers) + implant), top

    # -- views

    def subckt(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        rows = (
            ("N", "nfet_01v8_lvt", self.nfet_fingers, self.um["nfet_width"], "VSS", "PWELL"),
            ("P", "pfet_01v8_lvt", self.pfet_fingers, self.um["pfet_width"], "VDD", "NWELL"),
        )
        for prefix, device, fingers, width, source, body in rows:
            model = self.tech.DEVICES[device].model
            for finger in range(fingers):
                (ad, pd), (as_, ps) = finger_junctions(fingers, finger, width, self.tech.THIN["source_drain"])
                lines.append(
                    f"X{prefix}{finger + 1} OUT IN {source} {body} {model} w={width:g} l={self.um['length']:g} "
                    f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}"
                )
        lines += [".ends", ""]
        return "\n".join(lines)

    def draw(self, cell, library):
        canvas = Canvas(cell, library, self.tech)

        # draw the rows
        for device in ("nfet", "pfet"):
            self.draw_row(canvas, device, self.diffusion_nets(device))

        # draw the gate contacts' li and the input bus
        nfet_contact, pfet_contact = self.gate_contacts()
        first, last = self.gate_edges()
        canvas.box("li", first, nfet_contact[0], last, pfet_contact[1])
        canvas.box("met1", *self.input_bus())
        canvas.cuts("mcon", first, nfet_contact[0], last, pfet_contact[1])

        # draw the layers over both rows and the bodies
        self.draw_cover(canvas)
        self.draw_bodies(canvas)

        # label the ports
        for port, (metal, box) in self.pins().items():
            canvas.label(metal, port, *box)

    # -- drawing shared with the NOR, which draws on an inverter of its rows

    def draw_row(self, canvas, device, nets):
        """Draw the "nfet" or "pfet" row with one diffusion on each of `nets`, from the left.

        A diffusion on OUT climbs by via1 to the output plate and one on the row's supply joins its
        bus. A diffusion on any other net is the middle of a series stack and gets no contact.
        """
        rules = self.tech.THIN
        mcon = self.tech.CUTS["mcon"]
        implant, bottom, top, bus = self.row(device)
        supply = "VSS" if device == "nfet" else "VDD"
        fingers = len(nets) - 1
        span = self.span(fingers)

        # draw the diffusion and its implant
        canvas.box("diff", 0.0, bottom, span, top)
        enclosure = rules[f"{implant}_enclosure"]
        canvas.box(implant, -enclosure, bottom - enclosure, span + enclosure, top + enclosure)

        # draw each gate with its pad towards the middle of the cell
        nfet_contact, pfet_contact = self.gate_contacts()
        for finger in range(fingers):
            left, right = self.gate(finger)
            if device == "nfet":
                contact = nfet_contact
                canvas.box("poly", left, bottom - rules["poly_endcap"], right, contact[1] + rules["gate_pad_end"])
            else:
                contact = pfet_contact
                canvas.box("poly", left, contact[0] - rules["gate_pad_end"], right, top + rules["poly_endcap"])
            canvas.cuts("licon_poly", *self.gate_contact(device, finger))

        # draw the supply bus and each source and drain column
        canvas.box("met1", *bus)
        li = self.tech.WIDTH["li"] / 2
        for index, net in enumerate(nets):
            # skip the middle of a stack
            if net not in ("OUT", supply):
                continue

            left, right = self.diffusion(index)
            middle = (left + right) / 2
            canvas.box("li", middle - li, bottom, middle + li, top)
            canvas.cuts("licon_diff", left, bottom, right, top)
            if net == "OUT":
                metal = STRAP / 2
                canvas.cuts("mcon", middle - metal, bottom, middle + metal, top)
                canvas.box("met1", middle - metal, bottom, middle + metal, top)
                canvas.cuts("via1", middle - metal, bottom, middle + metal, top)
            else:
                metal = li + mcon.above_enclosure
                canvas.cuts("mcon", middle - metal, bottom, middle + metal, top)
                if device == "nfet":
                    canvas.box("met1", middle - metal, bus[3] - BUS / 2, middle + metal, top)
                else:
                    canvas.box("met1", middle - metal, bottom, middle + metal, bus[1] + BUS / 2)

    def draw_cover(self, canvas):
        """Draw the nitride cut over the poly contacts, the low-threshold implant over every gate and the output plate over every drain."""
        rules = self.tech.THIN
        first, last = self.gate_edges()

        # draw the nitride cut over both rows of poly contacts, past the outer ones by its enclosure
        cuts = []
        for device, fingers in (("nfet", self.nfet_fingers), ("pfet", self.pfet_fingers)):
            for finger in range(fingers):
                cuts += canvas.cut_boxes("licon_poly", *self.gate_contact(device, finger))
        npc = rules["npc_enclosure"]
        left, bottom = min(cut[0] for cut in cuts), min(cut[1] for cut in cuts)
        right, top = max(cut[2] for cut in cuts), max(cut[3] for cut in cuts)
        canvas.box("npc", left - npc, bottom - npc, right + npc, top + npc)

        # draw the low-threshold implant over both rows of gates
        threshold = rules["lvtn_enclosure"]
        top = self.pfet_bottom + self.um["pfet_width"]
        canvas.box("lvtn", first - threshold, -threshold, last + threshold, top + threshold)

        # draw the output plate
        canvas.box("met2", *self.output_plate())

    def draw_bodies(self, canvas):
        """Draw the body taps with their implants and the pFET's n-well."""
        for box, implant in zip(self.body_taps(), ("psdm", "nsdm")):
            for layer in ("tap", "li", "met1"):
                canvas.box(layer, *box)
            canvas.cuts("licon_tap", *box)
            canvas.cuts("mcon", *box)
            left, bottom, right, top = box
            enclosure = self.tech.THIN[f"{implant}_enclosure"]
            canvas.box(implant, left - enclosure, bottom - enclosure, right + enclosure, top + enclosure)
        canvas.box("nwell", *self.nwell())
