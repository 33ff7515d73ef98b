* Whole-circuit bench pins but clk4 and speed
* The including deck sets trel and oc, drives clk4 and speed, and sets node dp.

.include supply.inc

* oc_en from a kit buffer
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

