"""Routes A and B hand check tests"""

import pytest

from pegpump import catalogue
from pegpump.models import inverter_table, ring_model
from pegpump.tech import sky130
from pegpump.studies import routes

TABLES = ring_model.TABLE.parent


@pytest.fixture(scope="module")
def table():
    return inverter_table.read(ring_model.TABLE)


# -- route B's loss


def test_loss_by_hand():
    # node 3, 1.2 pF at 0.45 V, against 10 pF: 3 x 1.2 x 0.45 / 10 V
    found = routes.loss(3, 1.2e-12, 0.45, 10e-12)
    print(f"loss from node 3: {found * 1e3:.2f} mV against 162.00 mV by hand")
    assert found == pytest.approx(0.162, rel=1e-9)


@pytest.mark.parametrize("node, switched, rail, capacitance", [(0, 1e-12, 0.45, 1e-11), (1.5, 1e-12, 0.45, 1e-11), (1, -1e-12, 0.45, 1e-11), (1, 1e-12, float("nan"), 1e-11), (1, 1e-12, 0.45, 0)])
def test_loss_refuses(node, switched, rail, capacitance):
    print(f"loss refuses node {node!r}, Csw {switched!r}, rail {rail!r} and C {capacitance!r}")
    with pytest.raises(ValueError):
        routes.loss(node, switched, rail, capacitance)


def test_ring_and_latch_by_hand():
    # add the loop's nets from the ring model, the NORs' inner pFET nodes only adding to them
    loop = ring_model.Loop(nonoverlap=routes.STUDIED_NONOVERLAP)
    nets = ("N1", "N2", "OUT", "INB", "DELAY1", "DELAY2", "PHASE1", "PHASE2")
    hand = sum(loop.capacitance(net) for net in nets)
    found = routes.switched_capacitance(0)
    print(f"ring and latch: {found * 1e15:.1f} fF against the loop's nets' {hand * 1e15:.1f} fF")
    assert hand <= found <= 1.02 * hand


def test_buffer_stage_by_hand():
    # take stage 2's gates and stage 1's drains, for each phase's buffer
    stage1, stage2 = catalogue.BUFFER_STAGES[:2]
    nfet, pfet = (sky130.FET_CAPACITANCE[name] for name in ("nfet_01v8_lvt", "pfet_01v8_lvt"))
    gates = 16 * (nfet.oxide * 0.35 + 2 * nfet.overlap) + 4 * (pfet.oxide * 0.35 + 2 * pfet.overlap)
    drains = 2.32 * nfet.junction_area + (16.58 - 8) * nfet.junction_side + 8 * nfet.junction_gate_side
    drains += 2 * (0.145 * pfet.junction_area + (1.29 - 1) * pfet.junction_side + 1 * pfet.junction_gate_side)
    hand = 2 * (gates + drains) * 1e-15
    found = routes.switched_capacitance(1) - routes.switched_capacitance(0)
    print(f"buffer stage 1 of {stage1.name} into {stage2.name}: {found * 1e15:.1f} fF against {hand * 1e15:.1f} fF by hand")
    assert found == pytest.approx(hand, rel=1e-3)


def test_final_stage_stays_on_vin():
    print("a rail that would feed the final buffer stage is refused")
    with pytest.raises(ValueError, match="final stage"):
        routes.switched_capacitance(len(catalogue.BUFFER.inverters))


@pytest.mark.parametrize("losses, node", [([0.04, 0.06], 1), ([0.06, 0.04], 2), ([0.06, 0.07], 0), ([0.04, 0.05], 2)])
def test_deepest_node(losses, node):
    print(f"losses {losses} give node {node}")
    assert routes.deepest(losses, 0.05) == node


# -- route A's judgement


@pytest.mark.parametrize("ratio, slow, expected", [(3.301, 900e3, False), (3.299, 900e3, True), (3.0, 793.9e3, False), (3.0, 794.1e3, True)])
def test_route_a_judged(ratio, slow, expected):
    print(f"ratio {ratio} with ss at {slow / 1e3:g} kHz meets: {expected}")
    assert routes.meets(ratio, slow) is expected


@pytest.mark.parametrize("fast, expected", [(5.8e6, 400e3), (1.45e6, 800e3)])
def test_held_takes_the_lower(fast, expected):
    print(f"ss of 800 kHz with ff_hot at {fast / 1e6:g} MHz is held at {expected / 1e3:g} kHz")
    assert routes.held(800e3, fast, 2.9e6) == pytest.approx(expected)


