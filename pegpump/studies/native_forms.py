"""Native clock circuits"""

# The forms of the third clock drive in the booster architecture, section Clock drive, as study
# subcircuits of kit devices. Every transistor is a native nFET, every capacitor a MIM capacitor, and
# no subcircuit of our own carries m=. The study writes each form's netlist with `netlist`.

import math
from dataclasses import dataclass, replace

from .. import catalogue
from ..cell import finger_junctions, subcircuits
from ..tech import sky130

# Native devices that the forms may use
DEVICES = ("nfet_05v0_nvt", "nfet_03v3_nvt")

# Length of a finger's source or drain, um
DIFFUSION = sky130.NATIVE["source_drain"]

# MIM model and its edge term, um, as the kit's capacitance formula takes it
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_EDGE = 0.15

# MIM capacitance per um2 at the typical corner, F
MIM_DENSITY = 2e-15


@dataclass(frozen=True)
class Fet:
    """A native nFET of `fingers` fingers, each `width` um wide, at a gate length of `length` um."""

    device: str
    width: float
    length: float
    fingers: int = 1

    def __post_init__(self):
        if self.device not in DEVICES:
            raise ValueError(f"device: {self.device!r} is not a native nFET; choose one of {', '.join(DEVICES)}")
        kit = sky130.DEVICES[self.device]
        if not kit.length_min <= self.length <= kit.length_max:
            raise ValueError(f"length: {self.length:g} um is outside {kit.length_min:g} to {kit.length_max:g} um for {self.device}")
        if not kit.width_min <= self.width <= kit.width_max:
            raise ValueError(f"width: {self.width:g} um is outside {kit.width_min:g} to {kit.width_max:g} um for {self.device}")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise ValueError(f"fingers: {self.fingers!r} is not a whole number of at least 1")

    @property
    def total(self):
        """Width of all fingers, um."""
        return self.width * self.fingers

    def lines(self, name, drain, gate, source, body="VSS"):
        """Device lines, one a finger, fingers alternating source and drain from the left."""
        lines = []
        for finger in range(self.fingers):
            (area_d, perimeter_d), (area_s, perimeter_s) = finger_junctions(self.fingers, finger, self.width, DIFFUSION)
            ends = (drain, source) if finger % 2 == 0 else (source, drain)
            lines.append(
                f"{name}{'' if self.fingers == 1 else f'_{finger + 1}'} {ends[0]} {gate} {ends[1]} {body} "
                f"sky130_fd_pr__{self.device} w={self.width:g} l={self.length:g} "
                f"ad={area_d:.4g} as={area_s:.4g} pd={perimeter_d:.4g} ps={perimeter_s:.4g}"
            )
        return lines


def mim_units(side):
    """The units a side of a square MIM capacitor of `side` um, and each unit's side, within the kit's range."""
    kit = sky130.DEVICES["cap_mim_m3_1"]
    if not kit.length_min <= side:
        raise ValueError(f"side: {side:g} um is under the kit's {kit.length_min:g} um")
    count = math.ceil(side / kit.length_max)
    return count, round(side / count / sky130.GRID) * sky130.GRID


def mim(name, top, bottom, side):
    """A square MIM capacitor of `side` um, drawn as a square array of equal units where it is larger than the kit allows."""
    count, unit = mim_units(side)
    if count == 1:
        return f"{name} {top} {bottom} {MIM} w={side:g} l={side:g}"
    return "\n".join(f"{name}_{index + 1} {top} {bottom} {MIM} w={unit:g} l={unit:g}" for index in range(count * count))


def mim_capacitance(side):
    """A square MIM capacitor's typical capacitance, F, with each unit's edge term."""
    count, unit = mim_units(side)
    return count * count * MIM_DENSITY * (unit + MIM_EDGE) ** 2


def block(name, ports, lines):
    """A .subckt block."""
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, ".ends", ""])


def stack(prefix, device, top, bottom, count, tag):
    """Loads in series from `top` to `bottom`, each with its gate on its own source."""
    nodes = [top] + [f"{tag}{index}" for index in range(1, count)] + [bottom]
    lines = []
    for index in range(count):
        lines += device.lines(f"{prefix}{index + 1}", nodes[index], nodes[index + 1], nodes[index + 1])
    return lines


