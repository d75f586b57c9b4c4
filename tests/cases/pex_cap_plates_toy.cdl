* Schematic of tests/cases/pex_cap_plates_toy.spice: LVS form (M/R/C lines).
.SUBCKT plates_toy out in vss
MM1 out in vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
CC1 out vss cap_cmim w=10u l=10u m=2
.ENDS plates_toy
