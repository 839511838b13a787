import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest
from waveforms import rc, release, steps, tau

root = Path(__file__).resolve().parents[1]
script = root / "designs" / "amplifier" / "benches" / "measure.py"
spec = importlib.util.spec_from_file_location("measure", script)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

gm_id = 10.0
band = 0.02 / gm_id
cascode_band = 0.005


def write(path, names, times, *columns):
    rows = [" ".join(f"{value:.15e}" for value in row) for row in zip(times, *columns)]
    path.write_text("\n".join([" ".join(names), *rows]) + "\n")
    return path


def run(*arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(script), *arguments], capture_output=True, text=True, env=environment)


def figures(stdout, name):
    values = []
    for line in stdout.splitlines():
        key, value = line.split(" = ")
        assert key == name
        values.append(float(value))
    return values


# thd

def sweep(start=0.0, end=600e-6, step=40e-9):
    count = round((end - start) / step)
    times = [start + (end - start) * k / count for k in range(count + 1)]
    times[-1] = end
    return times


def tone(times, harmonics, offset=5e-6):
    return [offset + sum(amplitude * math.sin(2 * math.pi * 10e3 * harmonic * time + 0.3 * harmonic)
                         for harmonic, amplitude in harmonics.items()) for time in times]


known = {1: 20e-6, 2: 0.2e-6, 3: 0.1e-6}
known_thd = 100 * math.sqrt(0.2 ** 2 + 0.1 ** 2) / 20


def thd_file(folder, times, values):
    return write(folder / "thd.txt", ("time", "iout"), times, values)


def test_thd_of_known_harmonics(tmp_path):
    times = sweep()
    thd_file(tmp_path, times, tone(times, known))
    assert measure.thd(tmp_path) == pytest.approx(known_thd, rel=1e-3)


@pytest.mark.parametrize("harmonic, expected", [(9, 100 * math.sqrt(0.2 ** 2 + 0.1 ** 2 + 0.3 ** 2) / 20),
                                                (10, known_thd)])
def test_thd_counts_the_ninth_harmonic_not_the_tenth(tmp_path, harmonic, expected):
    times = sweep()
    thd_file(tmp_path, times, tone(times, known | {harmonic: 0.3e-6}))
    assert measure.thd(tmp_path) == pytest.approx(expected, rel=1e-3)


def test_thd_looks_only_at_100_to_600_us(tmp_path):
    times = sweep(end=700e-6)
    clean = tone(times, known)
    junk = tone(times, {2: 5e-6, 3: 5e-6}, offset=0.0)
    values = [value + (extra if time < 99.9e-6 or time > 600.1e-6 else 0.0)
              for time, value, extra in zip(times, clean, junk)]
    thd_file(tmp_path, times, values)
    assert measure.thd(tmp_path) == pytest.approx(known_thd, rel=1e-3)


@pytest.mark.parametrize("start, end, problem", [(0.0, 599.9e-6, "ends at 599.9 us"),
                                                 (0.0, 600e-6 - 2e-12, "ends at"),
                                                 (100.1e-6, 700e-6, "starts at 100.1 us")])
def test_thd_window_not_covered_fails(tmp_path, start, end, problem):
    times = sweep(start, end)
    thd_file(tmp_path, times, tone(times, known))
    with pytest.raises(measure.MeasureError, match=problem):
        measure.thd(tmp_path)


@pytest.mark.parametrize("offset", [0.0, 5e-6])
def test_thd_without_fundamental_fails(tmp_path, offset):
    times = sweep()
    thd_file(tmp_path, times, [offset] * len(times))
    with pytest.raises(measure.MeasureError, match="fundamental at 10000 Hz is zero"):
        measure.thd(tmp_path)


def test_thd_command_line(tmp_path):
    times = sweep()
    thd_file(tmp_path, times, tone(times, known))
    result = run("thd", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout, "thd") == [pytest.approx(known_thd, rel=1e-3)]


