* srlatch: clocked SR output latch. Its pull-down inputs are stacked on lat (lat_sr from phases, which rises
* once the core's outputs have split and falls before the equaliser closes), so the equalised core outputs
* (about VDD - Vsg) draw no current and cannot half-set it outside latch. q = 1 when outp wins (inp > inn).
.ports vdd vss outp outn lat q qb
M1 a outp x1 vss sg13_lv_nmos w=1u l=0.13u ; set input: outp high pulls a (inverted q) low
M2 x1 lat vss vss sg13_lv_nmos w=1u l=0.13u ; clock foot: no path outside latch
M3 b outn x2 vss sg13_lv_nmos w=1u l=0.13u ; reset input, matched to M1
M4 x2 lat vss vss sg13_lv_nmos w=1u l=0.13u ; clock foot, matched to M2
M5 a b vdd vdd sg13_lv_pmos w=0.3u l=0.26u ; keeper pull-up: weak, so a 1 um input stack overrides it
M6 a b vss vss sg13_lv_nmos w=0.3u l=0.13u ; keeper pull-down
M7 b a vdd vdd sg13_lv_pmos w=0.3u l=0.26u ; keeper pull-up, matched to M5
M8 b a vss vss sg13_lv_nmos w=0.3u l=0.13u ; keeper pull-down, matched to M6
M9 q a vss vss sg13_lv_nmos w=0.74u l=0.13u ; output inverter: drives a kit flip-flop and wire
M10 q a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ; output inverter p side (kit inv_1 ratio)
M11 qb b vss vss sg13_lv_nmos w=0.74u l=0.13u ; complementary output inverter, equal load on a and b
M12 qb b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ; complementary output inverter p side
Cw1 q vss 2f ; output wire, estimated
Cw2 qb vss 2f ; output wire, estimated
