* vi, behavioural: ring current i0 at VMID, i0 (1 + k1 x + k2 x^2) with x = VTUNE/VDD - 0.5
.subckt vi_beh VDD VSS VTUNE NB EN IRING i0=4m k1=0.45 k2=0
Ben on VSS V = 0.5*(1 + tanh((V(EN,VSS) - max(V(VDD,VSS)/2, 0.2))/0.02))
Bx x VSS V = V(VTUNE,VSS)/max(V(VDD,VSS), 0.1) - 0.5
Bi VDD IRING I = V(on,VSS)*{i0}*(1 + {k1}*V(x,VSS) + {k2}*V(x,VSS)^2)*0.5*(1 + tanh((V(VDD,IRING) - 0.05)/0.015))
.ends vi_beh
