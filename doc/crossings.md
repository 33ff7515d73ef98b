# Runs at the crossings of the corner ranges

The specification asks each block's shortest bench to run once, outside CI,
at the crossings that the ranges allow. `make crossings` runs them from
crossings/bulcom.toml, one after another, on the schematic netlists with
nominal devices. The g0 and stb figures below come from
`make crossings CROSSING_BENCHES="g0 stb"` on commit 53fa5f5 (the detector
with its reference pair at 9/8 and the on-level lines' second pass); the
noise figures from an earlier run on the design before those changes
(commit 950f00d's core and bias). The bulk, function and mismatch benches
were not run at the crossings: each takes 5 to 15 minutes a corner. At ss,
1.32 V, -40 C in slow mode the replica loop runs out of range: V_BP rails at
VDD and the replica's amplitude stays below A_ref (a scratch run of the
replica loop alone, outside `make crossings`, at a crossing not in the table
below). The speed-toggle runs are in doc/toggle.md.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_hot_high | ss | 1.32 V | 85 C | wcs |
| ss_mos_bcs_rc | ss | 1.2 V | 27 C | bcs |
| ff_mos_wcs_rc | ff | 1.2 V | 27 C | wcs |

## Track conductance (g0 bench)

G0 of the core in track in uS at V_BP = VDD - 0.25 V, VDD - 0.125 V and VDD,
and where it crosses zero (VDD - V_BP).

| crossing | fast mode G0 | zero | slow mode G0 | zero | vsp (fast) |
|---|---|---|---|---|---|
| ss_cold | +19.4, -10.8, -32.0 | 170 mV | +25.5, +8.4, -1.4 | 18 mV | 0.076 V |
| ff_hot_low | +50.3, +23.2, +3.6 | none | +12.9, +1.4, -5.4 | 99 mV | 0.409 V |
| ss_hot_high | +26.3, +1.0, -18.1 | 118 mV | +16.2, +4.7, -2.5 | 43 mV | 0.438 V |
| ss_mos_bcs_rc | +34.0, +4.8, -17.3 | 98 mV | +23.5, +8.7, -0.4 | 6 mV | 0.245 V |
| ff_mos_wcs_rc | +50.8, +18.3, -5.6 | 29 mV | +14.2, +0.2, -8.1 | 122 mV | 0.445 V |

At ff_hot_low G0 stays positive over the whole range in fast mode (+3.6 uS
at V_BP = VDD). The replica then has to lock at or above VDD, so at this
crossing V_BP is expected to sit at its top with the core's G0 positive:
the core works, but the lock row would not hold. This case is listed on
signoff/pending (crossing_ff_hot_low). At the other crossings, and in slow
mode at ff_hot_low, G0 changes sign inside the range. VDD less vsn is 42 to
56 mV in fast mode at every crossing, short of the 0.1 V the plan asks, as
at the sign-off corners; in slow mode Msn is off (vsn = VSS).

## Cancel-loop margin (stb bench)

Phase margin in degrees, the worse of the two V_BP ends.

| crossing | fast mode | slow mode |
|---|---|---|
| ss_cold | 57.7 | 88.0 |
| ff_hot_low | 88.5 | 89.8 |
| ss_hot_high | 88.4 | 89.7 |
| ss_mos_bcs_rc | 86.4 | 89.4 |
| ff_mos_wcs_rc | 88.6 | 89.7 |

## Noise and phases

Input-referred noise (earlier design, see above), an estimate from .noise (stretch row, 0.5 mV): 1.08 mV
at ss_cold, 3.31 mV at ff_hot_low, 1.24 mV at ss_hot_high and 1.24 mV at
ss_mos_bcs_rc. At ff_mos_wcs_rc the noise bench stopped on its own check:
the core's track operating point was not the balanced one (G0 near zero
leaves the op free to latch; the stb bench has a keeper resistor for this,
the noise bench has not). The phases bench's runs at the crossings were
still running when this was written and are not recorded here.

## The input pair's saturation and G0's zero (g0 bench, present design)

`signoff sim crossings/bulcom.toml g0 --corner CROSSING` at each crossing on
the design with vcas referred to vicm and the replica's arrays (commit
da1b3c9, schematic netlists). M1's margin is its V_DS over V_DSsat at
mid-range V_BP (at least 50 mV asked, Bulcom design review DR17); G0's zero
is where the core's G0 crosses zero, in mV below VDD.

| crossing | M1 margin, fast mode | M1 margin, slow mode | G0's zero, fast mode | G0's zero, slow mode |
|---|---|---|---|---|
| ss_cold | 64.2 mV | 117.7 mV | 130.9 mV | 63.3 mV |
| ff_hot_low | 2.5 mV | 63.0 mV | 30.3 mV | 175.4 mV |
| ss_hot_high | 145.5 mV | 228.6 mV | 65.9 mV | 121.3 mV |
| ss_mos_bcs_rc | 91.4 mV | 160.0 mV | 54.1 mV | 51.5 mV |
| ff_mos_wcs_rc | 107.1 mV | 180.3 mV | 32.0 mV | 190.0 mV |

At ff, 1.08 V and 85 C the input pair has almost no margin in fast mode
(2.5 mV). Not traced: the stack's PMOS source runs in triode with vcas 0.1
to 0.2 V below VDD, so at 1.08 V it may carry less current and the stack's
I R drop falls (pending: input_pair_ff_hot_low). G0 now crosses zero inside V_BP's range at every
crossing in both modes, where at ff_hot_low it stayed positive before.
