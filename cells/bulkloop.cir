* bulkloop: holds the replica's oscillation amplitude at A_ref by moving V_BP, the n-well of both Msp switches.
* Bulcom architecture, The two loops. Higher V_BP raises |Vt| of Msp, lowers g_sw and G0: toward oscillation.
* Detector, DC-coupled to osc_p/osc_n and regulating on the AC amplitude: a PMOS source-coupled pair on the
* two outputs (node ts, a soft minimum) against the same pair, 9/8 as wide, on their lowpassed copies lpp/lpn
* (node tr). In weak inversion, for a sine of peak a on each side at the pairs' gates,
* ts - tr = n U_T [ln(W_r/W_s) - ln I0(a/(n U_T))]. The loop settles where I0(a/(n U_T)) = 9/8, a = 0.68 n U_T;
* the detector sees the outputs through NMOS followers of gain g_f (about 0.80, at 2 uA in both modes), so
* A_ref = 2 a / g_f, about 60 mV fast and 54 mV slow at tt (n about 1.3; scratch runs of bias, replica and
* bulk loop), and it follows n U_T over the corners.
* Why 9/8: the lock signal n U_T ln(9/8) is about 4 mV, against an offset sigma of the pump and the pairs
* estimated at 0.7 mV (pump pair 128 um^2 each, s and r pairs 32 and 36 um^2, tails 64 um^2, mirror
* 128 um^2); at 1.02 the signal was 0.7 mV against about 3 mV. The amplitude moves by about 12 % per mV of
* that offset (1 / (n U_T x I1(x)/I0(x)) at x = 0.68). A larger ratio was tried: 1.25 and 1.5 asked 90 to
* 120 mV, more than the replica gives anywhere in V_BP's range in slow mode and at the fast corner.
* The replica's DC offset: lpp and lpn each carry their own side's DC level (lowpassed across, CL1/CL2), so
* a split d of the outputs shifts ts and tr alike; referred to the outputs' common mode instead, d reads as
* amplitude, n U_T ln cosh(d / 2 n U_T), and mismatched replicas held too little amplitude.
* Loop (design review DR6, DR14): a PI controller. The pump (MO0-MO4, cascodes MC1/MC2) is a transconductor
* into C_INT in series with R_Z; vint steers a fixed 3 uA between RBP and VDD against o1, the pump's mirror
* diode (pair MA/MB, matched, undegenerated): V_BP = VDD - RBP I_a, from VDD down to a floor of VDD - 0.25 V.
* The pump's offset does not move with the lock: its cascodes' gate cg sits a long diode's V_GS (MD) above
* the pair's source, not on ts/tr, so MO1/MO2 keep about 0.1 V across them at every corner, and the
* steering pair keeps vint within about +-0.12 V of o1 (a scratch DC run of the pump alone at tt: input
* offset +0.36 to -0.38 mV for vint - o1 from -0.1 to +0.1 V; 1 mV on one cascode's gate moves it 0.04 mV).
* The zero R_Z C_INT (100 ns) sits on the pole RBP C_BP (83 ns), so the loop is an integrator with the
* detector's and the replica's envelope poles above its crossover:
* w_c = k_d g_mp G_s K_r / C_INT, with k_d = d(ts - tr)/dA, g_mp the pump's transconductance,
* G_s = dV_BP/dvint and K_r = dA/dV_BP of the replica at its lock.
* Per mode: pump tail 2 / 0.75 uA (fast / slow), detector tails 0.5 / 0.0625 uA, the pump's gates the
* detector nodes' only capacitance. With 9/8, the pump pair in weak inversion and the steering pair
* undegenerated the loop gain is some 4 times the 1.02 design's: at 3.75 / 1.03 uA V_BP's step response
* overshot by 45 % fast and 30 % slow (bulk benches at tt, margin estimates 28 and 39 deg); at 1 / 0.5 uA
* V_BP was still moving 3 us after release fast and 10 us slow at the slow corner (scratch).
* Nominal locks (scratch runs of bias, on-levels, replica and bulk loop, unclocked, drop VDD - V_BP and
* amplitude): fast mode 101 mV and 59.8 mV at tt, 197 mV and 46.8 mV at the slow corner, 58 mV and 69.9 mV
* at the fast corner; slow mode 166 mV and 57.0 mV, 85 mV and 43.6 mV, 171 mV and 68.4 mV. Mismatch (the
* same deck, fast mode): 43 mV sigma at tt (20 samples), 29 mV at the fast corner (12). 1 mV on one
* pump input (MO1) moves the lock 15 mV and on one s-pair device 7.6 mV, about 10 mV sigma in all; the
* rest is the replica's and its bias lines' (Bulcom headroom and trim authority), not the detector's.
* Preset (rst_n low): vint is held at the steering pair's source tb, where MA is off and V_BP sits at the
* top of its range, the oscillating side of any lock inside the range; lpp and lpn are tied together at the
* outputs' common mode; ts, tr and cg are pulled to VDD, so at release the pairs pull ts and tr down to
* their levels and the pump's cascodes conduct at once.
* Latched replica: a DC split of the outputs far above the replica's offset (MX1/MX2 turn on at
* |osc_p - osc_n| near 0.4 V, against 3 sigma of about 24 mV) switches a current above the pump's tail
* (20 / 2.5 uA against 2 / 0.75 uA) into vint: V_BP falls at a bounded rate until the replica lets go, then the amplitude loop
* takes over.
.ports vdd vss rst_n speed osc_p osc_n vbp vbn
* ---- decode
MI1 spdb speed vss vss sg13_lv_nmos w=0.5u l=0.13u ; inverter: spdb = 1 in slow mode
MI2 spdb speed vdd vdd sg13_lv_pmos w=1u l=0.13u ; inverter p side
MI3 rst rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u ; inverter: rst = 1 during the preset
MI4 rst rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ; inverter p side
* ---- detector bias: 1 uA fast, 1/8 in slow mode (slower averaging for the slower oscillation)
MB1 pd vbn vss vss sg13_lv_nmos w=0.4u l=1u ; 1 uA fast, 0.125 uA slow
MB4 pd pd vdd vdd sg13_lv_pmos w=2u l=1u ; PMOS diode for the detector tails
MB5 ts pd vdd vdd sg13_lv_pmos w=8u l=8u ng=2 ; s-pair tail, 0.5 uA fast; 64 um^2, long: a tail mismatch moves ts - tr by n U_T dI/I
MB6 tr pd vdd vdd sg13_lv_pmos w=8u l=8u ng=2 ; r-pair tail, matched to MB5
* ---- level shift: the replica's outputs sit up to 1.08 V (fast corner, slow mode), too high for PMOS followers
MF1 vdd osc_p dp vss sg13_lv_nmos w=2u l=0.5u ; NMOS follower, a V_GS down
MF2 vdd osc_n dn vss sg13_lv_nmos w=2u l=0.5u ; matched to MF1
MF3 dp vbn vss vss sg13_lv_nmos w=0.8u l=1u ; follower sink, 2 uA fast: gain about 0.80 with the s pair's gates on it (0.73 at 1 uA)
MF5 dp5 vbn vss vss sg13_lv_nmos w=5.6u l=1u ng=7 ; 7 more units, joined in slow mode: 2 uA in both modes, so the follower's gain (and A_ref) is the same in both
MF7 dp spdb dp5 vss sg13_lv_nmos w=0.5u l=0.13u ; slow-mode switch
MF4 dn vbn vss vss sg13_lv_nmos w=0.8u l=1u ; matched to MF3
MF6 dn5 vbn vss vss sg13_lv_nmos w=5.6u l=1u ng=7 ; matched to MF5
MF8 dn spdb dn5 vss sg13_lv_nmos w=0.5u l=0.13u ; matched to MF7
* ---- lowpassed copies of the outputs: each side's DC level, with the replica's offset
ML1 dp vdd lpp vss sg13_lv_nmos w=0.15u l=12u ; MOS resistor in triode, about 2 MOhm: loads osc_p by about 0.5 uS
ML2 dn vdd lpn vss sg13_lv_nmos w=0.15u l=12u ; as ML1, for osc_n
CL1 lpp lpn cap_cmim w=11.5u l=11.5u ; 200 fF across: lpp - lpn lowpassed at about 0.8 us with CL2 (the slow mode's oscillation passed 76 % through 75 fF to ground), their common mode at 150 ns
CL2 lpn lpp cap_cmim w=11.5u l=11.5u ; as CL1 with its plates swapped, so both sides carry the same bottom-plate load
CL3 lpp vss cap_cmim w=7u l=7u ; 75 fF to ground: without it V_BP overshot by 120 mV after release at the fast corner (scratch)
CL4 lpn vss cap_cmim w=7u l=7u ; matched to CL3
* ---- preset of the lowpassed copies: tied together (the oscillation cancels in their sum) and charged fast
MQ1 lpp rst lpn vss sg13_lv_nmos w=1u l=0.13u ; preset: lpp = lpn, the outputs' common mode
MQ2 dp rst lpp vss sg13_lv_nmos w=0.15u l=2u ; preset: a lower resistance beside ML1
MQ3 dn rst lpn vss sg13_lv_nmos w=0.15u l=2u ; as MQ2, for lpn
* ---- rectifier: soft minimum of the outputs (ts) and of their DC levels (tr), weak inversion
MS1 vss dp ts ts sg13_lv_pmos w=32u l=1u ng=16 ; s pair, 16 fingers of 2u: 32 um^2, 0.39 mV offset sigma; deep weak inversion
MS2 vss dn ts ts sg13_lv_pmos w=32u l=1u ng=16 ; matched to MS1 (same well, node ts)
MR1 vss lpp tr tr sg13_lv_pmos w=36u l=1u ng=18 ; r pair, 18 fingers against the s pair's 16: W_r/W_s = 9/8, a lock signal n U_T ln(9/8) of about 4 mV
MR2 vss lpn tr tr sg13_lv_pmos w=36u l=1u ng=18 ; matched to MR1 (same well, node tr)
* ---- preset of ts and tr: pulled to VDD (a current from pd charged the pump's gates too slowly in slow mode)
MK2 ts rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ; preset: ts at VDD while rst_n is low; at release its pair pulls it down to its level
MK4 tr rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ; matched to MK2
* ---- pump: transconductor into C_INT and R_Z (PI); tail 2 uA fast, 0.75 uA slow
MO0 to vbn vss vss sg13_lv_nmos w=0.8u l=1u ; pump tail 2 uA fast, 0.25 uA slow
MO5 to5 vbn vss vss sg13_lv_nmos w=1.6u l=1u ; joined in slow mode: 0.75 uA (see the loop's scaling above)
MO6 to spdb to5 vss sg13_lv_nmos w=0.5u l=0.13u ; slow-mode switch
MO1 c1 tr to vss sg13_lv_nmos w=64u l=2u ng=16 ; reference side (mirror diode); 128 um^2, weak inversion: 0.35 mV offset sigma, g_mp = I_tail / (2 n U_T)
MO2 c2 ts to vss sg13_lv_nmos w=64u l=2u ng=16 ; amplitude low: ts above tr, vint pulled down, V_BP up
MO3 o1 o1 vdd vdd sg13_lv_pmos w=32u l=4u ng=4 ; mirror diode, wide: low Vsg, o1 and vint high above the cascodes; long for the output resistance
MO4 vint o1 vdd vdd sg13_lv_pmos w=32u l=4u ng=4 ; mirror output
MC1 o1 cg c1 vss sg13_lv_nmos w=20u l=1u ng=4 ; cascode, gate a diode's V_GS above the pair's source: MO1/MO2 keep about 0.15 V across them at every corner
MD cg cg to vss sg13_lv_nmos w=0.5u l=8u ; cascode gate: a long diode on the pump's source node, far denser than MC1; its current is a small part of the pump's tail
MB7 cg pd vdd vdd sg13_lv_pmos w=0.5u l=2u ; about 0.125 uA fast into MD (1 uA took most of a 1.25 uA tail)
MK5 cg rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; preset: cg at VDD, so the cascodes conduct at release (MB7 alone charged their gates in about 1.5 us)
MC2 vint cg c2 vss sg13_lv_nmos w=20u l=1u ng=4 ; matched to MC1; with the cascodes' gates on ts/tr MO2 kept 0.09 V and the pump's gain was about 100
RZ vint vz vss rppd w=0.5u l=48u b=7 ; R_Z 200 kOhm: with C_INT a zero at 100 ns, on RBP C_BP (same poly: they track)
CINT vz vss cap_cmim w=18u l=18u ; C_INT 0.5 pF
* ---- V_BP = VDD - RBP I_a: a fixed 3 uA (both modes) steered by vint against o1
MT1 tb vbn vss vss sg13_lv_nmos w=1.2u l=1u ; 3 uA fast, 0.375 uA slow
MT2 tc vbn vss vss sg13_lv_nmos w=8.4u l=1u ng=7 ; 7 more, joined in slow mode: 3 uA in both modes
MT3 tb spdb tc vss sg13_lv_nmos w=0.5u l=0.13u ; slow-mode switch
MA vbp vint tb vss sg13_lv_nmos w=16u l=1u ng=4 ; vint above o1: current through RBP, V_BP down; weak inversion, undegenerated: the pair steers within about +-80 mV of o1, where the pump keeps its gain
MB vdd o1 tb vss sg13_lv_nmos w=16u l=1u ng=4 ; vint below o1: current from VDD, V_BP up to VDD; matched to MA, so the pair balances at vint = o1
RBP vbp vdd vss rppd w=0.5u l=40u b=3 ; 83 kOhm: V_BP floor VDD - 0.25 V, the specification's
CBP vbp vdd cap_cmim w=26u l=26u ; C_BP 1 pF to VDD: holds V_BP against the supply and the core's clocking
* ---- preset and latched-replica pull-up of vint
MP1 vint rst tb vss sg13_lv_nmos w=1u l=0.13u ; preset: vint at the pair's source, MA off, V_BP at the top of its range
MX1 latb osc_p osc_n vss sg13_lv_nmos w=0.3u l=0.5u ; on when osc_p is above osc_n by about 0.4 V (latched); off and no current otherwise
MX2 latb osc_n osc_p vss sg13_lv_nmos w=0.3u l=0.5u ; on when osc_n is above osc_p by about 0.4 V
MX3 latb vss vdd vdd sg13_lv_pmos w=0.15u l=10u ; weak pull-up: latb high unless MX1 or MX2 conducts
MX5 xl pd vdd vdd sg13_lv_pmos w=40u l=1u ng=20 ; 20 uA fast, 2.5 uA slow: more than the pump's tail (2 / 0.75 uA) in both modes; no current unless MX4 conducts
MX4 vint latb xl vdd sg13_lv_pmos w=1u l=0.13u ; latched: current into vint, V_BP falls at a bounded rate
