* Common whole-circuit harness for the bulcom benches (func_fast, func_slow).
* The deck sets, before including this file:
*   T     clk4 period (2.5n fast, 20n slow)     spd   speed pin level (1 or 0)
*   oc    oc_en pin level (1 or 0)               tset  wait after rst_n release, clk4 held, for V_BP
*   nd    decisions to run                     tmx   the time step cap (the settle window sets the run time)
* and a differential source vdiff (node dp, volts) whose value for decision k
* must hold from tk(k) to tk(k+1).
*
* Timing: rst_n is released at trel; clk4's first rising edge is at tc0. The
* sequencer lets its reset go on the second edge and enters cancel on the third,
* so decision k cancels from edge 3+4k, tracks from 4+4k, latches from 5+4k, and
* its result is in q from the latch on and when qclk rises on edge 6+4k.
.param trel=300n
.param tc0={trel+tset}
* clk4 runs for npre decisions before tc0: the on-levels and V_BP settle with
* the clock running, as they do in use (the Msp gates' charge shifts vsp by
* about 2 mV once clocked, and the bulk loop follows it)
.param tclk={tc0-4*T*npre}
.func tedge(n) {tc0+(n-1)*T}
.func tk(k) {tedge(1+4*k)+0.3*T}
.param tend={tedge(6+4*nd)}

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

* clk4 and the pins from kit buffers (50 ps edges at the buffer inputs)
vck ck0 vss PULSE(0 {vdd} {tclk} 50p 50p {T/2-50p} {T})
xbck clk4 ck0 vdd vss sg13g2_buf_2
vrs rs0 vss PWL(0 0 {trel} 0 {trel+50p} {vdd})
xbrs rst_n rs0 vdd vss sg13g2_buf_1
vsp sp0 vss {spd*vdd}
xbsp speed sp0 vdd vss sg13g2_buf_1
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

* timing for the .control part
.csparam T={T}
.csparam tc0={tc0}
.csparam tclk={tclk}
.csparam nd={nd}
.csparam tend={tend}
.csparam vddv={vdd}
.csparam tmax={tmx}
