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
# extraction of the first layout added 68 to 77 Ohm to the whole input and took 18 % of the bandwidth against its
# schematic, so the switch leaves 12.5 % of the row and the row's 100 MHz plus 18 % to it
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
# the high supply with vcm at its foot, where M8 and its cascode have the least room
high_supply_crossings = tuple(Corner(f"{corner.name}_1v89_0v85", corner.process, corner.temp, vdd=1.89, vcm=0.85)
                              for corner in corners)
# the cases of the output current rows: the corners, then each at both supply crossings
current_cases = corners + low_supply_crossings[:3] + high_supply_crossings

# output current with no input, at every corner and crossing, for the receiver's threshold
current_aim = 1.0e-6
output_conductance_limit = 3.5e-6
# the PMOS cascode carries most of the output conductance, since M6 is the shorter mirror, and each length is swept
cascode_lengths = ((0.5, 0.5), (0.6, 0.5), (0.75, 0.5))
cascode_taps = (1, 2)
cascode_replicas = (1, 2)
# the supply row's 250 uA, less the 17 uA that the trim added at ff_hot in the sizing's own runs and 1 % for
# extraction, which took the supply at ff_hot from 250 to 253 uA
supply_ceiling = 230e-6
# the count trim that follows takes input fingers away, so the bandwidth only rises after it
cascode_bandwidth = switch_bandwidth
# a mirror device's drain at 0.2 V or more holds the weak-inversion drain term under 0.1 %
least_drain = 0.2
# devices of the output branch, held to their margins at the crossings as well as at the corners
output_branch = ("M5", "M6", "M7", "M8", "M6C", "M8C", "M6R", "M8R", "MT5", "MT7")

# the aims after extraction, 110 MHz at the three corners and 375 ns of start-up at ss and -40 C, which leaves room
# for the 1.26 times longer start-up at 1.71 V. Extraction's share is that of the KLU sign-off of the cascoded sizes
# (2026-12-25): 102.5 MHz against 129.1 MHz on the schematic at ff_hot, and 472 ns against 430 ns at ss_cold
extraction_bandwidth = 102.5 / 129.1
extraction_startup = 472.0 / 430.0
speed_bandwidth = 110e6 / extraction_bandwidth
speed_startup = 375e-9 / extraction_startup
# the supply row's 250 uA less 1 %, on trimmed sizes; extraction took the supply at ff_hot from 229 to 227 uA in the
# KLU sign-off of the cascoded sizes
speed_supply = 247.5e-6
# the output current rows' 2.5 uA less 1 uA for extraction, which moved it by 0.7 uA at ff_hot with 1.89 V and 0.85 V
# in the sign-off of an earlier attempt
speed_current = 1.5e-6
startup_cases = (Corner("ss_cold", "ss", -40), Corner("ss_cold_1v71_0v95", "ss", -40, vdd=1.71, vcm=0.95),
                 Corner("ss_cold_1v71_0v85", "ss", -40, vdd=1.71, vcm=0.85))
