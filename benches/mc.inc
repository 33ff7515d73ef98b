* Offset servo for the mc benches (slicer, bench phase pulses, slicer_tb.inc).
* Binary search, no noise in a transient: decision k of a mode applies the
* input x_k, then in the following reset phase the input steps by
* s0 2^-k against q (down when q = 1, up when q = 0). nraw decisions with
* oc_en = 0 (integrator sraw); then nw decisions with oc_en = 1 at zero input
* that only let the hold capacitors settle from their oc_en = 0 state (vicm);
* then nraw with oc_en = 1 from zero again (integrator soc). A first
* cancelled decision taken with the hold capacitors still at vicm came out
* wrong (mismatch sample 4 at tt: q = 1 at 0 mV against a trip point above
* +0.25 mV), and a binary search does not climb back from a wrong early step.
* After its last step a mode's input sits within s0 2^-(nraw-1) of the trip
* point (62.5 uV for s0 = 32 mV, nraw = 10); the search reaches +-2 s0.
* The offset figure is that trip point, in mV with its sign: the
* differential input at which the slicer balances. A threshold raised by d
* on the inp-side input device (M1 of the core) reads +d.
* The servo is bench-side behaviour (an ideal integrator), outside the IP; it
* feeds the slicer only through slicer_tb.inc's 1 kOhm input resistors.
* Memory check (Bulcom architecture, "Benches": no decision may depend on the
* one before), after the two searches, oc_en = 1: two more searches around
* the cancelled trip point x_oc, interleaved decision by decision. Each test
* decision of the first (integrator sup) follows a decision forced to q = 1
* at x_oc + pm, each of the second (sdn) one forced to q = 0 at x_oc - pm:
* nmem steps each, from sm halving (they reach +-2 sm, to sm 2^-(nmem-1)).
* Their trip points differ by the slicer's memory of its last decision.
* The deck sets T, spd, tset, s0, nw, nmem, sm and pm. nraw = 10 decisions a
* mode, against the 14 of design review DR10: each decision costs about 2 s
* of simulation a run, and a last step of 62.5 uV is still far below any
* offset figure's resolution.
* koff is the first decision of the cancelled search.
.param nraw=10
.param koff={nraw+nw}
.param nd={koff+nraw+4*nmem}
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
bs2 vss soc I=({1p*s0/(0.5*T)}) * pow(2, -(v(kd)-({koff}))) * ((v(q) > ({vdd/2})) ? -1 : 1) * v(win) * (v(kd) > ({koff-0.5})) * (v(kd) < ({koff+nraw-0.5}))
* memory block: decision koff + nraw + 4 i + p, p = 0 forced 1, 1 test
* (sup), 2 forced 0, 3 test (sdn); node jm = i, node pm4 = p
bj jm vss V=(v(kd) > ({koff+nraw-0.5})) ? floor((v(kd)-({koff+nraw}))/4) : -1
bp4 pm4 vss V=(v(kd) > ({koff+nraw-0.5})) ? v(kd)-({koff+nraw})-4*v(jm) : -1
cs3 sup vss 1p
cs4 sdn vss 1p
rs3 sup vss 1T
rs4 sdn vss 1T
bs3 vss sup I=({1p*sm/(0.5*T)}) * pow(2, -v(jm)) * ((v(q) > ({vdd/2})) ? -1 : 1) * v(win) * (abs(v(pm4)-1) < 0.5)
bs4 vss sdn I=({1p*sm/(0.5*T)}) * pow(2, -v(jm)) * ((v(q) > ({vdd/2})) ? -1 : 1) * v(win) * (abs(v(pm4)-3) < 0.5)
* the differential input: zero before tc0 (the npre clocked decisions, as
* the searches' own, near balance: with +-30 mV there V_BP moved about 10 mV
* once the searches began, doc/failures.md 66), then the raw integrator, the
* cancelled one, and the memory block (the change falls at the start of
* cancel, when the inputs are off the core)
bd dp vss V=(v(kd) < ({nraw-0.5})) ? v(sraw) : (v(kd) < ({koff+nraw-0.5})) ? v(soc) : (abs(v(pm4)) < 0.5) ? v(soc)+({pm}) : (abs(v(pm4)-1) < 0.5) ? v(soc)+v(sup) : (abs(v(pm4)-2) < 0.5) ? v(soc)-({pm}) : v(soc)+v(sdn)
.ic v(sraw)=0 v(soc)=0 v(sup)=0 v(sdn)=0

.csparam nraw={nraw}
.csparam s0={s0}
.csparam nmem={nmem}
.csparam koff={koff}
.csparam sm={sm}
.csparam pm={pm}
