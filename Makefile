BUILD ?= build
JOBS ?= 2
CORNER ?= tt_025C_1v80

.PHONY: all deps build lib lib-plain lib-extracted rings test

all: deps lib

deps:
	scripts/install_deps.sh

build:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $(JOBS)

# every cell is characterised on extracted netlists, and the release of lib/cells_extracted.txt
# holds those whose kit median meets the specification's 10 percent
lib: lib-plain lib-extracted
	$(BUILD)/unripple report netlists --plain lib/unripple_tt.lib --extracted $(BUILD)/lib/unripple_tt_extracted_all.lib \
	  --corner $(CORNER) --build $(BUILD) --kit-limit 10 --release lib/cells_extracted.txt -o reports/$(CORNER)/netlists.md

lib-plain: build
	$(BUILD)/unripple char --cells lib/cells.txt --corner $(CORNER) --netlist plain -j $(JOBS) \
	  --report reports/$(CORNER)/char_plain.md --scaling-report reports/$(CORNER)/scaling.md \
	  --compact-report reports/$(CORNER)/compact.md
	$(BUILD)/unripple lib --cells lib/cells.txt --corner $(CORNER) -o lib/unripple_tt.lib \
	  --macro $(BUILD)/lib/unripple_tt_macro.lib --verilog verilog

lib-extracted: build
	$(BUILD)/unripple char --cells lib/cells.txt --corner $(CORNER) --netlist extracted -j $(JOBS) \
	  --report reports/$(CORNER)/char_extracted.md --scaling-report reports/$(CORNER)/scaling_extracted.md \
	  --compact-report reports/$(CORNER)/compact_extracted.md
	$(BUILD)/unripple lib --netlist extracted --cells lib/cells.txt --corner $(CORNER) \
	  -o $(BUILD)/lib/unripple_tt_extracted_all.lib --macro $(BUILD)/lib/unripple_tt_extracted_all_macro.lib
	$(BUILD)/unripple lib --netlist extracted --cells lib/cells_extracted.txt --corner $(CORNER) \
	  -o lib/unripple_tt_extracted.lib --macro $(BUILD)/lib/unripple_tt_extracted_macro.lib --verilog verilog/extracted

# the rings of tests/cases/rings.txt on the committed library, each transistor ring run too
rings: build
	scripts/read_rings.sh lib/unripple_tt.lib tests/cases/rings.txt reports/$(CORNER)/rings.md --all-spice

test:
	JOBS=$(JOBS) scripts/test.sh
