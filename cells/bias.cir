* bias: bias nets of the core and replica from the 10 uA ibias pin, scaled by speed.
* vbn: NMOS unit (2u/1u) gate line, 5 uA a unit in fast mode (speed 1) and 0.625 uA in slow mode (speed 0),
* because the ibias diode is 2 units in fast mode and 16 units in slow mode.
* vcas: cascode gate, referred to vicm (design review DR17): a follower copy of the input device (gate at vicm) sets
* the tail's level, a poly drop and a diode copy of the cascode stack on it, about 5 uA in both modes, so the input
* pair keeps V_DS at least V_DSsat + 50 mV at every corner while the tail rises with the corner.
* vsn, vsp: on-levels of the track switches Msn/Msp, taken from a replica of the core's output common mode
* (node xo, the M5 replica diode) so that g_sw follows gm5 over corners and modes. The clocked switch gates
* draw charge from these lines every decision (design review DR12); the lines run at 6 (vsn) and 14 (vsp) units
* so that clocking moves them by under 1 mV, and the static replica sees what the clocked core sees.
* In slow mode vsn is VSS: Msn is off in both core and replica and Msp alone sets g_sw (its line gets one more unit).
* Each output is decoupled by a cap_cmim of at least 100 times the gate it switches.
.ports vdd vss ibias speed vicm vbn pb vcas vsn vsp
* ---- speed decode
MI1 spdb speed vss vss sg13_lv_nmos w=0.5u l=0.13u ; inverter: spdb = 1 in slow mode
MI2 spdb speed vdd vdd sg13_lv_pmos w=1u l=0.13u ; inverter p side
* ---- ibias diode: 2 units always, 14 more in slow mode (ratio 8)
M1 ibias vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 ; ibias diode (gate through R0), 2 units of 2u/1u: 5 uA a unit in fast mode
R0 ibias vbn vss rppd w=0.5u l=10u b=0 ; 5 kOhm to the diode's gate, no DC current: isolates vbn from the pin (an always-on NMOS here sat at V_DS = 0, doc/failures.md 78)
M2 nsl vbn vss vss sg13_lv_nmos w=28u l=1u ng=14 ; 14 more units, joined in slow mode: 10 uA over 16 units
MS1 nsl spdb ibias vss sg13_lv_nmos w=2u l=0.13u ; slow-mode switch n half (8.75 uA, mV drop)
MS2 nsl speed ibias vdd sg13_lv_pmos w=2u l=0.13u ; slow-mode switch p half
Cvbn vbn vss cap_cmim w=10u l=10u ; vbn decoupling, 150 fF: holds the tail gates against drain kick
* ---- PMOS reference: eight units into eight PMOS diodes
* pb sets every bleed, and each output's M5 carries the tails' current less the bleed's: with one unit (M3)
* into one PMOS diode (M4), 1 mV on M3 moved the replica's lock by 21 mV of V_BP and 1 mV on M4 by 11 mV
* (scratch lock runs at tt, fast mode), some 60 and 18 mV sigma. Eight units into eight diodes, each its own
* instance, cut both by 2.8 (40 uA fast, 5 uA slow; 35 uA and 4.4 uA more than one unit).
M3a pb vbn vss vss sg13_lv_nmos w=2u l=1u ; one of eight units, 5 uA fast / 0.625 uA slow each: its own draw
M3b pb vbn vss vss sg13_lv_nmos w=2u l=1u ; unit, matched to M3a
M3c pb vbn vss vss sg13_lv_nmos w=2u l=1u ; unit, matched to M3a
M3d pb vbn vss vss sg13_lv_nmos w=2u l=1u ; unit, matched to M3a
M3e pb vbn vss vss sg13_lv_nmos w=2u l=1u ; unit, matched to M3a
M3f pb vbn vss vss sg13_lv_nmos w=2u l=1u ; unit, matched to M3a
M3g pb vbn vss vss sg13_lv_nmos w=2u l=1u ; unit, matched to M3a
M3h pb vbn vss vss sg13_lv_nmos w=2u l=1u ; unit, matched to M3a
M4a pb pb sp4 vdd sg13_lv_pmos w=2u l=1u ; PMOS diode, one of eight 2u/1u units at one unit's current each: pb at the density of the bleeds' units
M4b pb pb sp4 vdd sg13_lv_pmos w=2u l=1u ; PMOS diode unit, matched to M4a
M4c pb pb sp4 vdd sg13_lv_pmos w=2u l=1u ; PMOS diode unit, matched to M4a
M4d pb pb sp4 vdd sg13_lv_pmos w=2u l=1u ; PMOS diode unit, matched to M4a
M4e pb pb sp4 vdd sg13_lv_pmos w=2u l=1u ; PMOS diode unit, matched to M4a
M4f pb pb sp4 vdd sg13_lv_pmos w=2u l=1u ; PMOS diode unit, matched to M4a
M4g pb pb sp4 vdd sg13_lv_pmos w=2u l=1u ; PMOS diode unit, matched to M4a
M4h pb pb sp4 vdd sg13_lv_pmos w=2u l=1u ; PMOS diode unit, matched to M4a
M4s sp4 vss vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; always on, eight times the former 1u at eight times the current: the drop of the core's bleed switches at the same current density, so the bleeds copy pb
Cpb pb vdd cap_cmim w=37u l=37u ; pb decoupling to vdd, 2 pF: the core's bleed gates (about 160 fF) kick pb every decision, and at 100 fF the kicks moved pb's mean by 0.15 to 0.35 mV with the decisions' overdrive, which moved V_BP by 13 mV through the replica's bleeds
* ---- cascode gate referred to vicm: vcas = vicm - V_GS1 + I R + V_GS3, 5 uA in both modes (the input pair's needs vary little with mode)
M5 vcas pb vdd vdd sg13_lv_pmos w=2u l=1u ; PMOS unit source into the stack, 5 uA / 0.625 uA: with vcas 0.09 to 0.23 V below VDD it runs in triode, 3.7/4.9/6.0 uA fast mode (slow/tt/fast), so the drop rises with the corner as V_DSsat does
M5s ncs pb vdd vdd sg13_lv_pmos w=14u l=1u ng=7 ; 7 more units, joined in slow mode: 8 x 0.625 = 5 uA
MS3 ncs speed vcas vdd sg13_lv_pmos w=1u l=0.13u ; slow-mode switch (on when speed = 0)
M6 vcas vcas cr vss sg13_lv_nmos w=1u l=0.13u ; diode copy of the cascode M3 (its L; half a finger's width, so 4/3 of a finger's current density, which lifts vcas by a few tens of mV): its source sits near the core's c1, so its V_GS and body bias follow M3's
RC cr tr vss rppd w=0.5u l=72u b=0 ; the drop that sets M1's V_DS, 37 kOhm (0.15/0.18/0.20 V, slow/tt/fast): a triode NMOS in its place (gate at vcas or VDD) doubled its drop from the slow to the fast corner, against 1.4 times for V_DSsat, and left the slow corner short; V_DS1 - V_DSsat 64/97/124 mV fast mode, cascode V_DS - V_DSsat 96 mV or more (scratch op)
M7 vdd vicm tr vss sg13_lv_nmos w=2u l=0.3u ; follower copy of an input finger, gate at vicm: tr = vicm - V_GS1 sits at the core's tail t1 and rises with the corner as t1 does
M14 tr vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 ; stack sink, two units (10 uA fast): the stack's 5 uA and 5 uA for the follower M7
M14s ncb vbn vss vss sg13_lv_nmos w=28u l=1u ng=14 ; 14 more units, joined in slow mode: 16 x 0.625 = 10 uA
MS8 ncb spdb tr vss sg13_lv_nmos w=2u l=0.13u ; slow-mode switch (on when speed = 0)
Cvcas vcas vss cap_cmim w=26u l=26u ; vcas decoupling, 1 pF: cascode gates see the output swing through Cgd; with the vicm-referred stack (about 50 kOhm) 150 fF left the slow corner's 2 mV decision after 100 mV late (func_fast, errors 1, err2 1), 1 pF made it right (errors 0, err2 0, tcq 1.806 ns)
* ---- output common-mode replica xo: M5 of the core at its density
M8 xo xo vdd vdd sg13_lv_pmos w=40u l=0.3u ng=20 ; replica of M5 (8u/0.3u at 7 uA): with I_n (6 units) in, I_p (14) and M9 (2) out it carries about 70 uA at tt, the density of the first cut's xo; xo = VDD - Vsg5, the output CM
M9 xo vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 ; xo sink, two units: with I_n at 6 units M8 keeps its current
* ---- vsn: xo plus the Vgs of an Msn replica diode in fast mode; VSS in slow mode, where Msp alone is the track switch
M10 vsn g10 vdd vdd sg13_lv_pmos w=12u l=1u ng=6 ; PMOS source into the Msn replica, 6 units, in triode with vsn 40 to 50 mV below VDD (about 14 uA at tt): Msn's gate draws about 0.3 uA from vsn at 100 MS/s, while the vsp line's clocked injection lifts xo; at 4 units vsn moved 1.06 mV at tt, at 8 units 0.94 mV at the slow corner
MS4 g10 spdb pb vdd sg13_lv_pmos w=1u l=0.13u ; M10's gate on pb in fast mode
MS5 g10 speed vdd vdd sg13_lv_pmos w=1u l=0.13u ; M10 off in slow mode
MS6 vsn spdb vss vss sg13_lv_nmos w=1u l=0.13u ; vsn to VSS in slow mode: at 1/8 bias, an on-level 0.1 V below VDD leaves Msn 0.15 to 0.31 V of V_GS over the corners (output CM 0.67 to 1.07 V), too little to carry g_sw, so Msn is held off
* M11 is a 2 x 12 series-parallel array of 1.4u/0.5u fingers, one draw each, as the replica's on-level copy
* (onlevels): the same composite diode in both chains, so the two vsn lines sit at one level. Fingers of 1.4u,
* not 1.2u: a stack of 1.2u fingers sat 4 mV above the single diode at tt (scratch lock runs), which vsn's
* headroom cannot spare; with 1.4u vsn is where it was. Four times the area of the six fingers it replaces.
M11au vsn vsn n111 vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 1 upper: a 1.4u/0.5u finger at M10's current; 2 x 12 array, the W/L of six fingers (the density the line had at 4 units), the same L as Msn
M11al n111 vsn xo vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 1 lower, own draw
M11bu vsn vsn n112 vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 2 upper, matched to M11au
M11bl n112 vsn xo vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 2 lower, own draw
M11cu vsn vsn n113 vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 3 upper, matched to M11au
M11cl n113 vsn xo vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 3 lower, own draw
M11du vsn vsn n114 vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 4 upper, matched to M11au
M11dl n114 vsn xo vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 4 lower, own draw
M11eu vsn vsn n115 vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 5 upper, matched to M11au
M11el n115 vsn xo vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 5 lower, own draw
M11fu vsn vsn n116 vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 6 upper, matched to M11au
M11fl n116 vsn xo vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 6 lower, own draw
M11gu vsn vsn n117 vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 7 upper, matched to M11au
M11gl n117 vsn xo vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 7 lower, own draw
M11hu vsn vsn n118 vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 8 upper, matched to M11au
M11hl n118 vsn xo vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 8 lower, own draw
M11iu vsn vsn n119 vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 9 upper, matched to M11au
M11il n119 vsn xo vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 9 lower, own draw
M11ju vsn vsn n1110 vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 10 upper, matched to M11au
M11jl n1110 vsn xo vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 10 lower, own draw
M11ku vsn vsn n1111 vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 11 upper, matched to M11au
M11kl n1111 vsn xo vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 11 lower, own draw
M11lu vsn vsn n1112 vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 12 upper, matched to M11au
M11ll n1112 vsn xo vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 12 lower, own draw
Cvsn vsn vss cap_cmim w=26u l=26u ; vsn decoupling, 1 pF: over 100 times Msn's gate (5 fF)
* ---- vsp: xo minus the Vsg of an Msp replica diode
M12 xo vsp vsp vwr sg13_lv_pmos w=672u l=0.3u ng=336 ; Msp replica diode, 14 units at 1/60 of Msp's density (240u at 5 units before): deep in weak inversion; its well at vwr gives it Msp's body bias at mid-range V_BP, so V_BP trims Msp against it
M13 vsp vbn vss vss sg13_lv_nmos w=28u l=1u ng=14 ; NMOS sink, I_p = 14 units (70 uA fast): Msp's gates draw about 1.5 uA at 100 MS/s, which moved vsp 1.5 to 1.9 mV at 5 units; in triode at the slow corner (vsp 0.08 V, about 50 uA)
M13s nsp vbn vss vss sg13_lv_nmos w=2u l=1u ; one more unit, joined in slow mode (15 x 0.625 uA): with Msn off there, Msp carries all of g_sw, so its on-level sits lower
MS7 nsp spdb vsp vss sg13_lv_nmos w=2u l=0.13u ; slow-mode switch (on when speed = 0)
Cvsp vsp vss cap_cmim w=26u l=26u ; vsp decoupling, 1 pF: over 100 times Msp's gate (10 fF)
* ---- vwr: the well of Msp's replica diode, VDD - 0.085 V fast and VDD - 0.16 V slow: a lower well lowers the
* diode's |Vt|, lifts vsp and weakens Msp, so the lock moves down; each mode's lock is centred in V_BP's range
* with it (scratch lock runs of bias, onlevels, replica and bulk loop: 15 mV higher in fast mode moved the
* locks 17 mV up, 40 mV lower in slow mode 50 mV down)
MW1 vwr vbn vss vss sg13_lv_nmos w=2u l=1u ; one unit, 5 uA fast
MW2 nwr vbn vss vss sg13_lv_nmos w=14u l=1u ng=7 ; 7 more units, joined in slow mode: 5 uA in both modes
MW3 nwr speed vwr vdd sg13_lv_pmos w=1u l=0.13u ; slow-mode switch, PMOS: vwr sits near VDD
RWR vwm vdd vss rppd w=0.5u l=31u b=0 ; 16 kOhm: 5 uA drops 0.08 V in fast mode (+-20 % with the poly)
RWS vwr vwm vss rppd w=0.5u l=31u b=0 ; 16 kOhm more in slow mode: 0.16 V there
MWS vwr spdb vwm vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; shorts RWS in fast mode (gate at VSS there); about 1 kOhm, 5 mV at 5 uA
Cwr vwr vdd cap_cmim w=8u l=8u ; holds vwr against the well's coupling to vsp and xo