shortest_mirror = 0.5
bypass_steps = (4, 3)
default_bypass = 6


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

    # output current over corners

    def zero_current(self, label, sizes, mirror):
        """The output finger width of one mirror that gives no output current at tt, by a secant from two widths."""
        base = sizes[mirror]["output_w"]
        candidates = []
        for factor in (1.0, 1.03):
            trial = copy.deepcopy(sizes)
            trial[mirror]["output_w"] = choices.snap(base * factor)
            candidates.append(trial)
        found = self.sweep(f"{label}_zero", candidates, corners[:1], ac=False)
        points = [(trial[mirror]["output_w"], result[("tt", None)][1]["iout"]) for trial, (result, _) in zip(candidates, found)]
        (first, current_first), (second, current_second) = points
        if current_second == current_first:
            raise SizingError(f"{label}: the output current does not change with the width of {mirror}")
        zeroed = copy.deepcopy(sizes)
        zeroed[mirror]["output_w"] = choices.snap(first - current_first * (second - first) / (current_second - current_first))
        return zeroed

    def judge(self, label, sizes):
        """Output current, bandwidth and margins of a design at every case of the output current rows."""
        results, names = self.evaluate(label, sizes, current_cases)
        figures = {case.name: results[(case.name, None)][1] for case in current_cases}
        devices = {case.name: results[(case.name, None)][0] for case in current_cases}
        margins = {name: bench.margins(found, self.design.switching) for name, found in devices.items()}
        return {"iout": {name: values["iout"] for name, values in figures.items()},
                "bandwidth": {name: values["f3db"] for name, values in figures.items()},
                "gout": {name: values["gout"] for name, values in figures.items()},
                "gain": {name: values["gain_100k"] for name, values in figures.items()},
                "margins": margins, "devices": devices, "figures": figures, "runs": names}

    def attempts(self, sizes):
        """The uncascoded mirrors of the first sizing and the remedies tried on them, each zeroed at tt by an output width."""
        variants = []
        for label, change, mirror in attempt_variants:
            trial = copy.deepcopy(sizes)
            trial["m5_m6"].update(change)
            if "ratio" in change:
                trial["m5_m6"]["output_w"] = trial["m5_m6"]["w"]
            variants.append((label, self.zero_current(f"attempt{len(variants):02d}", trial, mirror), mirror))
        rows = []
        for index, (label, trial, mirror) in enumerate(variants):
            judged = self.judge(f"attempt{index:02d}", trial)
            rows.append({"label": label, "sizes": trial, "mirror": mirror} | judged)
        self.record.tables["attempts"] = rows
        return sizes

    def cascodes(self, sizes):
        """Cascodes of M6 and M8 with replica-biased gates, their length, replica and taps chosen over every case.

        The taps are fingers of M7 and M5, and the replica and cascode counts give each replica the current density of
        its cascode at tt with equal mirror widths.
        """
        equal = copy.deepcopy(sizes)
        for mirror in ("m5_m6", "m7_m8"):
            equal[mirror]["output_w"] = equal[mirror]["w"]
        results, names = self.evaluate("density", equal, corners[:1], ac=False)
        devices = results[("tt", None)][0]
        finger5 = abs(devices["M5"]["id"]) / sizes["m5_m6"]["fingers"]
        finger7 = abs(devices["M7"]["id"]) / sizes["m7_m8"]["fingers"]
        self.record.note("density_finger5", finger5, names[0])
        self.record.note("density_finger7", finger7, names[0])
        options = []
        for length in cascode_lengths:
            for tap7 in cascode_taps:
                tap5 = max(1, round(tap7 * finger7 / finger5))
                for replica in cascode_replicas:
                    cascode6 = round(replica * abs(devices["M5"]["id"]) / (tap7 * finger7))
                    cascode8 = round(replica * abs(devices["M7"]["id"]) / (tap5 * finger5))
                    options.append(cascode_sizes(equal, *length, replica, cascode6, cascode8, tap5, tap7))
        rows = []
        for index, trial in enumerate(options):
            judged = self.judge(f"cascode{index:02d}", trial)
            rows.append({"sizes": trial} | judged | cascode_verdict(judged))
        self.record.tables["cascodes"] = rows
        chosen = pick_cascode(rows)
        self.record.tables["cascode_kept"] = chosen
        return copy.deepcopy(chosen["sizes"])

    # step 6

    def trim(self, sizes, prefix=""):
        """Output finger widths of M6 and M8 swept apart at tt, then solved for a gain of 1.00 and no offset."""
        results, names = self.evaluate(f"{prefix}equal", sizes, corners[:1])
        devices, figures_equal = results[("tt", None)]
        self.record.note(f"{prefix}gain_equal", figures_equal["gain_100k"], names[0])
        self.record.note(f"{prefix}iout_equal", figures_equal["iout"], names[0])
        steps = range(-6, 7)
        sensitivity = {}
        for mirror in ("m5_m6", "m7_m8"):
            base = sizes[mirror]["output_w"]
            candidates = []
            for step in steps:
                trial = copy.deepcopy(sizes)
                trial[mirror]["output_w"] = choices.snap(base * (1 + 0.01 * step))
                candidates.append(trial)
            found = self.sweep(f"{prefix}trim_{mirror}_", candidates, corners[:1])
            rows = [(trial[mirror]["output_w"], result[("tt", None)][1]["gain_100k"], result[("tt", None)][1]["iout"], names[0])
                    for trial, (result, names) in zip(candidates, found)]
            self.record.tables[f"{prefix}trim_{mirror}"] = rows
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
            results, names = self.evaluate(f"{prefix}solve{iteration}", trimmed, corners[:1])
            reached = results[("tt", None)][1]
            steps_taken.append((trimmed["m5_m6"]["output_w"], trimmed["m7_m8"]["output_w"], reached["gain_100k"], reached["iout"], names[0]))
        self.record.tables[f"{prefix}trim_steps"] = steps_taken
        # the grid neighbours of the solution, judged on both targets in units of their tolerances
        neighbours = []
        for step6 in (-1, 0, 1):
            for step8 in (-1, 0, 1):
                trial = copy.deepcopy(trimmed)
                trial["m5_m6"]["output_w"] = round(trimmed["m5_m6"]["output_w"] + 0.005 * step6, 3)
                trial["m7_m8"]["output_w"] = round(trimmed["m7_m8"]["output_w"] + 0.005 * step8, 3)
                neighbours.append(trial)
        found = self.sweep(f"{prefix}trimmed", neighbours, corners[:1])
        scored = []
        for trial, (result, names) in zip(neighbours, found):
            figures_trim = result[("tt", None)][1]
            score = trim_score(figures_trim)
            scored.append((score, trial["m5_m6"]["output_w"], trial["m7_m8"]["output_w"], trial, figures_trim, names[0]))
        scored.sort(key=lambda row: row[:3])
        _, _, _, best, figures_trim, name = scored[0]
        self.record.note(f"{prefix}gain_trimmed", figures_trim["gain_100k"], name)
        self.record.note(f"{prefix}iout_trimmed", figures_trim["iout"], name)
        self.record.tables[f"{prefix}trim_sensitivity"] = sensitivity
        return best

    def counts(self, sizes):
        """The width trim of each mirror turned into counts of input fingers at the unit width, then trimmed again.

        The cascodes' loss of gain makes M6 and M8 wider than M5 and M7. Fewer input fingers in place of wider output
        fingers carry the ratio with less gate capacitance at G5 and G7, and keep every finger of a mirror alike. The
        counts around the width ratios are run at tt, and the pair nearest a gain of 1 and no output current is trimmed.
        """
        self.record.tables["width_trim"] = {mirror: sizes[mirror]["output_w"] for mirror in ("m5_m6", "m7_m8")}
        estimate = {mirror: round(sizes[mirror]["fingers"] * sizes[mirror]["w"] / sizes[mirror]["output_w"])
                    for mirror in ("m5_m6", "m7_m8")}
        options = [(inputs5, inputs7) for inputs5 in range(estimate["m5_m6"] + count_steps[0], estimate["m5_m6"] + count_steps[1])
                   for inputs7 in range(estimate["m7_m8"] - 1, estimate["m7_m8"] + 2)]
        candidates = [counted(sizes, inputs5, inputs7) for inputs5, inputs7 in options]
        found = self.sweep("count", candidates, corners[:1])
        rows = []
        for option, trial, (result, names) in zip(options, candidates, found):
            figures_count = result[("tt", None)][1]
            score = trim_score(figures_count)
            rows.append({"counts": option, "gain": figures_count["gain_100k"], "iout": figures_count["iout"], "score": score,
                         "sizes": trial, "run": names[0]})
        self.record.tables["counts"] = rows
        best = min(rows, key=lambda row: (row["score"], row["counts"]))
        return self.trim(copy.deepcopy(best["sizes"]), prefix="count_")

    # bandwidth and start-up

    def startups(self, label, candidates):
        """The startup bench on each candidate at the start-up cases: the settling of the two current steps, and the
        peak and quiet time with 5 uA held on the input, as {(index, case): figures}."""
        measure = bench.measure_module(self.design.benches / "measure.py")
        runs, keys = [], []
        for index, sizes in enumerate(candidates):
            netlist = self.design.netlist(sizes)
            for corner in startup_cases:
                runs.append(bench.startup_run(f"{label}{index:02d}_startup_{corner.name}", netlist, corner,
                                              self.design.benches / "startup.sp"))
                keys.append((index, corner.name))

        def parse(run, folder, text):
            try:
                up = measure.current_settle(folder / "startup_up.txt")
                down = measure.current_settle(folder / "startup_down.txt")
                peak, quiet, held = measure.hold(folder)
            except measure.MeasureError as error:
                raise SizingError(f"{run.name}: {error}") from None
            return {"settle": max(up, down), "up": up, "down": down, "peak": peak, "quiet": quiet, "held": held,
                    "run": run.name}

        return dict(zip(keys, run_all(runs, self.work, parse)))

    def speed(self, sizes):
        """The attempts on bandwidth and start-up, each on the one before and trimmed again, until one meets both aims
        with the margins and the supply; with none, the last whose margins and supply hold."""
        attempts = speed_attempts(sizes)
        trimmed = [self.trim(trial, prefix=f"speed{index:02d}_") for index, (_, trial) in enumerate(attempts)]
        started = self.startups("speed", trimmed)
        rows = []
        for index, ((label, _), trial) in enumerate(zip(attempts, trimmed)):
            judged = self.judge(f"speed{index:02d}", trial)
            starts = {corner.name: started[(index, corner.name)] for corner in startup_cases}
            rows.append({"label": label, "sizes": trial, "startup": starts} | judged | speed_verdict(judged, starts))
        self.record.tables["speed"] = rows
        passing = [row for row in rows if row["passes"]]
        held = [row for row in rows if row["held_all"]]
        if not held:
            raise SizingError(f"none of the {len(rows)} attempts on bandwidth and start-up keeps the margins and the supply")
        chosen = passing[0] if passing else held[-1]
        self.record.tables["speed_kept"] = chosen
        return copy.deepcopy(chosen["sizes"])