@pytest.mark.parametrize("text, problem", [
    ("time iout\n0 1e-6\n1e-9 2e-6 3e-6\n", "line 3 has 3 columns, not 2"),
    ("time iout\n0 1e-6\n1e-9\n", "line 3 has 1 columns, not 2"),
    ("time iout\n0 1e-6\n1e-9 2e-6x\n", "line 3: iout = '2e-6x' is not a number"),
    ("time iout\n0 1e-6\n1e-9 nan\n", "line 3: iout = 'nan' is not a number"),
    ("time iout\n0 1e-6\n2e-9 2e-6\n1e-9 2e-6\n", "line 4: time runs backwards"),
    ("time vout\n0 1e-6\n", "no column iout in the header"),
    ("time iout\n", "no rows after the header"),
    ("", "empty file"),
    ("\n  \n", "empty file"),
    (None, "no such file"),
])
def test_thd_bad_file_fails(tmp_path, text, problem):
    if text is not None:
        (tmp_path / "thd.txt").write_text(text)
    result = run("thd", "--folder", str(tmp_path))
    assert result.returncode == 1
    assert "thd =" not in result.stdout
    assert result.stderr == f"measure: {tmp_path / 'thd.txt'}: {problem}\n"


def test_folder_is_required(tmp_path):
    result = run("thd")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == "measure: SIGNOFF_DIR is not set and no --folder was given\n"


# settle

def sizes_file(folder, text=f"[startup]\ngm_id = {gm_id}\ncascode_band = {cascode_band}\n"):
    path = folder / "sizes.toml"
    path.write_text(text)
    return path


def flat(times):
    return {"vsg6": [0.7] * len(times), "vgs8": [0.6] * len(times), "vsgc6": [1.1] * len(times),
            "vgsc8": [0.8] * len(times)}


def startup_file(folder, times, vsg6, vgs8, vsgc6=None, vgsc8=None):
    levels = flat(times)
    vsgc6 = levels["vsgc6"] if vsgc6 is None else vsgc6
    vgsc8 = levels["vgsc8"] if vgsc8 is None else vgsc8
    return write(folder / "startup.txt", ("time", "vsg6", "vgs8", "vsgc6", "vgsc8"), times, vsg6, vgs8, vsgc6, vgsc8)


def startup_settle(folder):
    return measure.startup_settle(folder, sizes_file(folder))


@pytest.mark.parametrize("before, after", [(0.4, 0.7), (0.7, 0.4)], ids=["rising", "falling"])
def test_startup_rc_step(tmp_path, before, after):
    times = steps()
    startup_file(tmp_path, times, rc(times, before, after), [0.6] * len(times))
    assert startup_settle(tmp_path) == pytest.approx(tau * math.log(0.3 / band), rel=0.01)


@pytest.mark.parametrize("vsg6, vgs8", [(50e-9, 80e-9), (80e-9, 50e-9)])
def test_startup_takes_the_later_gate(tmp_path, vsg6, vgs8):
    times = steps()
    startup_file(tmp_path, times, rc(times, 0.4, 0.7, vsg6), rc(times, 0.9, 0.6, vgs8))
    assert startup_settle(tmp_path) == pytest.approx(80e-9 * math.log(0.3 / band), rel=0.01)


def test_startup_inside_the_band_is_zero(tmp_path):
    times = steps()
    ripple = [0.7 + 0.45 * band * math.sin(2 * math.pi * 20e6 * time) for time in times]
    startup_file(tmp_path, times, ripple, [0.6] * len(times))
    assert startup_settle(tmp_path) == 0


@pytest.mark.parametrize("column, limit", [("vsg6", band), ("vgs8", band), ("vsgc6", cascode_band),
                                           ("vgsc8", cascode_band)])
@pytest.mark.parametrize("factor, expected", [(1.01, 1.9e-6), (0.99, 0.0)], ids=["outside", "inside"])
def test_startup_single_late_sample(tmp_path, column, limit, factor, expected):
    times = steps()
    signals = flat(times)
    signals[column][times.index(2e-6)] += factor * limit
    startup_file(tmp_path, times, *signals.values())
    assert startup_settle(tmp_path) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("first, second", [("vsgc6", "vgsc8"), ("vgsc8", "vsgc6")])
