from truma.tech import sky130 as tech


def _um(value_nm, scale=1000):
    return f"{value_nm / scale:.6g}"


def text(name, ports, devices, source=""):
    lines = []
    if source:
        lines.append(f"* {name}: written by truma from {source}")
    lines.append(f".subckt {name} {' '.join(ports)}")
    for device in devices:
        lines.append(
            f"X{device.name} {' '.join(device.terminals)} {device.model}"
            f" w={_um(device.w)} l={_um(device.l)} nf={device.fingers}"
            f" as={_um(device.source_area, 1e6)} ad={_um(device.drain_area, 1e6)}"
            f" ps={_um(device.source_perimeter)} pd={_um(device.drain_perimeter)}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write(primitive, layout, path):
    path.write_text(text(layout.name, layout.ports, primitive.devices(), repr(primitive)))
