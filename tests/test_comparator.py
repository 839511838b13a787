import cmath
import importlib.util
import math
from pathlib import Path

import pytest

from truma.crossings.study import CrossingsError
from truma.sizing.ngspice import Corner, Run, execute, figures, lib_line

root = Path(__file__).resolve().parents[1]
folder = root / "designs" / "comparator"


def module(name):
    spec = importlib.util.spec_from_file_location(name, folder / f"{name}.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


design = module("comparator")
characterise = module("characterise")
corners = [Corner("tt", "tt", 27), Corner("ss_cold", "ss", -40), Corner("ff_hot", "ff", 85)]


def bench_run(name, corner):
    """A bench deck as the sign-off runs it: models, temperature and vdd ahead of the deck's own lines."""
    deck = (folder / "benches" / f"{name}.sp").read_text().splitlines()
    lines = [deck[0], lib_line(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
             ".include comparator.spice"] + deck[1:]
    return Run(f"{name}_{corner.name}", "\n".join(lines) + "\n", {"comparator.spice": design.netlist()})


def test_power_down_current_is_the_sum_of_the_pins_and_wake_is_low(tmp_path):
    run = bench_run("supply", corners[2])
    _, text = execute(run, tmp_path)
    names = ["vdd_pd", "vcm_pd", "in_pd", "iref_pd", "ith_pd", "idd_pd", "wake_pd"]
    printed = [line for line in text.splitlines() if line.startswith(tuple(names))]
    assert len(printed) == 21
    for start in range(0, 21, 7):
        values = figures(run.name, "\n".join(printed[start:start + 7]), names)
        assert values["idd_pd"] == pytest.approx(values["vdd_pd"] + values["vcm_pd"] + values["in_pd"], rel=1e-4)
        assert values["vcm_pd"] >= 0 and values["in_pd"] >= 0 and abs(values["wake_pd"]) < 0.01
        # the shunts once returned the 10 uA of each driven pin to vss
        assert 0 <= values["iref_pd"] < 1 and 0 <= values["ith_pd"] < 1


def test_subcircuit_has_the_pins_of_the_plan():
    assert ".subckt truma_comparator vdd vss iref vcm ith in pd wake\n" in design.netlist()
    assert set(design.directions) == set(design.ports) == set(design.functions)


def test_every_parked_node_has_its_switch():
    nets = {group.name: group.nets for group in design.groups()}
    parked = {"reference": "vss", "threshold": "vss", "x": "vcm", "cg": "vss", "tp": "vdd", "dn": "vdd", "gd": "vdd",
              "dc": "vdd", "d0": "vdd", "dd": "vdd", "ramp": "vdd"}
    for node, level in parked.items():
        assert any({group["d"], group["s"]} == {node, level} and group["g"] in ("pd", "enable")
                   for group in nets.values() if "d" in group), node
    assert nets["switch"]["g"] == "enable" and nets["header"] == {"d": "hl", "g": "pd", "s": "vdd", "b": "vdd"}


def test_reference_and_threshold_pins_are_opened_in_power_down():
    nets = {group.name: group.nets for group in design.groups()}
    assert nets["reference_switch"] == {"d": "iref", "g": "enable", "s": "reference", "b": "vss"}
    assert nets["threshold_switch"] == {"d": "ith", "g": "enable", "s": "threshold", "b": "vss"}
    for pin, switch in (("iref", "reference_switch"), ("ith", "threshold_switch")):
        on_pin = [name for name, group in nets.items() if pin in {net for port, net in group.items() if port != "b"}]
        assert on_pin == [switch], pin


def test_the_trip_sinks_are_units_of_the_reference_array():
    devices = {device.name: device for device in design.groups()[2].primitive.devices()}
    assert devices["MA"].fingers == 10 and devices["MB"].fingers == devices["MC"].fingers == 12


def test_open_netlist_moves_only_the_loop_gate():
    text, ports = characterise.open_netlist(design, "input")
    assert ports == design.ports + ("loop_gate",)
    assert "Xpair pa vcm tail pb loop_gate tail vss" in text
    text, ports = characterise.open_netlist(design, "sense")
    assert ports == design.ports + ("loop_gate", "dn")
    assert "Xfollower vdd loop_gate gd vss" in text


def two_pole(gain, first, second, frequencies):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]


def test_crossover_of_two_poles_matches_the_hand_calculation():
    frequencies = [10 ** (3 + step / 40) for step in range(0, 321)]
    gain, first, second = 1000.0, 5e3, 10e6
    ratios = two_pole(gain, first, second, frequencies)
    frequency, margin = characterise.crossover(frequencies, ratios)
    # |T| = 1 solved for f, then the phase margin of the two poles there
    exact = math.sqrt((-(first ** 2 + second ** 2) + math.sqrt((first ** 2 + second ** 2) ** 2
                      + 4 * (gain ** 2 - 1) * first ** 2 * second ** 2)) / 2)
    expected = 180 - math.degrees(math.atan(exact / first) + math.atan(exact / second))
    assert frequency == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)


def test_crossover_unwraps_a_phase_past_180_degrees():
    frequencies = [10 ** (3 + step / 40) for step in range(0, 321)]
    ratios = [value / (1 + 1j * f / 2e6) for value, f in zip(two_pole(1000.0, 5e3, 1e6, frequencies), frequencies)]
    frequency, margin = characterise.crossover(frequencies, ratios)
    expected = 180 - sum(math.degrees(math.atan(frequency / pole)) for pole in (5e3, 1e6, 2e6))
    assert margin < 0 and margin == pytest.approx(expected, abs=1)


