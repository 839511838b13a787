import sys
import tomllib
from pathlib import Path

from truma import block
from truma.block import Group
from truma.primitives.array import UnitArray
from truma.primitives.mirror import Mirror
from truma.primitives.unit import UnitTransistor

name = "truma_amplifier"
# h, g5, g7 and the cascode gates are ports so that the benches can probe the output branch
ports = ("vdd", "vss", "iref", "vcm", "pd", "in", "out", "h", "g5", "g7", "pcascode", "ncascode")
directions = {
    "vdd": "supply", "vss": "supply", "iref": "input", "vcm": "input", "pd": "input", "in": "input", "out": "output",
    "h": "probe", "g5": "probe", "g7": "probe", "pcascode": "probe", "ncascode": "probe",
}
functions = {
    "vdd": "1.8 V supply", "vss": "ground and substrate",
    "iref": "reference current, 10 uA into the pin, open in power-down",
    "vcm": "0.9 V reference for Y, carries only the bias mismatch current", "pd": "power-down, active high",
    "in": "signal current into the pin, through the input switch to X", "out": "signal current into the pin",
    "h": "header output; left open", "g5": "gate of the PMOS output mirror; left open",
    "g7": "gate of the NMOS output mirror; left open", "pcascode": "gate of the PMOS output cascode; left open",
    "ncascode": "gate of the NMOS output cascode; left open",
}
# the sizing still runs the uncascoded mirrors of its first design as attempts
plain_ports = ports[:10]
sizes_path = Path(__file__).with_name("sizes.toml")
benches = Path(__file__).with_name("benches")

# M1 is four units of M2 and M3 four of M4, so the bias branch carries a quarter of the input branch
input_pattern = ("DBBABBD",)


def bias_pattern(units):
    """One row of the reference array: M11 and M13 (B, C) alternate on both sides of M12 (A)."""
    reference, sink, feed = units["m12"], units["m11"], units["m13"]
    pairs = min(sink, feed) // 2
    half = "BC" * pairs
    centre = "B" * (sink - 2 * pairs) + "A" * reference + "C" * (feed - 2 * pairs)
    return ("D" + half + centre + half[::-1] + "D",)


def cascode_pattern(units):
    """One row of a cascode array: the replica diode (A) between the two halves of the cascode (B)."""
    half = units["cascode"] // 2
    return ("D" + "B" * half + "A" * units["replica"] + "B" * (units["cascode"] - half) + "D",)


def cascoded(sizes):
    return "m6_cascode" in sizes


def unit(device, fields, well=""):
    return UnitTransistor(device, w=fields["w"], l=fields["l"], fingers=fields["fingers"], well=well)