@dataclass(frozen=True)
class SingleStage:
    """An inverter of a native pull-down under a stack of depletion loads, each gate on its own source."""

    name: str
    pull_down: Fet
    load: Fet
    stack: int = 1
    node: float = 0.0

    ports = ("IN", "OUT", "VDD", "VSS")

    def subckt(self, extra=0.0):
        """The stage's subcircuit; `extra` um widens its output capacitor."""
        lines = ["* pull-down and load"]
        lines += self.pull_down.lines("XD", "OUT", "IN", "VSS")
        lines += stack("XL", self.load, "VDD", "OUT", self.stack, "L")
        if self.node + extra > 0:
            lines += ["* output capacitor", mim("XC", "OUT", "VSS", self.node + extra)]
        return block(self.name + ("_start" if extra else ""), self.ports, lines)

    def transistors(self):
        return self.pull_down.fingers + self.stack * self.load.fingers


@dataclass(frozen=True)
class PairStage:
    """A differential stage whose OUTP follows INP and OUTN follows INN.

    Each output has a native pull-down driven by the other input. The optional parts are a
    cross-coupled pull-down driven by the other output, a follower of nfet_03v3_nvt driven by the
    in-phase input, a bootstrapped pull-up of nfet_05v0_nvt whose gate G is charged from the in-phase
    input through an nfet_03v3_nvt with its gate on VDD and lifted by a capacitor from G to the output,
    a keeper of depletion loads in series, and a capacitor to VSS.
    """

    name: str
    pull_down: Fet
    cross: Fet | None = None
    follower: Fet | None = None
    pull_up: Fet | None = None
    isolation: Fet | None = None
    boot: float = 0.0
    keeper: Fet | None = None
    stack: int = 1
    node: float = 0.0

    ports = ("INP", "INN", "OUTP", "OUTN", "VDD", "VSS")

    def __post_init__(self):
        if (self.pull_up is None) != (self.isolation is None):
            raise ValueError("pull_up and isolation: a bootstrapped pull-up needs both")

    def subckt(self, extra=0.0):
        """The stage's subcircuit; `extra` um widens the capacitor of OUTP alone."""
        lines = []
        for side, other in (("P", "N"), ("N", "P")):
            out, same, opposite, gate = f"OUT{side}", f"IN{side}", f"IN{other}", f"G{side}"
            lines += [f"* output {out}"]
            lines += self.pull_down.lines(f"XD{side}", out, opposite, "VSS")
            if self.cross:
                lines += self.cross.lines(f"XX{side}", out, f"OUT{other}", "VSS")
            if self.follower:
                lines += self.follower.lines(f"XF{side}", "VDD", same, out)
            if self.pull_up:
                lines += self.pull_up.lines(f"XU{side}", "VDD", gate, out)
                lines += self.isolation.lines(f"XI{side}", same, "VDD", gate)
                if self.boot > 0:
                    lines += [mim(f"XB{side}", gate, out, self.boot)]
            if self.keeper:
                lines += stack(f"XK{side}", self.keeper, "VDD", out, self.stack, f"K{side}")
            side_node = self.node + (extra if side == "P" else 0.0)
            if side_node > 0:
                lines += [mim(f"XC{side}", out, "VSS", side_node)]
        return block(self.name + ("_start" if extra else ""), self.ports, lines)

    def transistors(self):
        per_side = self.pull_down.fingers
        for part in (self.cross, self.follower, self.pull_up, self.isolation):
            per_side += part.fingers if part else 0
        per_side += self.stack * self.keeper.fingers if self.keeper else 0
        return 2 * per_side


