# HASP: tools, cells and views

PYTHON ?= $(or $(PYTHON_EXE),python3)
JOBS ?= $(shell nproc)

CELLS := hs_inv_1 hs_tap
# Corners as the locked limits give them; the typical one has process tt
LIMITS := signoff/hasp.limits.toml
CORNERS := $(shell awk -F'"' '/^name = /{print $$2}' $(LIMITS))
TYPICAL := $(shell awk -F'"' '/^name = /{name = $$2} /^process = "tt"/{print name}' $(LIMITS))
ifneq ($(words $(TYPICAL)),1)
$(error $(LIMITS) must hold exactly one corner of process tt)
endif

TOOLS := build/tools/hasp-compile build/tools/hasp-route build/tools/hasp-gds build/tools/hasp-char build/tools/hasp-ksweep build/tools/hasp-unit
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/views/lef/%.lef) build/views/lef/hs_site.lef
DESCRIPTIONS := $(CELLS:%=build/cells/%.json)
NETLISTS := $(CELLS:%=build/extracted/%.spice)
LIBERTY := $(CORNERS:%=build/views/lib/hasp_%.lib)
TYPICAL_LIB := build/views/lib/hasp_$(TYPICAL).lib
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
VERILOG := $(CELLS:%=build/views/verilog/%.v)
DATASHEETS := $(CELLS:%=build/views/datasheets/%.rst) $(CELLS:%=build/views/datasheets/%.svg)

.PHONY: all tools cells extract characterise generated reports views test clean
.DELETE_ON_ERROR:

all: tools cells characterise generated

# C++ tools
tools: $(TOOLS)

$(TOOLS) &: CMakeLists.txt $(wildcard src/*.cpp src/*.hpp tests/unit/*.cpp)
	cmake -S . -B build/tools -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build build/tools -j $(JOBS)

# Cells from their stick diagrams
cells: $(GDS) $(LEF) $(DESCRIPTIONS)

build/gds/%.gds build/views/lef/%.lef build/cells/%.json &: cells/%.stick template/hs_template.json build/tools/hasp-compile
	build/tools/hasp-compile --gds build/gds/$*.gds --lef build/views/lef/$*.lef --describe build/cells/$*.json $<

build/views/lef/hs_site.lef: template/hs_template.json build/tools/hasp-compile
	build/tools/hasp-compile --site-lef $@

# Netlists with parasitics, exactly as signoff's own checks simulate them
extract: $(NETLISTS)

$(NETLISTS) &: $(GDS) $(CELLS:%=cells/%.cdl) signoff/hasp.toml
	signoff extract signoff/hasp.toml $(CELLS)

# Liberty at every locked corner
characterise: $(LIBERTY)

$(LIBERTY) &: $(NETLISTS) $(LEF) $(CELLS:%=cells/%.stick) $(LIMITS) build/tools/hasp-char
	build/tools/hasp-char --jobs $(JOBS) $(CELLS:%=cells/%.stick)

# Verilog and datasheets from the Liberty
generated: $(VERILOG) $(DATASHEETS)

build/views/verilog/%.v: build/cells/%.json $(TYPICAL_LIB) scripts/verilog_view.py scripts/liberty.py
	$(PYTHON) scripts/verilog_view.py $< $(TYPICAL_LIB) $@

build/views/datasheets/%.rst build/views/datasheets/%.svg &: build/cells/%.json build/gds/%.gds $(LIBERTY) \
		$(LIMITS) template/hs_template.json scripts/datasheet.py scripts/verilog_view.py scripts/liberty.py
	$(PYTHON) scripts/datasheet.py $< build/gds/$*.gds --out-dir $(@D)

# The k sweep report and the kit comparison, from the figures of a whole signoff run
reports: $(TYPICAL_LIB)
	test -f build/signoff/hasp/report.json || { echo "reports need a whole run of signoff/hasp.toml first"; exit 1; }
	$(PYTHON) scripts/k_report.py --run build/signoff/hasp --limits $(LIMITS) --out build/doc/k_sweep.rst
	$(PYTHON) scripts/comparison.py $(TYPICAL_LIB) $(KIT_LIB) -o build/doc/comparison.rst --run build/signoff/hasp --corner $(TYPICAL)
	cp build/doc/k_sweep.rst build/doc/comparison.rst doc/

# Committed copies of the built views
views: all
	mkdir -p views/lef views/lib views/verilog doc/datasheets
	cp $(LEF) views/lef/
	cp $(LIBERTY) views/lib/
	cp $(VERILOG) views/verilog/
	cp $(DATASHEETS) doc/datasheets/

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/hasp.toml

clean:
	rm -rf build
