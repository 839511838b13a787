import sys
from pathlib import Path

import amplifier
from truma import stack

# top to bottom: the output branch with its cascodes, the upper half with G1, the input node, the lower half with G3,
# then the reference and the power-down logic, so that X and the input gates stay short and the switches sit apart.
# Each tap sits beside its mirror, because vss drops along its trunk to the top edge: with the tap of M7 at the top,
# taking the wire resistance of vss out of the extracted netlist moved the output current at tt by 1.9 uA
order = (
    "header", "m5_m6", "m6_cascode", "tap5", "bypass_p", "gate5_n", "gate5_p", "cascode_n", "cascode_p",
    "m10_m9", "pullup", "park1", "m1_m2",
    "switch", "clamp",
    "m3_m4", "park3", "foot", "m7_m8", "tap7", "m8_cascode", "bypass_n", "park7", "park8",
    "m12_m11_m13", "reference_switch", "shunt", "enabler", "injector", "inverter_p", "inverter_n",
)


def draw(sizes):
    cell, pins = stack.place(amplifier.name, amplifier.ports, amplifier.groups(sizes), order)
    return stack.route(cell, pins, amplifier.ports).at_origin()


def main(folder):
    stack.write(draw(amplifier.load()), folder, amplifier.directions)


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build"))
