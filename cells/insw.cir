* insw: CMOS transmission-gate input switches. S1/S2 pass inp/inn to the core's gates in track and latch;
* S3/S4 short both gates to vicm in reset and cancel. The phases cell keeps them break-before-make.
.ports vdd vss inp inn vicm gp gn s_vcm s_vcm_b s_in s_in_b
M1 gp s_in inp vss sg13_lv_nmos w=1u l=0.13u ; S1 n half: about 1.5 kOhm at 0.7 V; settles the 12 fF gate in < 0.1 ns
M2 gp s_in_b inp vdd sg13_lv_pmos w=2u l=0.13u ; S1 p half: twice the n width for equal charge and conductance
M3 gn s_in inn vss sg13_lv_nmos w=1u l=0.13u ; S2 n half, matched to S1 so their charge cancels differentially
M4 gn s_in_b inn vdd sg13_lv_pmos w=2u l=0.13u ; S2 p half
M5 gp s_vcm vicm vss sg13_lv_nmos w=0.5u l=0.13u ; S3 n half: drives only the gate to vicm, half the width of S1
M6 gp s_vcm_b vicm vdd sg13_lv_pmos w=1u l=0.13u ; S3 p half
M7 gn s_vcm vicm vss sg13_lv_nmos w=0.5u l=0.13u ; S4 n half, matched to S3
M8 gn s_vcm_b vicm vdd sg13_lv_pmos w=1u l=0.13u ; S4 p half
Cw1 gp vss 2f ; wire from insw to the core's gate, estimated
Cw2 gn vss 2f ; wire, estimated
