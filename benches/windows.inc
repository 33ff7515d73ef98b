* Settle and step windows, and step caps, by mode and corner
* A deck includes this before its own .param line. The corner is told by its
* supply: 1.08 V slow, 1.2 V typical, 1.32 V fast (a crossing takes the
* windows of its supply, and a window too short for it ends that run with
* ERROR, since V_BP is then still moving).
* tsf, tss: V_BP's settle window after rst_n, fast and slow mode: the bulk
* benches' settle_us at that corner (fast mode 1.26, 1.89 and 1.27 us at tt,
* slow and fast; slow mode 3.32, 6.08 and 2.93 us; signoff sim of commit
* 85ebf1e) and about 0.7 us (fast) and 2 to 3 us (slow)
* for the amplitude windows and the mismatch samples' locks. At the slow
* corner 2.6 us left func_fast's 2 mV decision after 100 mV of the other sign
* wrong where 2.5 us left it right (doc/failures.md 90), so 2.5 us stands;
* at tt 2.0 us left one mc sample's V_BP 5.15 mV apart over its decisions.
* tpf, tps: the bulk benches' step window, over four of the loop time
* constants that they read at that corner (loop_tau_us: fast mode 0.125,
* 0.185 and 0.175 us; slow mode 0.44, 0.60 and 0.28 us).
* tmf, tms: step caps, about 25 points a replica period in both modes (1 ns
* fast, 4 ns slow); against 2 ns in slow mode, 4 ns read bulk_slow's rows
* within 0.1 us, 0.2 mV and 0.1 deg at tt and at the slow corner, and
* bulk_start_slow's amplitudes within 0.1 mV at tt, in 36 s instead of 56 s
* (bulk_offset_slow at the slow corner: 203 s instead of 282 s; signoff sim
* of a77e338); tmm for the mc decks, by corner: 1 ns at
* tt, where it stopped none of 20 mismatch runs with 'timestep too small'
* in the CI run of fb0bb79 (0.5 ns stopped sample 8 in that of da1b3c9) and
* a nominal run took 9891 points against 12684 at 0.5 ns (146 s against
* 172 s; raw_mv, off_mv and memory_mv within 2.6 uV, amp_ratio 0.993
* against 1.000); 0.5 ns at the slow and fast corners, where 1 ns stopped
* all 20 runs at the slow corner, each at 2.9966 us, and sample 18 at the
* fast corner (CI run of fb0bb79), and 0.5 ns 3 and none (CI run of
* da1b3c9). The stops follow the step sequence and are not traced
* (doc/failures.md 75, 78, 92, 96); tmd for func_fast's clock-to-q timing; tmc for
* func_slow, whose first clk4 edge after microseconds of 2 ns steps stopped
* the run at the slow corner (timestep too small in the clock's buffer).
.param kslow={vdd < 1.14 ? 1 : 0} kfast={vdd > 1.26 ? 1 : 0}
.param tsf={kslow ? 2.5u : kfast ? 2u : 2.5u}
.param tss={kslow ? 9u : kfast ? 5u : 5.5u}
.param tpf=1.5u
.param tps={kslow ? 4u : kfast ? 2.5u : 3u}
.param tmf=1n tms=4n tmm={kslow + kfast > 0.5 ? 0.5n : 1n} tmd=0.5n tmc=1n
