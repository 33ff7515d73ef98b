# Design failures

Each failure met while designing, with its cause and its fix. Figures are from
the runs named; "scratch" means a deck outside the project's benches.

| # | failure | cause | fix |
|---|---|---|---|
| 1 | Cancellation left 21% of a 10 mV input-referred offset (scratch transient of the core with ideal phases, typical) | the residual is 1/a with a = g_m15 T_track / C_out; the first cut had g_m15 = 0.17 mS against C_out = 58 fF, a = 2.8 (the output carries the cross-coupled loads, both pairs and the track switches) | feedback pair to 30 uA and 6u/0.3u: g_m15 = 0.26 mS, a near 10 (scratch AC: g_m1/C_out = 3.5e9 /s) |
| 2 | Operating point of the whole slicer failed with NaN on every node (func_fast, typical) | with oc_en = 1 the hold capacitors float in reset: no DC path to the gates of M15/M16 | the benches give the hold capacitors a power-up state by .ic (0.6 V); any state is cancelled in the first cancel phase |
| 3 | The whole-circuit bench ran 10 ps steps: over 5 minutes for 0.3 us | a 10 ps transient step caps ngspice's time step | each bench sets the step cap to T/25 (100 ps fast, 800 ps slow); source edges still force fine steps |
| 4 | `let x = (a > b)` in a .control block wrote a file named after b | ngspice reads `>` there as output redirection | comparisons in .control use gt and lt |
| 5 | The sequencer's netlist stopped on an unknown kit cell (sg13g2_or3_1) in signoff's runs | a `netlist` cell is included as it is; only the kit cells that the decks and schematics use are added | the netlist writer (syn/json2spice.py) copies the kit cells that seq uses, unchanged, into seq.spice |
| 6 | The phases bench's operating point failed at the slow corner | DC convergence of the kit's buffer and delay-cell chains | that bench starts its transient from zero (uic) with rst_n low |
| 7 | With oc_en = 0 the gap from the equaliser opening to S3/S4 opening was 73 ps at typical (phases bench) | eq was decoded later than fb, so S3/S4 waited for fb only | S3/S4 open only once eq, chr and fb are all off (one nand3b) |
| 8 | Gaps up to 760 ps at the slow corner, S1/S2 closing 2.4 ns after the clock (phases bench) | dlygate4sd1 cells on the gap paths | buf_1 where a delay is needed, the gates alone elsewhere |
