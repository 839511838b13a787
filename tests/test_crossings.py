import dataclasses
import shutil
import subprocess
from pathlib import Path

import pytest

from truma.crossings import __main__ as command
from truma.crossings import document, stored, study, wiring
from truma.crossings import samples as drawn
from truma.crossings.study import Case, Corner, CrossingsError, Row

root = Path(__file__).resolve().parents[1]
cases = root / "tests" / "cases" / "crossings"
kit = cases / "kit"
ratios_text = "li1 0.75 1.25 0.9 1.05; met1 0.8 1.3 0.95 1.1"

gain = Row("gain", "ac.gain_100k", "A/A", "gain", min=0.9, max=1.1)
rin = Row("input_resistance", "ac.rin_1meg", "Ohm", "rin", max=1000.0)
bandwidth = Row("bandwidth", "ac.f3db", "MHz", "bandwidth", min=100.0)
rin_low = Row("input_resistance_low_supply", "ac.rin_1meg", "Ohm", "rin low", max=1000.0,
              at=(("vdd", (1.71,)), ("vcm_level", (0.95,))))
startup = Row("startup", "startup.t_settle", "ns", "startup", max=500.0)
rows = [gain, rin, bandwidth, rin_low]
amplifier = study.read_study(root, "amplifier")
typical = amplifier.case("tt", {"vdd": 1.8, "vcm_level": 0.9})
hot = amplifier.case("ss_hot", {"vdd": 1.71, "vcm_level": 0.95})
cold = amplifier.case("ff_cold", {"vdd": 1.89, "vcm_level": 0.85})
header = "row,where,value,unit,netlist\n"
meta = {"generated": "test", "block": "amplifier", "commit": "abc1234", "date": "2026-01-01 00:00 UTC",
        "command": "signoff sim a ; signoff sim b", "seconds": "60", "wiring": ratios_text}


def where(case):
    return f"{case.corner} vcm_level={case.value('vcm_level'):g} vdd={case.value('vdd'):g}"


def values_csv(path, value_of, skip=(), chosen=rows, repeats=None):
    """A values.csv in signoff's form with every row at every case; gain printed twice, as the ac bench does."""
    lines = [header]
    for row in chosen:
        if row.name in skip:
            continue
        for case in amplifier.cases():
            for _ in range((repeats or {}).get(row.name, 2 if row is gain else 1)):
                lines.append(f"{row.name},{where(case)},{value_of(row, case)!r},{row.unit},layout\n")
    path.write_text("".join(lines))
    return path


def nominal(row, case):
    return {"gain": 1.0, "input_resistance": 800.0, "bandwidth": 150.0, "input_resistance_low_supply": 800.0,
            "startup": 300.0}[row.name]


def test_amplifier_table():
    assert amplifier.names == ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold", "ss_cold_high_rc", "ff_hot_low_rc",
                               "ss_cold_low_rc", "ff_hot_high_rc")
    assert amplifier.locked == ("tt", "ss_cold", "ff_hot")
    assert amplifier.scaled == ("ss_cold_high_rc", "ff_hot_low_rc", "ss_cold_low_rc", "ff_hot_high_rc")
    assert amplifier.benches == ("ac", "supply", "offset", "startup")
    assert len(amplifier.cases()) == 81
    corners = {corner.name: corner for corner in amplifier.corners}
    assert (corners["ss_cold_low_rc"].process, corners["ss_cold_low_rc"].temp, corners["ss_cold_low_rc"].rc) == \
        ("ss", -40.0, "low")
    assert corners["ss_cold"].rc == "high" and corners["tt"].rc == "nominal"


def test_amplifier_rows_split():
    read = study.read_rows(root, amplifier.configuration)
    judged = {row.name for row in study.judged_rows(read, amplifier)}
    skipped = {row.name for row in read if not study.judged(row, amplifier)}
    assert {"gain", "input_resistance", "bandwidth", "supply_on", "supply_pd", "offset_corners", "startup",
            "startup_low_supply", "bandwidth_low_supply"} <= judged
    assert skipped == {"thd", "gain_mismatch", "offset", "mute_leak"}


@pytest.mark.parametrize("row, inside, past", [
    (gain, 0.9, 0.8999), (gain, 1.1, 1.1001), (rin, 1000.0, 1000.01), (bandwidth, 100.0, 99.99),
    (startup, 500.0, 500.01)])
def test_limits(row, inside, past):
    assert row.met(inside)
    assert not row.met(past)
    table = {(row.figure, case): [inside] for case in amplifier.cases()}
    assert study.judge([row], table, amplifier)[0][3] == []
    table[(row.figure, hot)] = [past]
    (_, case, value, misses), = study.judge([row], table, amplifier)
    assert (case, value) == (hot, past)
    assert misses == [(hot, past)]


