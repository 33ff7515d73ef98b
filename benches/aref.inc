* A_ref, the bulk loop's design amplitude at 27 C, each mode
* Read by the bulk, bulk_start and mc decks, which scale it with absolute
* temperature as U_T. Fast: 67 mV, bulk_fast's reading at tt (signoff sim)
* with the reference pair at 9/8 of the sensing pair; the design formula
* I0(a / n U_T) = 9/8 gives a = 0.68 n U_T at the s pair, and 2 a / 0.80 (the
* followers' gain) = 60 mV with n = 1.37, which bias, replica and bulk loop
* alone read unclocked (60.1 mV); clocked, the slicer reads 12 % more.
* Slow: 61.5 mV, bulk_slow's reading at tt (alone, unclocked: 54.6 mV).
.param aref_fast=0.067 aref_slow=0.0615
