# hs_block: synthesis, place and route, and its GDS, in build/block

BLOCK := build/block
BLOCK_FLOW := block/flow/common.tcl block/flow/checks.tcl template/hs_template.json
KIT_TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
KIT_LAYER_MAP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map
OPENROAD_ENV := BLOCK_DIR=$(BLOCK) LEF_DIR=build/views/lef LIBERTY=$(TYPICAL_LIB)

.PHONY: block block-synth block-place block-route block-gds

block: block-gds
block-synth: $(BLOCK)/hs_block.synth.v
block-place: $(BLOCK)/2_place.odb
block-route: $(BLOCK)/hs_block.odb
block-gds: $(BLOCK)/hs_block.gds

# Yosys's abc hangs where TMPDIR is long, so it runs with /tmp
$(BLOCK)/hs_block.synth.v: block/rtl/hs_block.v block/synth/synth.tcl block/synth/inverter_map.v scripts/block_mapping.py $(TYPICAL_LIB)
	mkdir -p $(BLOCK)
	mapping=$$($(PYTHON) scripts/block_mapping.py $(TYPICAL_LIB)) && echo "synthesis maps with $$mapping" && \
	TMPDIR=/tmp LIBERTY=$(TYPICAL_LIB) MAPPING=$$mapping RTL=block/rtl/hs_block.v TOP=hs_block \
		NETLIST=$@ REPORT=$(BLOCK)/synth_stat.txt yosys -q -l $(BLOCK)/synth.log -c block/synth/synth.tcl

$(BLOCK)/1_floorplan.odb: $(BLOCK)/hs_block.synth.v block/flow/floorplan.tcl $(BLOCK_FLOW) $(LEF)
	$(OPENROAD_ENV) NETLIST=$< openroad -no_init -exit block/flow/floorplan.tcl > $(BLOCK)/1_floorplan.log 2>&1 || { tail -20 $(BLOCK)/1_floorplan.log; exit 1; }

$(BLOCK)/2_place.odb: $(BLOCK)/1_floorplan.odb block/flow/place.tcl $(BLOCK_FLOW)
	$(OPENROAD_ENV) openroad -no_init -exit block/flow/place.tcl > $(BLOCK)/2_place.log 2>&1 || { tail -20 $(BLOCK)/2_place.log; exit 1; }

$(BLOCK)/hs_block.odb $(BLOCK)/hs_block.def $(BLOCK)/hs_block.routed.v &: $(BLOCK)/2_place.odb block/flow/route.tcl block/hs_block.sdc $(BLOCK_FLOW)
	$(OPENROAD_ENV) SDC=block/hs_block.sdc openroad -no_init -exit block/flow/route.tcl > $(BLOCK)/3_route.log 2>&1 || { tail -20 $(BLOCK)/3_route.log; exit 1; }
	grep -A30 '^Startpoint' $(BLOCK)/3_route.log

$(BLOCK)/hs_block.gds: $(BLOCK)/hs_block.def block/flow/merge.py $(GDS) $(LEF)
	$(PYTHON) block/flow/merge.py $< --top hs_block --map $(KIT_LAYER_MAP) \
		--lef $(KIT_TECH_LEF) $(LEF) --gds $(GDS) -o $@
