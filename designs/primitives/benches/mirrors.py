import sys
from pathlib import Path

from truma import grid
from truma.primitives.mirror import Mirror

unit_current = 10e-6
drain_voltage = 0.9
servo_gain = 1e4


def stage(index, mirror):
    """The lines that drive and hold one mirror, and the expression of its ratio error in %."""
    current = unit_current * mirror.ratio[0]
    body = "0" if mirror.unit.kind.polarity == "n" else "vdd"
    lines = [f"X{index} in{index} out{index} s{index} {body} {mirror.name}"]
    if mirror.unit.kind.polarity == "n":
        lines.append(f"I{index} vdd in{index} {current:.6g}")
        sense = "-"
    else:
        lines.append(f"I{index} in{index} 0 {current:.6g}")
        sense = ""
    lines.append(f"Vout{index} out{index} 0 {drain_voltage}")
    # the source rail servos the diode's drain to the reference
    lines.append(f"E{index} s{index} 0 ref in{index} {servo_gain:g}")
    return lines, f"100 * ({sense}i(Vout{index}) / ({current:.6g} * {mirror.drawn_ratio:.9g}) - 1)"


def deck():
    mirrors = [cell for cell in grid.cells().values() if isinstance(cell, Mirror)]
    lines = [
        "mirrors bench: every grid mirror at 10 uA per input unit, input and output drains at 0.9 V",
        "* typed out by mirrors.py beside this file; change the generator, not this deck",
        "Vdd vdd 0 {vdd}",
        f"Vref ref 0 {drain_voltage}",
        "",
    ]
    measures = []
    for index, mirror in enumerate(mirrors, start=1):
        lines.append(f"* {mirror.name}, drawn ratio {mirror.drawn_ratio:.6g}")
        driven, error = stage(index, mirror)
        lines += driven + [""]
        measures.append(f"let error = {error}")
        measures.append('echo "ratio_error_pct = $&error"')
    lines += [".control", "set num_threads=1", "op"] + measures + [".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_suffix(".sp")).write_text(deck())
