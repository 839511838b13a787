from truma.primitives.unit import UnitTransistor
from truma.sizing.ngspice import Run, lib_line, table
from truma.views import spice

drain_voltage = 0.9
quantities = ("id", "gm", "gmbs", "gds", "vth", "vdsat")


def unit(device, length):
    return UnitTransistor(device, l=length)


def curve_run(device, length, corner, step=0.005):
    """VGS swept at VDS = 0.9 V and VSB = 0 on one unit finger of the library, by magnitude for PMOS."""
    cell = unit(device, length)
    sign = -1 if cell.kind.polarity == "p" else 1
    path = f"@m.xunit.xm1_1.m{cell.kind.model.lower()}"
    lines = [
        f"gm/W and ID/W of {cell.name} at {corner.name}",
        lib_line(corner),
        f".temp {corner.temp:g}",
        ".include unit.spice",
        f"Vd d 0 {sign * drain_voltage:g}",
        "Vg g 0 0",
        "Xunit d g 0 0 " + cell.name,
        ".save v(g) " + " ".join(f"{path}[{quantity}]" for quantity in quantities),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc Vg 0 {sign * 1.2:g} {sign * step:g}",
        "let vgs = abs(v(g))",
    ]
    for quantity in quantities:
        lines.append(f"let {quantity}_curve = abs({path}[{quantity}])" + (f" / {cell.w:g}" if quantity in ("id", "gm", "gmbs", "gds") else ""))
    lines += [f"wrdata curve.txt vgs {' '.join(q + '_curve' for q in quantities)}", ".endc", ".end"]
    netlist = spice.text(cell.name, ("d", "g", "s", "b"), cell.devices())
    return Run(f"curve_{device}_l{round(length * 1000)}", "\n".join(lines) + "\n", {"unit.spice": netlist})


def read(run, folder):
    columns = table(run.name, folder / "curve.txt", ["vgs"] + [q + "_curve" for q in quantities])
    return {
        "vgs": columns["vgs"],
        "id_w": columns["id_curve"],
        "gm_w": columns["gm_curve"],
        "gmb_gm": [gmb / gm if gm > 0 else 0.0 for gmb, gm in zip(columns["gmbs_curve"], columns["gm_curve"])],
        "vth": columns["vth_curve"],
        "veff": [vgs - vth for vgs, vth in zip(columns["vgs"], columns["vth_curve"])],
    }
