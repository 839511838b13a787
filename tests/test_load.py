import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from truma.sizing.ngspice import Corner, Run, SizingError, run_all

root = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("load", root / "designs" / "comparator" / "load.py")
load = importlib.util.module_from_spec(spec)
spec.loader.exec_module(load)
stand_in = root / "tests" / "cases" / "load" / "truma_amplifier.spice"
header = ".subckt truma_amplifier vdd vss iref vcm pd in out h g5 g7 pcascode ncascode"


def limits(path, text):
    path.write_text('kind = "analog"\n' + text)
    return path


def exponential(tau, after=1.0, stop=600e-9):
    times = np.arange(0, stop + 1e-12, 0.05e-9)
    middle = load.STEP_AT + load.EDGE / 2
    values = np.where(times > middle, after * (1 - np.exp(-(times - middle) / tau)), 0.0)
    return times, values


def run_folder(path, error=""):
    path.mkdir()
    (path / "run.err").write_text(error)
    (path / "admittance.txt").write_text("frequency conductance susceptance\n1e5 3e-6 1e-7\n1e6 3e-6 1e-6\n")
    return path


def test_corners_of_the_amplifier():
    listed = load.corners(root / load.LIMITS)
    assert [corner.name for corner in listed] == ["tt", "ss_cold", "ff_hot"]
    assert (listed[1].process, listed[1].temp, listed[1].vdd) == ("ss", -40.0, 1.8)


