# TRUMA

TRUMA (typed reusable unit mirror arrays) is a Python library of analog layout primitives for sky130A, and the blocks built with it for a duty-cycled wake-up receiver: the class-AB baseband current amplifier and a current comparator, signed off together as the receiver's front end. Each primitive is a frozen dataclass with checked fields. Its SPICE subcircuit, GDS cell and LEF macro are written from that one description, one file per cell, and the cell name follows from the fields, so equal descriptions give equal cells.

## Set-up and use

Two commands do all set-up on a fresh machine, from the root of a clone that sits beside `../shared`:

| Command | What it does |
|---|---|
| `make` | makes the virtual environment `.venv` and builds every layout, netlist and LEF from source into `build/gds`, `build/spice` and `build/lef` |
| `make check` | runs `signoff lock`, the guard-ring check on every built cell, `signoff run signoff/primitives.toml`, `signoff/amplifier.toml`, `signoff/comparator.toml` and `signoff/receiver.toml`, and then the tests, since the model's tracking test reads the amplifier's sign-off, and prints `signoff/pending` |

`.ci/run` installs what is missing and calls `make check`.

The machine must provide Python 3.11 with `venv`, and these tools on the path: ngspice, Magic, netgen, KLayout, xschem, OpenVAF and `signoff`, with sky130A under `$PDK_ROOT`. The Python packages that the statement of work names (klayout, numpy, scipy and pytest) are all served by PyPI and are installed into `.venv` by `make`.

## Sign-off

`signoff` is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. Every configuration that simulates sets `options = "klu"` under `[spice]`, because the default solver of ngspice takes minutes over the wire resistors of an extracted block. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which holds every row, cell and fault not built or not met yet. No release is cut while that list holds a row. The locked specification, corners and primitive grid in `signoff/*.limits.toml` are copies of the lock and are never edited.

## Primitives

| Primitive | Fields | Ports |
|---|---|---|
| `UnitTransistor` | device, w per finger, l, fingers, well (`substrate`, `nwell` or `isolated`) | d g s b, and nwell when isolated |
| `Mirror` | unit, ratio (input units to output units), output finger width, dummies per end | in out s b |
| `CommonCentroidPair` | one-finger unit, fingers per device in each row | da ga sa db gb sb b |
| `UnitArray` | unit, pattern (rows of device letters, `D` for a dummy finger) | d, g and s for each letter, b |
| `GuardRing` | kind (`substrate`, `nwell` or `deep_nwell`), inner width and height, width, net, well net | the ring's net, and the n-well ring's net for `deep_nwell` |

The devices are `nfet_01v8`, `pfet_01v8`, `nfet_01v8_lvt` and `pfet_01v8_lvt` (L of at least 0.35 um), all with W of at least 0.42 um per finger. Every transistor primitive is drawn by one row generator (`src/truma/primitives/row.py`). Fingers of one net pair share diffusion, and the diffusion breaks where the nets of neighbours differ. Every source and drain has a contact row strapped in li1 and a met1 strip; drains run up and sources down to horizontal buses. Gates are joined by a contacted poly strap and rise in met1 to their bus; dummy gates are contacted below the diffusion and tied to their rail.

| Primitive | Drawing |
|---|---|
| `UnitTransistor` | one row; gate bus in met2, drain and source buses in met1 |
| `Mirror` | one row, input and output fingers interdigitated in pairs about one centroid, dummy fingers at both ends on the source rail, the input drain tied to the gate bus |
| `CommonCentroidPair` | two rows `D A B D` and `D B A D`, each device with its fingers in both rows |
| `UnitArray` | one row per pattern row, each letter one unit of the unit's fingers, each `D` one dummy finger on `b`; all buses in met2, joined across rows by met1 trunks at the sides, and the `b` buses dropped onto the ring |

The body is the guard ring: a P+ substrate ring for NMOS, an N+ ring in the n-well for PMOS, and for an `isolated` NMOS a P+ ring on its p-well inside an N+ ring on the n-well that closes the deep n-well. Each ring is contacted along every side and strapped in li1 and met1. Every port is labelled on metal in the top cell.

The layer map, the rule values and the device table are in `src/truma/tech/sky130.py`, and nothing else names a sky130 layer or rule value.

