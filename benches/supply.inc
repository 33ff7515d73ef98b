* Supply, ibias, vicm, the inputs and rst_n of every transient bench
* The including deck sets trel and node dp (the differential input, volts).

* supply: everything the IP draws, ibias included, comes through vdd
vdd vdd 0 {vdd}
vss vss 0 0

* ibias: 10 uA sunk by the IP, a 100 ns ramp, 10 MOhm across the source
ib vdd ibias PWL(0 0 100n 10u)
rib vdd ibias 10meg
* the ibias pin's capacitance (1 pF): without it ngspice stopped with
* timestep too small at node ibias a few slow-mode decisions in, at tt
cib ibias vss 1p

* vicm 0.7 V through 10 kOhm
vcm vcm0 vss 0.7
rcm vcm0 vicm 10k

* inputs: vicm +- vdiff/2 through 1 kOhm each
bp inps vss V=0.7+v(dp)/2
bn inns vss V=0.7-v(dp)/2
rp inps inp 1k
rn inns inn 1k

* rst_n from a kit buffer (50 ps edge at its input)
vrs rs0 vss PWL(0 0 {trel} 0 {trel+50p} {vdd})
xbrs rst_n rs0 vdd vss sg13g2_buf_1
