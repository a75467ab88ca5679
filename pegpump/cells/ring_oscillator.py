"""Ring oscillator"""

from dataclasses import dataclass

from .gate_row import Gate, GateRow
from .inverter import Inverter

# Stages of the ring, odd so that the loop inverts
STAGES = 3


@dataclass(frozen=True)
class RingOscillator(GateRow):
    """Three copies of one inverter in a line, in one isolated p-well, whose loop closes outside.

    IN drives the first inverter and the third drives OUT, through the nodes N1 and N2. The ring's
    loop closes through the non-overlap generator, whose PHASE2 drives IN, so that the ring waits for
    the generator's latch. At ff_hot with VIN 0.27 V it no longer does, and the loop runs at a small
    swing. The layout is a `GateRow`.
    """

    name: str
    inverter: Inverter
    kit: str = "sky130"

    @property
    def ports(self):
        return ("IN", "OUT", "VDD", "VSS", "PWELL")

    def check(self):
        if not isinstance(self.inverter, Inverter):
            raise ValueError(f"inverter: {type(self.inverter).__name__} given where Inverter is needed")
        self.check_gates()

    def nodes(self):
        """The ring's nodes from IN to OUT, the input of each inverter in turn and the last output."""
        return ["IN"] + [f"N{index}" for index in range(1, STAGES)] + ["OUT"]

    def gates(self):
        nodes = self.nodes()
        return [Gate(self.inverter, {"IN": nodes[index], "OUT": nodes[index + 1]}) for index in range(STAGES)]
