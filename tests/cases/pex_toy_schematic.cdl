* Schematic of the pex toy layout (tests/cases/pex_toy_layout.py): LVS form (M/R/C lines).
.SUBCKT pex_toy OUT IN VDD VSS
M1 OUT IN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
R1 VDD OUT VSS rppd w=0.5u l=2u b=0 m=1
C1 OUT VSS cap_cmim w=10u l=10u m=1
.ENDS pex_toy
