* iref, behavioural: unit current Iu = VDD/Rb sourced into IU, Rb spread with the corner
.subckt iref_beh VDD VSS NB IU
Bon on VSS V = 0.5*(1 + tanh((V(NB,VSS) - 0.15)/0.02))
Biu VDD IU I = V(on,VSS)*V(VDD,VSS)/{467k*rscale}*0.5*(1 + tanh((V(VDD,IU) - 0.1)/0.03))
.ends iref_beh