| View | Path |
|---|---|
| SPICE | `build/spice/CELL.spice`, one kit device a finger by full name, with the finger's `w`, `l`, `nf=1`, and `as`, `ad`, `ps` and `pd` from the drawn diffusion shared evenly among the device's fingers |
| GDS | `build/gds/CELL.gds` |
| LEF | `build/lef/CELL.lef`, CLASS BLOCK, one PIN per port on its metal, OBS over li1 and the remaining metal. `vdd` is USE POWER and `vss` USE GROUND, both INOUT, and every other pin USE SIGNAL, INOUT in a primitive and with the direction of the block's pin table in a block (a probe pin is OUTPUT) |

`python -m truma.build [CELL ...]` builds some or all of the 145 grid cells and the 31 regression cells. The regression cells (`regression()` in `src/truma/grid.py`) are drawn off the grid: lengths that are odd multiples of 5 nm, one finger at the least length, an array of 8 um channels, other output finger widths, three to five device letters in several rows, isolated wells, two dummies an end, and rings of other sizes, widths and nets. `signoff/primitives.toml` lists them as `[[cell]]` entries, so they are judged with the grid.

A cell name follows from every field that differs from its default. A mirror with more than one dummy an end carries `_dummiesN`, and a ring other than the default 2 by 2 um, 0.29 um wide ring on `b` carries `innerWxH`, `widthW`, `netNET` and `wellNET` parts, so a ring's nets must be letters and digits only.

`make trim` runs the bench of the Mirror trim study: the 1:1 nf4 mirror of each LVT device over output finger widths of 1.80 to 2.00 um at tt, ss_cold and ff_hot, simulated from the schematic view under the kit's ngspice start-up file.

## Amplifier

`truma_amplifier` is the class-AB current amplifier of the reference paper with power-down and start-up. Its datasheet is [doc/datasheet.rst](doc/datasheet.rst). `make` writes its schematic netlist, `build/spice/truma_amplifier.spice`, from the description, and `designs/amplifier/layout.py` draws its GDS and LEF (`build/gds`, `build/lef`) from the same description. The LEF is also committed as `lef/truma_amplifier.lef`, which `signoff` holds equal to the build.

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V and ground |
| `iref` | input | 10 uA into the pin, open in power-down |
| `vcm` | input | 0.9 V reference for Y |
| `pd` | input | power-down, active high |
| `in` | input | signal current into the pin |
| `out` | output | signal current into the pin, RL = 1 kOhm to `vcm_level` in the benches |
| `h`, `g5`, `g7` | probe | the header output and the gates of the output mirrors, for the `startup` bench |
| `pcascode`, `ncascode` | probe | the gates of the output cascodes, for the `startup` bench |

The output mirrors carry a cascode on M6 and on M8. Each cascode gate is set by a replica diode of the cascode that stands on the diode node of its mirror (G5 or G7), so M6 runs at the drain voltage of M5 and M8 at that of M7 at every corner, supply and `vcm`. Taps of M7 and M5 feed the two replicas, and a MOS capacitor holds each cascode gate at high frequency (MCP and MCN, four fingers of 20 um2, about 0.7 pF, a number that the sizing sets). A user leaves the probe pins open.

In power-down the header cuts H from `vdd`, transmission gates tie G5 and `pcascode` to H, and switches tie G7, `ncascode` and the reference gate to `vss`, G1, G3 and X to `vcm`, and the PMOS reference gate to `vdd`. The input switch opens, so `in` may sit anywhere from 0 to 1.8 V, and a foot switch opens the drain of M3, which would otherwise leak from X into G7 at ff and 85 C. The reference switch MRS (`nfet_01v8_lvt`, two fingers of 2/0.5 um) opens `iref` from the diode M12, so a reference that goes on driving the pin carries no current, and the pin rises to the compliance of that reference. At the release the charge of the pin and its load flows into M12 first, which shortens the start-up: on the schematic at ss_cold with 1.71 V and 0.95 V on `vcm`, `t_settle` is 344, 301 and 241 ns with 0.1, 1 and 3 pF on the pin (the `startup` bench on commit `382df75`, with its pin capacitor changed). While `pd` is low, the start-up injector feeds the reference diode from `vdd` as long as the PMOS reference gate lies above the diode, which it does only before M10 conducts.