@pytest.mark.parametrize("text, match", [
    ("", "no \\[\\[corner\\]\\]"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n', "has no temp"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "1.8"\ntemp = 27\n', "not a number"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n' * 2, "named twice"),
    ("[[corner]\n", "Expected"),
])
def test_garbled_corners_fail(tmp_path, text, match):
    with pytest.raises(load.LoadError, match=match):
        load.corners(limits(tmp_path / "limits.toml", text))


def test_missing_corners_fail(tmp_path):
    with pytest.raises(load.LoadError, match="not found"):
        load.corners(tmp_path / "none.toml")
    with pytest.raises(load.LoadError, match="no corner tt"):
        load.named([Corner("ss_cold", "ss", -40)], "tt")


def test_netlist_ports(tmp_path):
    path = tmp_path / "amplifier.spice"
    path.write_text("* extracted\n.subckt truma_amplifier vdd vss iref vcm pd in\n+ out h g5 g7 pcascode ncascode\nR1 out vcm 1k\n.ends\n")
    assert load.netlist_text(path).startswith("* extracted")
    assert load.netlist_text(stand_in)


@pytest.mark.parametrize("text, match", [
    ("* extracted\n.subckt truma_buffer vdd vss\n.ends\n", "0 subcircuits"),
    (f"{header}\n.ends\n{header}\n.ends\n", "2 subcircuits"),
    (f"{header}\nR1 out vcm 1k\n", "no .ends"),
    (".subckt truma_amplifier vdd vss iref vcm pd in out h g5 g7 ncascode pcascode\n.ends\n", "the ports"),
    (".subckt truma_amplifier vdd vss iref vcm pd in out h g5 g7 pcascode\n.ends\n", "the ports"),
])
def test_netlist_without_the_subcircuit_fails(tmp_path, text, match):
    path = tmp_path / "amplifier.spice"
    path.write_text(text)
    with pytest.raises(load.LoadError, match=match):
        load.netlist_text(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(load.LoadError, match="not found"):
        load.netlist_text(tmp_path / "amplifier.spice")


def test_failed_extraction_fails(tmp_path):
    # a root without the amplifier's configuration, so that signoff refuses before extracting
    with pytest.raises(load.LoadError, match="signoff extract exited 2"):
        load.extract(tmp_path)


def test_figures_of_a_run(tmp_path):
    folder = run_folder(tmp_path / "tt")
    text = "output_conductance = 2.98761E-06\noutput_susceptance = 1.84074E-06\n"
    (resistance, capacitance), sweep = load.parse(Run("tt", ""), folder, text)
    assert resistance == pytest.approx(334716, rel=1e-5)
    assert capacitance == pytest.approx(0.29297e-12, rel=1e-4)
    assert sweep["frequency"] == [1e5, 1e6]


@pytest.mark.parametrize("text, match", [
    ("output_conductance = 2.98761E-0x6\noutput_susceptance = 1.84074E-06\n", "not a number"),
    ("output_susceptance = 1.84074E-06\n", "no output_conductance"),
    ("output_conductance = 0\noutput_susceptance = 1.84074E-06\n", "not that of"),
    ("output_conductance = -1e-15\noutput_susceptance = 1.84074E-06\n", "not that of"),
    ("output_conductance = 2.98761E-06\noutput_susceptance = nan\n", "not that of"),
])
def test_garbled_figures_fail(tmp_path, text, match):
    folder = run_folder(tmp_path / "tt")
    with pytest.raises((load.LoadError, SizingError), match=match):
        load.parse(Run("tt", ""), folder, text)


def test_least_conductance_passes():
    resistance, _ = load.measured("tt", {"output_conductance": 1e-15, "output_susceptance": 1e-6})
    assert resistance == pytest.approx(1e15)


def test_singular_operating_point_fails(tmp_path):
    folder = run_folder(tmp_path / "tt", "Warning: singular matrix:  check node iref\n")
    with pytest.raises(load.LoadError, match="singular matrix"):
        load.parse(Run("tt", ""), folder, "output_conductance = 0\noutput_susceptance = 0\n")


@pytest.mark.parametrize("order", [1, -1])
def test_largest_capacitance_in_both_orders(order):
    found = {"tt": (335e3, 0.293e-12), "ss_cold": (400e3, 0.301e-12), "ff_hot": (300e3, 0.287e-12)}
    names = ["tt", "ss_cold", "ff_hot"][::order]
    assert load.largest(found, names) == ("ss_cold", 0.301e-12)


def test_missing_corner_fails():
    with pytest.raises(load.LoadError, match="no figures at ff_hot"):
        load.largest({"tt": (335e3, 0.293e-12)}, ["tt", "ff_hot"])


@pytest.mark.parametrize("capacitance, value", [(0.29349e-12, "0.293p"), (0.29351e-12, "0.294p"),
                                                (0.51e-15, "0.001p"), (1.2e-12, "1.200p")])
def test_load_rounded_to_the_femtofarad(capacitance, value):
    assert load.load_value(capacitance) == value


def test_load_under_half_a_femtofarad_fails():
    with pytest.raises(load.LoadError, match="no femtofarad"):
        load.load_value(0.49e-15)


@pytest.mark.parametrize("deck", load.DECKS)
def test_only_the_load_line_changes(deck):
    text = (root / deck).read_bytes().decode()
    changed = load.with_load(text, "9.999p", deck)
    before, after = text.splitlines(keepends=True), changed.splitlines(keepends=True)
    assert len(before) == len(after)
    assert [(old, new) for old, new in zip(before, after) if old != new] == [
        (next(line for line in before if line.startswith(".param load_c=")), ".param load_c=9.999p\n")]


@pytest.mark.parametrize("text, match", [
    ("title\nCload in 0 {load_c}\n", "0 lines"),
    ("title\n.param load_c=0.293p\n.param load_c=0.3p\n", "2 lines"),
    ("title\n.PARAM LOAD_C=0.293p\n.param load_c=0.3p\n", "2 lines"),
    ("title\n.param vcm_level=0.9 load_c=0.293p\n", "not of the form"),
    ("title\n.param load_c=293f\n", "not of the form"),
])
def test_deck_without_one_load_line_fails(text, match):
    with pytest.raises(load.LoadError, match=match):
        load.with_load(text, "0.301p", "deck.sp")


def test_time_constant_of_an_exponential():
    times, values = exponential(20e-9)
    assert load.time_constant(times, values) == pytest.approx(20e-9, rel=1e-3)
    times, values = exponential(20e-9, after=-0.1)
    assert load.time_constant(times, values) == pytest.approx(20e-9, rel=1e-3)


@pytest.mark.parametrize("tau, passes", [(10.1e-9, True), (9.9e-9, False)])
def test_time_constant_of_ten_edges(tau, passes):
    times, values = exponential(tau)
    if passes:
        assert load.time_constant(times, values) == pytest.approx(tau, rel=1e-3)
    else:
        with pytest.raises(load.LoadError, match="under ten edges"):
            load.time_constant(times, values)


@pytest.mark.parametrize("drift, passes", [(0.0099, True), (0.0103, False)])
def test_unsettled_step_fails(drift, passes):
    times, values = exponential(20e-9)
    values[-1] += drift
    if passes:
        load.time_constant(times, values)
    else:
        with pytest.raises(load.LoadError, match="still moves"):
            load.time_constant(times, values)


@pytest.mark.parametrize("times, values, match", [
    ([0.0, 1e-6], [0.9, 0.9], "does not move"),
    ([0.0, 50e-9], [0.9, 0.9], "does not span"),
    ([200e-9, 1e-6], [0.9, 1.0], "does not span"),
])
def test_step_without_a_response_fails(times, values, match):
    with pytest.raises(load.LoadError, match=match):
        load.time_constant(times, values)


@pytest.mark.parametrize("from_step, passes", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_step_and_admittance_within_fifteen_percent(from_step, passes):
    assert load.agree(from_step, 1.0) is passes


def test_capacitance_between_sweep_points_and_outside():
    sweep = {"frequency": [1e4, 1e8], "susceptance": [2 * math.pi * 1e4 * 0.3e-12, 2 * math.pi * 1e8 * 0.2e-12]}
    assert load.capacitance_at("tt", sweep, 1e6) == pytest.approx(0.25e-12, rel=1e-9)
    assert load.capacitance_at("tt", sweep, 1e8) == pytest.approx(0.2e-12, rel=1e-9)
    with pytest.raises(load.LoadError, match="outside the sweep"):
        load.capacitance_at("tt", sweep, 1.01e8)


def test_stand_in_measured_as_drawn(tmp_path):
    # 330 kOhm and 0.3 pF from out to vcm; held through 100 kOhm, tau = 0.3 pF * 76.7 kOhm = 23.0 ns
    netlist = load.netlist_text(stand_in)
    typical = Corner("tt", "tt", 27)
    runs = [load.admittance_run(typical, netlist), load.step_run(typical, netlist)]
    (measured, sweep), step = run_all(runs, tmp_path, load.parse, jobs=2)
    resistance, capacitance = measured
    assert resistance == pytest.approx(330e3, rel=0.01)
    assert capacitance == pytest.approx(0.3e-12, rel=0.01)
    tau = load.time_constant(step["time"], step["v(out)"])
    assert tau == pytest.approx(0.3e-12 * 330e3 * 100e3 / 430e3, rel=0.01)
    from_step = load.step_capacitance(tau, resistance)
    from_admittance = load.capacitance_at("tt", sweep, 1 / (2 * math.pi * tau))
    assert from_step == pytest.approx(0.3e-12, rel=0.01)
    assert load.agree(from_step, from_admittance)
