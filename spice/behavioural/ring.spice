* ring, behavioural: a resistive load on IRING, frequency f = band gain x ring current, swing 0 to V(IRING)
* fmid is the band-0 frequency at imid; each band step divides it by ratio
.subckt ring_beh IRING VSS OUT B0 B1 B2 B3 rload=100 imid=4m fmid=6.3e9 ratio=1.0555
Vsense IRING r 0
Rload r VSS {rload}
Bband band VSS V = (V(B0,VSS) > 0.35 ? 1 : 0) + (V(B1,VSS) > 0.35 ? 2 : 0) + (V(B2,VSS) > 0.35 ? 4 : 0)
+ + (V(B3,VSS) > 0.35 ? 8 : 0)
* phase in cycles, started at zero in the operating point
Bphase VSS phase I = (time > 0 ? 1 : 0)*1e-12*{fmid/imid}*I(Vsense)/pwr({ratio}, V(band,VSS))
Cphase phase VSS 1p
Rphase phase VSS 1e15
Bout OUT VSS V = V(IRING,VSS)*0.5*(1 + tanh(sin(2*pi*V(phase,VSS))/0.1))
.ends ring_beh
