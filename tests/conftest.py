"""Shared test fixtures"""

import pytest

from pegpump import builder, catalogue


@pytest.fixture(scope="session")
def views(tmp_path_factory):
    """Every catalogue cell's SPICE, GDS and LEF views, built once: {name: (spice, gds, lef)}."""
    out = tmp_path_factory.mktemp("views")
    print(f"building every cell's views into {out}")
    return {cell.name: builder.build(cell, out) for cell in catalogue.CELLS}
