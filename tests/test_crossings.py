import importlib.util
from pathlib import Path

import pytest

root = Path(__file__).resolve().parents[1]
cases = root / "tests" / "cases" / "crossings"
script = root / "designs" / "amplifier" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", script)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

Row, Case, CrossingsError = crossings.Row, crossings.Case, crossings.CrossingsError

gain = Row("gain", "ac.gain_100k", "A/A", "gain", min=0.9, max=1.1)
rin = Row("input_resistance", "ac.rin_1meg", "Ohm", "rin", max=1000.0)
bandwidth = Row("bandwidth", "ac.f3db", "MHz", "bandwidth", min=100.0)
rin_low = Row("input_resistance_low_supply", "ac.rin_1meg", "Ohm", "rin low", max=1000.0,
              at=(("vdd", (1.71,)), ("vcm_level", (0.95,))))
rows = [gain, rin, bandwidth, rin_low]
typical = Case("tt", 1.8, 0.9)
hot = Case("ss_hot", 1.71, 0.95)
cold = Case("ff_cold", 1.89, 0.85)

header = "row,where,value,unit,netlist\n"
kit = cases / "kit"
wiring = "li1 0.75 1.25 0.9 1.05; met1 0.8 1.3 0.95 1.1"


def where(case):
    return f"{case.corner} vcm_level={case.vcm_level:g} vdd={case.vdd:g}"


def values_csv(path, value_of, skip=()):
    """A values.csv in signoff's form with every row at every case; gain printed twice, as the ac bench does."""
    lines = [header]
    for row in rows:
        for case in crossings.all_cases():
            if row.name in skip:
                continue
            for _ in range(2 if row is gain else 1):
                lines.append(f"{row.name},{where(case)},{value_of(row, case)!r},{row.unit},layout\n")
    path.write_text("".join(lines))
    return path


def nominal(row, case):
    return {"gain": 1.0, "input_resistance": 800.0, "bandwidth": 150.0,
            "input_resistance_low_supply": 800.0}[row.name]


@pytest.mark.parametrize("row, inside, past", [
    (gain, 0.9, 0.8999), (gain, 1.1, 1.1001), (rin, 1000.0, 1000.01), (bandwidth, 100.0, 99.99)])
def test_limits(row, inside, past):
    assert row.met(inside)
    assert not row.met(past)
    table = {(row.figure, case): [inside] for case in crossings.all_cases()}
    assert crossings.judge([row], table)[0][3] == []
    table[(row.figure, hot)] = [past]
    (_, case, value, misses), = crossings.judge([row], table)
    assert (case, value) == (hot, past)
    assert misses == [(hot, past)]


@pytest.mark.parametrize("row, items, expected", [
    (rin, [(typical, 900.0), (hot, 950.0)], (hot, 950.0)),
    (bandwidth, [(typical, 120.0), (hot, 110.0)], (hot, 110.0)),
    (gain, [(typical, 0.95), (hot, 1.04)], (typical, 0.95)),
    (gain, [(typical, 0.97), (hot, 1.04)], (hot, 1.04)),
    (gain, [(typical, 1.2), (hot, 0.85)], (typical, 1.2)),
    (gain, [(typical, 1.0), (hot, 1.1), (cold, 0.9)], (hot, 1.1)),
])
def test_worst_either_order(row, items, expected):
    assert crossings.worst(row, items) == expected
    assert crossings.worst(row, items[::-1]) == expected


def test_equal_margins_pick_the_earlier_case_either_order():
    offset = Row("offset_corners", "offset.iout", "uA", "offset", min=-2.5, max=2.5)
    items = [(hot, -2.0), (typical, 2.0)]
    assert crossings.worst(offset, items) == crossings.worst(offset, items[::-1]) == (typical, 2.0)


def test_row_conditions_limit_its_cases(tmp_path):
    def value_of(row, case):
        # past the limit only away from the row's own conditions
        return 1200.0 if row is rin and case == typical else nominal(row, case)

    values = crossings.read_values(values_csv(tmp_path / "values.csv", value_of), rows)
    table = crossings.figure_table(values, [gain, bandwidth, rin_low])
    results = {row.name: result for row, *result in crossings.judge([rin_low], table)}
    assert results["input_resistance_low_supply"][2] == []
    assert len({case for case, _ in crossings.row_values(rin_low, table)}) == len(crossings.CORNERS)


