import tomllib
from dataclasses import replace
from pathlib import Path

import pytest
import klayout.db as db

from truma import grid
from truma.build import build
from truma.primitives.array import CommonCentroidPair, UnitArray
from truma.primitives.mirror import Mirror
from truma.primitives.ring import GuardRing
from truma.primitives.unit import UnitTransistor, nm
from truma.tech import sky130 as tech

cells = grid.cells()
regression = grid.regression()
every = cells | regression
root = Path(__file__).resolve().parents[1]


def test_built_cells_are_grid_cells():
    text = (root / "signoff" / "primitives.limits.toml").read_text()
    listed = set(tomllib.loads(text)["library"]["cells"])
    assert set(cells) == listed
    counts = {kind: len([name for name in cells if name.startswith(kind + "_")])
              for kind in ("unit", "mirror", "pair", "array", "array3", "ring")}
    assert counts == {"unit": 44, "mirror": 56, "pair": 16, "array": 24, "array3": 2, "ring": 3}


def test_regression_cells_are_listed_apart_from_the_grid():
    text = (root / "signoff" / "primitives.toml").read_text()
    listed = [cell["name"] for cell in tomllib.loads(text)["cell"]]
    assert listed == list(regression)
    assert not set(regression) & set(cells)
    assert 25 <= len(regression) <= 35


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    for primitive in every.values():
        build(primitive, out)
    return out


def off_grid_points(path, name):
    library = db.Layout()
    library.read(str(path))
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
    return off_grid


@pytest.mark.parametrize("name", sorted(every))
def test_every_shape_on_grid(built, name):
    assert not off_grid_points(built / "gds" / f"{name}.gds", name)


@pytest.mark.parametrize("name", sorted(every))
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
    assert set(texts) == set(every[name].layout().ports)
    assert all(layer in tech.routing and layer != "li1" for layer in texts.values())


def test_off_grid_vertex_is_found(tmp_path):
    library = db.Layout()
    library.dbu = 0.001
    top = library.create_cell("probe")
    top.shapes(library.layer(*tech.layers["poly"])).insert(db.Box(0, 0, 292, 500))
    library.write(str(tmp_path / "probe.gds"))
    assert [(layer, point.x) for layer, point in off_grid_points(tmp_path / "probe.gds", "probe")] == [("66/20", 292)] * 2


def one_finger(device, well=""):
    return UnitTransistor(device, w=0.42, l=tech.devices[device].least_l / 1000, well=well)


def odd(device, fingers=1, well=""):
    return UnitTransistor(device, w=1.0, l=0.585 if device != "pfet_01v8_lvt" else 1.005, fingers=fingers, well=well)


kinds = {
    "unit": lambda unit: unit,
    "mirror": lambda unit: Mirror(unit, (1, 2), output_w=0.6),
    "mirror_two_dummies": lambda unit: Mirror(unit, dummies=2),
    "pair": lambda unit: CommonCentroidPair(replace(unit, fingers=1), 2),
    "array": lambda unit: UnitArray(unit, ("DABCD", "DCBAD")),
}


def built_off_grid(tmp_path, primitive):
    layout = build(primitive, tmp_path)
    return off_grid_points(tmp_path / "gds" / f"{layout.name}.gds", layout.name)


@pytest.mark.parametrize("device", grid.device_names)
@pytest.mark.parametrize("kind", sorted(kinds))
def test_one_finger_at_least_length_builds_on_grid(tmp_path, device, kind):
    assert not built_off_grid(tmp_path, kinds[kind](one_finger(device)))


@pytest.mark.parametrize("device", grid.device_names)
@pytest.mark.parametrize("kind", sorted(kinds))
def test_odd_length_builds_on_grid(tmp_path, device, kind):
    assert nm(odd(device).l) % (2 * tech.grid) == tech.grid
    assert not built_off_grid(tmp_path, kinds[kind](odd(device, fingers=3)))


@pytest.mark.parametrize("kind", sorted(kinds))
def test_isolated_well_builds_on_grid(tmp_path, kind):
    assert not built_off_grid(tmp_path, kinds[kind](one_finger("nfet_01v8_lvt", "isolated")))
    assert not built_off_grid(tmp_path, kinds[kind](odd("nfet_01v8_lvt", 2, "isolated")))


@pytest.mark.parametrize("ring", [
    GuardRing("substrate", 2.005, 3.155, width=0.295),
    GuardRing("nwell", 0.335, 7.005, net="vdd"),
    GuardRing("deep_nwell", 4.105, 2.995, width=0.305, net="pwell", well_net="vdd"),
    GuardRing("deep_nwell", 0.43, 0.43),
    GuardRing("substrate", 0.33, 0.33),
])
def test_odd_ring_builds_on_grid(tmp_path, ring):
    assert not built_off_grid(tmp_path, ring)
