bulk_slow: bulk loop start-up and regulation, slicer, slow mode (12.5 MS/s, 1/8 bias)
* Windows (checks in bulk.inc): tset = 9 us from rst_n, the last npre = 50
* decisions (4 us) clocked; at npre = 10 V_BP still moved 5.2 mV over the
* decisions at tt. tamp = 1 us, 5 replica periods; nd = 50 decisions (design
* review DR7); tpm = 5.5 us after the decisions for the step response.
* A_ref: 61.5 mV at 27 C, the amplitude this bench reads at tt (signoff sim) with the reference pair
* at 9/8 of the sensing pair; a scratch run of bias, replica and bulk loop alone reads 54.6 mV.
* tmx: 0.5 ns; at 1 ns this deck stopped (timestep too small, node ibias) a few decisions in at tt,
* and at 2 ns func_slow did at the slow and fast corners.
* trtol 15 over the configuration's 40: at 40 this deck stopped with timestep
* too small at node ibias once clocked (signoff sim at tt)
.option trtol=15
.param T=20n spd=0 tset=9u npre=50 nd=50 tamp=1u tpm=5.5u ipm=12n roff=0 tmx=0.5n aref=0.0615
.include slicer_tb.inc
.include bulk.inc
.include ../spice/slicer.spice
.end
