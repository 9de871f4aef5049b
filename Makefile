# Sibtick build. `make` builds every generated view from source; `make loop` runs the locked loop at
# the typical corner (the main job); `make test` runs the script tests, then signoff on each
# configuration in signoff/.

SHELL      := bash
# PDK_ROOT: the root of the process kits, from the machine's environment.
ifndef PDK_ROOT
$(error PDK_ROOT is not set: the root of the process kits)
endif
export PDK_ROOT
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
ANALOG     := sibtick_gen sibtick_kdist sibtick_rc sibtick_c0 sibtick_int sibtick_v2i sibtick_vco
NETLISTS   := $(ANALOG:%=build/xschem/%.spice)
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists rtl layout loop test tests crossings plots clean
all: netlists rtl layout

netlists: $(NETLISTS)

# xschem needs a ~/.xschem folder; CI starts with an empty HOME.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; exit 1; }

rtl: build/rtl/sibtick_phase.spice

build/rtl/sibtick_phase.spice: rtl/sibtick_phase.sv scripts/synth_phase.tcl
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth_phase.log -c scripts/synth_phase.tcl

# Drawn cells: layout/CELL.tcl is one Magic script a cell; run in build/layout, it writes
# CELL.gds there (never committed).
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS    := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl >$*.log 2>&1 </dev/null \
	  || { cat $*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "$@: not written"; exit 1; }

loop: all
	signoff sim signoff/sibtick.toml loop --corner tt

tests:
	tclsh tests/all.tcl

test: all tests
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

# Crossings (outside CI): each block's shortest bench and the bracket bench once at each crossing
# corner of benches/crossings.toml; everything printed, failures too, goes to build/crossings.txt and
# is recorded in the design notes. CROSS_JOBS runs side by side (one ngspice thread each).
CROSS_CORNERS := ss_cold_hv,ff_hot_lv,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot
CROSS_BENCHES := gen_loop gen_start kdist_rout kdist_en rc_window c0 phase_timing int_loop vco_tune \
                 vco_floor bracket
CROSS_JOBS    ?= 4
crossings: all
	signoff sim benches/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) -j $(CROSS_JOBS) \
	  --out build/crossings 2>&1 | tee build/crossings.txt

# The datasheet's curves (doc/img/*.png) from the whole-loop runs that `make test` leaves, made by
# scripts/plots.tcl and ImageMagick's convert. Not part of CI.
RUNDIR ?= build/signoff/sibtick/spec
plots:
	@mkdir -p build/plots doc/img
	tclsh scripts/plots.tcl $(RUNDIR) build/plots
	for n in settling drift; do convert mvg:build/plots/$$n.mvg doc/img/$$n.png || exit 1; done

clean:
	rm -rf build
