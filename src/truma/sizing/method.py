import copy
import statistics
from dataclasses import dataclass, field

from truma.sizing import bench, choices, curves
from truma.sizing.ngspice import Corner, SizingError, run_all, table

vdd = 1.8
veff_fraction = 0.10
# about half of the 1 kOhm row, leaving room for the input switch, for the core's rise at the low supply and with
# vcm at 0.95 V, and for extraction
target_ri = 600.0
input_length = 0.5
# a ratio of four between input and bias devices, so the bias branch carries a quarter of the input branch
input_ratio = 4
reference_current = 10e-6
bias_unit_current = 2.5e-6
widest_finger = 5.0
bias_length = 1.0
# a shorter header leaks tens of nA at ff and 85 C in power-down
header_length = 0.5
# extraction of the first layout added 68 to 77 Ohm to the whole input and took 18 % of the bandwidth (signoff sim of
# 8f8143f against its schematic), so the switch leaves 12.5 % of the row and the row's 100 MHz plus 18 % to it
whole_input_limit = 875.0
switch_bandwidth = 125e6
switch_lengths = (0.35, 0.5)
switch_fingers = (8, 12, 16, 20, 24, 28, 32)
# the row's 100 MHz with room for extraction, which took 16 % at tt and ff_hot in the amplifier's layout
least_bandwidth = 140e6
samples = 40
first_seed = 1
trim_target_gain = 1.0
trim_iterations = 3

corners = (Corner("tt", "tt", 27), Corner("ss_cold", "ss", -40), Corner("ff_hot", "ff", 85))
low_supply = Corner("ss_cold_1v71", "ss", -40, vdd=1.71)
# the low supply with vcm at its top, where the switch has the least gate drive, at every process and temperature
low_supply_crossings = tuple(Corner(f"{name}_1v71_0v95", process, temp, vdd=1.71, vcm=0.95)
                             for name, process, temp in (("tt", "tt", 27), ("ss_cold", "ss", -40), ("ff_hot", "ff", 85),
                                                         ("ss_hot", "ss", 85), ("ff_cold", "ff", -40)))


@dataclass
class Record:
    """Every figure of the sizing, with the run that made it."""

    curves: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    runs: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)

    def note(self, name, value, run):
        self.values[name] = value
        self.runs[name] = run


