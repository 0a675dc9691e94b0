v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 20 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 40 0 0 {name=p2 lab=IN}
C {opin.sym} -200 60 0 0 {name=p3 lab=OUT}
C {devices/nmos_lvt.sym} 200 100 0 0 {name=N1N l=20n nfin=4}
C {lab_pin.sym} 220 70 0 0 {name=l1 sig_type=std_logic lab=MID}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 130 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {nfin 4 over 2: threshold below the ring's half swing} 230 140 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 460 100 0 0 {name=N1P l=20n nfin=2}
C {lab_pin.sym} 480 70 0 0 {name=l5 sig_type=std_logic lab=MID}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 480 130 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 100 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/nmos_lvt.sym} 720 100 0 0 {name=N2N l=20n nfin=4}
C {lab_pin.sym} 740 70 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=MID}
C {lab_pin.sym} 740 130 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {nfin 4: rail edges into the divider's clock input} 750 140 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 980 100 0 0 {name=N2P l=20n nfin=4}
C {lab_pin.sym} 1000 70 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1000 130 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 100 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {capa.sym} 1240 100 0 0 {name=CW0 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1240 70 0 0 {name=l17 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1240 130 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {capa.sym} 1500 100 0 0 {name=CW1 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 70 0 0 {name=l19 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1500 130 0 0 {name=l20 sig_type=std_logic lab=VSS}
