import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from truma.sizing.ngspice import SizingError, figures

root = Path(__file__).resolve().parents[1]
folder = root / "designs" / "amplifier" / "xschem"
spec = importlib.util.spec_from_file_location("xschem_views", folder / "views.py")
views = importlib.util.module_from_spec(spec)
spec.loader.exec_module(views)
amplifier = views.amplifier
names = ["gain_100k", "rin_1meg", "f3db"]


def netlist(work):
    """tb_ac.sch netlisted by xschem in batch mode under the kit's xschemrc."""
    if shutil.which("xschem") is None:
        raise SizingError("xschem is not on the path")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    # the kit's rc opens a listening port for a waveform viewer, which a batch run does not need
    command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "--tcl", "set bespice_listen_port {}",
               "-o", str(work), "--netlist_filename", "tb_ac.spice", "tb_ac.sch"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    path = work / "tb_ac.spice"
    if result.returncode != 0 or not path.exists():
        raise SizingError(f"xschem did not netlist tb_ac.sch: {result.stdout}{result.stderr}")
    return path


def test_symbol_and_testbench_equal_their_generator():
    assert (folder / f"{amplifier.name}.sym").read_text() == views.symbol()
    assert (folder / "tb_ac.sch").read_text() == views.testbench()


def test_symbol_pins_follow_the_port_order():
    pins = [line.split("name=")[1].split()[0] for line in views.symbol().splitlines() if line.startswith("B 5 ")]
    assert pins == list(amplifier.ports)


def test_unplaced_port_fails(monkeypatch):
    monkeypatch.setattr(views, "places", {port: place for port, place in views.places.items() if port != "g7"})
    with pytest.raises(ValueError, match="g7"):
        views.symbol()


@pytest.mark.parametrize("text", ["echo {x}", "echo a\\b"])
def test_code_block_needing_escapes_fails(text):
    with pytest.raises(ValueError):
        views.escape(text)


@pytest.mark.parametrize("deck", ["ac dec 10 1k 1g\n.end\n", ".control\n.control\n.endc\n"])
def test_deck_without_one_control_block_fails(deck):
    with pytest.raises(ValueError):
        views.control_block(deck)


def test_instance_line_matches_the_spice_view(tmp_path):
    lines = netlist(tmp_path).read_text().splitlines()
    instances = [line.split() for line in lines if line.lower().startswith("xdut ")]
    assert len(instances) == 1
    subckt = [line.split() for line in (root / "build" / "spice" / f"{amplifier.name}.spice").read_text().splitlines()
              if line.split()[:2] == [".subckt", amplifier.name]]
    assert len(subckt) == 1
    assert instances[0][1:] == subckt[0][2:] + [amplifier.name]


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SizingError, match="xschem"):
        netlist(tmp_path)


def test_testbench_against_the_ac_bench_at_tt(tmp_path):
    deck = netlist(tmp_path)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    schematic = figures("tb_ac", result.stdout, names)
    command = ["signoff", "sim", "signoff/amplifier.toml", "ac", "--corner", "tt", "--schematic", "--samples", "0"]
    signed = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=600)
    assert signed.returncode == 0, signed.stdout + signed.stderr
    bench = figures("ac at tt", (root / "build" / "signoff" / "amplifier.sim.ac" / "spec" / "ac" / "tt" / "run.log").read_text(),
                    names)
    for name in names:
        assert schematic[name] == pytest.approx(bench[name], rel=0.01), name