@pytest.mark.parametrize("row, items, expected", [
    (rin, [(typical, 900.0), (hot, 950.0)], (hot, 950.0)),
    (bandwidth, [(typical, 120.0), (hot, 110.0)], (hot, 110.0)),
    (gain, [(typical, 0.95), (hot, 1.04)], (typical, 0.95)),
    (gain, [(typical, 0.97), (hot, 1.04)], (hot, 1.04)),
    (gain, [(typical, 1.2), (hot, 0.85)], (typical, 1.2)),
    (gain, [(typical, 1.0), (hot, 1.1), (cold, 0.9)], (hot, 1.1)),
    (startup, [(hot, 420.0), (hot, 480.0), (typical, 450.0)], (hot, 480.0)),
])
def test_worst_either_order(row, items, expected):
    assert study.worst(row, items) == expected
    assert study.worst(row, items[::-1]) == expected


def test_equal_margins_pick_the_earlier_case_either_order():
    offset = Row("offset_corners", "offset.iout", "uA", "offset", min=-2.5, max=2.5)
    items = [(hot, -2.0), (typical, 2.0)]
    assert study.worst(offset, items) == study.worst(offset, items[::-1]) == (typical, 2.0)


def test_row_conditions_limit_its_cases(tmp_path):
    def value_of(row, case):
        # past the limit only away from the row's own conditions
        return 1200.0 if row is rin and case == typical else nominal(row, case)

    values = study.read_values(values_csv(tmp_path / "values.csv", value_of), rows, amplifier)
    table = study.figure_table(values, [gain, bandwidth, rin_low], amplifier)
    (_, _, _, misses), = study.judge([rin_low], table, amplifier)
    assert misses == []
    assert len({case for case, _ in study.row_values(rin_low, table, amplifier)}) == len(amplifier.names)


def test_a_figure_printed_three_times_gives_its_worst(tmp_path):
    def value_of(row, case):
        return 300.0

    path = values_csv(tmp_path / "values.csv", value_of, chosen=[startup], repeats={"startup": 3})
    text = path.read_text().splitlines()
    # the third print of one case past the limit
    index = next(number for number, line in enumerate(text) if line.startswith("startup,ss_cold vcm_level=0.95 vdd=1.71"))
    text[index + 2] = text[index + 2].replace("300.0", "510.0")
    path.write_text("\n".join(text) + "\n")
    table = study.figure_table(study.read_values(path, [startup], amplifier), [startup], amplifier)
    (_, case, value, misses), = study.judge([startup], table, amplifier)
    assert (case.words(), value) == ("ss_cold vdd=1.71 vcm_level=0.95", 510.0)
    assert len(misses) == 1


def stored_corners():
    corners = list(amplifier.corners)
    by_name = {corner.name: index for index, corner in enumerate(corners)}
    for name, factors in (("ss_cold_high_rc", (1.3, 1.1)), ("ff_hot_low_rc", (0.75, 0.9)),
                          ("ss_cold_low_rc", (0.75, 0.9)), ("ff_hot_high_rc", (1.3, 1.1))):
        corners[by_name[name]] = dataclasses.replace(corners[by_name[name]], wire_r=factors[0], wire_c=factors[1])
    return corners


def spread(row, case):
    # every corner a little apart, as scaled wiring makes them
    value = nominal(row, case) + 1e-3 * amplifier.names.index(case.corner)
    return 1003.5 if row.figure == "ac.rin_1meg" and case == hot else value


def test_round_trip_and_sections(tmp_path):
    values = study.read_values(values_csv(tmp_path / "values.csv", spread), rows, amplifier)
    table = study.figure_table(values, rows, amplifier) | reported(amplifier)
    corners = stored_corners()
    figures = list(dict.fromkeys(row.figure for row in rows)) + list(amplifier.report)
    stored.write_csv(tmp_path / "amplifier.csv", amplifier, meta, corners, figures, table)
    read = stored.read_csv(tmp_path / "amplifier.csv", amplifier)
    assert read == (meta, corners, table)
    generated = document.sections(amplifier, meta, corners, rows, table)
    assert set(generated) == set(document.SECTIONS)
    text = "\n".join(line for lines in generated.values() for line in lines)
    assert "``abc1234``" in text and "2026-01-01" in text
    assert "``signoff sim a``" in text and "``signoff sim b``" in text
    assert "1003.5 Ohm" in text and "ss_hot vdd=1.71 vcm_level=0.95" in text
    assert "missed at 1 of 81" in text and "missed at 1 of 9" in text
    assert "R times 0.75, C times 0.9" in text
    assert "The low wiring is R times 0.75, set by li1, and C times 0.9, set by li1." in text
    assert "The high wiring is R times 1.3, set by met1, and C times 1.1, set by met1." in text
    assert "``ss_cold`` with its own R and C" in text
    assert "The greatest: ``peak_5u`` 19.5 at ss_cold vdd=1.71 vcm_level=0.95; ``t_quiet`` 290 at ss_cold vdd=1.71 vcm_level=0.95." in text
    # stored factors that the stored ratios do not give
    corners[-1] = dataclasses.replace(corners[-1], wire_r=1.25)
    with pytest.raises(CrossingsError, match="not the high factors"):
        document.sections(amplifier, meta, corners, rows, table)


