import math

colours = ("#1f5fa8", "#b8401f", "#2e8b3a", "#7a3fa0", "#8a6d1f", "#444444")


def nice(value):
    """The next of 1, 2 and 5 times a power of ten at or above value."""
    if value <= 0:
        raise ValueError(f"no scale for {value!r}")
    power = 10 ** math.floor(math.log10(value))
    return next(step * power for step in (1, 2, 5, 10) if step * power >= value * (1 - 1e-12))


def span(values):
    """Axis bounds from zero or the least value to a round value above the greatest."""
    low, high = min(values), max(values)
    if not all(math.isfinite(value) for value in (low, high)):
        raise ValueError("a value to plot is not finite")
    top = nice(high) if high > 0 else 0.0
    bottom = 0.0 if low >= 0 else -nice(-low)
    if top == bottom:
        top = bottom + 1.0
    return bottom, top


def chart(panels, width=640, height=280):
    """Line charts side by side as one SVG. Each panel is a dict with title, x_label, series (a list of
    (label, xs, ys)), log_x and legend ("left", else on the right). The y axis runs from zero or its least value
    to a round value, or over the panel's y_span with values beyond it drawn at its edge; x_span keeps the points
    within it."""
    margin, top_edge, bottom_edge = 56, 22, height - 40
    panel_width = (width - margin * (len(panels) + 1)) / len(panels)
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" '
             'font-size="11">']
    for index, panel in enumerate(panels):
        left = margin + index * (panel_width + margin)
        series = panel["series"]
        if not series or any(len(xs) < 2 or len(xs) != len(ys) for _, xs, ys in series):
            raise ValueError(f"panel {panel['title']!r}: a series is empty or uneven")
        if "x_span" in panel:
            low, high = panel["x_span"]
            series = [(label, *zip(*[(x, y) for x, y in zip(xs, ys) if low <= x <= high])) for label, xs, ys in series]
            if any(len(entry) != 3 or len(entry[1]) < 2 for entry in series):
                raise ValueError(f"panel {panel['title']!r}: fewer than two points within {panel['x_span']}")
        xs_all = [x for _, xs, _ in series for x in xs]
        ys_all = [y for _, _, ys in series for y in ys]
        log_x = panel.get("log_x", False)
        if log_x and min(xs_all) <= 0:
            raise ValueError(f"panel {panel['title']!r}: a logarithmic axis needs positive values")
        x_low, x_high = (math.log10(min(xs_all)), math.log10(max(xs_all))) if log_x else (min(xs_all), max(xs_all))
        y_low, y_high = panel.get("y_span") or span(ys_all)
        if not y_low < y_high:
            raise ValueError(f"panel {panel['title']!r}: an empty y span")

        def place(x, y):
            x = math.log10(x) if log_x else x
            y = min(max(y, y_low), y_high)
            return (left + panel_width * (x - x_low) / (x_high - x_low),
                    bottom_edge - (bottom_edge - top_edge) * (y - y_low) / (y_high - y_low))

        parts.append(f'<rect x="{left:.1f}" y="{top_edge}" width="{panel_width:.1f}" height="{bottom_edge - top_edge}" '
                     'fill="none" stroke="#444"/>')
        for tick in range(5):
            value = y_low + (y_high - y_low) * tick / 4
            y = bottom_edge - (bottom_edge - top_edge) * tick / 4
            parts.append(f'<text x="{left - 4:.1f}" y="{y + 4:.1f}" text-anchor="end">{value:g}</text>')
        if log_x:
            ticks = [10 ** power for power in range(math.ceil(x_low), math.floor(x_high) + 1)]
        else:
            ticks = [x_low + (x_high - x_low) * tick / 4 for tick in range(5)]
        for value in ticks:
            x, _ = place(value, y_low)
            parts.append(f'<text x="{x:.1f}" y="{bottom_edge + 14}" text-anchor="middle">{value:.4g}</text>')
        parts.append(f'<text x="{left + panel_width / 2:.1f}" y="{height - 8}" text-anchor="middle">{panel["x_label"]}</text>')
        parts.append(f'<text x="{left + 4:.1f}" y="{top_edge - 6}">{panel["title"]}</text>')
        for number, (label, xs, ys) in enumerate(series):
            colour = colours[number % len(colours)]
            points = " ".join("{:.1f},{:.1f}".format(*place(x, y)) for x, y in zip(xs, ys))
            parts.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
            if panel.get("legend") == "left":
                parts.append(f'<text x="{left + 6:.1f}" y="{top_edge + 14 + 13 * number}" fill="{colour}">{label}</text>')
            else:
                parts.append(f'<text x="{left + panel_width - 6:.1f}" y="{top_edge + 14 + 13 * number}" text-anchor="end" '
                             f'fill="{colour}">{label}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"
