# The sequencer: rtl/seq.sv synthesised to sg13g2_stdcell (typical library)
# and written as a SPICE subcircuit of the kit's cells, simulated as kit
# transistors (cell seq in signoff/bulcom.toml).

SEQ_PORTS := clk4 rst_n oc_en speed rst can trk lat oc_r spd_r qclk
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

seq: build/seq/seq.spice

build/seq/seq.spice: rtl/seq.sv syn/synth.tcl syn/json2spice.py syn/seq.mk
	@mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -q -l $(@D)/yosys.log -c syn/synth.tcl
	python3 syn/json2spice.py $(@D)/seq.json $(STDCELL_SPICE) $@ seq "$(SEQ_PORTS)"
	@echo "$@: seq synthesised to sg13g2_stdcell; simulated as kit transistors"
