* Offset servo for the mc benches (slicer, bench phase pulses, slicer_tb.inc).
* Binary search, no noise in a transient: decision k of a mode applies the
* input x_k, then in the following reset phase the input steps by
* s0 2^-k against q (down when q = 1, up when q = 0). nraw decisions with
* oc_en = 0 (integrator sraw), then nraw with oc_en = 1 from zero again
* (integrator soc). After its last step a mode's input sits within
* s0 2^-(nraw-1) of the trip point (3.9 uV for s0 = 32 mV, nraw = 14); the
* search reaches +-2 s0.
* The offset figure is that trip point, in mV with its sign: the
* differential input at which the slicer balances. A threshold raised by d
* on the inp-side input device (M1 of the core) reads +d.
* The servo is bench-side behaviour (an ideal integrator), outside the IP; it
* feeds the slicer only through slicer_tb.inc's 1 kOhm input resistors.
* The deck sets T, spd, tset and s0; nraw is the architecture's 14.
.param nraw=14
.param nd={2*nraw}
* oc_en: 0 for the first nraw decisions, then 1, switched in the middle of
* the reset phase of decision nraw-1 (registered at a decision boundary in
* the sequencer)
voc oc0 vss PWL(0 0 {tc0+(4*nraw-0.5)*T} 0 {tc0+(4*nraw-0.5)*T+50p} {vdd})
* decision index k (-1 before the first cancel), constant through a decision
bk kd vss V=(time > ({tc0})) ? floor((time-({tc0}))/({4*T})) : -1
* step window, 3.3T to 3.8T into each decision: the reset phase, where q
* holds its decision; a pulse of area 0.5T whose edges are time steps
vwin win vss PULSE(0 1 {tc0+3.3*T} 50p 50p {0.5*T-50p} {4*T})
* integrators: 1 pF each, the step s0 2^-k delivered in the 0.5T window;
* 1 TOhm gives them a DC path (time constant 1 s)
cs1 sraw vss 1p
cs2 soc vss 1p
rs1 sraw vss 1T
rs2 soc vss 1T
bs1 vss sraw I=({1p*s0/(0.5*T)}) * pow(2, -v(kd)) * ((v(q) > ({vdd/2})) ? -1 : 1) * v(win) * (v(kd) < ({nraw-0.5}))
bs2 vss soc I=({1p*s0/(0.5*T)}) * pow(2, -(v(kd)-({nraw}))) * ((v(q) > ({vdd/2})) ? -1 : 1) * v(win) * (v(kd) > ({nraw-0.5}))
* the differential input: the raw integrator, then the cancelled one (the
* change falls at the start of cancel, when the inputs are off the core)
bd dp vss V=(v(kd) < ({nraw-0.5})) ? v(sraw) : v(soc)
.ic v(sraw)=0 v(soc)=0

.csparam nraw={nraw}
.csparam s0={s0}
