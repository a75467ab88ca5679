"""Resistor temperature correction tests"""

import dataclasses
import re
from pathlib import Path

import pytest

from pegpump import catalogue, corners, spice
from pegpump.tech import sky130

DECK = Path(__file__).parent / "cases" / "segment_temperature.sp"

# The body's factor by hand from the kit's card: tc1 of -1.47e-3 less 5e-7 per ohm of sheet, tc2 of
# 2.7e-6, tnom of 25 C, with the typical sheet of 2,000 ohm and the low corner's 1,700 ohm
HAND = {
    ("tt", -20.0): 1 + 2.47e-3 * 45 + 2.7e-6 * 45**2,
    ("tt", 80.0): 1 - 2.47e-3 * 55 + 2.7e-6 * 55**2,
    ("ff_hot", 80.0): 1 - 2.32e-3 * 55 + 2.7e-6 * 55**2,
}
SHEET = {"tt": 2000.0, "ff_hot": 1700.0}

# Agreement of the simulated segment with the hand factor; the heads, 0.15% of a segment, take the
# factor on top of their own coefficient
TOLERANCE = 0.001


def segment_at(corner_name, temperature, folder):
    """One 20 um segment of the catalogue's resistor, ohm, at a corner moved to `temperature`."""
    folder.mkdir(parents=True, exist_ok=True)
    segment = folder / "segment.spice"
    segment.write_text(dataclasses.replace(catalogue.BODY_BIAS, name="segment", segments=1).spice())
    corner = dataclasses.replace(corners.named(corner_name), temperature=temperature)
    result = spice.run(DECK, folder / f"{corner_name}_{temperature:g}", corner, files=[segment], expect=["segment_ohm"])
    return result.figures["segment_ohm"]


def test_tolerance_catches_a_flipped_sign():
    # flip tc1 or tc2 in each hand figure; either must move it well past the tolerance
    for (corner, temperature), expected in HAND.items():
        rise = temperature - 25.0
        tc1 = -1.47e-3 - 5e-7 * SHEET[corner]
        flipped = [1 - tc1 * rise + 2.7e-6 * rise**2, 1 + tc1 * rise - 2.7e-6 * rise**2]
        moves = [abs(value / expected - 1) for value in flipped]
        print(f"{corner} at {temperature:g} C: a flipped tc1 moves the factor {moves[0]:.2%}, a flipped tc2 {moves[1]:.2%}")
        assert min(moves) > 5 * TOLERANCE


def test_segment_follows_the_card(tmp_path):
    for corner in SHEET:
        reference = segment_at(corner, 25.0, tmp_path)
        for (name, temperature), expected in HAND.items():
            if name != corner:
                continue
            ratio = segment_at(corner, temperature, tmp_path) / reference
            print(f"{corner}: segment at {temperature:g} C over 25 C is {ratio:.5f} simulated, {expected:.5f} by hand")
            assert ratio == pytest.approx(expected, rel=TOLERANCE)


def test_card_matches_the_kit():
    # find the resistor card in the model file that a run includes
    models = [line.split()[1] for line in sky130.models("tt") if line.startswith(".include") and "models_resistors" in line]
    assert len(models) == 1, "the tt models include no single models_resistors.spice"
    text = Path(models[0]).read_text()
    body = re.search(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?^\.ends", text, re.S | re.M)
    assert body, f"{models[0]} has no sky130_fd_pr__res_xhigh_po subcircuit"
    card = re.search(
        r"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*-\s*([\d.]+(?:[eE][-+]?\d+)?)\s*\*\s*(\w+)\s*\}\s+tc2\s*=\s*(\S+)\s+tnom\s*=\s*(\S+)",
        body[0],
        re.M,
    )
    assert card, "the resistor body's card is not in the form tc1 = {a-b*sheet} tc2 = c tnom = d"
    print(f"kit card: tc1 = {card[1]} - {card[2]} * {card[3]}, tc2 = {card[4]}, tnom = {card[5]}")
    facts = sky130.RESISTOR_TEMPERATURE
    assert float(card[1]) == facts["tc1"]
    assert -float(card[2]) == facts["tc1_per_ohm"]
    assert card[3] == facts["sheet"]
    assert float(card[4]) == facts["tc2"]
    assert float(card[5]) == facts["tnom"]


def test_correction_comes_before_the_models():
    print("every fixed-width resistor is redefined, ahead of the first model file")
    lines = spice.setup(corners.named("tt"), {}).splitlines()
    names = [line.split()[1] for line in lines if line.startswith(".subckt")]
    widths = [f"{width:.2f}".replace(".", "p") for width in sky130.RESISTOR["widths"]]
    assert names == [f"sky130_fd_pr__res_xhigh_po_{width}" for width in widths]
    last = max(index for index, line in enumerate(lines) if line == ".ends")
    first = min(index for index, line in enumerate(lines) if line.startswith(".include"))
    assert last < first
