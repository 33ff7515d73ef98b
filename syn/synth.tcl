# Synthesis of the sequencer to sg13g2_stdcell (typical library).
# Run from the project's root: yosys -c syn/synth.tcl (make seq does).
# Writes build/seq/seq.json, the mapped netlist that syn/json2spice.py turns
# into the kit-transistor SPICE subcircuit, and build/seq/seq_syn.v.

set pdk  $::env(PDK_ROOT)/ihp-sg13g2
set lib  $pdk/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out  build/seq

# Small drive only: the outputs drive the phases cell alone. No scan, clock
# gating, three-state, delay or tie cells (constants go to the supplies).
# dfrbp_1 rather than dfrbpq_1: the flops that reset to 1 (rst, qclk, oc_r)
# store the inverse and drive their output from Q_N, with no inverter.
set dont_use {
  *_2 *_4 *_8 *_16
  sg13g2_sdf* sg13g2_lgcp* sg13g2_slgcp* sg13g2_ebufn* sg13g2_einvn*
  sg13g2_dlygate* sg13g2_tie* sg13g2_sighold sg13g2_antennanp
  sg13g2_decap* sg13g2_fill* sg13g2_dfrbpq*
}
set du {}
foreach c $dont_use { lappend du -dont_use $c }

yosys read_liberty -lib $lib
yosys read_slang rtl/seq.sv --top seq
yosys hierarchy -check -top seq
yosys synth -top seq -flatten
yosys dfflibmap -liberty $lib {*}$du
yosys abc -liberty $lib {*}$du
yosys opt_clean -purge
yosys check -assert
yosys tee -o $out/seq.stat stat -liberty $lib
yosys write_json $out/seq.json
yosys write_verilog -noattr $out/seq_syn.v
