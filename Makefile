# HASP: tools, cells and views

PYTHON ?= $(or $(PYTHON_EXE),python3)
JOBS ?= $(shell nproc)

CELLS := hs_inv_1 hs_tap
TOOLS := build/tools/hasp-compile build/tools/hasp-route build/tools/hasp-gds
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/views/lef/%.lef) build/views/lef/hs_site.lef

.PHONY: all tools cells views test clean
.DELETE_ON_ERROR:

all: tools cells

# C++ tools
tools: $(TOOLS)

$(TOOLS) &: CMakeLists.txt $(wildcard src/*.cpp src/*.hpp)
	cmake -S . -B build/tools -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build build/tools -j $(JOBS)

# Cells from their stick diagrams
cells: $(GDS) $(LEF)

build/gds/%.gds build/views/lef/%.lef: cells/%.stick template/hs_template.json build/tools/hasp-compile
	build/tools/hasp-compile --gds build/gds/$*.gds --lef build/views/lef/$*.lef $<

build/views/lef/hs_site.lef: template/hs_template.json build/tools/hasp-compile
	build/tools/hasp-compile --site-lef $@

# Committed copies of the built views
views: cells
	mkdir -p views/lef
	cp $(LEF) views/lef/

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/hasp.toml

clean:
	rm -rf build
