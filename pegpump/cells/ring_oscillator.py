"""Ring oscillator"""

from dataclasses import dataclass

from .gate_row import Gate, GateRow
from .inverter import Inverter

# Stages of the ring, odd so that the loop inverts
STAGES = 3


@dataclass(frozen=True)
class RingOscillator(GateRow):
    """Three copies of one inverter in a loop, in one isolated p-well.

    Each inverter drives the next, and the last drives the first. OUT is the node from the last
    inverter to the first, and the other two nodes are N1 and N2. The layout is a `GateRow`.
    """

    name: str
    inverter: Inverter
    kit: str = "sky130"

    @property
    def ports(self):
        return ("OUT", "VDD", "VSS", "PWELL")

    def check(self):
        if not isinstance(self.inverter, Inverter):
            raise ValueError(f"inverter: {type(self.inverter).__name__} given where Inverter is needed")
        self.check_gates()

    def nodes(self):
        """The ring's nodes, the input of each inverter in turn."""
        return ["OUT"] + [f"N{index}" for index in range(1, STAGES)]

    def gates(self):
        nodes = self.nodes()
        return [Gate(self.inverter, {"IN": nodes[index], "OUT": nodes[(index + 1) % STAGES]}) for index in range(STAGES)]