def groups(sizes):
    """The device groups as the layout draws them, each with the amplifier nets on its ports."""
    core = sizes["input"]
    # the mirror outputs reach out through their cascodes
    drain6, drain8 = ("d6", "d8") if cascoded(sizes) else ("out", "out")
    return [
        Group("m1_m2", UnitArray(unit("nfet_01v8_lvt", core["m1"], "isolated"), input_pattern),
              {"da": "g1", "ga": "g1", "sa": "vcm", "db": "g5", "gb": "g1", "sb": "x", "b": "vcm", "nwell": "vdd"},
              {"M1": "MB", "M2": "MA"}),
        Group("m3_m4", UnitArray(unit("pfet_01v8_lvt", core["m3"]), input_pattern),
              {"da": "g3", "ga": "g3", "sa": "vcm", "db": "d3", "gb": "g3", "sb": "x", "b": "vcm"},
              {"M3": "MB", "M4": "MA"}),
        Group("m5_m6", Mirror(unit("pfet_01v8_lvt", sizes["m5_m6"]), ratio=tuple(sizes["m5_m6"].get("ratio", (1, 1))),
                              output_w=sizes["m5_m6"]["output_w"]),
              {"in": "g5", "out": drain6, "s": "h", "b": "vdd"},
              {"M5": "MIN", "M6": "MOUT"}),
        Group("m7_m8", Mirror(unit("nfet_01v8_lvt", sizes["m7_m8"]), ratio=tuple(sizes["m7_m8"].get("ratio", (1, 1))),
                              output_w=sizes["m7_m8"]["output_w"]),
              {"in": "g7", "out": drain8, "s": "vss", "b": "vss"},
              {"M7": "MIN", "M8": "MOUT"}),
        Group("m10_m9", Mirror(unit("pfet_01v8", sizes["m10_m9"])),
              {"in": "pbias", "out": "g1", "s": "vdd", "b": "vdd"},
              {"M10": "MIN", "M9": "MOUT"}),
        Group("m12_m11_m13", UnitArray(unit("nfet_01v8", sizes["m12_m11_m13"]), bias_pattern(sizes["m12_m11_m13"]["units"])),
              {"da": "reference", "ga": "reference", "sa": "vss", "db": "g3", "gb": "reference", "sb": "vss",
               "dc": "pbias", "gc": "reference", "sc": "vss", "b": "vss"},
              {"M12": "MA", "M11": "MB", "M13": "MC"}),
        Group("switch", unit("nfet_01v8_lvt", sizes["switch"]),
              {"d": "in", "g": "enable", "s": "x", "b": "vss"},
              {"MS": "M1"}),
        Group("header", unit("pfet_01v8", sizes["header"]),
              {"d": "h", "g": "pd", "s": "vdd", "b": "vdd"},
              {"MH": "M1"}),
    ] + (cascode_groups(sizes) if cascoded(sizes) else []) + [
        Group(name, UnitTransistor(device, w=w, l=l, fingers=bypass_fingers(sizes, name, fingers)),
              nets | {"b": "vdd" if device.startswith("p") else "vss"}, {paper: "M1"})
        for name, paper, device, w, l, fingers, nets in parking if cascoded(sizes) or name not in cascode_parking]


def bypass_fingers(sizes, name, fingers):
    """The sizing sets the fingers of the cascode-gate capacitors, which trade bandwidth against start-up."""
    if name in ("bypass_p", "bypass_n") and "bypass" in sizes:
        return sizes["bypass"]["fingers"]
    return fingers


def cascode_groups(sizes):
    """The cascodes of M6 and M8, each array with the replica diode that sets its gate, and the taps that feed them.

    Each replica takes the gate-source voltage of its cascode at the same current density and stands on the diode
    node of the mirror, so the cascode holds the output device at the drain voltage of the diode. One finger of M7
    feeds the PMOS replica and fingers of M5 the NMOS replica, so both currents follow the branch current.
    """
    taps = sizes["taps"]
    return [
        Group("m6_cascode", UnitArray(unit("pfet_01v8_lvt", sizes["m6_cascode"]), cascode_pattern(sizes["m6_cascode"]["units"])),
              {"da": "pcascode", "ga": "pcascode", "sa": "g5", "db": "out", "gb": "pcascode", "sb": "d6", "b": "vdd"},
              {"M6C": "MB", "M6R": "MA"}),
        Group("m8_cascode", UnitArray(unit("nfet_01v8_lvt", sizes["m8_cascode"]), cascode_pattern(sizes["m8_cascode"]["units"])),
              {"da": "ncascode", "ga": "ncascode", "sa": "g7", "db": "out", "gb": "ncascode", "sb": "d8", "b": "vss"},
              {"M8C": "MB", "M8R": "MA"}),
        Group("tap5", unit("pfet_01v8_lvt", sizes["m5_m6"] | {"fingers": taps["m5"]}),
              {"d": "ncascode", "g": "g5", "s": "h", "b": "vdd"},
              {"MT5": "M1"}),
        Group("tap7", unit("nfet_01v8_lvt", sizes["m7_m8"] | {"fingers": taps["m7"]}),
              {"d": "pcascode", "g": "g7", "s": "vss", "b": "vss"},
              {"MT7": "M1"}),
    ]