def speed_attempts(sizes):
    """Each a change on the one before: the NMOS mirror and the PMOS cascode shortened, fewer fingers on the
    cascode-gate capacitors, then the taps doubled, which costs supply."""
    attempts = [("as trimmed", copy.deepcopy(sizes))]

    def step(label, change):
        trial = copy.deepcopy(attempts[-1][1])
        change(trial)
        attempts.append((label, trial))

    def shorten(trial):
        mirror = trial["m7_m8"]
        factor = shortest_mirror / mirror["l"]
        mirror.update({"l": shortest_mirror, "w": choices.snap(mirror["w"] * factor),
                       "output_w": choices.snap(mirror["output_w"] * factor)})

    # both taps at once: each adds its current to the diode node of the other mirror, and only equal additions
    # leave the output current where the trim put it (doubling the M7 tap alone drifted it by 1.5 uA)
    def taps(trial):
        for tap, cascode in (("m7", "m6_cascode"), ("m5", "m8_cascode")):
            trial["taps"][tap] *= 2
            trial[cascode]["units"]["replica"] *= 2

    def cascode(trial):
        trial["m6_cascode"]["l"] = shortest_mirror

    if sizes["m7_m8"]["l"] > shortest_mirror:
        step(f"M7, M8 at l = {shortest_mirror:g} um at their W/L", shorten)
    if sizes["m6_cascode"]["l"] > shortest_mirror:
        step(f"M6C at l = {shortest_mirror:g} um", cascode)
    for count in bypass_steps:
        step(f"MCP and MCN of {count} fingers", lambda trial, count=count: trial.update(bypass={"fingers": count}))
    step("two times both taps and both replicas", taps)
    return attempts


