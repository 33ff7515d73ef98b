# Bulcom

Bulcom is a bulk-tuned, offset-cancelled clocked slicer on IHP SG13G2
(sg13_lv devices, one 1.2 V supply) for the baseband of a low-power radio
receiver. It decides the sign of a differential input at 100 MS/s, or at
12.5 MS/s on an eighth of the core bias (pin `speed`), with no preamplifier.
Every decision a negative-feedback phase stores the latch's offset on two
hold capacitors; a replica Schmitt-trigger oscillator and a proportional pump
set the n-well voltage V_BP of the PMOS track switch, which holds the
cancellation gain over process and temperature. The technique is the
offset-cancelled track-and-latch comparator (K. D. Sadeghipour, "An accurate
track-and-latch comparator", 2012).

Status: every block is a first cut at transistor level (schematics, not yet
drawn). What is met and what is not is in the table below and in
`signoff/pending`.

## Block diagram

```
            vicm ─────────────┬─────────────────────────────┐
 inp ─┐   ┌───────┐ gp,gn ┌───┴─────────────┐ outp,outn ┌────┴────┐ q,qb
 inn ─┴──>│ insw  │──────>│ core            │──────────>│ srlatch │──>
          │ S1-S4 │       │ M1/M2, M15/M16  │           └────▲────┘
          └───▲───┘       │ CH, S5/S6, latch│◄── vbp ──┐     │ lat_sr
              │           │ Msn/Msp (well)  │          │     │
              │ phases    └──▲──────────────┘   ┌──────┴───┐ │
 clk4 ─>┌─────┐ one-hot ┌────┴───┐              │ bulkloop │ │
 rst_n ─>│ seq │────────>│ phases │──────────────│ detector,│─┘
 oc_en ─>│(std │         │gaps,   │              │ pump, CBP│
 speed ─>│cells)│── qclk │drivers │  ┌─────────┐ └────▲─────┘
         └─────┘         └────────┘  │ replica │──────┘ osc_p,osc_n
 ibias ─>┌──────┐── bias nets ──────> │ Schmitt │<── vbp
         │ bias │  (vbn vcas vsn vsp)│ osc.    │
         └──────┘                     └─────────┘
```

| cell | file | what |
|---|---|---|
| bias | cells/bias.cir, xschem/bias.sch | bias lines from the 10 uA ibias pin, scaled by speed; switch on-levels from an output common-mode replica |
| insw | cells/insw.cir, xschem/insw.sch | transmission gates S1-S4: inputs, or both gates to vicm |
| core | cells/core.cir, xschem/core.sch | input pair, feedback pair on hold capacitors (S5/S6), latch, track switches Msn/Msp (Msp's n-well is V_BP) |
| replica | cells/replica.cir, xschem/replica.sch | the core in track, made to oscillate through an RC |
| bulkloop | cells/bulkloop.cir, xschem/bulkloop.sch | amplitude detector (regulates on the AC amplitude), latched-replica detect, proportional pump, C_BP, V_BP preset and clamp |
| srlatch | cells/srlatch.cir, xschem/srlatch.sch | SR output latch, inputs clocked by lat_sr |
| phases | cells/phases.cir, xschem/phases.sch | break-before-make gaps from kit cells, complements, drivers |
| seq | rtl/seq.sv | sequencer, synthesised to sg13g2_stdcell (built, simulated as kit transistors) |
| slicer, bulcom | spice/slicer.spice, spice/bulcom.spice | hand-written levels above the leaf cells |

The device tables in `cells/` carry each size's reason beside the device;
`tools/mksch.py` writes them out as the committed xschem sheets (generated,
and `make check-schematics` fails when a sheet is stale); xschem netlists the
sheets headless.

## Results

@RESULTS@

## Commands

On a fresh machine of this kind (the kit in /opt/pdk, ngspice, xschem, Yosys
and `signoff` on the PATH):

    make func     # the main job: func_fast at tt, whole slicer and sequencer at transistor level; figures from the schematic
    make test     # what .ci/run calls: sheets against their tables, own unit tests, then `signoff run` on signoff/*.toml

`make test` runs the sign-off command `signoff` (installed on this machine,
not part of this project), which the project needs: its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed stands on `signoff/pending`, which `make test` prints.

Other targets: `make netlists` (schematic netlists), `make seq` (the
sequencer's netlist), `make unit` (known-answer tests of the project's own
measurement code). Every target prints whether its figures come from the
model, the schematic or an extracted layout; there is no model and no layout
yet.

## Documents

- doc/review.md: the review table, one line for each design-review finding
  (DR1 to DR10), with the test or run that answers it.
- doc/design_review.rst: the cases of the second review of the plan.
- doc/failures.md: each design failure met, with its cause and fix.
- doc/runtimes.md: each bench's run time at one corner, and CI's.
- doc/attempts/: recorded attempts at rows still out of reach.
