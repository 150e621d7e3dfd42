# ==============================================================================
# Makefile             cosine-gain build, benches and sign-off
# ==============================================================================

export PDK      := ihp-sg13g2

SHELL   := bash
ROOT    := $(CURDIR)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG  := signoff/otra.toml
BENCHES := op headroom dc ac offset inptied thd rin topgain thdc
LEAVES  := unit_nmos unit_pmos
PYTHON  := $(or $(PYTHON_EXE),python3)
TILER   := layout/otra.tcl layout/leaf/row.tcl layout/leaf/passive.tcl layout/leaf/common.tcl \
           lib/floorplan.tcl lib/sizes.tcl lib/otra_b.tcl lib/writer.tcl layout/extblock.py
TABLES  := build/tables/characterise.run
CHARLIB := $(addprefix lib/,characterise.tcl grid.tcl limits.tcl pool.tcl wrdata.tcl)
BUILT   := build/otra

.PHONY: all pdk layout tables summary otra size netlist compare rebuild signoff test sims study-cc \
        study-cc-layout \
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

layout: $(foreach leaf,$(LEAVES),build/layout/$(leaf).gds) build/layout/otra.gds

build/layout/%.gds: layout/leaf/%.tcl layout/leaf/common.tcl | pdk
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/$< < /dev/null
	test -s $@

# ------------------------------------------------------------------------------
# OTRA layout
# ------------------------------------------------------------------------------
# The tiler draws every cell from the committed sizes. Magic writes rppd
# without the EXTBlock layer that the kit's decks read, so extblock.py adds it.

build/layout/otra.gds: design/otra/otra.sizes $(TILER) | pdk
	rm -rf build/layout/otra && mkdir -p build/layout/otra
	cd build/layout/otra && SIZES=$(ROOT)/design/otra/otra.sizes GDS=drawn.gds \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/layout/otra.tcl < /dev/null > tiler.log
	test -s build/layout/otra/drawn.gds
	$(PYTHON) layout/extblock.py build/layout/otra/drawn.gds $@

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

sim-inptied: pdk
	signoff sim $(CONFIG) inptied --schematic --samples 30

sim-%: pdk
	signoff sim $(CONFIG) $* --schematic

# The design study of Cc. share runs the dc bench at every corner on the
# schematic and on a copy without Cc, which it writes to build/study, and
# prints the share of Cp that Cc sets; it exits 1 when that share is below
# cc_share_target at a corner. Every bench then runs at every corner on the
# copy. signoff sim exits non-zero when a row is missed, which the study
# expects without Cc, so each exit status is logged and the loop goes on. The
# target exits with the status of share.
study-cc: pdk
	mkdir -p build/study
	tclsh bin/cosine-gain share otra 2>&1 | tee build/study/share.txt; \
	share=$${PIPESTATUS[0]}; \
	test -s build/study/otra_nocc.spice || exit 1; \
	for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --schematic -D schematic=build/study/otra_nocc.spice; \
	    echo "study-cc: $$bench exited $$?"; \
	done 2>&1 | tee build/study/nocc.txt; \
	echo "study-cc: share exited $$share"; \
	exit $$share

# The same share on the extracted layout. The extraction names Cc by its
# nets only, so its instance is renamed xcc for share to find and leave out.
study-cc-layout: pdk layout
	signoff extract $(CONFIG) otra
	mkdir -p build/study
	sed -E 's/^X[0-9]+ z OUT cap_cmim /xcc z OUT cap_cmim /' build/extracted/otra.spice \
	    > build/study/otra_extracted.spice
	tclsh bin/cosine-gain share otra --schematic build/study/otra_extracted.spice \
	    --without build/study/otra_extracted_nocc.spice --out build/study/cc_share_extracted.tsv

# ------------------------------------------------------------------------------
# Own tests
# ------------------------------------------------------------------------------

# The sizer and comparison tests read the full tables.
test: $(TABLES)
	tclsh tests/all.tcl

clean:
	rm -rf build
