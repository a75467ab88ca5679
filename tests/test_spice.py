"""ngspice runner tests"""

import pytest

from pegpump import corners, spice

TYPICAL = corners.named("tt")


def deck(path, control):
    """A deck of one resistor whose control section is `control`."""
    path.write_text(f"* runner test\n.include setup.spice\nr1 a 0 1k\nv1 a 0 {{volts}}\n.control\nop\n{control}\n.endc\n.end\n")
    return path


def test_figure_and_parameter(tmp_path):
    print("a parameter reaches the deck and its figure comes back")
    path = deck(tmp_path / "good.sp", 'let amps = -i(v1)\necho "amps = $&amps"')
    result = spice.run(path, tmp_path / "run", TYPICAL, {"volts": 2}, expect=["amps"])
    assert result.figures["amps"] == pytest.approx(2e-3, rel=1e-6)


def test_measure_window_is_read():
    print("a measure's window after its value is read")
    found = spice.figures("vout_v              =  1.101684e+00 from=  1.600000e-04 to=  2.000000e-04\nStack = 0 bytes.\n")
    assert found == {"vout_v": pytest.approx(1.101684)}


@pytest.mark.parametrize(
    "control, reason",
    [
        ('echo "amps = abc"', "not a number"),
        ('echo "volts = 1"', "printed no amps"),
        ("nosuchcommand", "failed"),
    ],
    ids=["garbled", "missing", "error"],
)
def test_bad_run_fails(tmp_path, control, reason):
    print(f"a run that ends with {control!r} fails")
    path = deck(tmp_path / "bad.sp", control)
    with pytest.raises(spice.SimulationError, match=reason):
        spice.run(path, tmp_path / "run", TYPICAL, {"volts": 1}, expect=["amps"])


def test_missing_deck_and_file(tmp_path):
    print("a missing deck and a missing file each fail")
    with pytest.raises(spice.SimulationError, match="no deck"):
        spice.run(tmp_path / "none.sp", tmp_path / "run", TYPICAL)
    path = deck(tmp_path / "good.sp", "")
    with pytest.raises(spice.SimulationError, match="no file"):
        spice.run(path, tmp_path / "run", TYPICAL, files={"dut.spice": tmp_path / "none.spice"})


def test_unknown_process(tmp_path):
    print("a process that the kit lacks fails")
    path = deck(tmp_path / "good.sp", "")
    with pytest.raises(ValueError, match="nokit"):
        spice.run(path, tmp_path / "run", corners.Corner("nokit", "nokit", 27, 0.3))


def test_keep_going(tmp_path):
    print("a failed run stops run_all, or stands in its place with keep_going")
    good, bad = deck(tmp_path / "good.sp", 'let amps = -i(v1)\necho "amps = $&amps"'), deck(tmp_path / "bad.sp", "nosuchcommand")
    jobs = [
        dict(deck=good, folder=tmp_path / "good", corner=TYPICAL, parameters={"volts": 1}, expect=["amps"]),
        dict(deck=bad, folder=tmp_path / "bad", corner=TYPICAL, parameters={"volts": 1}),
    ]
    with pytest.raises(spice.SimulationError):
        spice.run_all(jobs, workers=2)
    results = spice.run_all(jobs, workers=2, keep_going=True)
    assert results[0].figures["amps"] == pytest.approx(1e-3)
    assert isinstance(results[1], spice.SimulationError)


def test_progress(tmp_path, capsys):
    good, bad = deck(tmp_path / "good.sp", 'let amps = -i(v1)\necho "amps = $&amps"'), deck(tmp_path / "bad.sp", "nosuchcommand")
    jobs = [
        dict(deck=bad, folder=tmp_path / "bad", corner=TYPICAL, parameters={"volts": 1}),
        dict(deck=good, folder=tmp_path / "good", corner=TYPICAL, parameters={"volts": 2}, expect=["amps"]),
    ]
    results = spice.run_all(jobs, workers=2, keep_going=True, progress="study")
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert isinstance(results[0], spice.SimulationError) and results[1].figures["amps"] == pytest.approx(2e-3)
    assert sorted(lines) == sorted([f"study: 1/2 failed: {tmp_path / 'bad'}", f"study: 2/2 done: {tmp_path / 'good'}"]) or sorted(lines) == sorted(
        [f"study: 1/2 done: {tmp_path / 'good'}", f"study: 2/2 failed: {tmp_path / 'bad'}"]
    )
