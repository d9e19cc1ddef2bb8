# sibrf flow. `make` builds every layout and netlist from source and runs `signoff run` on every
# configuration; `make test` does the same and runs the tests first. Both set up what they need.
SHELL := /bin/bash
VENV    := .venv
# the venv's Python once `make venv` has made it (the README's commands make it first); before that,
# and in signoff's fault copies, the machine's python3, which also has klayout.db
PY      := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS := 1

# configurations that CI judges whole (signoff/NAME.toml)
CONFIGS := primitives-sky130 primitives-sg13g2 upmixer-sky130
# test instances (tests/cases/NAME/params.toml -> build/gds/NAME.gds)
SKY130_CELLS := quad_sky130 quad_sky130_min pair_1_sky130 mirror_1to4_sky130 pair_ring_sky130 \
                res_50_sky130 res_ratio_sky130 spiral_2n_sky130 cap_mim_sky130
SG13G2_CELLS := quad_sg13g2 quad_sg13g2_min pair_1_sg13g2 mirror_1to4_sg13g2 pair_ring_sg13g2 \
                res_50_sg13g2 res_ratio_sg13g2 spiral_2n_sg13g2
# cells of the up-mixer drawn so far (python -m sibrf.blocks.upmixer), each from sizes.spice
UPMIXER_SKY130 := vi_converter load
BLOCK_GDS := $(UPMIXER_SKY130:%=build/gds/upmixer-sky130/%.gds)
GDS := $(SKY130_CELLS:%=build/gds/%.gds) $(SG13G2_CELLS:%=build/gds/%.gds) $(BLOCK_GDS)
# the spirals, whose rings are their substrate ties: the ring check knows MOS and resistor groups,
# the spiral check reads each spiral against the record written beside its GDS
SPIRAL_GDS := $(filter build/gds/spiral_%,$(GDS))
# the MIMs, which need no ring
CAP_GDS    := $(filter build/gds/cap_%,$(GDS))
RING_GDS   := $(filter-out $(SPIRAL_GDS) $(CAP_GDS),$(GDS))
# SG13G2's inductor2 cells: the model under the kit's device name and the cell's own extracted
# netlist, which signoff judges in place of Magic's (it cannot extract an inductor2)
INDUCTOR2 := build/inductor2/inductor2.spice build/inductor2/spiral_2n_sg13g2.extracted.spice
SRC := $(shell find sibrf -name '*.py')

.PHONY: all venv gds rings spirals views pytest signoff test pending clean
all:
	$(MAKE) venv
	$(MAKE) sizing
	$(MAKE) schematics benches
	$(MAKE) signoff

venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q "klayout>=0.30" numpy pytest
	touch $@

gds: $(GDS) $(INDUCTOR2)
build/gds/quad_%.gds: tests/cases/quad_%/params.toml $(SRC)
	$(PY) -m sibrf.primitives.quad $< --out $@
build/gds/pair_%.gds: tests/cases/pair_%/params.toml $(SRC)
	$(PY) -m sibrf.primitives.pair $< --out $@
build/gds/mirror_%.gds: tests/cases/mirror_%/params.toml $(SRC)
	$(PY) -m sibrf.primitives.mirror $< --out $@
build/gds/res_%.gds: tests/cases/res_%/params.toml $(SRC)
	$(PY) -m sibrf.primitives.resistors $< --out $@
build/gds/cap_%.gds: tests/cases/cap_%/params.toml $(SRC)
	$(PY) -m sibrf.primitives.mim $< --out $@
# each spiral's record (build/gds/CELL.spiral.toml) is written with its GDS
build/gds/spiral_%.gds: tests/cases/spiral_%/params.toml $(SRC)
	$(PY) -m sibrf.primitives.spiral $< --out $@
build/gds/upmixer-sky130/%.gds: designs/upmixer/sky130/sizes.spice $(SRC)
	$(PY) -m sibrf.blocks.upmixer --kit sky130 --cell $* --out $@
