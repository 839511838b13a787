import math

least_fraction = 0.10
most_fraction = 0.15
factors = (2.2, 2.0)
least_margin = 0.050


def veff(vdd, fraction):
    """Veff of the input devices as a fraction of VDD, which must lie in 10 to 15 %."""
    if not least_fraction <= fraction <= most_fraction:
        raise ValueError(f"Veff fraction {fraction:g} of VDD lies outside {least_fraction:g} to {most_fraction:g}")
    return fraction * vdd


def factor(gmb_over_gm):
    """2.2 or 2.0, whichever lies nearer to 2 (1 + gmb/gm); the two are equally near at 0.05."""
    if not math.isfinite(gmb_over_gm) or gmb_over_gm < 0:
        raise ValueError(f"gmb/gm of {gmb_over_gm!r} is not a ratio")
    wanted = 2 * (1 + gmb_over_gm)
    return min(factors, key=lambda value: (abs(value - wanted), -value))


def margin_met(vds, vdsat):
    """VDS minus VDSAT, by magnitude, of at least 50 mV."""
    return abs(vds) - abs(vdsat) >= least_margin


def largest_current(positive, negative):
    """The largest input current of either sign: the smaller of the two limits by magnitude."""
    if positive < 0 or negative > 0:
        raise ValueError(f"limits {positive!r} and {negative!r} are not a positive and a negative current")
    return min(positive, -negative)


def interpolate(xs, ys, x):
    """Linear interpolation in a rising table; a point outside it is an error."""
    if not xs or len(xs) != len(ys):
        raise ValueError("empty or uneven table")
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{x:g} lies outside the table, {xs[0]:g} to {xs[-1]:g}")
    for index in range(1, len(xs)):
        if x <= xs[index]:
            left, right = xs[index - 1], xs[index]
            share = 0 if right == left else (x - left) / (right - left)
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    return ys[-1]


def snap(value_um, grid_nm=5):
    """A width in um to the 5 nm grid, to the nearest point."""
    return round(round(value_um * 1000 / grid_nm) * grid_nm / 1000, 3)


def fingers(total_um, widest_um):
    """Whole fingers no wider than widest_um whose widths add up to total_um on the grid."""
    count = max(1, math.ceil(total_um / widest_um - 1e-9))
    return count, snap(total_um / count)
