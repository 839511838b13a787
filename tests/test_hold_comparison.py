import pytest

from test_startup_comparison import amplifier, design, measure
from truma.sizing.ngspice import Corner, Run, SizingError, execute, figures, lib_line

# the low supply at ss and -40 C, where the held input gave the largest output while the amplifier starts
corner = Corner("ss_cold_1v71_0v85", "ss", -40, vdd=1.71, vcm=0.85)
# more than the bench's 5 uA, under which the resized schematic never passes the 9 uA level, so that there is a
# crossing to read
held_level = 8e-6


def hold_run(sizes):
    """The startup deck's held-input transient alone, with ngspice's own reading of the same waveform."""
    deck = (amplifier / "benches" / "startup.sp").read_text().splitlines()
    control = deck.index(".control")
    writes = [index for index, line in enumerate(deck) if line.split()[:2] == ["wrdata", "startup_hold.txt"]]
    trans = [index for index, line in enumerate(deck) if line.startswith("tran ")]
    if len(writes) != 1 or not trans or trans[-1] > writes[0]:
        raise SizingError("the startup deck has no transient ahead of startup_hold.txt")
    settings = {".param ihold=0": f".param ihold={held_level:g}", ".param vcm_level=0.9": f".param vcm_level={corner.vcm:g}"}
    for line in settings:
        if line not in deck:
            raise SizingError(f"the startup deck has no line {line!r}")
    body = [settings.get(line, line) for line in deck[1:control]]
    reading = [f"meas tran quiet when i(vsense)={measure.QUIET:g} cross=last",
               f"meas tran peak max i(vsense) from={measure.RELEASE:g} to={measure.STARTUP_END:g}",
               'echo "quiet = $&quiet"', 'echo "peak = $&peak"']
    lines = [deck[0], lib_line(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ".include amplifier.spice"]
    lines += body + deck[control:control + 4] + deck[trans[-1]:writes[0] + 1] + reading + [".endc", ".end"]
    return Run("hold_comparison", "\n".join(lines) + "\n", {"amplifier.spice": design.netlist(sizes)})


def test_quiet_time_matches_ngspice_reading(tmp_path):
    folder, text = execute(hold_run(design.load()), tmp_path)
    peak, quiet, held = measure.hold(folder)
    found = figures("hold_comparison", text, ["quiet", "peak"])
    summary = f"peak {peak * 1e6:.2f} uA, t_quiet {quiet * 1e9:.1f} ns, ngspice {found}"
    assert held == pytest.approx(held_level, rel=0.1), summary
    assert peak == pytest.approx(found["peak"], rel=1e-5), summary
    # the last sample over the level lies within one step of 2 ns before the crossing that ngspice interpolates
    assert quiet > 0, summary
    assert 0 <= found["quiet"] - measure.RELEASE - quiet <= 2e-9, summary
