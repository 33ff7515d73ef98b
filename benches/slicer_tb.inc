* Common harness for the slicer-level benches (mc, bulk): the slicer without
* its sequencer, whose one-hot phases, registered oc_en and speed come from
* bench pulses through kit buffers, with the sequencer's timing.
* The deck sets: T (clk4 period), spd (speed level), tmx (time step cap), tset (wait after rst_n
* release with the phases held in reset, for V_BP), nd (decisions), and the
* oc_en waveform source voc (node oc0) and the differential input (node dp).
* Decision k cancels from tc0 + 4kT, tracks from +T, latches from +2T, and
* resets from +3T.
.param trel=300n
.param tc0={trel+tset}
* the phases run for npre decisions before tc0: the on-levels and V_BP
* settle with the clock running, as they do in use
.param tclk={tc0-4*T*npre}
.param tend={tc0+4*nd*T}

.include supply.inc

vph_r r1 vss PULSE({vdd} 0 {tclk} 50p 50p {3*T-50p} {4*T})
vph_c c1 vss PULSE(0 {vdd} {tclk} 50p 50p {T-50p} {4*T})
vph_t t1 vss PULSE(0 {vdd} {tclk+T} 50p 50p {T-50p} {4*T})
vph_l l1 vss PULSE(0 {vdd} {tclk+2*T} 50p 50p {T-50p} {4*T})
* held in reset again from tend, after the last decision's reset phase
bph_r r0 vss V=(time < {tend}) ? v(r1) : {vdd}
bph_c c0 vss V=(time < {tend}) ? v(c1) : 0
bph_t t0 vss V=(time < {tend}) ? v(t1) : 0
bph_l l0 vss V=(time < {tend}) ? v(l1) : 0
xbr rst r0 vdd vss sg13g2_buf_1
xbc can c0 vdd vss sg13g2_buf_1
xbt trk t0 vdd vss sg13g2_buf_1
xbl lat l0 vdd vss sg13g2_buf_1
xbo oc oc0 vdd vss sg13g2_buf_1
vsp sp0 vss {spd*vdd}
xbs spd sp0 vdd vss sg13g2_buf_1

xdut vdd vss inp inn vicm ibias rst_n rst can trk lat oc spd q qb slicer
* power-up state of the hold capacitors (any state is cancelled in the first cancel phase)
.ic v(xdut.xcore.h1)=0.6 v(xdut.xcore.h2)=0.6
* The decks start their transient from this state (uic) with every other node
* at 0 V: a power-up with rst_n low and ibias ramping. The operating point at
* t = 0 failed at the slow corner (ss, -40 C) on every run, also with an
* operating-point hint on the replica's outputs.
* q and qb each load a kit flip-flop, clocked by the start of reset
xfq dq dqn rst q rst_n vdd vss sg13g2_dfrbp_1
xfqb dqb dqbn rst qb rst_n vdd vss sg13g2_dfrbp_1

.csparam T={T}
.csparam tc0={tc0}
.csparam tclk={tclk}
.csparam nd={nd}
.csparam tend={tend}
.csparam vddv={vdd}
.csparam tmax={tmx}
