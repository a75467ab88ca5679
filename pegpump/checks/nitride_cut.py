"""Nitride cut check"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .. import catalogue
from ..tech.sky130 import THIN
from .guard_ring import read, shapes
from .view_readback import check_each

# Rule values of the kit's periphery rules, um
ENCLOSURE = THIN["npc_enclosure"]
GATE_SPACING = THIN["npc_to_gate"]

# Places named in a reason
SHOWN = 3


def places(region, dbu):
    """The first few centres of a region's shapes in um, and how many more there are."""
    centres = [polygon.bbox().center().to_dtype(dbu) for polygon in region.each()]
    centres.sort(key=lambda point: (point.x, point.y))
    text = ", ".join(f"({point.x:.3f}, {point.y:.3f})" for point in centres[:SHOWN])
    if len(centres) > SHOWN:
        text += f" and {len(centres) - SHOWN} more"
    return text


def check_layout(layout, top):
    """The reasons why a cell's nitride cut breaks licon.15, licon.18 or npc.4; none when it passes."""
    dbu = layout.dbu
    diff, tap, poly = (shapes(top, layout, name) for name in ("diff", "tap", "poly"))
    npc = shapes(top, layout, "npc")

    # take the contacts that land on poly alone
    licon = shapes(top, layout, "licon")
    contacts = licon.interacting(poly).not_interacting(diff).not_interacting(tap)
    gates = poly & diff
    if not gates.is_empty() and contacts.is_empty():
        return ["the cell has gates but no poly contact"]
    reasons = []

    # find contacts not wholly in NPC (licon.18)
    bare = contacts.not_inside(npc)
    if not bare.is_empty():
        reasons.append(f"licon.18: {bare.count()} poly contacts not wholly inside NPC, at {places(bare, dbu)}")

    # find contacts that NPC encloses by less than its rule (licon.15)
    distance = round(ENCLOSURE / dbu)
    errors = npc.enclosing_check(contacts.inside(npc), distance, False, db.Metrics.Euclidian)
    short = contacts.interacting(errors.second_edges())
    if not short.is_empty():
        reasons.append(
            f"licon.15: {short.count()} poly contacts enclosed by less than {ENCLOSURE:g} um of NPC, at {places(short, dbu)}"
        )

    # find NPC over a gate or too near one (npc.4)
    over = npc & gates
    if not over.is_empty():
        reasons.append(f"npc.4: NPC covers {over.count()} pieces of gate, at {places(over, dbu)}")
    errors = npc.separation_check(gates, round(GATE_SPACING / dbu), False, db.Metrics.Euclidian)
    near = gates.interacting(errors.second_edges())
    if not near.is_empty():
        reasons.append(f"npc.4: {near.count()} gates lie less than {GATE_SPACING:g} um from NPC, at {places(near, dbu)}")
    return reasons


def check(cell, build):
    """The reasons why a cell's built GDS breaks a nitride cut rule; none when it passes."""
    opened, reason = read(Path(build) / "gds" / f"{cell.name}.gds", cell.name)
    if opened is None:
        return [reason]
    return check_layout(*opened)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the nitride cut around poly contacts and gates in each cell's GDS.")
    parser.add_argument("--build", default="build", help="folder holding gds/ (default build)")
    arguments = parser.parse_args(argv)
    return check_each("check-nitride", list(catalogue.CELLS), check, arguments.build)


if __name__ == "__main__":
    sys.exit(main())
