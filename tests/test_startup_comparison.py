import importlib.util
import math
from pathlib import Path

import pytest

from truma.sizing.ngspice import Corner, Run, SizingError, execute, figures, lib_line
from waveforms import rc, release, steps, tau

root = Path(__file__).resolve().parents[1]
amplifier = root / "designs" / "amplifier"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


design = load("amplifier", amplifier / "amplifier.py")
measure = load("measure", amplifier / "benches" / "measure.py")

tt = Corner("tt", "tt", 27)
# waveform column to paper device
drains = {"id6": "M6", "id8": "M8"}
AGREEMENT = 0.10


def drain_settle(path, gate_band, gm_ids):
    """Last time after the release at which a drain current lies outside the band the gate band gives it."""
    columns = measure.read_table(path, ("time", *gm_ids))
    measure.require_span(path, columns["time"], measure.RELEASE, measure.STARTUP_END)
    traces = []
    for name, gm_id in gm_ids.items():
        if not (math.isfinite(gm_id) and gm_id > 0):
            raise measure.MeasureError(f"{path}: gm/ID of {name} = {gm_id!r} is not a positive number")
        final = columns[name][-1]
        if final == 0:
            raise measure.MeasureError(f"{path}: final {name} is zero")
        traces.append((columns[name], gate_band * gm_id * abs(final)))
    return measure.settling_time(columns["time"], traces)


def final_gm_id(run_name, text, drain_table):
    """gm/ID of each output device at the end of the run, gm from the log and ID from the waveform."""
    found = figures(run_name, text, [f"{device}.gm" for device in drains.values()])
    ratios = {}
    for name, device in drains.items():
        gm, current = found[f"{device}.gm"], abs(drain_table[name][-1])
        if not (gm > 0 and current > 0):
            raise SizingError(f"{run_name}: {device} ends with gm {gm!r} S at {current!r} A")
        ratios[name] = gm / current
    return ratios


def comparison_run(sizes):
    """The startup deck at tt up to its first transient, also writing the drain currents of M6 and M8."""
    deck = (amplifier / "benches" / "startup.sp").read_text().splitlines()
    if not any(line.split()[:1] == ["Xdut"] and line.split()[-1] == design.name for line in deck):
        raise SizingError(f"the startup deck has no Xdut instance of {design.name}")
    control = deck.index(".control")
    writes = [index for index, line in enumerate(deck) if line.split()[:2] == ["wrdata", "startup.txt"]]
    if len(writes) != 1 or sum(line.startswith("tran ") for line in deck[control:writes[0]]) != 1:
        raise SizingError("the startup deck has no single transient ahead of startup.txt")

    # finger paths below Xdut
    paths = {name: [f"@m.xdut.{path}" for path in design.probes(sizes)[device]] for name, device in drains.items()}
    saves = [".save all"] + [f".save {path}[id]" for name in drains for path in paths[name]]

    # sums over the fingers
    sums = []
    for name, device in drains.items():
        gm = f"{device.lower()}_gm"
        sums.append(f"let {name} = {paths[name][0]}[id]")
        sums += [f"let {name} = {name} + {path}[id]" for path in paths[name][1:]]
        sums.append(f"let {gm} = 0")
        sums += [f"let {gm} = {gm} + {path}[gm]" for path in paths[name]]
        sums.append(f'echo "{device}.gm = $&{gm}"')
    sums.append(f"wrdata drain.txt {' '.join(drains)}")

    lines = [deck[0], lib_line(tt), ".option seed=1", f".temp {tt.temp:g}", f".param vdd={tt.vdd:g}",
             ".include amplifier.spice"]
    lines += deck[1:control] + saves + deck[control:writes[0] + 1] + sums + [".endc", ".end"]
    return Run("startup_comparison_tt", "\n".join(lines) + "\n", {"amplifier.spice": design.netlist(sizes)})


def test_gate_settling_matches_drain_settling(tmp_path):
    run = comparison_run(design.load())
    folder, text = execute(run, tmp_path)

    gate_band = measure.BAND / measure.gm_id(design.sizes_path)
    gate_time = measure.startup_settle(folder, design.sizes_path)
    drain_table = measure.read_table(folder / "drain.txt", ("time", *drains))
    gm_ids = final_gm_id(run.name, text, drain_table)
    drain_time = drain_settle(folder / "drain.txt", gate_band, gm_ids)

    bands = ", ".join(f"{name} {100 * gate_band * gm_id:.2f} %" for name, gm_id in gm_ids.items())
    summary = f"gate {gate_time * 1e9:.1f} ns at {gate_band * 1e3:.3f} mV, drain {drain_time * 1e9:.1f} ns at {bands}"
    assert drain_time > 0, summary
    assert gate_time == pytest.approx(drain_time, rel=AGREEMENT), summary


# drain settling on synthetic waveforms

gate_band = 0.02 / 21.34
gm_ids = {"id6": 13.82, "id8": 18.10}
level = 84e-6


def drain_file(folder, times, id6, id8):
    rows = [f"{time:.15e} {first:.15e} {second:.15e}" for time, first, second in zip(times, id6, id8)]
    path = folder / "drain.txt"
    path.write_text("\n".join(["time id6 id8", *rows]) + "\n")
    return path


