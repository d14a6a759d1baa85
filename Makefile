# HASP: tools, cells and views

PYTHON ?= $(or $(PYTHON_EXE),python3)
JOBS ?= $(shell nproc)

CELLS := hs_inv_1 hs_tap hs_lsup_1 hs_isolo_1 hs_isohi_1 hs_lsdn_2 hs_fill_1 hs_fill_2 hs_fill_4
# Corners as the locked limits give them; the typical one has process tt
LIMITS := signoff/hasp.limits.toml
CORNERS := $(shell awk -F'"' '/^name = /{print $$2}' $(LIMITS))
TYPICAL := $(shell awk -F'"' '/^name = /{name = $$2} /^process = "tt"/{print name}' $(LIMITS))
ifneq ($(words $(TYPICAL)),1)
$(error $(LIMITS) must hold exactly one corner of process tt)
endif

TOOLS := build/tools/hasp-compile build/tools/hasp-route build/tools/hasp-gds build/tools/hasp-char build/tools/hasp-ksweep build/tools/hasp-unit build/tools/hasp-unit-lef build/tools/hasp-contention
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/views/lef/%.lef) build/views/lef/hs_site.lef
DESCRIPTIONS := $(CELLS:%=build/cells/%.json)
NETLISTS := $(CELLS:%=build/extracted/%.spice)
LIBERTY := $(CORNERS:%=build/views/lib/hasp_%.lib)
TYPICAL_LIB := build/views/lib/hasp_$(TYPICAL).lib

