"""Lone guard ring check"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .. import catalogue
from ..cells import DnwRing, TapRing
from ..tech.sky130 import LAYERS
from .guard_ring import read
from .view_readback import check_each

# Drawn layers that the extraction reads
DRAWN = ("tap", "psdm", "nsdm", "licon", "li", "mcon", "met1", "nwell", "dnwell")

# Conductors, and the pairs that touch through a cut or join as one well. Only n+ tap joins the
# n-well, since p+ in n-well makes a junction, not a contact.
CONDUCTORS = ("ptap", "ntap", "licon", "li", "mcon", "met1", "nwell", "dnwell")
JOINS = (
    ("ptap", "licon"),
    ("ntap", "licon"),
    ("licon", "li"),
    ("li", "mcon"),
    ("mcon", "met1"),
    ("ntap", "nwell"),
    ("nwell", "dnwell"),
)

# Name of each implant in messages
IMPLANTS = {"p": "p+", "n": "n+"}


def rings():
    """The catalogue's cells that hold a guard ring and no device."""
    return [cell for cell in catalogue.CELLS if isinstance(cell, (TapRing, DnwRing))]


def implants(cell):
    """The implant of the tap ring that each port's net must hold."""
    if isinstance(cell, DnwRing):
        return {"DNW": "n", "PWELL": "p"}
    return {port: cell.implant for port in cell.ports}


class Extraction:
    """The nets of a cell, flattened, with each layer as a region in database units."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu

        # flatten each layer and split the tap by implant
        self.regions = {name: db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))) for name in DRAWN}
        self.regions["ptap"] = self.regions["tap"] & self.regions["psdm"]
        self.regions["ntap"] = self.regions["tap"] & self.regions["nsdm"]

        # join the conductors in one flat circuit
        self.netlist = db.LayoutToNetlist(top.name, layout.dbu)
        for name, region in self.regions.items():
            self.netlist.register(region, name)

        # join each conductor to itself first, or its own shapes stay apart and probes find nothing
        for name in CONDUCTORS:
            self.netlist.connect(self.regions[name])
        for lower, upper in JOINS:
            self.netlist.connect(self.regions[lower], self.regions[upper])
        self.netlist.extract_netlist()

    def probe(self, layer, position):
        """The net of a layer at a position, or None."""
        return self.netlist.probe_net(self.regions[layer], position)

    def shapes(self, net, layer):
        """The merged shapes of a net on one layer."""
        region = self.netlist.shapes_of_net(net, self.regions[layer], True)
        region.merge()
        return region


def texts(layout, top):
    """Each text of the top cell alone: (text, layer and purpose, position in database units).

    The tap rings inside dnw_ring keep the VSS and VDD labels of their own cells, which name no port
    of the top cell, so texts below the top cell don't count.
    """
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.append((shape.text_string, (info.layer, info.datatype), shape.text_pos))
    return found


def largest_hole(polygon):
    """The largest hole of a polygon, as a polygon."""
    holes = [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]
    return max(holes, key=lambda hole: hole.area())


def sides(polygon):
    """The four sides of a ring between its corners, by name, as boxes."""
    outer, inner = polygon.bbox(), largest_hole(polygon).bbox()
    return {
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
    }


def find_ring(extraction, net, port, implant):
    """A closed tap ring of an implant on a net with a licon on each side; returns (polygon, None) or (None, reason)."""
    name = IMPLANTS[implant]
    tap = extraction.shapes(net, implant + "tap")
    if tap.is_empty():
        others = [IMPLANTS[other] for other in IMPLANTS if not extraction.shapes(net, other + "tap").is_empty()]
        held = f", only {' and '.join(others)} tap" if others else ""
        return None, f"the net of port {port} holds no {name} tap{held}"
    closed = [polygon for polygon in tap.each() if polygon.holes() > 0]
    if not closed:
        return None, f"the {name} tap of port {port} is open and has no hole"

    # keep an n+ ring whole inside n-well
    if implant == "n":
        closed = [polygon for polygon in closed if (db.Region(polygon) - extraction.regions["nwell"]).is_empty()]
        if not closed:
            return None, f"the n+ ring of port {port} is not inside n-well"

    # find a ring with a licon on every side
    licons = extraction.shapes(net, "licon")
    reasons = []
    for polygon in closed:
        body = db.Region(polygon)
        bare = [side for side, box in sides(polygon).items() if (licons & (body & db.Region(box))).is_empty()]
        if not bare:
            return polygon, None
        reasons.append(f"the {name} ring of port {port} has no licon on its {' and '.join(bare)} side")
    return None, reasons[0]


def check_labels(layout, top, ports, extraction):
    """Each port's net from its one label on met1's pin purpose; returns ({port: net}, reasons)."""
    pin = LAYERS["met1_pin"]
    found = texts(layout, top)
    reasons = []

    # refuse a text that is no port, or a port's text off met1's pin purpose
    for text, layer, _ in found:
        if text not in ports:
            reasons.append(f"label {text} on {layer[0]}/{layer[1]} is no port")
        elif layer != pin:
            reasons.append(f"label {text} lies on {layer[0]}/{layer[1]}, not on met1's pin purpose")

    # find each port's one label and the met1 net under it
    nets = {}
    for port in ports:
        positions = [position for text, layer, position in found if text == port and layer == pin]
        if not positions:
            reasons.append(f"port {port} has no label on met1's pin purpose")
            continue
        if len(positions) > 1:
            reasons.append(f"port {port} has {len(positions)} labels on met1's pin purpose")
            continue
        net = extraction.probe("met1", positions[0])
        if net is None:
            where = positions[0].to_dtype(layout.dbu)
            reasons.append(f"the label of port {port} at ({where.x:.3f}, {where.y:.3f}) um lies on no met1")
            continue
        nets[port] = net
    return nets, reasons


def check_wells(extraction, nets, found):
    """Reasons why a deep n-well ring's p+ ring or deep n-well sits wrongly in its n-well ring."""

    # leave a missing label or ring to the reasons already given
    if "DNW" not in nets or "DNW" not in found or "PWELL" not in found:
        return []

    # find the n-well ring around the n+ ring
    ring = db.Region(found["DNW"])
    wells = [polygon for polygon in extraction.shapes(nets["DNW"], "nwell").each() if polygon.holes() > 0]
    wells = [polygon for polygon in wells if (ring - db.Region(polygon)).is_empty()]
    if not wells:
        return ["the n-well of port DNW is no closed ring around its n+ ring"]
    hole = db.Region(largest_hole(wells[0]))

    # place the p+ ring and the deep n-well against the hole
    reasons = []
    if not (db.Region(found["PWELL"]) - hole).is_empty():
        reasons.append("the p+ ring of port PWELL is not inside the n-well ring's hole")
    dnwell = extraction.regions["dnwell"]
    if dnwell.is_empty():
        reasons.append("the cell holds no deep n-well")
    else:
        bare = (hole - dnwell).area() * extraction.dbu**2
        if bare > 0:
            reasons.append(f"the deep n-well leaves {bare:.3f} um2 of the n-well ring's hole uncovered")
    return reasons


