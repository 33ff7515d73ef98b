* onlevels: the replica's track-switch on-levels vsn and vsp, a half-scale copy of the bias cell's.
* Bulcom architecture, The two loops. The replica is not clocked, so its on-levels come from a chain of
* their own: on the bias cell's lines, which the core's switch gates draw from every decision, clocking
* moved vsn by -0.8 mV and vsp by +0.8 mV, and the bulk loop followed through the replica (V_BP about
* -10 mV). Every device is half of its bias-cell counterpart at the same density and length, so both
* chains sit at the same levels; vwr is copied whole (5 uA in both modes).
.ports vdd vss speed vbn pb vsn vsp
* ---- speed decode
MI1 spdb speed vss vss sg13_lv_nmos w=0.5u l=0.13u ; inverter: spdb = 1 in slow mode
MI2 spdb speed vdd vdd sg13_lv_pmos w=1u l=0.13u ; inverter p side
* ---- output common-mode replica xo
M8 xo xo vdd vdd sg13_lv_pmos w=20u l=0.3u ng=10 ; half of the bias cell's M8, about 33 uA at tt: same density, so xo sits at the bias cell's xo
M9 xo vbn vss vss sg13_lv_nmos w=2u l=1u ; xo sink, one unit (two in the bias cell)
* ---- vsn: xo plus the Vgs of an Msn replica diode in fast mode; VSS in slow mode
M10 vsn g10 vdd vdd sg13_lv_pmos w=6u l=1u ng=3 ; PMOS source into the Msn replica diode, half of the bias cell's M10 (triode, about 7 uA at tt)
MS4 g10 spdb pb vdd sg13_lv_pmos w=1u l=0.13u ; M10's gate on pb in fast mode
MS5 g10 speed vdd vdd sg13_lv_pmos w=1u l=0.13u ; M10 off in slow mode
MS6 vsn spdb vss vss sg13_lv_nmos w=1u l=0.13u ; vsn to VSS in slow mode, as the bias cell's
* M11 is a 2 x 6 series-parallel array of 1.4u/0.5u fingers, one draw each, as the bias cell's (1.4u puts
* the stack's vsn where the single diode's was), at four times the area of the three fingers it replaces (the
* diode's Vt reaches vsn and Msn one for one).
M11au vsn vsn n111 vss sg13_lv_nmos w=1.4u l=0.5u ; Msn replica diode, branch 1 upper: a 1.4u/0.5u finger; 2 x 6 array, the W/L of half the bias cell's M11 at 4 times the area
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
Cvsn vsn vss cap_cmim w=10u l=10u ; 150 fF: no clocked load here, it holds the line against the replica's oscillation
* ---- vsp: xo minus the Vsg of an Msp replica diode
M12a xo vsp vsp vwr sg13_lv_pmos w=84u l=0.3u ng=42 ; Msp replica diode, a quarter of half the bias cell's M12 (weak inversion), well at vwr as there; four instances with their own l and w draws: 100 um^2 in all, 0.4 mV sigma of Vt already, so its area is kept
M12b xo vsp vsp vwr sg13_lv_pmos w=84u l=0.3u ng=42 ; Msp replica diode, matched to M12a
M12c xo vsp vsp vwr sg13_lv_pmos w=84u l=0.3u ng=42 ; Msp replica diode, matched to M12a
M12d xo vsp vsp vwr sg13_lv_pmos w=84u l=0.3u ng=42 ; Msp replica diode, matched to M12a
M13 vsp vbn vss vss sg13_lv_nmos w=14u l=1u ng=7 ; NMOS sink, 7 units (35 uA fast)
M13s nsp vbn vss vss sg13_lv_nmos w=1u l=1u ; half a unit, joined in slow mode (the bias cell joins one to its 14)
MS7 nsp spdb vsp vss sg13_lv_nmos w=1u l=0.13u ; slow-mode switch (on when speed = 0)
Cvsp vsp vss cap_cmim w=10u l=10u ; 150 fF, as Cvsn
* ---- vwr: VDD - 0.085 V fast, VDD - 0.16 V slow, the well of M12, a whole copy of the bias cell's
MW1 vwr vbn vss vss sg13_lv_nmos w=2u l=1u ; one unit, 5 uA fast
MW2 nwr vbn vss vss sg13_lv_nmos w=14u l=1u ng=7 ; 7 more units, joined in slow mode: 5 uA in both modes
MW3 nwr speed vwr vdd sg13_lv_pmos w=1u l=0.13u ; slow-mode switch, PMOS: vwr sits near VDD
RWR vwm vdd vss rppd w=0.5u l=31u b=0 ; 16 kOhm: 5 uA drops 0.08 V in fast mode
RWS vwr vwm vss rppd w=0.5u l=31u b=0 ; 16 kOhm more in slow mode: 0.16 V there
MWS vwr spdb vwm vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; shorts RWS in fast mode (gate at VSS there); about 1 kOhm, 5 mV at 5 uA
Cwr vwr vdd cap_cmim w=8u l=8u ; holds vwr against the well's coupling to vsp and xo
