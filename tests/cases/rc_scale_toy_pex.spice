* Post-layout netlist of rc_toy, hand-written in the form necsa.signoff.pex writes
* (case for tests/test_rc_corners.py). Parasitic names carry the expected class:
* Rpar_* wire R; Cpar_g* has a node on the ground net vss; Cpar_c* has none.
* Hand totals: R 1342.751 ohm; C to ground 6.73 fF; C coupling 4.95 fF.
* parasitic R: 5  parasitic C: 9
.SUBCKT rc_toy in out vdd VSS
XM1 out.n1.Metal1 in.n2.GatPoly VSS.n3.Metal1 VSS sg13_lv_nmos w=10u l=1u ng=2
+ m=1
XR1 in out VSS rppd w=0.5u l=20u b=0 m=1 postsim=1
XC1 out in cap_cmim w=10u l=10u m=1
R_keep in out 1k
C_keep out VSS 2f
Rpar_1 in in.n2.GatPoly 12.5
Rpar_2 out out.n1.Metal1 1k
Rpar_3 VSS VSS.n3.Metal1 3.3e2
Rpar_4 vdd vdd.n5.Metal2 1m
Rpar_5 in.n2.GatPoly in.n7.Metal3 0.25
Cpar_g1 in VSS 3f
Cpar_g2 out.n1.Metal1 vss.n3.Metal1 1.23e-15
Cpar_g3 VSS.n3.Metal1 vdd 2e-15
Cpar_g4 in.n7.Metal3 0 0.5fF
Cpar_c1 in out 1.5f
Cpar_c2 in vdd 2.2e-15
Cpar_c3 vss_aux.n1.Metal2 out 0.75f
Cpar_c4 out.n1.Metal1 in.n2.GatPoly 4e-16
Cpar_c5 myvss in 100a
.ENDS rc_toy
