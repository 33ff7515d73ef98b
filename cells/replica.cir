* replica: the core in its track state, made to oscillate; its amplitude tells the bulk loop where G0 sits.
* Bulcom architecture, The two loops, and Bulcom headroom and trim authority. The output node is the
* core's at half its widths and currents, with the input pair's gates at vicm and the feedback pair's
* gates at the outputs' own common mode, as the core has them in track. The feedback pair closes an RC
* lowpass from each output to its own gate (R_f, C_h): negative feedback at DC, so the replica's own
* offset cannot latch it, and C tau s^2 + (C + C_h + G0_r tau) s + (G0_r + g_m15) = 0 at the output
* node: it oscillates once G0_r < -(C + C_h)/tau, and the bulk loop holds it at the amplitude A_ref.
* Msp here is half of the core's divided by 1 + k (k = 0.5), so at the lock the core's G0 sits that
* much above the replica's, small and positive.
* Every matched device is drawn with the core's finger width: the narrow-width shift of Vt differs
* between corners, and 0.8u against 1.6u fingers of Msn and Msp moved the core's G0 at the replica's
* onset from +17.5 uS at the slow corner to -1.5 uS at the fast corner.
.ports vdd vss vicm vbp speed osc_p osc_n vbn pb vcas vsn vsp
* ---- speed decode
MI1 spdb speed vss vss sg13_lv_nmos w=0.5u l=0.13u ; inverter: spdb = 1 in slow mode
MI2 spdb speed vdd vdd sg13_lv_pmos w=1u l=0.13u ; inverter p side
* ---- input pair with cascodes, gates at vicm as the core's are
* The tails are the largest terms left in the lock's spread: 1 mV on M13 or M14 moves it by 14 mV of V_BP (M5
* carries the tails' current less the bleed's), about 22 mV sigma each. Four times their area did not copy
* the vbn unit's current (scratch lock runs at tt, fast mode): as 2 x 6 arrays of units, with the bleeds as
* 2 x 4 arrays, they carried less and the lock moved 80 mV up (in slow mode to VDD); as 12u/2u devices they
* carried more and the lock fell past the floor. They stay units until the vbn line has a longer unit.
M13 t1 vbn vss vss sg13_lv_nmos w=6u l=1u ng=3 ; input tail 15 uA: three 2u/1u units of the vbn line (half the core's six)
M1 c1 vicm t1 vss sg13_lv_nmos w=2u l=0.3u ; input device, half of the core's M1 (one of its two fingers)
M2 c2 vicm t1 vss sg13_lv_nmos w=2u l=0.3u ; input device, matched to M1
M3 osc_n vcas c1 vss sg13_lv_nmos w=2u l=0.13u ; cascode, half of the core's M3
M4 osc_p vcas c2 vss sg13_lv_nmos w=2u l=0.13u ; cascode, matched to M3
* ---- feedback pair, each gate on the RC from its own output
M14 t2 vbn vss vss sg13_lv_nmos w=6u l=1u ng=3 ; feedback tail 15 uA: half the core's
M15 osc_n h1 t2 vss sg13_lv_nmos w=3u l=0.3u ; feedback device, one finger of the core's M15 (two of 3u)
M16 osc_p h2 t2 vss sg13_lv_nmos w=3u l=0.3u ; feedback device, matched to M15
* ---- latch loads and the devices the core's outputs carry in track
M5 osc_n osc_p vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 ; cross-coupled load, half of the core's M5 at half its current: same g_m5 per unit
M6 osc_p osc_n vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 ; cross-coupled load, matched to M5
M7 osc_n vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ; cross-gated pull-up, off as in track (core's M7 halved): its leakage and capacitance
M8 osc_p vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ; as M7, for osc_p
M31 osc_n osc_p xl vss sg13_lv_nmos w=1u l=0.13u ; cross-coupled pull-down, off as in track (core's M31 halved)
M32 osc_p osc_n xl vss sg13_lv_nmos w=1u l=0.13u ; as M31, for osc_p
M33 xl vss vss vss sg13_lv_nmos w=1u l=0.13u ; their foot switch, off (core's M33 halved)
M25 osc_p vss osc_n vss sg13_lv_nmos w=0.5u l=0.13u ; equaliser n half, off as in track (core's M25 halved)
M26 osc_p vdd osc_n vdd sg13_lv_pmos w=0.5u l=0.13u ; equaliser p half, off
* ---- bleed sources, as in the core
Mbl1 osc_n pb sb1 vdd sg13_lv_pmos w=4u l=1u ng=2 ; bleed source, half of the core's
Mbs1 sb1 vss vdd vdd sg13_lv_pmos w=2u l=0.13u ; bleed switch, half of the core's, on as in track
Mbl2 osc_p pb sb2 vdd sg13_lv_pmos w=4u l=1u ng=2 ; bleed source, matched to Mbl1
Mbs2 sb2 vss vdd vdd sg13_lv_pmos w=2u l=0.13u ; bleed switch, matched to Mbs1
* ---- track switches: on at the core's on-levels, Msp's n-well on V_BP
* Msn and Msp are series-parallel arrays of the core's fingers (Bulcom architecture, Matching, track gain and
* the cancel window): three by three (Msn) and two in series by four in parallel (Msp) keep each switch's W/L
* and finger while each instance gets its own draw, at nine and four times the area of the devices they replace
* (one 0.8u/0.5u Msn, 6.2 mV sigma of Vt, moved the lock by 7.7 mV of V_BP a mV). Series halves share the
* output common mode as source level, so the stack's triode conductance is one finger's.
Msn1a osc_p vsn sn11 vss sg13_lv_nmos w=0.8u l=0.5u ; track switch, branch 1 upper: a 0.8u/0.5u finger of the core's Msn; 3 x 3 array, W/L of one finger at 9 times its area (1 mV on one draw of a 2 x 2 array's finger moved the lock by 1.6 mV, scratch lock runs); off in slow mode, where vsn is VSS, as the core's
Msn1b sn11 vsn sn12 vss sg13_lv_nmos w=0.8u l=0.5u ; track switch, branch 1, middle: own draw, matched to Msn1a
Msn1c sn12 vsn osc_n vss sg13_lv_nmos w=0.8u l=0.5u ; track switch, branch 1, lower: own draw, matched to Msn1a
Msn2a osc_p vsn sn21 vss sg13_lv_nmos w=0.8u l=0.5u ; track switch, branch 2, upper: own draw, matched to Msn1a
Msn2b sn21 vsn sn22 vss sg13_lv_nmos w=0.8u l=0.5u ; track switch, branch 2, middle: own draw, matched to Msn1a
Msn2c sn22 vsn osc_n vss sg13_lv_nmos w=0.8u l=0.5u ; track switch, branch 2, lower: own draw, matched to Msn1a
Msn3a osc_p vsn sn31 vss sg13_lv_nmos w=0.8u l=0.5u ; track switch, branch 3, upper: own draw, matched to Msn1a
Msn3b sn31 vsn sn32 vss sg13_lv_nmos w=0.8u l=0.5u ; track switch, branch 3, middle: own draw, matched to Msn1a
Msn3c sn32 vsn osc_n vss sg13_lv_nmos w=0.8u l=0.5u ; track switch, branch 3, lower: own draw, matched to Msn1a
Msp1a osc_p vsp sp1 vbp sg13_lv_pmos w=0.8u l=0.3u ; track switch, branch 1 upper: a 0.8u/0.3u finger of the core's Msp; 2 x 4 array, W/L of the two fingers it replaces (1.6u/0.3u: half the core's divided by 1 + k, k = 0.5), 4 times their area; n-well on V_BP
Msp1b sp1 vsp osc_n vbp sg13_lv_pmos w=0.8u l=0.3u ; track switch, branch 1 lower: own draw, matched to Msp1a; n-well on V_BP
Msp2a osc_p vsp sp2 vbp sg13_lv_pmos w=0.8u l=0.3u ; track switch, branch 2 upper: a 0.8u/0.3u finger of the core's Msp; 2 x 4 array, W/L of the two fingers it replaces (1.6u/0.3u: half the core's divided by 1 + k, k = 0.5), 4 times their area; n-well on V_BP
Msp2b sp2 vsp osc_n vbp sg13_lv_pmos w=0.8u l=0.3u ; track switch, branch 2 lower: own draw, matched to Msp2a; n-well on V_BP
Msp3a osc_p vsp sp3 vbp sg13_lv_pmos w=0.8u l=0.3u ; track switch, branch 3 upper: a 0.8u/0.3u finger of the core's Msp; 2 x 4 array, W/L of the two fingers it replaces (1.6u/0.3u: half the core's divided by 1 + k, k = 0.5), 4 times their area; n-well on V_BP
Msp3b sp3 vsp osc_n vbp sg13_lv_pmos w=0.8u l=0.3u ; track switch, branch 3 lower: own draw, matched to Msp3a; n-well on V_BP
Msp4a osc_p vsp sp4 vbp sg13_lv_pmos w=0.8u l=0.3u ; track switch, branch 4 upper: a 0.8u/0.3u finger of the core's Msp; 2 x 4 array, W/L of the two fingers it replaces (1.6u/0.3u: half the core's divided by 1 + k, k = 0.5), 4 times their area; n-well on V_BP
Msp4b sp4 vsp osc_n vbp sg13_lv_pmos w=0.8u l=0.3u ; track switch, branch 4 lower: own draw, matched to Msp4a; n-well on V_BP
* ---- RC from each output to its own feedback gate: tau 7.5 ns fast, 8 times that slow
R1 osc_n r1 vss rppd w=0.5u l=48u b=23 ; R_f 600 kOhm in fast mode: loads the output by 1/R_f, a part of the onset; at 300 kOhm the replica did not reach A_ref (60 mV) at the fast corner with V_BP at VDD
R1b r1 h1 vss rhigh w=0.5u l=48u b=15 ; 2.1 MOhm more in slow mode (2.7 MOhm, 4.5 times fast): at 8 times (4.8 MOhm) the replica grew for about 3 us at the slow corner before V_BP moved (scratch)
MS1n r1 speed h1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; shorts R1b in fast mode (n half)
MS1p r1 spdb h1 vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; shorts R1b in fast mode (p half)
R2 osc_p r2 vss rppd w=0.5u l=48u b=23 ; R_f for the other side, matched to R1
R2b r2 h2 vss rhigh w=0.5u l=48u b=15 ; matched to R1b
MS2n r2 speed h2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to MS1n
MS2p r2 spdb h2 vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; matched to MS1p
C1 h1 vss cap_cmim w=8u l=8u ; C_h 100 fF: large against the output node's C, so (C + C_h)/(R_f C_h) is near 1/R_f
C2 h2 vss cap_cmim w=8u l=8u ; C_h, matched to C1
* ---- estimated wire loads (schematic only)
Cw1 osc_p vss 2f ; output wire, estimated
Cw2 osc_n vss 2f ; output wire, estimated