build/inductor2/inductor2.spice: build/gds/spiral_2n_sg13g2.gds
	$(PY) -m sibrf.spiral_model --record build/gds/spiral_2n_sg13g2.spiral.toml --name inductor2 --out $@
build/inductor2/spiral_2n_sg13g2.extracted.spice: build/gds/spiral_2n_sg13g2.gds
	$(PY) -m sibrf.primitives.inductor2 --extracted $< --model build/gds/spiral_2n_sg13g2.spiral.toml --out $@

# the ring check on the manifest that each GDS rule writes beside its GDS
rings: gds
	@for g in $(RING_GDS); do $(PY) -m sibrf.checks.rings $$g --manifest $${g%.gds}.rings.toml || exit 1; done

# the spiral check on each spiral against the record that its generator wrote
spirals: gds
	@for g in $(SPIRAL_GDS); do $(PY) -m sibrf.checks.spiral $$g --model $${g%.gds}.spiral.toml || exit 1; done

# pictures for the docs (committed; made by sibrf.view from the built GDS)
views: $(patsubst %,doc/%.png,$(filter-out %_min,$(SKY130_CELLS) $(SG13G2_CELLS))) \
       $(UPMIXER_SKY130:%=doc/upmixer-sky130-%.png)
doc/%.png: build/gds/%.gds
	$(PY) -m sibrf.view $< $@
doc/upmixer-sky130-%.png: build/gds/upmixer-sky130/%.gds
	$(PY) -m sibrf.view $< $@

# up-mixer sizing of both kits, committed with its generators: gm/Id tables (ngspice DC sweeps at
# the locked corners), the spirals' lumped models, sizes.spice and the hand figures; the core
# netlists go to build/sizing
KITS := sky130 sg13g2
.PHONY: tables sizing
tables:
	for k in $(KITS); do $(PY) -m sibrf.sizing.gmid --kit $$k || exit 1; done
sizing: tables
	for k in $(KITS); do $(PY) -m sibrf.spiral_model --kit $$k && $(PY) -m sibrf.sizing.upmixer --kit $$k || exit 1; done

# SKY130 up-mixer schematics (xschem), sizes read from sizes.spice by designs/upmixer/sizes.tcl, netlisted
# to build/schematic/sky130. A netlist with an unevaluated size or without its ports in order fails.
SCHEM_DIR    := designs/upmixer/sky130
SCHEM_OUT    := build/schematic/sky130
SCHEM_HOME   := build/schematic/home
SCHEM_SIZES  := $(SCHEM_DIR)/sizes.spice
SCHEM_SPIRAL := $(SCHEM_DIR)/spiral.toml
SCHEM_PORTS_upmixer_core := BBIP BBIN BBQP BBQN LOIP LOIN LOQP LOQN RFP RFN LP LN IBIAS VDD VSS
SCHEM_PORTS_upmixer      := BBIP BBIN BBQP BBQN LOIP LOIN LOQP LOQN RFP RFN IBIAS VDD VSS
SCHEM_PORTS_vi_converter := BBP BBN S1 S2 VBP VDD VSS
SCHEM_PORTS_load         := RFP RFN LP LN VSS
# the cells that hold the core also carry its subcircuit line
SCHEM_CORE_upmixer_core := 1
SCHEM_CORE_upmixer      := 1
.PHONY: schematics
schematics: $(SCHEM_OUT)/upmixer_core.spice $(SCHEM_OUT)/upmixer.spice $(SCHEM_OUT)/vi_converter.spice \
            $(SCHEM_OUT)/load.spice