# power-down and start-up devices: group, device name, kind, w and l in um, fingers, nets
parking = (
    # M3 would leak from X, parked at Y, into G7 at ff and 85 C (about 0.6 uA), so its drain is cut in power-down
    ("foot", "MF", "nfet_01v8_lvt", 5.0, 0.5, 4, {"d": "d3", "g": "enable", "s": "g7"}),
    ("inverter_p", "MPI", "pfet_01v8", 1.0, 0.15, 1, {"d": "enable", "g": "pd", "s": "vdd"}),
    ("inverter_n", "MNI", "nfet_01v8", 0.5, 0.15, 1, {"d": "enable", "g": "pd", "s": "vss"}),
    # G5 follows H, which drifts to mid-supply with the header off, so both halves of a gate
    ("gate5_n", "MG5N", "nfet_01v8", 1.0, 0.15, 1, {"d": "g5", "g": "pd", "s": "h"}),
    ("gate5_p", "MG5P", "pfet_01v8", 1.0, 0.15, 1, {"d": "g5", "g": "enable", "s": "h"}),
    ("park7", "MG7", "nfet_01v8", 1.0, 0.15, 1, {"d": "g7", "g": "pd", "s": "vss"}),
    ("park1", "MG1", "nfet_01v8_lvt", 1.0, 0.15, 1, {"d": "g1", "g": "pd", "s": "vcm"}),
    ("park3", "MG3", "nfet_01v8_lvt", 1.0, 0.15, 1, {"d": "g3", "g": "pd", "s": "vcm"}),
    ("clamp", "MX", "nfet_01v8", 1.0, 0.15, 1, {"d": "x", "g": "pd", "s": "vcm"}),
    # the PMOS cascode gate follows H as G5 does. Parked at vdd it would take the leakage of the M7 tap, and parked
    # at vss its replica would pull H down from G5 and draw the header's leakage at full supply (236 nA at ff_hot)
    ("cascode_n", "MGCN", "nfet_01v8", 1.0, 0.15, 1, {"d": "pcascode", "g": "pd", "s": "h"}),
    ("cascode_p", "MGCP", "pfet_01v8", 1.0, 0.15, 1, {"d": "pcascode", "g": "enable", "s": "h"}),
    ("park8", "MGC8", "nfet_01v8", 1.0, 0.15, 1, {"d": "ncascode", "g": "pd", "s": "vss"}),
    # a source that goes on driving iref in power-down finds the pin open, while the shunt holds the reference
    # gates at vss
    ("reference_switch", "MRS", "nfet_01v8_lvt", 2.0, 0.5, 2, {"d": "iref", "g": "enable", "s": "reference"}),
    ("shunt", "MR", "nfet_01v8", 1.0, 0.15, 1, {"d": "reference", "g": "pd", "s": "vss"}),
    ("pullup", "MRP", "pfet_01v8", 1.0, 0.15, 1, {"d": "pbias", "g": "enable", "s": "vdd"}),
    # the cascode gates held to the supplies at high frequency, where the replicas alone let them follow G5 and G7
    # through their own 1/gm. More would slow the start-up, where only the M7 tap pulls the PMOS gate down; the
    # sizing sets their fingers ([bypass] of the sizes), six where it sets none
    ("bypass_p", "MCP", "pfet_01v8", 5.0, 4.0, 6, {"d": "vdd", "g": "pcascode", "s": "vdd"}),
    ("bypass_n", "MCN", "nfet_01v8", 5.0, 4.0, 6, {"d": "vss", "g": "ncascode", "s": "vss"}),
    # start-up: while M10 carries nothing pbias sits high and feeds the reference diode; at the operating point
    # pbias lies below the diode, which leaves the injector off
    ("enabler", "MSE", "nfet_01v8", 0.42, 0.15, 1, {"d": "vdd", "g": "enable", "s": "kick"}),
    ("injector", "MSI", "nfet_01v8", 0.42, 2.0, 1, {"d": "kick", "g": "pbias", "s": "reference"}),
)

cascode_parking = {"cascode_n", "cascode_p", "park8", "bypass_p", "bypass_n"}

# devices that run as switches, in triode or off, or as capacitors, and are not held to a saturation margin
switching = {"MS", "MH"} | {paper for _, paper, *_ in parking}


def load(path=sizes_path):
    return tomllib.loads(Path(path).read_text())


def probes(sizes):
    """Each paper device with the ngspice paths of its fingers' kit models, below the amplifier instance."""
    return block.probes(groups(sizes))


def netlist(sizes, source="designs/amplifier/amplifier.py"):
    note = f"written by {source} from its sizes; change the description, not this file"
    return block.netlist(name, ports if cascoded(sizes) else plain_ports, groups(sizes), note)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/spice") / f"{name}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(netlist(load()))
