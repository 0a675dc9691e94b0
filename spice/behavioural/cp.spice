* cp, behavioural: steering pump, Icp = code x Iu, idle current into DUMP
.subckt cp_beh VDD VSS UP UPB DN DNB IU DUMP OUT T0 T1 T2 T3 T4 T5
Vsense IU iusense 0
* stands in for the diode-connected mirror input
Rdiode iusense VSS 200k
Bcode code VSS V = (V(T0,VSS) > V(VDD,VSS)/2 ? 1 : 0) + (V(T1,VSS) > V(VDD,VSS)/2 ? 2 : 0)
+ + (V(T2,VSS) > V(VDD,VSS)/2 ? 4 : 0) + (V(T3,VSS) > V(VDD,VSS)/2 ? 8 : 0)
+ + (V(T4,VSS) > V(VDD,VSS)/2 ? 16 : 0) + (V(T5,VSS) > V(VDD,VSS)/2 ? 32 : 0)
Bicp icp VSS V = V(code,VSS)*I(Vsense)*1e6
Bu u VSS V = V(UP,VSS)/max(V(VDD,VSS), 0.1)
Bd d VSS V = V(DN,VSS)/max(V(VDD,VSS), 0.1)
Bsrc VDD OUT I = 1e-6*V(icp)*V(u)*0.5*(1 + tanh((V(VDD,OUT) - 0.1)/0.03))
Bsnk OUT VSS I = 1e-6*V(icp)*V(d)*0.5*(1 + tanh((V(OUT,VSS) - 0.1)/0.03))
Bsrcd VDD DUMP I = 1e-6*V(icp)*(1 - V(u))*0.5*(1 + tanh((V(VDD,DUMP) - 0.1)/0.03))
Bsnkd DUMP VSS I = 1e-6*V(icp)*(1 - V(d))*0.5*(1 + tanh((V(DUMP,VSS) - 0.1)/0.03))
* off-state leakage, so the filter has a DC path with the pump idle
Rleak OUT VSS 1e9
.ends cp_beh
