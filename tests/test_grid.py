import pytest
import klayout.db as db

from truma import grid
from truma.build import build
from truma.tech import sky130 as tech

cells = grid.cells()


def test_grid_cells_of_this_build():
    assert len(cells) == 38
    assert all(name.startswith("unit_") or name.startswith("ring_") for name in cells)
    assert not any("_dnw_" in name for name in cells)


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
    label_layer = library.layer(*tech.labels["met1"])
    metal = db.Region(top.begin_shapes_rec(library.layer(*tech.layers["met1"])))
    texts = {shape.text.string: shape.text.trans.disp for shape in top.shapes(label_layer).each() if shape.is_text()}
    assert set(texts) == set(cells[name].layout().ports)
    for point in texts.values():
        assert not metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty()
