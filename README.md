# mbalay

mbalay is a Python library of analog layout primitives for the SKY130 process,
and the blocks of a sensor readout chip are built from it. Each primitive is a
Python class that writes a SPICE subcircuit and the Magic Tcl that draws its
layout, from one set of parameters.

## Commands

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make` | installs the `mbalay` package and builds every layout and netlist into `build/` |
| `make test` | runs `make`, pytest, and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`make test` fails when any test fails or any `signoff run` ends in FAIL or ERROR.

## Tools

The project needs the `chip` machine's tools on PATH: Magic 8.3, netgen,
ngspice, KLayout, Python 3.11, and `signoff`, the sign-off command of this
machine. The SKY130 kit must be installed as `$PDK_ROOT/sky130A` (by default
`/opt/pdk`).

`signoff run signoff/NAME.toml` judges what the build made: DRC, LVS,
extraction and every row of the specification after extraction. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending` with its reason, and the design is not
signed off.

## Layout

| Path | Contents |
|---|---|
| `mbalay/` | the library: `kit.py`, `magic.py`, `spice.py`, `build.py`, `primitives/`, `gmid/` (gm/ID tables and lookup), `cells/` (the CCCII(±) with its floorplan, and the MO-CCCA), `checks/` (ring and centroid checks), `study/` (the Rx and K studies) |
| `benches/` | ngspice testbenches |
| `signoff/` | configurations, the locked specification, `pending`; `*_crossings.toml` run once outside CI (`signoff run signoff/cccii_crossings.toml`) |
| `tests/` | pytest, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | user guide of the primitives, sizing for matching, the gm/ID tables, the CCCII(±) datasheet, the Rx and K studies, rules for the biquad benches, and the design review table |

`build/` holds everything that is made: `build/gds/`, `build/mag/CELL/`,
`build/spice/`, and one run folder for each cell in `build/run/`.
