"""The cells that pegpump builds"""

from .cells import BodyBias, Booster, ClockBuffer, ClockDrive, DicksonPump, DnwRing, Inverter, IsolatedInverter, MimArray, NativeDiode, Nonoverlap, Nor, RingOscillator, TapRing
from .units import um

# Diode of the pump: 200 um of nfet_05v0_nvt at 0.9 um, as eight fingers of 25 um
PUMP_DIODE = NativeDiode(name="native_diode_05v0", width=25 * um, length=0.9 * um, fingers=8, device="nfet_05v0_nvt")

# The rival pump's diode, nfet_03v3_nvt of the same width at its shortest length
RIVAL_DIODE = NativeDiode(name="native_diode_03v3", width=25 * um, length=0.5 * um, fingers=8, device="nfet_03v3_nvt")

# Stage capacitor: eight units of 24.85 um, 10 pF at tt
STAGE = MimArray(name="mim_array", unit_width=24.85 * um, unit_length=24.85 * um, rows=1, columns=8)

PUMP = DicksonPump(name="dickson_pump", diode=PUMP_DIODE, capacitor=STAGE, stages=8)

# Lone guard rings, drawn as cells of their own
RING = TapRing(name="tap_ring", inner_width=10 * um, inner_height=10 * um)
N_RING = TapRing(name="tap_ring_n", inner_width=10 * um, inner_height=10 * um, implant="n")
DNW_RING = DnwRing(name="dnw_ring", inner_width=10 * um, inner_height=10 * um)

# Inverter of the clock chain's kind: nFET 20 times the pFET's width, since the lvt nFET is the weak one
INVERTER = Inverter(
    name="inverter", nfet_width=5 * um, nfet_fingers=4, pfet_width=1 * um, pfet_fingers=1, length=0.35 * um
)

# A larger inverter of odd nFET and several pFET fingers at a longer gate, so that sign-off sees both
# kinds of outer diffusion and a pFET row of more than one finger
LARGE_INVERTER = Inverter(
    name="inverter_large", nfet_width=8 * um, nfet_fingers=9, pfet_width=1.2 * um, pfet_fingers=3, length=0.5 * um
)

# The small inverter with its nFET in an isolated p-well
ISOLATED_INVERTER = IsolatedInverter(name="inverter_isolated", inverter=INVERTER)

# NOR of the non-overlap generator, with the inverter's finger sizes and two nFET fingers for each input
NOR = Nor(name="nor", nfet_width=5 * um, nfet_fingers=2, pfet_width=1 * um, pfet_fingers=1, length=0.35 * um)

# The feed of a p-well holding 1,000 um of nFET: res_xhigh_po of the narrowest width in series
# segments, as many as the body-bias leakage run asks for at ff and 80 C
BODY_BIAS = BodyBias(name="body_bias", width=0.35 * um, length=20 * um, segments=25)

# The clock chain, sized by the schematic runs of the clock-chain sizing guide. Every gate has
# nFETs four times as wide as its pFETs, whose fingers stay narrow where the gate is small.

# Ring oscillator of three inverters of one nFET finger of 8 um and two pFET fingers of 1 um
RING_INVERTER = Inverter(
    name="ring_inverter", nfet_width=8 * um, nfet_fingers=1, pfet_width=1 * um, pfet_fingers=2, length=0.35 * um
)
RING_OSCILLATOR = RingOscillator(name="ring_oscillator", inverter=RING_INVERTER)

# Non-overlap generator of three inverters of the ring's size and two NORs of one nFET finger of
# 8 um for each input and eight pFET stacks of 1 um. PHASE1 follows the shorter half of the ring's
# clock, and the NORs' stronger pull-up starts it sooner after PHASE2 falls.
NONOVERLAP_INVERTER = Inverter(
    name="nonoverlap_inverter", nfet_width=8 * um, nfet_fingers=1, pfet_width=1 * um, pfet_fingers=2, length=0.35 * um
)
NONOVERLAP_NOR = Nor(name="nonoverlap_nor", nfet_width=8 * um, nfet_fingers=1, pfet_width=1 * um, pfet_fingers=8, length=0.35 * um)
NONOVERLAP = Nonoverlap(name="nonoverlap", inverter=NONOVERLAP_INVERTER, nor=NONOVERLAP_NOR)

# Clock buffer of eight stages, each twice the last, from 8 um to 1,024 um of nFET: three single
# inverters, then one, two, four, eight and sixteen copies of a unit of 64 um of nFET, all in
# fingers of 16 um at most. A taper of four cannot carry the clock (clock-chain sizing guide,
# section Taper).
BUFFER_STAGES = (
    Inverter(name="buffer_stage1", nfet_width=8 * um, nfet_fingers=1, pfet_width=1 * um, pfet_fingers=2, length=0.35 * um),
    Inverter(name="buffer_stage2", nfet_width=16 * um, nfet_fingers=1, pfet_width=1 * um, pfet_fingers=4, length=0.35 * um),
    Inverter(name="buffer_stage3", nfet_width=16 * um, nfet_fingers=2, pfet_width=1 * um, pfet_fingers=8, length=0.35 * um),
)
BUFFER_UNIT = Inverter(
    name="buffer_unit", nfet_width=16 * um, nfet_fingers=4, pfet_width=4 * um, pfet_fingers=4, length=0.35 * um
)
BUFFER = ClockBuffer(
    name="clock_buffer",
    inverters=BUFFER_STAGES + (BUFFER_UNIT,) * 5,
    copies=(1, 1, 1, 1, 2, 4, 8, 16),
)

# The feed of the clock chain's p-wells, whose nFETs total 4,160 um: the least feed of 2,674 MOhm um
# over that width is 643 kOhm, which six segments of 111 kOhm reach (primitives guide, section
# Body-bias resistor). A feed no larger than the rule asks for keeps the forward bias up when hot,
# where the chain's nFETs would otherwise fall far behind its pFETs.
CHAIN_BIAS = BodyBias(name="chain_bias", width=0.35 * um, length=20 * um, segments=6)

# The first clock drive: the chain above, all from VIN, in one cell with the ports that the pump needs
DRIVE = ClockDrive(name="clock_drive", bias=CHAIN_BIAS, ring=RING_OSCILLATOR, nonoverlap=NONOVERLAP, buffer=BUFFER)

# The booster: the clock drive above the pump, laid out whole
BOOSTER = Booster(name="booster", drive=DRIVE, pump=PUMP)

CELLS = [
    PUMP_DIODE,
    RIVAL_DIODE,
    STAGE,
    RING,
    N_RING,
    DNW_RING,
    INVERTER,
    LARGE_INVERTER,
    ISOLATED_INVERTER,
    NOR,
    BODY_BIAS,
    CHAIN_BIAS,
    PUMP,
    RING_OSCILLATOR,
    NONOVERLAP,
    BUFFER,
    DRIVE,
    BOOSTER,
]
