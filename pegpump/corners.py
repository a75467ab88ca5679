"""Locked corners"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

# The locked specification, at the top of a pegpump checkout
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "booster.limits.toml"

# MIM model corner of each passive corner
MIM_CORNER = {"typ": "tt", "low": "low"}


@dataclass(frozen=True)
class Corner:
    """A process, temperature, supply and passive corner."""

    name: str
    process: str
    temperature: float
    vdd: float
    passives: str = "typ"

    @property
    def mim(self):
        """The MIM model corner that goes with the passives."""
        if self.passives not in MIM_CORNER:
            raise ValueError(f"passives: no MIM model corner for {self.passives!r}")
        return MIM_CORNER[self.passives]


def locked(path=LIMITS):
    """The corners of the locked specification, in its order."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"corners: no specification at {path}")
    try:
        entries = tomllib.loads(path.read_text())["corner"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise ValueError(f"corners: can't read the corners of {path}: {error}") from None

    # take each corner, with its passives moved together
    corners = []
    for entry in entries:
        try:
            passives = entry.get("cap", "typ")
            if entry.get("res", "typ") != passives:
                raise ValueError(f"corners: {entry['name']} moves res and cap apart")
            corners.append(Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]), passives))
        except (KeyError, TypeError) as error:
            raise ValueError(f"corners: a corner of {path} lacks {error}") from None
    return corners


def named(name, path=LIMITS):
    """One locked corner by name."""
    for corner in locked(path):
        if corner.name == name:
            return corner
    raise ValueError(f"corner: no locked corner named {name!r}")
