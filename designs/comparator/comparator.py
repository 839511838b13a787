import sys
from pathlib import Path

from truma import block
from truma.block import Group
from truma.primitives.array import UnitArray
from truma.primitives.mirror import Mirror
from truma.primitives.unit import UnitTransistor

name = "truma_comparator"
ports = ("vdd", "vss", "iref", "vcm", "ith", "in", "pd", "wake")
directions = {
    "vdd": "supply", "vss": "supply", "iref": "input", "vcm": "input", "ith": "input", "in": "input", "pd": "input",
    "wake": "output",
}
functions = {
    "vdd": "1.8 V supply", "vss": "ground and substrate",
    "iref": "bias reference, 10 uA into the pin, open in power-down", "vcm": "0.9 V reference for the input node",
    "ith": "threshold current, 10 uA into the pin, open in power-down",
    "in": "signal current, positive out of the pin",
    "pd": ("power-down, active high. pd must be held high while vdd ramps up and released once vdd is within range. "
           "With pd low during the ramp, wake can pulse high. pd must be held high for at least 2 us, as in the "
           "false_wake runs. A shorter pulse can end the blanking early and pulse wake high"),
    "wake": "high while the current drawn from in exceeds the threshold",
}
benches = Path(__file__).with_name("benches")

# three rows, the last the first turned round and the middle one symmetric: the reference diode (A),
# the standing sink on x (B), the sink that the sensed current is judged against (C), the tails of the loop
# amplifier (E) and of the detector (F) and the follower's sink (G), all of one unit. A fourth row would put the
# middle ones over 15 um from the ring's taps (LU.2)
bias_row = "DCBAGCBEGABCFGABD"
bias_pattern = (bias_row, "DCBACBACGCABCABCD", bias_row[::-1])
# a pair, one input (A) and the other (B)
pair_pattern = ("DABBAD", "DBAABD")


def unit(device, w, l, fingers=1, well=""):
    return UnitTransistor(device, w=w, l=l, fingers=fingers, well=well)


def groups():
    return [
        # threshold: ith into an NMOS diode, mirrored into a PMOS diode, sourced into x
        Group("threshold_n", Mirror(unit("nfet_01v8", 2.0, 8.0, 4)),
              {"in": "threshold", "out": "tp", "s": "vss", "b": "vss"}, {"MN1": "MIN", "MN2": "MOUT"}),
        Group("threshold_p", Mirror(unit("pfet_01v8_lvt", 4.0, 8.0, 4)),
              {"in": "tp", "out": "x", "s": "vdd", "b": "vdd"}, {"MP1": "MIN", "MP2": "MOUT"}),
        Group("bias", UnitArray(unit("nfet_01v8", 1.0, 8.0), bias_pattern),
              {"da": "reference", "ga": "reference", "sa": "vss", "db": "x", "gb": "reference", "sb": "vss",
               "dc": "dc", "gc": "reference", "sc": "vss", "de": "tail", "ge": "reference", "se": "vss",
               "df": "detector_tail", "gf": "reference", "sf": "vss", "dg": "gd", "gg": "reference", "sg": "vss",
               "b": "vss"},
              {"MR": "MA", "MB1": "MB", "MB2": "MC", "MT": "ME", "MTD": "MF", "MTF": "MG"}),
        # input loop: the common gate holds x, and through the switch in, at vcm
        Group("switch", unit("nfet_01v8_lvt", 5.0, 0.35, 8),

              {"d": "in", "g": "enable", "s": "x", "b": "vss"}, {"MS": "M1"}),
        # the isolated body sits on vcm, which x follows within millivolts, where x itself, no port, would leave
        # the ring on a net that no label names
        Group("common_gate", unit("nfet_01v8_lvt", 8.0, 0.5, 4, "isolated"),
              {"d": "dn", "g": "cg", "s": "x", "b": "vcm", "nwell": "vdd"}, {"MCG": "M1"}),
        Group("pair", UnitArray(unit("nfet_01v8_lvt", 2.0, 4.0), pair_pattern),

              {"da": "pa", "ga": "vcm", "sa": "tail", "db": "pb", "gb": "in", "sb": "tail", "b": "vss"},
              {"MA1": "MA", "MA2": "MB"}),
        # both cascodes take their gate from the diode side, so that the pair's drains sit at one voltage, where
        # the drain of the output side would otherwise follow cg and shift the pair's threshold
        Group("pair_cascode", UnitArray(unit("nfet_01v8_lvt", 8.0, 0.5), pair_pattern),

              {"da": "a", "ga": "a", "sa": "pa", "db": "cg", "gb": "a", "sb": "pb", "b": "vss"},
              {"MA1C": "MA", "MA2C": "MB"}),
        Group("load", Mirror(unit("pfet_01v8_lvt", 5.0, 2.0, 4)),

              {"in": "a", "out": "cg", "s": "hl", "b": "vdd"}, {"ML1": "MIN", "ML2": "MOUT"}),
        Group("compensation", unit("nfet_01v8", 5.0, 4.0, 4),
              {"d": "vss", "g": "cg", "s": "vss", "b": "vss"}, {"MC": "M1"}),
        # decision: the common gate's current mirrored against the sink C, judged where dc meets dn, so that
        # both halves of the mirror see one drain voltage. The follower lowers the mirror's gate below dn, which
        # leaves the common gate the headroom that a diode would take
        Group("sense", UnitArray(unit("pfet_01v8", 4.5, 2.0), pair_pattern),
              {"da": "dn", "ga": "gd", "sa": "vdd", "db": "dc", "gb": "gd", "sb": "vdd", "b": "vdd"},
              {"MD1": "MA", "MD2": "MB"}),
        Group("follower", unit("nfet_01v8", 6.0, 1.0),
              {"d": "vdd", "g": "dn", "s": "gd", "b": "vss"}, {"MFO": "M1"}),
        Group("sense_compensation", unit("nfet_01v8", 5.0, 4.0, 5),
              {"d": "vss", "g": "dn", "s": "vss", "b": "vss"}, {"MCD": "M1"}),
        Group("detector", UnitArray(unit("nfet_01v8_lvt", 2.0, 1.0), pair_pattern),
              {"da": "e", "ga": "dn", "sa": "detector_tail", "db": "dd", "gb": "dc", "sb": "detector_tail",
               "b": "vss"},
              {"ME1": "MA", "ME2": "MB"}),
        Group("detector_load", Mirror(unit("pfet_01v8_lvt", 1.0, 1.0, 2)),
              {"in": "e", "out": "dd", "s": "vdd", "b": "vdd"}, {"MF1": "MIN", "MF2": "MOUT"}),
    ] + [Group(group, UnitTransistor(device, w=w, l=l, fingers=fingers),
               nets | {"b": "vdd" if device.startswith("p") else "vss"}, {device_name: "M1"})
         for group, device_name, device, w, l, fingers, nets in singles]


