* Three-stage starved ring; OUT is the third stage's output
.subckt ring IRING VSS OUT B0 B1 B2 B3
X1 IRING VSS OUT N1 B0 B1 B2 B3 ring_stage
X2 IRING VSS N1 N2 B0 B1 B2 B3 ring_stage
X3 IRING VSS N2 OUT B0 B1 B2 B3 ring_stage
.ends