def reported(found):
    """peak_5u printed once a case, largest at ss_cold 1.71 V 0.95 V, and t_quiet zero but there."""
    table = {}
    for case in found.cases():
        loud = case.words() == "ss_cold vdd=1.71 vcm_level=0.95"
        table[("startup.peak_5u", case)] = [19.5 if loud else 6.0 + 0.01 * found.names.index(case.corner)]
        table[("startup.t_quiet", case)] = [290.0 if loud else 0.0]
    return table


def case_logs(out, found, text, skip=None):
    for case in found.cases():
        folder = out / "spec" / "startup" / study.run_folder(case)
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("* ngspice\n")
        if case != skip:
            (folder / "post.log").write_text(text)


def test_reported_figures_read_from_each_case_folder(tmp_path):
    case_logs(tmp_path, amplifier, "t_settle = 300\npeak_5u = 7.5\nt_quiet = 0\n")
    table = study.read_reported(tmp_path, amplifier, amplifier.names)
    assert len(table) == 2 * 81
    assert table[("startup.peak_5u", typical)] == [7.5] and table[("startup.t_quiet", typical)] == [0.0]
    assert (tmp_path / "spec" / "startup" / "tt_vcm_level_0.9_vdd_1.8").is_dir()


@pytest.mark.parametrize("text, skip, message", [
    ("t_settle = 300\npeak_5u = 7.5\n", None, "no t_quiet printed"),
    ("peak_5u = 7.5x\nt_quiet = 0\n", None, "not a number"),
    ("peak_5u = 7.5\nt_quiet = 0\n", "hot", "no peak_5u printed"),
])
def test_reported_figures_missing_or_garbled_fail(tmp_path, text, skip, message):
    case_logs(tmp_path, amplifier, text, skip=hot if skip else None)
    with pytest.raises(CrossingsError, match=message):
        study.read_reported(tmp_path, amplifier, amplifier.names)


def test_reported_figures_without_a_folder_fail(tmp_path):
    with pytest.raises(CrossingsError, match="no such file"):
        study.read_reported(tmp_path, amplifier, ["tt"])


def test_reported_figure_of_a_bench_not_run_fails(tmp_path):
    write_block(tmp_path, block_table.replace('benches = ["ac"]', 'benches = ["ac"]\nreport = ["startup.peak_5u"]'))
    with pytest.raises(CrossingsError, match="no bench that runs prints"):
        study.read_study(tmp_path, "block")


def test_missing_values_fail(tmp_path):
    with pytest.raises(CrossingsError, match="no such file"):
        study.read_values(tmp_path / "values.csv", rows, amplifier)


def test_absent_row_fails(tmp_path):
    values = study.read_values(values_csv(tmp_path / "values.csv", nominal, skip={"bandwidth"}), rows, amplifier)
    with pytest.raises(CrossingsError, match="bandwidth at"):
        study.figure_table(values, rows, amplifier)


def test_case_file_reads_but_is_incomplete():
    read = study.judged_rows(study.read_rows(root, amplifier.configuration), amplifier)
    values = study.read_values(cases / "values.csv", read, amplifier)
    assert values["supply_pd"][amplifier.case("ff_hot_high_rc", {"vdd": 1.89, "vcm_level": 0.85})] == [3.2, 41.5, 7.25]
    with pytest.raises(CrossingsError, match="no value for"):
        study.figure_table(values, read, amplifier)


@pytest.mark.parametrize("line, message", [
    ("gain,tt vcm_level=0.9 vdd=1.8,0.98x,A/A,layout", "not a number"),
    ("gain,tt vcm_level=0.9 vdd=1.8,nan,A/A,layout", "not finite"),
    ("gain,tt vcm_level=0.9 vdd=1.8,,A/A,layout", "not a number"),
    ("gain,tt vdd=1.8,0.98,A/A,layout", "does not set every one"),
    ("gain,tt vcm_level=0.9 vdd=1.8 sample 1,0.98,A/A,layout", "one setting"),
    ("gain,tt vcm_level=0.9 vdd=1.75,0.98,A/A,layout", "not one of the crossings"),
    ("gain,slow vcm_level=0.9 vdd=1.8,0.98,A/A,layout", "no crossing corner"),
    ("gain,tt vcm_level=0.9 vdd=1.8,0.98,A/A,schematic", "not the layout"),
    ("gain,tt vcm_level=0.9 vdd=1.8,0.98,dB,layout", "not 'A/A'"),
    ("gain_mismatch,tt vcm_level=0.9 vdd=1.8,0.98,A/A,layout", "not judged"),
    ("gain,tt vcm_level=0.9 vdd=1.8,0.98,A/A", "fields"),
])
def test_garbled_values_fail(tmp_path, line, message):
    path = tmp_path / "values.csv"
    path.write_text(header + line + "\n")
    with pytest.raises(CrossingsError, match=message):
        study.read_values(path, rows, amplifier)


