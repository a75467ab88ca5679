"""Corner tests"""

import pytest

from pegpump import corners

# The project's own corners, after the nine locked ones
SKEWED = ["sf_cold", "sf", "sf_hot", "fs_cold", "fs", "fs_hot"]

# One project corner as the sign-off configuration writes it
ENTRY = '[[corner]]\nname = "{name}"\nprocess = "sf"\nvdd = 0.30\ntemp = 27\nres = "low"\ncap = "low"\n\n'


def test_fifteen_in_order():
    names = [corner.name for corner in corners.project()]
    print(f"the project's corners are {names}")
    assert names == [corner.name for corner in corners.locked()] + SKEWED
    assert len(names) == 15


def test_skewed_corners():
    print("the skewed corners take the kit's sf and fs sections, low passives and VIN 0.30 V")
    for corner in corners.project()[9:]:
        assert corner.process == corner.name.split("_")[0]
        assert corner.passives == "low"
        assert corner.vdd == 0.30
    assert [corner.temperature for corner in corners.project()[9:12]] == [-20, 27, 80]


@pytest.mark.parametrize("names", [["sf", "sf"], ["tt"]], ids=["own twice", "locked name"])
def test_duplicate_name(tmp_path, names):
    path = tmp_path / "booster.toml"
    path.write_text("".join(ENTRY.format(name=name) for name in names))
    print(f"a configuration that names {names} fails")
    with pytest.raises(ValueError, match="named twice"):
        corners.project(path)


def test_locked_typical_corner_repeated_unchanged(tmp_path):
    path = tmp_path / "skewed.toml"
    typical = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.30\ntemp = 27\n\n'
    path.write_text(typical + ENTRY.format(name="sf"))
    names = [corner.name for corner in corners.project(path)]
    print(f"a configuration that repeats tt unchanged gives {names}")
    assert names == [corner.name for corner in corners.locked()] + ["sf"]


def test_missing_file(tmp_path):
    print("a missing configuration fails")
    with pytest.raises(ValueError, match="no specification"):
        corners.project(tmp_path / "none.toml")


@pytest.mark.parametrize(
    "text, message",
    [
        ('[[corner]\nname = "sf"\n', "can't read"),
        ('include = "signoff/booster.limits.toml"\n', "can't read"),
        ('[[corner]]\nname = "sf"\nprocess = "sf"\nvdd = 0.30\n', "lacks"),
        (ENTRY.format(name="sf").replace('cap = "low"', 'cap = "high"'), "apart"),
    ],
    ids=["not toml", "no corners", "no temperature", "passives apart"],
)
def test_garbled_file(tmp_path, text, message):
    path = tmp_path / "booster.toml"
    path.write_text(text)
    print(f"a garbled configuration fails with {message!r}")
    with pytest.raises(ValueError, match=message):
        corners.project(path)


def test_named():
    print("a skewed corner is found by name, and a made-up one fails")
    assert corners.named("fs_hot").temperature == 80
    assert corners.named("tt").process == "tt"
    with pytest.raises(ValueError, match="no corner named 'nokit'"):
        corners.named("nokit")
