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


def build_copy(tmp_path, patch=None, cell=cell):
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


def ring_findings(gds):
    result = subprocess.run([sys.executable, "-m", "truma.checks.rings", str(gds)], capture_output=True, text=True)
    return result.returncode, result.stdout


def test_ring_open_fault_opens_the_ring(tmp_path):
    assert ring_findings(build_copy(tmp_path / "clean", cell="ring_substrate")) == (0, "ring_substrate: rings closed and tapped\n")
    code, out = ring_findings(build_copy(tmp_path / "fault", faults / "ring_open.patch", cell="ring_substrate"))
    assert code == 1
    # hand place: the cut runs 0.5 um either side of the middle of the 2 um inner box, and the cell origin
    # lies 0.29 um of ring and 0.125 um of implant further out, so x = 0.915 to 1.915 um at y = 0.415 - 0.145 um
    assert "open: substrate ring has no hole; the gap runs from (0.915, 0.270) to (1.915, 0.270) um" in out