def check(cell, build):
    """The reasons why a lone ring's built GDS fails; none when it passes."""
    path = Path(build) / "gds" / f"{cell.name}.gds"
    opened, reason = read(path, cell.name)
    if opened is None:
        return [reason]
    layout, top = opened
    extraction = Extraction(layout, top)
    wanted = implants(cell)
    reasons = []

    # refuse tap under both implants or under none
    regions = extraction.regions
    if not (regions["ptap"] & regions["nsdm"]).is_empty():
        reasons.append("some tap lies under both psdm and nsdm")
    if not (regions["tap"] - regions["psdm"] - regions["nsdm"]).is_empty():
        reasons.append("some tap lies under neither psdm nor nsdm")

    # tie each port to one net by its label
    nets, unlabelled = check_labels(layout, top, cell.ports, extraction)
    reasons += unlabelled

    # keep the ports apart
    sharing = {}
    for port, net in nets.items():
        sharing.setdefault(net.cluster_id, []).append(port)
    for ports in sharing.values():
        if len(ports) > 1:
            reasons.append(f"ports {' and '.join(ports)} share one net")

    # find each port's tap ring
    found = {}
    for port, net in nets.items():
        if port not in wanted:
            reasons.append(f"port {port} has no implant that this check knows")
            continue
        polygon, reason = find_ring(extraction, net, port, wanted[port])
        if polygon is None:
            reasons.append(reason)
        else:
            found[port] = polygon

    # place a deep n-well ring's wells
    if isinstance(cell, DnwRing):
        reasons += check_wells(extraction, nets, found)
    return reasons


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the ports, nets and tap rings of each lone guard ring's GDS.")
    parser.add_argument("--build", default="build", help="folder holding gds/ (default build)")
    arguments = parser.parse_args(argv)
    return check_each("check-rings", rings(), check, arguments.build, kind="rings")


if __name__ == "__main__":
    sys.exit(main())
