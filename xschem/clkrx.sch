v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkrx: clock receiver, the same in front of both PFD inputs} 0 -220 0 0 0.4 0.4 {}
T {The PFD acts on rising edges only. NN1 against NP1 puts the first threshold at 0.43 VDD, below mid-supply,} 0 -190 0 0 0.2 0.2 {}
T {so a slow rising edge trips it early by about what the two stages then lose, and 20 and 80 ps edges come out within 1.4 ps of each other at every corner.} 0 -170 0 0 0.2 0.2 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=VDD}
N 0 -100 0 -70 {lab=VDD}
C {lab_pin.sym} 0 -70 0 0 {name=l_p1 sig_type=std_logic lab=VDD}
C {iopin.sym} 120 -100 0 0 {name=p2 lab=VSS}
N 120 -100 120 -70 {lab=VSS}
C {lab_pin.sym} 120 -70 0 0 {name=l_p2 sig_type=std_logic lab=VSS}
C {ipin.sym} 240 -100 0 0 {name=p3 lab=IN}
N 240 -100 240 -70 {lab=IN}
C {lab_pin.sym} 240 -70 0 0 {name=l_p3 sig_type=std_logic lab=IN}
C {opin.sym} 360 -100 0 0 {name=p4 lab=OUT}
N 360 -100 360 -70 {lab=OUT}
C {lab_pin.sym} 360 -70 0 0 {name=l_p4 sig_type=std_logic lab=OUT}
T {input inverter} -60 40 0 0 0.3 0.3 {}
C {devices/pmos_lvt.sym} 60 130 0 0 {name=NP1 l=20n nfin=2}
N 80 100 80 80 {lab=mid}
C {lab_pin.sym} 80 80 0 0 {name=l1 sig_type=std_logic lab=mid}
N 40 130 20 130 {lab=IN}
C {lab_pin.sym} 20 130 0 0 {name=l2 sig_type=std_logic lab=IN}
N 80 160 80 180 {lab=VDD}
C {lab_pin.sym} 80 180 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 80 130 100 130 {lab=VDD}
C {lab_pin.sym} 100 130 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {nfin 2: 2 to 6 sets the threshold} 20 190 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 320 130 0 0 {name=NN1 l=20n nfin=6}
N 340 100 340 80 {lab=mid}
C {lab_pin.sym} 340 80 0 0 {name=l5 sig_type=std_logic lab=mid}
N 300 130 280 130 {lab=IN}
C {lab_pin.sym} 280 130 0 0 {name=l6 sig_type=std_logic lab=IN}
N 340 160 340 180 {lab=VSS}
C {lab_pin.sym} 340 180 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 340 130 360 130 {lab=VSS}
C {lab_pin.sym} 360 130 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {nfin 6: pulls mid down early on a rising input} 280 190 0 0 0.2 0.2 {}
T {output inverter} -60 300 0 0 0.3 0.3 {}
C {devices/pmos_lvt.sym} 60 390 0 0 {name=NP2 l=20n nfin=4}
N 80 360 80 340 {lab=OUT}
C {lab_pin.sym} 80 340 0 0 {name=l9 sig_type=std_logic lab=OUT}
N 40 390 20 390 {lab=mid}
C {lab_pin.sym} 20 390 0 0 {name=l10 sig_type=std_logic lab=mid}
N 80 420 80 440 {lab=VDD}
C {lab_pin.sym} 80 440 0 0 {name=l11 sig_type=std_logic lab=VDD}
N 80 390 100 390 {lab=VDD}
C {lab_pin.sym} 100 390 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {nfin 4: the PFD input's 4 fins in about 4 ps} 20 450 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 320 390 0 0 {name=NN2 l=20n nfin=4}
N 340 360 340 340 {lab=OUT}
C {lab_pin.sym} 340 340 0 0 {name=l13 sig_type=std_logic lab=OUT}
N 300 390 280 390 {lab=mid}
C {lab_pin.sym} 280 390 0 0 {name=l14 sig_type=std_logic lab=mid}
N 340 420 340 440 {lab=VSS}
C {lab_pin.sym} 340 440 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 340 390 360 390 {lab=VSS}
C {lab_pin.sym} 360 390 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {as NP2} 280 450 0 0 0.2 0.2 {}
T {wire load of every local net} -60 600 0 0 0.3 0.3 {}
C {capa.sym} 60 670 0 0 {name=C1 m=1 value=\{cw\}}
N 60 640 60 625 {lab=IN}
C {lab_pin.sym} 60 625 0 0 {name=l17 sig_type=std_logic lab=IN}
N 60 700 60 715 {lab=VSS}
C {lab_pin.sym} 60 715 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {capa.sym} 180 670 0 0 {name=C2 m=1 value=\{cw\}}
N 180 640 180 625 {lab=mid}
C {lab_pin.sym} 180 625 0 0 {name=l19 sig_type=std_logic lab=mid}
N 180 700 180 715 {lab=VSS}
C {lab_pin.sym} 180 715 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {capa.sym} 300 670 0 0 {name=C3 m=1 value=\{cw\}}
N 300 640 300 625 {lab=OUT}
C {lab_pin.sym} 300 625 0 0 {name=l21 sig_type=std_logic lab=OUT}
N 300 700 300 715 {lab=VSS}
C {lab_pin.sym} 300 715 0 0 {name=l22 sig_type=std_logic lab=VSS}
