import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

from truma.sizing import bench, choices, method, report
from truma.sizing.ngspice import Corner, Run, SizingError, execute, figures, table

root = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("amplifier", root / "designs" / "amplifier" / "amplifier.py")
design = importlib.util.module_from_spec(spec)
spec.loader.exec_module(design)
sizes = design.load()
tt = Corner("tt", "tt", 27)


@pytest.mark.parametrize("fraction", [0.0999, 0.1501, -0.1])
def test_veff_outside_ten_to_fifteen_percent_is_refused(fraction):
    with pytest.raises(ValueError, match="outside"):
        choices.veff(1.8, fraction)


@pytest.mark.parametrize("fraction", [0.10, 0.15])
def test_veff_at_the_edges_is_taken(fraction):
    assert choices.veff(1.8, fraction) == pytest.approx(1.8 * fraction)


@pytest.mark.parametrize("ratio, factor", [(0.049, 2.0), (0.051, 2.2), (0.0, 2.0), (0.2, 2.2)])
def test_factor_on_each_side_of_five_percent(ratio, factor):
    assert choices.factor(ratio) == factor


@pytest.mark.parametrize("ratio", [-0.01, float("nan")])
def test_factor_of_a_garbled_ratio_fails(ratio):
    with pytest.raises(ValueError):
        choices.factor(ratio)


@pytest.mark.parametrize("vds, vdsat, met", [(0.2499, 0.2, False), (0.2501, 0.2, True), (-0.2499, -0.2, False), (-0.2501, -0.2, True)])
def test_margin_just_under_and_just_over_fifty_millivolts(vds, vdsat, met):
    assert choices.margin_met(vds, vdsat) is met


@pytest.mark.parametrize("positive, negative", [(120e-6, -80e-6), (80e-6, -120e-6)])
def test_largest_current_from_unequal_limits_in_both_orders(positive, negative):
    assert choices.largest_current(positive, negative) == pytest.approx(80e-6)


def test_largest_current_of_wrong_signs_fails():
    with pytest.raises(ValueError):
        choices.largest_current(-1e-6, -2e-6)


def test_sweep_edges_in_both_orders():
    currents = [-3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0]
    assert method.edges(currents, [False, True, True, True, True, False, True]) == (1.0, -2.0)
    assert method.edges(currents, [True, False, True, True, True, True, False]) == (2.0, -1.0)
    assert method.edges(currents, [True, True, True, False, True, True, True]) == (0.0, 0.0)


def test_sweep_edges_of_an_empty_sweep_fail():
    with pytest.raises(SizingError):
        method.edges([], [])


def test_missing_figure_names_the_run():
    with pytest.raises(SizingError, match="^final_tt: no rin_1meg"):
        figures("final_tt", "gain_100k = 0.99\n", ["gain_100k", "rin_1meg"])


def test_empty_output_names_the_run():
    with pytest.raises(SizingError, match="^final_tt: no gain_100k"):
        figures("final_tt", "", ["gain_100k"])


def test_garbled_figure_names_the_run():
    with pytest.raises(SizingError, match="^final_tt: gain_100k = '0.9x9'"):
        figures("final_tt", "gain_100k = 0.9x9\n", ["gain_100k"])


def test_zero_resistance_is_not_taken(tmp_path):
    probes = {"M1": ["x.y.m"]}
    lines = [f"M1.{quantity} = 1" for quantity in bench.quantities_summed + bench.quantities_first]
    lines += ["iout = 0", "vx = 0.9", "idd = -1e-4", "icm = 0", "gain_100k = 1", "f3db = 1e8", "rin_1meg = 0", "rcore_1meg = 500",
              "gout = 3e-6"]
    with pytest.raises(SizingError, match="^final_tt: rin_1meg"):
        bench.point(Run("final_tt", ""), "\n".join(lines), probes)


@pytest.mark.parametrize("text, message", [
    (None, "wrote no"),
    ("", "holds no data"),
    ("i-sweep m1_vds\n0 0.3\n1e-6\n", "has 1 columns"),
    ("i-sweep m1_vds\n0 0.3x\n", "not a number"),
    ("i-sweep m2_vds\n0 0.3\n1e-6 0.2\n", "no m1_vds"),
])
def test_garbled_sweep_names_the_run(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SizingError, match=f"^range_tt: .*{message}"):
        table("range_tt", path, ["m1_vds"])