def test_values_without_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("gain,tt vcm_level=0.9 vdd=1.8,0.98,A/A,layout\n")
    with pytest.raises(CrossingsError, match="header"):
        study.read_values(path, rows, amplifier)


def test_garbled_case_file_fails():
    read = study.judged_rows(study.read_rows(root, amplifier.configuration), amplifier)
    with pytest.raises(CrossingsError, match="line 6: value '41.5.3' is not a number"):
        study.read_values(cases / "values_garbled.csv", read, amplifier)


def test_stored_values_missing_or_garbled_fail(tmp_path):
    with pytest.raises(CrossingsError, match="no such file"):
        stored.read_csv(tmp_path / "amplifier.csv", amplifier)
    values = study.read_values(values_csv(tmp_path / "values.csv", spread), rows, amplifier)
    table = study.figure_table(values, rows, amplifier)
    path = tmp_path / "amplifier.csv"
    stored.write_csv(path, amplifier, meta | {"seconds": "12"}, list(amplifier.corners),
                     ["ac.gain_100k", "ac.rin_1meg", "ac.f3db"], table)
    text = path.read_text()
    for old, new, message in [
        ("# commit: abc1234\n", "", "no commit line"),
        ("# seconds: 12\n", "# seconds: twelve\n", "not a number"),
        (",1.0 1.0,", ",1.0 one,", "not a number"),
        ("met1 0.8 1.3 0.95 1.1", "met1 0.8 1.3 0.95", "not LAYER and four ratios"),
        ("# block: amplifier", "# block: comparator", "not amplifier"),
        ("ss_hot,ss,85,high", "ss_hot,ss,25,high", "not the one of the block's table"),
        (",vdd,vcm_level,", ",vcm_level,vdd,", "the header is not"),
        ("tt,tt,27,nominal,1,1,1.8,0.9,", "tt,tt,27,nominal,1,1,1.8,0.92,", "not one of the crossings"),
    ]:
        assert old in text
        path.write_text(text.replace(old, new))
        with pytest.raises(CrossingsError, match=message):
            stored.read_csv(path, amplifier)
    # a figure of a row that the stored values lack
    path.write_text(text)
    meta_read, corners_read, table_read = stored.read_csv(path, amplifier)
    supply = Row("supply_on", "supply.idd_on", "uA", "supply", max=250.0)
    with pytest.raises(CrossingsError, match="no value of supply.idd_on"):
        document.sections(amplifier, meta_read, corners_read, [gain, supply], table_read)


def test_corners_with_equal_figures_are_named_once():
    corners = list(amplifier.corners)
    # every corner apart, then ss_cold_low_rc equal to ss_cold at every setting
    table = {("offset.iout", case): [float(amplifier.names.index(case.corner))] for case in amplifier.cases()}
    for case in amplifier.cases(["ss_cold_low_rc"]):
        table[("offset.iout", case)] = table[("offset.iout", amplifier.case("ss_cold", dict(case.settings)))]
    pairs = [(a.name, b.name) for a, b in document.same_figures(corners, table, amplifier)]
    assert pairs == [("ss_cold", "ss_cold_low_rc")]
    table[("offset.iout", amplifier.case("ss_cold_low_rc", {"vdd": 1.89, "vcm_level": 0.95}))] = [1.5]
    assert document.same_figures(corners, table, amplifier) == []


def test_scaled_wiring_that_changes_no_figure_fails(tmp_path):
    values = study.read_values(values_csv(tmp_path / "values.csv", nominal), rows, amplifier)
    table = study.figure_table(values, rows, amplifier)
    table |= {key: [6.0] for key in reported(amplifier)}
    with pytest.raises(CrossingsError, match="reached no simulation"):
        document.sections(amplifier, meta, stored_corners(), rows, table)


# the block's table

def write_block(folder, table, limits=None):
    (folder / "designs" / "block").mkdir(parents=True)
    (folder / "designs" / "block" / "crossings.toml").write_text(table)
    (folder / "signoff").mkdir()
    (folder / "signoff" / "block.toml").write_text(limits or (
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n'
        '[[spec]]\nname = "gain"\nfigure = "ac.gain_100k"\nmin = 0.9\nunit = "A/A"\n\n'
        '[[spec]]\nname = "thd"\nfigure = "thd.thd"\nmax = 2.0\nunit = "%"\n'))
    return folder


block_table = '''configuration = "signoff/block.toml"
cells = ["cell"]
benches = ["ac"]
[sweep]
vdd = [1.71, 1.8]
[omitted]
thd = "too long"
[[crossing]]
name = "ss_hot"
process = "ss"
temp = 85
rc = "high"
'''


def test_block_table_reads(tmp_path):
    found = study.read_study(write_block(tmp_path, block_table), "block")
    assert found.names == ("tt", "ss_hot") and found.sweep == (("vdd", (1.71, 1.8)),)
    assert [case.words() for case in found.cases()] == ["tt vdd=1.71", "tt vdd=1.8", "ss_hot vdd=1.71",
                                                        "ss_hot vdd=1.8"]
    read = study.read_rows(tmp_path, found.configuration)
    assert [row.name for row in study.judged_rows(read, found)] == ["gain"]
    assert "too long" in study.not_run_reason(read[1], found)