def test_a_ratio_that_never_crosses_fails():
    frequencies = [1e3, 1e4, 1e5]
    with pytest.raises(characterise.CharacteriseError, match="starts at"):
        characterise.crossover(frequencies, [0.99, 0.5, 0.1])
    with pytest.raises(characterise.CharacteriseError, match="stays above 1"):
        characterise.crossover(frequencies, [100, 10, 1.01])
    with pytest.raises(characterise.CharacteriseError, match="do not rise"):
        characterise.crossover([1e3, 1e3, 1e5], [100, 10, 0.1])
    with pytest.raises(characterise.CharacteriseError, match="two or more"):
        characterise.crossover([1e3], [100])


def test_a_ratio_just_past_one_crosses_between_its_points():
    frequency, _ = characterise.crossover([1e3, 1e4], [cmath.rect(1.001, 0), cmath.rect(0.999, 0)])
    assert 1e3 < frequency < 1e4


def write_load(path, body):
    path.write_text("# generated by designs/comparator/load.py\ncorner,rout_kohm,cout_ff\n" + body)
    return path


def test_load_reads_every_corner(tmp_path):
    path = write_load(tmp_path / "load.csv", "tt,334.7,293\nss_cold,296.1,297.4\nff_hot,262.5,300.8\n")
    load = characterise.read_load(path, corners)
    assert load["tt"] == pytest.approx((334.7e3, 293e-15))


@pytest.mark.parametrize("body, message", [
    ("tt,334.7,293\nss_cold,296.1,297.4\n", "no load at ff_hot"),
    ("tt,334.7,293\nss_cold,296.1,abc\nff_hot,262.5,300.8\n", "not a number"),
    ("tt,334.7,293\nss_cold,0,297.4\nff_hot,262.5,300.8\n", "positive"),
    ("tt,334.7\nss_cold,296.1,297.4\nff_hot,262.5,300.8\n", "fields"),
])
def test_a_broken_load_fails(tmp_path, body, message):
    path = write_load(tmp_path / "load.csv", body)
    with pytest.raises((characterise.CharacteriseError, CrossingsError), match=message):
        characterise.read_load(path, corners)


def test_a_missing_load_fails(tmp_path):
    with pytest.raises(CrossingsError):
        characterise.read_load(tmp_path / "none.csv", corners)


def write_times(path, rows):
    lines = ["# generated", "corner,startup.t_settle,startup.t_quiet,ac.f3db"] + rows
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("rows", [["tt,300,150,100", "ss_cold,432.5 410,199.4,101"],
                                  ["ss_cold,410 432.5,199.4,101", "tt,300,150,100"]])
def test_amplifier_times_take_the_longest_in_either_order(tmp_path, rows):
    assert characterise.amplifier_times(write_times(tmp_path / "a.csv", rows)) == (432.5, 199.4)


def test_amplifier_times_need_their_columns(tmp_path):
    path = tmp_path / "a.csv"
    path.write_text("corner,startup.t_settle\ntt,300\n")
    with pytest.raises(characterise.CharacteriseError, match="t_quiet"):
        characterise.amplifier_times(path)
    with pytest.raises(CrossingsError):
        characterise.amplifier_times(write_times(tmp_path / "b.csv", ["tt,3x0,150,100"]))


def test_blanking_bound_takes_the_quiet_time_just_past_the_start_up_limit():
    assert characterise.blanking_least(199.4, 650.0) == 650.0
    assert characterise.blanking_least(650.0 / 1.3 + 0.1, 650.0) == pytest.approx(650.13)


def test_blanking_bounds_come_from_the_row(tmp_path):
    assert characterise.blanking_bounds(root) == (650.0, 900.0)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "comparator.toml").write_text(
        '[[spec]]\nname = "blanking_time"\nfigure = "blanking.blanking"\nmin = 650.0\n')
    with pytest.raises(characterise.CharacteriseError, match="both bounds"):
        characterise.blanking_bounds(tmp_path)


def test_margin_misses_list_the_least_first_in_either_order():
    # MA keeps 51 mV, just inside; MD 49 mV, just past; MB 30 mV
    devices = {"MA": {"vds": 0.2, "vdsat": 0.149}, "MB": {"vds": -0.3, "vdsat": -0.27}, "MC": {"vds": 0.1, "vdsat": 0.3},
               "MD": {"vds": 0.2, "vdsat": 0.151}}
    operating = {("tt", 0.0): (devices, {}), ("ff_hot", 0.0): (dict(reversed(devices.items())), {})}
    misses = characterise.margin_misses(corners, operating, {"MC"})
    assert [device for device, *_ in misses] == ["MB", "MB", "MD", "MD"]
    assert misses[0][3] == pytest.approx(0.03) and misses[-1][3] == pytest.approx(0.049)


def test_layout_puts_every_port_on_the_top_edge_and_in_outermost_on_the_left():
    import sys
    spec = importlib.util.spec_from_file_location("comparator_layout", folder / "layout.py")
    # the layout imports the description by its module name
    sys.path.insert(0, str(folder))
    try:
        layout_module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(layout_module)
        cell = layout_module.draw()
    finally:
        sys.path.remove(str(folder))
    top = cell.bbox()[3]
    assert sorted(pin.net for pin in cell.pins) == sorted(design.ports)
    assert all(pin.layer == "met3" and pin.rect.top == top for pin in cell.pins)
    assert min(cell.pins, key=lambda pin: pin.rect.left).net == "in"
    assert all(value % 5 == 0 for rect in cell.rects for value in rect.box)


def test_wake_stays_low_from_the_rise_of_pd(tmp_path):
    run = bench_run("blanking", corners[0])
    _, text = execute(run, tmp_path)
    values = figures(run.name, text, ["wake_down", "blanking"])
    assert values["wake_down"] < 0.18
    assert 650 < values["blanking"] < 900