def test_startup_takes_the_later_cascode_excursion(tmp_path, first, second):
    times = steps()
    signals = flat(times)
    signals[first][times.index(1.2e-6)] -= 2 * cascode_band
    signals[second][times.index(2e-6)] += 2 * cascode_band
    startup_file(tmp_path, times, *signals.values())
    assert startup_settle(tmp_path) == pytest.approx(1.9e-6, abs=1e-15)


@pytest.mark.parametrize("column", ["vsgc6", "vgsc8"])
@pytest.mark.parametrize("gate, cascode", [(50e-9, 80e-9), (80e-9, 50e-9)])
def test_startup_weighs_the_cascode_in_its_own_band(tmp_path, column, gate, cascode):
    times = steps()
    signals = flat(times) | {"vsg6": rc(times, 0.4, 0.7, gate), column: rc(times, 0.5, 0.8, cascode)}
    startup_file(tmp_path, times, *signals.values())
    expected = max(gate * math.log(0.3 / band), cascode * math.log(0.3 / cascode_band))
    assert startup_settle(tmp_path) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("column", ["vsgc6", "vgsc8"])
def test_startup_missing_cascode_column_fails(tmp_path, column):
    times = steps()
    signals = flat(times)
    del signals[column]
    write(tmp_path / "startup.txt", ("time", *signals), times, *signals.values())
    with pytest.raises(measure.MeasureError, match=f"no column {column} in the header"):
        startup_settle(tmp_path)


def test_startup_ignores_samples_before_the_release(tmp_path):
    times = steps()
    vsg6 = [0.0 if time < release else 0.7 for time in times]
    startup_file(tmp_path, times, vsg6, [0.6] * len(times))
    assert startup_settle(tmp_path) == 0


@pytest.mark.parametrize("text, problem", [
    ("[other]\ngm_id = 10.0\n", "no \\[startup\\] table"),
    ("startup = 10.0\n", "no \\[startup\\] table"),
    ("[startup]\nvth = 0.4\n", "no gm_id in \\[startup\\]"),
    ("[startup]\ngm_id = 0.0\n", "gm_id = 0.0 is not a positive number"),
    ("[startup]\ngm_id = -10.0\n", "gm_id = -10.0 is not a positive number"),
    ("[startup]\ngm_id = \"ten\"\n", "gm_id = 'ten' is not a positive number"),
    ("[startup]\ngm_id = true\n", "gm_id = True is not a positive number"),
    ("[startup]\ngm_id = nan\n", "gm_id = nan is not a positive number"),
    ("[startup]\ngm_id = 10.0\n", "no cascode_band in \\[startup\\]"),
    ("[startup]\ngm_id = 10.0\ncascode_band = \"5 mV\"\n", "cascode_band = '5 mV' is not a positive number"),
    ("[startup]\ngm_id = 10.0\ncascode_band = true\n", "cascode_band = True is not a positive number"),
    ("[startup]\ngm_id = 10.0\ncascode_band = nan\n", "cascode_band = nan is not a positive number"),
    ("[startup]\ngm_id = 10.0\ncascode_band = inf\n", "cascode_band = inf is not a positive number"),
    ("[startup]\ngm_id = 10.0\ncascode_band = 0\n", "cascode_band = 0 is not a positive number"),
    ("[startup]\ngm_id = 10.0\ncascode_band = -0.005\n", "cascode_band = -0.005 is not a positive number"),
    ("[startup\ngm_id = 10.0\n", "cannot read"),
])
def test_startup_bad_sizes_fail(tmp_path, text, problem):
    times = steps()
    startup_file(tmp_path, times, rc(times, 0.4, 0.7), [0.6] * len(times))
    with pytest.raises(measure.MeasureError, match=problem):
        measure.startup_settle(tmp_path, sizes_file(tmp_path, text))


def test_startup_missing_sizes_fails(tmp_path):
    times = steps()
    startup_file(tmp_path, times, rc(times, 0.4, 0.7), [0.6] * len(times))
    with pytest.raises(measure.MeasureError, match="sizes.toml: no such file"):
        measure.startup_settle(tmp_path, tmp_path / "sizes.toml")


