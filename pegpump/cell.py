"""Cell base class"""

from . import units
from .lef import macro
from .tech import kit as load_kit


def finger_junctions(fingers, finger, width, source_drain):
    """Drain and source area (um2) and perimeter (um) of one finger of a row.

    Fingers alternate source and drain from the left, and a diffusion between two fingers is split
    between them.
    """

    # share each diffusion among the fingers that touch it
    def part(index):
        shared = 0 < index < fingers
        area = source_drain * width
        perimeter = 2 * (source_drain + width)
        return (area / 2, perimeter / 2) if shared else (area, perimeter)

    left, right = finger, finger + 1
    drain, source = (right, left) if left % 2 == 0 else (left, right)
    return part(drain), part(source)


def subcircuits(cells):
    """The .subckt blocks of `cells` and of every cell below them, children first, each once."""
    blocks, seen = [], set()

    # walk each hierarchy, children first
    def visit(cell):
        for child in cell.children():
            visit(child)
        if cell.name not in seen:
            seen.add(cell.name)
            blocks.append(cell.subckt())

    for cell in cells:
        visit(cell)
    return blocks


class Cell:
    """Common writers of every pegpump cell.

    A cell is a frozen dataclass with a `name` and a `kit` field. Its lengths carry units and are checked
    on construction; `self.um` holds them as plain numbers in um.
    """

    def __post_init__(self):
        tech = load_kit(self.kit)
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise ValueError(f"name: {self.name!r} is not a cell name")
        object.__setattr__(self, "tech", tech)
        object.__setattr__(self, "um", units.fields(self, tech.GRID))
        self.check()

    def check(self):
        """Check the sizes against the kit's ranges."""

    def device_range(self, device, length_field=None, width_field=None):
        """Check a length and a width field against the kit's range for a device."""
        entry = self.tech.DEVICES[device]
        if length_field:
            units.check_range(length_field, self.um[length_field], entry.length_min, entry.length_max, device)
        if width_field:
            units.check_range(width_field, self.um[width_field], entry.width_min, entry.width_max, device)

    @property
    def ports(self):
        """Port names in the subcircuit's order."""
        raise NotImplementedError

    def children(self):
        """The cells that this one instantiates."""
        return []

    def subckt(self):
        """This cell's own .subckt, without its children's."""
        raise NotImplementedError

    def spice(self):
        """The .subckt of this cell after those of every cell below it, each once."""
        return "\n".join(subcircuits([self]))

    def layout(self, library):
        """The klayout.db cell of this object in `library`, drawn once."""
        if library.has_cell(self.name):
            return library.cell(self.name)
        cell = library.create_cell(self.name)
        self.draw(cell, library)
        return cell

    def draw(self, cell, library):
        """Draw the cell's shapes and instances."""
        raise NotImplementedError

    def lef(self):
        """The LEF macro of this cell's layout, its ports as pins and the rest of its metal as obstruction."""
        return macro(self)