class Sizing:
    def __init__(self, design, work):
        self.design = design
        self.work = work
        self.record = Record()

    # running the amplifier

    def evaluate(self, label, sizes, chosen=corners, ac=True, seeds=(None,)):
        """{(corner, seed): (devices, bench)} and the run names, one run a corner and seed."""
        return self.sweep(label, [sizes], chosen, ac, seeds, numbered=False)[0]

    def sweep(self, label, candidates, chosen=corners, ac=True, seeds=(None,), numbered=True):
        """Each candidate at the chosen corners and seeds, all runs side by side, one ngspice process each."""
        runs, keys, parsers = [], [], []
        for index, sizes in enumerate(candidates):
            netlist = self.design.netlist(sizes)
            probes = self.design.probes(sizes)
            for corner in chosen:
                for seed in seeds:
                    name = f"{label}{index:02d}" if numbered else label
                    name += f"_{corner.name}" + ("" if seed is None else f"_seed{seed:02d}")
                    runs.append(bench.amplifier_run(name, netlist, probes, corner, ac=ac, seed=seed))
                    keys.append((index, corner.name, seed))
                    parsers.append(probes)
        by_name = {run.name: probes for run, probes in zip(runs, parsers)}
        results = run_all(runs, self.work, lambda run, folder, text: bench.point(run, text, by_name[run.name], ac=ac))
        found = [({}, []) for _ in candidates]
        for (index, corner, seed), run, result in zip(keys, runs, results):
            found[index][0][(corner, seed)] = result
            found[index][1].append(run.name)
        return found

    # step 1

    def sweep_curves(self):
        tt = corners[0]
        runs = [curves.curve_run(device, input_length, tt) for device in ("nfet_01v8_lvt", "pfet_01v8_lvt")]
        results = run_all(runs, self.work, lambda run, folder, text: curves.read(run, folder))
        for run, result in zip(runs, results):
            self.record.curves[run.name] = result
        return dict(zip(("nfet_01v8_lvt", "pfet_01v8_lvt"), zip(runs, results)))

    # steps 2 and 3

    def input_point(self, swept):
        veff = choices.veff(vdd, veff_fraction)
        point = {}
        for device, (run, curve) in swept.items():
            # veff rises with vgs over the swept range
            at = {name: choices.interpolate(curve["veff"], curve[name], veff) for name in ("vgs", "gm_w", "id_w", "gmb_gm")}
            point[device] = at
            for name, value in at.items():
                self.record.note(f"{device}.{name}", value, run.name)
        ratio = (point["nfet_01v8_lvt"]["gmb_gm"] + point["pfet_01v8_lvt"]["gmb_gm"]) / 2
        factor = choices.factor(ratio)
        gm = 1 / (factor * target_ri)
        source = " and ".join(run.name for run, _ in swept.values())
        self.record.note("veff", veff, "chosen")
        self.record.note("gmb_gm", ratio, source)
        self.record.note("factor", factor, source)
        self.record.note("gm_target", gm, source)
        return point, gm

    # step 4

    def first_sizes(self, point, gm):
        nmos, pmos = point["nfet_01v8_lvt"], point["pfet_01v8_lvt"]
        width1 = gm / nmos["gm_w"]
        current = width1 * nmos["id_w"]
        bias_units = max(1, round(current / input_ratio / bias_unit_current))
        current = input_ratio * bias_units * bias_unit_current
        self.record.note("id_from_gm", width1 * nmos["id_w"], "step 4")
        self.record.note("id", current, "step 4")
        sizes = {
            "input": {"m1": self.unit_fields(current / nmos["id_w"] / input_ratio, input_length),
                      "m3": self.unit_fields(current / pmos["id_w"] / input_ratio, input_length)},
            "m12_m11_m13": {"w": 2.0, "l": bias_length, "fingers": 1,
                            "units": {"m12": round(reference_current / bias_unit_current), "m11": bias_units, "m13": bias_units}},
            "m10_m9": {"w": widest_finger, "l": bias_length, "fingers": 2},
            "switch": {"w": widest_finger, "l": switch_lengths[-1], "fingers": 12},
            "header": {"w": widest_finger, "l": header_length, "fingers": 16},
        }
        self.mirrors_from_input(sizes)
        return sizes

    @staticmethod
    def unit_fields(width, length):
        count, width = choices.fingers(width, widest_finger)
        return {"w": width, "l": length, "fingers": count}

    @staticmethod
    def mirrors_from_input(sizes, pmos=(1, input_length), nmos=(1, input_length)):
        """M5 and M7 as M3 and M1 (all input units) with W/L raised by a factor at a length of their own, and M6
        and M8 equal to them by eq. (1) for a gain of 1."""
        for mirror, device, (ratio, length) in (("m5_m6", "m3", pmos), ("m7_m8", "m1", nmos)):
            unit = sizes["input"][device]
            total = unit["w"] * unit["fingers"] * input_ratio * ratio * length / unit["l"]
            fields = Sizing.unit_fields(total, length)
            sizes[mirror] = fields | {"output_w": fields["w"]}

    def equalise(self, sizes):
        """Sweeps W3 at tt and keeps the width whose gm3 lies nearest to gm1."""
        base = sizes["input"]["m3"]
        total = base["w"] * base["fingers"]
        candidates = []
        for step in range(-4, 9):
            trial = copy.deepcopy(sizes)
            trial["input"]["m3"] = self.unit_fields(total * (1 + 0.05 * step), base["l"])
            candidates.append(trial)
        found = self.sweep("equalise", candidates, corners[:1], ac=False)
        rows = []
        for trial, (results, names) in zip(candidates, found):
            devices, _ = results[("tt", None)]
            rows.append((trial["input"]["m3"], devices["M1"]["gm"], devices["M3"]["gm"], names[0]))
        self.record.tables["equalise"] = rows
        best = min(rows, key=lambda row: (abs(row[2] - row[1]), row[0]["w"] * row[0]["fingers"]))
        sizes["input"]["m3"] = best[0]
        self.record.note("gm1", best[1], best[3])
        self.record.note("gm3", best[2], best[3])
        return sizes

    # bias devices, for the headroom of R4

    def bias(self, sizes):
        """The least widths of the bias devices that give each of them 50 mV of margin at every corner.

        M10 and M9 and the array of M12, M11 and M13 are judged apart, each on its own devices, from one sweep
        that widens both together.
        """
        steps = (1, 2, 3, 4, 6, 8, 12, 16)
        candidates = []
        for count in steps:
            trial = copy.deepcopy(sizes)
            trial["m12_m11_m13"]["fingers"] = count
            trial["m10_m9"]["fingers"] = 4 * count
            candidates.append(trial)
        found = self.sweep("bias", candidates, corners, ac=False)
        rows = []
        for trial, (results, names) in zip(candidates, found):
            worst = {device: min(bench.margins(results[(corner.name, None)][0], self.design.switching)[device] for corner in corners)
                     for device in ("M9", "M10", "M11", "M12", "M13")}
            rows.append((trial["m12_m11_m13"]["fingers"], trial["m10_m9"]["fingers"], worst, names))
        self.record.tables["bias"] = rows
        for group, devices, position in (("m12_m11_m13", ("M11", "M12", "M13"), 0), ("m10_m9", ("M9", "M10"), 1)):
            passing = [row for row in rows if min(row[2][device] for device in devices) >= choices.least_margin]
            if not passing:
                raise SizingError(f"no width of {group} gives {', '.join(devices)} 50 mV of margin at every corner")
            sizes[group]["fingers"] = passing[0][position]
        return sizes

    # step 5

    def output_mirrors(self, sizes):
        """M5 to M8 raised until every margin holds at every corner, the bandwidth holds and 40 samples give
        3 sigma of at most the offset budget.

        M5 sets the headroom of M1 and M7 that of M3, so each mirror's options are swept for margins with the
        other at its largest; pairs of passing options are then tried along the ladder.
        """
        found = {}
        for mirror, options, key, other in (("pmos", pmos_options, "M1", nmos_options[-1]),
                                            ("nmos", nmos_options, "M3", pmos_options[-1])):
            candidates = []
            for option in options:
                trial = copy.deepcopy(sizes)
                pair = (option, other) if mirror == "pmos" else (other, option)
                self.mirrors_from_input(trial, *pair)
                candidates.append(trial)
            swept = self.sweep(f"mirrors_{mirror}", candidates, corners, ac=False)
            rows = []
            for option, (results, names) in zip(options, swept):
                margins = [bench.margins(results[(corner.name, None)][0], self.design.switching) for corner in corners]
                rows.append({"option": option, "device": key, "margin": min(margin[key] for margin in margins),
                             "runs": f"{names[0]} to {names[-1]}"})
            found[mirror] = rows
            self.record.tables[f"mirrors_{mirror}"] = rows
        passing = {mirror: [row["option"] for row in rows if row["margin"] >= choices.least_margin] for mirror, rows in found.items()}
        tried = []
        best = None
        for index, pair in enumerate(ladder(sizes, passing["pmos"], passing["nmos"])):
            trial = copy.deepcopy(sizes)
            self.mirrors_from_input(trial, *pair)
            results, names = self.evaluate(f"pair{index:02d}", trial, corners)
            margin = min(min(bench.margins(results[(corner.name, None)][0], self.design.switching).values()) for corner in corners)
            bandwidth = min(results[(corner.name, None)][1]["f3db"] for corner in corners)
            row = {"pair": pair, "area": mirror_area(sizes, pair), "margin": margin, "bandwidth": bandwidth,
                   "runs": f"{names[0]} to {names[-1]}"}
            tried.append(row)
            if margin < choices.least_margin or bandwidth < least_bandwidth:
                continue
            spread = self.monte_carlo(f"offset{index:02d}", trial)
            row.update(spread)
            if best is None or spread["sigma"] < best[1]["sigma"]:
                best = (trial, row)
            if 3 * spread["sigma"] <= offset_budget:
                break
        self.record.tables["mirrors"] = tried
        if best is None:
            raise SizingError(f"none of the {len(tried)} mirror pairs tried meets the margins and the bandwidth")
        trial, row = best
        self.record.note("offset_budget_met", 3 * row["sigma"] <= offset_budget, row["mc_runs"])
        self.record.note("offset_mean_equal", row["mean"], row["mc_runs"])
        self.record.note("offset_sigma_equal", row["sigma"], row["mc_runs"])
        return trial

    def monte_carlo(self, label, sizes):
        seeds = tuple(range(first_seed, first_seed + samples))
        results, names = self.evaluate(label, sizes, corners[:1], ac=False, seeds=seeds)
        currents = [results[("tt", seed)][1]["iout"] for seed in seeds]
        return {"mean": statistics.fmean(currents), "sigma": statistics.stdev(currents),
                "mc_runs": f"{names[0]} to {names[-1]}"}

    # input switch

    def switch(self, sizes):
        """The switch that keeps the whole input under its limit at every corner and low-supply case and the bandwidth
        at every corner: the narrowest of each length, then the length with the most bandwidth."""
        cases = corners + (low_supply,) + low_supply_crossings
        options = [(length, count) for length in switch_lengths for count in switch_fingers]
        candidates = []
        for length, count in options:
            trial = copy.deepcopy(sizes)
            trial["switch"]["l"] = length
            trial["switch"]["fingers"] = count
            candidates.append(trial)
        rows = []
        for (length, count), (results, names) in zip(options, self.sweep("switch", candidates, cases)):
            figures = {case.name: results[(case.name, None)][1] for case in cases}
            whole = {name: values["rin_1meg"] for name, values in figures.items()}
            core = {name: values["rcore_1meg"] for name, values in figures.items()}
            bandwidth = {name: values["f3db"] for name, values in figures.items()}
            rows.append({"l": length, "fingers": count, "whole": whole, "core": core, "bandwidth": bandwidth,
                         "least_bandwidth": min(bandwidth[corner.name] for corner in corners), "runs": names})
        self.record.tables["switch"] = rows
        chosen, narrowest = pick_switch(rows)
        sizes["switch"]["l"] = chosen["l"]
        sizes["switch"]["fingers"] = chosen["fingers"]
        self.record.tables["switch_kept"] = narrowest
        return sizes

    # step 6

    def trim(self, sizes):
        """Output finger widths of M6 and M8 swept apart at tt, then solved for a gain of 1.00 and no offset."""
        results, names = self.evaluate("equal", sizes, corners[:1])
        devices, figures_equal = results[("tt", None)]
        self.record.note("gain_equal", figures_equal["gain_100k"], names[0])
        self.record.note("iout_equal", figures_equal["iout"], names[0])
        steps = range(-6, 7)
        sensitivity = {}
        for mirror in ("m5_m6", "m7_m8"):
            base = sizes[mirror]["output_w"]
            candidates = []
            for step in steps:
                trial = copy.deepcopy(sizes)
                trial[mirror]["output_w"] = choices.snap(base * (1 + 0.01 * step))
                candidates.append(trial)
            found = self.sweep(f"trim_{mirror}_", candidates, corners[:1])
            rows = [(trial[mirror]["output_w"], result[("tt", None)][1]["gain_100k"], result[("tt", None)][1]["iout"], names[0])
                    for trial, (result, names) in zip(candidates, found)]
            self.record.tables[f"trim_{mirror}"] = rows
            sensitivity[mirror] = (slope([row[0] for row in rows], [row[1] for row in rows]),
                                   slope([row[0] for row in rows], [row[2] for row in rows]))
        # solve for the two width changes with the swept slopes, then again from each result
        (gain6, current6), (gain8, current8) = sensitivity["m5_m6"], sensitivity["m7_m8"]
        determinant = gain6 * current8 - gain8 * current6
        if determinant == 0:
            raise SizingError("the trim sweeps give no independent change of gain and offset")
        trimmed = copy.deepcopy(sizes)
        reached = figures_equal
        steps_taken = []
        for iteration in range(trim_iterations):
            wanted_gain = trim_target_gain - reached["gain_100k"]
            wanted_current = -reached["iout"]
            change6 = (wanted_gain * current8 - gain8 * wanted_current) / determinant
            change8 = (gain6 * wanted_current - wanted_gain * current6) / determinant
            trimmed["m5_m6"]["output_w"] = choices.snap(trimmed["m5_m6"]["output_w"] + change6)
            trimmed["m7_m8"]["output_w"] = choices.snap(trimmed["m7_m8"]["output_w"] + change8)
            results, names = self.evaluate(f"solve{iteration}", trimmed, corners[:1])
            reached = results[("tt", None)][1]
            steps_taken.append((trimmed["m5_m6"]["output_w"], trimmed["m7_m8"]["output_w"], reached["gain_100k"], reached["iout"], names[0]))
        self.record.tables["trim_steps"] = steps_taken
        # the grid neighbours of the solution, judged on both targets in units of their tolerances
        neighbours = []
        for step6 in (-1, 0, 1):
            for step8 in (-1, 0, 1):
                trial = copy.deepcopy(trimmed)
                trial["m5_m6"]["output_w"] = round(trimmed["m5_m6"]["output_w"] + 0.005 * step6, 3)
                trial["m7_m8"]["output_w"] = round(trimmed["m7_m8"]["output_w"] + 0.005 * step8, 3)
                neighbours.append(trial)
        found = self.sweep("trimmed", neighbours, corners[:1])
        scored = []
        for trial, (result, names) in zip(neighbours, found):
            figures_trim = result[("tt", None)][1]
            score = abs(figures_trim["gain_100k"] - trim_target_gain) / 0.001 + abs(figures_trim["iout"]) / 0.1e-6
            scored.append((score, trial["m5_m6"]["output_w"], trial["m7_m8"]["output_w"], trial, figures_trim, names[0]))
        scored.sort(key=lambda row: row[:3])
        _, _, _, best, figures_trim, name = scored[0]
        self.record.note("gain_trimmed", figures_trim["gain_100k"], name)
        self.record.note("iout_trimmed", figures_trim["iout"], name)
        self.record.tables["trim_sensitivity"] = sensitivity
        return best


