"""Clock drive"""

from dataclasses import dataclass

from ..cell import Cell
from ..draw import Canvas
from .body_bias import BodyBias
from .clock_buffer import ClockBuffer
from .gate_row import shifted, snap
from .nonoverlap import Nonoverlap
from .ring_oscillator import RingOscillator

# Space between neighbouring gate rows, over the deep n-well spacing less the rows' own margins
ROW_GAP = 6.0

# Left channel, from the left edge: the PWELL spine (met2), the VIN spine (met4), the PHASE2 and
# PHASE1 columns (met4) and the VSS spine (met1), which touches every row's substrate ring
PWELL_SPINE = (0.3, 1.3)
VIN_SPINE = (1.8, 3.8)
PHASE2_COLUMN = (4.4, 4.9)
PHASE1_COLUMN = (5.4, 5.9)
VSS_SPINE = (6.4, 7.9)

# Where each row's VIN bar (met3) lies above the row's top, and how tall it is
BAR_GAP = 0.5
BAR = 1.5

# The PWELL line (met3) in the channel under the top row, above the middle row's VIN bar
PWELL_LINE = (3.0, 3.8)

# Height of a PWELL stub across a row's rings, above the p+ ring's bottom
STUB = (1.0, 2.0)

# Width of a CLK pin's stub beyond its buffer, on met3
CLOCK_STUB = 2.0

# Band of the met1 ties between the top row's substrate rings, above their feet
TIE = (6.0, 7.0)

# Width of a jog column between the ring and the non-overlap generator, on met4
JOG = 0.5