@dataclass(frozen=True)
class Ring:
    """Three or five stages in a loop, the first with its output capacitor widened by `start` um.

    A pair ring closes with its wires crossed, OUTP of the last stage into INN of the first, so that
    its stages, which each keep their sense, make one inversion. A single ring of inverters closes
    straight. The widened capacitor makes the first stage a little slower than the rest, so that the
    ring never rests on its balanced point from rest.
    """

    name: str
    stage: object
    stages: int = 3
    start: float = 0.5

    def __post_init__(self):
        if self.stages not in (3, 5):
            raise ValueError(f"stages: {self.stages!r} is neither 3 nor 5")

    @property
    def pair(self):
        return isinstance(self.stage, PairStage)

    @property
    def ports(self):
        return ("OUTP", "OUTN", "VDD", "VSS") if self.pair else ("OUT", "VDD", "VSS")

    def blocks(self):
        """The stage subcircuits and the ring's own."""
        lines = []
        for index in range(self.stages):
            name = self.stage.name + ("_start" if index == 0 else "")
            last = index == self.stages - 1
            if self.pair:
                source = ("OUTN", "OUTP") if index == 0 else (f"P{index}", f"N{index}")
                target = ("OUTP", "OUTN") if last else (f"P{index + 1}", f"N{index + 1}")
                lines.append(f"X{index + 1} {source[0]} {source[1]} {target[0]} {target[1]} VDD VSS {name}")
            else:
                source = "OUT" if index == 0 else f"N{index}"
                target = "OUT" if last else f"N{index + 1}"
                lines.append(f"X{index + 1} {source} {target} VDD VSS {name}")
        return [self.stage.subckt(), self.stage.subckt(self.start), block(self.name, self.ports, lines)]

    def transistors(self):
        return self.stages * self.stage.transistors()


# The three forms of three stages, each recorded with its loop check and its runs

NVT5 = "nfet_05v0_nvt"
NVT3 = "nfet_03v3_nvt"

# Form 1: single-ended inverters of a native pull-down of 16 um at 2 um under one depletion load
# of 0.42 um at 0.5 um, the form with the highest gain at ff_hot of the transfer sweeps, each output
# on 1.2 pF for about 2 MHz at tt
FORM_1 = Ring(
    name="native_ring_form1",
    stage=SingleStage(name="form1_stage", pull_down=Fet(NVT5, 16, 2), load=Fet(NVT3, 0.42, 0.5), node=24),
)

# Form 2: pairs with followers of nfet_03v3_nvt in place of loads, and cross-coupled pull-downs
# to lift the gain that the followers' own transconductance takes
FORM_2 = Ring(
    name="native_ring_form2",
    stage=PairStage(
        name="form2_stage",
        pull_down=Fet(NVT5, 0.42, 2),
        cross=Fet(NVT5, 1.68, 2),
        follower=Fet(NVT3, 0.42, 0.9),
        node=15,
    ),
)

# Form 3: pairs that latch, with keepers of eight depletion loads in series and cross-coupled
# pull-downs, so that each stage holds until its input overrides it
FORM_3 = Ring(
    name="native_ring_form3",
    stage=PairStage(
        name="form3_stage",
        pull_down=Fet(NVT5, 0.84, 4),
        cross=Fet(NVT5, 1.68, 4),
        keeper=Fet(NVT3, 0.42, 0.5),
        stack=8,
        node=6,
    ),
)

# Form 4, the chosen ring: form 3 with a bootstrapped pull-up on each output, so that each rise
# follows a native nFET at VGS of VIN and more, as each fall does
FORM_4 = Ring(
    name="native_ring",
    stage=PairStage(
        name="native_ring_stage",
        pull_down=Fet(NVT5, 0.84, 4),
        cross=Fet(NVT5, 2.52, 4),
        pull_up=Fet(NVT5, 0.84, 4),
        isolation=Fet(NVT3, 0.42, 0.9),
        boot=4,
        keeper=Fet(NVT3, 0.42, 0.5),
        stack=8,
        node=3.4,
    ),
)

FORMS = (FORM_1, FORM_2, FORM_3, FORM_4)


def ring_netlist(ring):
    """A ring's subcircuits, with the stage of its kind that loads it in every bench."""
    return f"* Generated by pegpump.studies.native_forms for the ring {ring.name}; do not edit.\n" + "\n".join(ring.blocks())


def merged_diode(diode, name):
    """A native diode cell written as one device line of m copies of one finger, its junctions shared out.

    Copies of one finger keep the kit's corner shift of vth0, which it writes in the instance's own w,
    as the merge of the booster's extraction does.
    """
    fields = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    fingers = 0
    for line in diode.subckt().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        fingers += 1
        for word in words:
            key, _, value = word.partition("=")
            if key in fields:
                fields[key] += float(value)
    if fingers != diode.fingers:
        raise ValueError(f"{diode.name}: {fingers} device lines for {diode.fingers} fingers")
    sizes = " ".join(f"{key}={value / fingers:.6g}" for key, value in fields.items())
    lines = [f"X1 ANODE ANODE CATHODE VSS sky130_fd_pr__{diode.device} w={diode.um['width']:g} l={diode.um['length']:g} {sizes} mult={fingers} m={fingers}"]
    return block(name, ("ANODE", "CATHODE", "VSS"), lines)


