* bulkloop: holds the replica's oscillation amplitude at A_ref by moving V_BP, the n-well of both Msp switches.
* Bulcom architecture, The two loops. Higher V_BP raises |Vt| of Msp, lowers g_sw and G0: toward oscillation.
* Detector, DC-coupled to osc_p/osc_n and regulating on the AC amplitude: a PMOS source-coupled pair on the
* two outputs (node ts, a soft minimum averaged by CS1) against the same pair on their lowpassed copies
* lpp/lpn (node tr). In weak inversion, for a sine of peak a on each side,
* ts - tr = n U_T [ln(W_r/W_s) - ln I0(a/(n U_T))]; the replica's own DC offset is on both pairs and
* drops out. The loop settles where I0(a/(n U_T)) = W_r/W_s = 10/8 (a = 0.97 n U_T for a sine), plus the
* pump's own offset. The replica's waveform is not a sine and n is near 1.5 here: the lock amplitude read
* in a scratch run of bias, replica and bulkloop alone at tt (27 C) is 95 mV differential peak in both
* modes, and it scales with U_T (absolute temperature). That is A_ref for the bulk benches.
* Pump: a transconductor (MO0-MO4) into C_INT, proportional: vint falls while the amplitude is below A_ref.
* vint steers a fixed 2 uA between RBP (100 kOhm from VDD to V_BP) and VDD (pair MA/MB): V_BP = VDD - RBP I_a,
* so V_BP can only lie between VDD - 0.2 V (all of the 2 uA, +-20 % with the poly) and VDD: the clamp.
* Latched replica: a DC split of the outputs far above the replica's offset (MX1/MX2 turn on at
* |osc_p - osc_n| near 0.4 V, against 3 sigma of about 30 mV) pulls vint up, so V_BP goes to its floor,
* raising g_sw until the replica lets go; the amplitude loop then brings V_BP back from the damped side.
* Preset: rst_n low ties vint to tr: V_BP starts mid-range (VDD - 0.1 V), near the lock at every corner;
* whichever side of the lock that is, the loop (or, latched, MX1-MX4) takes it from there.
.ports vdd vss rst_n speed osc_p osc_n vbp vbn
* ---- decode
MI1 spdb speed vss vss sg13_lv_nmos w=0.5u l=0.13u ; inverter: spdb = 1 in slow mode
MI2 spdb speed vdd vdd sg13_lv_pmos w=1u l=0.13u ; inverter p side
* ---- detector bias: 1 uA fast, 1/8 in slow mode (slower averaging for the slower oscillation)
MB1 pd vbn vss vss sg13_lv_nmos w=0.4u l=1u ; 1 uA fast, 0.125 uA slow
MB4 pd pd vdd vdd sg13_lv_pmos w=2u l=1u ; PMOS diode for the detector tails
MB5 ts pd vdd vdd sg13_lv_pmos w=1u l=1u ; s-pair tail, 0.5 uA fast
MB6 tr pd vdd vdd sg13_lv_pmos w=1u l=1u ; r-pair tail, matched to MB5
* ---- lowpassed copies of the outputs (their DC levels, with the replica's offset)
ML1 osc_p vdd lpp vss sg13_lv_nmos w=0.15u l=12u ; MOS resistor in triode, about 2 MOhm: loads osc_p by about 0.5 uS
ML2 osc_n vdd lpn vss sg13_lv_nmos w=0.15u l=12u ; as ML1, for osc_n
CL1 lpp vss cap_cmim w=7u l=7u ; 75 fF: corner (about 150 ns) below the oscillation in either mode, quick to follow at start-up
CL2 lpn vss cap_cmim w=7u l=7u ; matched to CL1
* ---- rectifier: soft minimum of the outputs (ts) and of their DC levels (tr), weak inversion
MS1 vss osc_p ts ts sg13_lv_pmos w=8u l=1u ng=8 ; 8 um^2: 0.8 mV offset sigma; weak inversion
MS2 vss osc_n ts ts sg13_lv_pmos w=8u l=1u ng=8 ; matched to MS1 (same well, node ts)
MR1 vss lpp tr tr sg13_lv_pmos w=10u l=1u ng=10 ; reference pair, 10/8 of the s pair: sets A_ref
MR2 vss lpn tr tr sg13_lv_pmos w=10u l=1u ng=10 ; matched to MR1 (same well, node tr)
CS1 ts vss cap_cmim w=11.5u l=11.5u ; averages ts over the oscillation (200 fF, about 15 ns fast, 8 times that slow)
CS2 tr vss cap_cmim w=11.5u l=11.5u ; same load on tr, so both nodes move alike at start-up
* ---- pump: transconductor into C_INT (proportional, not bang-bang); same current in both modes
MO0 to vbn vss vss sg13_lv_nmos w=0.2u l=1u ; pump tail 0.5 uA fast, 1/8 of that slow
MO5 to5 vbn vss vss sg13_lv_nmos w=1.4u l=1u ng=7 ; 7 more, joined in slow mode: 0.5 uA in both modes, so the slow loop is not 8 times weaker as well as slower
MO6 to spdb to5 vss sg13_lv_nmos w=0.5u l=0.13u ; slow-mode switch
MO1 o1 tr to vss sg13_lv_nmos w=8u l=2u ; reference side (mirror diode)
MO2 vint ts to vss sg13_lv_nmos w=8u l=2u ; amplitude low: ts above tr, vint pulled down, V_BP up
MO3 o1 o1 vdd vdd sg13_lv_pmos w=8u l=2u ; mirror diode
MO4 vint o1 vdd vdd sg13_lv_pmos w=8u l=2u ; mirror output: vint sits near tr, both drains alike
CINT vint vss cap_cmim w=26u l=26u ; C_INT 1 pF: loop time constant about 0.3 us fast
* ---- V_BP = VDD - RBP I_a: a fixed 2 uA (both modes) steered by vint against tr
MT1 tb vbn vss vss sg13_lv_nmos w=0.8u l=1u ; 2 uA fast, 0.25 uA slow
MT2 tc vbn vss vss sg13_lv_nmos w=5.6u l=1u ng=7 ; 7 more, joined in slow mode: 2 uA in both modes
MT3 tb spdb tc vss sg13_lv_nmos w=0.5u l=0.13u ; slow-mode switch
MA vbp vint tb vss sg13_lv_nmos w=4u l=1u ; vint above tr: current through RBP, V_BP down
MB vdd tr tb vss sg13_lv_nmos w=4u l=1u ; vint below tr: current from VDD, V_BP up to VDD
RBP vbp vdd vss rppd w=0.5u l=48u b=3 ; 100 kOhm: V_BP floor VDD - 0.2 V
CBP vbp vdd cap_cmim w=26u l=26u ; C_BP 1 pF to VDD: holds V_BP against the supply and the core's clocking
* ---- preset and latched-replica pull-up of vint
MP1 vint rst_n tr vdd sg13_lv_pmos w=1u l=0.13u ; rst_n low: vint to tr, the pair MA/MB balanced: V_BP preset to VDD - 0.1 V, mid-range
MX1 latb osc_p osc_n vss sg13_lv_nmos w=0.3u l=0.5u ; on when osc_p is above osc_n by about 0.4 V (latched); off and no current otherwise
MX2 latb osc_n osc_p vss sg13_lv_nmos w=0.3u l=0.5u ; on when osc_n is above osc_p by about 0.4 V
MX3 latb vss vdd vdd sg13_lv_pmos w=0.15u l=10u ; weak pull-up: latb high unless MX1 or MX2 conducts
MX4 vint latb vdd vdd sg13_lv_pmos w=1u l=0.13u ; latched: vint to VDD, V_BP to its floor; no leakage into vint otherwise