@pytest.mark.parametrize("old, new, message", [
    ('cells = ["cell"]\n', "", "no cells"),
    ("[sweep]\nvdd = [1.71, 1.8]\n", "", "no sweep"),
    ("benches", "bench", "unknown key bench"),
    ('vdd = [1.71, 1.8]', 'vdd = [1.71, "1.8"]', "not a list of numbers"),
    ('vdd = [1.71, 1.8]', 'vdd = [1.71, 1.71]', "one value twice"),
    ('rc = "high"', 'rc = "higher"', "rc 'higher'"),
    ('name = "ss_hot"', 'name = "tt"', "defined twice"),
    ('temp = 85', 'temp = "hot"', "not a number"),
    ('process = "ss"\n', "", "no 'process'"),
    ('rc = "high"', 'rc = "high"\nwiring = "scaled"\nmodels = 1', "unknown key models"),
    ('rc = "high"', 'rc = "nominal"\nwiring = "scaled"', "needs low or high"),
    ('rc = "high"', 'rc = "high"\nwiring = "rescaled"', "not extracted or scaled"),
    ('cells = ["cell"]', 'cells = ["cell"]\nrouting = ["poly"]', "not a list of metal layers"),
    ('thd = "too long"', 'ac = "too long"', "both run and omitted"),
    ('configuration = "signoff/block.toml"', 'configuration = "signoff/none.toml"', "no such file"),
    ("[sweep]", "[sweep\n", "cannot read"),
])
def test_bad_block_table_fails(tmp_path, old, new, message):
    assert old in block_table
    write_block(tmp_path, block_table.replace(old, new))
    with pytest.raises(CrossingsError, match=message):
        study.read_study(tmp_path, "block")


def test_scaled_wiring_on_the_schematic_fails(tmp_path):
    table = block_table.replace('cells = ["cell"]', 'cells = ["cell"]\nview = "schematic"')
    write_block(tmp_path, table.replace('rc = "high"', 'rc = "high"\nwiring = "scaled"'))
    with pytest.raises(CrossingsError, match="needs the layout"):
        study.read_study(tmp_path, "block")


def test_schematic_view_needs_no_wiring(tmp_path):
    write_block(tmp_path, block_table.replace('cells = ["cell"]', 'cells = ["cell"]\nview = "schematic"'))
    found = study.read_study(tmp_path, "block")
    assert found.view == "schematic" and found.scaled == ()
    sim = command.sim_command(found, "c.toml", ["tt"], "out", 2)
    assert "--schematic" in sim and sim[sim.index("--at") + 1] == "vdd=1.71,1.8"


def test_an_omitted_row_of_a_run_bench_is_left_out_with_its_reason(tmp_path):
    limits = ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n'
              '[[spec]]\nname = "gain"\nfigure = "ac.gain_100k"\nmin = 0.9\nunit = "A/A"\n\n'
              '[[spec]]\nname = "bandwidth"\nfigure = "ac.f3db"\nmin = 100.0\nunit = "MHz"\n\n'
              '[[spec]]\nname = "thd"\nfigure = "thd.thd"\nmax = 2.0\nunit = "%"\n')
    write_block(tmp_path, block_table.replace('thd = "too long"', 'thd = "too long"\nbandwidth = "not printed yet"'),
                limits)
    found = study.read_study(tmp_path, "block")
    read = study.read_rows(tmp_path, found.configuration)
    assert [row.name for row in study.judged_rows(read, found)] == ["gain"]
    assert "not printed yet" in study.not_run_reason(read[1], found)
    assert "too long" in study.not_run_reason(read[2], found)


def test_a_bench_neither_run_nor_omitted_fails(tmp_path):
    write_block(tmp_path, block_table.replace('[omitted]\nthd = "too long"\n', ""))
    found = study.read_study(tmp_path, "block")
    with pytest.raises(CrossingsError, match="neither run nor omitted"):
        study.judged_rows(study.read_rows(tmp_path, found.configuration), found)


def test_a_row_at_an_unswept_setting_fails(tmp_path):
    limits = ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n'
              '[[spec]]\nname = "gain"\nfigure = "ac.gain_100k"\nmin = 0.9\nunit = "A/A"\nat = {vdd = 1.89}\n')
    write_block(tmp_path, block_table, limits)
    found = study.read_study(tmp_path, "block")
    with pytest.raises(CrossingsError, match="vdd=1.89, which is not swept"):
        study.judged_rows(study.read_rows(tmp_path, found.configuration), found)


