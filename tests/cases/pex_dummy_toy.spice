* A kpex-style extracted netlist (the form necsa.signoff.pex reads), written by hand:
* one amplifier transistor and one dummy whose four terminals are all vss, each with
* its terminals on sub-nodes of the RC network. Read by tests/test_pex.py.
.SUBCKT dummy_toy out in vdd vss
X$1 out.P0.nSD in.P0.GatPoly vss.P0.nSD vss sg13_lv_nmos w=2e-06 l=5e-07
X$2 vss.P1.nSD vss.P1.GatPoly vss.P2.nSD vss sg13_lv_nmos w=2e-06 l=5e-07
X$3 vdd out vss rppd w=5e-07 l=2e-06 ps=0 b=0 m=1
Rred_1 in in.P0.GatPoly 12.5
Rred_2 out out.P0.nSD 3.1
Rred_3 vss vss.P0.nSD 1.2
Rred_4 vss vss.P1.nSD 1.4
Rred_5 vss vss.P1.GatPoly 9.7
Rred_6 vss vss.P2.nSD 1.3
Cred_1 out vss 1.5f
Cred_2 in vss 0.8f
Cred_3 vss.P1.GatPoly vss.P1.nSD 0.4f
.ENDS dummy_toy
