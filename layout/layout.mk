# Layouts of the drawn blocks

PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN := vco_ring vco_v2i vco_dac vco_divider vco_buffer
GDS_DIR ?= build/gds
GDS := $(DRAWN:%=$(GDS_DIR)/%.gds)

MERGED := $(DRAWN:%=build/merged/%.spice)

.PHONY: layout extract pictures

layout: $(GDS)

# Extract the drawn blocks and merge their fingers
# The kit models a multi-finger device through ng, so parallel fingers are joined into one device with their
# junction areas, and tied-off dummies, which carry no current, are dropped. Every capacitor stays.
extract: $(MERGED)

build/merged/%.spice: build/gds/%.gds scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

# Draw one block from its script
# IHP's PCells are run one at a time in KLayout's batch mode. Give every run a temporary folder of its own,
# because the kit's PCell library writes its preprocessed modules there under fixed names and deletes them,
# so two runs started together (two fault builds, or make -j) can lose each other's devices.
$(GDS_DIR)/vco_ring.gds: circuit/vco_stage.sp

$(GDS_DIR)/%.gds: layout/%.py layout/kit.py layout/rows.py circuit/%.sp
	mkdir -p $(@D)
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/$*.py -rd output=$@; \
	  status=$$?; rm -rf "$$scratch"; exit $$status

# Draw the pictures of the drawn blocks in doc/
pictures: $(GDS)
	for block in $(DRAWN); do \
	  scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -zz -r layout/picture.py -rd gds=$(GDS_DIR)/$$block.gds -rd png=doc/$${block}_layout.png; \
	  status=$$?; rm -rf "$$scratch"; [ $$status -eq 0 ] || exit $$status; \
	done
