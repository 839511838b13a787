import tomllib
from pathlib import Path

import pytest
import klayout.db as db

from truma import grid
from truma.build import build
from truma.tech import sky130 as tech

cells = grid.cells()
root = Path(__file__).resolve().parents[1]


def test_built_cells_are_grid_cells():
    text = (root / "signoff" / "primitives.limits.toml").read_text()
    listed = set(tomllib.loads(text)["library"]["cells"])
    assert set(cells) == listed
    counts = {kind: len([name for name in cells if name.startswith(kind + "_")])
              for kind in ("unit", "mirror", "pair", "array", "array3", "ring")}
    assert counts == {"unit": 44, "mirror": 56, "pair": 16, "array": 24, "array3": 2, "ring": 3}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    for primitive in cells.values():
        build(primitive, out)
    return out


@pytest.mark.parametrize("name", sorted(cells))
def test_every_shape_on_grid(built, name):
    library = db.Layout()
    library.read(str(built / "gds" / f"{name}.gds"))
    assert library.dbu == pytest.approx(0.001)
    top = library.top_cell()
    assert top.name == name
    off_grid = []
    for layer_index in library.layer_indexes():
        for shape in top.shapes(layer_index).each():
            if shape.is_text():
                points = [shape.text.trans.disp]
            else:
                points = list(shape.polygon.each_point_hull())
                for hole in range(shape.polygon.holes()):
                    points += list(shape.polygon.each_point_hole(hole))
            off_grid += [(library.get_info(layer_index).to_s(), p) for p in points if p.x % tech.grid or p.y % tech.grid]
    assert not off_grid


@pytest.mark.parametrize("name", sorted(cells))
def test_ports_labelled_on_metal(built, name):
    library = db.Layout()
    library.read(str(built / "gds" / f"{name}.gds"))
    top = library.top_cell()
    texts = {}
    for layer, label in tech.labels.items():
        metal = db.Region(top.begin_shapes_rec(library.layer(*tech.layers[layer])))
        for shape in top.shapes(library.layer(*label)).each():
            point = shape.text.trans.disp
            assert not metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty()
            texts[shape.text.string] = layer
    assert set(texts) == set(cells[name].layout().ports)
    assert all(layer in tech.routing and layer != "li1" for layer in texts.values())
