* bulcom: the slicer and its sequencer (hand-written top level).
* clk4 runs at four times the decision rate; speed 1 is 100 MS/s, 0 is 12.5 MS/s; q = 1 when inp > inn;
* qclk rises at the end of each latch phase, when q is valid.
.include slicer.spice
.subckt bulcom vdd vss inp inn vicm ibias clk4 rst_n speed oc_en q qb qclk
xseq vdd vss clk4 rst_n oc_en speed rst can trk lat oc spd qclk seq
xsl  vdd vss inp inn vicm ibias rst_n rst can trk lat oc spd q qb slicer
.ends bulcom