# Files of the two kits under PDK_ROOT. The IHP kit gives the layers, rules and models of every
# cell; the sky130 kit gives only the Liberty of the installed shifter and isolation cells that
# the comparison and the datasheets set ours beside.
IHP_KIT := $(PDK_ROOT)/ihp-sg13g2
KIT_LAYERS := $(IHP_KIT)/libs.tech/klayout/tech/sg13g2.lyp
KIT_RULES := $(IHP_KIT)/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
KIT_MODELS := $(IHP_KIT)/libs.tech/ngspice/models/cornerMOSlv.lib $(IHP_KIT)/libs.tech/ngspice/models/cornerMOShv.lib
KIT_LIB := $(IHP_KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SHIFTER_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RESULTS := doc/results/hasp_values.csv doc/results/hasp_stress_values.csv
VERILOG := $(CELLS:%=build/views/verilog/%.v)
DATASHEETS := $(CELLS:%=build/views/datasheets/%.rst) $(CELLS:%=build/views/datasheets/%.svg)

.PHONY: all tools cells extract characterise generated reports views test clean shifter-study
.DEFAULT_GOAL := all
.DELETE_ON_ERROR:

# A kit file that is missing stops the first rule that reads it, naming the file and its kit
$(KIT_LAYERS) $(KIT_RULES) $(KIT_MODELS) $(KIT_LIB):
	@echo "$@ is missing: the IHP SG13G2 kit (ihp-sg13g2) must be installed under PDK_ROOT ($(or $(PDK_ROOT),not set))" >&2; exit 1

$(SHIFTER_LIB):
	@echo "$@ is missing: the sky130 kit (sky130A, library sky130_fd_sc_hd) must be installed under PDK_ROOT ($(or $(PDK_ROOT),not set)) for the comparison and the datasheets" >&2; exit 1

all: tools cells characterise generated block

# C++ tools
tools: $(TOOLS)

$(TOOLS) &: CMakeLists.txt $(wildcard src/*.cpp src/*.hpp tests/unit/*.cpp tests/unit/*.hpp)
	cmake -S . -B build/tools -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build build/tools -j $(JOBS)

# Cells from their stick diagrams
cells: $(GDS) $(LEF) $(DESCRIPTIONS)

build/gds/%.gds build/views/lef/%.lef build/cells/%.json &: cells/%.stick template/hs_template.json build/tools/hasp-compile \
		| $(KIT_LAYERS) $(KIT_RULES)
	build/tools/hasp-compile --gds build/gds/$*.gds --lef build/views/lef/$*.lef --describe build/cells/$*.json $<

build/views/lef/hs_site.lef: template/hs_template.json build/tools/hasp-compile | $(KIT_LAYERS) $(KIT_RULES)
	build/tools/hasp-compile --site-lef $@

# Netlists with parasitics, exactly as signoff's own checks simulate them
extract: $(NETLISTS)

$(NETLISTS) &: $(GDS) $(CELLS:%=cells/%.cdl) signoff/hasp.toml
	signoff extract signoff/hasp.toml $(CELLS)

# Liberty at every locked corner
characterise: $(LIBERTY)

$(LIBERTY) &: $(NETLISTS) $(LEF) $(CELLS:%=cells/%.stick) $(LIMITS) build/tools/hasp-char | $(KIT_MODELS)
	build/tools/hasp-char --jobs $(JOBS) $(CELLS:%=cells/%.stick)

# Verilog and datasheets from the Liberty
generated: $(VERILOG) $(DATASHEETS)

build/views/verilog/%.v: build/cells/%.json $(TYPICAL_LIB) scripts/verilog_view.py scripts/liberty.py
	$(PYTHON) scripts/verilog_view.py $< $(TYPICAL_LIB) $@

build/views/datasheets/%.rst build/views/datasheets/%.svg &: build/cells/%.json build/gds/%.gds $(LIBERTY) \
		$(LIMITS) signoff/hasp.toml signoff/hasp_stress.limits.toml $(wildcard $(RESULTS)) $(SHIFTER_LIB) \
		template/hs_template.json scripts/datasheet.py scripts/comparison.py scripts/precision.py scripts/signoff_run.py \
		scripts/verilog_view.py scripts/liberty.py | $(KIT_LAYERS)
	$(PYTHON) scripts/datasheet.py $< build/gds/$*.gds --shifter-lib $(SHIFTER_LIB) --out-dir $(@D)

# The k sweep report, the kit comparison and the recorded figures of whole signoff runs
reports: $(TYPICAL_LIB) build/block/hs_block.summary.csv | $(KIT_LIB) $(SHIFTER_LIB)
	test -f build/signoff/hasp/report.json || { echo "reports need a whole run of signoff/hasp.toml first"; exit 1; }
	test -f build/signoff/hasp_stress/report.json || { echo "reports need a whole run of signoff/hasp_stress.toml first"; exit 1; }
	$(PYTHON) scripts/k_report.py --run build/signoff/hasp --limits $(LIMITS) --out build/doc/k_sweep.rst
	$(PYTHON) scripts/comparison.py $(TYPICAL_LIB) $(KIT_LIB) -o build/doc/comparison.rst --run build/signoff/hasp --corner $(TYPICAL) --shifter-lib $(SHIFTER_LIB)
	$(PYTHON) scripts/datasheet.py --record-run build/signoff/hasp build/doc/results/hasp_values.csv
	$(PYTHON) scripts/datasheet.py --record-run build/signoff/hasp_stress build/doc/results/hasp_stress_values.csv \
		--config signoff/hasp_stress.toml --limits signoff/hasp_stress.limits.toml
	mkdir -p doc/results
	cp build/doc/k_sweep.rst build/doc/comparison.rst doc/
	cp build/doc/results/hasp_values.csv build/doc/results/hasp_stress_values.csv doc/results/
	cp build/block/hs_block.summary.csv doc/results/hs_block.csv

# The shifter study: every candidate core beside the kit's sg13g2_LevelUp at the locked and stress
# corners. It runs for minutes, so it is in neither all nor CI. STUDY_OPTIONS can add, for example,
# --extracted hs_lsup_1=build/extracted/hs_lsup_1.spice.
shifter-study: build/tools/hasp-contention build/tools/hasp-compile | $(KIT_MODELS)
	$(PYTHON) benches/shifter_study/study.py --jobs $(JOBS) $(STUDY_OPTIONS)

# Committed copies of the built views
views: all
	mkdir -p views/lef views/lib views/verilog doc/datasheets
	cp $(LEF) views/lef/
	cp $(LIBERTY) views/lib/
	cp $(VERILOG) views/verilog/
	cp $(DATASHEETS) doc/datasheets/

include block/block.mk

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/hasp.toml
	signoff run signoff/hasp_stress.toml

clean:
	rm -rf build