| Bench | Figures |
|---|---|
| `ac` | `gain_100k`, the real part of the current into `out` over the current into `in`; `rin_1meg`; `f3db` (MHz); `rout` (kOhm); the gain and input impedance against frequency are written for the datasheet |
| `supply` | `idd_on` (uA), the sum of the `vdd`, `vcm` and `in` currents, and `idd_pd` (nA) with `in` held at 0, 0.9 and 1.8 V, which adds the `iref` pin current; each current is also printed apart. `iref` is fed by a PMOS mirror (two `pfet_01v8`, w = 4 um, l = 2 um) on a supply of its own, which goes on driving the pin in power-down |
| `startup` | `t_settle` (ns) three times: VSG6 and VGS8 within 0.02/(gm/ID) and both cascode gates within the sizing's `cascode_band` with no input, and the output current within 2 % with +20 and -20 uA stepped on at the release; then, with 5 uA held into `in` through power-down from a bench PMOS mirror that stops at `vdd`, `peak_5u` (uA), the greatest output current after the release, `t_quiet` (ns), the last time after the release with more than 9 uA into `out` (0 when never), and `iin_5u` (uA), the held current, a mean over the last 200 ns. `iref` is fed by a bench PMOS mirror as in the `supply` bench, here from `vdd` |
| `thd` | `thd` (%) at 10 kHz and 20 uA peak, over five periods after one |
| `offset` | `iout` (uA) with no input |
| `speed` | `peak_ua`, over 100 us of transient with 10 kHz and 20 uA peak into `in`, for timing the model against the extracted netlist; no row reads it |
| `output` | `iout_idle` and `iout_20u` (uA), the current into `out` held at `vcm_level` with no input and with 20 uA into `in`, and sweeps of `out` from 0 to 1.8 V for the datasheet; no row reads it |

The layout stacks the groups' primitives, each in its own guard ring, right-aligned on a routing channel: the output branch at the top, then the upper bias and M1 and M2 in their isolated well, the input switch and the X clamp, M3 and M4 with the foot switch, the lower mirror, and the reference and power-down logic at the bottom. Every pin of a primitive runs in met2 to a met3 trunk of its net in the channel, and each port's trunk rises to a labelled met3 pin at the top edge. The supplies are routed as the other nets are, in met3 trunks to the rings and rails of each primitive.

The benches lie in `designs/amplifier/benches/`, and `measure.py` there computes `thd` and `t_settle` from the waveforms the decks write. Every bench drives `vcm` and the return of RL from `.param vcm_level=0.9`, which a row's `at` or `signoff sim --at vcm_level=0.95` overrides, and `iref` from `.param iref_level=10u`, through an ideal source in the benches that stay powered up and through a PMOS mirror in `supply` and `startup`, since the amplifier opens `iref` in power-down. `make reference` (outside CI, on a committed tree) runs the binding rows at the three corners with `iref` from 8 to 12 uA and writes the range over which they hold into the sizing document. `signoff run signoff/amplifier.toml` judges every row on the netlist that Magic extracts with wire resistance and capacitance, at the three corners. `make removal` (outside CI) prints `idd_pd` at ff_hot with each power-down switch removed in turn and with `in` left open.

`make crossings BLOCK=amplifier` (outside CI) runs the `ac`, `supply`, `offset` and `startup` benches with `signoff sim` on the extracted netlist at the three corners and at the crossings that the specification allows, each at 1.71, 1.8 and 1.89 V and with `vcm_level` at 0.85, 0.9 and 0.95 V, and writes the amplifier's tables in `doc/crossings.rst`: the worst value of every row and the case that made it. It runs only on a committed tree, and the tables name the commit. The cases come from the table `designs/amplifier/crossings.toml`; the study itself is `truma.crossings`, so another block adds a table and no code.

| Case | Process | Temperature (C) | Wiring |
|---|---|---|---|
| `tt`, `ss_cold`, `ff_hot` | tt, ss, ff | 27, -40, 85 | as extracted |
| `ss_hot`, `ff_cold` | ss, ff | 85, -40 | as extracted |
| `ss_cold_high_rc`, `ff_hot_low_rc` | ss, ff | -40, 85 | the corner's own R and C |
| `ss_cold_low_rc`, `ff_hot_high_rc` | ss, ff | -40, 85 | R and C against the process |

