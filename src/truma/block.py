from dataclasses import dataclass

from truma.primitives.array import UnitArray
from truma.primitives.mirror import Mirror
from truma.primitives.unit import well_ports
from truma.views import spice


@dataclass(frozen=True)
class Group:
    name: str
    primitive: object
    nets: dict
    # the block's device name to the primitive's device name
    devices: dict


def primitive_ports(primitive):
    if isinstance(primitive, UnitArray):
        return primitive.ports
    if isinstance(primitive, Mirror):
        return ("in", "out", "s") + well_ports(primitive.unit.well)
    return ("d", "g", "s") + well_ports(primitive.well)


def netlist(name, ports, groups, note):
    """The primitives' own subcircuits, each once, then the block built of one instance a group."""
    parts = [f"* {name}: {note}"]
    seen = set()
    lines = [f".subckt {name} {' '.join(ports)}"]
    for group in groups:
        primitive = group.primitive
        layout_ports = primitive_ports(primitive)
        cell = primitive.name
        if cell not in seen:
            seen.add(cell)
            parts.append(spice.text(cell, layout_ports, primitive.devices()))
        missing = [port for port in layout_ports if port not in group.nets]
        if missing:
            raise ValueError(f"group {group.name}: ports {', '.join(missing)} have no net")
        lines.append(f"X{group.name} {' '.join(group.nets[port] for port in layout_ports)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(parts + lines) + "\n"


def probes(groups):
    """Each block device with the ngspice paths of its fingers' kit models, below the block's instance."""
    found = {}
    for group in groups:
        devices = {device.name: device for device in group.primitive.devices()}
        for block_device, local in group.devices.items():
            device = devices[local]
            model = "m" + device.model.lower()
            found[block_device] = [f"x{group.name}.x{local.lower()}_{finger}.{model}"
                                   for finger in range(1, device.fingers + 1)]
    return found
