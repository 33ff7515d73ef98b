* core: offset-cancelled track-and-latch core (Sadeghipour), bulk-tuned track switch.
* Fast-mode currents: input pair 30 uA, feedback pair 30 uA (1/8 in slow mode via vbn); of each output's
* 30 uA its bleed source carries 20.
* outn falls when gp > gn, so outp high means inp > inn.
.ports vdd vss gp gn vicm vbp outp outn vbn pb vcas vsn vsp eq eq_b fb fb_b chr chr_b sw sw_b en en_b
* ---- input pair with cascodes
M13 t1 vbn vss vss sg13_lv_nmos w=12u l=1u ng=6 ; input tail 30 uA: six 2u/1u units of the vbn mirror (5 uA each)
M1 c1 gp t1 vss sg13_lv_nmos w=4u l=0.3u ng=2 ; input device, 15 uA, moderate inversion: gm about 0.3 mS; W*L sets raw offset near 6-10 mV
M2 c2 gn t1 vss sg13_lv_nmos w=4u l=0.3u ng=2 ; input device, separate from M1 (own mismatch draw)
M3 outn vcas c1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; cascode: keeps latch kickback off the input and C_gd1 off the output
M4 outp vcas c2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; cascode, matched to M3
* ---- feedback pair and hold capacitors
M14 t2 vbn vss vss sg13_lv_nmos w=12u l=1u ng=6 ; feedback tail 30 uA: six vbn units; gm15 about 0.25 mS for a = gm15*T_track/C_out near 10
M15 outn h1 t2 vss sg13_lv_nmos w=6u l=0.3u ng=2 ; feedback device, two 3u fingers (the replica has one); cancel tau = C_c/(G0+gm15) about 0.5 ns
M16 outp h2 t2 vss sg13_lv_nmos w=6u l=0.3u ng=2 ; feedback device, matched to M15
CH1 h1 vss cap_cmim w=5u l=5u ; hold capacitor, 38 fF typical (34 fF at the low cap corner), >= 33 fF
CH2 h2 vss cap_cmim w=5u l=5u ; hold capacitor, matched to CH1
M17 h1 fb outn vss sg13_lv_nmos w=6u l=0.13u ng=3 ; S5 n half: the hold node sits at the output CM (0.59 V at the slow corner), where both halves are near threshold; 6u/12u give 58 deg at the slow corner with V_BP at VDD (4u/8u gave 47)
M17p h1 fb_b outn vdd sg13_lv_pmos w=12u l=0.13u ng=6 ; S5 p half: conducts where the n half is weak (slow corner, slow mode); n and p charges partly cancel
M18 h2 fb outp vss sg13_lv_nmos w=6u l=0.13u ng=3 ; S6 n half, matched to S5
M18p h2 fb_b outp vdd sg13_lv_pmos w=12u l=0.13u ng=6 ; S6 p half, matched to S5
M19 h1 fb_b h1 vss sg13_lv_nmos w=3u l=0.13u ; half-size dummy of S5's n half on the hold side: takes back half its channel charge
M19p h1 fb h1 vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; half-size dummy of S5's p half
M20 h2 fb_b h2 vss sg13_lv_nmos w=3u l=0.13u ; dummy for S6's n half
M20p h2 fb h2 vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; dummy for S6's p half
M21 h1 chr vicm vss sg13_lv_nmos w=0.3u l=0.13u ; CH to vicm with oc_en = 0 (n half)
M22 h1 chr_b vicm vdd sg13_lv_pmos w=0.3u l=0.13u ; CH to vicm (p half)
M23 h2 chr vicm vss sg13_lv_nmos w=0.3u l=0.13u ; CH2 to vicm (n half)
M24 h2 chr_b vicm vdd sg13_lv_pmos w=0.3u l=0.13u ; CH2 to vicm (p half)
* ---- latch
M5 outn outp vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4 ; cross-coupled load, 7 uA of the output's 30 uA: low density, so VDD - Vsg5 (the output CM) leaves Msp its gate drive at 1.08 V and -40 C
M6 outp outn vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4 ; cross-coupled load, matched to M5
M7 outn g7 vdd vdd sg13_lv_pmos w=2u l=0.13u ; cross-gated pull-up: full swing in latch, off while equalised
M8 outp g8 vdd vdd sg13_lv_pmos w=2u l=0.13u ; cross-gated pull-up, matched to M7
M9 g7 en_b outp vdd sg13_lv_pmos w=0.5u l=0.13u ; enables M7 in latch: its gate follows outp
M10 g8 en_b outn vdd sg13_lv_pmos w=0.5u l=0.13u ; enables M8 in latch
M11 g7 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; holds M7 off outside latch
M12 g8 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; holds M8 off outside latch
M31 outn outp xl vss sg13_lv_nmos w=2u l=0.13u ; cross-coupled pull-down, in latch only: with g_m5 at 7 uA the outputs split by VDD/2 only 1.7 ns into latch
M32 outp outn xl vss sg13_lv_nmos w=2u l=0.13u ; cross-coupled pull-down, matched to M31
M33 xl en xf vss sg13_lv_nmos w=2u l=0.13u ; foot switch, on in latch: off in track, so M31/M32 are not in G0
RF xf vss vss rppd w=0.5u l=19u b=0 ; foot resistor, 10 kOhm: about 30 uA in both modes. At 15 kOhm, once the replica's on-levels no longer followed the clocking, the slow corner's 2 mV decision after 100 mV came out late (doc/failures.md 77); vbn units fell to 2.5 uA in slow mode and left q 20 ns late at the fast corner; a rail-to-rail pull-down let the input and feedback pairs conduct backwards from the high output (200 uA in latch), limited they carry at most this
M25 outp eq outn vss sg13_lv_nmos w=1u l=0.13u ; equaliser (n half): reset, and cancel with oc_en = 0
M26 outp eq_b outn vdd sg13_lv_pmos w=1u l=0.13u ; equaliser (p half)
* ---- bleed sources (Bulcom architecture, Headroom and trim authority)
Mbl1 outn pb sb1 vdd sg13_lv_pmos w=8u l=1u ng=4 ; bleed source, 4 pb units (20 uA fast): carries most of the output's DC current past M5
Mbs1 sb1 en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; bleed switch at the supply side, off in latch: the falling output then has the tails' whole current (with the bleed on it had 10 uA and tcq was 3 ns); full gate drive, so its drop is small and copied in the pb diode
Mbl2 outp pb sb2 vdd sg13_lv_pmos w=8u l=1u ng=4 ; bleed source, matched to Mbl1
Mbs2 sb2 en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; bleed switch, matched to Mbs1
* ---- track switches: G0 = 2 g_sw + g_out - g_m5 is set just above zero at the replica's lock
Msn outp gsn outn vss sg13_lv_nmos w=1.6u l=0.5u ng=2 ; track switch, two 0.8u fingers (the replica has one): in fast mode g_sn follows g_m5 within 15 % over the corners (20 to 22 uS, about 40 % of g_sw); off in slow mode, where vsn is VSS
Msp outp gsp outn vbp sg13_lv_pmos w=4.8u l=0.3u ng=6 ; track switch whose n-well is V_BP: six 0.8u fingers against the replica's two (k = 0.5), so the core's G0 sits 12 to 23 uS (fast mode) and 5 to 13 uS (slow mode) above zero at the replica's onset over the corners; V_BP trims g_sw through its Vt, and in slow mode Msp is the only track switch
M27 gsn sw_b vsn vdd sg13_lv_pmos w=0.5u l=0.13u ; Msn gate driver high side: on-level vsn
M28 gsn sw_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; Msn gate driver low side: off in latch
M29 gsp sw vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; Msp gate driver high side: off in latch
M30 gsp sw vsp vss sg13_lv_nmos w=0.5u l=0.13u ; Msp gate driver low side: on-level vsp
* ---- estimated wire loads (schematic only; dropped once drawn)
Cw1 outp vss 3f ; output wire, estimated
Cw2 outn vss 3f ; output wire, estimated
Cw3 h1 vss 1f ; hold node wire, estimated
Cw4 h2 vss 1f ; hold node wire, estimated
Cw5 t1 vss 1f ; tail wire, estimated