def test_round_trip_and_document(tmp_path):
    def value_of(row, case):
        # every corner a little apart, as scaled wiring makes them
        spread = 1e-3 * crossings.CORNERS.index(case.corner)
        return 1003.5 if row.figure == "ac.rin_1meg" and case == hot else nominal(row, case) + spread

    values = crossings.read_values(values_csv(tmp_path / "values.csv", value_of), rows)
    table = crossings.figure_table(values, rows)
    meta = {"generated": "test", "commit": "abc1234", "tree": "the working tree was clean",
            "date": "2026-01-01 00:00 UTC", "command": "signoff sim a ; signoff sim b", "seconds": "60",
            "wiring": wiring}
    corners = [crossings.Corner(name, "tt", 27.0, "nominal") for name in crossings.CORNERS]
    corners[-2:] = [crossings.Corner("ss_cold_low_rc", "tt", 27.0, "low", 0.75, 0.9),
                    crossings.Corner("ff_hot_high_rc", "tt", 27.0, "high", 1.3, 1.1)]
    figures = list(dict.fromkeys(row.figure for row in rows))
    crossings.write_csv(tmp_path / "crossings.csv", meta, corners, figures, table)
    meta_read, corners_read, table_read = crossings.read_csv(tmp_path / "crossings.csv")
    assert (meta_read, corners_read, table_read) == (meta, corners, table)
    text = crossings.render(meta, corners, rows, table)
    assert "abc1234" in text and "2026-01-01" in text
    assert "``signoff sim a``" in text and "``signoff sim b``" in text
    assert "1003.5 Ohm" in text and "ss_hot 1.71 V vcm 0.95 V" in text
    assert f"missed at 1 of {len(crossings.all_cases())}" in text and f"missed at 1 of {len(crossings.CORNERS)}" in text
    assert "R times 0.75, C times 0.9" in text
    assert "The low wiring is R times 0.75, set by li1, and C times 0.9, set by li1." in text
    assert "The high wiring is R times 1.3, set by met1, and C times 1.1, set by met1." in text
    assert "Scaled wiring against the corners" in text
    # stored factors that the stored ratios do not give
    corners[-1] = crossings.Corner("ff_hot_high_rc", "tt", 27.0, "high", 1.25, 1.1)
    with pytest.raises(CrossingsError, match="not the high factors"):
        crossings.render(meta, corners, rows, table)


def test_limits_file_splits_rows():
    read = crossings.read_rows(root / "signoff" / "amplifier.limits.toml")
    judged = {row.name for row in crossings.judged_rows(read)}
    skipped = {row.name for row in read if not crossings.judged(row)}
    assert {"gain", "input_resistance", "bandwidth", "supply_on", "supply_pd", "offset_corners"} <= judged
    assert {"startup", "thd", "gain_mismatch", "offset"} <= skipped


def test_missing_values_fail(tmp_path):
    with pytest.raises(CrossingsError, match="no such file"):
        crossings.read_values(tmp_path / "values.csv", rows)


def test_absent_row_fails(tmp_path):
    values = crossings.read_values(values_csv(tmp_path / "values.csv", nominal, skip={"bandwidth"}), rows)
    with pytest.raises(CrossingsError, match="bandwidth at"):
        crossings.figure_table(values, rows)


def test_case_file_reads_but_is_incomplete():
    read = crossings.judged_rows(crossings.read_rows(root / "signoff" / "amplifier.limits.toml"))
    values = crossings.read_values(cases / "values.csv", read)
    assert values["supply_pd"][Case("ff_hot_high_rc", 1.89, 0.85)] == [3.2, 41.5, 7.25]
    with pytest.raises(CrossingsError, match="no value for"):
        crossings.figure_table(values, read)


@pytest.mark.parametrize("line, message", [
    ("gain,tt vcm_level=0.9 vdd=1.8,0.98x,A/A,layout", "not a number"),
    ("gain,tt vcm_level=0.9 vdd=1.8,nan,A/A,layout", "not finite"),
    ("gain,tt vcm_level=0.9 vdd=1.8,,A/A,layout", "not a number"),
    ("gain,tt vdd=1.8,0.98,A/A,layout", "both vdd and vcm_level"),
    ("gain,tt vcm_level=0.9 vdd=1.8 sample 1,0.98,A/A,layout", "one setting"),
    ("gain,slow vcm_level=0.9 vdd=1.8,0.98,A/A,layout", "no crossing corner"),
    ("gain,tt vcm_level=0.9 vdd=1.8,0.98,A/A,schematic", "extracted layout"),
    ("gain,tt vcm_level=0.9 vdd=1.8,0.98,dB,layout", "not 'A/A'"),
    ("gain_mismatch,tt vcm_level=0.9 vdd=1.8,0.98,A/A,layout", "not judged"),
    ("gain,tt vcm_level=0.9 vdd=1.8,0.98,A/A", "fields"),
])
def test_garbled_values_fail(tmp_path, line, message):
    path = tmp_path / "values.csv"
    path.write_text(header + line + "\n")
    with pytest.raises(CrossingsError, match=message):
        crossings.read_values(path, rows)


