"""SKY130 kit facts"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

NAME = "sky130"

# Manufacturing grid, um
GRID = 0.005

# GDS layer and purpose of each drawing layer
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvntm": (125, 20),
    "hvi": (75, 20),
    "lvid": (81, 60),
    "poly_resistor": (66, 13),
    "urpm": (79, 20),
}


# LEF names of the routing layers, from the kit's technology LEF
LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}


@dataclass(frozen=True)
class Cut:
    """A contact or via layer and the metals it joins."""

    layer: str
    below: str
    above: str
    size: float
    spacing: float
    # enclosure by the layer below and above, on all sides
    below_enclosure: float
    above_enclosure: float
    # larger enclosure on two opposite sides, where the rule has one
    below_end: float
    above_end: float


# Contacts and vias, from the kit's DRC rules (licon, li, ct, via, via2, via3, m1 to m4)
CUTS = {
    "licon_diff": Cut("licon", "diff", "li", 0.17, 0.17, 0.06, 0.0, 0.06, 0.08),
    "licon_tap": Cut("licon", "tap", "li", 0.17, 0.17, 0.06, 0.0, 0.12, 0.08),
    "licon_poly": Cut("licon", "poly", "li", 0.17, 0.17, 0.05, 0.0, 0.08, 0.08),
    "mcon": Cut("mcon", "li", "met1", 0.17, 0.19, 0.0, 0.03, 0.0, 0.06),
    "via1": Cut("via1", "met1", "met2", 0.15, 0.17, 0.055, 0.055, 0.085, 0.085),
    "via2": Cut("via2", "met2", "met3", 0.2, 0.2, 0.04, 0.065, 0.085, 0.065),
    "via3": Cut("via3", "met3", "met4", 0.2, 0.2, 0.06, 0.065, 0.09, 0.065),
}

# Minimum width and spacing of each routing layer, um
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "poly": 0.15, "tap": 0.15, "diff": 0.15}
SPACING = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "poly": 0.21, "difftap": 0.27}

# Thick-oxide native nFET rules, as drawn by the kit's own device generator
NATIVE = {
    # diffusion beside the outer gates and between gates
    "source_drain": 0.29,
    # diffusion to tap inside the high-voltage marker
    "diff_to_tap": 0.38,
    # poly past the diffusion at the end without a contact
    "poly_endcap": 0.13,
    # poly contact, its spacing to diffusion and the poly pad past it
    "gate_contact_to_diff": 0.19,
    "gate_pad_end": 0.08,
    # poly to tap
    "poly_to_tap": 0.38,
    # licon on source or drain to gate
    "contact_to_gate": 0.06,
    # NPC around a poly contact
    "npc_enclosure": 0.1,
    # implant and marker enclosures of diffusion or gate
    "nsdm_enclosure": 0.125,
    "psdm_enclosure": 0.125,
    "lvtn_enclosure": 0.18,
    "hvntm_enclosure": 0.185,
    "hvi_enclosure": 0.185,
    "lvid_enclosure": 0.185,
}

# Thin-oxide FET rules, as drawn for the lvt inverter
THIN = {
    # diffusion beside the outer gates and between gates
    "source_drain": 0.29,
    # poly past the diffusion at the end without a contact
    "poly_endcap": 0.13,
    # poly contact to n+ and to p+ diffusion (licon.14, licon.9 with psdm.5a) and the poly pad past it
    "gate_contact_to_diff": 0.19,
    "gate_contact_to_pdiff": 0.235,
    "gate_pad_end": 0.08,
    # NPC around a poly contact (licon.15) and from a gate (npc.4)
    "npc_enclosure": 0.1,
    "npc_to_gate": 0.09,
    # implant and marker enclosures of diffusion or gate
    "nsdm_enclosure": 0.125,
    "psdm_enclosure": 0.125,
    "lvtn_enclosure": 0.18,
    # n-well around p+ diffusion and n+ tap, and from n+ diffusion
    "nwell_enclosure": 0.18,
    "nwell_to_ndiff": 0.34,
}

# Width of a tap ring's diffusion
TAP_WIDTH = 0.29

# Well rules nwell.1, nwell.2a, nwell.5a, nwell.6, dnwell.2 and diff/tap.11
WELL = {
    "nwell_width": 0.84,
    "nwell_spacing": 1.27,
    "nwell_past_dnwell": 0.4,
    "dnwell_under_nwell": 1.03,
    "dnwell_width": 3.0,
    "ptap_to_nwell": 0.13,
}

# Precision poly resistor rules: head length (licon.1c with li.5), contact slot, implant enclosures
# as Magic writes them for res_xhigh_po, and the kit's widths that extract as a named device
RESISTOR = {
    "head": 2.16,
    "slot_width": 0.19,
    "slot_border": 0.08,
    "urpm_enclosure": 0.2,
    "urpm_width": 1.27,
    "psdm_enclosure": 0.11,
    "npc_enclosure": 0.095,
    "to_diffusion": 0.48,
    "widths": (0.35, 0.69, 1.41, 2.85, 5.73),
}

# Temperature coefficients of the res_xhigh_po body, from the kit's model card (models_resistors.spice).
# The card's tc1 is tc1 plus tc1_per_ohm times the sheet resistance, the kit parameter named by
# sheet, so it is -2.47e-3 at the typical 2,000 ohm and -2.32e-3 at the low corner's 1,700 ohm.
RESISTOR_TEMPERATURE = {
    "tc1": -1.47e-3,
    "tc1_per_ohm": -5e-7,
    "tc2": 2.7e-6,
    "tnom": 25.0,
    "sheet": "sw_sky130_fd_pr__res_xhigh_po_rs",
}

# MIM capacitor rules capm.1 to capm.5 and capm.2b, capm.11
CAPM = {
    "width": 1.0,
    "spacing": 0.84,
    "met3_enclosure": 0.14,
    "via3_enclosure": 0.14,
    "via3_spacing": 0.14,
    "plate_spacing": 1.2,
    "met3_spacing": 0.5,
}


@dataclass(frozen=True)
class Device:
    """A kit device and the model's range of its sizes."""

    model: str
    length_min: float
    length_max: float
    width_min: float
    width_max: float