A corner's `res` and `cap` select only the kit's resistor and capacitor models, and the extracted wire R and C are the same at every corner. The last four cases therefore run on copies of Magic's extraction whose wire resistors are scaled by the kit's OpenRCX min or max sheet resistance over nom (li1 sets both factors, 0.72 and 1.33). The kit's rules give one capacitance at min, nom and max, so the wire capacitance stays as extracted.

### Datasheet

`make datasheet` writes `doc/datasheet.rst` and its plots in `doc/datasheet/` from the last `signoff run signoff/amplifier.toml`: `spec/values.csv`, `spec/table.md` and `report.json` under `build/signoff/amplifier`. It runs the `output` bench itself (`signoff sim`, the three corners), since no row reads that bench and `signoff run` leaves it out. It refuses a run whose hashed inputs differ from the files of the tree and design sources with uncommitted changes, and it names the last commit that changed them. Run it after a sign-off of a committed design:

```
signoff run signoff/amplifier.toml
make datasheet
```

### Behavioural model

`designs/amplifier/model/truma_amplifier.va` is a Verilog-A model of the amplifier for long system runs: input resistance, the gain with two equal poles that give the bandwidth, output resistance and quiescent output current, the supply currents on and in power-down, the start-up time after `pd` falls, and the input and reference switches, which leave `in` and `iref` open in power-down. It holds for `out` near `vcm`. Its parameters for each corner lie in `designs/amplifier/model/truma_amplifier.spice`, a subcircuit with the cell's ports that `designs/amplifier/model/parameters.py` writes from the last sign-off; `.param model_corner` picks the corner (0 tt, 1 ss_cold, 2 ff_hot).

| Command | What it does |
|---|---|
| `make model` | compiles the model with `openvaf` into `build/model/truma_amplifier.osdi`, runs the `ac`, `supply`, `startup` and `offset` benches on it with `signoff sim signoff/model.toml`, and holds gain, input resistance, bandwidth, supply currents and start-up within 5 % and the output current within 1 uA of the last amplifier sign-off at the three corners |
| `make model_parameters` | after `signoff run signoff/amplifier.toml` on a committed design: the model's parameters from that run |
| `make model_speed` | on a committed design: the `speed` bench, 100 us of transient at tt, timed on the extracted netlist and on the model, into `designs/amplifier/model/speed.csv` |

In ngspice, load the compiled model with `pre_osdi build/model/truma_amplifier.osdi` in the control block, set `.param model_corner=0` and include `designs/amplifier/model/truma_amplifier.spice` in place of the transistor netlist. `tests/test_model.py` compiles it, runs `make model`'s benches and holds them to the sign-off that `make check` has just run.

### Symbol

`designs/amplifier/xschem/truma_amplifier.sym` places the amplifier in an xschem schematic: supplies top and bottom, inputs left, `out` right and the probe pins in a group below it. Its netlist line is `x1 vdd vss iref vcm pd in out h g5 g7 pcascode ncascode truma_amplifier`, the port order of the SPICE view. To place it, add the folder to the library path in your `xschemrc`, insert the symbol, and include the netlist in a code block:

```
append XSCHEM_LIBRARY_PATH :/path/to/truma/designs/amplifier/xschem
```

```
.include /path/to/truma/build/spice/truma_amplifier.spice
```

`designs/amplifier/xschem/tb_ac.sch` is the `ac` bench drawn in xschem from its own sources, meter and resistor, with the kit's corner block at tt and the `ac` deck's control block. It includes the netlist from `build/spice`, so run `make` first, then netlist and run it:

```
cd designs/amplifier/xschem
xschem -n -s -q -x -r --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc -o /tmp/tb --netlist_filename tb_ac.spice tb_ac.sch
cd /tmp/tb && ngspice -b tb_ac.spice
```

`designs/amplifier/xschem/views.py` types out the symbol and the testbench from the description's ports and the `ac` deck; change it, not its output. `tests/test_xschem.py` netlists the testbench with xschem and holds its gain, input resistance and bandwidth at tt within 1 % of the `ac` bench's on the same schematic netlist.

## Comparator