def test_failing_deck_names_the_run(tmp_path):
    run = Run("broken_tt", "broken deck\nV1 a 0 1\n.control\nlet x = nosuchvector + 1\necho \"x = $&x\"\n.endc\n.end\n")
    with pytest.raises(SizingError, match="^broken_tt: "):
        execute(run, tmp_path)


def test_sizes_file_says_it_is_generated():
    first = (root / "designs" / "amplifier" / "sizes.toml").read_text().splitlines()[0]
    assert first == report.generated


def test_sizes_file_is_what_the_generator_writes():
    assert (root / "designs" / "amplifier" / "sizes.toml").read_text() == report.sizes_toml(sizes)


def test_netlist_repeats_instances_and_has_no_multiplier():
    text = design.netlist(sizes)
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    assert text.count(".subckt truma_amplifier vdd vss iref vcm pd in out") == 1


def document_number(pattern):
    found = re.search(pattern, (root / "doc" / "sizing.rst").read_text())
    assert found, pattern
    return [float(value) for value in found.groups()]


def test_eq6_against_hand_calculation_from_the_printed_figures():
    predicted, lambda6, lambda8, veff = document_number(
        r"of (\d+), with lambda6 = ([\d.]+) /V and lambda8 = ([\d.]+) /V from gds/ID and a mean Veff of M1 and M3 of ([\d.]+) V")
    assert 4.4 / ((lambda6 + lambda8) * veff) == pytest.approx(predicted, rel=0.02)


def test_eq6_function_against_hand_calculation():
    devices = {
        "M6": {"gds": 2e-6, "id": -100e-6, "vgs": 0.6, "vth": 0.4},
        "M8": {"gds": 3e-6, "id": 100e-6, "vgs": 0.7, "vth": 0.5},
        "M1": {"gds": 0, "id": 1, "vgs": 0.70, "vth": 0.52},
        "M3": {"gds": 0, "id": 1, "vgs": 0.60, "vth": 0.40},
    }
    found = report.eq6(devices, 1.0, 500.0)
    # lambda 0.02 and 0.03 /V, Veff 0.18 and 0.20 V
    assert found["predicted"] == pytest.approx(4.4 / (0.05 * 0.19))
    assert found["simulated"] == pytest.approx(200e3 / 500.0)


def test_gm_target_against_hand_calculation():
    gm, = document_number(r"gm = 1/\(F Ri\) = ([\d.]+) mS")
    factor, = document_number(r"so F = ([\d.]+)\.")
    assert gm * 1e-3 == pytest.approx(1 / (factor * method.target_ri), rel=1e-3)


@pytest.fixture(scope="module")
def tt_point(tmp_path_factory):
    work = tmp_path_factory.mktemp("sizing")
    probes = design.probes(sizes)
    run = bench.amplifier_run("check_tt", design.netlist(sizes), probes, tt)
    folder, text = execute(run, work)
    return bench.point(run, text, probes)


def test_gm_of_m1_against_the_target(tt_point):
    devices, _ = tt_point
    # the bias takes whole units, so M1 lands near and not on the target
    factor, = document_number(r"so F = ([\d.]+)\.")
    assert devices["M1"]["gm"] == pytest.approx(1 / (factor * method.target_ri), rel=0.15)


def test_input_resistance_of_eq2_against_the_ac_run(tt_point):
    devices, figures_tt = tt_point
    conductance = sum(devices[device]["gm"] + devices[device]["gmbs"] for device in ("M1", "M3"))
    assert 1 / conductance == pytest.approx(figures_tt["rcore_1meg"], rel=0.05)
    assert figures_tt["rcore_1meg"] <= 1.1 * method.target_ri


def test_sizing_bench_against_the_signed_off_ac_deck(tt_point):
    _, sizing_figures = tt_point
    command = ["signoff", "sim", "signoff/amplifier.toml", "ac", "--corner", "tt", "--schematic", "--samples", "0"]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    logs = list((root / "build" / "signoff").glob("amplifier.sim.ac/spec/ac/tt/run.log"))
    assert len(logs) == 1, f"expected one ac log at tt, found {logs}"
    deck_figures = figures("ac at tt", logs[0].read_text(), ["gain_100k", "rin_1meg", "f3db", "rout"])
    assert deck_figures["gain_100k"] == pytest.approx(sizing_figures["gain_100k"], rel=1e-3)
    # the sizing's output conductance from a DC step of RL's return, against the deck's AC output resistance
    assert 1 / (deck_figures["rout"] * 1e3) == pytest.approx(sizing_figures["gout"], rel=0.05)
    assert deck_figures["rin_1meg"] == pytest.approx(sizing_figures["rin_1meg"], rel=1e-3)
    assert deck_figures["f3db"] * 1e6 == pytest.approx(sizing_figures["f3db"], rel=5e-3)


