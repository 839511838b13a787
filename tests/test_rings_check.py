import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

from truma.checks import rings

root = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("ring_cases", root / "tests" / "cases" / "rings" / "draw.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("rings")
    cases.main(out)
    return out


def run(capsys, *argv):
    code = rings.main([str(a) for a in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


@pytest.mark.parametrize("case", ["closed_device", "closed_empty", "shared_side", "untapped_within", "stacked_label"])
def test_good_rings_pass(drawn, capsys, case):
    code, out, _ = run(capsys, drawn / f"{case}.gds")
    assert code == 0
    assert out == f"{case}: rings closed and tapped\n"


def test_gapped_ring_around_device_is_open_at_the_gap(drawn, capsys):
    code, out, _ = run(capsys, drawn / "gapped_device.gds")
    assert code == 1
    # hand place: the bottom side is cut from x = 1.5 to 2.5 um, its centre line at y = -0.145 um
    assert "open: substrate ring has no hole; the gap runs from (1.500, -0.145) to (2.500, -0.145) um" in out
    assert "missing: substrate ring around the diffusion from (1.000, 0.500) to (3.000, 2.500) um" in out


def test_gapped_empty_ring_is_open_at_the_gap(drawn, capsys):
    code, out, _ = run(capsys, drawn / "gapped_empty.gds")
    assert code == 1
    assert out.splitlines()[0] == "gapped_empty: open: substrate ring has no hole; the gap runs from (1.000, -0.145) to (1.600, -0.145) um"


@pytest.mark.parametrize("case, kind", [("missing", "substrate"), ("missing_nwell", "nwell"),
                                        ("isolated_no_well_ring", "nwell")])
def test_diffusion_without_its_ring_is_missing(drawn, capsys, case, kind):
    code, out, _ = run(capsys, drawn / f"{case}.gds")
    assert code == 1
    assert re.search(rf"^{case}: missing: {kind} ring around the diffusion", out, re.M)


def test_contacts_just_past_the_limit_are_untapped(drawn, capsys):
    code, out, _ = run(capsys, drawn / "untapped_past.gds")
    assert code == 1
    found = re.findall(r"untapped: substrate ring at \(([-\d.]+), ([-\d.]+)\) um is ([\d.]+) um", out)
    assert len(found) == 1
    x, _, distance = map(float, found[0])
    # hand calculation: the contact edges lie 10.3 um apart on the centre line, so the middle is 5.15 um
    # from each; the outer edge adds 0.05 um of height
    assert x == pytest.approx(10.0, abs=0.03)
    assert distance == pytest.approx(5.15, abs=0.05)


@pytest.mark.parametrize("case, order", [("two_open_small_first", (0.4, 1.2)), ("two_open_large_first", (1.2, 0.4))])
def test_two_open_rings_each_reported(drawn, capsys, case, order):
    code, out, _ = run(capsys, drawn / f"{case}.gds")
    assert code == 1
    gaps = [float(b) - float(a) for a, b in re.findall(r"gap runs from \(([\d.]+), [-\d.]+\) to \(([\d.]+), [-\d.]+\)", out)]
    assert gaps == pytest.approx(list(order))


@pytest.mark.parametrize("case, order", [("two_untapped_small_first", (5.15, 5.5)),
                                         ("two_untapped_large_first", (5.5, 5.15))])
def test_two_untapped_stretches_each_reported(drawn, capsys, case, order):
    code, out, _ = run(capsys, drawn / f"{case}.gds")
    assert code == 1
    distances = [float(d) for d in re.findall(r"is ([\d.]+) um along the ring", out)]
    assert distances == pytest.approx(list(order), abs=0.05)


def test_ring_with_no_strapped_contact_is_untapped(tmp_path, capsys):
    drawing = cases.Drawing("unstrapped")
    cases.ring(drawing, 0, 0, 4000, 3000)
    drawing.cell.clear(drawing.library.layer(68, 5))
    drawing.write(tmp_path / "unstrapped.gds")
    code, out, _ = run(capsys, tmp_path / "unstrapped.gds")
    assert code == 1
    assert "has no contact strapped to a labelled net in met1" in out


def test_unreadable_and_missing_files_fail(drawn, capsys):
    code, _, err = run(capsys, drawn / "unreadable.gds")
    assert code == 2 and "unreadable" in err
    code, _, err = run(capsys, drawn / "absent.gds")
    assert code == 2 and "no such file" in err


def test_cell_not_in_file_fails(drawn, capsys):
    code, _, err = run(capsys, drawn / "closed_device.gds", "nokit_cell")
    assert code == 2 and "no cell nokit_cell" in err
    code, out, _ = run(capsys, drawn / "closed_device.gds", "closed_device")
    assert code == 0


def test_two_top_cells_need_a_name(tmp_path, capsys):
    drawing = cases.closed_device()
    drawing.library.create_cell("other")
    drawing.write(tmp_path / "two.gds")
    code, _, err = run(capsys, tmp_path / "two.gds")
    assert code == 2 and "2 top cells" in err


def test_cell_with_nothing_to_judge_fails(tmp_path, capsys):
    drawing = cases.Drawing("metal_only")
    drawing.add("met1", 0, 0, 1000, 1000)
    drawing.write(tmp_path / "metal_only.gds")
    code, _, err = run(capsys, tmp_path / "metal_only.gds")
    assert code == 2 and "nothing" not in err and "no tap and no diffusion" in err


def test_module_exit_codes(drawn):
    command = [sys.executable, "-m", "truma.checks.rings"]
    assert subprocess.run(command + [str(drawn / "closed_device.gds")], capture_output=True).returncode == 0
    assert subprocess.run(command + [str(drawn / "gapped_empty.gds")], capture_output=True).returncode == 1
    assert subprocess.run(command + [str(drawn / "absent.gds")], capture_output=True).returncode == 2


def test_ring_reached_from_met3_without_via2_is_untapped(drawn, capsys):
    code, out, _ = run(capsys, drawn / "stacked_no_via2.gds")
    assert code == 1
    assert "has no contact strapped to a labelled net" in out
