* Settle and step windows, and step caps, by mode and corner
* A deck includes this before its own .param line. The corner is told by its
* supply: 1.08 V slow, 1.2 V typical, 1.32 V fast (a crossing takes the
* windows of its supply, and a window too short for it ends that run with
* ERROR, since V_BP is then still moving).
* tsf, tss: V_BP's settle window after rst_n, fast and slow mode, from the
* bulk benches' settle_us at that corner (doc/runtimes.md names the run)
* with room for the mismatch samples' locks.
* tpf, tps: the bulk benches' step window, over four of the loop time
* constants (loop_tau_us) that the bulk benches read at that corner.
* tmf, tms: step caps, about 25 points a replica period in fast mode and
* 100 in slow mode; tmd for func_fast's clock-to-q timing; tmc for
* func_slow, whose first clk4 edge after microseconds of 2 ns steps stopped
* the run at the slow corner (timestep too small in the clock's buffer).
.param kslow={vdd < 1.14 ? 1 : 0} kfast={vdd > 1.26 ? 1 : 0}
.param tsf={kslow ? 2.5u : kfast ? 2.5u : 2u}
.param tss={kslow ? 12u : kfast ? 5u : 6u}
.param tpf={kslow ? 6u : kfast ? 3u : 1.5u}
.param tps={kslow ? 5u : kfast ? 3u : 3u}
.param tmf=1n tms=2n tmd=0.5n tmc=1n