def test_garbled_case_file_fails():
    read = crossings.judged_rows(crossings.read_rows(root / "signoff" / "amplifier.limits.toml"))
    with pytest.raises(CrossingsError, match="line 6: value '41.5.3' is not a number"):
        crossings.read_values(cases / "values_garbled.csv", read)


def test_stored_values_missing_or_garbled_fail(tmp_path):
    with pytest.raises(CrossingsError, match="no such file"):
        crossings.read_csv(tmp_path / "crossings.csv")
    values = crossings.read_values(values_csv(tmp_path / "values.csv", nominal), rows)
    table = crossings.figure_table(values, rows)
    meta = {key: "x" for key in crossings.META_KEYS} | {"seconds": "12", "wiring": wiring}
    corners = [crossings.Corner(name, "tt", 27.0, "nominal") for name in crossings.CORNERS]
    path = tmp_path / "crossings.csv"
    crossings.write_csv(path, meta, corners, ["ac.gain_100k", "ac.rin_1meg", "ac.f3db"], table)
    text = path.read_text()
    path.write_text(text.replace("# commit: x\n", ""))
    with pytest.raises(CrossingsError, match="no commit line"):
        crossings.read_csv(path)
    path.write_text(text.replace("# seconds: 12\n", "# seconds: twelve\n"))
    with pytest.raises(CrossingsError, match="not a number"):
        crossings.read_csv(path)
    path.write_text(text.replace(",1.0 1.0,", ",1.0 one,", 1))
    with pytest.raises(CrossingsError, match="not a number"):
        crossings.read_csv(path)
    path.write_text(text.replace("met1 0.8 1.3 0.95 1.1", "met1 0.8 1.3 0.95"))
    with pytest.raises(CrossingsError, match="not LAYER and four ratios"):
        crossings.read_csv(path)
    # a figure of a row that the stored values lack
    path.write_text(text)
    meta_read, corners_read, table_read = crossings.read_csv(path)
    supply = Row("supply_on", "supply.idd_on", "uA", "supply", max=250.0)
    with pytest.raises(CrossingsError, match="no value of supply.idd_on"):
        crossings.render(meta_read, corners_read, [gain, supply], table_read)


def test_write_without_stored_values_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "root", tmp_path)
    assert crossings.main(["write"]) != 0


def test_corners_with_equal_figures_are_named_once():
    corners = [crossings.Corner(name, process, temp, rc) for name, process, temp, rc in [
        ("tt", "tt", 27.0, "nominal"), ("ss_cold", "ss", -40.0, "high"), ("ff_hot", "ff", 85.0, "low"),
        ("ss_hot", "ss", 85.0, "high"), ("ff_cold", "ff", -40.0, "low"), ("ss_cold_high_rc", "ss", -40.0, "high"),
        ("ff_hot_low_rc", "ff", 85.0, "low"), ("ss_cold_low_rc", "ss", -40.0, "low"), ("ff_hot_high_rc", "ff", 85.0, "high")]]
    # every corner apart, then ss_cold_low_rc equal to ss_cold at every supply and vcm
    table = {("offset.iout", case): [float(crossings.CORNERS.index(case.corner))] for case in crossings.all_cases()}
    for case in crossings.all_cases():
        if case.corner == "ss_cold_low_rc":
            table[("offset.iout", case)] = table[("offset.iout", Case("ss_cold", case.vdd, case.vcm_level))]
    pairs = [(a.name, b.name) for a, b in crossings.same_figures(corners, table)]
    assert pairs == [("ss_cold", "ss_cold_low_rc")]
    table[("offset.iout", Case("ss_cold_low_rc", 1.89, 0.95))] = [1.5]
    assert crossings.same_figures(corners, table) == []


def test_scaled_wiring_that_changes_no_figure_fails(tmp_path):
    values = crossings.read_values(values_csv(tmp_path / "values.csv", nominal), rows)
    table = crossings.figure_table(values, rows)
    meta = {"generated": "test", "commit": "abc1234", "tree": "the working tree was clean",
            "date": "2026-01-01 00:00 UTC", "command": "signoff sim a", "seconds": "60", "wiring": wiring}
    corners = [crossings.Corner(name, "tt", 27.0, "nominal") for name in crossings.CORNERS]
    corners[-1] = crossings.Corner("ff_hot_high_rc", "tt", 27.0, "high", 1.3, 1.1)
    with pytest.raises(CrossingsError, match="reached no simulation"):
        crossings.render(meta, corners, rows, table)