def pump_netlist(name="native_pump"):
    """The catalogue's pump with its diodes merged, under `name`, for the study's booster runs."""
    pump = catalogue.PUMP
    diode, capacitor = f"{name}_diode", replace(pump.capacitor, name=f"{name}_stage")
    lines = []
    nodes = ["IN"] + [pump.node(index) for index in range(1, pump.stages + 1)] + ["OUT"]
    for index in range(pump.stages + 1):
        lines.append(f"XD{index} {nodes[index]} {nodes[index + 1]} VSS {diode}")
    for index in range(1, pump.stages + 1):
        lines.append(f"XC{index} {pump.node(index)} {'CLK1' if index % 2 else 'CLK2'} {capacitor.name}")
    return "\n".join([merged_diode(pump.diode, diode), *subcircuits([capacitor]), block(name, ("IN", "CLK1", "CLK2", "OUT", "VSS"), lines)])


@dataclass(frozen=True)
class Drive:
    """The third clock drive: a pair ring, a restoring stage and the buffers, with the ports CLK1, CLK2, VIN and VSS.

    The restoring stage takes the ring's last outputs and gives A and AB at the full VIN, and the
    buffers drive the pump's two clocks from them.
    """

    name: str
    ring: Ring
    restore: PairStage
    buffers: object

    def blocks(self):
        lines = [
            "* ring, restoring stage and buffers",
            f"Xring RP RN VIN VSS {self.ring.name}",
            f"Xrestore RP RN A AB VIN VSS {self.restore.name}",
            f"Xbuffers A AB CLK1 CLK2 VIN VSS {self.buffers.name}",
        ]
        return self.ring.blocks() + [self.restore.subckt(), self.buffers.subckt(), block(self.name, ("CLK1", "CLK2", "VIN", "VSS"), lines)]

    def transistors(self):
        return self.ring.transistors() + self.restore.transistors() + self.buffers.transistors()


def footprint(line):
    """The drawn footprint of one device line, um2: each finger with its own diffusion and marker enclosure, or a MIM unit with its spacing, times the line's m."""
    words = line.split()
    sizes = {key: float(value) for key, _, value in (word.partition("=") for word in words[1:]) if key in ("w", "l", "m")}
    if "w" not in sizes or "l" not in sizes:
        raise ValueError(f"{line!r}: no w and l")
    copies = sizes.get("m", 1.0)
    if MIM in words:
        spacing = sky130.CAPM["spacing"]
        return copies * (sizes["w"] + spacing) * (sizes["l"] + spacing)
    enclosure = sky130.NATIVE["hvi_enclosure"]
    return copies * (sizes["w"] + 2 * enclosure) * (sizes["l"] + 2 * DIFFUSION)


def subcircuit_bodies(text):
    """{subcircuit: its instance lines} of a netlist."""
    bodies, name = {}, None
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            name = line.split()[1]
            bodies[name] = []
        elif line.lower().startswith(".ends"):
            name = None
        elif name and line.startswith("X"):
            bodies[name].append(line)
    return bodies


def drawn_area(text, top):
    """The sum of the footprints of every device under a subcircuit of a netlist, counted through its instances, um2."""
    bodies = subcircuit_bodies(text)
    if top not in bodies:
        raise ValueError(f"{top}: no such subcircuit")
    area = 0.0
    for line in bodies[top]:
        if " sky130_fd_pr__" in line:
            area += footprint(line)
        else:
            area += drawn_area(text, line.split()[-1])
    return area


def booster_netlist(drive, name="native_booster"):
    """A study booster of the drive above the pump with merged diodes, with the ports VIN, VOUT and VSS."""
    lines = ["* clock drive and pump", f"Xdrive CLK1 CLK2 VIN VSS {drive.name}", "Xpump VIN CLK1 CLK2 VOUT VSS native_pump"]
    blocks = drive.blocks() + [pump_netlist(), block(name, ("VIN", "VOUT", "VSS"), lines)]
    return f"* Generated by pegpump.studies.native_forms for the drive {drive.name}; do not edit.\n" + "\n".join(blocks)


