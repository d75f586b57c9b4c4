* A kpex-style extracted netlist (the form necsa.signoff.pex reads), written for the
* test: one cmim that the schematic gives as m=2 drawn as two plates in parallel
* (the kit's MIM.g limits one MIM device to 5625 um^2). Read by tests/test_pex.py.
.SUBCKT plates_toy out in vss
X$1 out.P0.nSD in.P0.GatPoly vss.P0.nSD vss sg13_lv_nmos w=2e-06 l=5e-07
X$2 out.P0.MIM vss.P0.Metal5 cap_cmim w=1e-05 l=1e-05 m=1
X$3 out.P1.MIM vss.P1.Metal5 cap_cmim w=1e-05 l=1e-05 m=1
Rred_1 in in.P0.GatPoly 12.5
Rred_2 out out.P0.nSD 3.1
Rred_3 vss vss.P0.nSD 1.2
Rred_4 out out.P0.MIM 0.6
Rred_5 out out.P1.MIM 0.6
Rred_6 vss vss.P0.Metal5 0.4
Rred_7 vss vss.P1.Metal5 0.4
Cred_1 out vss 1.5f
.ENDS plates_toy