`truma_comparator` makes the receiver's wake decision: it compares the current that the amplifier draws out of `in` with the threshold into `ith`, holds `in` at `vcm` by a local loop, and drives `wake`. Its design, sizes, operating points, loops, blanking and supply are in [doc/comparator.rst](doc/comparator.rst). `make` writes its schematic netlist, `build/spice/truma_comparator.spice`, from `designs/comparator/comparator.py`, and `designs/comparator/layout.py` draws its GDS and LEF from the same description; `make comparator` writes those alone. The layout stacks the groups' primitives as the amplifier's does, with the routing channel turned to the left, so that `in` takes the outermost trunk and faces the amplifier's `out` when the comparator sits to its right. The LEF is committed as `lef/truma_comparator.lef`. `signoff run signoff/comparator.toml` judges every row on the netlist that Magic extracts with wire resistance and capacitance.

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V and ground |
| `iref` | input | bias reference, 10 uA into the pin, open in power-down |
| `vcm` | input | 0.9 V reference for the input node, shared with the amplifier |
| `ith` | input | threshold current, 10 uA into the pin, open in power-down |
| `in` | input | signal current, positive out of the pin, from the amplifier's `out` |
| `pd` | input | power-down, active high; `wake` stays low while it is high and for the blanking time after it falls |
| `wake` | output | high while the current drawn from `in` exceeds the threshold |

| Bench | Figures |
|---|---|
| `trip` | the current drawn out of `in` ramped from 0 to 40 uA and back over 200 us: `rise` and `fall` (uA) where `wake` passes 0.9 V, `hysteresis`, `vin_min` and `vin_max` (V), and `vin_trip`, `in` less `vcm` at the rising trip (mV) |
| `delay` | 0 to 20 uA and back with 1 ns edges after the blanking: `t_delay` (ns) for both edges |
| `supply` | `idd_on` (uA) and `idd_pd` (nA) with `in` held at 0, 0.9 and 1.8 V, each the sum of the `vdd`, `vcm` and `in` currents, and `wake_pd`. `iref` and `ith` are fed by PMOS mirrors on a supply of their own, which go on driving the pins in power-down, and the pin currents are printed beside `idd_pd` (`iref_pd`, `ith_pd`) |
| `blanking` | `blanking` (ns), from the release with 20 uA drawn until `wake` passes 0.9 V, and `wake_down` (V), the highest `wake` from the rise of `pd` to the release with nothing drawn; the project's rows `blanking_time` (650 to 900 ns) and `wake_power_down` (at most 0.18 V) judge them |

In `trip` and `delay`, `in` carries `.param load_c`, the largest output capacitance of the extracted amplifier over the three corners. `make load` (outside CI) extracts the amplifier, measures its output resistance and capacitance with an AC run at each corner, checks the capacitance at tt against a step through a resistor, writes `designs/comparator/load.csv` and sets `load_c` in both decks. `make characterise` (outside CI, on a committed tree) runs the operating points at 0, 20 and 40 uA drawn, the return ratios of the input loop and the sense loop with the amplifier's load on `in`, the `blanking` bench and the supply branches at the three corners, and writes their tables into `doc/comparator.rst`. `make crossings BLOCK=comparator` runs the `trip`, `delay`, `supply` and `blanking` benches on the extracted netlist at the crossings of `designs/comparator/crossings.toml`, scaled wiring among them.

Its datasheet is [doc/comparator_datasheet.rst](doc/comparator_datasheet.rst), which `make comparator_datasheet` writes after `signoff run signoff/comparator.toml` on a committed design, with a plot of `wake` and `in` against the drawn current from the `trip` bench. `designs/comparator/xschem/views.py` writes its xschem symbol, `truma_comparator.sym`, and a testbench of the `supply` bench, `tb_supply.sch`, with the same code as the amplifier's (`src/truma/views/xschem.py`); the symbol is placed as the amplifier's is.

## Receiver front end

The amplifier's `out` drives the comparator's `in`: the amplifier sinks the amplified detector current into `out`, which draws it out of the comparator's `in`, and `wake` rises once it passes the threshold. `signoff run signoff/receiver.toml` judges the locked receiver rows on both blocks' extracted netlists together, with wire capacitance alone (`parasitics = "c"`), since the receiver's 76 us of transient a corner would take minutes a microsecond over the amplifier's wire resistors; each block's own configuration judges its rows with wire resistance. The bench is `designs/receiver/benches/receiver.sp`.

