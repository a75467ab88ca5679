"""Cell ports in GDS and SPICE"""

import klayout.db as db
import pytest

from pegpump import catalogue
from pegpump.tech import sky130

# Pin layers of the metals and the drawing layer under each
PINS = {sky130.LAYERS[name]: sky130.LAYERS[name[: -len("_pin")]] for name in sky130.LAYERS if name.endswith("_pin")}


def subckt_ports(spice, name):
    """The ports on the .subckt line of a named cell."""
    lines = [line.split() for line in spice.read_text().splitlines()]
    found = [words[2:] for words in lines if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name]
    assert len(found) == 1, f"{spice} has {len(found)} .subckt lines of {name}"
    return tuple(found[0])


def labels(gds, name):
    """Each text on a pin layer of the top cell, with its pin layer and position."""
    library = db.Layout()
    library.read(str(gds))
    assert library.has_cell(name), f"{gds} has no cell {name}"
    top = library.cell(name)
    found = []
    for index in library.layer_indexes():
        info = library.get_info(index)
        if (info.layer, info.datatype) not in PINS:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.append((shape.text_string, (info.layer, info.datatype), shape.text_pos))
    return library, top, found


@pytest.mark.parametrize("cell", catalogue.CELLS, ids=lambda cell: cell.name)
def test_pin_texts_match_subckt(cell, views):
    spice, gds, _ = views[cell.name]
    ports = subckt_ports(spice, cell.name)
    _, _, found = labels(gds, cell.name)
    texts = {text for text, _, _ in found}
    print(f"{cell.name}: pin texts {sorted(texts)}, .subckt ports {list(ports)}")
    assert texts == set(ports)
    assert tuple(cell.ports) == ports


@pytest.mark.parametrize("cell", catalogue.CELLS, ids=lambda cell: cell.name)
def test_pin_texts_on_drawn_metal(cell, views):
    _, gds, _ = views[cell.name]
    library, top, found = labels(gds, cell.name)
    assert found, f"{cell.name} has no pin texts"

    # flatten each metal's drawing layer through the hierarchy
    metals = {}
    for pin, drawing in PINS.items():
        index = library.find_layer(*drawing)
        metals[pin] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    # probe a square of two database units round each text
    for text, pin, position in found:
        probe = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
        where = f"{position.x * library.dbu:g}, {position.y * library.dbu:g} um"
        print(f"{cell.name}: {text} on {pin[0]}/{pin[1]} at {where} over {PINS[pin][0]}/{PINS[pin][1]}")
        assert (probe - metals[pin]).is_empty(), f"{text} at {where} is not over drawn metal {PINS[pin]}"
