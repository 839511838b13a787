from pathlib import Path

import pytest

from truma.crossings.study import CrossingsError, Row
from truma.sizing import reference

root = Path(__file__).resolve().parents[1]
bandwidth = Row("bandwidth", "ac.f3db", "MHz", "bandwidth", min=100.0)
supply = Row("supply_on", "supply.idd_on", "uA", "supply", max=250.0)
low = Row("bandwidth_low_supply", "ac.f3db", "MHz", "bandwidth low", min=100.0,
          at=(("vdd", (1.71,)), ("vcm_level", (0.85, 0.95))))
rows = [bandwidth, supply, low]


def key(corner, level, extra=""):
    return f"{corner} iref_level={level:g}{extra}"


def values_csv(path, value_of, skip=()):
    lines = [",".join(reference.HEADER)]
    for level in reference.LEVELS:
        for corner in reference.CORNERS:
            if (corner, level) in skip:
                continue
            lines.append(f"bandwidth,{key(corner, level)},{value_of('bandwidth', corner, level)!r},MHz,layout")
            lines.append(f"supply_on,{key(corner, level)},{value_of('supply_on', corner, level)!r},uA,layout")
            for vcm in (0.85, 0.95):
                extra = f" vcm_level={vcm:g} vdd=1.71"
                lines.append(f"bandwidth_low_supply,{key(corner, level, extra)},{value_of('bandwidth_low_supply', corner, level)!r},MHz,layout")
            lines.append(f"gain_mismatch,{key(corner, level)},1.0,A/A,layout")
    path.write_text("\n".join(lines) + "\n")
    return path


def typical(name, corner, level):
    # the bandwidth follows the reference, the supply too
    return {"bandwidth": 100.0 + 10 * (level - 9e-6) * 1e6, "supply_on": 200.0 + 20 * (level - 10e-6) * 1e6,
            "bandwidth_low_supply": 100.0 + 10 * (level - 9e-6) * 1e6}[name]


def test_binding_rows_of_the_amplifier():
    names = {row.name for row in reference.binding_rows(root)}
    assert {"bandwidth", "supply_on", "startup_low_supply", "offset_corners"} <= names
    assert not names & {"thd", "offset", "gain_mismatch", "output_resistance"}


def test_range_from_the_levels_that_hold(tmp_path):
    judged = reference.judge(reference.read_values(values_csv(tmp_path / "values.csv", typical), rows), rows)
    # 8 uA misses the bandwidth; 12 uA gives 240 uA of supply, within its row
    assert [row.name for row, _, _ in judged[8e-6]] == ["bandwidth", "bandwidth_low_supply"]
    assert judged[9e-6] == [] and judged[12e-6] == []
    assert reference.held_range(judged) == (9e-6, 12e-6)
    text = "\n".join(reference.block(judged, {"commit": "abc1234", "sizes": "0123456789ab", "date": "2026-12-26"}))
    assert "from 9 to 12 uA" in text and "``bandwidth`` 90 MHz at ff_hot iref_level=8e-06" in text


@pytest.mark.parametrize("value, met", [(100.0, True), (99.99, False)])
def test_a_level_just_past_a_limit_is_missed(tmp_path, value, met):
    def value_of(name, corner, level):
        return value if (name, corner, level) == ("bandwidth", "ss_cold", 11e-6) else 150.0 if name != "supply_on" else 200.0

    judged = reference.judge(reference.read_values(values_csv(tmp_path / "values.csv", value_of), rows), rows)
    assert (judged[11e-6] == []) is met


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_values_in_both_orders(tmp_path, order):
    found = {level: {"bandwidth": [("tt a", 95.0), ("ss_cold b", 92.0)][::order], "supply_on": [("tt", 200.0)],
                     "bandwidth_low_supply": [("tt", 120.0)]} for level in reference.LEVELS}
    judged = reference.judge(found, rows)
    assert [(row.name, where, value) for row, where, value in judged[10e-6]] == [("bandwidth", "ss_cold b", 92.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_range_stops_at_the_first_miss_on_each_side(order):
    levels = list(reference.LEVELS)[::order]
    judged = {level: [] for level in levels}
    judged[8e-6] = ["miss"]
    judged[11e-6] = ["miss"]
    assert reference.held_range(judged) == (9e-6, 10e-6)
    judged[10e-6] = ["miss"]
    assert reference.held_range(judged) is None


@pytest.mark.parametrize("line, message", [
    ("bandwidth,tt iref_level=1e-05,99x,MHz,layout", "not a number"),
    ("bandwidth,tt iref_level=7e-06,99,MHz,layout", "not one of the levels"),
    ("bandwidth,tt vdd=1.71,99,MHz,layout", "sets no iref_level"),
    ("bandwidth,slow iref_level=1e-05,99,MHz,layout", "names no corner"),
    ("bandwidth,tt iref_level=1e-05,99,MHz,schematic", "on the layout"),
    ("bandwidth,tt iref_level=1e-05,99,MHz", "fields"),
])
def test_garbled_values_fail(tmp_path, line, message):
    path = tmp_path / "values.csv"
    path.write_text(",".join(reference.HEADER) + "\n" + line + "\n")
    with pytest.raises(CrossingsError, match=message):
        reference.read_values(path, rows)


def test_missing_values_fail(tmp_path):
    with pytest.raises(CrossingsError, match="no such file"):
        reference.read_values(tmp_path / "values.csv", rows)
    path = values_csv(tmp_path / "values.csv", typical, skip={("ff_hot", 12e-6)})
    with pytest.raises(CrossingsError, match="no value for"):
        reference.read_values(path, rows)
    path.write_text("gain,tt,1,A/A,layout\n")
    with pytest.raises(CrossingsError, match="header"):
        reference.read_values(path, rows)


def test_fill_and_carry_by_the_sizes_digest():
    text = f"head\n{reference.BEGIN}\n\nold\n{reference.END}\ntail\n"
    lines = ["on commit ``abc`` with sizes ``0123456789ab`` (date).", ""]
    filled = reference.fill(text, lines)
    assert "old" not in filled and filled.startswith("head\n") and filled.endswith("tail\n")
    assert reference.carried(filled, "0123456789ab") == lines
    assert reference.carried(filled, "ba9876543210") is None
    assert reference.carried(None, "0123456789ab") is None


@pytest.mark.parametrize("text", ["no markers\n", f"{reference.END}\n{reference.BEGIN}\n",
                                  f"{reference.BEGIN}\n{reference.END}\n{reference.BEGIN}\n{reference.END}\n"])
def test_fill_needs_one_pair_of_markers(text):
    with pytest.raises(CrossingsError, match="reference markers"):
        reference.fill(text, ["x"])