# group, device name, kind, w and l in um, fingers, nets
singles = (
    # dd falls as the current passes the threshold, but only to the detector's tail, which sits high at ff and
    # 85 C; a PMOS stage against 2 uA turns that into a full swing
    ("decide_p", "MI1P", "pfet_01v8_lvt", 1.0, 0.5, 1, {"d": "d0", "g": "dd", "s": "vdd"}),
    ("decide_n", "MI1N", "nfet_01v8", 1.0, 8.0, 2, {"d": "d0", "g": "reference", "s": "vss"}),
    ("buffer_n", "MI2N", "nfet_01v8", 0.5, 0.15, 1, {"d": "d1", "g": "d0", "s": "vss"}),
    ("buffer_p", "MI2P", "pfet_01v8", 1.0, 0.5, 1, {"d": "d1", "g": "d0", "s": "vdd"}),
    # wake is the nor of d1, blank and pd. pd itself is an input because entering power-down parks d1 low at once
    # while blank rises only as the ramp is recharged, which left wake high for a few nanoseconds
    ("wake_n", "MW1N", "nfet_01v8", 1.0, 0.15, 1, {"d": "wake", "g": "d1", "s": "vss"}),
    ("wake_blank_n", "MW2N", "nfet_01v8", 1.0, 0.15, 1, {"d": "wake", "g": "blank", "s": "vss"}),
    ("wake_down_n", "MW3N", "nfet_01v8", 1.0, 0.15, 1, {"d": "wake", "g": "pd", "s": "vss"}),
    ("wake_p", "MW1P", "pfet_01v8", 1.0, 0.5, 1, {"d": "wn", "g": "d1", "s": "vdd"}),
    ("wake_blank_p", "MW2P", "pfet_01v8", 1.0, 0.5, 1, {"d": "wm", "g": "blank", "s": "wn"}),
    ("wake_down_p", "MW3P", "pfet_01v8", 1.0, 0.5, 1, {"d": "wake", "g": "pd", "s": "wm"}),
    # hysteresis: a tenth of the threshold sourced into dc once tripped, which holds dc up until the sensed current
    # falls that much below the sink; at x the same step would kick the input loop
    ("hysteresis_source", "MH1", "pfet_01v8_lvt", 1.6, 8.0, 1, {"d": "hy", "g": "tp", "s": "vdd"}),
    ("hysteresis_switch", "MH2", "pfet_01v8", 1.0, 0.5, 1, {"d": "dc", "g": "d1", "s": "hy"}),
    # blanking: the ramp is held at vdd in power-down and discharged by about 1 uA from the release
    ("blanking_source", "MK1", "nfet_01v8", 1.0, 8.0, 1, {"d": "ramp", "g": "reference", "s": "vss"}),
    ("blanking_reset", "MK2", "pfet_01v8", 1.0, 0.15, 1, {"d": "ramp", "g": "enable", "s": "vdd"}),
    ("blanking_capacitor", "MK3", "nfet_01v8", 3.8, 4.0, 5, {"d": "vss", "g": "ramp", "s": "vss"}),
    ("ramp_n", "MK4N", "nfet_01v8", 0.42, 1.0, 1, {"d": "rb", "g": "ramp", "s": "vss"}),
    ("ramp_p", "MK4P", "pfet_01v8", 0.42, 1.0, 1, {"d": "rb", "g": "ramp", "s": "vdd"}),
    ("blank_n", "MK5N", "nfet_01v8", 0.42, 0.15, 1, {"d": "blank", "g": "rb", "s": "vss"}),
    ("blank_p", "MK5P", "pfet_01v8", 1.0, 0.5, 1, {"d": "blank", "g": "rb", "s": "vdd"}),
    # power-down
    # the header cuts the path from the load through both halves of the pair, whose gates stay on vcm and in
    ("header", "MHL", "pfet_01v8", 1.0, 0.5, 1, {"d": "hl", "g": "pd", "s": "vdd"}),
    ("inverter_p", "MPI", "pfet_01v8", 1.0, 0.5, 1, {"d": "enable", "g": "pd", "s": "vdd"}),
    ("inverter_n", "MNI", "nfet_01v8", 0.5, 0.15, 1, {"d": "enable", "g": "pd", "s": "vss"}),
    # sources that go on driving iref and ith in power-down find both pins open, while the shunts hold the
    # gates behind them at vss
    ("reference_switch", "MRS", "nfet_01v8_lvt", 2.0, 0.5, 2, {"d": "iref", "g": "enable", "s": "reference"}),
    ("threshold_switch", "MTS", "nfet_01v8_lvt", 2.0, 0.5, 2, {"d": "ith", "g": "enable", "s": "threshold"}),
    ("shunt_reference", "MSR", "nfet_01v8", 1.0, 0.15, 1, {"d": "reference", "g": "pd", "s": "vss"}),
    ("shunt_threshold", "MST", "nfet_01v8", 1.0, 0.15, 1, {"d": "threshold", "g": "pd", "s": "vss"}),
    ("clamp", "MX", "nfet_01v8", 1.0, 0.15, 1, {"d": "x", "g": "pd", "s": "vcm"}),
    ("park_gate", "MPG", "nfet_01v8", 1.0, 0.15, 1, {"d": "cg", "g": "pd", "s": "vss"}),
    ("park_threshold", "MPT", "pfet_01v8", 1.0, 0.15, 1, {"d": "tp", "g": "enable", "s": "vdd"}),
    ("park_sense", "MPS", "pfet_01v8", 1.0, 0.15, 1, {"d": "dn", "g": "enable", "s": "vdd"}),
    ("park_mirror", "MPM", "pfet_01v8", 1.0, 0.15, 1, {"d": "gd", "g": "enable", "s": "vdd"}),
    # dc and dn at vdd leave the wide sense mirror with no drain-source voltage to leak across
    ("park_decision", "MPD", "pfet_01v8", 1.0, 0.15, 1, {"d": "dc", "g": "enable", "s": "vdd"}),
    ("park_stage", "MPO", "pfet_01v8", 1.0, 0.15, 1, {"d": "d0", "g": "enable", "s": "vdd"}),
    ("park_detector", "MPE", "pfet_01v8", 1.0, 0.15, 1, {"d": "dd", "g": "enable", "s": "vdd"}),
)

# devices that switch, or serve as capacitors, and are not held to a saturation margin. The sink C, the sensed
# copy and the detector swing to a rail on either side of the trip
switching = {"MS", "MC", "MCD", "MB2", "MD2", "ME1", "ME2", "MF1", "MF2"} | {device for _, device, *_ in singles}


def probes():
    return block.probes(groups())


def netlist(source="designs/comparator/comparator.py"):
    return block.netlist(name, ports, groups(), f"written by {source}; change the description, not this file")


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/spice") / f"{name}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(netlist())
