from truma.primitives.array import CommonCentroidPair, UnitArray, three_pattern
from truma.primitives.mirror import Mirror, trim_width
from truma.primitives.ring import GuardRing
from truma.primitives.unit import UnitTransistor
from truma.tech import sky130 as tech

device_names = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8")


def cells():
    chosen = []
    for device in device_names:
        chosen += [UnitTransistor(device, fingers=fingers) for fingers in range(1, 9)]
    chosen += [UnitTransistor("nfet_01v8_lvt", fingers=fingers, well="isolated") for fingers in range(1, 9)]
    for device in device_names:
        kind = tech.devices[device]
        chosen.append(UnitTransistor(device, w=kind.least_w / 1000, l=kind.least_l / 1000, fingers=8))
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        for outputs in (1, 2, 4):
            chosen += [Mirror(UnitTransistor(device, fingers=fingers), (1, outputs)) for fingers in range(1, 9)]
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        chosen.append(Mirror(UnitTransistor(device, fingers=4), (1, 1), output_w=trim_width))
    for device in ("nfet_01v8", "pfet_01v8"):
        chosen += [Mirror(UnitTransistor(device, fingers=2), (1, outputs)) for outputs in (1, 2, 4)]
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        chosen += [CommonCentroidPair(UnitTransistor(device), fingers) for fingers in range(1, 9)]
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        chosen += [UnitArray(UnitTransistor(device, fingers=fingers)) for fingers in range(1, 9)]
    chosen += [UnitArray(UnitTransistor("nfet_01v8_lvt", fingers=fingers, well="isolated")) for fingers in range(1, 9)]
    chosen += [UnitArray(UnitTransistor(device, fingers=2), three_pattern) for device in ("nfet_01v8", "pfet_01v8")]
    chosen += [GuardRing(kind) for kind in ("substrate", "nwell", "deep_nwell")]
    return {cell.name: cell for cell in chosen}


def regression():
    """Off-grid cells judged with the grid: odd 5 nm lengths, one finger at the least length, long channels, other
    output widths, three or more device letters, isolated wells and rings of other sizes and nets."""
    few = ("DABCD", "DCBAD")
    many = ("DABCEFD", "DFECBAD")
    chosen = [
        UnitTransistor("nfet_01v8_lvt", w=1.0, l=0.15),
        UnitTransistor("pfet_01v8_lvt", w=1.0, l=0.35),
        UnitTransistor("nfet_01v8", w=0.42, l=0.15),
        UnitTransistor("pfet_01v8", w=3.975, l=0.165),
        UnitTransistor("nfet_01v8_lvt", w=0.5, l=0.15, well="isolated"),
        UnitTransistor("nfet_01v8_lvt", w=1.5, l=0.585, fingers=3),
        UnitTransistor("pfet_01v8_lvt", l=1.005, fingers=2),
        UnitTransistor("pfet_01v8", w=0.84, l=1.755),
        Mirror(UnitTransistor("nfet_01v8_lvt", l=0.585, fingers=2)),
        Mirror(UnitTransistor("pfet_01v8_lvt", l=1.005, fingers=3), (1, 2), output_w=2.1),
        Mirror(UnitTransistor("nfet_01v8", w=0.6, l=0.15), dummies=2),
        Mirror(UnitTransistor("pfet_01v8", w=1.2, l=0.165), (2, 3)),
        Mirror(UnitTransistor("nfet_01v8_lvt", l=0.755, fingers=2, well="isolated"), (1, 4)),
        Mirror(UnitTransistor("pfet_01v8_lvt", fingers=4), output_w=1.5),
        Mirror(UnitTransistor("nfet_01v8_lvt", l=0.35), (3, 1), output_w=1.2),
        CommonCentroidPair(UnitTransistor("nfet_01v8", w=0.42, l=0.15)),
        CommonCentroidPair(UnitTransistor("pfet_01v8_lvt", l=0.355)),
        CommonCentroidPair(UnitTransistor("nfet_01v8_lvt", l=1.005, well="isolated"), 3),
        CommonCentroidPair(UnitTransistor("pfet_01v8", w=1.0, l=0.585), 2),
        UnitArray(UnitTransistor("nfet_01v8_lvt", l=0.585, fingers=2)),
        UnitArray(UnitTransistor("pfet_01v8_lvt", w=1.0, l=0.35), few),
        UnitArray(UnitTransistor("nfet_01v8", w=0.42, l=0.15), few + ("DABCD",)),
        UnitArray(UnitTransistor("pfet_01v8", w=0.84, l=0.155), three_pattern),
        UnitArray(UnitTransistor("nfet_01v8_lvt", w=1.0, l=0.755, well="isolated"), few),
        UnitArray(UnitTransistor("nfet_01v8_lvt", w=1.0, l=0.15), ("DDABCDD",)),
        UnitArray(UnitTransistor("pfet_01v8_lvt", l=1.005, fingers=2), many),
        # the dummies' gate straps over 8 um of channel are metal1 wider than 3 um beside the ring; the comparator's
        # reference array, where they first came 0.275 um from it
        UnitArray(UnitTransistor("nfet_01v8", w=1.0, l=8.0), ("DBCAGBCEBAGCFBAGD", "DCBACBACGCABCABCD", "DGABFCGABECBGACBD")),
        GuardRing("substrate", 5.0, 3.0, net="vss"),
        GuardRing("nwell", 0.33, 2.0, width=0.5, net="vdd"),
        GuardRing("deep_nwell", 0.43, 4.0, net="pwell", well_net="vdd"),
        GuardRing("substrate", 0.33, 0.33, width=0.4),
    ]
    return {cell.name: cell for cell in chosen}