# The restoring stage: a pair stage of the ring's kind, twice as wide at half the length, with no
# capacitor of its own, which lifts the ring's swing to the full VIN for the buffers
RESTORE = PairStage(
    name="native_restore",
    pull_down=Fet(NVT5, 1.68, 2),
    cross=Fet(NVT5, 1.68, 2),
    pull_up=Fet(NVT5, 1.68, 2),
    isolation=Fet(NVT3, 0.42, 0.9),
    boot=4,
    keeper=Fet(NVT3, 0.42, 0.5),
    stack=8,
)


def reservoir_phase(stage, k, j):
    """An output stage's pull-up of CLK_k, pull-down of CLK_j, reservoir T_k and its precharges."""
    clock, reservoir = f"CLK{k}", f"T{k}"
    lines = [f"* phase {k}: the pull-up of CLK{k} and the pull-down of CLK{j}"]
    lines += stage.pull_up.lines(f"XU{k}", "VIN", f"G{k}", clock)
    lines += stage.pull_down.lines(f"XD{j}", f"CLK{j}", f"L{j}", "VSS")
    lines += [f"* reservoir on CLK{k}, kept at VIN while CLK{k} is low", mim(f"XT{k}", reservoir, clock, stage.reservoir)]
    lines += stage.precharge.lines(f"XP{k}", "VIN", "VIN", reservoir)
    lines += stage.cross_precharge.lines(f"XPX{k}", "VIN", f"T{j}", reservoir)
    return lines


@dataclass(frozen=True)
class OutputStage:
    """The two clock outputs, each pulled up and down by native nFETs whose gates a charged capacitor lifts above VIN.

    Phase k holds a reservoir capacitor T_k on CLK_k, kept at VIN while CLK_k is low by a depletion
    nFET from VIN and by a native one gated by the other reservoir. Two switches pass T_k to the gate
    G_k of the pull-up of CLK_k and to the gate L_j of the pull-down of CLK_j. When phase k starts,
    X_k rises and charges each switch's gate through a depletion nFET gated by XB_k, while XB_k still
    holds G_k and L_j at VSS. XB_k then falls, the isolating nFETs shut with their gates 0.3 V below
    their sources, and each switch passes T_k on, its own gate lifted with the gate it drives by a
    capacitor. L_j rises first and CLK_j falls. Once CLK_j is low, the release of G_k by CLK_j lets go,
    CLK_k rises, and T_k rises with it above VIN, lifting G_k and L_j further. X_j releases L_j.
    """

    name: str
    pull_up: Fet
    pull_down: Fet
    reservoir: float
    precharge: Fet
    cross_precharge: Fet
    switch: Fet
    switch_isolation: Fet
    switch_boot: float
    release: Fet
    order: Fet

    ports = ("X1", "XB1", "X2", "XB2", "CLK1", "CLK2", "VIN", "VSS")

    def subckt(self):
        lines = []
        for k, j in (("1", "2"), ("2", "1")):
            other, reservoir, gate, low = f"CLK{j}", f"T{k}", f"G{k}", f"L{j}"
            x, xb, x_other = f"X{k}", f"XB{k}", f"X{j}"
            lines += reservoir_phase(self, k, j)
            lines += ["* switches from the reservoir to the two gates, each lifted with its gate"]
            for tag, target in (("G", gate), ("L", low)):
                switch_gate = f"H{tag}{k}"
                lines += self.switch.lines(f"XS{tag}{k}", reservoir, switch_gate, target)
                lines += self.switch_isolation.lines(f"XH{tag}{k}", x, xb, switch_gate)
                lines += [mim(f"XC{tag}{k}", switch_gate, target, self.switch_boot)]
            lines += ["* releases of the two gates"]
            lines += self.release.lines(f"XKG{k}", gate, xb, "VSS")
            lines += self.order.lines(f"XKC{k}", gate, other, "VSS")
            lines += self.release.lines(f"XKL{k}", low, xb, "VSS")
            lines += self.release.lines(f"XKX{k}", low, x_other, "VSS")
        return block(self.name, self.ports, lines)

    def transistors(self):
        parts = (self.pull_up, self.pull_down, self.precharge, self.cross_precharge, self.switch, self.switch, self.switch_isolation,
                 self.switch_isolation, self.release, self.order, self.release, self.release)
        return 2 * sum(part.fingers for part in parts)


