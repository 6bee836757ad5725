# mbalay

mbalay is a Python library of analog layout primitives for the SKY130 process,
and the blocks of a sensor readout chip are built from it. Each primitive is a
Python class that writes a SPICE subcircuit and the Magic Tcl that draws its
layout, from one set of parameters.

## Commands

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make` | installs the `mbalay` package into `.venv` and builds every layout and netlist into `build/` |
| `make test` | runs `make`, pytest, and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`make test` fails when any test fails or any `signoff run` ends in FAIL or ERROR.
It prints the wall time of each stage as it ends (`== time build: 32 s`) and the
total at the end. On two cores (`taskset -c 0,1 .ci/run` on a fresh clone with
an empty HOME) the whole run took 702 s (11.7 minutes) at commit 2abab56.

`make` creates a virtual environment in `.venv` inside the checkout and
installs the package there in editable mode, so that every clone imports its
own tree. The environment is made with `--system-site-packages`, because the
machine's KLayout 0.30 module reaches Python through a path file in the
interpreter's own site-packages. `make` stops with a message if `klayout.db`
0.30 cannot be imported from the environment. Run Python tools of the project
with `.venv/bin/python`.

`make mc` runs every specification row that CI judges over 30 mismatch samples
again over 300 samples at tt, and writes `doc/mc.rst` with both figures, the
limit and the worst sample. It reads the 30-sample figures from the last
`signoff run`, so run `make test` first. `ROWS="rx_match zcopy_mc"` limits it to
some rows and `JOBS=6` sets the cores. It is not part of CI, and a full run is
3 000 ngspice runs (ten benches of 300 samples).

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
