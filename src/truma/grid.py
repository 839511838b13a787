from truma.primitives.ring import GuardRing
from truma.primitives.unit import UnitTransistor
from truma.tech import sky130 as tech

device_names = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8")


def cells():
    chosen = []
    for device in device_names:
        chosen += [UnitTransistor(device, fingers=fingers) for fingers in range(1, 9)]
    for device in device_names:
        kind = tech.devices[device]
        chosen.append(UnitTransistor(device, w=kind.least_w / 1000, l=kind.least_l / 1000, fingers=8))
    chosen += [GuardRing("substrate"), GuardRing("nwell")]
    return {cell.name: cell for cell in chosen}
