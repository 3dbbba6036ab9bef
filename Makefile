# ----------------------------------------------------------------------
# Makefile  build, sign-off and tests of rebar
# ----------------------------------------------------------------------

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

# Every tool runs this checkout's package, even with a virtual environment
# whose editable install points at another checkout.
export PYTHONPATH := $(CURDIR)

VENV       := .venv
PYTHON     := $(VENV)/bin/python
CASES      := tests/cases
CASE_FILES := $(wildcard $(CASES)/*.toml)
SOURCES    := $(shell find rebar -name '*.py' -not -path 'rebar/checks/*' -not -path 'rebar/bias/*')
CONFIGS    := signoff/primitives.toml signoff/rebar_bias.toml

# The cell list is read when the Makefile is parsed, before the virtual
# environment exists, so the system python3 runs rebar's own case reader.
# That path imports only the standard library, as a test in tests/test_build.py checks.
CELLS      := $(shell PYTHONPATH=$(CURDIR) python3 -m rebar cells $(CASES))
ifneq ($(.SHELLSTATUS),0)
$(error python3 -m rebar cells $(CASES) failed, so the cell list is unknown)
endif

.PHONY: all block cells views update-views block-views signoff test checks crossings mc saturation sizing symbol-pins kit-area figures clean
.DELETE_ON_ERROR:
.SECONDARY:

# ----------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------

all: cells views checks block
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

$(VENV)/done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

build/tcl/%.tcl: $(CASE_FILES) $(SOURCES) | $(VENV)/done
	$(PYTHON) -m rebar tcl $(CASES) $*

build/mag/%.mag build/gds/%.gds: build/tcl/%.tcl
	$(PYTHON) -m rebar magic $*

cells: $(CELLS:%=build/mag/%.mag)

# block top cell, placed and routed over the built cells
build/tcl/rebar_bias.tcl: cells/rebar_bias.tcl
	mkdir -p $(@D)
	cp $< $@

build/mag/rebar_bias.mag build/gds/rebar_bias.gds: build/tcl/rebar_bias.tcl cells
	$(PYTHON) -m rebar magic rebar_bias

block: build/mag/rebar_bias.mag

# fresh views of every case
views: $(VENV)/done
	rm -rf build/views
	$(PYTHON) -m rebar views $(CASES) --out build/views

update-views: views
	cp build/views/*.spice build/views/*.sym cells/

# ----------------------------------------------------------------------
# Testbenches
# ----------------------------------------------------------------------

XSCHEMRC    := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SPICEINIT   := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
XSCHEM_HOME := build/xschem-home
XSCHEM_RUN   = HOME=$(CURDIR)/$(XSCHEM_HOME) xschem -n -s -q -x -r --rcfile $(XSCHEMRC)

# xschem netlist of schematic $(1) into the target, with Tcl $(2) before the
# library path and $(3) in front of each cell include. xschem keeps the
# library path cells relative, so the includes come out relative, but it
# always writes the absolute sch_path into the title line. sed takes the root
# off the title and points the includes from where the netlist is committed.
define netlist
mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
$(XSCHEM_RUN) --tcl 'set undo_type memory; $(2)append XSCHEM_LIBRARY_PATH :cells' \
    -o $(@D) -N $(@F) $(CURDIR)/$(1)
sed -i -e 's|^\*\* sch_path: .*/xschem/|** sch_path: xschem/|' \
       -e 's|^\.include cells/|.include $(3)|' $@
endef

all test: build/xschem/pair.sch build/xschem/pair.spice xschem/.spiceinit

# pair testbench
build/xschem/pair.sch: xschem/pair_sch.py $(CASE_FILES) $(wildcard cells/*.sym) | $(VENV)/done
	$(PYTHON) xschem/pair_sch.py $@

build/xschem/pair.spice: xschem/pair.sch $(wildcard cells/*.sym)
	$(call netlist,$<,,../cells/)

xschem/pair.spice: build/xschem/pair.spice | xschem/.spiceinit
	cp $< $@

xschem/.spiceinit: $(SPICEINIT)
	cp $< $@

# ----------------------------------------------------------------------
# Block schematic and its benches
# ----------------------------------------------------------------------

BENCHES     := dc ac rout supply startup psrr settle
BLOCK_VIEWS := build/xschem/rebar_bias.sch build/xschem/rebar_bias.sym \
               build/xschem/rebar_bias.cell.spice \
               $(BENCHES:%=build/xschem/bench_%.sch) $(BENCHES:%=build/xschem/bench_%.spice)

all test: $(BLOCK_VIEWS) build/views/rebar_bias.spice build/views/rebar_bias.sym

# The block's views stand beside those of the cases, so that the rebuilt
# check of the primitives sees every file of cells/; views empties the
# folder first.
build/views/rebar_bias.spice: build/xschem/rebar_bias.cell.spice views
	cp $< $@
build/views/rebar_bias.sym: build/xschem/rebar_bias.sym views
	cp $< $@

build/xschem/rebar_bias.sym: build/xschem/rebar_bias.sch
build/xschem/rebar_bias.sch: xschem/rebar_bias_sch.py rebar/bias/block.py $(wildcard cells/bias_*.sym) | $(VENV)/done
	$(PYTHON) xschem/rebar_bias_sch.py $@ --symbol build/xschem/rebar_bias.sym

# subcircuit rebar_bias, whose includes name the cells beside it
build/xschem/rebar_bias.cell.spice: build/xschem/rebar_bias.sch $(wildcard cells/bias_*.sym)
	$(call netlist,$<,set top_is_subckt 1; ,)

build/xschem/bench_%.sch: xschem/bias_benches_sch.py rebar/bias/block.py rebar/bias/benches.py \
                         cells/rebar_bias.sym rebar/bias/sizes.json | $(VENV)/done
	$(PYTHON) xschem/bias_benches_sch.py $* $@

build/xschem/bench_%.spice: build/xschem/bench_%.sch cells/rebar_bias.sym
	$(call netlist,$<,,../cells/)

# The benches are typed against the block's symbol in cells/, so the fresh
# symbol is put there before they are built.
block-views: build/xschem/rebar_bias.sym
	cmp -s $< cells/rebar_bias.sym || cp $< cells/rebar_bias.sym
	$(MAKE) --no-print-directory $(BLOCK_VIEWS)
	cp build/xschem/rebar_bias.sch xschem/rebar_bias.sch
	cp build/xschem/rebar_bias.cell.spice cells/rebar_bias.spice
	for bench in $(BENCHES); do \
	    cp build/xschem/bench_$$bench.sch build/xschem/bench_$$bench.spice xschem/; \
	done

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

# The checks run first, because pytest reads the netlists that they extract.
test: cells views
	$(MAKE) --no-print-directory checks block
	$(PYTHON) -m rebar.bias.layout --check
	$(PYTHON) -m rebar.checks.block build/gds/rebar_bias.gds rebar_bias
	$(PYTHON) -m pytest -q
	$(PYTHON) -m rebar.bias.characterise --check
	$(PYTHON) -m rebar.bias.sizing --check
	$(PYTHON) -m rebar.bias.interface --check
	$(PYTHON) -m rebar.bias.saturation --check
	signoff run signoff/primitives.toml
	$(PYTHON) -m rebar.checks.area_table --check
	signoff run signoff/rebar_bias.toml
	@echo "signoff/pending:"
	@cat signoff/pending

# sizing of the bias
sizing: $(VENV)/done
	$(PYTHON) -m rebar.bias.characterise
	$(PYTHON) -m rebar.bias.sizing
	$(MAKE) --no-print-directory update-views
	$(MAKE) --no-print-directory block-views
	$(PYTHON) -m rebar.bias.interface

# crossings report
CROSSINGS_RUN := signoff sim signoff/rebar_bias_crossings.toml dc ac rout supply startup --schematic
# signoff sim exits 1 on a missed row, which the crossings are known to
# hold; the report fails on any figure the run did not give, and the run
# empties its folder first, so no earlier figure stands in.
crossings: $(BLOCK_VIEWS) | $(VENV)/done
	$(CROSSINGS_RUN) || true
	$(PYTHON) -m rebar.bias.crossings \
	    build/signoff/rebar_bias_crossings.sim.dc+ac+rout+supply+startup/spec/values.csv \
	    --command '$(CROSSINGS_RUN)'

# mismatch report
MC_RUN    := signoff sim signoff/rebar_bias.toml dc --samples 300 --schematic
MC_CI_RUN := signoff sim signoff/rebar_bias.toml dc --samples 30 --schematic
MC_VALUES := build/signoff/rebar_bias.sim.dc/spec/values.csv
# Both runs write one folder, so the 30-sample table is copied out first.
# signoff sim exits 1 on a missed row, which the report must still show.
# The report fails on any sigma that a run did not give and on a table of
# another sample count, so a folder left by the other run cannot stand in.
mc: | $(VENV)/done
	rm -rf build/mc
	mkdir -p build/mc
	$(MC_CI_RUN) || true
	cp $(MC_VALUES) build/mc/values_30.csv
	$(MC_RUN) || true
	$(PYTHON) -m rebar.bias.mc $(MC_VALUES) build/mc/values_30.csv \
	    --command '$(MC_RUN)' --ci-command '$(MC_CI_RUN)'

# saturation report
saturation: | $(VENV)/done
	$(PYTHON) -m rebar.bias.saturation

# own layout checks
checks: cells
	signoff extract signoff/primitives.toml
	$(PYTHON) -m rebar.checks all $(CASES)

# symbol pin order
symbol-pins: $(VENV)/done
	$(PYTHON) -m rebar.checks.symbol_pins cells

# datasheet pictures
FIGURES := nmos_mirror_1x4 nmos_cascode_1x2 nmos_pair_w4_l1 nmos_core_pair_1x4 \
           rppd_array_1x4 pmos_pair_w3_l1_ring rebar_bias
figures: cells block
	$(PYTHON) doc/figures/render.py $(FIGURES)

# area over the kit's devices
kit-area: cells
	$(PYTHON) -m rebar.checks.kit_area $(CASES)

clean:
	rm -rf build
