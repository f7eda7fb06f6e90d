# ---------------------------------------------------------------------------
# Makefile   Benches, self-test and sign-off of semvoicemod
# ---------------------------------------------------------------------------

CONFIG           := signoff/semvoicemod.toml
TYPICAL          := tt_27C_1v20
SIGNOFF          ?= signoff

CORNERS          := tt_27C_1v20,ss_105C_1v08,ss_m40C_1v08,ff_m40C_1v32
CROSSINGS        := benches/crossing_corners.toml
CROSSING_ROWS    := signoff/crossings.toml
INT1_CONFIG      := signoff/int1_typ.toml
CROSSING_CORNERS := ss_m40C_1v32,ff_105C_1v08,ss_105C_1v08_bcs,ff_m40C_1v32_wcs
BLOCK_BENCHES    := ota1_ac ota2_ac int1_step int2_step comparator clockgen switch testmux

.PHONY: typ selftest check test transistors corners crossings

include tb/counter.mk
include layout/layout.mk

# The modulator's configuration simulates ota1 extracted from its GDS with
# its fingers merged, so every target that runs it builds that first.

# whole modulator, 300 clocks at +1/4 full scale
typ: $(OTA1_MERGED)
	$(SIGNOFF) sim $(CONFIG) mod_dc --corner $(TYPICAL) --samples 0 --out build/signoff/typ

# self-test through the ones counter in d_cosim
selftest: counter-cosim $(OTA1_MERGED)
	$(SIGNOFF) sim $(CONFIG) selftest_hi selftest_lo --corner $(TYPICAL) --out build/signoff/selftest

# whole modulator and amplifiers at every corner, int1 on six mismatch samples
corners: $(OTA1_MERGED)
	$(SIGNOFF) sim $(CONFIG) mod_dc ota1_ac ota2_ac --corner $(CORNERS) --samples 0 --out build/corners/corners
	$(SIGNOFF) sim $(CONFIG) int1_step --corner $(TYPICAL) --samples 6 --out build/corners/int1_samples

# Each block's shortest bench at the crossings of the ranges, outside CI.
# The output register's dynamic nodes leak most at ff and 105 C, where the
# self-test run shows whether its counts hold.
crossings: counter-cosim $(OTA1_MERGED)
	$(SIGNOFF) sim $(CROSSINGS) $(BLOCK_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings/blocks
	$(SIGNOFF) sim $(CROSSINGS) selftest_hi --corner ff_105C_1v08 --samples 0 --out build/crossings/register

# unit tests of the scripts
test:
	python3 -m pytest -q tests

# transistor count of each block of the top level
transistors:
	python3 tools/transistors.py spice/semvoicemod.sp

# Every row of the four configurations, then the CPU minutes and the open
# items. ota1's, the int1 fault's and the crossings' configurations run
# beside the modulator's, whose last runs leave cores idle, and their logs
# follow its own. Only SIGNOFF PASS or OPEN from each lets the target pass.
SIDE_LOGS := build/signoff_ota1.log build/signoff_int1.log build/signoff_crossings.log

check: test counter-cosim $(OTA1_MERGED)
	@mkdir -p build
	$(SIGNOFF) run $(OTA1_CONFIG) > build/signoff_ota1.log 2>&1 & ota1=$$!; \
	$(SIGNOFF) run $(INT1_CONFIG) > build/signoff_int1.log 2>&1 & int1=$$!; \
	$(SIGNOFF) run $(CROSSING_ROWS) > build/signoff_crossings.log 2>&1 & crossings=$$!; \
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff.log; \
	wait $$ota1 $$int1 $$crossings; \
	cat $(SIDE_LOGS); \
	python3 tools/cpu_minutes.py build/signoff/semvoicemod; \
	python3 tools/transistors.py spice/semvoicemod.sp; \
	echo "--- signoff/pending ---"; cat signoff/pending; \
	for log in $(SIDE_LOGS) build/signoff.log; do \
		tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || exit 1; \
	done
