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

.PHONY: layout layout-png

# Magic reads its script from stdin once the file ends, hence /dev/null.
$(OTA1_GDS): layout/ota1.tcl
	@mkdir -p build
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ota1.tcl \
		< /dev/null > build/layout.log 2>&1
	@test -s $@ || { tail -n 20 build/layout.log; echo "no $@"; exit 1; }

# extraction and LVS, then DRC and the bench at every corner on the extracted netlist
layout: $(OTA1_GDS)
	$(SIGNOFF) extract $(OTA1_CONFIG) ota1
	$(SIGNOFF) run $(OTA1_CONFIG) -j $(LAYOUT_JOBS) --only drc,lvs,pex,spec

layout-png: $(OTA1_GDS)
	$(PYTHON_EXE) layout/plot.py $(OTA1_GDS) doc/ota1_layout.png