# --pipe keeps stderr open. Off a terminal xschem closes it, and the message of a missing size is lost.
$(SCHEM_OUT)/%.spice: $(SCHEM_DIR)/%.sch $(wildcard $(SCHEM_DIR)/*.sch $(SCHEM_DIR)/*.sym) $(SCHEM_DIR)/xschemrc \
		designs/upmixer/sizes.tcl $(SCHEM_SIZES) $(SCHEM_SPIRAL)
	rm -rf $(SCHEM_HOME)/$* && mkdir -p $(SCHEM_HOME)/$* $(@D)
	HOME=$(abspath $(SCHEM_HOME)/$*) SIBRF_SIZES=$(abspath $(SCHEM_SIZES)) SIBRF_SPIRAL=$(abspath $(SCHEM_SPIRAL)) \
	  xschem -n -s -q -x --pipe --rcfile $(SCHEM_DIR)/xschemrc -o $(abspath $(@D)) -N $(@F).new $< </dev/null
	@if grep -n tcleval $@.new; then echo "$@: unevaluated tcleval"; exit 1; fi
	@if grep -n '?' $@.new | grep -v '^[0-9]*:\*'; then echo "$@: '?' in the netlist"; exit 1; fi
	@for line in '.subckt $* $(SCHEM_PORTS_$*)' $(if $(SCHEM_CORE_$*),'.subckt upmixer_core $(SCHEM_PORTS_upmixer_core)'); do \
	  grep -qxF "$$line" $@.new || { echo "$@: no '$$line'"; exit 1; }; \
	done
	mv $@.new $@

# bench bodies (xschem testbenches) netlisted to includes. The subcircuits that xschem writes under
# the testbench are cut: signoff gives the cell's netlist and CACE its DUT_path.
BENCH_SRC  := benches/sky130
BENCH_OUT  := build/benches/sky130
BENCH_HOME := build/benches/home
# the cell that each body's xdut must instantiate
BENCH_CELL_conv   := upmixer_core
BENCH_CELL_ac     := upmixer_core
BENCH_CELL_vi     := vi_converter
BENCH_CELL_vistep := vi_converter
.PHONY: benches
benches: $(BENCH_OUT)/conv_body.spice $(BENCH_OUT)/ac_body.spice $(BENCH_OUT)/vi_body.spice \
         $(BENCH_OUT)/vistep_body.spice
$(BENCH_OUT)/%_body.spice: $(BENCH_SRC)/%.sch $(wildcard $(SCHEM_DIR)/*.sym) $(SCHEM_DIR)/xschemrc \
		designs/upmixer/sizes.tcl $(SCHEM_SIZES) $(SCHEM_SPIRAL)
	@test -n '$(BENCH_CELL_$*)' || { echo "$@: no BENCH_CELL_$* in the Makefile"; exit 1; }
	rm -rf $(BENCH_HOME)/$* && mkdir -p $(BENCH_HOME)/$* $(@D)
	HOME=$(abspath $(BENCH_HOME)/$*) SIBRF_SIZES=$(abspath $(SCHEM_SIZES)) SIBRF_SPIRAL=$(abspath $(SCHEM_SPIRAL)) \
	  xschem -n -s -q -x --pipe --rcfile $(SCHEM_DIR)/xschemrc --tcl 'set top_is_subckt 0' \
	  -o $(abspath $(@D)) -N $*.full $< </dev/null
	sed '/^\.subckt /,/^\.ends/d' $(@D)/$*.full > $@.new
	@grep -q '^xdut .* $(BENCH_CELL_$*)$$' $@.new || { echo "$@: no xdut of $(BENCH_CELL_$*)"; exit 1; }
	@if grep -n '^\.subckt' $@.new; then echo "$@: a subcircuit left"; exit 1; fi
	mv $@.new $@

pytest: gds schematics benches
	$(PY) -m pytest -q

# each configuration whole; a configuration that fails stops the target
signoff: gds
	@for c in $(CONFIGS); do \
	  echo "== signoff run signoff/$$c.toml"; \
	  signoff run signoff/$$c.toml || exit 1; \
	done

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

test:
	$(MAKE) venv
	$(MAKE) sizing
	$(MAKE) schematics benches
	$(MAKE) pytest
	$(MAKE) rings
	$(MAKE) spirals
	$(MAKE) signoff
	$(MAKE) pending

clean:
	rm -rf build
