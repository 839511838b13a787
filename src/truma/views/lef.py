from truma.tech import sky130 as tech


def _um(value_nm):
    return f"{value_nm / 1000:.3f}"


def _rect(rect):
    return f"RECT {_um(rect.left)} {_um(rect.bottom)} {_um(rect.right)} {_um(rect.top)} ;"


def text(layout):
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
    pin_layers = {}
    for pin in layout.pins:
        pin_layers.setdefault(pin.net, pin.layer)
    for net in layout.ports:
        layer = pin_layers[net]
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", "    USE SIGNAL ;", "    PORT", f"      LAYER {layer} ;"]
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


def write(layout, path):
    path.write_text(text(layout))
