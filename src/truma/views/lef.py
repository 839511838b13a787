from truma.tech import sky130 as tech


def _um(value_nm):
    return f"{value_nm / 1000:.3f}"


def _rect(rect):
    return f"RECT {_um(rect.left)} {_um(rect.bottom)} {_um(rect.right)} {_um(rect.top)} ;"


supplies = {"vdd": "POWER", "vss": "GROUND"}
# a probe pin only observes a node of the cell
signal_directions = {"input": "INPUT", "output": "OUTPUT", "probe": "OUTPUT"}


def pin_kinds(layout, directions=None):
    """DIRECTION and USE of each port. Without a pin table the signal ports are INOUT."""
    if directions is not None:
        missing = [port for port in layout.ports if port not in directions]
        if missing:
            raise ValueError(f"{layout.name}: the pin table lacks {', '.join(missing)}")
        extra = [port for port in directions if port not in layout.ports]
        if extra:
            raise ValueError(f"{layout.name}: the pin table names {', '.join(extra)}, which the cell does not have")
        # supply fits only vdd and vss, the two nets whose USE the writer knows
        known = {port: {"supply"} if port in supplies else set(signal_directions) for port in directions}
        unknown = [f"{port} {word!r}" for port, word in directions.items() if word not in known[port]]
        if unknown:
            raise ValueError(f"{layout.name}: unknown or misplaced pin directions {', '.join(unknown)}")
    kinds = {}
    for port in layout.ports:
        if port in supplies:
            kinds[port] = ("INOUT", supplies[port])
        elif directions is None:
            kinds[port] = ("INOUT", "SIGNAL")
        else:
            kinds[port] = (signal_directions[directions[port]], "SIGNAL")
    return kinds


def text(layout, directions=None):
    left, bottom, right, top = layout.bbox()
    if (left, bottom) != (0, 0):
        raise ValueError(f"{layout.name} is not at the origin")
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {layout.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {layout.name} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {_um(right)} BY {_um(top)} ;",
    ]
    kinds = pin_kinds(layout, directions)
    pin_layers = {}
    for pin in layout.pins:
        pin_layers.setdefault(pin.net, pin.layer)
    for net in layout.ports:
        layer = pin_layers[net]
        direction, use = kinds[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT", f"      LAYER {layer} ;"]
        lines += [f"        {_rect(r)}" for r in layout.rects if r.layer == layer and r.net == net]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for layer in tech.routing:
        covered = [r for r in layout.rects if r.layer == layer and not (r.net in pin_layers and pin_layers[r.net] == layer)]
        if covered:
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      {_rect(r)}" for r in covered]
    lines += ["  END", f"END {layout.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(layout, path, directions=None):
    path.write_text(text(layout, directions))
