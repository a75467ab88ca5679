"""Boosted clock circuits"""

# The attempts of route C in the booster architecture, section Clock drive, as study subcircuits of
# kit devices. Each attempt is one subcircuit with the ports VIN VOUT VSS PWELL, where PWELL is the
# chain's p-well feed, a chain_bias cell in the deck.

from dataclasses import dataclass, replace

from .. import catalogue
from ..cell import subcircuits
from ..cells import BodyBias, ClockBuffer, DicksonPump, Inverter, MimArray, NativeDiode
from ..units import um
from .routes import STUDIED_NONOVERLAP

# Gate length of every switch
LENGTH = 0.35

# Gate length of every nfet_05v0_nvt switch, the kit's least
NATIVE_LENGTH = 0.9

# Source and drain length of a finger with a diffusion of its own, um
DIFFUSION = 0.29


@dataclass(frozen=True)
class Pair:
    """A pair of switches, each `fingers` fingers of `width` um."""

    width: float
    fingers: int

    @property
    def total(self):
        """Width of one switch, um."""
        return self.width * self.fingers


@dataclass(frozen=True)
class Doubler:
    """A cross-coupled voltage doubler whose flying capacitors are driven from VIN.

    Each flying capacitor's bottom plate B1 or B2 is driven between VIN and VSS by `driver`, a clock
    buffer on VIN from the latch's phase. The top plates charge from VIN through cross-coupled
    nfet_05v0_nvt and pass their charge to RAIL through cross-coupled pFETs whose n-wells sit on
    RAIL. `reservoir` holds RAIL.
    """

    name: str
    flying: MimArray
    driver: ClockBuffer
    precharge: Pair
    output: Pair
    reservoir: MimArray


@dataclass(frozen=True)
class Attempt:
    """One boosted clock drive with its pump, as a study subcircuit."""

    name: str
    doubler: Doubler
    pump: DicksonPump
    ring_segments: int
    start: NativeDiode


def fet(name, device, drain, gate, source, body, pair, length=LENGTH):
    """Device lines of one switch, a line a finger, each finger with diffusions of its own."""
    area = round(pair.width * DIFFUSION, 4)
    perimeter = round(2 * (pair.width + DIFFUSION), 4)
    return [
        f"{name}{finger + 1} {drain} {gate} {source} {body} sky130_fd_pr__{device} w={pair.width:g} l={length:g} "
        f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
        for finger in range(pair.fingers)
    ]


def block(name, ports, lines):
    """A .subckt block."""
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, ".ends", ""])


# Renamed copies of the catalogue's gates, so that no subcircuit shares a library cell's name. The
# NORs are those of the latch that the attempts were run with.
RING_INVERTER = replace(catalogue.RING_INVERTER, name="route_c_ring_inverter")
RING_RESISTOR_NAME = "route_c_ring_resistor"
NONOVERLAP = replace(
    STUDIED_NONOVERLAP,
    name="route_c_nonoverlap",
    inverter=replace(catalogue.NONOVERLAP_INVERTER, name="route_c_nonoverlap_inverter"),
    nor=replace(STUDIED_NONOVERLAP.nor, name="route_c_nonoverlap_nor"),
)

# The first chain's buffer stages with fewer, wider fingers, one instance a stage, so that a run
# holds about a seventh of the device lines: nFET and pFET widths of 8/2, 16/4, 32/8, 64/16, 128/32,
# 256/64, 500/128 and 1000/256 um
def stage(number, nfet, nfet_fingers, pfet, pfet_fingers):
    """One buffer stage as a single inverter."""
    return Inverter(
        name=f"route_c_stage{number}",
        nfet_width=nfet * um,
        nfet_fingers=nfet_fingers,
        pfet_width=pfet * um,
        pfet_fingers=pfet_fingers,
        length=0.35 * um,
    )


STAGES = (
    stage(1, 8, 1, 1, 2),
    stage(2, 16, 1, 4, 1),
    stage(3, 32, 1, 8, 1),
    stage(4, 64, 1, 16, 1),
    stage(5, 64, 2, 32, 1),
    stage(6, 64, 4, 64, 1),
    stage(7, 100, 5, 64, 2),
    stage(8, 100, 10, 64, 4),
)

# Stages 1 to 7 on RAIL, the final stage on RAIL, and all eight on VIN for a doubler's plate
PRECHAIN = ClockBuffer(name="route_c_prechain", inverters=STAGES[:7], copies=(1,) * 7)
FINAL = ClockBuffer(name="route_c_final", inverters=STAGES[7:], copies=(1,))
DRIVER = ClockBuffer(name="route_c_driver", inverters=STAGES, copies=(1,) * 8)


def pump(name, fingers):
    """The catalogue's pump, renamed, with `fingers` fingers of 100 um in each diode."""
    diode = replace(catalogue.PUMP_DIODE, name=f"{name}_diode", width=100 * um, fingers=fingers)
    stage = replace(catalogue.STAGE, name=f"{name}_stage")
    return replace(catalogue.PUMP, name=name, diode=diode, capacitor=stage)


def ring(segments):
    """Three inverters, each into a string of `segments` res_xhigh_po segments, on CORE.

    The resistors set the period once CORE has risen, so that the clock at the fast corners stays
    near that at the slow ones. From VIN alone the inverters are slower than the resistors, and the
    ring runs at the bare ring's clock.
    """
    resistor = BodyBias(name=RING_RESISTOR_NAME, width=0.35 * um, length=20 * um, segments=segments)
    lines = []
    for stage in range(3):
        start = "IN" if stage == 0 else f"R{stage}"
        end = "OUT" if stage == 2 else f"R{stage + 1}"
        lines += [f"X{stage + 1} {start} D{stage + 1} VDD VSS PWELL VDD {RING_INVERTER.name}"]
        lines += [f"XR{stage + 1} D{stage + 1} {end} VSS {RING_RESISTOR_NAME}"]
    return [RING_INVERTER, resistor], block("route_c_ring", ("IN", "OUT", "VDD", "VSS", "PWELL"), lines)


