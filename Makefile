# ------------------------------------------------------------------
# Makefile  Builds the stelix cells and runs sign-off
# ------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC     := magic -dnull -noconsole -rcfile $(MAGICRC)
SOURCES   := $(wildcard stelix/*.tcl stelix/layout/*) cells/build.tcl cells/primitives.tcl
SPIRALS   := $(patsubst cells/%.spice,%,$(wildcard cells/stx_spiral_*.spice))
EXTRACTED := $(SPIRALS:%=build/pex/%.spice)

.PHONY: all cells pex size lna control signoff test clean

all: signoff

include extract/kpex.mk

# ------------------------------------------------------------------
# Models
# ------------------------------------------------------------------

models/inductor2.lib: stelix/model/spiral.tcl stelix/layout/common.tcl
	tclsh stelix/model/spiral.tcl --write $@

# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

build/gds/cells.done: $(SOURCES)
	mkdir -p build/gds
	$(MAGIC) cells/build.tcl < /dev/null > build/gds/magic.log 2>&1 || { tail -30 build/gds/magic.log; exit 1; }
	grep -q '^stelix: done' build/gds/magic.log || { tail -30 build/gds/magic.log; exit 1; }
	touch $@

cells: build/gds/cells.done

# ------------------------------------------------------------------
# Project extraction of the spiral cells
# ------------------------------------------------------------------

build/pex/%.spice: build/gds/cells.done cells/%.spice extract/pex.tcl extract/kpex.tcl \
		stelix/model/spiral.tcl $(KPEX_STAMP)
	mkdir -p build/pex
	tclsh extract/pex.tcl $* build/gds/$*.gds cells/$*.spice $@

pex: $(EXTRACTED)

# ------------------------------------------------------------------
# LNA sizing and schematic
# ------------------------------------------------------------------
#
# make size reruns the sizing steps and rewrites the committed
# blocks/lna/sizing.tcl; make lna only reads it.

size:
	tclsh stelix/design/jcopt.tcl --write build/design/jcopt.csv
	tclsh stelix/design/noise_match.tcl --jcopt build/design/jcopt.csv --write build/design/noise_match.tcl
	tclsh stelix/design/match.tcl --noise build/design/noise_match.tcl --write blocks/lna/sizing.tcl

blocks/lna/lna.spice: blocks/lna/sizing.tcl blocks/lna/schematic.tcl stelix/design/bias.tcl
	tclsh blocks/lna/schematic.tcl blocks/lna/sizing.tcl $@

lna: blocks/lna/lna.spice

# ------------------------------------------------------------------
# Tile register for d_cosim
# ------------------------------------------------------------------
#
# vlnggen exits 0 even when Verilator or g++ fails, so the rule
# removes the old library first and checks that a new one exists.

build/control/control.so: blocks/lna/control.v
	rm -rf build/control/control.so build/control/control_obj_dir
	mkdir -p build/control
	cd build/control && ngspice vlnggen ../../blocks/lna/control.v > vlnggen.log 2>&1
	test -f $@ || { tail -30 build/control/vlnggen.log; exit 1; }

control: build/control/control.so

# ------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------

signoff: cells pex models/inductor2.lib lna control
	signoff run signoff/primitives.toml
	signoff run signoff/lna.toml

test: kpex models/inductor2.lib control
	tclsh tests/all.tcl

clean:
	rm -rf build