| Net | Amplifier pin | Comparator pin | In the bench |
|---|---|---|---|
| `vdd`, `vss` | `vdd`, `vss` | `vdd`, `vss` | supply and ground |
| `vcm` | `vcm` | `vcm` | one source at `vcm_level`, 0.9 V |
| `pd` | `pd` | `pd` | one power-down source |
| `out` | `out` | `in` | the joined signal node |
| `in` | `in` | | the detector current, from a bench PMOS mirror (two `pfet_01v8`, w = 2 um, l = 2 um) that stops at `vdd` |
| `iref_amplifier`, `iref_comparator`, `ith` | `iref` | `iref`, `ith` | 10 uA from a bench PMOS mirror of its own (two `pfet_01v8`, w = 4 um, l = 2 um) that stops at `vdd`, and 1 pF on each |
| `wake` | | `wake` | 20 fF |

`pd` must be held high while `vdd` ramps up and released once `vdd` is within range. With `pd` low during the ramp, `wake` can pulse high. `pd` must be held high for at least 2 us, as in the `false_wake` runs. A shorter pulse can end the blanking early and pulse `wake` high.

| Run | Figure |
|---|---|
| `pd` cycled three times, 2 us high and 5 us low, no input | `false_wakes`, the rises of `wake` above 0.9 V over the saved points (at most 2 ns apart) |
| the same with 5 uA held into `in` throughout | `false_wakes_5u` |
| released at 2 us, 20 uA stepped on 1 us later | `wake_high`, `wake` at 4.5 us, 2.5 us after the release (V) |
| released at 2 us, 5 uA stepped on 1 us later | `wake_low`, the highest `wake` from the step to 6 us (V) |
| released at 2 us, 20 uA stepped on 3 us later | `t_wake`, from the middle of the 1 ns step to `wake` passing 0.9 V (ns) |
| released at 2 us, 0 to 20 uA ramped from 3 to 23 us | `threshold`, the current into `in` at which `wake` passes 0.9 V (uA) |

| Row | Limit | tt | ss_cold | ff_hot | 45 crossings, worst |
|---|---|---|---|---|---|
| `false_wake` (pulses) | 0 | 0 | 0 | 0 | 0 |
| `false_wake_small_input` (pulses) | 0 | 0 | 0 | 0 | 0 |
| `wake_high` (V) | at least 1.62 | 1.80 | 1.80 | 1.80 | 1.71 (ff_hot, 1.71 V, 0.9 V) |
| `wake_low` (uV) | at most 180,000 | 8.2 | 7.6 | 7.8 | 12.0 (ff_hot, 1.89 V, 0.85 V) |
| `wake_delay` (ns) | at most 200 | 70.9 | 67.1 | 81.7 | 86.7 (ff_hot, 1.89 V, 0.85 V) |
| `wake_threshold` (uA) | 7.5 to 12.5 | 10.45 | 9.52 | 11.87 | 9.20 (ss_cold, 1.71 V, 0.95 V) to 12.27 (ff_hot, 1.89 V, 0.85 V) |

The corners are those of `signoff run signoff/receiver.toml` on commit `3e988e8` (SIGNOFF OPEN on the four receiver rows whose benches or figures are not built yet, the fault `blanking_removed` caught with 3 false wakes a run), and the crossings those of `make crossings BLOCK=receiver` on commit `cb29441`, the same design. `make receiver_rc` (outside CI) runs the bench with wire resistance as well: 10.49, 9.52 and 11.99 uA of threshold at tt, ss_cold and ff_hot, 71.7, 69.2 and 83.3 ns of `t_wake` and at most 1.4 mV of `wake_low`, with no false wake, on commit `b27ca11`, the same design. Over 40 mismatch samples of both blocks at tt the threshold has a standard deviation of 2.33 uA and 11 samples fall outside 7.5 to 12.5 uA, since the amplifier's offset mismatch passes into it; this is listed in `signoff/pending`.

`make crossings BLOCK=receiver` runs the bench at the crossings of `designs/receiver/crossings.toml` and draws `threshold` over 40 mismatch samples of both blocks at tt, which the sign-off leaves out for time; both are in [doc/crossings.rst](doc/crossings.rst), Receiver. Both datasheets carry a receiver section, written from the receiver's sign-off run by `make datasheet` and `make comparator_datasheet`.

