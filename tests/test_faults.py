import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from truma.tech import sky130 as tech

root = Path(__file__).resolve().parents[1]
faults = root / "tests" / "faults"
cell = "unit_nfet_01v8_nf2"


def poly_space_markers(gds):
    library = db.Layout()
    library.read(str(gds))
    poly = db.Region(library.top_cell().begin_shapes_rec(library.layer(*tech.layers["poly"])))
    return poly.space_check(tech.rules["poly.2"]).count()


def build_copy(tmp_path, patch=None):
    copy = tmp_path / "project"
    shutil.copytree(root / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    if patch:
        subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    subprocess.run([sys.executable, "-m", "truma.build", "--out", str(copy / "build"), cell], cwd=copy,
                   env={"PYTHONPATH": str(copy / "src"), "PATH": "/usr/bin:/bin"}, check=True, capture_output=True)
    return copy / "build" / "gds" / f"{cell}.gds"


@pytest.mark.parametrize("patch", sorted(faults.glob("*.patch")), ids=lambda path: path.stem)
def test_fault_patch_says_it_is_deliberate(patch):
    head = "\n".join(patch.read_text().splitlines()[:3])
    assert "deliberate test bug" in head.lower()


def test_poly_spacing_fault_breaks_poly_space(tmp_path):
    assert poly_space_markers(build_copy(tmp_path / "clean")) == 0
    assert poly_space_markers(build_copy(tmp_path / "fault", faults / "poly_spacing.patch")) > 0
