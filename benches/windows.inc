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
* 100 in slow mode; tmd for func_fast's clock-to-q timing.
.param kslow={vdd < 1.14 ? 1 : 0} kfast={vdd > 1.26 ? 1 : 0}
.param tsf={kslow ? 2.5u : kfast ? 2.5u : 2.5u}
.param tss={kslow ? 12u : kfast ? 12u : 12u}
.param tpf={kslow ? 6u : kfast ? 6u : 6u}
.param tps={kslow ? 16u : kfast ? 16u : 16u}
.param tmf=1n tms=2n tmd=0.5n