def test_written_configurations_validate(tmp_path):
    if not shutil.which("signoff"):
        pytest.fail("signoff is not installed")
    folder = Path("build") / "crossings" / "test_written"
    shutil.rmtree(root / folder, ignore_errors=True)
    (root / folder).mkdir(parents=True)
    written = command.write_configurations(root, amplifier, folder)
    assert set(written) == set(amplifier.names)
    for path in sorted(set(written.values())):
        result = subprocess.run(["signoff", "validate", str(path)], cwd=root, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    scaled = (root / written["ff_hot_high_rc"]).read_text()
    assert f'extracted = "{folder}/wiring/truma_amplifier_ff_hot_high_rc.spice"' in scaled
    assert 'res = "high"' in scaled and "temp = 85" in scaled
    plain = (root / written["ss_hot"]).read_text()
    assert "ss_cold" not in plain and 'name = "ff_cold"' in plain
    shutil.rmtree(root / folder)


# the document's markers

def markers(block, section):
    return [f".. generated {block} {section} begin", f".. generated {block} {section} end"]


def test_fill_replaces_only_the_blocks_tables():
    text = "\n".join(["prose", *markers("amplifier", "worst"), "kept", ".. generated comparator worst begin",
                      "other", ".. generated comparator worst end", ""])
    once = document.fill(text.replace(markers("amplifier", "worst")[1], "old\n" + markers("amplifier", "worst")[1]),
                         "amplifier", {"worst": ["new", ""]})
    assert "old" not in once and "new" in once and "other" in once and "kept" in once
    assert document.fill(once, "amplifier", {"worst": ["new", ""]}) == once


@pytest.mark.parametrize("text, message", [
    ("prose\n", "no markers for amplifier worst"),
    (".. generated amplifier worst begin\n", "has no end"),
    (".. generated amplifier worst end\n", "ends without its begin"),
    ("\n".join(markers("amplifier", "worst") * 2), "given twice"),
    ("\n".join([markers("amplifier", "worst")[0], *markers("amplifier", "misses"), markers("amplifier", "worst")[1]]),
     "begins inside"),
    ("\n".join([*markers("amplifier", "worst"), *markers("amplifier", "plots")]), "no generated section"),
])
def test_bad_markers_fail(text, message):
    with pytest.raises(CrossingsError, match=message):
        document.fill(text, "amplifier", {"worst": ["new", ""]})


def test_committed_document_holds_every_amplifier_marker():
    text = (root / "doc" / "crossings.rst").read_text()
    generated = {section: ["x", ""] for section in document.SECTIONS}
    document.fill(text, "amplifier", generated)


# the run

def git(folder, *arguments):
    subprocess.run(["git", *arguments], cwd=folder, check=True, capture_output=True)


def test_run_refuses_a_tree_with_uncommitted_paths(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "a.txt").write_text("a\n")
    git(tmp_path, "add", "a.txt")
    git(tmp_path, "-c", "user.name=test", "-c", "user.email=test@example.invalid", "commit", "-q", "-m", "a")
    assert len(command.clean_commit(tmp_path)) >= 7
    (tmp_path / "a.txt").write_text("b\n")
    with pytest.raises(CrossingsError, match="1 uncommitted paths"):
        command.clean_commit(tmp_path)
    git(tmp_path, "checkout", "-q", "a.txt")
    (tmp_path / "b.txt").write_text("b\n")
    with pytest.raises(CrossingsError, match="uncommitted paths"):
        command.clean_commit(tmp_path)


def test_write_without_stored_values_exits_non_zero(tmp_path):
    write_block(tmp_path, block_table)
    assert command.main(["write", "block"], root=tmp_path) != 0
    assert command.main(["write", "none"], root=tmp_path) != 0


# the scaled wiring

def test_scaling_keeps_devices_and_ties():
    source = (cases / "extracted.spice").read_text()
    scaled = wiring.scale_netlist(source, 0.5, 2.0, "extracted.spice").splitlines()
    lines = source.splitlines()
    assert scaled[4] == "Rw1 in__label2xn4 in__label2xt0 8705.35"
    assert scaled[6] == "Cw1 vss out__label3xn0 3.82562e-15"
    assert [scaled[index] for index in (0, 1, 2, 7, 8)] == [lines[index] for index in (0, 1, 2, 7, 8)]
    assert wiring.wiring("\n".join(scaled)) != wiring.wiring(source)
    renumbered = source.replace("out__label3xn0", "out__label3xn7")
    assert wiring.wiring(renumbered) == wiring.wiring(source)


def test_garbled_value_fails():
    text = (cases / "extracted_garbled.spice").read_text()
    with pytest.raises(CrossingsError, match="line 5: value '17410.7.3' is not a number"):
        wiring.scale_netlist(text, 0.5, 2.0, "extracted_garbled.spice")


@pytest.mark.parametrize("old, new, message", [
    (" 17410.7\n", "\n", "line 5: 3 fields, not 4"),
    ("Rw1 ", "Lw1 ", "line 5: 'Lw1' is no device, wire or tie"),
    (" 9.62495e-16", " -9.62495e-16", "line 6: value '-9.62495e-16' is not positive"),
])
def test_missing_or_garbled_line_fails(old, new, message):
    text = (cases / "extracted.spice").read_text()
    with pytest.raises(CrossingsError, match=message):
        wiring.scale_netlist(text.replace(old, new), 0.5, 2.0, "extracted.spice")


def test_netlist_without_wire_resistance_fails():
    text = "\n".join(line for line in (cases / "extracted.spice").read_text().splitlines() if not line.startswith("Rw"))
    with pytest.raises(CrossingsError, match="0 wire resistors"):
        wiring.scale_netlist(text, 0.5, 2.0, "extracted.spice")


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
        ratios = wiring.read_ratios(base, layers)
        assert ratios["li1"] == pytest.approx((0.75, 1.25, 0.9, 1.05))
        assert ratios["met1"] == pytest.approx((0.8, 1.3, 0.95, 1.1))
        assert wiring.factors(ratios, "low") == pytest.approx((0.75, 0.9))
        assert wiring.factors(ratios, "high") == pytest.approx((1.3, 1.1))


def test_ratios_round_trip():
    ratios = wiring.parse_ratios(ratios_text, "test")
    assert wiring.format_ratios(ratios) == ratios_text
    assert wiring.parse_ratios(wiring.format_ratios({}), "test") == {}


def test_missing_rules_fail(tmp_path, monkeypatch):
    with pytest.raises(CrossingsError, match="rules.openrcx.sky130A.nom.spef_extractor: no such file"):
        wiring.read_ratios(tmp_path, ("li1",))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CrossingsError, match="PDK_ROOT is not set"):
        wiring.read_ratios()


