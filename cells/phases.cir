* phases: the sequencer's one-hot phases to gapped, full-rail switch controls; kit standard cells only.
* Every output has its true (switch closed = 1) and its complement, each from its own driver.
* Decoded levels come from an SR latch (X1, X2: set by rst, reset by trk), so no output moves on an edge it does not own.
* A break-before-make edge waits for the opposing OUTPUT itself (taken at the later side of its pair, through a
* buf_1 where the gates alone are too short), so each gap holds whatever the drivers' loads are. Gaps:
*   cancel start  eq off -> fb on;  track start  fb, chr off -> s_vcm off -> s_in on (-> eq off with oc = 0);
*   reset start   lat_sr off -> eq on, s_in off -> s_vcm on.
* With oc = 0 the equaliser opens only once S1/S2 have closed and the gates have settled: the input-device offset
* and the input then integrate over the same window, so the raw offset reads as it is (Bulcom design review, DR1).
* The gaps are about 140 ps at the fast corner (at least 100 ps is needed) and 330 ps at the slow one.
* The edge into latch passes one driver cell (sw, sw_b, en, en_b); lat_sr rises about 0.4 ns later (typical).
.ports vdd vss rst can trk lat oc s_vcm s_vcm_b s_in s_in_b eq eq_b fb fb_b chr chr_b sw sw_b en en_b lat_sr

X1 sg13g2_nor2_1 A=rst B=x Y=xb VDD=vdd VSS=vss ; SR latch, set side: xb = 0 from reset start (trk|lat level)
X2 sg13g2_nor2_1 A=trk B=xb Y=x VDD=vdd VSS=vss ; SR latch, reset side: x = rst|can, held through can and lat with no glitch
X3 sg13g2_inv_1 A=oc Y=ocb VDD=vdd VSS=vss ; oc low selects the CH-to-vicm and equaliser-in-cancel paths

X4 sg13g2_nand2_1 A=chr_b B=fb_b Y=lon VDD=vdd VSS=vss ; 1 while chr or fb is on, each pair at its later side (chr_b, fb_b); not eq, which opens after S1/S2 with oc = 0
X5 sg13g2_nor2_1 A=x B=lon Y=xoff VDD=vdd VSS=vss ; s_vcm off request: trk|lat, once fb and chr are off (gap: X4, X5, X6 and the driver)
X6 sg13g2_nor2_1 A=xoff B=s_ind Y=pv VDD=vdd VSS=vss ; s_vcm: on only once s_in (delayed) is off
X7 sg13g2_nor2_1 A=x B=s_vcmd Y=pi VDD=vdd VSS=vss ; s_in: on only once s_vcm (delayed) is off
X8 sg13g2_buf_1 A=s_vcm X=s_vcmd VDD=vdd VSS=vss ; gap s_vcm off -> s_in on, taken at the later of the pair (buffer side)
X9 sg13g2_buf_1 A=s_in X=s_ind VDD=vdd VSS=vss ; gap s_in off -> s_vcm on, taken at the later of the pair (buffer side)
X10 sg13g2_buf_2 A=pv X=s_vcm VDD=vdd VSS=vss ; S3/S4 n gates, about 20 fF with wire
X11 sg13g2_inv_2 A=pv Y=s_vcm_b VDD=vdd VSS=vss ; S3/S4 p gates
X12 sg13g2_buf_2 A=pi X=s_in VDD=vdd VSS=vss ; S1/S2 n gates
X13 sg13g2_inv_2 A=pi Y=s_in_b VDD=vdd VSS=vss ; S1/S2 p gates

X32 sg13g2_inv_1 A=s_ind Y=sinr VDD=vdd VSS=vss ; sinr = 1 until S1/S2 have been closed a buffer delay (the gates' settling)
X14 sg13g2_a21oi_1 A1=ocb A2=sinr B1=rst Y=eqrn VDD=vdd VSS=vss ; eq level, inverted: rst | (!oc & S1/S2 not yet closed), so with oc = 0 from reset start to track start plus the S1/S2 gap
X15 sg13g2_buf_1 A=lat_sr X=lsd VDD=vdd VSS=vss ; gap lat_sr off -> eq on at reset start
X16 sg13g2_nor2_1 A=eqrn B=lsd Y=pe VDD=vdd VSS=vss ; eq: on only once lat_sr (delayed) is off; off promptly
X17 sg13g2_buf_2 A=pe X=eq VDD=vdd VSS=vss ; equaliser n gates
X18 sg13g2_inv_2 A=pe Y=eq_b VDD=vdd VSS=vss ; equaliser p gates

X19 sg13g2_nand3b_1 A_N=eq B=can C=oc Y=pfn VDD=vdd VSS=vss ; fb = can & oc, on only once eq is off (gap: A_N inverter, nand, driver); off promptly at track start
X20 sg13g2_inv_2 A=pfn Y=fb VDD=vdd VSS=vss ; S5/S6 n gates
X21 sg13g2_buf_2 A=pfn X=fb_b VDD=vdd VSS=vss ; S5/S6 p gates

X22 sg13g2_nand2_1 A=x B=ocb Y=pcn VDD=vdd VSS=vss ; chr = x & !oc; x rises two gates after rst, after ocb settles, so no runt when oc changes
X23 sg13g2_inv_2 A=pcn Y=chr VDD=vdd VSS=vss ; CH-to-vicm n gates
X24 sg13g2_buf_2 A=pcn X=chr_b VDD=vdd VSS=vss ; CH-to-vicm p gates

X25 sg13g2_inv_2 A=lat Y=sw VDD=vdd VSS=vss ; Msn off at latch start: one stage after the lat flop
X26 sg13g2_buf_2 A=lat X=sw_b VDD=vdd VSS=vss ; Msp off at latch start: one cell after the lat flop
X27 sg13g2_buf_2 A=lat X=en VDD=vdd VSS=vss ; latch pull-up enable: one cell after the lat flop
X28 sg13g2_inv_2 A=lat Y=en_b VDD=vdd VSS=vss ; latch pull-up enable, p side: one stage after the lat flop

X29 sg13g2_dlygate4sd2_1 A=lat X=latd VDD=vdd VSS=vss ; lat_sr waits about 0.4 ns at typical for the core's outputs to split
X30 sg13g2_and2_1 A=lat B=latd X=plsr VDD=vdd VSS=vss ; delayed rise, prompt fall (lat alone ends it)
X31 sg13g2_buf_2 A=plsr X=lat_sr VDD=vdd VSS=vss ; SR output latch enable, four gates and wire

Cw1 s_vcm vss 3f ; estimated wire
Cw2 s_vcm_b vss 3f ; estimated wire
Cw3 s_in vss 3f ; estimated wire
Cw4 s_in_b vss 3f ; estimated wire
Cw5 eq vss 3f ; estimated wire
Cw6 eq_b vss 3f ; estimated wire
Cw7 fb vss 3f ; estimated wire
Cw8 fb_b vss 3f ; estimated wire
Cw9 chr vss 3f ; estimated wire
Cw10 chr_b vss 3f ; estimated wire
Cw11 sw vss 3f ; estimated wire
Cw12 sw_b vss 3f ; estimated wire
Cw13 en vss 3f ; estimated wire
Cw14 en_b vss 3f ; estimated wire
Cw15 lat_sr vss 3f ; estimated wire
Cw16 lat vss 2f ; estimated wire, the input with six cells on it
Cw17 x vss 1f ; estimated wire
Cw18 xb vss 1f ; estimated wire
