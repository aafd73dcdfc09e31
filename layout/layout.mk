# Layouts of the drawn blocks

PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN := vco_ring vco_v2i
GDS := $(DRAWN:%=build/gds/%.gds)

MERGED := $(DRAWN:%=build/merged/%.spice)

.PHONY: layout extract

layout: $(GDS)

# Extract the drawn blocks and merge their fingers
# The kit models a multi-finger device through ng, so parallel fingers are joined into one device with their
# junction areas, and tied-off dummies, which carry no current, are dropped. Every capacitor stays.
extract: $(MERGED)

build/merged/%.spice: build/gds/%.gds scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

# Draw one block from its script
# IHP's PCells are run one at a time in KLayout's batch mode.
build/gds/vco_ring.gds: circuit/vco_stage.sp

build/gds/%.gds: layout/%.py layout/kit.py circuit/%.sp
	mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/$*.py -rd output=$@
