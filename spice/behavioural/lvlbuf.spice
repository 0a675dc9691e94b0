* lvlbuf, behavioural: ring swing to rail, 200 ohm out
.subckt lvlbuf_beh VDD VSS IN OUT
Bbuf a VSS V = V(VDD,VSS)*0.5*(1 + tanh((V(IN,VSS) - 0.1)/0.01))
Rout a OUT 200
Cout OUT VSS 2f
.ends lvlbuf_beh