def test_largest_current_against_a_ramp(tmp_path):
    positive, = document_number(r"\* - tt\n     - (\d+)\n")
    probes = design.probes(sizes)
    # a slow ramp to 20 uA past the limit, 1 uA a microsecond
    top = (positive + 20) * 1e-6
    run, names = bench.ramp_run("ramp_tt", design.netlist(sizes), probes, tt, top, top * 1e6 * 1e-6)
    folder, _ = execute(run, tmp_path)
    columns = table(run.name, folder / "ramp.txt")
    current = columns["i_in"]

    def state(value):
        index = min(range(len(current)), key=lambda row: abs(current[row] - value))
        return method.held(columns, probes, index, design.switching)

    assert state((positive - 2) * 1e-6)
    assert not state((positive + 2) * 1e-6)


def test_monte_carlo_sample_repeats_with_its_seed(tmp_path):
    probes = design.probes(sizes)
    netlist = design.netlist(sizes)
    currents = []
    for name, seed in (("first", 7), ("again", 7), ("other", 8)):
        run = bench.amplifier_run(name, netlist, probes, tt, ac=False, seed=seed)
        folder, text = execute(run, tmp_path)
        currents.append(bench.point(run, text, probes, ac=False)[1]["iout"])
    assert currents[0] == currents[1]
    assert currents[2] != currents[0]


def columns_of(vds, vdsat, vgs=0.5, vbs=0.0):
    return {"m1_vds": [vds], "m1_vdsat": [vdsat], "m1_vgs": [vgs], "m1_vbs": [vbs]}


@pytest.mark.parametrize("values, held", [
    (dict(vds=0.2001, vdsat=0.2), True),
    (dict(vds=0.1999, vdsat=0.2), False),
    (dict(vds=-0.1999, vdsat=-0.2), False),
    (dict(vds=1.0, vdsat=0.2, vgs=1.8009), True),
    (dict(vds=1.0, vdsat=0.2, vgs=1.8011), False),
    (dict(vds=1.0, vdsat=0.2, vgs=-0.8011), False),
    (dict(vds=0.5, vdsat=0.2, vgs=0.5, vbs=-1.3011), False),
])
def test_held_just_past_each_limit(values, held):
    assert method.held(columns_of(**values), {"M1": ["path"]}, 0, set()) is held


def test_held_skips_saturation_of_switches():
    assert method.held(columns_of(0.01, 0.2), {"M1": ["path"]}, 0, {"M1"})


def switch_row(length, fingers, worst, least):
    return {"l": length, "fingers": fingers, "whole": {"tt": 600.0, "ss_cold_1v71_0v95": worst},
            "least_bandwidth": least, "runs": [f"switch_{length}_{fingers}"]}


@pytest.mark.parametrize("worst, passes", [(method.whole_input_limit, True), (method.whole_input_limit + 0.1, False)])
def test_switch_at_and_just_past_its_input_limit(worst, passes):
    assert method.switch_passes(switch_row(0.5, 24, worst, 150e6)) is passes


@pytest.mark.parametrize("least, passes", [(method.switch_bandwidth, True), (method.switch_bandwidth - 1e3, False)])
def test_switch_at_and_just_under_its_bandwidth_floor(least, passes):
    assert method.switch_passes(switch_row(0.5, 24, 800.0, least)) is passes


@pytest.mark.parametrize("order", [1, -1])
def test_switch_pick_takes_the_narrowest_of_each_length_then_the_most_bandwidth(order):
    rows = [switch_row(0.35, 16, 950.0, 160e6), switch_row(0.35, 24, 850.0, 150e6), switch_row(0.35, 28, 820.0, 148e6),
            switch_row(0.5, 24, 860.0, 131e6), switch_row(0.5, 28, 840.0, 124e6)]
    chosen, narrowest = method.pick_switch(rows[::order])
    assert (chosen["l"], chosen["fingers"]) == (0.35, 24)
    assert sorted((row["l"], row["fingers"]) for row in narrowest) == [(0.35, 24), (0.5, 24)]


