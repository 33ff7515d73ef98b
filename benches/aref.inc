* A_ref, the bulk loop's design amplitude at 27 C, each mode
* Read by the bulk, bulk_start and mc decks, which scale it with absolute
* temperature as U_T. The design formula I0(a / n U_T) = 9/8 (the reference
* pair at 9/8 of the sensing pair) gives a = 0.68 n U_T at the s pair, and
* 2 a / 0.80 (the followers' gain) = 60 mV with n = 1.37. Fast: 60.2 mV,
* bulk_fast's reading at tt (signoff sim), clocked; since the replica has
* on-levels of its own the clock no longer moves it (67 mV before,
* doc/failures.md 74). Slow: 55.1 mV, bulk_slow's reading at tt.
.param aref_fast=0.0602 aref_slow=0.0551
