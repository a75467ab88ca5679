"""Clock chain cells"""

import dataclasses
from collections import Counter

import klayout.db as db
import pytest

from pegpump import builder, catalogue
from pegpump.cells import ClockBuffer, Inverter, Nonoverlap, Nor, RingOscillator
from pegpump.cells.gate_row import Gate, GateRow
from pegpump.checks.view_readback import check
from pegpump.tech import sky130
from pegpump.units import um

RING = catalogue.RING_OSCILLATOR
BUFFER = catalogue.BUFFER
NONOVERLAP = catalogue.NONOVERLAP
NFET, PFET = (sky130.DEVICES[device].model for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"))

# Gates of the catalogue, each drawn on its own or inside a clock chain cell
GATES = [
    catalogue.INVERTER,
    catalogue.LARGE_INVERTER,
    catalogue.RING_INVERTER,
    *catalogue.BUFFER_STAGES,
    catalogue.BUFFER_UNIT,
    catalogue.NONOVERLAP_INVERTER,
    catalogue.NONOVERLAP_NOR,
]

# A row of gates of unlike heights: a pFET row wider than the nFET's, a tall nFET, and odd fingers
TALL = Inverter(name="tall_inverter", nfet_width=20 * um, nfet_fingers=3, pfet_width=2.5 * um, pfet_fingers=4, length=0.5 * um)
WIDE_PFET = Inverter(name="wide_pfet_inverter", nfet_width=1 * um, nfet_fingers=1, pfet_width=1 * um, pfet_fingers=3, length=0.35 * um)
MIXED = ClockBuffer(name="buffer_mixed", inverters=(WIDE_PFET, catalogue.LARGE_INVERTER, TALL, catalogue.RING_INVERTER), copies=(1, 2, 1, 3))


def subcircuits(text):
    """Each subcircuit of a SPICE text: {name: (ports, [instance lines as word lists])}."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("X"):
            found[current][1].append(words)
    return found


def transistors(cell):
    """Every transistor of a cell with its terminals on the top level's nets: [(model, drain, gate, source, body)]."""
    blocks = subcircuits(cell.spice())

    # expand each instance of a subcircuit into its own transistors, naming inner nets by their path
    def expand(name, nets, path):
        _, lines = blocks[name]
        found = []
        for words in lines:
            terminals = [word for word in words[1:] if "=" not in word]
            model, terminals = terminals[-1], terminals[:-1]
            local = [nets.get(net, path + net) for net in terminals]
            if model in blocks:
                found += expand(model, dict(zip(blocks[model][0], local)), f"{path}{words[0]}/")
            else:
                found.append((model, *local))
        return found

    return expand(cell.name, {}, "")


def instances(cell):
    """The cell's own instances as {instance: {port of the gate: net}}."""
    blocks = subcircuits(cell.spice())
    _, lines = blocks[cell.name]
    return {words[0]: dict(zip(blocks[words[-1]][0], words[1:-1])) for words in lines}


def count(devices, terminal, model):
    """How many transistors of a model have each net on a terminal, 1 drain, 2 gate, 3 source, 4 body."""
    return Counter(device[terminal] for device in devices if device[0] == model)


def test_ring_is_a_line_of_three():
    gates = instances(RING)
    print("\n".join(f"{name}: {nets}" for name, nets in gates.items()))

    # follow the line from IN to OUT
    loads = {nets["IN"]: name for name, nets in gates.items()}
    assert len(loads) == len(gates), "a node drives two inverters"
    net, steps = "IN", 0
    while net != "OUT":
        net = gates[loads[net]]["OUT"]
        steps += 1
        assert steps <= len(gates), "the line does not reach OUT"
    print(f"IN reaches OUT through {steps} inverters")
    assert steps == len(gates) == 3
    assert all(nets.get("NWELL") == "VDD" for nets in gates.values())


def test_loop_through_the_latch_inverts():
    ring, latch = instances(RING), instances(NONOVERLAP)

    # join the ring's OUT to the generator's IN and PHASE2 to the ring's IN, as the booster does
    joined = {"ring/OUT": "clock", "latch/IN": "clock", "latch/PHASE2": "phase2", "ring/IN": "phase2"}
    edges = {}
    for prefix, gates in (("ring", ring), ("latch", latch)):
        for nets in gates.values():
            output = joined.get(f"{prefix}/{nets['OUT']}", f"{prefix}/{nets['OUT']}")
            for port in ("IN", "A", "B"):
                if port in nets:
                    source = joined.get(f"{prefix}/{nets[port]}", f"{prefix}/{nets[port]}")
                    edges.setdefault(source, []).append(output)

    # list every path of gates from PHASE2 back to itself
    def paths(net, seen):
        if net == "phase2" and seen:
            return [seen]
        found = []
        for target in edges.get(net, []):
            if target not in seen:
                found += paths(target, seen + [target])
        return found

    # expect the latch's own loop even, and every loop through the ring odd
    loops = paths("phase2", [])
    through_ring = [len(loop) for loop in loops if "clock" in loop]
    latch = [len(loop) for loop in loops if "clock" not in loop]
    print(f"loops of {sorted(through_ring)} gates through the ring, and of {latch} in the latch")
    assert latch == [2]
    assert through_ring and all(length % 2 == 1 for length in through_ring)


def test_ring_devices_per_net():
    devices = transistors(RING)
    fingers = RING.inverter.nfet_fingers, RING.inverter.pfet_fingers
    for net, driven, loaded in (("IN", False, True), ("N1", True, True), ("N2", True, True), ("OUT", True, False)):
        drains = count(devices, 1, NFET)[net], count(devices, 1, PFET)[net]
        gates = count(devices, 2, NFET)[net], count(devices, 2, PFET)[net]
        print(f"{RING.name} {net}: drains {drains}, gates {gates}")
        assert drains == (fingers if driven else (0, 0))
        assert gates == (fingers if loaded else (0, 0))


def test_buffer_stages_drive_the_next():
    gates = list(instances(BUFFER).values())

    # split the instances into their stages
    stages, start = [], 0
    for copies in BUFFER.copies:
        stages.append(gates[start:start + copies])
        start += copies
    assert start == len(gates)
    for index, stage in enumerate(stages):
        inputs, outputs = {nets["IN"] for nets in stage}, {nets["OUT"] for nets in stage}
        print(f"stage {index + 1}: {len(stage)} copies from {inputs} to {outputs}")
        assert len(inputs) == len(outputs) == 1
        if index == 0:
            assert inputs == {"IN"}
        else:
            assert inputs == {stages[index - 1][0]["OUT"]}
    assert outputs == {"OUT"}


def test_buffer_devices_per_net():
    devices = transistors(BUFFER)
    stages = len(BUFFER.copies)
    nodes = ["IN"] + [f"N{index}" for index in range(1, stages)] + ["OUT"]

    # count the nFET and pFET fingers of a stage, none beyond either end
    def fingers(stage):
        if not 0 <= stage < stages:
            return 0, 0
        inverter, copies = BUFFER.inverters[stage], BUFFER.copies[stage]
        return copies * inverter.nfet_fingers, copies * inverter.pfet_fingers

    for index, net in enumerate(nodes):
        driven, load = fingers(index - 1), fingers(index)
        drains = count(devices, 1, NFET)[net], count(devices, 1, PFET)[net]
        gates = count(devices, 2, NFET)[net], count(devices, 2, PFET)[net]
        print(f"{BUFFER.name} {net}: drains {drains}, gates {gates}")
        assert drains == driven and gates == load


def test_nonoverlap_cross_coupling():
    gates = instances(NONOVERLAP)
    print("\n".join(f"{name}: {nets}" for name, nets in gates.items()))

    # find the inverters and the NOR that drives each phase
    inverters = {nets["OUT"]: nets["IN"] for nets in gates.values() if "IN" in nets}
    nors = {nets["OUT"]: nets for nets in gates.values() if "A" in nets}
    assert inverters == {"INB": "IN", "DELAY1": "IN", "DELAY2": "DELAY1"}
    assert set(nors) == {"PHASE1", "PHASE2"}
    assert {nors["PHASE1"]["A"], nors["PHASE1"]["B"]} == {"DELAY2", "PHASE2"}
    assert {nors["PHASE2"]["A"], nors["PHASE2"]["B"]} == {"INB", "PHASE1"}


def test_nonoverlap_devices_per_net():
    devices = transistors(NONOVERLAP)
    inverter, nor = transistors(NONOVERLAP.inverter), transistors(NONOVERLAP.nor)

    # count the fingers on each net from the gates' own netlists
    def fingers(cell_devices, terminal, net, copies=1):
        return copies * count(cell_devices, terminal, NFET)[net], copies * count(cell_devices, terminal, PFET)[net]

    expected = {
        "IN": ((0, 0), fingers(inverter, 2, "IN", 2)),
        "INB": (fingers(inverter, 1, "OUT"), fingers(nor, 2, "A")),
        "DELAY1": (fingers(inverter, 1, "OUT"), fingers(inverter, 2, "IN")),
        "DELAY2": (fingers(inverter, 1, "OUT"), fingers(nor, 2, "A")),
        "PHASE1": (fingers(nor, 1, "OUT"), fingers(nor, 2, "B")),
        "PHASE2": (fingers(nor, 1, "OUT"), fingers(nor, 2, "B")),
    }
    for net, (drains, gates) in expected.items():
        found = fingers(devices, 1, net), fingers(devices, 2, net)
        print(f"{NONOVERLAP.name} {net}: drains and gates {found}, from the gates' own netlists {(drains, gates)}")
        assert found == (drains, gates)


@pytest.mark.parametrize("cell", [RING, BUFFER, NONOVERLAP, MIXED], ids=lambda cell: cell.name)
def test_bodies_and_sources(cell):
    devices = transistors(cell)
    nfets = [device for device in devices if device[0] == NFET]
    pfets = [device for device in devices if device[0] == PFET]
    print(f"{cell.name}: {len(nfets)} nFETs, {len(pfets)} pFETs")
    assert len(nfets) + len(pfets) == len(devices)
    assert {(device[3], device[4]) for device in nfets} == {("VSS", "PWELL")}
    assert {device[4] for device in pfets} == {"VDD"}

    # every pFET's source is VDD or, in a NOR's series stack, a net inside the gate
    assert all(device[3] == "VDD" or "/" in device[3] for device in pfets)
    assert "m=" not in cell.spice()


@pytest.mark.parametrize(
    "cls, fields, reason",
    [
        (RingOscillator, {"name": "ring", "inverter": "ring_inverter"}, "inverter:"),
        (RingOscillator, {"name": "ring 2", "inverter": catalogue.RING_INVERTER}, "name:"),
        (ClockBuffer, {"name": "buffer", "inverters": [catalogue.RING_INVERTER], "copies": (1,)}, "inverters:"),
        (ClockBuffer, {"name": "buffer", "inverters": (), "copies": ()}, "inverters:"),
        (ClockBuffer, {"name": "buffer", "inverters": (catalogue.RING_INVERTER,), "copies": (1, 2)}, "copies:"),
        (ClockBuffer, {"name": "buffer", "inverters": (catalogue.RING_INVERTER,), "copies": (0,)}, "copies:"),
        (ClockBuffer, {"name": "buffer", "inverters": (catalogue.RING_INVERTER,), "copies": (True,)}, "copies:"),
        (ClockBuffer, {"name": "buffer", "inverters": (catalogue.RING_INVERTER, "buffer_inverter"), "copies": (1, 1)}, "inverters:"),
        (
            ClockBuffer,
            {"name": "buffer", "inverters": (catalogue.RING_INVERTER, dataclasses.replace(catalogue.RING_INVERTER, nfet_fingers=2)), "copies": (1, 1)},
            "ring_inverter:",
        ),
        (Nonoverlap, {"name": "nonoverlap", "inverter": catalogue.NONOVERLAP_NOR, "nor": catalogue.NONOVERLAP_NOR}, "inverter:"),
        (Nonoverlap, {"name": "nonoverlap", "inverter": catalogue.NONOVERLAP_INVERTER, "nor": catalogue.NONOVERLAP_INVERTER}, "nor:"),
        (
            Nonoverlap,
            {"name": "nonoverlap", "inverter": dataclasses.replace(catalogue.NONOVERLAP_INVERTER, name="nonoverlap_nor"), "nor": catalogue.NONOVERLAP_NOR},
            "nonoverlap_nor:",
        ),
    ],
    ids=[
        "not_inverter",
        "bad_name",
        "list",
        "no_stage",
        "copies_mismatch",
        "zero_copies",
        "bool_copies",
        "stage_not_inverter",
        "name_clash",
        "inverter_not_inverter",
        "nor_not_nor",
        "nor_name_clash",
    ],
)
def test_bad_field(cls, fields, reason):
    with pytest.raises(ValueError) as error:
        cls(**fields)
    print(f"{cls.__name__}: {error.value}")
    assert str(error.value).startswith(reason)


@dataclasses.dataclass(frozen=True)
class SharedInputs(Inverter):
    """An inverter that claims to bring two inputs out on the same bus, to trip the row's crossing check."""

    @property
    def ports(self):
        return ("A", "B", "OUT", "VDD", "VSS", "PWELL", "NWELL")

    def pins(self):
        pins = super().pins()
        return {"A": pins["IN"], "B": pins["IN"], **{port: pins[port] for port in self.ports[2:]}}


@dataclasses.dataclass(frozen=True)
class Pair(GateRow):
    """One gate of two inputs in a row."""

    name: str
    gate: object
    kit: str = "sky130"

    @property
    def ports(self):
        return ("A", "B", "OUT", "VDD", "VSS", "PWELL")

    def check(self):
        self.check_gates()

    def gates(self):
        return [Gate(self.gate, {"A": "A", "B": "B", "OUT": "OUT"})]


def test_crossing_leads_refused():
    gate = SharedInputs(name="shared", nfet_width=1 * um, nfet_fingers=1, pfet_width=1 * um, pfet_fingers=1, length=0.35 * um)
    with pytest.raises(ValueError) as error:
        Pair(name="pair", gate=gate)
    print(f"refused: {error.value}")
    assert "cross" in str(error.value)


def pin_shapes(gds, name):
    """Each pin text of a cell's top level with the box of its pin shape, um: {text: (metal, box)}."""
    library = db.Layout()
    library.read(str(gds))
    top = library.cell(name)
    found = {}
    for metal in sky130.LEF_LAYERS:
        index = library.find_layer(*sky130.LAYERS[metal + "_pin"])
        if index is None:
            continue
        boxes = [shape.box for shape in top.shapes(index).each(db.Shapes.SBoxes)]
        for shape in top.shapes(index).each(db.Shapes.STexts):
            box = next(box for box in boxes if box.contains(shape.text_pos))
            found[shape.text_string] = (metal, tuple(round(value * library.dbu, 3) for value in (box.left, box.bottom, box.right, box.top)))
    return found


@pytest.mark.parametrize("cell", GATES + [RING, BUFFER, NONOVERLAP], ids=lambda cell: cell.name)
def test_pins_are_the_labels(cell, tmp_path):
    _, gds, _ = builder.build(cell, tmp_path)
    drawn = pin_shapes(gds, cell.name)
    pins = {port: (metal, tuple(round(value, 3) for value in box)) for port, (metal, box) in cell.pins().items()}
    for port, (metal, box) in pins.items():
        print(f"{cell.name}: {port} on {metal} at {box}, drawn {drawn.get(port)}")
    assert pins == drawn


def merged(gds, name, metal):
    """A metal's drawn shapes, flattened and merged."""
    library = db.Layout()
    library.read(str(gds))
    index = library.find_layer(*sky130.LAYERS[metal])
    return library, db.Region(library.cell(name).begin_shapes_rec(index)).merged()


def piece(region, box, dbu):
    """The merged polygon that overlaps a box in um."""
    probe = db.Region(db.Box(*(round(value / dbu) for value in box)))
    found = [polygon for polygon in region.each() if not (db.Region(polygon) & probe).is_empty()]
    assert len(found) == 1, f"{len(found)} pieces overlap {box}"
    return found[0]


@pytest.mark.parametrize("cell", [RING, BUFFER, NONOVERLAP, MIXED], ids=lambda cell: cell.name)
def test_supplies_joined_on_met1(cell, tmp_path):
    _, gds, _ = builder.build(cell, tmp_path)
    library, met1 = merged(gds, cell.name, "met1")
    plan, dbu = cell.plan, library.dbu
    rail = piece(met1, plan.rail, dbu)
    band = piece(met1, cell.pins()["PWELL"][1], dbu)
    assert rail != band

    # every gate's VDD bus and n+ strip lie on the rail's met1, and its p+ strip on the p+ ring's
    for index, pins in enumerate(plan.pins):
        boxes = ", ".join(str(tuple(round(value, 3) for value in pins[port][1])) for port in ("VDD", "NWELL", "PWELL"))
        print(f"{cell.name} gate {index + 1}: VDD, NWELL and PWELL at {boxes}")
        assert piece(met1, pins["VDD"][1], dbu) == rail
        assert piece(met1, pins["NWELL"][1], dbu) == rail
        assert piece(met1, pins["PWELL"][1], dbu) == band


def test_large_final_stage_builds(tmp_path):
    cell = dataclasses.replace(BUFFER, name="buffer_64", copies=BUFFER.copies[:-1] + (64,))
    print(f"building {cell.name} with {sum(cell.copies)} inverters")
    builder.build(cell, tmp_path)
    assert check(cell, tmp_path) == []
    gates = instances(cell)
    assert sum(nets["OUT"] == "OUT" for nets in gates.values()) == 64


def test_chain_feed_meets_the_least_feed():
    from pegpump.studies import body_leakage

    # total the nFET width of the chain, both buffers included, with a NOR's fingers for each input
    def width(cell):
        total = 0.0
        for gate in cell.gates():
            inputs = 2 if isinstance(gate.cell, Nor) else 1
            total += inputs * gate.cell.um["nfet_width"] * gate.cell.nfet_fingers
        return total

    total = width(RING) + width(NONOVERLAP) + 2 * width(BUFFER)

    # hold the segments to the least feed, 2.674 MOhm for 1,000 um, of the primitives guide
    least = 2.674e6 * 1000 / total
    segments = body_leakage.segment_count(least, 111.11e3)
    print(f"chain nFET {total:g} um, least feed {least / 1e3:.0f} kOhm, {segments} segments, catalogue {catalogue.CHAIN_BIAS.segments}")
    assert total == pytest.approx(4160)
    assert catalogue.CHAIN_BIAS.segments == segments
