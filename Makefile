# ==============================================================================
# Makefile             cosine-gain build, benches and sign-off
# ==============================================================================

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

SHELL   := bash
ROOT    := $(CURDIR)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG  := signoff/otra.toml
BENCHES := op dc ac offset thd rin
LEAVES  := unit_nmos unit_pmos

.PHONY: all layout signoff test sims $(addprefix sim-,$(BENCHES)) clean

all: layout

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

layout: $(foreach leaf,$(LEAVES),build/layout/$(leaf).gds)

build/layout/%.gds: layout/leaf/%.tcl
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/$< < /dev/null
	test -s $@

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff: layout
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Benches on the schematic
# ------------------------------------------------------------------------------

sims: $(addprefix sim-,$(BENCHES))

sim-offset:
	signoff sim $(CONFIG) offset --schematic --samples 30

sim-%:
	signoff sim $(CONFIG) $* --schematic

# ------------------------------------------------------------------------------
# Own tests
# ------------------------------------------------------------------------------

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
