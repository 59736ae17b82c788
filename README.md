# hutch-rail

hutch-rail sizes, draws and proves low-leakage power-rail ESD clamps on SKY130. A block is described by a target file, from which Jinja2 templates give its SPICE netlist and testbenches, and Python writes the Magic Tcl that draws its layout. The benches run in batch ngspice 45.

The first block, `rail_clamp_2x`, is an RC-triggered 2xVDD-tolerant clamp between VDD_H (3.3 V) and VSS, built from 1.8 V devices only and biased from VDD (1.8 V). Its datasheet page, the design review and the study reports are in doc/.

The second block, `rail_clamp_1x`, is an RC-triggered clamp between VDD (1.8 V) and VSS, with an inverter chain driving one large nfet and an inverted pfet (MC) that couples VDD's edge onto that nfet's gate, so that a hit on a powered VDD turns the clamp on before the chain has switched. The same sizing tool sizes it from its own target file, and its netlist, benches and layout are built from those sizes.

## Commands

On a fresh machine, from the repository's root, `make` builds every block and `make test` tests and signs them off. Both install the Python packages that the project imports (pyproject.toml) with pip the first time, before any Python step, and record that in build/deps.stamp.

| Command     | What it does |
|-------------|--------------|
| `make`      | Installs the Python packages, then builds every netlist, bench, layout and view of every block |
| `make check-layout` | Runs the KLayout guard-ring and tap checks on every block's GDS |
| `make test` | Runs the layout checks, then the unit tests and `signoff run` of every block side by side, each printed whole when it ends |
| `make datasheet` | Writes the page of every block (doc/BLOCK.rst) and its plots from the last signoff run of the block in build/ |

`make check-layout` reads each block's GDS and the [layout] limits of its target file. The clamp devices are those that the table's clamp key names for each kind of well, and an nfet group drawn at another gate length, such as an inverter of rail_clamp_1x, is left out. The guard-ring check wants a closed p+ tap ring in the substrate around every finger group of the clamp devices, with contacts, li1 and metal1 on it and a path through metal to the VSS label. The tap check measures, for every clamp finger, the farthest point of its gate from a contacted p+ tap of its own well, and the finger's drawn width. Each check prints what it measured and exits with 1 on a violation and 2 on input that it cannot read.

`make size` runs the sizing tool on the target file and rewrites the sizes file beside it (targets/NAME.sizes.toml), from which the netlist, the benches and the layout take every device size. Two more targets run outside CI. `make crossings` runs the benches on the extracted netlist at the corner pairings that the locked table leaves out and rewrites the crossings report in doc/reports/. `make extended` adds 200 mismatch samples of the stress and pulse benches. `make datasheet` needs a finished `make signoff` in build/, and reruns the pulse, power-up and ESD-ramp benches on the extracted netlist for its plots. The page of rail_clamp_1x also quotes the guard-ring and tap checks, which it runs on the GDS that the signoff run read. `make views` refreshes the committed netlists in cells/ and benches/ and the LEF abstract in views/ from the target file, and signoff's rebuilt check fails until it has been run after a change.

`python3 -m hutch_rail.schematic targets/NAME.toml` renders a block into build/schematic/, runs each of its benches and the stress measure at every corner of its locked limits, and prints the figures and a verdict for each row that the schematic can answer.

The CI job, `.ci/run`, checks that the tools are on PATH, builds from a clean `build/` with `make test`, the test command above, and prints the open items and the verdict.

The specification's limit for the whole CI job is 60 minutes on two cores. On a clean clone of commit f675ef4 with an empty HOME, held to two cores with `taskset -c 0,1` on an otherwise idle machine, the job took 3930 s, and with the hold bench of both clamps (commit 0f3bd40, the same way, with short runs by hand on the other cores) 4655 s: over the specification's 60 minutes, and over the 1800 s that would leave room for the pad ring. Commit 9c58cd8, the new trigger of rail_clamp_1x, took 4820 s the same way on an idle machine and failed on one planted fault's operating point, which the next commit mends. All are unmet; the report "CI time", sections 8 and 9, says where the remaining time goes. Commit 8834d18 took 6050 s on two cores and 2217 s on eight.

## Verilog-A model

views/rail_clamp_2x.va is a behavioural model of rail_clamp_2x at tt, 27 C, for chip-level runs. It keeps the block's gate nodes and drivers with one smooth channel law per device, so a powered hit shows MR fighting MP1 and the keeper as the transistors do. The source is written by `python3 -m hutch_rail.va_model` from the sizing tool's predictions (tau and standby current) and views/rail_clamp_2x.fit.toml, which `make model-fit` rewrites from single-device runs of the kit and the schematic benches. `make model` compiles it with OpenVAF to build/views/rail_clamp_2x.osdi.

ngspice 45 has no `pre_osdi` command, so the library is loaded with a line `osdi build/views/rail_clamp_2x.osdi` in `.spiceinit`, and views/rail_clamp_2x_model.spice then stands in for cells/rail_clamp_2x.spice. `sim.run(..., cell=..., osdi=...)` does both. tests/test_va_model.py compares the model with the schematic on the standby, pulse, esd_ramp and pulse_powered benches and on a held 5 V ramp that sees tau.

## Tools

The project needs the tools below on PATH, with the sky130A kit under `$PDK_ROOT`.

| Tool | Use |
|------|-----|
| Python 3.11 with Jinja2, NumPy, SciPy, Matplotlib and pytest | Target reader, templates, layout writer, datasheet, tests |
| ngspice 45, built with KLU | Benches; the extracted netlist is solved with KLU |
| OpenVAF | Compiles the Verilog-A model to OSDI for ngspice |
| Magic | Layout, extraction |
| Netgen, KLayout | LVS and DRC, called by signoff |
| KLayout's Python module (`klayout.db`) | Guard-ring and tap checks, run with `$PYTHON_EXE` when it is set |
| `signoff` | The project's sign-off command |

`signoff run signoff/NAME.toml` judges a block against its locked specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints, and no release is cut while that list holds a row.

## Layout of the repository

The folders are listed in the following table.

| Path | Contents |
|------|----------|
| hutch_rail/ | Python package: target reader, renderer, layout and LEF writers, ngspice runner, stress, clamp-current and resistor-temperature benches, studies |
| hutch_rail/layout/ | Layout writer: drawing parts, and one floorplan for each block in floorplans/ |
| targets/ | One target file for each block |
| templates/ | Jinja2 cell, bench and datasheet templates |
| checks/ | KLayout guard-ring and tap checks |
| cells/, benches/ | Generated netlists and decks, each naming its generator |
| views/ | Generated LEF abstract, naming its generator, and the Verilog-A model with its fit file and ngspice wrapper |
| signoff/ | Signoff configuration, locked limits, pending list |
| tests/ | pytest, with tests/cases/ and tests/fixtures/ |
| doc/ | Datasheet with its figures, design review table, reports |

The locked limits in `signoff/` are a copy of the project's lock, made with `rsync -rl --exclude pending`, and are never edited here.