def test_configurations_give_the_rc_crossings():
    scaled = {entry.corner: entry for entry in crossings.read_scaled()}
    assert {name: entry.rc for name, entry in scaled.items()} == {"ss_cold_high_rc": "high", "ff_hot_low_rc": "low",
                                                                  "ss_cold_low_rc": "low", "ff_hot_high_rc": "high"}
    assert all(entry.netlist.parent == crossings.RC_OUT for entry in scaled.values())
    corners = {corner.name: corner for corner in crossings.read_corners()}
    assert list(corners) == list(crossings.CORNERS)
    assert (corners["ss_cold_low_rc"].process, corners["ss_cold_low_rc"].temp) == ("ss", -40.0)
    assert (corners["ff_hot_high_rc"].process, corners["ff_hot_high_rc"].temp) == ("ff", 85.0)


def test_scaling_keeps_devices_and_ties():
    source = (cases / "extracted.spice").read_text()
    scaled = crossings.scale_netlist(source, 0.5, 2.0, "extracted.spice").splitlines()
    lines = source.splitlines()
    assert scaled[4] == "Rw1 in__label2xn4 in__label2xt0 8705.35"
    assert scaled[6] == "Cw1 vss out__label3xn0 3.82562e-15"
    assert [scaled[index] for index in (0, 1, 2, 7, 8)] == [lines[index] for index in (0, 1, 2, 7, 8)]
    assert crossings.wiring("\n".join(scaled)) != crossings.wiring(source)
    renumbered = source.replace("out__label3xn0", "out__label3xn7")
    assert crossings.wiring(renumbered) == crossings.wiring(source)


def test_garbled_value_fails():
    text = (cases / "extracted_garbled.spice").read_text()
    with pytest.raises(CrossingsError, match="line 5: value '17410.7.3' is not a number"):
        crossings.scale_netlist(text, 0.5, 2.0, "extracted_garbled.spice")


@pytest.mark.parametrize("old, new, message", [
    (" 17410.7\n", "\n", "line 5: 3 fields, not 4"),
    ("Rw1 ", "Lw1 ", "line 5: 'Lw1' is no device, wire or tie"),
    (" 9.62495e-16", " -9.62495e-16", "line 6: value '-9.62495e-16' is not positive"),
])
def test_missing_or_garbled_line_fails(old, new, message):
    text = (cases / "extracted.spice").read_text()
    with pytest.raises(CrossingsError, match=message):
        crossings.scale_netlist(text.replace(old, new), 0.5, 2.0, "extracted.spice")


def test_netlist_without_wire_resistance_fails():
    text = "\n".join(line for line in (cases / "extracted.spice").read_text().splitlines() if not line.startswith("Rw"))
    with pytest.raises(CrossingsError, match="0 wire resistors"):
        crossings.scale_netlist(text, 0.5, 2.0, "extracted.spice")


def reorder(source, target):
    """The rules with the metal 2 tables ahead of the metal 1 tables."""
    target.mkdir(parents=True, exist_ok=True)
    for path in source.iterdir():
        text = path.read_text()
        marks = ("Metal 1 RESOVER\n", "Metal 2 RESOVER\n", "END DensityModel")
        first, second, end = (text.index(mark) for mark in marks)
        (target / path.name).write_text(text[:first] + text[second:end] + text[first:second] + text[end:])


@pytest.mark.parametrize("layers", [("li1", "met1"), ("met1", "li1")])
def test_factors_take_the_extreme_layer_in_either_order(tmp_path, layers):
    folder = kit / "sky130A" / "libs.tech" / "openlane"
    reorder(folder, tmp_path / "sky130A" / "libs.tech" / "openlane")
    for base in (kit, tmp_path):
        ratios = crossings.read_ratios(base, layers)
        assert ratios["li1"] == pytest.approx((0.75, 1.25, 0.9, 1.05))
        assert ratios["met1"] == pytest.approx((0.8, 1.3, 0.95, 1.1))
        assert crossings.factors(ratios, "low") == pytest.approx((0.75, 0.9))
        assert crossings.factors(ratios, "high") == pytest.approx((1.3, 1.1))


def test_missing_rules_fail(tmp_path, monkeypatch):
    with pytest.raises(CrossingsError, match="rules.openrcx.sky130A.nom.spef_extractor: no such file"):
        crossings.read_ratios(tmp_path, ("li1",))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CrossingsError, match="PDK_ROOT is not set"):
        crossings.read_ratios()


def test_rules_without_one_ratio_a_layer_fail(tmp_path):
    folder = tmp_path / "sky130A" / "libs.tech" / "openlane"
    folder.mkdir(parents=True)
    for path in (kit / "sky130A" / "libs.tech" / "openlane").iterdir():
        (folder / path.name).write_text(path.read_text())
    low = folder / "rules.openrcx.sky130A.min.spef_extractor"
    low.write_text(low.read_text().replace("2.04 0 4.5e-05", "2.04 0 4e-05"))
    with pytest.raises(CrossingsError, match="capacitance of metal 1 ranges from 0.8 to 0.9"):
        crossings.read_ratios(tmp_path, ("li1", "met1"))