@pytest.mark.parametrize("column", ["id6", "id8"])
@pytest.mark.parametrize("before", [0.0, 2 * level], ids=["rising", "falling"])
def test_drain_rc_tail(tmp_path, column, before):
    times = steps()
    signals = {"id6": [level] * len(times), "id8": [level] * len(times)}
    signals[column] = rc(times, before, level)
    path = drain_file(tmp_path, times, signals["id6"], signals["id8"])
    expected = tau * math.log(1 / (gate_band * gm_ids[column]))
    assert drain_settle(path, gate_band, gm_ids) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("column", ["id6", "id8"])
@pytest.mark.parametrize("factor, expected", [(1.01, 1.9e-6), (0.99, 0.0)], ids=["outside", "inside"])
def test_drain_single_late_sample(tmp_path, column, factor, expected):
    times = steps()
    signals = {"id6": [level] * len(times), "id8": [-level] * len(times)}
    signals[column][times.index(2e-6)] += factor * gate_band * gm_ids[column] * level
    path = drain_file(tmp_path, times, signals["id6"], signals["id8"])
    assert drain_settle(path, gate_band, gm_ids) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("slow", ["id6", "id8"])
def test_drain_takes_the_later_current(tmp_path, slow):
    times = steps()
    constants = {"id6": 50e-9, "id8": 50e-9} | {slow: 80e-9}
    path = drain_file(tmp_path, times, rc(times, 0.0, level, constants["id6"]), rc(times, 0.0, level, constants["id8"]))
    expected = max(constants[name] * math.log(1 / (gate_band * gm_ids[name])) for name in drains)
    assert drain_settle(path, gate_band, gm_ids) == pytest.approx(expected, rel=0.01)


def test_drain_ignores_samples_before_the_release(tmp_path):
    times = steps()
    path = drain_file(tmp_path, times, [0.0 if time < release else level for time in times], [level] * len(times))
    assert drain_settle(path, gate_band, gm_ids) == 0


@pytest.mark.parametrize("text, problem", [
    (None, "no such file"),
    ("", "empty file"),
    ("time id6\n0 1e-6\n", "no column id8 in the header"),
    ("time id6 id8\n0 1e-6 1e-6\n1e-9 1e-6\n", "line 3 has 2 columns, not 3"),
    ("time id6 id8\n0 1e-6 1e-6\n1e-9 1e-6 nan\n", "line 3: id8 = 'nan' is not a number"),
    ("time id6 id8\n0 1e-6 1e-6\n2.5e-6 1e-6 1e-6\n", "ends at 2.5 us, before 3 us"),
    ("time id6 id8\n0 1e-6 1e-6\n3e-6 0 1e-6\n", "final id6 is zero"),
])
def test_drain_bad_file_fails(tmp_path, text, problem):
    if text is not None:
        (tmp_path / "drain.txt").write_text(text)
    with pytest.raises(measure.MeasureError, match=problem):
        drain_settle(tmp_path / "drain.txt", gate_band, gm_ids)


@pytest.mark.parametrize("value", [0.0, -13.82, math.nan, math.inf])
def test_drain_bad_gm_id_fails(tmp_path, value):
    times = steps()
    path = drain_file(tmp_path, times, [level] * len(times), [level] * len(times))
    with pytest.raises(measure.MeasureError, match="gm/ID of id8"):
        drain_settle(path, gate_band, gm_ids | {"id8": value})


@pytest.mark.parametrize("text, current, problem", [
    ("M6.gm = 1.16e-3\n", level, "no M8.gm"),
    ("M6.gm = 1.16e-3\nM8.gm = 1.5x\n", level, "is not a number"),
    ("M6.gm = 1.16e-3\nM8.gm = 1.52e-3\n", 0.0, "M6 ends with gm"),
    ("M6.gm = 0\nM8.gm = 1.52e-3\n", level, "M6 ends with gm"),
])
def test_final_gm_id_bad_log_fails(text, current, problem):
    table = {"time": [0.0, 3e-6], "id6": [0.0, current], "id8": [0.0, -level]}
    with pytest.raises(SizingError, match=problem):
        final_gm_id("startup_comparison_tt", text, table)


def test_final_gm_id_takes_the_current_by_size():
    table = {"time": [0.0, 3e-6], "id6": [0.0, level], "id8": [0.0, -level]}
    ratios = final_gm_id("startup_comparison_tt", "M6.gm = 1.16e-3\nM8.gm = 1.52e-3\n", table)
    assert ratios == pytest.approx({"id6": 1.16e-3 / level, "id8": 1.52e-3 / level})


def test_comparison_deck_runs_one_transient_on_xdut():
    sizes = design.load()
    deck = comparison_run(sizes).deck.splitlines()
    probes = design.probes(sizes)
    assert sum(line.startswith("tran ") for line in deck) == 1
    assert sum(line.startswith("wrdata ") for line in deck) == 2
    assert deck[-2:] == [".endc", ".end"]
    saved = [line.split()[1] for line in deck if line.startswith(".save @")]
    assert saved == [f"@m.xdut.{path}[id]" for device in ("M6", "M8") for path in probes[device]]
