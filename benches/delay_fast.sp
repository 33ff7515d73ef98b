delay_fast: clock-to-output delay through the SR latch, whole slicer (bulcom), 100 MS/s, 10 mV
* +10 and -10 mV alternate, so every decision toggles q. The deck writes the
* decisions' waveforms; benches/tcq.py times them (see there): tcq from clk4 at
* the pin crossing VDD/2 on the edge that starts latch to q crossing VDD/2,
* with each segment (seq, regeneration, SR latch) printed.
.param T=2.5n spd=1 oc=1 tset=4u nd=8 tmx=0.1n
vdiff dp vss PWL(0 10m {4*T-20p} 10m {4*T} -10m {8*T-20p} -10m {8*T} 10m) r=0 td={tk(0)}
.include bulcom_tb.inc
.include ../spice/bulcom.spice
.control
set num_threads=1
save clk4 q xdut.xsl.outp xdut.xsl.outn xdut.xsl.lat
tran 5p $&tend $&tc0 $&tmax
set wr_singlescale
set wr_vecnames
wrdata delay_fast.txt v(clk4) v(q) v(xdut.xsl.outp) v(xdut.xsl.outn) v(xdut.xsl.lat)
echo "tcq_period_ns = $&T"
.endc
.end
