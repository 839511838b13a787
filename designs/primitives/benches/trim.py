import os
import sys
from pathlib import Path

from truma.primitives.mirror import Mirror
from truma.primitives.unit import UnitTransistor
from truma.views import spice

from mirrors import drain_voltage, stage

devices = ("nfet_01v8_lvt", "pfet_01v8_lvt")
# output finger widths in nm, 1.80 to 2.00 um
widths = range(1800, 2005, 10)
corners = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 85)}


def mirrors():
    return [Mirror(UnitTransistor(device, fingers=4), (1, 1), output_w=width / 1000)
            for device in devices for width in widths]


def deck(corner):
    process, temperature = corners[corner]
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    chosen = mirrors()
    lines = [
        f"trim study at {corner}: 1:1 nf4 mirrors over output finger width, 10 uA in, both drains at 0.9 V",
        "* typed out by designs/primitives/benches/trim.py; change the generator, not this deck",
        f".lib {library} {process}",
        f".temp {temperature}",
        "Vdd vdd 0 1.8",
        f"Vref ref 0 {drain_voltage}",
        "",
    ]
    measures = []
    for index, mirror in enumerate(chosen, start=1):
        layout = mirror.layout()
        lines.append(spice.text(layout.name, layout.ports, mirror.devices()))
        driven, error = stage(index, mirror)
        lines += driven + [""]
        measures.append(f"let error = {error}")
        measures.append(f'echo "{corner} {mirror.unit.device} {mirror.output_w:.3f} ratio_error_pct = $&error"')
    lines += [".control", "set num_threads=1", "op"] + measures + [".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/trim")
    folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        (folder / f"{corner}.sp").write_text(deck(corner))
