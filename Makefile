PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
BLOCKS := ota caparray
ANILAY := $(wildcard anilay/*.tcl)

.PHONY: all layouts netlists params test clean
.SECONDEXPANSION:

all: params netlists layouts

params: $(BLOCKS:%=build/params/%.ok)

build/params/%.ok: blocks/$$*/params.tcl blocks/$$*/$$*.spice blocks/check_params.tcl
	@mkdir -p $(@D)
	tclsh blocks/check_params.tcl blocks/$*
	@touch $@

netlists: $(BLOCKS:%=build/spice/%.spice)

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

build/gallery.ok: blocks/gallery/layout.tcl $(ANILAY)
	@mkdir -p build/gds build/mag build/log
	ANILAY_ROOT=$(CURDIR) $(MAGIC) blocks/gallery/layout.tcl < /dev/null > build/log/gallery.layout.txt 2>&1 \
		|| { tail -20 build/log/gallery.layout.txt; exit 1; }
	@grep -q '^layout written' build/log/gallery.layout.txt \
		|| { tail -20 build/log/gallery.layout.txt; echo "layout script for the gallery did not finish"; exit 1; }
	@touch $@

test: all
	tclsh tests/run.tcl
	signoff run signoff/sc_integrator.toml

clean:
	rm -rf build