def test_rules_without_one_ratio_a_layer_fail(tmp_path):
    folder = tmp_path / "sky130A" / "libs.tech" / "openlane"
    folder.mkdir(parents=True)
    for path in (kit / "sky130A" / "libs.tech" / "openlane").iterdir():
        (folder / path.name).write_text(path.read_text())
    low = folder / "rules.openrcx.sky130A.min.spef_extractor"
    low.write_text(low.read_text().replace("2.04 0 4.5e-05", "2.04 0 4e-05"))
    with pytest.raises(CrossingsError, match="capacitance of metal 1 ranges from 0.8 to 0.9"):
        wiring.read_ratios(tmp_path, ("li1", "met1"))


# the samples

threshold = Row("wake_threshold", "receiver.threshold", "uA", "threshold", min=7.5, max=12.5)
drawing = study.Samples("receiver.threshold", 3, "tt")
samples_table = block_table.replace('benches = ["ac"]', 'benches = ["ac"]\n[samples]\nfigure = "ac.gain_100k"\n'
                                                         'count = 40\ncorner = "tt"')


def test_receiver_table_draws_its_threshold_and_scales_no_wiring():
    receiver = study.read_study(root, "receiver")
    assert receiver.samples == study.Samples("receiver.threshold", 40, "tt")
    assert receiver.scaled == () and receiver.cells == ("truma_amplifier", "truma_comparator")
    assert len(receiver.cases()) == 45
    assert drawn.limit_row(study.read_rows(root, receiver.configuration), receiver.samples).name == "wake_threshold"


def test_samples_table_reads(tmp_path):
    found = study.read_study(write_block(tmp_path, samples_table), "block")
    assert found.samples == study.Samples("ac.gain_100k", 40, "tt")
    assert found.samples.bench == "ac" and found.samples.row == "gain_100k_samples"


@pytest.mark.parametrize("old, new, message", [
    ('figure = "ac.gain_100k"', 'figure = "thd.thd"', "bench that runs"),
    ('figure = "ac.gain_100k"', 'figure = "gain"', "BENCH.NAME"),
    ("count = 40", "count = 1", "at least 2"),
    ("count = 40", "count = 40.0", "whole number"),
    ("count = 40", "count = true", "whole number"),
    ('corner = "tt"', 'corner = "ss_hot"', "not a corner of the configuration"),
    ('corner = "tt"', 'corner = "tt"\nseed = 2', "unknown key seed"),
    ("count = 40\n", "", "no count"),
])
def test_bad_samples_table_fails(tmp_path, old, new, message):
    with pytest.raises(CrossingsError, match=message):
        study.read_study(write_block(tmp_path, samples_table.replace(old, new)), "block")


def test_limit_row_is_the_first_on_the_figure_without_samples():
    sampled = dataclasses.replace(threshold, name="drawn", samples=40)
    other = dataclasses.replace(threshold, name="second", max=12.0)
    assert drawn.limit_row([gain, sampled, threshold, other], drawing) is threshold
    with pytest.raises(CrossingsError, match="no row"):
        drawn.limit_row([gain, sampled], drawing)


def samples_csv(path, records):
    path.write_text(header + "".join(f"{name},{key},{value},{unit},layout\n" for name, key, value, unit in records))
    return path


def test_sample_values_come_back_in_sample_order(tmp_path):
    path = samples_csv(tmp_path / "values.csv", [
        ("wake_threshold", "tt", "10.5", "uA"), ("threshold_samples", "tt sample 3", "11.0", "uA"),
        ("threshold_samples", "tt sample 1", "9.0", "uA"), ("threshold_samples", "tt sample 2", "10.0", "uA")])
    assert drawn.read_values(path, drawing, "uA", "layout") == [9.0, 10.0, 11.0]


