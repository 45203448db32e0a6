# ------------------------------------------------------------------
# Makefile  Builds the stelix cells and runs sign-off
# ------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
SOURCES := $(wildcard stelix/*.tcl stelix/layout/*) cells/build.tcl cells/primitives.tcl

.PHONY: all cells signoff test clean

all: signoff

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
# Sign-off and tests
# ------------------------------------------------------------------

signoff: cells
	signoff run signoff/primitives.toml

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
