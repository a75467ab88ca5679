"""Clock buffer"""

from dataclasses import dataclass

from .gate_row import Gate, GateRow
from .inverter import Inverter


@dataclass(frozen=True)
class ClockBuffer(GateRow):
    """A chain of inverter stages in one isolated p-well, each stage driving the next.

    Stage i is `copies[i]` instances of `inverters[i]` side by side, all on the same input and output,
    so that a large stage is many small inverters rather than one with a multiplier. The first stage
    takes IN, the last drives OUT, and the nodes between them are N1, N2 and so on. The layout is a
    `GateRow`.
    """

    name: str
    inverters: tuple
    copies: tuple
    kit: str = "sky130"

    @property
    def ports(self):
        return ("IN", "OUT", "VDD", "VSS", "PWELL")

    def check(self):
        # check the stage lists
        for field in ("inverters", "copies"):
            value = getattr(self, field)
            if not isinstance(value, tuple):
                raise ValueError(f"{field}: give a tuple with one entry a stage, not a {type(value).__name__}")
            if not value:
                raise ValueError(f"{field}: the buffer needs at least one stage")
        if len(self.inverters) != len(self.copies):
            raise ValueError(f"copies: {len(self.copies)} entries for {len(self.inverters)} stages")

        # check each stage's inverter and count
        for stage, inverter in enumerate(self.inverters):
            if not isinstance(inverter, Inverter):
                raise ValueError(f"inverters: stage {stage + 1} has {type(inverter).__name__} given where Inverter is needed")
        for stage, copies in enumerate(self.copies):
            if isinstance(copies, bool) or not isinstance(copies, int) or copies < 1:
                raise ValueError(f"copies: stage {stage + 1} has {copies!r}, not a whole number of at least 1")
        self.check_gates()

    def node(self, stage):
        """The input of a stage, counted from 0, where the stage after the last is OUT."""
        if stage == 0:
            return "IN"
        if stage == len(self.inverters):
            return "OUT"
        return f"N{stage}"

    def gates(self):
        gates = []
        for stage, (inverter, copies) in enumerate(zip(self.inverters, self.copies)):
            nets = {"IN": self.node(stage), "OUT": self.node(stage + 1)}
            gates += [Gate(inverter, nets) for _ in range(copies)]
        return gates