@pytest.mark.parametrize("order", [1, -1])
def test_switch_pick_between_lengths_in_both_orders(order):
    rows = [switch_row(0.35, 20, 860.0, 142e6), switch_row(0.5, 20, 850.0, 146e6)]
    chosen, _ = method.pick_switch(rows[::order])
    assert chosen["l"] == 0.5


def test_switch_pick_with_no_passing_switch_fails():
    with pytest.raises(SizingError, match="no switch"):
        method.pick_switch([switch_row(0.35, 32, 910.0, 150e6), switch_row(0.5, 32, 860.0, 120e6)])


def judged_case(margin=0.06, branch=0.06, drain=0.25, conductance=3.0e-6, bandwidth=140e6, supply=230e-6, currents=None):
    names = [case.name for case in method.current_cases]
    devices = {name: {device: {"vds": drain, "vdsat": 0.0} for device in ("M5", "M6", "M7", "M8")} for name in names}
    margins = {name: {"M1": margin if name in ("tt", "ss_cold", "ff_hot") else 1.0}
               | {device: branch for device in method.output_branch} for name in names}
    figures = {name: {"idd": -supply, "icm": 0.0} for name in names}
    currents = currents or {name: 0.0 for name in names}
    return {"margins": margins, "devices": devices, "figures": figures, "iout": currents,
            "gout": {name: conductance for name in names}, "bandwidth": {name: bandwidth for name in names}}


@pytest.mark.parametrize("change, passes", [
    ({"margin": choices.least_margin}, True), ({"margin": choices.least_margin - 1e-4}, False),
    ({"branch": choices.least_margin}, True), ({"branch": choices.least_margin - 1e-4}, False),
    ({"drain": method.least_drain}, True), ({"drain": method.least_drain - 1e-4}, False),
    ({"bandwidth": method.cascode_bandwidth}, True), ({"bandwidth": method.cascode_bandwidth - 1e3}, False),
    ({"supply": method.supply_ceiling}, True), ({"supply": method.supply_ceiling + 1e-7}, False),
])
def test_cascode_option_at_and_just_past_each_limit(change, passes):
    assert method.cascode_verdict(judged_case(**change))["passes"] is passes


@pytest.mark.parametrize("conductance, met", [(method.output_conductance_limit, True), (method.output_conductance_limit + 1e-8, False)])
def test_cascode_conductance_at_and_just_past_its_limit(conductance, met):
    verdict = method.cascode_verdict(judged_case(conductance=conductance))
    assert verdict["conductance_met"] is met and verdict["passes"]


@pytest.mark.parametrize("order", [1, -1])
def test_drift_is_the_largest_distance_from_tt_in_both_orders(order):
    items = [("tt", 1e-6), ("ss_cold", 1.5e-6), ("ff_hot", -0.8e-6)][::order]
    assert method.drift(dict(items)) == pytest.approx(1.8e-6)


def cascode_row(name, passes=True, met=True, drift=0.5e-6, bandwidth=140e6):
    return {"name": name, "passes": passes, "conductance_met": met, "drift": drift, "least_bandwidth": bandwidth}


@pytest.mark.parametrize("order", [1, -1])
def test_cascode_pick_prefers_the_conductance_then_the_aim_then_bandwidth(order):
    rows = [cascode_row("wide", met=False, bandwidth=160e6), cascode_row("slow", bandwidth=136e6),
            cascode_row("fast", bandwidth=150e6), cascode_row("drifting", drift=1.2e-6, bandwidth=155e6),
            cascode_row("failing", passes=False, bandwidth=170e6)]
    assert method.pick_cascode(rows[::order])["name"] == "fast"


@pytest.mark.parametrize("order", [1, -1])
def test_cascode_pick_without_the_conductance_or_the_aim_takes_the_least_drift(order):
    rows = [cascode_row("near", met=False, drift=1.1e-6, bandwidth=140e6),
            cascode_row("far", met=False, drift=1.6e-6, bandwidth=150e6)]
    assert method.pick_cascode(rows[::order])["name"] == "near"


