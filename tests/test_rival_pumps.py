"""Rival pump study tests"""

from pegpump import corners, spice
from pegpump.studies import rival_pumps


def test_report_marks_failures():
    # fill every cell, then fail one run and leave one model unsettled
    results = {
        (device, frequency, corner.name): ({"vout": 1.0, "iin": 1e-6}, None)
        for device in rival_pumps.PUMPS
        for frequency in rival_pumps.FREQUENCIES
        for corner in corners.locked()
    }
    results[("nfet_05v0_nvt", 500e3, "tt")] = (spice.SimulationError("no convergence"), None)
    text = rival_pumps.report(results)
    print(text)
    assert "| tt | run failed | does not settle | 1.000 V | does not settle |" in text
    assert text.count("run failed") == 1
    assert text.count("| ss_cold |") == len(rival_pumps.FREQUENCIES)
