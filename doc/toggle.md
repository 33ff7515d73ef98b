# The speed pin toggled after lock

Design review DR15: a change of the speed pin lands the bulk loop on the
other mode's lock. `make toggle` runs it outside CI (toggle/bulcom.toml,
benches/speed_down.sp and speed_up.sp with speed_toggle.inc): the whole
circuit, sequencer included, locks in one mode, decides 10 times, then the
speed pin and clk4's period change together at a decision boundary and it
decides on in the other mode. Inputs alternate +3 and -3 mV decision by
decision. Each run prints the wrong decisions before and after the toggle,
the re-lock time (from the toggle to the last time V_BP lay over 5 mV from
its final value) and VDD - V_BP before and after.

Run: `make toggle` at tt, schematic netlists, nominal devices, on the design
of commit ee242d2 (before the detector's reference pair went to 9/8 and the
on-level lines' second pass). Not run on the present design, nor at the
other corners: each run takes about 40 minutes.

| direction | decisions after | wrong before | wrong after | re-lock | VDD - V_BP before | after |
|---|---|---|---|---|---|---|
| 100 to 12.5 MS/s | 100 (8 us) | 0 | 0 | 2.72 us | 123.8 mV | 110.7 mV |
| 12.5 to 100 MS/s | 200 (2 us) | 0 | 0 | not settled | 107.1 mV | 133.7 mV (mean of the last four decisions) |

From slow to fast, V_BP fell to 160 mV below VDD, past its fast-mode lock,
about 1.5 us after the toggle and was still coming back 2 us after it (28.6
mV peak to peak over the last 0.5 us), so the run withheld its re-lock
time; every decision was still right. The fast-mode lock from the preset
takes 2.2 us (bulk_fast); a run of 400 decisions after the toggle would read
the re-lock. The undershoot's cause is not traced.

The speed_up deck now runs 400 decisions after the toggle; that version has
not been run.
