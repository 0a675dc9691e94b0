* bias, behavioural: mirror gate levels while EN is high
.subckt bias_beh VDD VSS EN NB PB
Ben on VSS V = 0.5*(1 + tanh((V(EN,VSS) - max(V(VDD,VSS)/2, 0.2))/0.02))
Bnb nbi VSS V = 0.32*V(on,VSS)
Bpb pbi VSS V = V(VDD,VSS) - 0.32*V(on,VSS)
Rnb nbi NB 1k
Rpb pbi PB 1k
.ends bias_beh
