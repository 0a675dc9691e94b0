* cp, behavioural: steering pump, Icp = code x Iu, idle current into DUMP
.subckt cp_beh VDD VSS UP UPB DN DNB IU DUMP OUT T0 T1 T2 T3 T4 T5
Vsense IU iusense 0
* stands in for the diode-connected mirror input
Rdiode iusense VSS 200k
Bcode code VSS V = (V(T0,VSS) > V(VDD,VSS)/2 ? 1 : 0) + (V(T1,VSS) > V(VDD,VSS)/2 ? 2 : 0)
+ + (V(T2,VSS) > V(VDD,VSS)/2 ? 4 : 0) + (V(T3,VSS) > V(VDD,VSS)/2 ? 8 : 0)
+ + (V(T4,VSS) > V(VDD,VSS)/2 ? 16 : 0) + (V(T5,VSS) > V(VDD,VSS)/2 ? 32 : 0)
Bicp icp VSS V = V(code,VSS)*I(Vsense)*1e6
Bu u VSS V = min(1, max(0, V(UP,VSS)/V(VDD,VSS)))
Bd d VSS V = min(1, max(0, V(DN,VSS)/V(VDD,VSS)))
Bsrc VDD OUT I = 1e-6*V(icp)*V(u)*min(1, max(0, V(VDD,OUT)/0.1))
Bsnk OUT VSS I = 1e-6*V(icp)*V(d)*min(1, max(0, V(OUT,VSS)/0.1))
Bsrcd VDD DUMP I = 1e-6*V(icp)*(1 - V(u))*min(1, max(0, V(VDD,DUMP)/0.1))
Bsnkd DUMP VSS I = 1e-6*V(icp)*(1 - V(d))*min(1, max(0, V(DUMP,VSS)/0.1))
* off-state leakage, so the filter has a DC path with the pump idle
Rleak OUT VSS 1e9
.ends cp_beh
