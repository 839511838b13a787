import sys
from pathlib import Path

from truma.views import xschem
from truma.views.xschem import code_block, control_block, label, spice_include, two_terminal

here = Path(__file__).resolve().parent
sys.path.insert(0, str(here.parent))
import comparator  # noqa: E402

GENERATOR = "designs/comparator/xschem/views.py"
# pin places: supplies top and bottom, inputs left, wake right; ith sits below the name in the body
places = {
    "vdd": ("top", 0), "vss": ("bottom", 0),
    "iref": ("left", -80), "vcm": ("left", -40), "ith": ("left", 20), "in": ("left", 60), "pd": ("left", 100),
    "wake": ("right", -80),
}
# solve with klu as the sign-off runs do: ngspice's default solver differs from it by up to a picoampere in the
# powered-down currents, near 1 % of idd_pd
options = ".option klu"
# vdd as the sign-off sets it at tt, and what the control block alters at the deck's defaults
parameters = ".param vdd=1.8 down=0 held=0 hold=1e12"


def mirror_half(x, y, name, drain, gate):
    """One pfet_01v8 of a bench mirror, w = 4 um and l = 2 um, source and body on the supply of the mirrors."""
    return [f"C {{sky130_fd_pr/pfet_01v8.sym}} {x} {y} 0 0 {{name={name} W=4 L=2 nf=1 mult=1 model=pfet_01v8 "
            "spiceprefix=X}", label(x - 20, y, gate), label(x + 20, y - 30, "source"), label(x + 20, y, "source"),
            label(x + 20, y + 30, drain)]


def symbol():
    return xschem.symbol(GENERATOR, comparator.name, comparator.ports, comparator.directions, places)


def testbench():
    deck = (comparator.benches / "supply.sp").read_text()
    title = "supply bench of truma_comparator at tt: the sources and loads of the supply deck, and its control block"
    lines = xschem.testbench_head(GENERATOR, title, comparator.name, comparator.ports, places)

    # supplies and the power-down level
    lines += two_terminal("vsource.sym", -520, -300, "name=Vdd value='vdd' savecurrent=false", "vdd", "0")
    lines += two_terminal("vsource.sym", -440, -300, "name=Vss value=0 savecurrent=false", "vss", "0")
    lines += two_terminal("vsource.sym", -360, -300, "name=Vcm value=0.9 savecurrent=false", "vcm", "0")
    lines += two_terminal("vsource.sym", -280, -300, "name=Vpd value='down*vdd' savecurrent=false", "pd", "0")

    # reference and threshold currents, each from a PMOS mirror on the supply of the mirrors, through a sensing source
    lines += two_terminal("vsource.sym", -200, -300, "name=Vsource value='vdd' savecurrent=false", "source", "0")
    for x, pin, node, sense, capacitor in ((-520, "iref", "reference", "Vref", "Cref"),
                                           (-280, "ith", "threshold", "Vth", "Cth")):
        lines += two_terminal("isource.sym", x, 300, f"name=I{node} value=10u", node, "0")
        lines += mirror_half(x, 160, f"{node}_diode", node, node)
        lines += mirror_half(x + 80, 160, f"{node}_source", f"{node}_fed", node)
        lines += two_terminal("vsource.sym", x + 160, 220, f"name={sense} value=0 savecurrent=false", f"{node}_fed", pin)
        lines += two_terminal("capa.sym", x + 160, 340, f"name={capacitor} value=1p m=1", pin, "0")

    # in through the holding resistor, and the load on wake
    lines += two_terminal("vsource.sym", 360, -300, "name=Vin value='held' savecurrent=false", "hold", "0")
    lines += two_terminal("res.sym", 440, -300, "name=Rhold value='hold' footprint=1206 device=resistor m=1",
                          "hold", "in")
    lines += two_terminal("capa.sym", 520, -300, "name=Cwake value=20f m=1", "wake", "0")

    lines.append("C {sky130_fd_pr/corner.sym} -560 420 0 0 {name=CORNER only_toplevel=true corner=tt}")
    lines.append(code_block("NETLIST", 200, 200, spice_include(comparator.name)))
    lines.append(code_block("OPTIONS", 200, 240, options))
    lines.append(code_block("PARAMETERS", 200, 280, parameters))
    lines.append(code_block("CONTROL", 200, 340, control_block(deck)))
    return "\n".join(lines) + "\n"


def main():
    (here / f"{comparator.name}.sym").write_text(symbol())
    (here / "tb_supply.sch").write_text(testbench())


if __name__ == "__main__":
    main()