@dataclass(frozen=True)
class LiftedOutputStage:
    """An output stage whose pull-downs' gates X charges directly and the rising clock lifts.

    The pull-up of CLK_k is driven as in OutputStage, from the reservoir T_k through one switch. The
    pull-down of CLK_j has its gate L_j charged from X_k through a depletion nFET gated by VIN and
    lifted by a capacitor on the rising CLK_k, and X_j releases it.
    """

    name: str
    pull_up: Fet
    pull_down: Fet
    reservoir: float
    precharge: Fet
    cross_precharge: Fet
    switch: Fet
    switch_isolation: Fet
    switch_boot: float
    low_isolation: Fet
    low_boot: float
    release: Fet
    order: Fet

    ports = OutputStage.ports

    def subckt(self):
        lines = []
        for k, j in (("1", "2"), ("2", "1")):
            clock, other, reservoir, gate, low = f"CLK{k}", f"CLK{j}", f"T{k}", f"G{k}", f"L{j}"
            x, xb, x_other, switch_gate = f"X{k}", f"XB{k}", f"X{j}", f"H{k}"
            lines += reservoir_phase(self, k, j)
            lines += ["* switch from the reservoir to the pull-up's gate, its own gate lifted with it"]
            lines += self.switch.lines(f"XS{k}", reservoir, switch_gate, gate)
            lines += self.switch_isolation.lines(f"XH{k}", x, xb, switch_gate)
            lines += [mim(f"XCH{k}", switch_gate, gate, self.switch_boot)]
            lines += [f"* gate of the pull-down of CLK{j}, lifted by CLK{k}"]
            lines += self.low_isolation.lines(f"XL{k}", x, "VIN", low)
            lines += [mim(f"XCL{k}", low, clock, self.low_boot)]
            lines += ["* releases"]
            lines += self.release.lines(f"XKG{k}", gate, xb, "VSS")
            lines += self.order.lines(f"XKC{k}", gate, other, "VSS")
            lines += self.release.lines(f"XKL{k}", low, x_other, "VSS")
        return block(self.name, self.ports, lines)

    def transistors(self):
        parts = (self.pull_up, self.pull_down, self.precharge, self.cross_precharge, self.switch, self.switch_isolation,
                 self.low_isolation, self.release, self.order, self.release)
        return 2 * sum(part.fingers for part in parts)


@dataclass(frozen=True)
class Buffers:
    """The pre-drivers and the output stage: `stages` carry A and AB to X1 and X2, and `delay` makes XB1
    and XB2 from X2 and X1, so that each XB_k falls a stage after X_k rises."""

    name: str
    stages: tuple
    delay: PairStage
    output: object

    def subckt(self):
        lines = []
        source = ("A", "AB")
        for index, stage in enumerate(self.stages):
            target = ("X1", "X2") if index == len(self.stages) - 1 else (f"P{index + 1}", f"N{index + 1}")
            lines.append(f"Xpre{index + 1} {source[0]} {source[1]} {target[0]} {target[1]} VIN VSS {stage.name}")
            source = target
        lines.append(f"Xdelay X2 X1 XB1 XB2 VIN VSS {self.delay.name}")
        lines.append(f"Xoutput X1 XB1 X2 XB2 CLK1 CLK2 VIN VSS {self.output.name}")
        blocks = [stage.subckt() for stage in dict.fromkeys(self.stages)] + [self.delay.subckt(), self.output.subckt()]
        return "\n".join(blocks + [block(self.name, ("A", "AB", "CLK1", "CLK2", "VIN", "VSS"), lines)])

    def transistors(self):
        return sum(stage.transistors() for stage in self.stages) + self.delay.transistors() + self.output.transistors()


# Keeper of every buffer output
KEEPER = Fet(NVT3, 0.42, 0.5)


def bootstrapped(name, width, isolation, boot, follower):
    """A buffer pair at L 1.5 um with cross-coupled pull-downs, a follower and a bootstrapped pull-up, all `width` um wide."""
    device = Fet(NVT5, width, 1.5)
    return PairStage(name=name, pull_down=device, cross=device, follower=Fet(NVT3, follower, 0.9), pull_up=device,
                     isolation=Fet(NVT3, isolation, 0.9), boot=boot, keeper=KEEPER, stack=8)


def followed(name, width, follower):
    """A buffer pair of native pull-downs `width` um wide at L 0.9 um and depletion followers, with no latch."""
    return PairStage(name=name, pull_down=Fet(NVT5, width, 0.9), follower=Fet(NVT3, follower, 0.9), keeper=KEEPER, stack=8)