# Model bins of models_fet.spice and the cap_mim_m3_1 generator limits, um; a FET's width is per finger
DEVICES = {
    "nfet_05v0_nvt": Device("sky130_fd_pr__nfet_05v0_nvt", 0.9, 25.25, 0.42, 101.0),
    "nfet_03v3_nvt": Device("sky130_fd_pr__nfet_03v3_nvt", 0.5, 0.908, 0.42, 101.0),
    "cap_mim_m3_1": Device("sky130_fd_pr__cap_mim_m3_1", 2.0, 30.0, 2.0, 30.0),
    "nfet_01v8_lvt": Device("sky130_fd_pr__nfet_01v8_lvt", 0.35, 20.0, 0.42, 100.0),
    "pfet_01v8_lvt": Device("sky130_fd_pr__pfet_01v8_lvt", 0.35, 20.0, 0.42, 100.0),
    "res_xhigh_po": Device("sky130_fd_pr__res_xhigh_po", 0.5, 1000.0, 0.35, 5.73),
}


@dataclass(frozen=True)
class Mim:
    """Area capacitance and edge term of cap_mim_m3_1 at one corner."""

    # fF/um2 and um, from parameters_cap_nom.spice and parameters_cap_low.spice
    area: float
    edge: float


MIM = {"tt": Mim(2.0, 0.15), "low": Mim(1.78, 0.055)}


