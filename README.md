# laidgauss

laidgauss sizes, draws and signs off a two-quadrant current-mode Gaussian function cell on SKY130 (sky130A). The cell is built from a current squarer, a weak-inversion mirror with linear-region source degeneration and pseudo-floating-gate devices that set the width. This release carries the first block, the squarer, from its design file through netlist, layout, DRC, LVS, extraction and its transfer, step and loop-gain benches.

## Use

    make         # netlists, layouts, the simulated netlist and `signoff run signoff/gauss.toml`
    make test    # the tool's own tests

Both commands install the Python packages that the tool imports (numpy, scipy, jinja2, gdstk, pytest) on first use. The tool needs Python 3.11, ngspice, Magic, Netgen, KLayout and the sky130A kit under `$PDK_ROOT`.

The project also needs `signoff`, the machine's sign-off command. It runs the kit's DRC, LVS, Magic extraction and every bench of `signoff/gauss.toml` at each corner of the specification, on Magic's extraction less the dummy devices, which `make simulated` writes to `build/simulated/` and signoff matches against the schematic. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Layout of the repository

| path | content |
|---|---|
| `design/CELL.toml` | device sizes, the placement rows, the capacitor bay (`[layout] caps`) and the order of the channel tracks (`[layout] tracks`), read by the netlist template and the layout generator |
| `templates/CELL.spice.j2` | jinja2 netlist, rendered to `build/cells/CELL.spice` (the LVS schematic) |
| `laidgauss/` | the tool: design files, netlists, the gdstk layout generator in `laidgauss/layout/` |
| `benches/` | ngspice decks that signoff runs, and the loop table of the loop-gain bench |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `doc/` | the squarer's description and the project's design review |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/`, mutants of the benches in `tests/mutants/` |
| `studies/` | scripts of the studies that the documents quote |

## Commands

| command | does |
|---|---|
| `python3 -m laidgauss netlist design/squarer.toml` | renders `templates/squarer.spice.j2` into `build/cells/squarer.spice` |
| `python3 -m laidgauss draw design/squarer.toml` | draws `build/gds/squarer.gds` from the design file and the rendered netlist, then checks its guard ring and dummies |
| `python3 -m laidgauss strip build/extracted/squarer.spice -o build/simulated/squarer.spice` | copies the extracted netlist without the transistors whose four terminals share one net |
| `python3 -m laidgauss.loop benches/loop.sp benches/loop.toml --cell squarer --named output` | the loop-gain bench, which signoff runs as a command at each corner |

A command that meets a missing or garbled size, an unknown kit or a damaged layout prints the reason and exits with status 1.
