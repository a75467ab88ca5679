"""Locked and project corners"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

# The locked specification and the configuration of the project's own corners, at the top of a pegpump checkout
SIGNOFF = Path(__file__).resolve().parents[1] / "signoff"
LIMITS = SIGNOFF / "booster.limits.toml"
CONFIG = SIGNOFF / "skewed.toml"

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


def read(path):
    """The `[[corner]]` entries of one TOML file, in its order; a missing or garbled file raises ValueError."""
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


def locked(path=LIMITS):
    """The corners of the locked specification, in its order."""
    return read(path)


def project(path=CONFIG, limits=LIMITS):
    """The locked corners, then the project's own corners from their sign-off configuration.

    That configuration repeats the locked typical corner, which signoff needs in every configuration,
    and a locked corner repeated unchanged is taken once.
    """
    fixed = locked(limits)
    corners = list(fixed)
    seen = {corner.name: corner for corner in corners}

    # add the own corners, refusing a name given twice
    for corner in read(path):
        if corner.name in seen:
            if corner in fixed:
                continue
            raise ValueError(f"corners: {corner.name} is named twice in {limits} and {path}")
        seen[corner.name] = corner
        corners.append(corner)
    return corners


def named(name, path=CONFIG):
    """One project corner by name."""
    for corner in project(path):
        if corner.name == name:
            return corner
    raise ValueError(f"corner: no corner named {name!r}")
