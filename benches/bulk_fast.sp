bulk_fast: bulk loop start-up and regulation, slicer, fast mode (100 MS/s)
* Windows (checks in bulk.inc): tset = 2.5 us from rst_n, the last npre = 100
* decisions (1 us) clocked, so V_BP settles with the clock running (it moves
* about 16 mV once clocked, doc/failures.md 46); at npre = 50 it was still
* moving in the last tamp at tt. tamp = 0.2 us, 8 replica periods; nd = 50
* decisions (design review DR7); tpm = 1.5 us after the decisions for the
* step response, over four loop time constants (0.30 us read at tt).
* A_ref: 67 mV at 27 C, the amplitude this bench reads at tt (signoff sim) with the reference pair
* at 9/8 of the sensing pair; the design formula I0(a / n U_T) = 9/8 gives a = 0.68 n U_T at the s
* pair and 2 a / 0.80 (the followers' gain) = 60 mV with n = 1.37, which a scratch run of bias, replica
* and bulk loop alone reads (60.1 mV); the clocked slicer reads 12 % more.
* tmx: 0.5 ns, about 50 points a replica period (24 ns in fast mode at tt).
.param T=2.5n spd=1 tset=2.5u npre=100 nd=50 tamp=0.2u tpm=1.5u ipm=50n roff=0 tmx=0.5n aref=0.067
.include slicer_tb.inc
.include bulk.inc
.include ../spice/slicer.spice
.end