def switch_passes(row):
    return max(row["whole"].values()) <= whole_input_limit and row["least_bandwidth"] >= switch_bandwidth


def pick_switch(rows):
    """The narrowest passing switch of each length, and of those the one with the most bandwidth at the corners."""
    narrowest = []
    for length in sorted({row["l"] for row in rows}):
        passing = [row for row in rows if row["l"] == length and switch_passes(row)]
        if passing:
            narrowest.append(min(passing, key=lambda row: row["fingers"]))
    if not narrowest:
        raise SizingError(f"no switch of the candidates keeps the whole input under {whole_input_limit:g} Ohm "
                          f"and the bandwidth at {switch_bandwidth / 1e6:g} MHz")
    return max(narrowest, key=lambda row: (row["least_bandwidth"], -row["l"])), narrowest


def slope(xs, ys):
    mean_x, mean_y = statistics.fmean(xs), statistics.fmean(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise SizingError("a trim sweep with a single width has no slope")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


class Flow(Sizing):
    """The six steps in order, then the figures of the report on the sized core."""

    def run(self):
        swept = self.sweep_curves()
        point, gm = self.input_point(swept)
        sizes = self.first_sizes(point, gm)
        self.mirrors_from_input(sizes, *provisional_mirrors)
        sizes = self.bias_current(sizes)
        sizes = self.bias(sizes)
        sizes = self.equalise(sizes)
        sizes = self.output_mirrors(sizes)
        sizes = self.switch(sizes)
        sizes = self.trim(sizes)
        self.characterise(sizes)
        final = self.record.tables["final"]
        largest = max(final[corner.name][0][device]["gm"] / abs(final[corner.name][0][device]["id"])
                      for corner in corners for device in ("M6", "M8"))
        sizes["startup"] = {"gm_id": round(largest, 2)}
        return sizes

    def bias_current(self, sizes):
        """Bias units set for the current that M1 really carries: its lower VDS gives it less than four times M2."""
        target = self.record.values["id_from_gm"]
        results, names = self.evaluate("current", sizes, corners[:1], ac=False)
        devices = results[("tt", None)][0]
        ratio = devices["M1"]["id"] / devices["M2"]["id"]
        units = sizes["m12_m11_m13"]["units"]
        units["m11"] = units["m13"] = max(1, round(target / ratio / bias_unit_current))
        self.record.note("current_ratio", ratio, names[0])
        return sizes

    def characterise(self, sizes):
        results, names = self.evaluate("final", sizes, corners + (low_supply,) + low_supply_crossings)
        self.record.tables["final"] = {corner: results[(corner, None)] for corner, _ in results}
        self.record.tables["final_runs"] = dict(zip([key[0] for key in results], names))
        spread = self.monte_carlo("offset_final", sizes)
        self.record.note("offset_mean", spread["mean"], spread["mc_runs"])
        self.record.note("offset_sigma", spread["sigma"], spread["mc_runs"])
        self.record.tables["limits"] = self.input_range(sizes)

    def input_range(self, sizes):
        """Per corner, the largest input current of each sign that keeps every device saturated and every
        terminal pair within the supply, from a DC sweep."""
        netlist = self.design.netlist(sizes)
        probes = self.design.probes(sizes)
        runs = []
        for corner in corners:
            run, _ = bench.sweep_run(f"range_{corner.name}", netlist, probes, corner, -range_span, range_span, range_step)
            runs.append(run)
        found = run_all(runs, self.work, lambda run, folder, text: table(run.name, folder / "sweep.txt"))
        limits = {}
        for corner, run, columns in zip(corners, runs, found):
            currents = next(iter(columns.values()))
            good = [held(columns, probes, index, self.design.switching) for index in range(len(currents))]
            limits[corner.name] = (*edges(currents, good), run.name)
        return limits


provisional_mirrors = ((4, input_length), (4, input_length))
# W/L factor over the input device and length of each output mirror, in order of gate area
pmos_options = tuple((ratio, length) for length in (0.5, 0.75) for ratio in (2, 3, 4, 6, 8))
nmos_options = tuple((ratio, length) for length in (0.5, 0.75, 1.0, 1.5) for ratio in (2, 4, 6, 8, 12, 16))
# the PMOS mirror, in weak inversion and on the larger current density, carries most of the mismatch, so each
# step gives the NMOS mirror about half of the PMOS mirror's gate area
nmos_share = 0.5
# 3 sigma of the output offset, leaving 0.5 uA of the 5 uA row to the trim's residue
offset_budget = 4.5e-6


def option_area(sizes, device, option):
    """Gate area in um2 of one mirror device for an option."""
    ratio, length = option
    unit = sizes["input"][device]
    return unit["w"] * unit["fingers"] * input_ratio * ratio * length / unit["l"] * length


def mirror_area(sizes, pair):
    """Gate area of M5 to M8 in um2 for a pair of options."""
    return 2 * (option_area(sizes, "m3", pair[0]) + option_area(sizes, "m1", pair[1]))


def ladder(sizes, pmos, nmos):
    """Pairs in order of the PMOS mirror's area, each with the least NMOS option of at least its share of that area."""
    if not pmos or not nmos:
        return []
    nmos = sorted(nmos, key=lambda option: (option_area(sizes, "m1", option), option))
    pairs = []
    for option in sorted(pmos, key=lambda option: (option_area(sizes, "m3", option), option)):
        wanted = nmos_share * option_area(sizes, "m3", option)
        partner = next((other for other in nmos if option_area(sizes, "m1", other) >= wanted), nmos[-1])
        pairs.append((option, partner))
    return pairs


range_span = 400e-6
range_step = 1e-6
pair_limit = 1.8
# pairs tied to both rails sit at the supply to within a few uV of solver noise
pair_tolerance = 1e-3


def held(columns, probes, index, switching):
    """Every device that should saturate does, and no terminal pair of any device exceeds the supply."""
    for device in probes:
        key = device.lower()
        vds, vdsat = columns[f"{key}_vds"][index], columns[f"{key}_vdsat"][index]
        vgs, vbs = columns[f"{key}_vgs"][index], columns[f"{key}_vbs"][index]
        if device not in switching and abs(vds) < abs(vdsat):
            return False
        pairs = (vds, vgs, vbs, vgs - vds, vbs - vds, vgs - vbs)
        if max(abs(value) for value in pairs) > pair_limit + pair_tolerance:
            return False
    return True


def edges(currents, good):
    """The last current of each sign reached from zero with every point held; zero if zero itself fails."""
    if len(currents) != len(good) or not currents:
        raise SizingError("a sweep with no points or uneven columns")
    start = min(range(len(currents)), key=lambda index: abs(currents[index]))
    if abs(currents[start]) > 1e-12 or not good[start]:
        return 0.0, 0.0
    positive = start
    while positive + 1 < len(currents) and good[positive + 1]:
        positive += 1
    negative = start
    while negative > 0 and good[negative - 1]:
        negative -= 1
    return currents[positive], currents[negative]
