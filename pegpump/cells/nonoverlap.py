"""Two-phase non-overlap generator"""

from dataclasses import dataclass

from .gate_row import Gate, GateRow
from .inverter import Inverter
from .nor import Nor


@dataclass(frozen=True)
class Nonoverlap(GateRow):
    """Two clock phases from one clock, in one isolated p-well.

    An inverter turns IN into INB, and a pair of the same inverter delays IN by two stages into
    DELAY2, through DELAY1. Two NORs are cross-coupled, PHASE1 = NOR(DELAY2, PHASE2) and
    PHASE2 = NOR(INB, PHASE1), so that a rising phase waits for the other to fall. At VIN 0.30 V
    that wait is partial, and in the booster the phases overlap at tt_hot, ff and ff_hot. PHASE2
    drives the ring oscillator, whose loop closes through this latch. The pair matches the delay
    that INB and the slower rise of PHASE2 add to the other side, so that both phases stay high
    for about the same time. The gates stand from the left in that order, and the layout is a
    `GateRow`.
    """

    name: str
    inverter: Inverter
    nor: Nor
    kit: str = "sky130"

    @property
    def ports(self):
        return ("IN", "PHASE1", "PHASE2", "VDD", "VSS", "PWELL")

    def check(self):
        for field, kind in (("inverter", Inverter), ("nor", Nor)):
            value = getattr(self, field)
            if not isinstance(value, kind):
                raise ValueError(f"{field}: {type(value).__name__} given where {kind.__name__} is needed")
        self.check_gates()

    def gates(self):
        return [
            Gate(self.inverter, {"IN": "IN", "OUT": "INB"}),
            Gate(self.inverter, {"IN": "IN", "OUT": "DELAY1"}),
            Gate(self.inverter, {"IN": "DELAY1", "OUT": "DELAY2"}),
            Gate(self.nor, {"A": "DELAY2", "B": "PHASE2", "OUT": "PHASE1"}),
            Gate(self.nor, {"A": "INB", "B": "PHASE1", "OUT": "PHASE2"}),
        ]
