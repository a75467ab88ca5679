"""The cells that pegpump builds"""

from .cells import DicksonPump, MimArray, NativeDiode, TapRing
from .units import um

# Diode of the pump: 200 um of nfet_05v0_nvt at 0.9 um, as eight fingers of 25 um
PUMP_DIODE = NativeDiode(name="native_diode_05v0", width=25 * um, length=0.9 * um, fingers=8, device="nfet_05v0_nvt")

# The rival pump's diode, nfet_03v3_nvt of the same width at its shortest length
RIVAL_DIODE = NativeDiode(name="native_diode_03v3", width=25 * um, length=0.5 * um, fingers=8, device="nfet_03v3_nvt")

# Stage capacitor: eight units of 24.85 um, 10 pF at tt
STAGE = MimArray(name="mim_array", unit_width=24.85 * um, unit_length=24.85 * um, rows=1, columns=8)

PUMP = DicksonPump(name="dickson_pump", diode=PUMP_DIODE, capacitor=STAGE, stages=8)

# A lone guard ring, drawn as a cell of its own
RING = TapRing(name="tap_ring", inner_width=10 * um, inner_height=10 * um)

CELLS = [PUMP_DIODE, RIVAL_DIODE, STAGE, RING, PUMP]
