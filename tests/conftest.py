"""Shared test fixtures"""

import shutil

import pytest

from pegpump import builder, catalogue


@pytest.fixture(scope="session")
def views(tmp_path_factory):
    """Every catalogue cell's SPICE, GDS and LEF views, built once: {name: (spice, gds, lef)}."""
    out = tmp_path_factory.mktemp("views")
    print(f"building every cell's views into {out}")
    return {cell.name: builder.build(cell, out) for cell in catalogue.CELLS}


@pytest.fixture
def build(views, tmp_path):
    """A copy of the clean views of every cell, for one test to spoil."""
    spice, _, _ = next(iter(views.values()))
    copy = tmp_path / "build"
    shutil.copytree(spice.parent.parent, copy)
    print(f"copied the clean views to {copy}")
    return copy