def test_startup_garbled_line_fails(tmp_path):
    (tmp_path / "startup.txt").write_text("time vsg6 vgs8 vsgc6 vgsc8\n0 0.7 0.6 1.1 0.8\n1e-9 0.7 0.6 1.1\n")
    with pytest.raises(measure.MeasureError, match="line 3 has 4 columns, not 5"):
        startup_settle(tmp_path)


def current_file(path, times, iout):
    return write(path, ("time", "iout"), times, iout)


@pytest.mark.parametrize("before, after", [(0.0, 20e-6), (40e-6, 20e-6), (-20e-6, -40e-6)],
                         ids=["rising", "falling", "negative"])
def test_current_rc_step(tmp_path, before, after):
    times = steps()
    path = current_file(tmp_path / "startup_up.txt", times, rc(times, before, after))
    assert measure.current_settle(path) == pytest.approx(tau * math.log(abs(after - before) / (0.02 * abs(after))),
                                                         rel=0.01)


@pytest.mark.parametrize("factor, expected", [(1.01, 1.9e-6), (0.99, 0.0)], ids=["outside", "inside"])
def test_current_single_late_sample(tmp_path, factor, expected):
    times = steps()
    iout = [20e-6] * len(times)
    iout[times.index(2e-6)] -= factor * 0.02 * 20e-6
    path = current_file(tmp_path / "startup_down.txt", times, iout)
    assert measure.current_settle(path) == pytest.approx(expected, abs=1e-15)


def test_current_zero_final_fails(tmp_path):
    times = steps()
    iout = [20e-6 * max(0.0, 1 - time / 1e-6) for time in times]
    path = current_file(tmp_path / "startup_down.txt", times, iout)
    with pytest.raises(measure.MeasureError, match="startup_down.txt: final iout is zero"):
        measure.current_settle(path)


@pytest.mark.parametrize("start, end, problem", [(0.0, 2.99e-6, "ends at 2.99 us, before 3 us"),
                                                 (0.0, 3e-6 - 2e-12, "ends at 2.999998 us"),
                                                 (0.2e-6, 3e-6, "starts at 0.2 us, after 0.1 us"),
                                                 (0.0, 3e-6 - 0.5e-12, None)])
def test_run_must_reach_3_us(tmp_path, start, end, problem):
    times = steps(end, start=start)
    path = current_file(tmp_path / "startup_up.txt", times, rc(times, 0.0, 20e-6))
    startup_file(tmp_path, times, rc(times, 0.4, 0.7), [0.6] * len(times))
    if problem is None:
        assert measure.current_settle(path) > 0
        assert startup_settle(tmp_path) > 0
        return
    with pytest.raises(measure.MeasureError, match=problem):
        measure.current_settle(path)
    with pytest.raises(measure.MeasureError, match=problem):
        startup_settle(tmp_path)


def hold_file(folder, times, iout, iin=None):
    return write(folder / "startup_hold.txt", ("time", "iout", "iin"), times, iout, iin or [5e-6] * len(times))


def bump(times, base, peak, start, end):
    """The output at base with a flat pulse to peak from start to end after the release."""
    return [peak if release + start <= time <= release + end else base for time in times]


def settle_files(folder):
    times = steps()
    startup_file(folder, times, rc(times, 0.4, 0.7, 50e-9), [0.6] * len(times))
    current_file(folder / "startup_up.txt", times, rc(times, 0.0, 20e-6, 60e-9))
    current_file(folder / "startup_down.txt", times, rc(times, 40e-6, 20e-6, 70e-9))
    hold_file(folder, times, bump(times, 5e-6, 18.5e-6, 80e-9, 189e-9), [4.9e-6] * len(times))
    return sizes_file(folder)


def printed(stdout):
    values = {}
    for line in stdout.splitlines():
        key, value = line.split(" = ")
        values.setdefault(key, []).append(float(value))
    return values


