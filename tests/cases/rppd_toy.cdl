* Schematic of the rppd toy layout (tests/cases/rppd_toy_layout.py): LVS form (R lines).
.SUBCKT rppd_toy A1 B1 A2 B2 A3 B3 VSS
RR1 A1 B1 VSS rppd w=1u l=10u b=0 m=1
RR2 A2 B2 VSS rppd w=0.5u l=5u b=3 m=1
RR3 A3 B3 VSS rppd w=0.5u l=6u b=2 m=1
.ENDS rppd_toy
