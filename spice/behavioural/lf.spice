* lf, behavioural: the third-order passive filter, ideal R and C spread with the corner
.subckt lf_beh IN C1N VCTRL VSS
R1 IN C1N {4.9k*rscale}
C1 C1N VSS {33p*cscale}
C2 IN VSS {0.95p*cscale}
R3 IN VCTRL {6k*rscale}
C3 VCTRL VSS {0.35p*cscale}
.ends lf_beh
