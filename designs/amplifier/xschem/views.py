import sys
from pathlib import Path

from truma.views import xschem
from truma.views.xschem import code_block, control_block, spice_include, two_terminal

here = Path(__file__).resolve().parent
sys.path.insert(0, str(here.parent))
import amplifier  # noqa: E402

GENERATOR = "designs/amplifier/xschem/views.py"
# pin places: supplies top and bottom, inputs left, out right, the probes in a group of their own below it
places = {
    "vdd": ("top", 0), "vss": ("bottom", 0),
    "iref": ("left", -80), "vcm": ("left", -40), "pd": ("left", 0), "in": ("left", 60),
    "out": ("right", -80),
    "h": ("right", 0), "g5": ("right", 30), "g7": ("right", 60), "pcascode": ("right", 90), "ncascode": ("right", 120),
}


def symbol():
    return xschem.symbol(GENERATOR, amplifier.name, amplifier.ports, amplifier.directions, places)


def testbench():
    deck = (amplifier.benches / "ac.sp").read_text()
    title = "ac bench of truma_amplifier at tt: the sources, load and meter of the ac deck, and its control block"
    lines = xschem.testbench_head(GENERATOR, title, amplifier.name, amplifier.ports, places)
    lines += two_terminal("vsource.sym", -520, -300, "name=Vdd value=1.8 savecurrent=false", "vdd", "0")
    lines += two_terminal("vsource.sym", -440, -300, "name=Vss value=0 savecurrent=false", "vss", "0")
    lines += two_terminal("vsource.sym", -360, -300, "name=Vcm value=0.9 savecurrent=false", "vcm", "0")
    lines += two_terminal("vsource.sym", -280, -300, "name=Vpd value=0 savecurrent=false", "pd", "0")
    lines += two_terminal("isource.sym", -520, 300, "name=Iref value=10u", "0", "iref")
    lines += two_terminal("capa.sym", -440, 300, "name=Cref value=1p m=1", "iref", "0")
    lines += two_terminal("isource.sym", -360, 300, 'name=Iin value="dc 0 ac 1"', "0", "in")
    lines += two_terminal("ammeter.sym", 360, -300, "name=Vsense savecurrent=false spice_ignore=0", "load", "out")
    lines += two_terminal("res.sym", 440, -300, "name=RL value=1k footprint=1206 device=resistor m=1", "load", "rail")
    lines += two_terminal("vsource.sym", 520, -300, "name=Vrail value=0.9 savecurrent=false", "rail", "0")
    lines.append("C {sky130_fd_pr/corner.sym} -560 420 0 0 {name=CORNER only_toplevel=true corner=tt}")
    lines.append(code_block("NETLIST", 200, 200, spice_include(amplifier.name)))
    lines.append(code_block("CONTROL", 200, 300, control_block(deck)))
    return "\n".join(lines) + "\n"


def main():
    (here / f"{amplifier.name}.sym").write_text(symbol())
    (here / "tb_ac.sch").write_text(testbench())


if __name__ == "__main__":
    main()
