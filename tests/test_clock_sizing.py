"""Clock chain sizing study"""

import tomllib
from pathlib import Path

import pytest

from pegpump import catalogue, corners
from pegpump.studies import clock_sizing
from pegpump.models import diode_table
from pegpump.models.clock_figures import Figures

TABLES = Path(__file__).resolve().parents[1] / "views" / "characterisation"

# Lines as signoff sim prints them, one run passing and one whose post script failed
PRINTED = """\
clock_chain tt: f_clk_hz=1.3225e+06, swing_pct=88.142, droop_mv=22.727, dead_pct=11.371, edge_pct=34.415, duty1_pct=29.797, duty2_pct=43.552, iin_ua=11.835, pwell_v=0.26683, vout_v=1.0051
clock_chain sf: the post of bench clock_chain exited with 1: clock_figures: fewer than 4 whole periods of both clocks through 0.15 V; see post.log
clock_start tt: f_clk_hz=9e+05, swing_pct=80, droop_mv=30, dead_pct=10, edge_pct=20, duty1_pct=30, duty2_pct=40, iin_ua=10, pwell_v=0.2, vout_v=0.5
Not a sign-off. Schematic of chain_bias, ring_oscillator, nonoverlap, clock_buffer, dickson_pump
"""


def test_parse_passing_and_failed_runs():
    found = clock_sizing.parse(PRINTED, "clock_chain")
    print(found)
    assert set(found) == {"tt", "sf"}

    # read every figure back in SI units
    figures = found["tt"].figures
    assert figures.frequency == pytest.approx(1.3225e6)
    assert figures.swing == pytest.approx(0.88142)
    assert figures.droop == pytest.approx(22.727e-3)
    assert figures.dead == pytest.approx(0.11371)
    assert figures.supply == pytest.approx(11.835e-6)

    # keep the failed run's reason, with no figures
    assert found["sf"].figures is None
    assert "fewer than 4 whole periods" in found["sf"].reason


def test_parse_keeps_benches_apart():
    found = clock_sizing.parse(PRINTED, "clock_start")
    print(found)
    assert set(found) == {"tt"} and found["tt"].figures.frequency == pytest.approx(9e5)


@pytest.mark.parametrize(
    "line",
    [
        "clock_chain tt: f_clk_hz=1.3e+06, swing_pct=88.1",
        "clock_chain tt: f_clk_hz=1.3e+06, swing_pct=eighty, droop_mv=22, dead_pct=11, edge_pct=34, duty1_pct=29, duty2_pct=43, iin_ua=11, pwell_v=0.26, vout_v=1.0",
        "clock_chain tt:",
    ],
    ids=["missing figures", "garbled number", "empty"],
)
def test_parse_refuses_incomplete_runs(line):
    found = clock_sizing.parse(line, "clock_chain")
    print(found)
    assert found["tt"].figures is None and found["tt"].reason


def test_every_project_corner_has_a_floor_entry():
    names = [corner.name for corner in corners.project()]
    print(names)
    assert list(clock_sizing.FLOORS) == names


def test_four_by_four_keeps_the_final_stage():
    four, chosen = clock_sizing.FOUR_BY_FOUR, clock_sizing.catalogue.BUFFER

    # compare the final stages and the stage counts
    def final(buffer):
        inverter, copies = buffer.inverters[-1], buffer.copies[-1]
        return copies * inverter.nfet_fingers * inverter.um["nfet_width"], copies * inverter.pfet_fingers * inverter.um["pfet_width"]

    def widths(buffer):
        return [copies * inverter.nfet_fingers * inverter.um["nfet_width"] for inverter, copies in zip(buffer.inverters, buffer.copies)]

    print(f"four by four {widths(four)}, chosen {widths(chosen)}")
    assert final(four) == final(chosen)
    assert [later / earlier for earlier, later in zip(widths(four), widths(four)[1:])] == [4, 4, 4]
    assert [later / earlier for earlier, later in zip(widths(chosen), widths(chosen)[1:])] == [2] * 7
    assert len(four.copies) % 2 == len(chosen.copies) % 2 == 0


