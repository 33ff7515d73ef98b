* Whole-circuit bench pins but clk4 and speed
* The including deck sets trel and oc, drives clk4 and speed, and sets node dp.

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

* rst_n and oc_en from kit buffers (50 ps edges at the buffer inputs)
vrs rs0 vss PWL(0 0 {trel} 0 {trel+50p} {vdd})
xbrs rst_n rs0 vdd vss sg13g2_buf_1
voc oc0 vss {oc*vdd}
xboc oc_en oc0 vdd vss sg13g2_buf_1

xdut vdd vss inp inn vicm ibias clk4 rst_n speed oc_en q qb qclk bulcom
* power-up state of the hold capacitors (floating in reset with oc_en = 1;
* any state is cancelled in the first cancel phase)
.ic v(xdut.xsl.xcore.h1)=0.6 v(xdut.xsl.xcore.h2)=0.6
* The decks start their transient from this state (uic) with every other node
* at 0 V: a power-up with rst_n low and ibias ramping (the operating point at
* t = 0 failed at the slow corner, ss and -40 C, in the slicer benches).

* loads: q and qb each into a kit flip-flop clocked by qclk
xfq dq dqn qclk q rst_n vdd vss sg13g2_dfrbp_1
xfqb dqb dqbn qclk qb rst_n vdd vss sg13g2_dfrbp_1

