# ==============================================================================
# Makefile             cosine-gain build, benches and sign-off
# ==============================================================================

export PDK      := ihp-sg13g2

SHELL   := bash
ROOT    := $(CURDIR)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG  := signoff/otra.toml
BENCHES := op dc ac offset thd rin topgain thdc
LEAVES  := unit_nmos unit_pmos
TABLES  := build/tables/characterise.run
CHARLIB := $(addprefix lib/,characterise.tcl grid.tcl limits.tcl pool.tcl wrdata.tcl)
BUILT   := build/otra

.PHONY: all pdk layout tables summary otra size netlist compare rebuild signoff test sims study-cc \
        $(addprefix sim-,$(BENCHES)) clean

all: layout

pdk:
	@test -n "$(PDK_ROOT)" -a -d "$(PDK_ROOT)/$(PDK)" || \
	    { echo "PDK_ROOT must name the folder that holds $(PDK)" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------

tables: $(TABLES)

$(TABLES): spec/devices.tcl signoff/otra.limits.toml $(CHARLIB) | pdk
	tclsh bin/cosine-gain characterise

# The summary is committed, so it is made on request and not by the sign-off.
summary: $(TABLES)
	tclsh bin/cosine-gain summary

# ------------------------------------------------------------------------------
# Sizes, netlist and benches
# ------------------------------------------------------------------------------
# otra rewrites the committed design from the spec and the tables. The
# sign-off builds its own copy under build/otra, and signoff holds the
# committed files equal to it.

otra: size netlist

size: $(TABLES) | pdk
	tclsh bin/cosine-gain size otra

netlist:
	tclsh bin/cosine-gain netlist otra

compare: | pdk
	tclsh bin/cosine-gain compare otra

rebuild: $(TABLES) | pdk
	tclsh bin/cosine-gain size otra --out $(BUILT)
	tclsh bin/cosine-gain netlist otra --sizes $(BUILT)/otra.sizes --out $(BUILT) \
	    --benches $(BUILT)/bench

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

layout: $(foreach leaf,$(LEAVES),build/layout/$(leaf).gds)

build/layout/%.gds: layout/leaf/%.tcl layout/leaf/common.tcl | pdk
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/$< < /dev/null
	test -s $@

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff: pdk tables layout rebuild
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Benches on the schematic
# ------------------------------------------------------------------------------

sims: $(addprefix sim-,$(BENCHES))

sim-offset: pdk
	signoff sim $(CONFIG) offset --schematic --samples 30

sim-%: pdk
	signoff sim $(CONFIG) $* --schematic

# Every bench at every corner with Cc taken out of the schematic, for the
# design study of Cc. signoff sim exits non-zero when a row is missed, which
# the study expects, so each exit status is logged and the loop goes on.
study-cc: pdk
	mkdir -p build/study
	grep -q '^xcc ' design/otra/otra.spice || { echo "study-cc: the schematic has no xcc" >&2; exit 1; }
	grep -v '^xcc ' design/otra/otra.spice > build/study/otra_nocc.spice
	for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --schematic -D schematic=build/study/otra_nocc.spice; \
	    echo "study-cc: $$bench exited $$?"; \
	done 2>&1 | tee build/study/nocc.txt

# ------------------------------------------------------------------------------
# Own tests
# ------------------------------------------------------------------------------

# The sizer and comparison tests read the full tables.
test: $(TABLES)
	tclsh tests/all.tcl

clean:
	rm -rf build
