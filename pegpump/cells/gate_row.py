"""Row of gates in an isolated p-well"""

from dataclasses import dataclass
from functools import cached_property

from ..cell import Cell
from ..draw import Canvas
from ..units import um
from .dnw_ring import DnwRing
from .tap_ring import TapRing

# Net of each supply port of a gate. The gates' n-wells lie over the deep n-well, which sits at VDD.
SUPPLIES = {"VDD": "VDD", "VSS": "VSS", "PWELL": "PWELL", "NWELL": "VDD"}

# Space from a gate's outline to metal in a gap, over the wide-metal spacing of 0.28 um
CLEAR = 0.3

# Width of a met2 column and of a met3 track, and the space beside each
COLUMN = 0.4
COLUMN_GAP = 0.3
TRACK = 0.4
TRACK_GAP = 0.3

# Shortest track, over met3's least area
TRACK_LENGTH = 1.0

# Least height of a via pad, where a column meets a met1 input or a strap meets a VSS bus. Keeping
# the VSS pad low holds the strap clear of a wide output plate above the bus.
PAD = 0.4

# Where a tap column's cuts start above the p+ ring that it stands on, clear of the ring's own cuts
TAP_CUTS = 0.2

# Spacing of separate p+ implants (psdm.1)
IMPLANT_SPACING = 0.38

# Space from the p+ ring to the gates' outlines beside them, so that each gate's n-well clears the ring's
SIDE = 0.7

# Height of the VDD rail above the gates
RAIL = 1.0

# Widest piece of a strap, under the 3 um at which metal counts as wide, and the space between pieces
PIECE = 2.0
PIECE_GAP = 0.3

# Space from the deep n-well ring to the substrate ring
SUBSTRATE_GAP = 0.4


@dataclass(frozen=True)
class Gate:
    """One gate of a row: a primitive cell and the net on each of its signal ports."""

    cell: Cell
    nets: dict

    def connections(self):
        """The net on each of the cell's ports, in the ports' order."""
        return [SUPPLIES[port] if port in SUPPLIES else self.nets[port] for port in self.cell.ports]


@dataclass(frozen=True)
class Lead:
    """A signal pin led out of its gate to a column in the gap beside it."""

    net: str
    metal: str
    box: tuple
    column: tuple