def test_cascode_pick_with_no_passing_option_fails():
    with pytest.raises(SizingError, match="none of the 2 cascode options"):
        method.pick_cascode([cascode_row("a", passes=False), cascode_row("b", passes=False)])


@pytest.mark.parametrize("order", [1, -1])
def test_cascode_band_against_hand_calculation_in_both_orders(order):
    # 2 % of 100 uA over 50 uS is 40 mV, the least of the four
    currents = [(100e-6, 50e-6), (100e-6, 20e-6)][::order]
    final = {corner.name: ({"M6": {"id": -currents[0][0], "gds": currents[0][1]},
                            "M8": {"id": currents[1][0], "gds": currents[1][1]}}, {}) for corner in method.corners}
    assert method.cascode_band(final) == pytest.approx(0.04)


def test_zero_current_solves_the_secant_and_refuses_a_flat_width(tmp_path):
    flow = method.Sizing(design, tmp_path)

    def sweep(label, candidates, chosen, ac):
        # 2 uA at 4 um falling by 1 uA for each um
        return [({("tt", None): ({}, {"iout": 2e-6 - 1e-6 * (trial["m5_m6"]["output_w"] - 4.0)})}, [label])
                for trial in candidates]

    flow.sweep = sweep
    trial = {"m5_m6": {"w": 4.0, "output_w": 4.0}}
    assert flow.zero_current("check", trial, "m5_m6")["m5_m6"]["output_w"] == pytest.approx(6.0)
    flow.sweep = lambda label, candidates, chosen, ac: [({("tt", None): ({}, {"iout": 1e-6})}, [label]) for _ in candidates]
    with pytest.raises(SizingError, match="does not change"):
        flow.zero_current("check", trial, "m5_m6")


def test_counted_keeps_the_unit_width_and_the_tap_share():
    plain = {"m5_m6": {"w": 4.98, "l": 0.5, "fingers": 64, "output_w": 6.5},
             "m7_m8": {"w": 4.79, "l": 1.0, "fingers": 21, "output_w": 5.5}, "taps": {"m5": 6, "m7": 2}}
    trial = method.counted(plain, 55, 18)
    assert trial["m5_m6"] == {"w": 4.98, "l": 0.5, "fingers": 1, "output_w": 4.98, "ratio": (55, 64)}
    assert trial["m7_m8"]["ratio"] == (18, 21) and trial["m7_m8"]["output_w"] == 4.79
    assert trial["taps"] == {"m5": 5, "m7": 2}
    assert plain["m5_m6"]["fingers"] == 64


def test_sizes_file_writes_a_ratio_as_an_array():
    text = report.sizes_toml(sizes | {"m5_m6": sizes["m5_m6"] | {"ratio": (55, 64)}})
    assert "ratio = [55, 64]\n" in text


@pytest.mark.parametrize("order", [1, -1])
def test_trim_score_weighs_gain_and_current_by_their_tolerances_in_both_orders(order):
    # 2 thousandths of gain against 0.1 uA: the current is nearer its target
    rows = [{"gain_100k": 1.002, "iout": 0.0}, {"gain_100k": 1.0, "iout": 0.1e-6}][::order]
    assert [method.trim_score(row) for row in rows] == pytest.approx([2.0, 1.0][::order])
    assert min(rows, key=method.trim_score)["iout"] == 0.1e-6


# bandwidth and start-up

def starts(settle=300e-9, first=None):
    found = {case.name: {"settle": settle, "peak": 8e-6, "quiet": 0.0} for case in method.startup_cases}
    if first is not None:
        found[method.startup_cases[0].name]["settle"] = first
    return found