def speed_verdict(judged, starts):
    """Margins, supply and output current, then the two aims, of one attempt."""
    corner_names = [corner.name for corner in corners]
    held = min(min(margin.values()) for name, margin in judged["margins"].items() if name in corner_names)
    branch = min(min(margin[device] for device in output_branch) for margin in judged["margins"].values())
    supply = max(abs(judged["figures"][name]["idd"]) + abs(judged["figures"][name]["icm"]) for name in corner_names)
    bandwidth = min(judged["bandwidth"][name] for name in corner_names)
    startup = starts[startup_cases[0].name]["settle"]
    current = max(abs(value) for value in judged["iout"].values())
    held_all = (held >= choices.least_margin and branch >= choices.least_margin and supply <= speed_supply
                and current <= speed_current)
    return {"held": held, "branch": branch, "supply": supply, "least_bandwidth": bandwidth, "settle": startup,
            "current": current, "held_all": held_all,
            "passes": held_all and bandwidth >= speed_bandwidth and startup <= speed_startup}


def trim_score(figures):
    """Distance from a gain of 1 and no output current, each in units of its tolerance."""
    return abs(figures["gain_100k"] - trim_target_gain) / 0.001 + abs(figures["iout"]) / 0.1e-6


def counted(sizes, inputs5, inputs7):
    """Both mirrors at the unit width with the given input counts; each tap keeps its share of the input current."""
    trial = copy.deepcopy(sizes)
    for mirror, tap, inputs in (("m5_m6", "m5", inputs5), ("m7_m8", "m7", inputs7)):
        outputs = sizes[mirror]["fingers"]
        trial[mirror].update({"fingers": 1, "output_w": sizes[mirror]["w"], "ratio": (inputs, outputs)})
        trial["taps"][tap] = max(1, round(sizes["taps"][tap] * inputs / outputs))
    return trial


