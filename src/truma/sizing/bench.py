import importlib.util

from truma.sizing.ngspice import Run, SizingError, figures, lib_line

quantities_summed = ("id", "gm", "gmbs", "gds")
quantities_first = ("vdsat", "vds", "vgs", "vth")


def instance(netlist):
    """The amplifier instance, each port on a net of its own name, from the netlist's last subcircuit."""
    heads = [line.split() for line in netlist.splitlines() if line.lower().startswith(".subckt")]
    if not heads:
        raise SizingError("the amplifier netlist holds no subcircuit")
    name, *ports = heads[-1][1:]
    return f"Xamp {' '.join(ports)} {name}"


def header(title, corner, seed=None):
    # the seed must be an option of the deck; ngspice draws agauss from the process id otherwise
    return [
        title,
        lib_line(corner, seed is not None),
    ] + ([] if seed is None else [f".option seed={seed}"]) + [
        f".temp {corner.temp:g}",
        ".include amplifier.spice",
        f"Vdd vdd 0 {corner.vdd:g}",
        "Vss vss 0 0",
        f"Vcm vcm 0 {corner.vcm:g}",
        "Iref 0 iref 10u",
        "Cref iref 0 1p",
        "Vpd pd 0 0",
        "Vsense load out 0",
        "RL load rail 1k",
        f"Vrail rail 0 {corner.vcm:g}",
    ]


def operating_point(probes):
    """Control lines that echo each device's summed currents and conductances and its first finger's voltages."""
    lines = []
    for device, paths in probes.items():
        key = device.lower()
        for quantity in quantities_summed:
            lines.append(f"let {key}_{quantity} = 0")
            for path in paths:
                lines.append(f"let {key}_{quantity} = {key}_{quantity} + @m.xamp.{path}[{quantity}]")
            lines.append(f'echo "{device}.{quantity} = $&{key}_{quantity}"')
        for quantity in quantities_first:
            lines.append(f'echo "{device}.{quantity} = $&@m.xamp.{paths[0]}[{quantity}]"')
    lines += ['echo "iout = $&i(vsense)"', 'echo "vx = $&v(xamp.x)"', 'echo "idd = $&i(vdd)"', 'echo "icm = $&i(vcm)"']
    return lines


ac_lines = [
    "ac dec 40 1k 10G",
    "let gain_real = real(i(vsense))",
    "let gain_size = mag(i(vsense))",
    "let input_size = mag(v(in))",
    "let core_size = mag(v(xamp.x))",
    "meas ac gain_100k find gain_real at=100e3",
    "meas ac gain_reference find gain_size at=100e3",
    "let gain_corner = gain_reference / sqrt(2)",
    "meas ac f3db when gain_size=gain_corner fall=1",
    "meas ac rin_1meg find input_size at=1e6",
    "meas ac rcore_1meg find core_size at=1e6",
    'echo "gain_100k = $&gain_100k"',
    'echo "f3db = $&f3db"',
    'echo "rin_1meg = $&rin_1meg"',
    'echo "rcore_1meg = $&rcore_1meg"',
]
ac_figures = ("gain_100k", "f3db", "rin_1meg", "rcore_1meg", "gout")
# observation ports whose voltages each run echoes when the cell has them
observed = ("h", "g5", "g7", "pcascode", "ncascode")
# the rail of RL is stepped by this much about vcm for the output conductance
rail_step = 0.1


def conductance_lines(corner):
    """The output conductance from a step of RL's rail: the current change over the step, less RL, inverted."""
    low, high = corner.vcm - rail_step / 2, corner.vcm + rail_step / 2
    return [
        f"dc Vrail {low:g} {high:g} {rail_step:g}",
        f"let gout = 1 / ({rail_step:g} / (i(vsense)[1] - i(vsense)[0]) - 1k)",
        'echo "gout = $&gout"',
    ]


