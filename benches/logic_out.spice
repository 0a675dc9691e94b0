* logic_out: a static code bit as the logic's output stage drives it (two inverters, BUFx2-like),
* so a bench never drives an IP input from an ideal source
.subckt logic_out VDD VSS IN OUT
N1 MID IN VSS VSS nmos_lvt l=20n nfin=2
N2 MID IN VDD VDD pmos_lvt l=20n nfin=2
N3 OUT MID VSS VSS nmos_lvt l=20n nfin=4
N4 OUT MID VDD VDD pmos_lvt l=20n nfin=4
C1 MID VSS {cw}
C2 OUT VSS {cw}
.ends logic_out
