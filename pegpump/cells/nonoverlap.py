"""Two-phase non-overlap generator"""

from dataclasses import dataclass

from .gate_row import Gate, GateRow
from .inverter import Inverter
from .nor import Nor


@dataclass(frozen=True)
class Nonoverlap(GateRow):
    """Two clock phases from one clock, never high together, in one isolated p-well.

    An inverter turns IN into INB. Two NORs are cross-coupled, PHASE1 = NOR(IN, PHASE2) and
    PHASE2 = NOR(INB, PHASE1), so that each phase rises only once the other has fallen. The gates
    stand from the left in that order, and the layout is a `GateRow`.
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
            Gate(self.nor, {"A": "IN", "B": "PHASE2", "OUT": "PHASE1"}),
            Gate(self.nor, {"A": "INB", "B": "PHASE1", "OUT": "PHASE2"}),
        ]
