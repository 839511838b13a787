def _um(value_nm, scale=1000):
    return f"{value_nm / scale:.6g}"


def text(name, ports, devices, source=""):
    """One kit instance per finger, with the device's diffusion shared evenly among its fingers.

    The kit's device wrapper takes a corner's threshold shift from the instance's w, so one
    instance of nf fingers would take the shift of a transistor nf times wider than the drawn
    finger, and would simulate apart from the extracted layout, which has an instance a finger.
    """
    lines = []
    if source:
        lines.append(f"* {name}: written by truma from {source}")
    lines.append(f".subckt {name} {' '.join(ports)}")
    for device in devices:
        fingers = device.fingers
        for finger in range(1, fingers + 1):
            lines.append(
                f"X{device.name}_{finger} {' '.join(device.terminals)} {device.model}"
                f" w={_um(device.w / fingers)} l={_um(device.l)} nf=1"
                f" as={_um(device.source_area / fingers, 1e6)} ad={_um(device.drain_area / fingers, 1e6)}"
                f" ps={_um(device.source_perimeter / fingers)} pd={_um(device.drain_perimeter / fingers)}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write(primitive, layout, path):
    path.write_text(text(layout.name, layout.ports, primitive.devices(), repr(primitive)))
