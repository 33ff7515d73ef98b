* slicer: every analog leaf of Bulcom plus the phases cell (hand-written level above the leaf schematics).
* Ports: supplies, the analog pins, rst_n, and from the sequencer the one-hot phases (rst can trk lat) with the
* registered oc_en (oc) and speed (spd); q and qb from the SR output latch.
.subckt slicer vdd vss inp inn vicm ibias rst_n rst can trk lat oc spd q qb
xbias  vdd vss ibias spd vicm vbn pb vcas vsn vsp bias
xph    vdd vss rst can trk lat oc s_vcm s_vcm_b s_in s_in_b eq eq_b fb fb_b chr chr_b sw sw_b en en_b lat_sr phases
xinsw  vdd vss inp inn vicm gp gn s_vcm s_vcm_b s_in s_in_b insw
xcore  vdd vss gp gn vicm vbp outp outn vbn pb vcas vsn vsp eq eq_b fb fb_b chr chr_b sw sw_b en en_b core
xlev   vdd vss spd vbn pb vsnr vspr onlevels
xrep   vdd vss vicm vbp spd osc_p osc_n vbn pb vcas vsnr vspr replica
xloop  vdd vss rst_n spd osc_p osc_n vbp vbn bulkloop
xsr    vdd vss outp outn lat_sr q qb srlatch
.ends slicer
