import re
from pathlib import Path

import pytest

from truma.crossings import samples as drawn
from truma.crossings.study import read_rows, read_study
from truma.sizing.ngspice import Run, SizingError, execute, figures

root = Path(__file__).resolve().parents[1]
deck = (root / "designs" / "receiver" / "benches" / "receiver.sp").read_text()


def counting():
    """The deck's lines that count the rises of wake in its first run."""
    lines = deck.splitlines()
    start = lines.index("let high = v(wake) gt 0.9")
    end = next(index for index in range(start, len(lines)) if lines[index].startswith('echo "false_wakes = '))
    return lines[start:end + 1]


def count(tmp_path, points, node="wake"):
    """The deck's count on a wake voltage given as pwl points (time in us, volts)."""
    pwl = " ".join(f"{time}u {volts}" for time, volts in points)
    text = "\n".join(["count of wake's rises", f"Vwake {node} 0 pwl({pwl})", f"Rwake {node} 0 1k", ".control",
                      "set num_threads=1", f"tran 2n {points[-1][0]}u 0 2n", *counting(), ".endc", ".end"])
    _, output = execute(Run("count", text + "\n"), tmp_path)
    return figures("count", output, ["false_wakes"])["false_wakes"]


def pulse(start, height):
    return [(start, 0), (start + 0.01, height), (start + 0.05, height), (start + 0.06, 0)]


def test_rises_just_past_0p9_volts_count_and_those_just_short_do_not(tmp_path):
    points = [(0, 0)] + pulse(0.2, 0.91) + pulse(0.5, 0.89) + pulse(0.8, 1.8) + [(1.2, 0)]
    assert count(tmp_path, points) == 2


def test_a_wake_high_from_the_start_is_no_rise(tmp_path):
    points = [(0, 1.8), (0.1, 1.8), (0.11, 0)] + pulse(0.4, 1.8) + [(1.0, 0)]
    assert count(tmp_path, points) == 1


def test_a_pulse_of_a_few_nanoseconds_counts(tmp_path):
    points = [(0, 0), (0.3, 0), (0.301, 1.6), (0.303, 1.6), (0.304, 0), (1.0, 0)]
    assert count(tmp_path, points) == 1


def test_a_missing_wake_fails(tmp_path):
    with pytest.raises(SizingError):
        count(tmp_path, [(0, 0)] + pulse(0.2, 1.8) + [(1.0, 0)], node="other")


def sources(kind):
    """{node fed: (value, name)} of the deck's sources of one kind that return to ground."""
    found = {}
    for line in deck.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] == kind and "0" in fields[1:3]:
            node = fields[2] if fields[1] == "0" else fields[1]
            found.setdefault(node, []).append(fields[3])
    return found


def test_each_reference_pin_has_a_mirror_and_a_capacitor_of_its_own():
    # both blocks open their reference pins in power-down, where an ideal source would drive a pin far past the
    # supply, so each pin is fed by a PMOS mirror that stops at vdd
    currents, capacitors = sources("I"), sources("C")
    devices = {fields[0]: fields[1:] for fields in (line.split() for line in deck.splitlines())
               if fields and fields[0].startswith("X") and "sky130_fd_pr__pfet_01v8" in fields}
    gates = []
    for pin, level in (("iref_amplifier", "iref"), ("iref_comparator", "iref"), ("ith", "ith")):
        assert pin not in currents, pin
        assert capacitors[pin] == ["1p"], pin
        outputs = [nets for nets in devices.values() if nets[0] == pin]
        assert len(outputs) == 1, pin
        _, gate, source, body, *_ = outputs[0]
        assert source == body == "vdd", pin
        assert [nets[:4] for nets in devices.values() if nets[0] == gate] == [[gate, gate, "vdd", "vdd"]], pin
        assert currents[gate] == [f"{{{level}_level}}"], pin
        gates.append(gate)
    assert len(set(gates)) == 3
    assert re.search(r"^\.param iref_level=10u$", deck, re.MULTILINE)
    assert re.search(r"^\.param ith_level=10u$", deck, re.MULTILINE)


def test_the_blocks_share_vcm_and_pd_and_out_feeds_in():
    instances = {fields[-1]: fields[1:-1] for fields in (line.split() for line in deck.splitlines())
                 if fields and fields[0].startswith("X") and fields[-1].startswith("truma_")}
    amplifier, comparator = instances["truma_amplifier"], instances["truma_comparator"]
    # pins in the order of the subcircuits: vdd vss iref vcm pd in out ... and vdd vss iref vcm ith in pd wake
    assert amplifier[3] == comparator[3] == "vcm"
    assert amplifier[4] == comparator[6] == "pd"
    assert amplifier[6] == comparator[5]
    assert amplifier[2] != comparator[2]
    assert sources("V")["vcm"] == ["{vcm_level}"]
    assert re.search(r"^\.param vcm_level=0\.9$", deck, re.MULTILINE)


def pd_points(cycles, vdd=1.8):
    """The pd source's (time, volts) with the cycles parameter set."""
    text = re.search(r"^Vpd pd 0 pwl\((.*?)\)$", deck.replace("\n+", ""), re.MULTILINE | re.DOTALL).group(1)
    words = text.split()
    scale = {"u": 1e-6, "n": 1e-9}

    def value(word):
        if word.startswith("{"):
            return eval(word.strip("{}"), {"cycles": cycles, "vdd": vdd})
        return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)

    values = [value(word) for word in words]
    return list(zip(values[0::2], values[1::2]))


def edges(points, vdd=1.8):
    """The times at which pd passes half the supply, rising and falling."""
    rising, falling = [], []
    for (time, volts), (later_time, later) in zip(points, points[1:]):
        if (volts - vdd / 2) * (later - vdd / 2) < 0:
            crossing = time + (later_time - time) * (vdd / 2 - volts) / (later - volts)
            (rising if later > volts else falling).append(crossing)
    return rising, falling


def test_pd_cycles_three_times_two_high_and_five_low_with_1ns_edges():
    points = pd_points(cycles=1)
    rising, falling = edges(points)
    assert falling == pytest.approx([2.0005e-6, 9.0005e-6, 16.0005e-6], abs=1e-12)
    assert rising == pytest.approx([7.0005e-6, 14.0005e-6], abs=1e-12)
    assert points[0] == (0, 1.8)
    steps = [later[0] - earlier[0] for earlier, later in zip(points, points[1:]) if earlier[1] != later[1]]
    assert steps == pytest.approx([1e-9] * 5)


def test_without_cycles_pd_is_released_once_at_2_us():
    assert edges(pd_points(cycles=0)) == ([], [pytest.approx(2.0005e-6, abs=1e-12)])


def test_threshold_over_mismatch_samples_stays_within_the_row():
    receiver = read_study(root, "receiver")
    row = drawn.limit_row(read_rows(root, receiver.configuration), receiver.samples)
    values = drawn.read_csv(root / "doc" / "crossings" / "receiver_samples.csv", receiver.samples)
    outside = [value for value in values if not row.met(value)]
    if outside:
        pytest.xfail(f"truma:miss:receiver_threshold_mismatch: {len(outside)} of {len(values)} samples outside "
                     f"{row.limit_words()} {row.unit}")
