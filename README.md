# Undel

Undel generates and characterises clock-path standard cells for SKY130: delay
cells, dividers, a glitch-free clock switch, buffers, taps and fill. Every cell
is drawn on the 3.33 um row of sky130_fd_sc_hs (0.48 um site), so it abuts the
kit's hs cells and routes in an OpenROAD block on the sky130hs platform of
OpenROAD-flow-scripts.

Each cell is described once in Python as a transistor topology with named
sizes (`undel/cells/`). The CDL schematic and the layout are both generated
from that description and never from each other. LEF is written from the
layout by Magic, and the remaining views come from the layout or from
simulation of its extracted netlist.

## 1 Set-up and use

A fresh machine needs two commands in the repository's root.

| Command     | Does                                                                 |
|-------------|----------------------------------------------------------------------|
| `make`      | sets up `.venv` if missing and builds every cell's views in `build/` |
| `make test` | builds, runs the pytest suite, then `signoff run signoff/undel.toml` |

`make test` is the project's test command, and `.ci/run` calls it after
installing what the flow uses and setting HOME to an empty folder.
`make update-views` copies freshly built views over the committed ones in
`cells/` after a deliberate change.

## 2 Tools

The flow uses the tools below, as installed on the `chip` machine.

| Tool             | Use                                                                  |
|------------------|----------------------------------------------------------------------|
| Python 3.11      | generator, with gdstk, numpy and pytest pinned in `pyproject.toml`   |
| Magic            | LEF abstracts (`scripts/lef.tcl`), with the kit's `sky130A.magicrc`  |
| `signoff`        | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, rebuilt views and the routed block |
| sky130A          | `$PDK_ROOT`, device models and rule decks                            |
| sky130hs         | `$FLOW_HOME/platforms/sky130hs`, row, tracks, rails and well edges   |

`signoff` is a tool the project needs and does not contain. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on the pending list, `signoff/pending`, which CI prints on
every run and which also lists every cell, row, view and fault of the
specification that is not built yet.

The specification names PDKMaster, c4m-pdk-sky130 and c4m-flexcell for the
layout. They are served by PyPI (c4m-flexcell 0.4.7, c4m-pdk-sky130 0.2.7) and
come in with the flexcell back end. Until then every cell is drawn by the gdstk
back end, which stays behind the same `draw(cell, tech)` interface.

## 3 Cells

The library holds the cells below at this stage.

| Cell            | Function        | Pins                          | Sites | Nearest hs cell |
|-----------------|-----------------|-------------------------------|-------|-----------------|
| undel__inv_2    | Y = !A          | A, Y, VGND, VNB, VPB, VPWR    | 3     | inv_2           |
| undel__clkbuf_4 | X = A           | A, X, VGND, VNB, VPB, VPWR    | 7     | clkbuf_4        |
| undel__tap_1    | well tap        | VGND, VPWR                    | 1     | tapvpwrvgnd_1   |

Device sizes are in `spec/sizing.toml`. They are starting values until the
sizing loop has run. The nfets are the regular-threshold nfet_01v8, whereas
the hs cells use the low-threshold nfet, so delay and leakage comparisons with
hs carry that difference.

## 4 Files

The repository is laid out as follows.

| Path                 | Holds                                                    |
|----------------------|----------------------------------------------------------|
| `undel/`             | cell description, back ends, schematic and view writers |
| `tech/sky130hs.toml` | row template and rules, checked against the platform     |
| `spec/`              | device sizes                                             |
| `cells/CELL/`        | committed CDL, LEF and Verilog, each naming its generator |
| `signoff/`           | sign-off configuration and pending list                  |
| `doc/`               | design review table                                      |
| `tests/`             | pytest suite; own inputs in `tests/cases/`, taken files in `tests/fixtures/` |

GDS, extraction output, waveforms, SPEF, DEF and logs are never committed.
