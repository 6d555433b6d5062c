PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
PYTHON ?= python3

include mk/parts.mk

CELLS := ref inj opamp cbank cclamp switches shf
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists clean

all: netlists pair sequencer layout

netlists: $(NETLISTS)

# every view is built on the kit, so a missing one stops the build at once with its path
.PHONY: kit
kit:
	@test -d $(KIT)/libs.tech || { echo "make: no ihp-sg13g2 kit at $(KIT) (set PDK_ROOT)" >&2; exit 1; }

# xschem needs its user folder, and one-second bursts of runs fail without the memory undo.
# It returns 0 and writes a device with no nodes where a symbol is missing, so its log decides.
build/netlist/%.spice: xschem/%.sch | kit
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x -l $(CURDIR)/$(@D)/$*.log --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) $< >/dev/null </dev/null
	@if grep -iE 'error|warning|not found' $(@D)/$*.log; then rm -f $@; exit 1; fi
	@test -s $@

clean:
	rm -rf build

# drawn core, one Magic script a block, each writing its GDS into build/layout
DRAWN := opamp cbank cclamp switches
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

.PHONY: layout
layout: $(LAYOUTS)

# Magic waits on its input after an error, so it reads /dev/null and its log decides
build/layout/%.gds: layout/%.tcl | kit
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null > $*.log 2>&1
	@if grep -E '^Error|error while|invalid command' $(@D)/$*.log; then rm -f $@; exit 1; fi
	@test -s $@

.PHONY: test
test:
	$(PYTHON) -m pytest -q tests

.PHONY: sim
# plot what the run wrote, then keep signoff's own exit status
sim: all
	signoff sim signoff/throic.toml frame --corner tt --out build/sim; status=$$?; \
	$(PYTHON) tools/plot_frame.py build/sim/spec/frame/tt/frame_wave.txt doc/frame_tt.png; \
	exit $$status

# block benches at every corner, and their table
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
BLOCK_CORNERS := tt ss_cold ff_hot
BLOCK_RUNS := $(foreach bench,$(BLOCK_BENCHES),$(foreach corner,$(BLOCK_CORNERS),build/blocks/$(bench)/$(corner).log))

.PHONY: blocks $(BLOCK_RUNS)
blocks: $(BLOCK_RUNS)
	$(PYTHON) tools/block_table.py build/blocks doc/blocks.md $(BLOCK_BENCHES)

# a failed run keeps its log and exit status for the table
$(BLOCK_RUNS): all
	@mkdir -p $(@D)
	signoff sim signoff/throic.toml $(notdir $(@D)) --corner $(basename $(@F)) --out $(basename $@) --schematic -j 1 > $@ 2>&1; \
		echo $$? > $(basename $@).status

# each block's shortest bench at the crossings that the three corners leave out, outside CI
.PHONY: crossings
crossings: all
	$(PYTHON) tools/crossings.py build/crossings doc/crossings.md --jobs 4

# pictures of the drawn blocks for the README and the datasheet
PICTURES := $(DRAWN:%=doc/layout_%.png)

.PHONY: pictures
pictures: $(PICTURES)

doc/layout_%.png: build/layout/%.gds tools/layout_png.py
	klayout -zz -r tools/layout_png.py -rd gds=$< -rd png=$@

# records too long for CI into doc/records.md, then the datasheet's plots from them, failures kept
.PHONY: records
records: all
	$(PYTHON) tools/records.py --jobs 2; status=$$?; \
	$(PYTHON) tools/plots.py || status=1; \
	exit $$status