@pytest.mark.parametrize("slow_hot, expected", [(0.5e6, 1.65e6), (1.0e6, 2.9e6)])
def test_fast_limit_takes_the_lower(slow_hot, expected):
    print(f"ss_hot at {slow_hot / 1e6:g} MHz limits ff_hot to {expected / 1e6:g} MHz")
    assert routes.fast_limit(slow_hot, 2.9e6, 3.3) == pytest.approx(expected)


def judged(name, slow):
    """A lever's clocks with ff_hot under the ceiling, so that ss is held at its own clock."""
    return routes.Judged(routes.Lever(name, {}), {"ss_hot": 1e6, "ff_hot": 2e6, "ss": slow})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_fastest_lever(order):
    pair = [judged("slower", 500e3), judged("faster", 600e3)]
    chosen = routes.fastest([pair[index] for index in order])
    print(f"levers in order {order}: the fastest is {chosen.lever.name}")
    assert chosen.lever.name == "faster"


def test_pfet_bias_reaches_the_table(table):
    print("the pFET with its n-well 0 V and 0.3 V below VIN reads the table's own entries")
    for bias in inverter_table.BIASES:
        seen = routes.PfetBias(table, bias)
        assert seen["tt", "pfet", 0.30, 0.0] == pytest.approx(table["tt", "pfet", 0.30, bias])
        assert seen["tt", "nfet", 0.30, 0.0] == table["tt", "nfet", 0.30, 0.0]


def test_present_chain_matches_the_model(table):
    # compare with the ring model's own clock at the chain's p-well
    lever = routes.Lever("present chain", routes.PRESENT_WELLS)
    for corner in routes.CORNERS:
        found = routes.frequency(table, lever, corner)
        loop = ring_model.Loop(nonoverlap=routes.STUDIED_NONOVERLAP)
        expected = ring_model.clock(table, corner, routes.VIN, routes.PRESENT_WELLS[corner], k=routes.STUDIED_K, loop=loop).frequency
        print(f"{corner}: {found / 1e3:.0f} kHz")
        assert found == pytest.approx(expected, rel=1e-12)


def test_highest_well(table):
    # check that ff_hot sits at its limit there and passes it 10 mV higher
    lever = routes.Lever("by process", routes.BY_PROCESS)
    well = routes.highest_well(table, lever)
    limit = routes.fast_limit(routes.frequency(table, lever, "ss_hot"))

    # take ff_hot's clock at a p-well voltage
    def fast(volts):
        return routes.frequency(table, routes.Lever("by process", {**routes.BY_PROCESS, "ff_hot": volts}), "ff_hot")

    print(f"ff_hot's p-well at most {well:.4f} V, where ff_hot runs at {fast(well) / 1e6:.4f} MHz against {limit / 1e6:.4f} MHz")
    assert fast(well) == pytest.approx(limit, rel=1e-6)
    assert fast(well + 0.01) > limit


def test_odd_ring_refused(table):
    print("a ring lengthened by an odd number of stages is refused")
    with pytest.raises(ValueError, match="added_stages"):
        routes.frequency(table, routes.Lever("odd", routes.PRESENT_WELLS, added_stages=1), "ss")


# -- the tables


def test_missing_tables(tmp_path, capsys):
    print("a folder without the tables fails")
    assert routes.main(["--tables", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "no file" in capsys.readouterr().err
    assert not (tmp_path / "out" / "routes.md").exists()


@pytest.mark.parametrize("garbled", ["inverter.csv", f"{catalogue.PUMP_DIODE.name}.csv"])
def test_garbled_table(tmp_path, capsys, garbled):
    # copy both tables, then garble one
    for name in ("inverter.csv", f"{catalogue.PUMP_DIODE.name}.csv"):
        (tmp_path / name).write_text((TABLES / name).read_text())
    path = tmp_path / garbled
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].rsplit(",", 1)[0] + ",garbled"
    path.write_text("\n".join(lines) + "\n")
    assert routes.main(["--tables", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    print(f"a garbled {garbled} fails: {error.strip()}")
    assert "not a number" in error
    assert not (tmp_path / "out" / "routes.md").exists()


def test_study_runs(tmp_path):
    print("the study writes its report with both verdicts")
    assert routes.main(["--tables", str(TABLES), "--out", str(tmp_path)]) == 0
    text = (tmp_path / "routes.md").read_text()
    assert "Route A is" in text and "Route B" in text
