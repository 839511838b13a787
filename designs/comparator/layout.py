import sys
from pathlib import Path

import comparator
from truma import stack

# top to bottom: the input node and the loop that holds it, the threshold mirrors, the sense and the reference
# array, then the detector, the output stages and the blanking timer, so that the matched groups sit away from
# the logic that switches
order = (
    "switch", "clamp", "common_gate",
    "threshold_p", "park_threshold", "threshold_n", "threshold_switch", "shunt_threshold",
    "pair", "pair_cascode", "load", "header", "compensation", "park_gate",
    "sense", "follower", "sense_compensation", "park_sense", "park_mirror",
    "bias", "reference_switch", "shunt_reference",
    "detector", "detector_load", "park_decision", "park_detector", "hysteresis_source", "hysteresis_switch",
    "decide_p", "decide_n", "park_stage", "buffer_p", "buffer_n",
    "wake_p", "wake_blank_p", "wake_down_p", "wake_n", "wake_blank_n", "wake_down_n",
    "blanking_source", "blanking_reset", "blanking_capacitor", "ramp_p", "ramp_n", "blank_p", "blank_n",
    "inverter_p", "inverter_n",
)


def draw():
    """Drawn with its channel on the right and turned over, so that in, on the outermost trunk, faces the
    amplifier's out when the comparator sits to the amplifier's right."""
    cell, pins = stack.place(comparator.name, comparator.ports, comparator.groups(), order)
    return stack.mirrored(stack.route(cell, pins, comparator.ports, last=("in",))).at_origin()


def main(folder):
    stack.write(draw(), folder, comparator.directions)


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build"))
