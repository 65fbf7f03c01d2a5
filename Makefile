# also-sized flow: netlists, layouts and sign-off of every block
PYTHON ?= python3
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = csa
# Blocks with a netlist only; their layouts come with the next release
SCHEMATIC_CELLS = th
export PYTHONPATH := $(CURDIR)/src

.PHONY: all setup hdl21 lut size netlist views gds drc lvs pex signoff layout-rules test pytest pending clean

all: setup hdl21 size netlist gds signoff

# SET-UP
setup: build/.setup

build/.setup: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet -e .
	touch $@

# HDL21 VENV
# .venv-hdl21 holds the Hdl21 generator's pinned packages (requirements-hdl21.txt). Where it cannot
# be made, the netlists come from the Jinja2 template instead, and their first line says so.
hdl21: .venv-hdl21/made

.venv-hdl21/made: requirements-hdl21.txt
	rm -rf .venv-hdl21
	if $(PYTHON) -m venv .venv-hdl21 && env -u PYTHONPATH .venv-hdl21/bin/python -m pip install --quiet \
	    --disable-pip-version-check -r requirements-hdl21.txt; then touch $@; \
	else rm -rf .venv-hdl21; echo "hdl21: the venv could not be made; the netlists fall back to the Jinja2 template"; fi

# TABLES
# The CI table set: op columns at all ten corner-temperatures for the L values in use, noise at
# tt 27 C. The full set is `also-sized lut` with its defaults.
JOBS ?= $(shell nproc)
lut: setup
	$(PYTHON) -m also_sized.cli lut --grid specs/lut_ci.toml --out build/lut -j $(JOBS)

# SIZING
# Rewrites cells/csa.json from specs/pixel_csa.toml and cells/th.json from specs/peak_th.toml with the
# tables; `make views` then builds the netlists, the bench conditions and the layout from them and
# copies them over the committed ones.
size: lut hdl21
	$(PYTHON) -m also_sized.cli size csa --spec specs/pixel_csa.toml
	$(PYTHON) -m also_sized.cli size th --spec specs/peak_th.toml

# NETLISTS AND LAYOUTS
# Views are built under build/views; `make views` copies them over the committed ones,
# and sign-off checks that the committed ones equal a fresh build.
GENERATOR = src/also_sized/generate.py src/also_sized/hdl21_gen.py src/also_sized/netlist.py \
	templates/cell.spice.j2
build/views/%.spice: cells/%.json $(GENERATOR) | hdl21
	mkdir -p build/views
	$(PYTHON) -m also_sized.generate $< -o $@

# The specification's detector, full scale and peaking, as the .params that every bench reads
build/views/%.bench.spice: cells/%.json src/also_sized/generate.py src/also_sized/netlist.py
	mkdir -p build/views
	$(PYTHON) -m also_sized.generate $< --bench -o $@

build/views/%.tcl: cells/%.json $(wildcard src/also_sized/layout/*.py)
	mkdir -p build/views
	$(PYTHON) -m also_sized.layout $< -o $@

build/gds/%.gds: build/views/%.tcl
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null

netlist: $(CELLS:%=build/views/%.spice) $(CELLS:%=build/views/%.bench.spice) $(CELLS:%=build/views/%.tcl) \
	$(SCHEMATIC_CELLS:%=build/views/%.spice)

views: netlist
	for cell in $(CELLS); do cp build/views/$$cell.spice build/views/$$cell.bench.spice cells/; cp build/views/$$cell.tcl layout/; done
	for cell in $(SCHEMATIC_CELLS); do cp build/views/$$cell.spice cells/; done

gds: netlist $(CELLS:%=build/gds/%.gds)

# SIGN-OFF
drc lvs: gds
	for cell in $(CELLS); do signoff run signoff/$$cell.toml --only $@ || exit 1; done

# Wire resistance and capacitance into build/extracted/CELL.spice. The sign-off itself extracts
# capacitance only, because the tran bench on the R and C netlist would not fit CI's hour.
pex: gds
	for cell in $(CELLS); do signoff run signoff/$${cell}_rc.toml --only pex && signoff extract signoff/$${cell}_rc.toml $$cell || exit 1; done

# The csa's sign-off, then the th's on its schematic
signoff: gds
	for cell in $(CELLS) $(SCHEMATIC_CELLS); do signoff run signoff/$$cell.toml || exit 1; done

# OWN LAYOUT RULES
# The input devices' guard rings and the shields of the quiet nets, which signoff's DRC and LVS pass
# without (doc/layout-rules.md)
layout-rules: gds
	for cell in $(CELLS); do $(PYTHON) -m also_sized.layout_rules build/gds/$$cell.gds --record cells/$$cell.json || exit 1; done

# TESTS
pytest: setup netlist
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

test: pytest layout-rules signoff

pending:
	cat signoff/pending

clean:
	rm -rf build
