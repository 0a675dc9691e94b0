* vforce, behavioural: CAL cuts VCTRL from VTUNE and forces VTUNE to 0.25/0.5/0.75 VDD
* by S1 S0 = 00/01/1x, PRE holds IN, C1N and VCTRL at VMID through 750 ohm
.subckt vforce_beh VDD VSS VCTRL VTUNE IN C1N CAL PRE S1 S0
Bcal calon VSS V = 0.5*(1 + tanh((V(CAL,VSS) - max(V(VDD,VSS)/2, 0.2))/0.02))
Bpre preon VSS V = 0.5*(1 + tanh((V(PRE,VSS) - max(V(VDD,VSS)/2, 0.2))/0.02))
Blevel level VSS V = V(VDD,VSS)*(V(S1,VSS) > V(VDD,VSS)/2 ? 0.75 : (V(S0,VSS) > V(VDD,VSS)/2 ? 0.5 : 0.25))
Bgate VCTRL VTUNE I = (1 - V(calon,VSS))*V(VCTRL,VTUNE)/200
Bforce VTUNE VSS I = V(calon,VSS)*(V(VTUNE,VSS) - V(level,VSS))/100
* keeps VTUNE defined while the gate and the forcing both start from zero
Rhold VTUNE VSS 1e12
Bin IN VSS I = V(preon,VSS)*(V(IN,VSS) - V(VDD,VSS)/2)/750
Bc1n C1N VSS I = V(preon,VSS)*(V(C1N,VSS) - V(VDD,VSS)/2)/750
Bvctrl VCTRL VSS I = V(preon,VSS)*(V(VCTRL,VSS) - V(VDD,VSS)/2)/750
.ends vforce_beh
