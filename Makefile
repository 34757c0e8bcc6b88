PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
BLOCKS := ota tgate tgate_vg caparray sc_integrator
SCHEMATIC_BLOCKS := lowpass
ANILAY := $(wildcard anilay/*.tcl)
ifeq ($(strip $(PYTHON_EXE)),)
PYTHON_EXE := /opt/eda/bin/python3
endif
export PYTHON_EXE

.PHONY: all layouts netlists params check-rings test clean
.SECONDEXPANSION:

all: params netlists layouts

params: $(BLOCKS:%=build/params/%.ok) $(SCHEMATIC_BLOCKS:%=build/params/%.ok)

build/params/%.ok: blocks/$$*/params.tcl blocks/$$*/$$*.spice blocks/check_params.tcl
	@mkdir -p $(@D)
	tclsh blocks/check_params.tcl blocks/$*
	@touch $@

netlists: $(BLOCKS:%=build/spice/%.spice) $(SCHEMATIC_BLOCKS:%=build/spice/%.spice)

build/spice/%.spice: blocks/$$*/$$*.spice build/params/%.ok
	@mkdir -p $(@D)
	cp $< $@

layouts: $(BLOCKS:%=build/gds/%.gds) build/gallery.ok

build/gds/%.gds: blocks/$$*/layout.tcl blocks/$$*/params.tcl $(ANILAY) build/params/%.ok
	@mkdir -p build/gds build/mag build/log
	ANILAY_ROOT=$(CURDIR) $(MAGIC) blocks/$*/layout.tcl < /dev/null > build/log/$*.layout.txt 2>&1 \
		|| { tail -20 build/log/$*.layout.txt; exit 1; }
	@grep -q '^layout written' build/log/$*.layout.txt \
		|| { tail -20 build/log/$*.layout.txt; echo "layout script for $* did not finish"; exit 1; }

# the integrator places the OTA cell that the OTA's own script wrote, and
# draws its switches and array from their blocks' parameters
build/gds/sc_integrator.gds: build/gds/ota.gds blocks/tgate/params.tcl blocks/caparray/params.tcl

# tgate_vg is drawn by the transmission gate's own script
build/gds/tgate_vg.gds: blocks/tgate/layout.tcl

build/gallery.ok: blocks/gallery/layout.tcl $(ANILAY)
	@mkdir -p build/gds build/mag build/log
	ANILAY_ROOT=$(CURDIR) $(MAGIC) blocks/gallery/layout.tcl < /dev/null > build/log/gallery.layout.txt 2>&1 \
		|| { tail -20 build/log/gallery.layout.txt; exit 1; }
	@grep -q '^layout written' build/log/gallery.layout.txt \
		|| { tail -20 build/log/gallery.layout.txt; echo "layout script for the gallery did not finish"; exit 1; }
	@touch $@

# Every built GDS is checked against its own schematic. The other blocks'
# schematics are read too, so that a block placing another block as a
# subcircuit can be counted.
check-rings: layouts
	@$(PYTHON_EXE) -c 'import klayout.db' > /dev/null 2>&1 \
		|| { echo "check-rings: PYTHON_EXE=$(PYTHON_EXE) is not a python with the klayout module"; exit 1; }
	@status=0; checked=0; \
	for gds in build/gds/*.gds; do \
		[ -f "$$gds" ] || continue; \
		name=$$(basename "$$gds" .gds); \
		if [ -f "blocks/$$name/$$name.spice" ]; then schematic="blocks/$$name/$$name.spice"; \
		elif [ -f "blocks/gallery/$$name.spice" ]; then schematic="blocks/gallery/$$name.spice"; \
		else echo "$$name: no schematic for $$gds in blocks/$$name/ or blocks/gallery/"; status=1; continue; fi; \
		others=""; \
		for block in $(BLOCKS); do \
			[ "$$block" = "$$name" ] || others="$$others --schematic blocks/$$block/$$block.spice"; \
		done; \
		$(PYTHON_EXE) checks/guard_rings.py "$$gds" --top "$$name" --schematic "$$schematic" $$others || status=1; \
		checked=$$((checked + 1)); \
	done; \
	[ "$$checked" -gt 0 ] || { echo "check-rings: no GDS under build/gds"; status=1; }; \
	exit $$status

test: all
	tclsh tests/run.tcl
	$(MAKE) check-rings
	signoff run signoff/sc_integrator.toml
	signoff run signoff/lowpass.toml

clean:
	rm -rf build
