* cpamp, behavioural: unity-gain buffer, 200 ohm out
.subckt cpamp_beh VDD VSS INP OUT NB
Bamp a VSS V = V(INP,VSS)
Rout a OUT 200
.ends cpamp_beh
