# ----------------------------------------------------------------------------
# Makefile : netlists, layouts, tests and signoff of hutch-rail
# ----------------------------------------------------------------------------

PYTHON       ?= python3
MAGIC        ?= magic
CHECK_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
PDK_ROOT     ?= /opt/pdk
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

BLOCKS       := rail_clamp_2x rail_clamp_1x
NETLISTS     := $(BLOCKS)
BENCHES      := standby powerup pulse
SIGNOFFS     := $(foreach b,$(BLOCKS),signoff-$(b))
PACKAGE      := $(wildcard hutch_rail/*.py hutch_rail/layout/*.py hutch_rail/layout/floorplans/*.py)

export PDK_ROOT

# The Python packages that the project imports (pyproject.toml), installed
# once by pip with the package itself, before the first recipe that runs
# Python. The stamp is rewritten when pyproject.toml changes.
DEPS         := build/deps.stamp

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

.PHONY: all deps netlists views layout lef model check-layout test pytest signoff $(SIGNOFFS) crossings extended datasheet clean

all: netlists layout lef model

$(DEPS): pyproject.toml
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -e ".[test]"
	@touch $@

deps: $(DEPS)

# Netlists are built into build/rendered, which signoff reads. The copies
# in cells/ and benches/, and the LEF in views/, are committed views,
# refreshed by 'make views' and compared with the built ones by signoff's
# rebuilt check.
RENDERED := build/rendered

netlists: $(foreach b,$(NETLISTS),$(RENDERED)/cells/$(b).spice)

$(RENDERED)/cells/%.spice: targets/%.toml targets/%.sizes.toml $(wildcard templates/cells/*.j2) \
		$(wildcard templates/benches/*.j2) $(wildcard templates/benches/*/*.j2) $(PACKAGE) | $(DEPS)
	$(PYTHON) -m hutch_rail render $< --root $(RENDERED)

views: netlists lef | $(DEPS)
	$(foreach b,$(NETLISTS),$(PYTHON) -m hutch_rail render targets/$(b).toml;)
	@mkdir -p views
	$(foreach b,$(BLOCKS),cp build/lef/$(b).lef views/$(b).lef;)
	$(PYTHON) -m hutch_rail.va_model

layout: $(foreach b,$(BLOCKS),build/gds/$(b).gds)

build/gds/%.gds: targets/%.toml targets/%.sizes.toml $(PACKAGE) $(wildcard templates/layout/*) | $(DEPS)
	@mkdir -p build/layout build/gds
	$(PYTHON) -m hutch_rail layout $< --out build/layout/$*.tcl --gds $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) build/layout/$*.tcl > build/layout/$*.magic.log 2>&1 \
		|| { tail -20 build/layout/$*.magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/$*.magic.log; exit 1; }

# The abstract is written from the same drawing as the GDS, not read back
# from Magic. Every sizes file is a prerequisite, because the drawing takes
# its sizes from the one beside its target.
lef: $(foreach b,$(BLOCKS),build/lef/$(b).lef)

build/lef/%.lef: targets/%.toml $(wildcard targets/*.sizes.toml) $(PACKAGE) | $(DEPS)
	$(PYTHON) -m hutch_rail lef $< --out $@

# ----------------------------------------------------------------------------
# Layout checks
# ----------------------------------------------------------------------------
# The guard ring and the tap spacing, which neither DRC nor LVS sees. Every
# check runs on every block, and the target fails afterwards if any failed.
# CHECK_PYTHON must import klayout.db.

check-layout: layout
	@status=0; \
	for block in $(BLOCKS); do \
		for check in guard_ring taps; do \
			$(CHECK_PYTHON) checks/$$check.py build/gds/$$block.gds targets/$$block.toml || status=1; \
		done; \
	done; \
	exit $$status

# The Verilog-A model, compiled to OSDI for ngspice. Its source is written
# by 'python3 -m hutch_rail.va_model' from the sizes and the fit file, and
# 'make model-fit' refits the fit file from the kit's devices and the
# schematic benches after a change of sizes.
model: build/views/rail_clamp_2x.osdi

build/views/%.osdi: views/%.va
	@mkdir -p build/views
	openvaf $< -o $@

.PHONY: model-fit

model-fit: | $(DEPS)
	$(PYTHON) -m hutch_rail.va_fit
	$(PYTHON) -m hutch_rail.va_model

# Device sizes from each target's requirements, written beside the target.
.PHONY: size

size: | $(DEPS)
	@for block in $(BLOCKS); do \
		$(PYTHON) -m hutch_rail size targets/$$block.toml --report || exit $$?; \
	done

# ----------------------------------------------------------------------------
# Tests and signoff
# ----------------------------------------------------------------------------

# The unit tests and every block's signoff run side by side, because each
# of them leaves a core idle in its single-threaded steps (pytest, DRC, LVS,
# extraction). Each one's output is printed whole when it ends, and every one
# runs to its end even after another has failed.
test: all check-layout
	@$(MAKE) --no-print-directory -k -j $(words pytest $(BLOCKS)) --output-sync=target pytest signoff

pytest: | $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(SIGNOFFS)

$(SIGNOFFS): signoff-%: all
	@start=$$(date +%s); status=0; \
	signoff run signoff/$*.toml || status=1; \
	echo "signoff run of $* took $$(( $$(date +%s) - start )) s"; \
	exit $$status

# Outside CI: the corner crossings that the locked table leaves out, on the
# extracted netlist.
crossings: all
	signoff extract signoff/rail_clamp_2x.toml
	$(PYTHON) -m hutch_rail.crossings --cell build/extracted/rail_clamp_2x.spice \
		--folder build/crossings --workers 4 --report doc/reports/crossings_rail_clamp_2x.rst

# Outside CI: the crossings, then 200 mismatch samples of the stress and
# pulse benches on the extracted netlist at tt, 27 C.
extended: crossings
	signoff sim signoff/rail_clamp_2x.toml stress pulse --corner tt_27 --samples 200 -j 4

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

# Each block's page reads the last full signoff run's table and values, so
# run 'make signoff' first. Its plots are rerun on that run's own extracted
# netlist at the worst corner of each plotted row, two ngspice runs at a
# time, and a page that quotes the layout checks runs them on the run's GDS.
# Every run is looked for before any page is written.
datasheet: all
	@for block in $(BLOCKS); do \
		test -s build/signoff/$$block/spec/values.csv \
			|| { echo "no signoff run in build/signoff/$$block; run make signoff first"; exit 1; }; \
	done
	@for block in $(BLOCKS); do \
		$(PYTHON) -m hutch_rail.datasheet --block $$block --run build/signoff/$$block/spec --out doc/$$block.rst \
			--figures doc/figures --netlist build/signoff/$$block/netlists/$$block.spice --workers 2 \
			--check-python $(CHECK_PYTHON) || exit $$?; \
	done

clean:
	rm -rf build