def doubler(design):
    """The doubler's subcircuit, its bottom plates driven from the phases PHASE1 and PHASE2."""
    flying, reservoir, driver = design.flying, design.reservoir, design.driver
    lines = ["* bottom plates from VIN", f"XD1 PHASE1 B1 VIN VSS PWELL {driver.name}", f"XD2 PHASE2 B2 VIN VSS PWELL {driver.name}"]
    lines += ["* flying capacitors, top plate first", f"XC1 T1 B1 {flying.name}", f"XC2 T2 B2 {flying.name}"]
    lines += ["* cross-coupled precharge from VIN"]
    lines += fet("XN1_", "nfet_05v0_nvt", "VIN", "T2", "T1", "VSS", design.precharge, NATIVE_LENGTH)
    lines += fet("XN2_", "nfet_05v0_nvt", "VIN", "T1", "T2", "VSS", design.precharge, NATIVE_LENGTH)
    lines += ["* cross-coupled output to RAIL"]
    lines += fet("XP1_", "pfet_01v8_lvt", "RAIL", "T2", "T1", "RAIL", design.output)
    lines += fet("XP2_", "pfet_01v8_lvt", "RAIL", "T1", "T2", "RAIL", design.output)
    lines += ["* reservoir", f"XC3 RAIL VSS {reservoir.name}"]
    return block(design.name, ("PHASE1", "PHASE2", "VIN", "RAIL", "VSS", "PWELL"), lines)


def netlist(attempt):
    """Every subcircuit of an attempt, children first, ending with the attempt's own."""
    design = attempt.doubler
    parts, ring_block = ring(attempt.ring_segments)
    cells = parts + [NONOVERLAP, PRECHAIN, FINAL, design.driver, design.flying, design.reservoir, attempt.pump, attempt.start]

    # write each pegpump cell's subcircuits once, children first
    blocks = subcircuits(cells)
    blocks += [ring_block, doubler(design)]

    # join the attempt's blocks
    lines = [
        "* RAIL from VIN through a native diode until the doubler lifts it",
        f"Xstart VIN RAIL VSS {attempt.start.name}",
        "* ring and non-overlap latch",
        "Xring PHASE2 CLOCK RAIL VSS PWELL route_c_ring",
        f"Xnonoverlap CLOCK PHASE1 PHASE2 RAIL VSS PWELL {NONOVERLAP.name}",
        "* clock buffers, stages 1 to 7 and the final stage",
        f"Xchain1 PHASE1 DRIVE1 RAIL VSS PWELL {PRECHAIN.name}",
        f"Xchain2 PHASE2 DRIVE2 RAIL VSS PWELL {PRECHAIN.name}",
        f"Xfinal1 DRIVE1 CLK1 RAIL VSS PWELL {FINAL.name}",
        f"Xfinal2 DRIVE2 CLK2 RAIL VSS PWELL {FINAL.name}",
        "* doubler",
        f"Xdoubler PHASE1 PHASE2 VIN RAIL VSS PWELL {design.name}",
        "* pump",
        f"Xpump VIN CLK1 CLK2 VOUT VSS {attempt.pump.name}",
    ]
    blocks.append(block(attempt.name, ("VIN", "VOUT", "VSS", "PWELL"), lines))
    return f"* Generated by pegpump.studies.route_c for the attempt {attempt.name}; do not edit.\n" + "\n".join(blocks)


# Flying capacitors of both doublers, 24 units of 1.2 pF, and the rail's reservoir
FLYING = MimArray(name="route_c_flying", unit_width=24.85 * um, unit_length=24.85 * um, rows=2, columns=12)
RESERVOIR = MimArray(name="route_c_reservoir", unit_width=24.85 * um, unit_length=24.85 * um, rows=1, columns=8)

# Native diode that lifts RAIL to VIN from rest
START = replace(catalogue.PUMP_DIODE, name="route_c_start", width=100 * um, fingers=4)

# Doubler A: flying capacitors of 24 units and output switches of 1,000 um
DOUBLER_A = Doubler(name="route_c_doubler_a", flying=FLYING, driver=DRIVER, precharge=Pair(25, 2), output=Pair(100, 10), reservoir=RESERVOIR)

# Doubler B: twice the flying capacitance, and output switches of 2,000 um
DOUBLER_B = Doubler(
    name="route_c_doubler_b",
    flying=replace(FLYING, name="route_c_flying_b", columns=24),
    driver=DRIVER,
    precharge=Pair(25, 4),
    output=Pair(100, 20),
    reservoir=RESERVOIR,
)

ATTEMPT_1 = Attempt(name="route_c_attempt1", doubler=DOUBLER_A, pump=pump("route_c_pump", 2), ring_segments=6, start=START)
ATTEMPT_2 = Attempt(name="route_c_attempt2", doubler=DOUBLER_B, pump=pump("route_c_pump", 2), ring_segments=6, start=START)

# Attempt 3: doubler B, the better of the two in the screening runs, with diodes half as wide again
ATTEMPT_3 = Attempt(name="route_c_attempt3", doubler=DOUBLER_B, pump=pump("route_c_pump_wide", 3), ring_segments=6, start=START)
