"""Process kits"""

from . import sky130

KITS = {sky130.NAME: sky130}


def kit(name):
    """The kit module of a name, or a ValueError naming the field."""
    if name not in KITS:
        raise ValueError(f"kit: no kit named {name!r}; pegpump knows {', '.join(sorted(KITS))}")
    return KITS[name]
