* replica: the core in its track state, made to oscillate; its amplitude tells the bulk loop where G0 sits.
* Bulcom architecture, The two loops: the main core's track conductance is G0 = 2 g_sw + g_out - g_m5.
* Here the same output node (half the core's widths and currents: half its G0) has its feedback pair
* at a fixed gate bias (vicm, so g_m15 is not in it) and an RC from each output back to the crossed
* input (outn to gp, outp to gn). C tau s^2 + (C + G0_r tau) s + (G0_r + g_m1) = 0: it oscillates once
* G0_r < -C/tau, and the bulk loop holds it at the amplitude A_ref, i.e. at G0_r = -C/tau - dG(A_ref).
* Msp here is the core's Msp halved and then divided by 1 + k (k = 0.25), so at that lock point the main
* core sits at G0_main = 2 k g_sw(Msp) - C/tau - dG(A_ref) > 0 (positive, small).
* tau_RC = R_f (C_g + C_gs1): about 10 ns in fast mode (speed 1), 8 times that in slow mode (speed 0),
* where the extra capacitors switch in: C/tau stays a small part of G0 as g_m5 falls at 1/8 bias.
* The RC is DC-coupled (strong negative feedback at DC: a static latch is not a stable state of the
* loop while G0_r + g_m1 > 0); the input pair's gates sit at the output common mode, so M1/M2 are wide
* (low Vgs, headroom at the slow corner) and the tail has the core's density.
* Currents: 15 uA input pair + 15 uA feedback pair in fast mode, 1/8 in slow mode (vbn).
.ports vdd vss vicm vbp speed osc_p osc_n vbn vcas vsn vsp
* ---- speed decode for the slow-mode RC capacitors
MI1 spdb speed vss vss sg13_lv_nmos w=0.5u l=0.13u ; inverter: spdb = 1 in slow mode
MI2 spdb speed vdd vdd sg13_lv_pmos w=1u l=0.13u ; inverter p side
* ---- input pair with cascodes (driven by the RC, not by the slicer's inputs)
M13 t1 vbn vss vss sg13_lv_nmos w=6u l=1u ng=3 ; input tail 15 uA: three 2u/1u units of the vbn line (half the core's six)
M1 c1 gp t1 vss sg13_lv_nmos w=8u l=0.3u ng=4 ; input device, 7.5 uA; wide for a low Vgs: its gate sits at the output common mode (0.5 V at the slow corner)
M2 c2 gn t1 vss sg13_lv_nmos w=8u l=0.3u ng=4 ; input device, matched to M1; its g_m sets only the frequency and the DC loop gain, not the lock point
M3 osc_n vcas c1 vss sg13_lv_nmos w=2u l=0.13u ; cascode, half of the core's M3: same output conductance per unit current
M4 osc_p vcas c2 vss sg13_lv_nmos w=2u l=0.13u ; cascode, matched to M3
* ---- feedback pair at a fixed gate bias (as the core's is in track, with CH held)
M14 t2 vbn vss vss sg13_lv_nmos w=6u l=1u ng=3 ; feedback tail 15 uA: half the core's
M15 osc_n vicm t2 vss sg13_lv_nmos w=3u l=0.3u ; feedback device, half of the core's M15: its g_ds is part of g_out
M16 osc_p vicm t2 vss sg13_lv_nmos w=3u l=0.3u ; feedback device, matched to M15
* ---- latch loads and the devices the core's outputs carry in track
M5 osc_n osc_p vdd vdd sg13_lv_pmos w=2u l=0.3u ; cross-coupled load, half of the core's M5 at half its current: same g_m5 per unit
M6 osc_p osc_n vdd vdd sg13_lv_pmos w=2u l=0.3u ; cross-coupled load, matched to M5
M7 osc_n vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ; cross-gated pull-up, off as in track (core's M7 halved): its leakage and capacitance
M8 osc_p vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ; as M7, for osc_p
M25 osc_p vss osc_n vss sg13_lv_nmos w=0.5u l=0.13u ; equaliser n half, off as in track (core's M25 halved)
M26 osc_p vdd osc_n vdd sg13_lv_pmos w=0.5u l=0.13u ; equaliser p half, off
* ---- track switches: on at the core's on-levels, Msp's n-well on V_BP
Msn osc_p vsn osc_n vss sg13_lv_nmos w=0.35u l=0.5u ; track switch, half of the core's Msn (0.7u/0.5u), gate at its on-level vsn
Msp osc_p vsp osc_n vbp sg13_lv_pmos w=1.6u l=0.3u ; track switch: the core's Msp (4u/0.3u ng=2) halved and divided by 1+k, k = 0.25; n-well on V_BP
* ---- RC from each output to the crossed input: tau 10 ns fast, 80 ns slow
R1 osc_n gp vss rppd w=0.5u l=48u b=11 ; R_f 300 kOhm (12 segments): loads the output by about 1/R_f at the oscillation, a part of the lock point
R2 osc_p gn vss rppd w=0.5u l=48u b=11 ; R_f for the other side, matched to R1
C1 gp vss cap_cmim w=3.6u l=3.6u ; C_g 20 fF; with C_gs of M1 (about 14 fF): tau_RC near 10 ns in fast mode
C2 gn vss cap_cmim w=3.6u l=3.6u ; C_g, matched to C1
C3 gp x1 cap_cmim w=13u l=13u ; slow-mode C_g, 250 fF: tau_RC 8 times the fast one
C4 gn x2 cap_cmim w=13u l=13u ; slow-mode C_g, matched to C3
M31 x1 spdb vss vss sg13_lv_nmos w=1u l=0.13u ; switches C3 in, slow mode only; on-resistance a few kOhm, far below R_f
M32 x2 spdb vss vss sg13_lv_nmos w=1u l=0.13u ; switches C4 in, slow mode only
* ---- estimated wire loads (schematic only)
Cw1 osc_p vss 2f ; output wire, estimated
Cw2 osc_n vss 2f ; output wire, estimated