def figures(**changes):
    """Figures of a clock at tt, with some changed."""
    values = dict(frequency=1.3e6, swing=0.88, droop=22e-3, dead=0.11, edge=0.3, duty1=0.3, duty2=0.43, supply=12e-6, pwell=0.27, vout=1.0)
    values.update(changes)
    return Figures(**values)


def test_first_look_refuses_overlapping_phases():
    vout, startup, reason = clock_sizing.first_look(corners.named("tt"), figures(dead=-0.05), {})
    print(vout, startup, reason)
    assert vout is None and startup is None and reason == "the phases overlap"


@pytest.mark.parametrize("duty1, duty2", [(0.51, 0.5), (0.5, 0.51)])
def test_first_look_refuses_clocks_high_together(duty1, duty2):
    # take a dead time that the measure read as a gap, with duties over a period in all
    table = diode_table.read(TABLES / f"{catalogue.PUMP_DIODE.name}.csv")
    vout, startup, reason = clock_sizing.first_look(corners.named("tt"), figures(dead=0.4, duty1=duty1, duty2=duty2), table)
    print(duty1, duty2, reason)
    assert vout is None and startup is None and reason == "the phases overlap"


def test_first_look_takes_duties_just_under_a_period():
    table = diode_table.read(TABLES / f"{catalogue.PUMP_DIODE.name}.csv")
    vout, startup, reason = clock_sizing.first_look(corners.named("tt"), figures(duty1=0.5, duty2=0.49), table)
    print(vout, startup, reason)
    assert vout is not None and reason == ""


def test_first_look_gives_the_models_refusal():
    # take edges and dead time that fill the whole period, which the Dickson model refuses
    table = diode_table.read(TABLES / f"{catalogue.PUMP_DIODE.name}.csv")
    vout, startup, reason = clock_sizing.first_look(corners.named("tt"), figures(edge=0.4, dead=0.95), table)
    print(vout, startup, reason)
    assert vout is None and startup is None and "leave no time" in reason


# Clock and p-well voltage of the chain at each corner with a clock, from the sizing run of the clock
# chain guide (section Sizing)
SIZED = {
    "tt": (1.41486e6, 0.285617),
    "tt_cold": (3.14405e5, 0.300562),
    "tt_hot": (3.39261e6, 0.195005),
    "ss": (4.78491e5, 0.286699),
    "ss_hot": (1.58773e6, 0.198328),
    "ff_cold": (9.33119e5, 0.299866),
    "ff": (3.28051e6, 0.287527),
    "ff_hot": (6.55727e6, 0.200494),
}


@pytest.mark.parametrize("corner", list(SIZED))
def test_ring_model_holds_the_sized_clock_and_not_half(corner):
    from pegpump.models import inverter_table, ring_model

    table = inverter_table.read(ring_model.TABLE)
    frequency, well = SIZED[corner]
    figures = Figures(frequency=frequency, swing=0.9, droop=0.02, dead=0.1, edge=0.3, duty1=0.3, duty2=0.4, supply=1e-5, pwell=well, vout=1.0)
    model, ratio = clock_sizing.ring_ratio(table, corner, figures)
    print(f"{corner}: clock {frequency / 1e3:.0f} kHz, model {model / 1e3:.0f} kHz, ratio {ratio:.3f}")
    assert ring_model.within(model, frequency)
    assert not ring_model.within(model, frequency / 2)


def test_study_config_adds_the_skewed_corners(tmp_path):
    path = clock_sizing.study_config(tmp_path)
    config = tomllib.loads(path.read_text())
    names = [corner["name"] for corner in config["corner"]]
    print(f"{path.name} includes {config['include']} and adds {names}")
    assert config["include"] == clock_sizing.CONFIG
    assert names == [corner.name for corner in corners.project()[9:]]