@dataclass(frozen=True)
class FetCapacitance:
    """Gate and junction capacitance of a thin-oxide FET at no bias, from the kit's model card.

    The oxide capacitance is epsrox, 3.9, times the permittivity of free space over toxe. The overlap
    is cgso, at each of source and drain. The junction terms are cjs over the area, cjsws along the
    perimeter away from the gate and cjswgs along the gate edge. The card runs with permod 1, so a
    diffusion's pd includes its gate edge.
    """

    # fF/um2, fF/um of width, fF/um2, fF/um and fF/um
    oxide: float
    overlap: float
    junction_area: float
    junction_side: float
    junction_gate_side: float


# The lvt FETs' bins at a gate length of 0.35 um in models_fet.spice, nlowvt_model.6 for widths of 7 um
# and more and plowvt_model.28 for widths of 1 um to 3 um, with the typical corner's oxide and junctions.
# At the other corners the kit scales the junctions by up to 23% and the overlaps by 4%.
FET_CAPACITANCE = {
    "nfet_01v8_lvt": FetCapacitance(8.3247, 0.23929, 1.210, 0.032303, 0.17953),
    "pfet_01v8_lvt": FetCapacitance(8.1633, 0.020, 0.7682, 0.091602, 0.23916),
}


def root():
    """The kit's folder under PDK_ROOT."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ValueError("PDK_ROOT is not set, so the sky130A kit can't be found")
    return Path(pdk_root) / "sky130A"


def model_library():
    """The combined ngspice model library."""
    return root() / "libs.tech" / "combined" / "sky130.lib.spice"


def models(process, passives="typ"):
    """The model cards of a process corner, with the passives of another corner swapped in.

    The kit pairs its low and high passives with typical transistors only, so a corner such as ss with
    low passives takes the ss section with the passive parameter files replaced.
    """
    library = model_library()
    if passives not in ("typ", "low", "high"):
        raise ValueError(f"passives: {passives!r} is not typ, low or high")
    text = "\n".join(_section(library, process))
    if passives != "typ":
        if "parameters_cap_nom" not in text:
            raise ValueError(f"process: section {process} of {library.name} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    return text.split("\n")


def _section(library, name):
    """The cards of one section of a model library, with whole include paths."""
    found = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise ValueError(f"process: no section {name!r} in {library}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {library.parent / words[1]}"
        elif line.startswith("."):
            yield line


def resistor_model(width):
    """The kit's fixed-width res_xhigh_po subcircuit, such as sky130_fd_pr__res_xhigh_po_0p35."""
    return f"{DEVICES['res_xhigh_po'].model}_{width:.2f}".replace(".", "p")


def resistor_correction():
    """Subcircuits that put the kit's temperature coefficients back into res_xhigh_po.

    The kit writes the resistor's body as an expression of its own voltage. ngspice turns such a
    resistor into a behavioural source and drops the coefficients of its model card, so the body
    has the same value at every temperature. Each subcircuit here takes the name of one of the
    kit's fixed-width resistors and places the kit's resistor behind a voltage source that adds
    the card's change with temperature, so the pair passes the current of the body at the run's
    temperature. ngspice keeps the first definition of a subcircuit and ignores the kit's later
    one, so these lines must come before the models. The heads, about 0.15% of a 20 um segment,
    take this factor on top of the coefficient of their own that ngspice already applies.
    """
    card = RESISTOR_TEMPERATURE
    tc1 = f"({card['tc1']:g} + {card['tc1_per_ohm']:g} * {{{card['sheet']}}})"
    rise = f"(temper - {card['tnom']:g})"
    change = f"{tc1} * {rise} + {card['tc2']:g} * {rise} * {rise}"
    lines = ["* res_xhigh_po with the kit's temperature coefficients put back (pegpump.tech.sky130)"]
    for width in RESISTOR["widths"]:
        lines += [
            f".subckt {resistor_model(width)} r0 r1 sub mult=1 l=1",
            f"etemperature r0 body vol='({change}) * v(body, r1)'",
            f"xbody body r1 sub {DEVICES['res_xhigh_po'].model} l={{l}} w={width:g} mult={{mult}}",
            ".ends",
        ]
    return lines
