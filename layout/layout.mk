# ---------------------------------------------------------------------------
# layout.mk   Layout, extraction and extracted bench of ota1
# ---------------------------------------------------------------------------

MAGIC        ?= magic
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE   ?= python3
SIGNOFF      ?= signoff
LAYOUT_JOBS  ?= 3
OTA1_CONFIG  := signoff/ota1.toml
OTA1_GDS     := build/layout/ota1.gds
OTA1_PEX     := build/layout/ota1_pex
OTA1_MERGED  := build/layout/ota1_merged.spice

.PHONY: layout layout-png

# Magic reads its script from stdin once the file ends, hence /dev/null.
$(OTA1_GDS): layout/ota1.tcl
	@mkdir -p build
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ota1.tcl \
		< /dev/null > build/layout.log 2>&1
	@test -s $@ || { tail -n 20 build/layout.log; echo "no $@"; exit 1; }

# ---------------------------------------------------------------------------
# Extraction with merged fingers
# ---------------------------------------------------------------------------
# Magic extracts each drawn finger and dummy as a device of its own, 103
# against the schematic's 31, and every transient pays for each one. The
# configurations simulate Magic's netlist with the parallel fingers merged
# and the shorted dummies dropped, every extracted capacitor kept.
# signoff extract hands back the project's own netlist once the extracted
# key is set, and writes nothing for a layout that does not match, which
# would fail the planted fault's build. Magic's netlist is therefore taken
# from signoff's pex check on a configuration without that key. It names
# the nets as the schematic does wherever they match (ota1_ac probes cmc).
define OTA1_MAGIC_CONFIG
include = "signoff/ota1.limits.toml"
name    = "ota1_magic"

[library]
cells     = ["ota1"]
layout    = "$(OTA1_GDS)"
schematic = "spice/ota1.sp"
endef

$(OTA1_MERGED): $(OTA1_GDS) spice/ota1.sp layout/merge_fingers.py
	rm -f $@
	$(file > build/layout/ota1_magic.toml,$(OTA1_MAGIC_CONFIG))
	$(SIGNOFF) run build/layout/ota1_magic.toml --only pex --out $(OTA1_PEX) \
		> build/layout/ota1_pex.log 2>&1 || { cat build/layout/ota1_pex.log; exit 1; }
	$(PYTHON_EXE) layout/merge_fingers.py $(OTA1_PEX)/netlists/ota1.spice $@

# ---------------------------------------------------------------------------
# Sign-off of the drawn ota1
# ---------------------------------------------------------------------------
# LVS, then DRC and the bench at every corner on the merged netlist
layout: $(OTA1_MERGED)
	$(SIGNOFF) run $(OTA1_CONFIG) -j $(LAYOUT_JOBS) --only drc,lvs,pex,spec

layout-png: $(OTA1_GDS)
	$(PYTHON_EXE) layout/plot.py $(OTA1_GDS) doc/ota1_layout.png