@dataclass(frozen=True)
class ClockDrive(Cell):
    """The clock drive of the booster: a ring, a non-overlap latch, a clock buffer for each phase and their p-well feed.

    The ring oscillator's loop closes through the non-overlap generator, whose PHASE2 drives the
    ring's IN. Each phase drives a clock buffer, whose output is CLK1 or CLK2. The bias resistor
    feeds every row's isolated p-well from VIN. The cell's ports are those that the pump needs, so
    that another clock drive with the same ports can take its place in the booster.

    The layout stacks three rows from the bottom: the buffer of CLK2, the buffer of CLK1, and the
    ring, the non-overlap generator and the bias resistor side by side. A channel on the left holds
    the spines of PWELL, VIN and VSS and the columns that carry both phases down to the buffers.
    Signals leave their rows on met3 along their own tracks. Each row's VDD straps climb on met2 to a
    VIN bar above the row. CLK1 and CLK2 end on met3 stubs right of their buffers, and VIN and VSS
    on the spines' feet.
    """

    name: str
    bias: BodyBias
    ring: RingOscillator
    nonoverlap: Nonoverlap
    buffer: ClockBuffer
    kit: str = "sky130"

    @property
    def ports(self):
        return ("CLK1", "CLK2", "VIN", "VSS")

    def check(self):
        for field, kind in (("bias", BodyBias), ("ring", RingOscillator), ("nonoverlap", Nonoverlap), ("buffer", ClockBuffer)):
            value = getattr(self, field)
            if not isinstance(value, kind):
                raise ValueError(f"{field}: {type(value).__name__} given where {kind.__name__} is needed")
            if value.kit != self.kit:
                raise ValueError(f"{field}: drawn for kit {value.kit!r}, not {self.kit!r}")

    def children(self):
        return [self.bias, self.ring, self.nonoverlap, self.buffer]

    def subckt(self):
        lines = [
            f".subckt {self.name} {' '.join(self.ports)}",
            f"Xbias VIN PWELL VSS {self.bias.name}",
            f"Xring PHASE2 CLOCK VIN VSS PWELL {self.ring.name}",
            f"Xnonoverlap CLOCK PHASE1 PHASE2 VIN VSS PWELL {self.nonoverlap.name}",
            f"Xbuffer1 PHASE1 CLK1 VIN VSS PWELL {self.buffer.name}",
            f"Xbuffer2 PHASE2 CLK2 VIN VSS PWELL {self.buffer.name}",
            ".ends",
            "",
        ]
        return "\n".join(lines)

    # -- geometry, in um, with the left channel's left edge and the bottom row's foot at the origin

    def placements(self):
        """Each part's origin: {"buffer2", "buffer1", "ring", "nonoverlap", "bias": (x, y)}."""
        grid = self.tech.GRID
        left = VSS_SPINE[1]
        buffer = self.buffer.outline()
        height = buffer[3] - buffer[1]
        places = {
            "buffer2": (left - buffer[0], -buffer[1]),
            "buffer1": (left - buffer[0], height + ROW_GAP - buffer[1]),
        }

        # stand the ring, the generator and the resistor side by side with their inner boxes level
        bottom = 2 * (height + ROW_GAP)
        ring, nonoverlap, bias = self.ring.outline(), self.nonoverlap.outline(), self.bias.outline()
        level = bottom - min(ring[1], nonoverlap[1])
        places["ring"] = (left - ring[0], level)
        start = left + ring[2] - ring[0] + ROW_GAP
        places["nonoverlap"] = (start - nonoverlap[0], level)
        start += nonoverlap[2] - nonoverlap[0] + ROW_GAP
        places["bias"] = (snap(start - bias[0], grid), snap(bottom - bias[1], grid))
        return places

    def part(self, name):
        """A placed part and its origin."""
        cells = {"buffer2": self.buffer, "buffer1": self.buffer, "ring": self.ring, "nonoverlap": self.nonoverlap, "bias": self.bias}
        return cells[name], self.placements()[name]

    def box_of(self, name, box):
        """A box in a part's own coordinates, moved into the drive's."""
        return shifted(box, *self.placements()[name])

    def pin_of(self, name, port):
        """A part's pin box in the drive's coordinates."""
        cell, origin = self.part(name)
        if name == "bias":
            supply, pwell = cell.ends()
            return shifted(supply if port == "SUPPLY" else pwell, *origin)
        return shifted(cell.pins()[port][1], *origin)

    def row_top(self, names):
        """The highest outline top among parts."""
        return max(self.box_of(name, self.part(name)[0].outline())[3] for name in names)

    def bars(self):
        """Each row's VIN bar on met3, above the row: {row name: box}, with the rows' gate rows."""
        rows = {"buffer2": ["buffer2"], "buffer1": ["buffer1"], "top": ["ring", "nonoverlap"]}
        found = {}
        for row, names in rows.items():
            bottom = self.row_top(names) + BAR_GAP
            right = max(self.box_of(name, self.part(name)[0].outline())[2] for name in names)
            found[row] = ((VIN_SPINE[0], bottom, right, bottom + BAR), names)
        return found

    def pwell_line(self):
        """The PWELL line on met3, under the top row and over the middle row's VIN bar."""
        bottom = self.row_top(["buffer1"]) + PWELL_LINE[0]
        right = self.bias_drops()[1][2]
        return PWELL_SPINE[0], bottom, right, bottom - PWELL_LINE[0] + PWELL_LINE[1]

    def bias_drops(self):
        """The met2 drops from the resistor's SUPPLY and PWELL heads down into the channel under it."""
        middle_bar = self.bars()["buffer1"][0]
        drops = []
        for port in ("SUPPLY", "PWELL"):
            left, bottom, right, top = self.pin_of("bias", port)
            drops.append((left, middle_bar[1], right, top))
        return drops

    def clock_stub(self, phase):
        """The met3 stub of CLK1 or CLK2, right of its buffer, which the port labels."""
        name = f"buffer{phase}"
        track = self.pin_of(name, "OUT")
        edge = self.box_of(name, self.buffer.outline())[2]
        return edge, track[1], edge + CLOCK_STUB, track[3]

    def outline(self):
        """The cell's outer edges, um."""
        library_boxes = [self.box_of(name, self.part(name)[0].outline()) for name in self.placements()]
        top = max(box[3] for box, _ in self.bars().values())
        right = max([box[2] for box in library_boxes] + [self.clock_stub(phase)[2] for phase in (1, 2)])
        return 0.0, 0.0, right, max(top, max(box[3] for box in library_boxes))

    def pins(self):
        """Each port's metal and box, um: {port: (metal, (left, bottom, right, top))}."""
        foot = self.tech.WIDTH["met4"] * 4
        return {
            "CLK1": ("met3", self.clock_stub(1)),
            "CLK2": ("met3", self.clock_stub(2)),
            "VIN": ("met4", (VIN_SPINE[0], 0.0, VIN_SPINE[1], foot)),
            "VSS": ("met1", (VSS_SPINE[0], 0.0, VSS_SPINE[1], foot)),
        }

    # -- views

    def draw(self, cell, library):
        canvas = Canvas(cell, library, self.tech)
        places = self.placements()

        # place the rows
        for name in places:
            child, origin = self.part(name)
            canvas.place(child.layout(library), *origin)

        # draw the spines and the phase columns
        top = self.outline()[3]
        rows = ["buffer2", "buffer1", "ring"]
        stubs = {name: self.pwell_stub(name, 0) for name in rows}
        canvas.box("met1", VSS_SPINE[0], 0.0, VSS_SPINE[1], self.row_top(["ring"]))
        canvas.box("met4", VIN_SPINE[0], 0.0, VIN_SPINE[1], self.bars()["top"][0][3])
        canvas.box("met2", PWELL_SPINE[0], stubs["buffer2"][1], PWELL_SPINE[1], stubs["ring"][3])
        phase2 = [self.pin_of("buffer2", "IN"), self.pin_of("ring", "IN"), self.pin_of("nonoverlap", "PHASE2")]
        phase1 = [self.pin_of("buffer1", "IN"), self.pin_of("nonoverlap", "PHASE1")]
        for column, tracks in ((PHASE2_COLUMN, phase2), (PHASE1_COLUMN, phase1)):
            canvas.box("met4", column[0], tracks[0][1], column[1], tracks[-1][3])

            # lead each track left along its own height to the column
            for track in tracks:
                canvas.box("met3", column[0], track[1], track[0], track[3])
                canvas.cuts("via3", column[0], track[1], column[1], track[3])

        # lead each row's PWELL across its rings to the spine
        for name in rows:
            left, bottom, right, stub_top = stubs[name]
            canvas.box("met2", PWELL_SPINE[0], bottom, right, stub_top)
            canvas.cuts("via1", *self.pwell_contact(name, 0))

        # feed each row's VDD straps from a VIN bar above it, and the bars from the VIN spine
        for bar, names in self.bars().values():
            canvas.box("met3", *bar)
            canvas.cuts("via3", VIN_SPINE[0], bar[1], VIN_SPINE[1], bar[3])
            for name in names:
                child, origin = self.part(name)
                for strap in child.supply_straps():
                    left, bottom, right, strap_top = shifted(strap, *origin)
                    canvas.box("met2", left, strap_top - self.tech.TAP_WIDTH, right, bar[3])
                    canvas.cuts("via2", left, bar[1], right, bar[3])

        # join the ring's output to the generator's input with a jog between them
        clock_out, clock_in = self.pin_of("ring", "OUT"), self.pin_of("nonoverlap", "IN")
        gap_left = self.box_of("ring", self.ring.outline())[2]
        gap_right = self.box_of("nonoverlap", self.nonoverlap.outline())[0]
        jog = snap((gap_left + gap_right - JOG) / 2, self.tech.GRID)
        canvas.box("met3", clock_out[2], clock_out[1], jog + JOG, clock_out[3])
        canvas.box("met3", jog, clock_in[1], clock_in[0], clock_in[3])
        canvas.box("met4", jog, clock_in[1], jog + JOG, clock_out[3])
        canvas.cuts("via3", jog, clock_out[1], jog + JOG, clock_out[3])
        canvas.cuts("via3", jog, clock_in[1], jog + JOG, clock_in[3])

        # lead the generator's PWELL out of its right side and down to the PWELL line
        line = self.pwell_line()
        canvas.box("met3", *line)
        canvas.cuts("via2", PWELL_SPINE[0], line[1], PWELL_SPINE[1], line[3])
        left, bottom, right, stub_top = self.pwell_stub("nonoverlap", 1)
        drop = (right - 1.0, line[1], right, stub_top)
        canvas.box("met2", left, bottom, right, stub_top)
        canvas.cuts("via1", *self.pwell_contact("nonoverlap", 1))
        canvas.box("met2", *drop)
        canvas.cuts("via2", drop[0], line[1], drop[2], line[3])

        # bring the resistor's ends down to the middle VIN bar and the PWELL line
        supply, pwell = self.bias_drops()
        middle_bar = self.bars()["buffer1"][0]
        straps = [shifted(strap, *self.placements()["buffer1"]) for strap in self.buffer.supply_straps()]
        for drop, target in ((supply, middle_bar), (pwell, line)):
            head = self.pin_of("bias", "SUPPLY" if drop is supply else "PWELL")
            canvas.box("met2", drop[0], target[1], drop[2], drop[3])
            canvas.cuts("via1", *head)

            # land on the bar through a strap's own cuts where the drop meets a strap
            if target is middle_bar and any(strap[0] < drop[2] and drop[0] < strap[2] for strap in straps):
                continue
            canvas.cuts("via2", drop[0], target[1], drop[2], target[3])

        # tie the top row's substrate rings together, from the ring's, which the VSS spine touches
        tap = self.tech.TAP_WIDTH
        for first, second in (("ring", "nonoverlap"), ("nonoverlap", "bias")):
            left = self.box_of(first, self.part(first)[0].outline())
            right = self.box_of(second, self.part(second)[0].outline())
            bottom = max(left[1], right[1]) + TIE[0]
            canvas.box("met1", left[2] - tap, bottom, right[0] + tap, bottom - TIE[0] + TIE[1])

        # lead each buffer's output out of its right side
        for phase in (1, 2):
            track = self.pin_of(f"buffer{phase}", "OUT")
            stub = self.clock_stub(phase)
            canvas.box("met3", track[2], track[1], stub[2], track[3])

        # label the ports
        for port, (metal, box) in self.pins().items():
            canvas.label(metal, port, *box)

    def pwell_stub(self, name, side):
        """A met2 stub from a row's p+ ring side out across its rings, left (0) or right (1)."""
        child, origin = self.part(name)
        left, bottom, right, top = shifted(child.well_side(side), *origin)
        outline = self.box_of(name, child.outline())
        low, high = bottom + STUB[0], bottom + STUB[1]
        if side == 0:
            return PWELL_SPINE[0], low, right, high
        return left, low, outline[2] + 1.5, high

    def pwell_contact(self, name, side):
        """Where a PWELL stub meets its p+ ring side."""
        child, origin = self.part(name)
        left, bottom, right, top = shifted(child.well_side(side), *origin)
        stub = self.pwell_stub(name, side)
        return left, stub[1], right, stub[3]
