OPENVAF ?= openvaf
IVERILOG ?= iverilog

.PHONY: pair sequencer

pair: build/osdi/bolometer_pair.osdi

# generic code so that a build folder copied to another machine still loads
build/osdi/%.osdi: benches/parts/%.va
	@mkdir -p $(@D)
	$(OPENVAF) --target_cpu generic -o $@ $< >/dev/null
	@test -s $@

sequencer: build/seq/throic_seq.vvp

build/seq/throic_seq.vvp: rtl/throic_seq.sv benches/parts/throic_seq_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s throic_seq_cosim -o $@ $^

# the bench runner fills in $ROOT in the deck only, not in what the deck includes,
# so benches include this copy with the repository and kit paths written out
sequencer: build/seq/sequencer.sp

build/seq/sequencer.sp: benches/parts/sequencer.sp
	@mkdir -p $(@D)
	sed -e 's|$$ROOT|$(CURDIR)|g' -e 's|$$PDK_ROOT|$(PDK_ROOT)|g' $< > $@
