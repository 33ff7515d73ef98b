# Runs at the crossings of the corner ranges

The specification asks each block's shortest bench to run once, outside CI,
at the crossings that the ranges allow. `make crossings` runs them from
crossings/bulcom.toml, one after another, on the schematic netlists with
nominal devices. The figures below come from
`make crossings CROSSING_BENCHES="g0 stb noise phases"` on the design of
this commit's parent (the same core, bias and replica). The bulk, function
and mismatch benches were not run at the crossings: each takes 5 to 15
minutes a corner, and the time went to the whole CI run. The speed-toggle
run (design review DR15) is not built.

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
| ss_cold | +20.9, -9.9, -31.5 | 165 mV | +18.5, +5.6, -1.4 | 25 mV | 0.075 V |
| ff_hot_low | +54.6, +26.3, +5.5 | none | +14.9, +5.7, +0.4 | none | 0.404 V |
| ss_hot_high | +32.8, +6.1, -14.4 | 88 mV | +13.9, +4.1, -1.8 | 39 mV | 0.432 V |
| ss_mos_bcs_rc | +38.3, +8.1, -15.0 | 81 mV | +18.6, +6.6, -0.5 | 9 mV | 0.241 V |
| ff_mos_wcs_rc | +56.1, +22.1, -3.2 | 16 mV | +13.4, +2.0, -4.5 | 87 mV | 0.441 V |

At ff_hot_low G0 stays positive over the whole range in both modes. The
replica then has to lock at or above VDD, so at this crossing V_BP is
expected to sit at its top with the core's G0 at +5.5 uS (fast mode): the
core works with a positive G0, but the lock row would not hold. This case is
listed on signoff/pending (crossing_ff_hot_low). At the other crossings G0
changes sign inside the range. VDD less vsn is 24 to 52 mV at every
crossing, short of the 0.1 V the plan asks, as at the sign-off corners.

## Cancel-loop margin (stb bench)

Phase margin in degrees, the worse of the two V_BP ends.

| crossing | fast mode | slow mode |
|---|---|---|
| ss_cold | 57.7 | 88.1 |
| ff_hot_low | 88.5 | 89.7 |
| ss_hot_high | 88.4 | 89.7 |
| ss_mos_bcs_rc | 86.4 | 89.5 |
| ff_mos_wcs_rc | 88.6 | 89.7 |

## Noise and phases

Input-referred noise, an estimate from .noise (stretch row, 0.5 mV): 1.08 mV
at ss_cold, 3.31 mV at ff_hot_low, 1.24 mV at ss_hot_high and 1.24 mV at
ss_mos_bcs_rc. At ff_mos_wcs_rc the noise bench stopped on its own check:
the core's track operating point was not the balanced one (G0 near zero
leaves the op free to latch; the stb bench has a keeper resistor for this,
the noise bench has not). The phases bench's runs at the crossings were
still running when this was written and are not recorded here.
