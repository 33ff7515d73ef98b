delay_fast: clock-to-output delay through the SR latch, whole slicer (bulcom), 100 MS/s, 10 mV
* +10 and -10 mV alternate, so every decision toggles q. The deck writes the
* decisions' waveforms; benches/tcq.py times them (see there): tcq from clk4 at
* the pin crossing VDD/2 on the edge that starts latch to q crossing VDD/2,
* with each segment (seq, regeneration, SR latch) printed.
.param T=2.5n spd=1 oc=1 tset=4u nd=8 tmx=0.25n
vdiff dp vss PWL(0 10m {4*T-20p} 10m {4*T} -10m {8*T-20p} -10m {8*T} 10m) r=0 td={tk(0)}
.include bulcom_tb.inc
.include ../spice/bulcom.spice
.control
set num_threads=1
save clk4 q xdut.xsl.outp xdut.xsl.outn xdut.lat xdut.xsl.vbp
tran 5p $&tend $&tc0 $&tmax uic
* V_BP at the first and last decision (design review DR7): over 5 mV apart,
* or not read, ends the run with ERROR
let tv1 = tc0 + 2*T
let tv2 = tc0 + (4*nd)*T
let vbp1 = -1
let vbp2 = -1
meas tran vbp1 find v(xdut.xsl.vbp) at=$&tv1
meas tran vbp2 find v(xdut.xsl.vbp) at=$&tv2
let vbp_step_mv = abs(vbp2 - vbp1) * 1000
echo "vbp_first_v = $&vbp1"
echo "vbp_last_v = $&vbp2"
echo "vbp_step_mv = $&vbp_step_mv"
if (vbp1 lt 0) or (vbp2 lt 0) or (vbp_step_mv gt 5)
  echo "ERROR: V_BP over the decisions: not read, or moved over 5 mV: no figures"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata delay_fast.txt v(clk4) v(q) v(xdut.xsl.outp) v(xdut.xsl.outn) v(xdut.lat)
let tper_ns = T * 1e9
echo "tcq_period_ns = $&tper_ns"
.endc
.end
