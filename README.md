# hutch-rail

hutch-rail sizes, draws and proves low-leakage power-rail ESD clamps on SKY130. A block is described by a target file, from which Jinja2 templates give its SPICE netlist and testbenches, and Python writes the Magic Tcl that draws its layout. The benches run in batch ngspice 45.

The first block, `rail_clamp_2x`, is an RC-triggered 2xVDD-tolerant clamp between VDD_H (3.3 V) and VSS, built from 1.8 V devices only and biased from VDD (1.8 V). Its datasheet page, the design review and the study reports are in doc/.

## Commands

On a fresh machine, from the repository's root:

| Command     | What it does |
|-------------|--------------|
| `make`      | Builds every netlist, bench, layout and view of every block |
| `make test` | Runs the unit tests, then `signoff run` on every block |

`make size` runs the sizing tool on the target file and rewrites the sizes file beside it (targets/NAME.sizes.toml), from which the netlist, the benches and the layout take every device size. Two more targets run outside CI. `make crossings` runs the benches on the extracted netlist at the corner pairings that the locked table leaves out and rewrites the crossings report in doc/reports/. `make extended` adds 200 mismatch samples of the stress and pulse benches. `make views` refreshes the committed netlists in cells/ and benches/ from the target file, and signoff's rebuilt check fails until it has been run after a change.

The CI job, `.ci/run`, installs the Python packages, builds from a clean `build/`, runs `make test`, and prints the open items and the verdict.

## Tools

The project needs the tools below on PATH, with the sky130A kit under `$PDK_ROOT`.

| Tool | Use |
|------|-----|
| Python 3.11 with Jinja2, NumPy, SciPy and pytest | Target reader, templates, layout writer, tests |
| ngspice 45, built with KLU | Benches; the extracted netlist is solved with KLU |
| Magic | Layout, extraction |
| Netgen, KLayout | LVS and DRC, called by signoff |
| `signoff` | The project's sign-off command |

`signoff run signoff/NAME.toml` judges a block against its locked specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints, and no release is cut while that list holds a row.

## Layout of the repository

The folders are listed in the following table.

| Path | Contents |
|------|----------|
| hutch_rail/ | Python package: target reader, renderer, layout writer, ngspice runner, stress, clamp-current and resistor-temperature benches, studies |
| targets/ | One target file for each block |
| templates/ | Jinja2 cell and bench templates |
| cells/, benches/ | Generated netlists and decks, each naming its generator |
| signoff/ | Signoff configuration, locked limits, pending list |
| tests/ | pytest, with tests/cases/ and tests/fixtures/ |
| doc/ | Datasheets, design review table, reports |

The locked limits in `signoff/` are a copy of the project's lock, made with `rsync -rl --exclude pending`, and are never edited here.
