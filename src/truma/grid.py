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
