* outbuf, behavioural: 100 ohm out, about 11 ps edges into 50 fF
.subckt outbuf_beh VDD VSS IN OUT
Bbuf a VSS V = V(VDD,VSS)*0.5*(1 + tanh((V(IN,VSS) - 0.1)/0.01))
Rout a OUT 100
.ends outbuf_beh