@pytest.mark.parametrize("records, message", [
    ([("1", "9.0"), ("2", "10.0")], "for sample 3"),
    ([("1", "9.0"), ("2", "10.0"), ("2", "10.0"), ("3", "11.0")], "given twice"),
    ([("1", "9.0"), ("2", "ten"), ("3", "11.0")], "not a number"),
    ([("1", "9.0"), ("2", "10.0"), ("4", "11.0")], "outside 1 to 3"),
])
def test_missing_doubled_or_garbled_samples_fail(tmp_path, records, message):
    path = samples_csv(tmp_path / "values.csv", [("threshold_samples", f"tt sample {number}", value, "uA")
                                                  for number, value in records])
    with pytest.raises(CrossingsError, match=message):
        drawn.read_values(path, drawing, "uA", "layout")


@pytest.mark.parametrize("key, unit, message", [
    ("ss_cold sample 1", "uA", "no sample at tt"), ("tt", "uA", "no sample at tt"),
    ("tt sample 1", "nA", "not 'uA'")])
def test_samples_at_another_corner_or_unit_fail(tmp_path, key, unit, message):
    path = samples_csv(tmp_path / "values.csv", [("threshold_samples", key, "9.0", unit)])
    with pytest.raises(CrossingsError, match=message):
        drawn.read_values(path, drawing, "uA", "layout")


def test_samples_need_a_values_file(tmp_path):
    with pytest.raises(CrossingsError, match="no such file"):
        drawn.read_values(tmp_path / "values.csv", drawing, "uA", "layout")


@pytest.mark.parametrize("values, least, greatest", [([9.0, 11.0, 10.0], (9.0, 1), (11.0, 2)),
                                                     ([11.0, 9.0, 10.0], (9.0, 2), (11.0, 1)),
                                                     ([10.0, 9.0, 9.0], (9.0, 2), (10.0, 1))])
def test_spread_names_the_least_and_greatest_in_either_order(values, least, greatest):
    found = drawn.spread(values)
    assert found["least"] == least and found["greatest"] == greatest
    assert found["mean"] == pytest.approx(sum(values) / 3)


def test_spread_of_two_values_by_hand():
    found = drawn.spread([9.0, 11.0])
    assert found["sigma"] == pytest.approx(2 ** 0.5)
    assert (found["low"], found["high"]) == pytest.approx((10 - 3 * 2 ** 0.5, 10 + 3 * 2 ** 0.5))


def test_section_counts_samples_just_past_the_limits():
    lines = "\n".join(drawn.section(drawing, threshold, [7.4999, 7.5, 12.501]))
    assert "2 of 3 samples outside the limits: 1 (7.4999 uA), 3 (12.501 uA)" in lines
    assert "least 7.4999 uA (sample 1), greatest 12.501 uA (sample 3)" in lines
    assert "0 of 3 samples outside" in "\n".join(drawn.section(drawing, threshold, [7.5, 10.0, 12.5]))


def test_stored_samples_round_trip_and_garbled_fail(tmp_path):
    path = tmp_path / "samples.csv"
    drawn.write_csv(path, drawing, "uA", [9.0, 10.25, 11.0])
    assert drawn.read_csv(path, drawing) == [9.0, 10.25, 11.0]
    text = path.read_text()
    for old, new, message in [("2,10.25", "3,10.25", "not sample 2"), ("2,10.25", "2,x", "not a number"),
                              ("sample,value", "case,value", "header"), ("3,11.0\n", "", "2 samples, not 3")]:
        path.write_text(text.replace(old, new))
        with pytest.raises(CrossingsError, match=message):
            drawn.read_csv(path, drawing)
    with pytest.raises(CrossingsError, match="no such file"):
        drawn.read_csv(tmp_path / "none.csv", drawing)


def test_samples_configuration_validates_and_commands_the_draw():
    if not shutil.which("signoff"):
        pytest.fail("signoff is not installed")
    receiver = study.read_study(root, "receiver")
    limit = drawn.limit_row(study.read_rows(root, receiver.configuration), receiver.samples)
    folder = root / "build" / "crossings" / "test_samples"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "samples.toml").write_text(drawn.configuration(receiver, receiver.samples, limit))
    result = subprocess.run(["signoff", "validate", str(folder / "samples.toml")], cwd=root, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    text = (folder / "samples.toml").read_text()
    assert "samples = 40" in text and "min = 7.5" in text and "max = 12.5" in text and "stretch = true" in text
    assert drawn.command(receiver, receiver.samples, "s.toml", "out", 4) == [
        "signoff", "sim", "s.toml", "receiver", "-j", "4", "--samples", "40", "--corner", "tt", "--out", "out"]
    shutil.rmtree(folder)


def test_committed_document_holds_every_receiver_marker():
    text = (root / "doc" / "crossings.rst").read_text()
    document.fill(text, "receiver", {section: ["x", ""] for section in document.SECTIONS if section != "reported"}
                  | {"samples": ["x", ""]})
