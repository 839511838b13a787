# TRUMA

TRUMA (typed reusable unit mirror arrays) is a Python library of analog layout primitives for sky130A, and the blocks built with it for a duty-cycled wake-up receiver: the class-AB baseband current amplifier and a current comparator. Each primitive is a frozen dataclass with checked fields. Its SPICE subcircuit, GDS cell and LEF macro are written from that one description, one file per cell, and the cell name follows from the fields, so equal descriptions give equal cells.

## Set-up and use

Two commands do all set-up on a fresh machine, from the root of a clone that sits beside `../shared`:

| Command | What it does |
|---|---|
| `make` | makes the virtual environment `.venv` and builds every layout, netlist and LEF from source into `build/gds`, `build/spice` and `build/lef` |
| `make check` | runs `signoff lock`, the tests, `signoff run signoff/primitives.toml`, and prints `signoff/pending` |

`.ci/run` installs what is missing and calls `make check`.

The machine must provide Python 3.11 with `venv`, and these tools on the path: ngspice, Magic, netgen, KLayout, xschem, OpenVAF and `signoff`, with sky130A under `$PDK_ROOT`. The Python packages that the statement of work names (klayout, numpy, scipy and pytest) are all served by PyPI and are installed into `.venv` by `make`.

## Sign-off

`signoff` is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which holds every row, cell and fault not built or not met yet. No release is cut while that list holds a row. The locked specification, corners and primitive grid in `signoff/*.limits.toml` are copies of the lock and are never edited.

## Primitives

| Primitive | Fields | Ports |
|---|---|---|
| `UnitTransistor` | device, w per finger, l, fingers, well | d g s b |
| `GuardRing` | kind (`substrate` or `nwell`), inner width and height, width, net | the ring's net |

The devices are `nfet_01v8`, `pfet_01v8`, `nfet_01v8_lvt` and `pfet_01v8_lvt` (L of at least 0.35 um), all with W of at least 0.42 um per finger. The unit transistor draws its fingers on shared diffusion with a contact row on every source and drain, strapped in li1 and met1 to a source rail below and a drain rail above. The gates are joined by a poly strap with a row of contacts under an li1 strap, which ends in a met1 gate pad at the left. The body is the guard ring: a P+ substrate ring for NMOS and an N+ ring in the n-well for PMOS, contacted along every side and strapped in li1 and met1. Every port is labelled on met1 in the top cell.

The layer map, the rule values and the device table are in `src/truma/tech/sky130.py`, and nothing else names a sky130 layer or rule value.

| View | Path |
|---|---|
| SPICE | `build/spice/CELL.spice`, kit devices by full name with `w` (total), `l`, `nf`, and `as`, `ad`, `ps` and `pd` from the drawn diffusion |
| GDS | `build/gds/CELL.gds` |
| LEF | `build/lef/CELL.lef`, CLASS BLOCK, one PIN per port on met1, OBS over li1 and the remaining metal |

`python -m truma.build [CELL ...]` builds some or all of the grid cells that exist so far.