def test_settle_command_line(tmp_path):
    sizes = settle_files(tmp_path)
    result = run("settle", "--sizes", str(sizes), folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert list(values) == ["t_settle", "peak_5u", "t_quiet", "iin_5u"]
    assert values["t_settle"] == [pytest.approx(50 * math.log(0.3 / band), rel=0.01),
                                  pytest.approx(60 * math.log(50), rel=0.01),
                                  pytest.approx(70 * math.log(50), rel=0.01)]
    assert values["peak_5u"] == [pytest.approx(18.5)]
    assert values["t_quiet"] == [pytest.approx(189.0)]
    assert values["iin_5u"] == [pytest.approx(4.9)]


@pytest.mark.parametrize("name", ["startup_down.txt", "startup_hold.txt"])
def test_settle_prints_nothing_when_a_file_is_missing(tmp_path, name):
    sizes = settle_files(tmp_path)
    (tmp_path / name).unlink()
    result = run("settle", "--folder", str(tmp_path), "--sizes", str(sizes))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == f"measure: {tmp_path / name}: no such file\n"


# hold

@pytest.mark.parametrize("level, quiet", [(9.001e-6, 1.9e-6), (9e-6, 0.0), (8.99e-6, 0.0)],
                         ids=["just over", "at the level", "under"])
def test_hold_counts_only_currents_over_the_level(tmp_path, level, quiet):
    times = steps()
    hold_file(tmp_path, times, bump(times, 5e-6, level, 1.9e-6, 1.9e-6))
    peak, found, _ = measure.hold(tmp_path)
    assert peak == pytest.approx(level)
    assert found == pytest.approx(quiet, abs=1e-15)


@pytest.mark.parametrize("first, second", [(18e-6, 12e-6), (12e-6, 18e-6)])
def test_hold_takes_the_greater_peak_and_the_later_time(tmp_path, first, second):
    times = steps()
    iout = [max(a, b) for a, b in zip(bump(times, 5e-6, first, 50e-9, 100e-9), bump(times, 5e-6, second, 400e-9, 500e-9))]
    hold_file(tmp_path, times, iout)
    peak, quiet, _ = measure.hold(tmp_path)
    assert peak == pytest.approx(18e-6)
    assert quiet == pytest.approx(500e-9)


def test_hold_ignores_samples_before_the_release(tmp_path):
    times = steps()
    iout = [30e-6 if time < release else 5e-6 for time in times]
    hold_file(tmp_path, times, iout)
    peak, quiet, _ = measure.hold(tmp_path)
    assert (peak, quiet) == (pytest.approx(5e-6), 0.0)


def test_hold_negative_output_is_quiet(tmp_path):
    times = steps()
    hold_file(tmp_path, times, bump(times, 5e-6, -40e-6, 50e-9, 300e-9))
    peak, quiet, _ = measure.hold(tmp_path)
    assert (peak, quiet) == (pytest.approx(5e-6), 0.0)


def test_hold_takes_the_mean_held_current_of_the_last_span(tmp_path):
    times = steps()
    iin = [4.3e-6 if index % 2 else 5.6e-6 for index in range(len(times))]
    iin = [0.0 if time < measure.STARTUP_END - measure.HELD_SPAN else value for time, value in zip(times, iin)]
    hold_file(tmp_path, times, [5e-6] * len(times), iin)
    _, _, held = measure.hold(tmp_path)
    assert held == pytest.approx(4.95e-6, rel=0.01)


def test_hold_missing_column_fails(tmp_path):
    times = steps()
    write(tmp_path / "startup_hold.txt", ("time", "iout"), times, [5e-6] * len(times))
    with pytest.raises(measure.MeasureError, match="no column iin"):
        measure.hold(tmp_path)


def test_hold_garbled_value_fails(tmp_path):
    (tmp_path / "startup_hold.txt").write_text("time iout iin\n0 5e-6 5e-6\n1e-9 5e-6x 5e-6\n")
    with pytest.raises(measure.MeasureError, match="iout = '5e-6x' is not a number"):
        measure.hold(tmp_path)


def test_hold_short_run_fails(tmp_path):
    times = steps(2.5e-6)
    hold_file(tmp_path, times, [5e-6] * len(times))
    with pytest.raises(measure.MeasureError, match="before 3 us"):
        measure.hold(tmp_path)
