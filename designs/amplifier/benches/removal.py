import importlib.util
import re
import sys
from pathlib import Path

from truma.sizing.ngspice import Corner, Run, figures, lib_line, run_all

here = Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("amplifier", here.parent / "amplifier.py")
design = importlib.util.module_from_spec(spec)
spec.loader.exec_module(design)
corner = Corner("ff_hot", "ff", 85)


def supply_run(name, netlist, open_input=False):
    deck = (here / "supply.sp").read_text()
    if open_input:
        # in stays on its 1 TOhm hold resistor in power-down too
        deck = deck.replace("alterparam hold=1m", "alterparam hold=1e12")
    lines = deck.splitlines()
    lines[1:1] = [lib_line(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ".include amplifier.spice"]
    return Run(name, "\n".join(lines) + "\n", {"amplifier.spice": netlist})


def main(work):
    sizes = design.load()
    netlist = design.netlist(sizes)
    runs = [supply_run("complete", netlist), supply_run("input_open", netlist, open_input=True)]
    for name, *_ in design.parking:
        if name in ("inverter_p", "inverter_n", "enabler", "injector", "bypass_p", "bypass_n"):
            continue
        lines = [line for line in netlist.splitlines() if not line.startswith(f"X{name} ")]
        text = "\n".join(lines) + "\n"
        # the foot and the reference switch are in series, so removing one joins the nets on either side
        if name == "foot":
            text = text.replace(" d3 ", " g7 ")
        if name == "reference_switch":
            text = re.sub(r"(?<= )reference(?= |$)", "iref", text, flags=re.MULTILINE)
        runs.append(supply_run(f"without_{name}", text))

    def parse(run, folder, text):
        values = [figures(run.name, line) for line in text.splitlines() if line.startswith("idd_pd = ")]
        if len(values) != 3:
            raise SystemExit(f"{run.name}: {len(values)} idd_pd lines, not 3")
        return max(value["idd_pd"] for value in values)

    for run, worst in zip(runs, run_all(runs, work, parse)):
        print(f"{run.name} idd_pd = {worst:.4g}")


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/removal"))