@pytest.mark.parametrize("change, startup, passes, held", [
    ({"bandwidth": method.speed_bandwidth}, method.speed_startup, True, True),
    ({"bandwidth": method.speed_bandwidth - 1e3}, method.speed_startup, False, True),
    ({"bandwidth": method.speed_bandwidth}, method.speed_startup + 1e-12, False, True),
    ({"bandwidth": method.speed_bandwidth, "supply": method.speed_supply}, method.speed_startup, True, True),
    ({"bandwidth": method.speed_bandwidth, "supply": method.speed_supply + 1e-7}, method.speed_startup, False, False),
    ({"bandwidth": method.speed_bandwidth, "margin": choices.least_margin - 1e-4}, method.speed_startup, False, False),
    ({"bandwidth": method.speed_bandwidth, "branch": choices.least_margin - 1e-4}, method.speed_startup, False, False),
    ({"bandwidth": method.speed_bandwidth, "currents": "edge"}, method.speed_startup, True, True),
    ({"bandwidth": method.speed_bandwidth, "currents": "past"}, method.speed_startup, False, False),
])
def test_speed_attempt_at_and_just_past_each_limit(change, startup, passes, held):
    if "currents" in change:
        names = [case.name for case in method.current_cases]
        level = method.speed_current + (1e-9 if change["currents"] == "past" else 0.0)
        change = change | {"currents": {name: (-level if name == names[-1] else 0.1e-6) for name in names}}
    verdict = method.speed_verdict(judged_case(**change), starts(first=startup))
    assert (verdict["passes"], verdict["held_all"]) == (passes, held)


@pytest.mark.parametrize("order", [1, -1])
def test_speed_verdict_takes_the_least_corner_bandwidth_in_both_orders(order):
    judged = judged_case(bandwidth=150e6)
    corners = [corner.name for corner in method.corners][::order]
    judged["bandwidth"][corners[0]] = 139e6
    judged["bandwidth"][corners[1]] = 137e6
    assert method.speed_verdict(judged, starts())["least_bandwidth"] == 137e6


def test_speed_verdict_judges_the_start_up_at_ss_cold_alone():
    found = starts(settle=900e-9, first=300e-9)
    verdict = method.speed_verdict(judged_case(bandwidth=150e6), found)
    assert verdict["settle"] == 300e-9 and verdict["passes"]


def test_speed_attempts_build_on_each_other():
    sizes = {"m7_m8": {"w": 4.79, "l": 1.0, "fingers": 1, "output_w": 4.855, "ratio": [19, 21]},
             "m6_cascode": {"w": 5.0, "l": 0.75, "fingers": 1, "units": {"replica": 1, "cascode": 21}},
             "m8_cascode": {"w": 5.0, "l": 0.5, "fingers": 1, "units": {"replica": 1, "cascode": 21}},
             "taps": {"m5": 3, "m7": 1}}
    attempts = method.speed_attempts(sizes)
    labels = [label for label, _ in attempts]
    assert len(labels) == 6 and labels[0] == "as trimmed"
    last = attempts[-1][1]
    assert last["m7_m8"] == {"w": 2.395, "l": 0.5, "fingers": 1, "output_w": 2.43, "ratio": [19, 21]}
    assert last["taps"] == {"m5": 6, "m7": 2} and last["m6_cascode"]["units"] == {"replica": 2, "cascode": 21}
    assert last["m8_cascode"]["units"] == {"replica": 2, "cascode": 21}
    assert last["m6_cascode"]["l"] == 0.5 and last["bypass"] == {"fingers": 3}
    assert attempts[2][1]["m6_cascode"]["l"] == 0.5 and "bypass" not in attempts[2][1]
    assert attempts[3][1]["bypass"] == {"fingers": 4} and attempts[4][1]["taps"] == {"m5": 3, "m7": 1}
    assert sizes["taps"]["m7"] == 1 and "bypass" not in sizes
    # a mirror and a cascode already short take no step of their own
    short = method.speed_attempts(last)
    assert len(short) == 4


def test_startup_deck_takes_the_case_and_refuses_a_deck_without_its_default(tmp_path):
    corner = Corner("ss_cold_1v71_0v95", "ss", -40, vdd=1.71, vcm=0.95)
    deck = root / "designs" / "amplifier" / "benches" / "startup.sp"
    run = bench.startup_run("startup", "* netlist\n", corner, deck)
    lines = run.deck.splitlines()
    assert ".param vcm_level=0.95" in lines and ".param vdd=1.71" in lines and ".temp -40" in lines
    assert ".param vcm_level=0.9" not in lines
    broken = tmp_path / "startup.sp"
    broken.write_text(deck.read_text().replace(".param vcm_level=0.9\n", ""))
    with pytest.raises(SizingError, match="no line"):
        bench.startup_run("startup", "* netlist\n", corner, broken)


def test_measure_module_of_a_missing_script_fails(tmp_path):
    with pytest.raises(SizingError, match="no such file"):
        bench.measure_module(tmp_path / "measure.py")