# The first form's output stage, sized on a bench with ideal X and XB drives
FIRST_OUTPUT = OutputStage(
    name="native_output_first",
    pull_up=Fet(NVT5, 25, 1.5, 8),
    pull_down=Fet(NVT5, 25, 1.5, 8),
    reservoir=60,
    precharge=Fet(NVT3, 10, 0.9),
    cross_precharge=Fet(NVT5, 20, 0.9),
    switch=Fet(NVT5, 20, 0.9),
    switch_isolation=Fet(NVT3, 4, 0.9),
    switch_boot=8,
    release=Fet(NVT5, 6, 0.9),
    order=Fet(NVT5, 4, 0.9),
)

# The first form's buffers: two bootstrapped pairs to X1 and X2 and a small pair that makes XB1
# and XB2 a stage later
FIRST_STAGES = (bootstrapped("native_pre1", 4, 0.84, 4, 0.42), bootstrapped("native_pre2", 12, 2, 8, 1))
DELAY = bootstrapped("native_delay", 4, 0.84, 4, 0.42)
FIRST = Drive(
    name="native_drive_first",
    ring=FORM_4,
    restore=RESTORE,
    buffers=Buffers(name="native_buffers_first", stages=FIRST_STAGES, delay=DELAY, output=FIRST_OUTPUT),
)

# Attempt 1: the pull-downs' gates charged from X and lifted by the rising clock, which spares
# the second switch of each phase, behind a wider second pair
LIFTED = Drive(
    name="native_drive_lifted",
    ring=FORM_4,
    restore=RESTORE,
    buffers=Buffers(
        name="native_buffers_lifted",
        stages=(FIRST_STAGES[0], bootstrapped("native_pre2_wide", 16, 2, 8, 1)),
        delay=DELAY,
        output=LiftedOutputStage(
            name="native_output_lifted",
            pull_up=Fet(NVT5, 25, 1.5, 8),
            pull_down=Fet(NVT5, 25, 1.5, 8),
            reservoir=60,
            precharge=Fet(NVT3, 10, 0.9),
            cross_precharge=Fet(NVT5, 20, 0.9),
            switch=Fet(NVT5, 20, 1.2),
            switch_isolation=Fet(NVT3, 6, 0.9),
            switch_boot=10,
            low_isolation=Fet(NVT3, 16, 0.9),
            low_boot=24,
            release=Fet(NVT5, 6, 0.9),
            order=Fet(NVT5, 4, 0.9),
        ),
    ),
)

# Attempt 2: the first form's output stage behind pairs of depletion followers, for faster edges at X
FOLLOWERS = Drive(
    name="native_drive_followers",
    ring=FORM_4,
    restore=RESTORE,
    buffers=Buffers(
        name="native_buffers_followers",
        stages=(followed("native_pre1_followed", 2, 2), followed("native_pre2_followed", 10, 4)),
        delay=followed("native_delay_followed", 2, 1),
        output=FIRST_OUTPUT,
    ),
)

# Attempt 3, the chosen drive: the first form with switches twice as wide, their lifting
# capacitors three times as large and a larger reservoir, so that each pull-up's gate follows its
# reservoir more closely, and with six fingers in place of eight in each pull-down, which has
# the higher gate drive of the two
OUTPUT = OutputStage(
    name="native_output",
    pull_up=Fet(NVT5, 25, 1.5, 8),
    pull_down=Fet(NVT5, 25, 1.5, 6),
    reservoir=80,
    precharge=Fet(NVT3, 10, 0.9),
    cross_precharge=Fet(NVT5, 20, 0.9),
    switch=Fet(NVT5, 40, 0.9),
    switch_isolation=Fet(NVT3, 4, 0.9),
    switch_boot=14,
    release=Fet(NVT5, 6, 0.9),
    order=Fet(NVT5, 4, 0.9),
)
BUFFERS = Buffers(name="native_buffers", stages=FIRST_STAGES, delay=DELAY, output=OUTPUT)
DRIVE = Drive(name="native_drive", ring=FORM_4, restore=RESTORE, buffers=BUFFERS)

# The first form and the attempts before the chosen one, in their order
ATTEMPTS = (FIRST, LIFTED, FOLLOWERS)
