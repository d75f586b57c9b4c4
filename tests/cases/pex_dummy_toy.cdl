* Schematic of tests/cases/pex_dummy_toy.spice: LVS form (M/R/C lines).
.SUBCKT dummy_toy out in vdd vss
MM1 out in vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
MMD vss vss vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
RR1 vdd out vss rppd w=0.5u l=2u b=0 m=1
.ENDS dummy_toy