def amplifier_run(name, netlist, probes, corner, ac=True, seed=None):
    """Operating point, and the small-signal figures with an AC current of 1 into in."""
    cell = instance(netlist)
    lines = header(f"sizing run {name} at {corner.name}", corner, seed) + [cell]
    lines += ["Iin 0 in dc 0 ac 1", ".control", "set num_threads=1", "op"]
    lines += operating_point(probes)
    lines += [f'echo "v_{port} = $&v({port})"' for port in observed if port in cell.split()[1:-1]]
    if ac:
        lines += ac_lines + conductance_lines(corner)
    lines += [".endc", ".end"]
    return Run(name, "\n".join(lines) + "\n", {"amplifier.spice": netlist})


def point(run, text, probes, ac=True):
    """The devices' operating point as {device: {quantity: value}} and the bench figures."""
    required = [f"{device}.{quantity}" for device in probes for quantity in quantities_summed + quantities_first]
    required += ["iout", "vx", "idd", "icm"] + (list(ac_figures) if ac else [])
    found = figures(run.name, text, required)
    devices = {device: {quantity: found[f"{device}.{quantity}"] for quantity in quantities_summed + quantities_first}
               for device in probes}
    bench = {name: found[name] for name in required if "." not in name}
    bench.update({name: value for name, value in found.items() if name.startswith("v_")})
    for name in ("f3db", "rin_1meg", "rcore_1meg", "gout"):
        if name in bench and not bench[name] > 0:
            raise SizingError(f"{run.name}: {name} = {bench[name]!r} is not positive")
    return devices, bench


def margins(devices, switching):
    """VDS minus VDSAT by magnitude of every device that is meant to saturate, which the switching ones are not."""
    return {device: abs(values["vds"]) - abs(values["vdsat"]) for device, values in devices.items() if device not in switching}


def sweep_run(name, netlist, probes, corner, low, high, step):
    """A DC sweep of the input current, saving each device's first-finger voltages."""
    return terminal_run(name, netlist, probes, corner, "Iin 0 in dc 0", [f"dc Iin {low:g} {high:g} {step:g}"], "sweep.txt")


def ramp_run(name, netlist, probes, corner, top, duration):
    """The input current ramped slowly from 0 to top, saving what the DC sweep saves, for a second look at the limit."""
    return terminal_run(name, netlist, probes, corner, f"Iin 0 in pwl(0 0 {duration:g} {top:g})",
                        [f"tran {duration / 2000:g} {duration:g}", f"let i_in = time * {top / duration:g}"], "ramp.txt", "i_in")


def terminal_run(name, netlist, probes, corner, source, analysis, output, scale=""):
    lines = header(f"sizing {name} at {corner.name}", corner) + [instance(netlist), source]
    vectors = {f"{device.lower()}_{quantity}": f"@m.xamp.{paths[0]}[{quantity}]"
               for device, paths in probes.items() for quantity in ("vds", "vdsat", "vgs", "vbs")}
    lines.append(".save " + " ".join(vectors.values()))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"] + analysis
    lines += [f"let {vector} = {path}" for vector, path in vectors.items()]
    lines += [f"wrdata {output} {scale} {' '.join(vectors)}".replace("  ", " "), ".endc", ".end"]
    return Run(name, "\n".join(lines) + "\n", {"amplifier.spice": netlist}), list(vectors)


def startup_run(name, netlist, corner, deck_path):
    """The startup bench deck as the sign-off runs it, on the schematic: models, temperature, vdd and vcm_level."""
    deck = deck_path.read_text().splitlines()
    default = ".param vcm_level=0.9"
    if default not in deck:
        raise SizingError(f"{deck_path}: no line {default!r}")
    body = [f".param vcm_level={corner.vcm:g}" if line == default else line for line in deck[1:]]
    lines = [deck[0], lib_line(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ".include amplifier.spice"]
    return Run(name, "\n".join(lines + body) + "\n", {"amplifier.spice": netlist})


def measure_module(path):
    """The benches' own measurement script, loaded as a module."""
    if not path.is_file():
        raise SizingError(f"{path}: no such file")
    spec = importlib.util.spec_from_file_location("measure", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
