* srlatch: clocked SR output latch: a precharged sense stage on lat (lat_sr from phases, which rises once the
* core's outputs have split and falls before the equaliser closes) sets a NOR latch through two inverters.
* q = 1 when outp wins. Outside latch both sense nodes sp, sn are precharged to VDD (spb = snb = 0) and the NOR
* latch holds: no path from the core's
* equalised outputs (about VDD - Vsg) reaches the stored state, and the core sees the same load on outp and
* outn at every latch start whatever was stored. Inputs stacked on the latch's own nodes gave the core a load
* or a kick that followed the stored state: a memory of +0.47 mV (inputs on top) or -0.59 mV (inputs at the
* foot) input-referred (mc memory check, tt); a NAND latch straight on sp, sn still left -0.28 mV.
.ports vdd vss outp outn lat q qb
* ---- sense stage
M1 sp outp x1 vss sg13_lv_nmos w=1u l=0.13u ; set input: outp high discharges sp in latch
M2 x1 lat vss vss sg13_lv_nmos w=1u l=0.13u ; clock foot: no path outside latch
M3 sn outn x2 vss sg13_lv_nmos w=1u l=0.13u ; reset input, matched to M1
M4 x2 lat vss vss sg13_lv_nmos w=1u l=0.13u ; clock foot, matched to M2
M5 sp lat vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; precharge: sp to VDD outside latch, the same start every decision
M6 sn lat vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; precharge, matched to M5
M7 sp sn vdd vdd sg13_lv_pmos w=0.3u l=0.26u ; keeper: holds the losing node high through a slow-mode latch
M8 sn sp vdd vdd sg13_lv_pmos w=0.3u l=0.26u ; keeper, matched to M7
* ---- buffers: the sense nodes load only these inverters, whose outputs are 0 at every latch start
M9 spb sp vss vss sg13_lv_nmos w=0.5u l=0.13u ; sense buffer: a latch's own gate load on sp would follow the stored state
M10 spb sp vdd vdd sg13_lv_pmos w=1u l=0.13u ; sense buffer p side
M11 snb sn vss vss sg13_lv_nmos w=0.5u l=0.13u ; sense buffer, matched to M9
M12 snb sn vdd vdd sg13_lv_pmos w=1u l=0.13u ; sense buffer p side, matched to M10
* ---- NOR latch: q = !(snb | qb), qb = !(spb | q); holds while spb = snb = 0
M13 z1 snb vdd vdd sg13_lv_pmos w=2.24u l=0.13u ; q pull-up, stack of two: twice the kit inv_1 p width (drives a kit flip-flop and wire)
M14 q qb z1 vdd sg13_lv_pmos w=2.24u l=0.13u ; q pull-up, lower
M15 q snb vss vss sg13_lv_nmos w=0.74u l=0.13u ; q pull-down, reset input (kit inv_1 n width)
M16 q qb vss vss sg13_lv_nmos w=0.74u l=0.13u ; q pull-down, hold
M17 z2 spb vdd vdd sg13_lv_pmos w=2.24u l=0.13u ; qb pull-up, matched to M13
M18 qb q z2 vdd sg13_lv_pmos w=2.24u l=0.13u ; qb pull-up, matched to M14
M19 qb spb vss vss sg13_lv_nmos w=0.74u l=0.13u ; qb pull-down, set input
M20 qb q vss vss sg13_lv_nmos w=0.74u l=0.13u ; qb pull-down, hold
Cw1 q vss 2f ; output wire, estimated
Cw2 qb vss 2f ; output wire, estimated