def cascode_sizes(sizes, length6, length8, replica, cascode6, cascode8, tap5, tap7):
    trial = copy.deepcopy(sizes)
    for group, length, count in (("m6_cascode", length6, cascode6), ("m8_cascode", length8, cascode8)):
        trial[group] = {"w": widest_finger, "l": length, "fingers": 1, "units": {"replica": replica, "cascode": count}}
    trial["taps"] = {"m5": tap5, "m7": tap7}
    return trial


def drift(currents):
    """The largest distance of the output current from its value at tt, which the trim zeroes."""
    return max(abs(value - currents["tt"]) for value in currents.values())


def cascode_verdict(judged):
    """Margins, drain voltage, output conductance and bandwidth of one cascode option against the step's limits."""
    corner_names = [corner.name for corner in corners]
    held = min(min(margin.values()) for name, margin in judged["margins"].items() if name in corner_names)
    branch = min(min(margin[device] for device in output_branch) for margin in judged["margins"].values())
    drain = min(min(abs(found[device]["vds"]) for device in ("M5", "M6", "M7", "M8")) for found in judged["devices"].values())
    conductance = max(judged["gout"][name] for name in corner_names)
    bandwidth = min(judged["bandwidth"][name] for name in corner_names)
    supply = max(abs(judged["figures"][name]["idd"]) + abs(judged["figures"][name]["icm"]) for name in corner_names)
    passes = (held >= choices.least_margin and branch >= choices.least_margin and drain >= least_drain
              and bandwidth >= cascode_bandwidth and supply <= supply_ceiling)
    return {"held": held, "branch": branch, "drain": drain, "conductance": conductance, "least_bandwidth": bandwidth,
            "supply": supply, "drift": drift(judged["iout"]), "passes": passes,
            "conductance_met": conductance <= output_conductance_limit}


def pick_cascode(rows):
    """Of the passing options, those within the output conductance limit if any are, then those that keep the output
    current within the aim of its value at tt, and of them the one with the most bandwidth; with none within the aim,
    the option of least drift."""
    passing = [row for row in rows if row["passes"]]
    if not passing:
        raise SizingError(f"none of the {len(rows)} cascode options keeps the margins, the drain voltage, "
                          f"{cascode_bandwidth / 1e6:g} MHz and the supply at every corner")
    passing = [row for row in passing if row["conductance_met"]] or passing
    within = [row for row in passing if row["drift"] <= current_aim]
    if within:
        return max(within, key=lambda row: (row["least_bandwidth"], -row["drift"]))
    return min(passing, key=lambda row: (row["drift"], -row["least_bandwidth"]))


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
        sizes = self.attempts(sizes)
        sizes = self.cascodes(sizes)
        sizes = self.trim(sizes)
        sizes = self.counts(sizes)
        sizes = self.speed(sizes)
        self.characterise(sizes)
        final = self.record.tables["final"]
        largest = max(final[corner.name][0][device]["gm"] / abs(final[corner.name][0][device]["id"])
                      for corner in corners for device in ("M6", "M8"))
        sizes["startup"] = {"gm_id": round(largest, 2), "cascode_band": cascode_band(final)}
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
        results, names = self.evaluate("final", sizes, final_cases)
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


def cascode_band(final):
    """Volts that a cascode gate may stray for 2 % of the output current: a gate moves its mirror device's drain about
    as far, so the band is 2 % of the current over the drain conductance of M6 or M8, the least over the corners."""
    bands = [0.02 * abs(final[corner.name][0][device]["id"]) / final[corner.name][0][device]["gds"]
             for corner in corners for device in ("M6", "M8")]
    return round(min(bands), 4)


# input counts tried about the width ratio's estimate, which falls short because a denser input needs more VSG
count_steps = (0, 12)
# the low supply with vcm at its foot, where the margins and branch currents are reported beside those at its top
low_supply_foot = tuple(Corner(f"{corner.name}_1v71_0v85", corner.process, corner.temp, vdd=1.71, vcm=0.85)
                        for corner in corners)
final_cases = corners + (low_supply,) + low_supply_crossings + high_supply_crossings + low_supply_foot
# remedies tried on the uncascoded mirrors: a label, the change to M5 and M6, and the mirror whose width zeroes the
# output current at tt
attempt_variants = (
    ("M5, M6 at l = 0.5 um", {}, "m5_m6"),
    ("M5, M6 at l = 1 um", {"l": 1.0}, "m5_m6"),
    ("M5, M6 at l = 1 um, half the fingers", {"l": 1.0, "fingers": 32}, "m5_m6"),
    ("M6 three units to four of M5", {"fingers": 16, "ratio": (4, 3)}, "m7_m8"),
)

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