class GateRow(Cell):
    """Gates side by side in one isolated p-well, joined on metal, with the rings round them.

    A subclass lists its gates with `gates()`. Each gate is a primitive cell whose `pins()` gives the
    box of every port, with its p+ strip (PWELL) and ground bus (VSS) along its bottom and its supply
    bus (VDD) and n+ strip (NWELL) along its top, as `Inverter` draws them.

    The gates stand in a row inside a `DnwRing`, with their p+ strips level. A met1 band joins the
    strips to the ring's p+ ring, PWELL. Met1 straps run up from each gate's VDD bus and n+ strip to a
    VDD rail over the row, and met2 straps join the rail to the ring's n+ ring, so the deep n-well and
    every gate's n-well sit at VDD. A p+ substrate ring encloses the deep n-well ring, and met2 straps
    join it to each gate's VSS bus.

    Signal nets run on met3 tracks above the gates, one track a net. A gate's met2 pins, and its met1
    pins that reach its right edge, leave by its right side, and its other met1 pins by its left side.
    Each leads to a met2 column in the gap there, one column a net, and each column climbs to its
    net's track. A p+ tap column stands in each gap between gates, so that no nFET lies further than
    the latch-up rule allows from a tap.
    """

    def gates(self):
        """The gates from left to right."""
        raise NotImplementedError

    def check_gates(self):
        """Check that the gates suit the kit, that each cell name stands for one cell, and that the row can be wired."""
        cells = {}
        for gate in self.gates():
            if gate.cell.kit != self.kit:
                raise ValueError(f"{gate.cell.name}: drawn for kit {gate.cell.kit!r}, not {self.kit!r}")
            if cells.setdefault(gate.cell.name, gate.cell) != gate.cell:
                raise ValueError(f"{gate.cell.name}: two different gates share this name")

        # work out the placement now, so that leads that would cross refuse the object
        self.plan

    def children(self):
        cells = {}
        for gate in self.gates():
            cells.setdefault(gate.cell.name, gate.cell)
        return list(cells.values())

    def subckt(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for index, gate in enumerate(self.gates()):
            lines.append(f"X{index + 1} {' '.join(gate.connections())} {gate.cell.name}")
        lines += [".ends", ""]
        return "\n".join(lines)

    # -- geometry, in um, with the p+ ring's inner box's lower left corner at the origin

    @cached_property
    def plan(self):
        """Where everything of the row lies, worked out once."""
        return Plan(self)

    def outline(self):
        """The cell's outer edges, um: the substrate ring's outer edge."""
        ring, (x, y) = self.plan.substrate
        return shifted(ring.outline(), x, y)

    def pins(self):
        """Each port's metal and box, um, as the layout labels it: {port: (metal, (left, bottom, right, top))}."""
        plan = self.plan
        ring = plan.dnw_ring.rings()[0][0]
        substrate, (x, y) = plan.substrate
        boxes = {
            "VDD": ("met1", plan.rail),
            "VSS": ("met1", shifted(substrate.sides()[2], x, y)),
            "PWELL": ("met1", ring.sides()[2]),
        }
        return {port: boxes.get(port) or ("met3", plan.tracks[port]) for port in self.ports}

    def supply_straps(self):
        """The met2 straps from the VDD rail up to the n+ ring's top, one or more above each gate."""
        plan = self.plan
        ring, (_, y) = plan.dnw_ring.rings()[1]
        ring_top = ring.outline()[3] + y
        straps = []
        for pins in plan.pins:
            left, _, right, _ = pins["VDD"][1]
            straps += [(start, plan.rail[1], end, ring_top) for start, end in plan.pieces(left, right)]
        return straps

    def well_side(self, side):
        """The p+ ring's left (0) or right (1) side, which carries PWELL on met1."""
        ring = self.plan.dnw_ring.rings()[0][0]
        return ring.sides()[side]

    # -- views

    def draw(self, cell, library):
        canvas = Canvas(cell, library, self.tech)
        plan = self.plan
        tap = self.tech.TAP_WIDTH

        # place the deep n-well ring, the gates and the substrate ring
        canvas.place(plan.dnw_ring.layout(library), 0.0, 0.0)
        for gate, (x, y) in zip(plan.gates, plan.origins):
            canvas.place(gate.cell.layout(library), x, y)
        substrate, (x, y) = plan.substrate
        canvas.place(substrate.layout(library), x, y)

        # join the p+ strips to the p+ ring
        strip_top = min(pins["PWELL"][1][3] for pins in plan.pins)
        canvas.box("met1", 0.0, 0.0, plan.width, strip_top)

        # draw the tap columns on li, with met1 only in the strips' band, since leads cross them on met1
        implant = self.tech.THIN["psdm_enclosure"]
        for left, bottom, right, top in plan.taps:
            canvas.box("tap", left, bottom, right, top)
            canvas.box("li", left, bottom, right, top)
            canvas.box("psdm", left - implant, bottom, right + implant, top + implant)
            canvas.cuts("licon_tap", left, bottom + TAP_CUTS, right, top)
            canvas.cuts("mcon", left, bottom + TAP_CUTS, right, strip_top)

        # join neighbouring VSS buses where they lie level
        for first, second in zip(plan.pins, plan.pins[1:]):
            first_bus, second_bus = first["VSS"][1], second["VSS"][1]
            bottom, top = max(first_bus[1], second_bus[1]), min(first_bus[3], second_bus[3])
            if top - bottom >= self.tech.WIDTH["met1"]:
                canvas.box("met1", first_bus[2], bottom, second_bus[0], top)

        # strap each VSS bus down to the substrate ring
        ring_bottom = self.outline()[1]
        for pins in plan.pins:
            left, bottom, right, top = pins["VSS"][1]
            pad = min(top, bottom + PAD)
            for start, end in plan.pieces(left, right):
                canvas.box("met2", start, ring_bottom, end, pad)
                canvas.cuts("via1", start, bottom, end, pad)
                canvas.cuts("via1", start, ring_bottom, end, ring_bottom + tap)

        # strap each VDD bus and n+ strip up to the rail
        rail = plan.rail
        canvas.box("met1", *rail)
        for pins in plan.pins:
            supply, strip = pins["VDD"][1], pins["NWELL"][1]
            straps = [supply] if (strip[0], strip[2]) == (supply[0], supply[2]) else [supply, strip]
            for left, bottom, right, _ in straps:
                for start, end in plan.pieces(left, right):
                    canvas.box("met1", start, bottom, end, rail[3])

        # join the rail to the n+ ring above each gate
        for left, bottom, right, top in self.supply_straps():
            canvas.box("met2", left, bottom, right, top)
            canvas.cuts("via1", left, bottom, right, rail[3])
            canvas.cuts("via1", left, top - tap, right, top)

        # lead each signal pin to its column, climbing to met2 where it starts on met1
        for lead in plan.leads:
            canvas.box(lead.metal, *lead.box)
            if lead.metal == "met1":
                _, _, left, right = lead.column
                canvas.cuts("via1", left, lead.box[1], right, lead.box[3])

        # draw each column up to its net's track, and the tracks
        for column in plan.columns:
            _, net, left, right = column
            track = plan.tracks[net]
            canvas.box("met2", left, plan.column_bottom(column), right, track[3])
            canvas.cuts("via2", left, track[1], right, track[3])
        for track in plan.tracks.values():
            canvas.box("met3", *track)

        # label the ports
        for port, (metal, box) in self.pins().items():
            canvas.label(metal, port, *box)


class Plan:
    """The placement and wiring of a gate row, in um in the row's coordinates."""

    def __init__(self, row):
        self.row = row
        self.tech = row.tech
        self.gates = row.gates()
        outlines = [gate.cell.outline() for gate in self.gates]
        own_pins = [gate.cell.pins() for gate in self.gates]

        # find the gap that each signal pin leaves into, where gap i lies left of gate i
        exits = {}
        for index, (gate, pins, outline) in enumerate(zip(self.gates, own_pins, outlines)):
            for port, (metal, box) in pins.items():
                if port not in SUPPLIES:
                    gap = index + 1 if leaves_right(metal, box, outline) else index
                    exits.setdefault(gap, []).append((index, gate.nets[port], metal, box))

        # give each gap one column a net, from the left: the gate on the left's met2 then met1 leads,
        # then the gate on the right's met1 then met2 leads, so that no met2 lead crosses a column
        def order(found, gap):
            index, _, metal, _ = found
            return index, (metal == "met1") == (index < gap)

        gap_nets = []
        for gap in range(len(self.gates) + 1):
            nets = []
            for _, net, _, _ in sorted(exits.get(gap, []), key=lambda found: order(found, gap)):
                if net not in nets:
                    nets.append(net)
            gap_nets.append(nets)

        # size each gap for its columns, and between gates for the n-well spacing and a p+ tap column
        implant = self.tech.THIN["psdm_enclosure"]
        between = max(self.tech.WELL["nwell_spacing"], self.tech.TAP_WIDTH + 2 * (implant + IMPLANT_SPACING))
        widths = []
        for gap, nets in enumerate(gap_nets):
            width = 2 * CLEAR + len(nets) * COLUMN + max(len(nets) - 1, 0) * COLUMN_GAP
            least = SIDE if gap in (0, len(self.gates)) else between
            widths.append(snap(max(width, least), self.tech.GRID))

        # stand the gates side by side with their p+ strips level, their implants clear of the ring's
        strips = [pins["PWELL"][1] for pins in own_pins]
        level = max(strip[1] - outline[1] for strip, outline in zip(strips, outlines)) + implant + IMPLANT_SPACING
        grid = self.tech.GRID
        self.origins, self.columns, cursor = [], [], 0.0
        for gap, nets in enumerate(gap_nets):
            for index, net in enumerate(nets):
                left = snap(cursor + CLEAR + index * (COLUMN + COLUMN_GAP), grid)
                self.columns.append((gap, net, left, left + COLUMN))
            cursor = snap(cursor + widths[gap], grid)
            if gap < len(self.gates):
                outline = outlines[gap]
                self.origins.append((snap(cursor - outline[0], grid), snap(level - strips[gap][1], grid)))
                cursor = snap(cursor + outline[2] - outline[0], grid)
        self.width = cursor
        self.pins = [
            {port: (metal, shifted(box, x, y)) for port, (metal, box) in pins.items()}
            for pins, (x, y) in zip(own_pins, self.origins)
        ]

        # stand a p+ tap column in the middle of each gap between gates, from the p+ ring up to the
        # tallest gate's top, since a tall nFET's top lies further than the latch-up rule's 15 um from its strip
        top = max(outline[3] + y for outline, (_, y) in zip(outlines, self.origins))
        self.taps = []
        for gap in range(1, len(self.gates)):
            start = self.origins[gap - 1][0] + outlines[gap - 1][2]
            left = snap(start + (widths[gap] - self.tech.TAP_WIDTH) / 2, grid, down=True)
            self.taps.append((left, 0.0, left + self.tech.TAP_WIDTH, top))

        # lay the VDD rail over the tallest gate and one track a net from the rail's bottom up
        self.rail = (CLEAR, top + CLEAR, self.width - CLEAR, top + CLEAR + RAIL)
        self.tracks = {}
        for column in self.columns:
            net, left, right = column[1:]
            found = self.tracks.get(net)
            if found:
                self.tracks[net] = (min(found[0], left), found[1], max(found[2], right), found[3])
            else:
                bottom = self.rail[1] + len(self.tracks) * (TRACK + TRACK_GAP)
                self.tracks[net] = (left, bottom, right, bottom + TRACK)
        for net, (left, bottom, right, track_top) in self.tracks.items():
            if right - left < TRACK_LENGTH:
                left, right = (left, left + TRACK_LENGTH) if left + TRACK_LENGTH <= self.rail[2] else (right - TRACK_LENGTH, right)
            self.tracks[net] = (left, bottom, right, track_top)
        self.height = max([self.rail[3]] + [track[3] for track in self.tracks.values()]) + CLEAR

        # lead each signal pin to its column
        places = {column[:2]: column for column in self.columns}
        self.leads = []
        for gap, found in exits.items():
            for index, net, metal, box in found:
                column = places[(gap, net)]
                left, bottom, right, top = shifted(box, *self.origins[index])
                if metal == "met1":
                    middle = (bottom + top) / 2
                    bottom = min(bottom, snap(middle - PAD / 2, self.tech.GRID))
                    top = max(top, snap(middle + PAD / 2, self.tech.GRID))
                else:
                    bottom = top - PAD
                if gap == index:
                    self.leads.append(Lead(net, metal, (column[2], bottom, left, top), column))
                else:
                    self.leads.append(Lead(net, metal, (right, bottom, column[3], top), column))
        self.bottoms = {}
        for lead in self.leads:
            self.bottoms[lead.column] = min(self.bottoms.get(lead.column, lead.box[1]), lead.box[1])
        self.check_leads()

        # draw the rings round the inner box
        self.dnw_ring = DnwRing(
            name=f"{row.name}_dnw", inner_width=self.width * um, inner_height=self.height * um, kit=row.kit
        )
        left, bottom, right, top = self.dnw_ring.outline()
        ring = TapRing(
            name=f"{row.name}_substrate",
            inner_width=(right - left + 2 * SUBSTRATE_GAP) * um,
            inner_height=(top - bottom + 2 * SUBSTRATE_GAP) * um,
            kit=row.kit,
        )
        self.substrate = ring, (left - SUBSTRATE_GAP, bottom - SUBSTRATE_GAP)

    def check_leads(self):
        """Refuse leads or columns of different nets that would touch on one metal, gap by gap."""
        spacing = self.tech.SPACING
        gaps = {}
        for lead in self.leads:
            gaps.setdefault(lead.column[0], []).append((lead.metal, lead.net, lead.box))
        for column in self.columns:
            gap, net, left, right = column
            gaps.setdefault(gap, []).append(("met2", net, (left, self.column_bottom(column), right, self.tracks[net][3])))
        for shapes in gaps.values():
            for index, (metal, net, box) in enumerate(shapes):
                for other_metal, other_net, other in shapes[index + 1:]:
                    if metal == other_metal and net != other_net and near(box, other, spacing[metal]):
                        raise ValueError(f"{self.row.name}: the leads of {net} and {other_net} cross on {metal}")

    def column_bottom(self, column):
        """The bottom of a column, at its lowest lead."""
        return self.bottoms[column]

    def pieces(self, left, right):
        """A strap across `left` to `right`, cut into pieces no wider than PIECE."""
        count = int((right - left + PIECE_GAP) / (PIECE + PIECE_GAP) - 1e-9) + 1
        width = snap((right - left - (count - 1) * PIECE_GAP) / count, self.tech.GRID, down=True)
        return [(left + index * (width + PIECE_GAP), left + index * (width + PIECE_GAP) + width) for index in range(count)]


def leaves_right(metal, box, outline):
    """Whether a signal pin leaves its gate by the right: a met2 plate, or a met1 bus that reaches the right edge."""
    return metal != "met1" or box[2] >= outline[2] - 1e-6


def shifted(box, x, y):
    """A box moved by (x, y)."""
    left, bottom, right, top = box
    return left + x, bottom + y, right + x, top + y


def snap(microns, grid, down=False):
    """A length on the grid, to the nearest point or down."""
    steps = microns / grid
    return (int(steps + 1e-6) if down else round(steps)) * grid


def near(first, second, spacing):
    """Whether two boxes come closer than `spacing`."""
    return (
        first[0] < second[2] + spacing
        and second[0] < first[2] + spacing
        and first[1] < second[3] + spacing
        and second[1] < first[3] + spacing
    )