## Amplifier sizing

`make sizing` sizes the core of the amplifier by the method of the reference paper, section 3, with ngspice and the kit's LVT devices, and writes `designs/amplifier/sizes.toml`, `doc/sizing.rst` and its plot `doc/sizing_curves.svg`. The amplifier description, `designs/amplifier/amplifier.py`, builds `truma_amplifier` from those sizes, one primitive a device group, and writes its subcircuit from the primitives' own SPICE views (`python designs/amplifier/amplifier.py [PATH]`).

| Step | Code | Result |
|---|---|---|
| 1 | `truma.sizing.curves` | gm/W, ID/W, Vth and gmb/gm against VGS of one 2 um unit finger of each LVT device at VDS = 0.9 V, VSB = 0, tt |
| 2, 3 | `Sizing.input_point` | Veff at 10 % of VDD, F from gmb/gm, gm = 1/(F Ri) for the target Ri |
| 4 | `first_sizes`, `bias_current`, `bias`, `equalise` | W1, ID and W3; bias units for the current that M1 carries; the bias widths for 50 mV of margin; W3 swept for gm3 = gm1 |
| 5 | `output_mirrors` | M5 to M8 raised for 50 mV of margin at every corner and 140 MHz on the schematic, until 40 samples give 3 sigma of at most 4.5 uA, or else the pair with the least sigma |
| switch | `switch` | for l = 0.35 and 0.5 um, the narrowest input switch for 875 Ohm at every corner, at ss, -40 C and 1.71 V, and at 1.71 V with 0.95 V on `vcm` at tt, ss and ff at -40 and 85 C, with 125 MHz at the corners; of those the one with the most bandwidth |
| output current | `attempts` | the uncascoded mirrors as sized, at l = 1 um, at l = 1 um on half the fingers, and with M6 trimmed by finger count, each zeroed at tt and run at the corners and at 1.71 V with 0.95 V and 1.89 V with 0.85 V on `vcm` |
| cascodes | `cascodes` | cascode lengths, replica fingers and taps for 50 mV of margin, 0.2 V on M5 to M8, 125 MHz and 230 uA at the corners; of those, the ones within 3.5 uS of output conductance, then within 1 uA of drift, and of them the one with the most bandwidth |
| 6 | `trim`, `counts` | M6 and M8 output finger widths for a gain of 1.00 and no output current at tt; the ratios then turned into counts of input fingers at the unit width, and the widths trimmed again |
| speed | `speed` | attempts, each on the one before and trimmed again: M7 and M8 at l = 0.5 um, M6C at l = 0.5 um, MCP and MCN of 4 and of 3 fingers, then both taps and both replicas doubled; the first that gives 138.5 MHz at the corners and 342 ns of start-up at ss_cold on the schematic (110 MHz and 375 ns after extraction) with the margins, 247.5 uA of supply and 1.5 uA of output current is kept |

Every ngspice run has one thread and a folder of its own under `build/sizing`, and runs go side by side, one process each. A missing, empty or garbled output stops the sizing with the name of the run.

## Guard-ring check

`python -m truma.checks.rings GDS [CELL]` judges the guard rings of one cell, the top cell by default; `make rings` runs it on every built cell. Every connected tap region of one implant is a ring candidate: P+ tap is a `substrate` ring, or a `deep_nwell` ring inside deep n-well, and N+ tap an `nwell` ring.

| Finding | When |
|---|---|
| `open` | a candidate has no hole; the two ends of the gap are given in um |
| `missing` | device diffusion lies in no hole of a ring of its kind: `substrate` for NMOS, `nwell` for PMOS, and both `deep_nwell` and `nwell` for NMOS in deep n-well |
| `untapped` | a part of a ring lies farther than 5 um along the ring from a contact strapped through li1 and mcon to a labelled met1 net, where met1 counts as labelled when it carries a label or reaches a labelled met2 or met3 shape through via and via2; one finding for each such stretch, at its farthest point |

The distance along a ring is measured inside its tap on a 20 nm raster with eight neighbours. The check exits 1 on any finding, and 2 on a missing or unreadable file, a cell that is not in the file, a file with several top cells and no cell named, and a cell with no tap and no diffusion.
