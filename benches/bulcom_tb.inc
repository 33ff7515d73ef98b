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
* Input timing: decision k's input is applied 0.3 T after edge 2+4k, the end
* of the latch before it, and held through its own latch, since S1/S2 connect
* the inputs through latch (Bulcom architecture, Phases) and the decision
* rests on them until the latch has split; the datasheet states this hold.
* Applied 0.3 T after the latch edge, as first drawn, the next input drove
* the input pair into a latch that had not split at the slow corner (latch
* starts about 0.7 ns after its clk4 edge there; doc/failures.md, 64).
.param trel=300n
.param tc0={trel+tset}
* clk4 runs for npre decisions before tc0: the on-levels and V_BP settle with
* the clock running, as they do in use (the Msp gates' charge shifts vsp by
* about 2 mV once clocked, and the bulk loop follows it)
.param tclk={tc0-4*T*npre}
.func tedge(n) {tc0+(n-1)*T}
.func tk(k) {tedge(2+4*k)+0.3*T}
.param tend={tedge(6+4*nd)}

* clk4 and speed from kit buffers (50 ps edges at the buffer inputs)
vck ck0 vss PULSE(0 {vdd} {tclk} 50p 50p {T/2-50p} {T})
xbck clk4 ck0 vdd vss sg13g2_buf_2
vsp sp0 vss {spd*vdd}
xbsp speed sp0 vdd vss sg13g2_buf_1

.include bulcom_pins.inc

* timing for the .control part
.csparam T={T}
.csparam tc0={tc0}
.csparam tclk={tclk}
.csparam nd={nd}
.csparam tend={tend}
.csparam vddv={vdd}
.csparam tmax={tmx}
