v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
N -400 0 -360 0 {lab=VDD}
C {lab_pin.sym} -360 0 0 1 {name=l0 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
N -400 40 -360 40 {lab=VSS}
C {lab_pin.sym} -360 40 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p2 lab=IN}
N -400 80 -360 80 {lab=IN}
C {lab_pin.sym} -360 80 0 1 {name=l2 sig_type=std_logic lab=IN}
C {opin.sym} -300 120 0 0 {name=p3 lab=OUT}
N -300 120 -260 120 {lab=OUT}
C {lab_pin.sym} -260 120 0 1 {name=l3 sig_type=std_logic lab=OUT}
C {devices/nmos_lvt.sym} 0 0 0 0 {name=N1 l=20n nfin=3}
N 20 -30 20 -50 {lab=A1}
C {lab_pin.sym} 20 -50 0 1 {name=l100 sig_type=std_logic lab=A1}
N -20 0 -40 0 {lab=IN}
C {lab_pin.sym} -40 0 0 0 {name=l101 sig_type=std_logic lab=IN}
N 20 30 20 50 {lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l102 sig_type=std_logic lab=VSS}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {nfin 3: light load on the lvlbuf} -40 60 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 220 0 0 0 {name=N2 l=20n nfin=4}
N 240 -30 240 -50 {lab=A1}
C {lab_pin.sym} 240 -50 0 1 {name=l104 sig_type=std_logic lab=A1}
N 200 0 180 0 {lab=IN}
C {lab_pin.sym} 180 0 0 0 {name=l105 sig_type=std_logic lab=IN}
N 240 30 240 50 {lab=VDD}
C {lab_pin.sym} 240 50 0 1 {name=l106 sig_type=std_logic lab=VDD}
N 240 0 260 0 {lab=VDD}
C {lab_pin.sym} 260 0 0 1 {name=l107 sig_type=std_logic lab=VDD}
T {nfin 4: pmos 4/3 of nmos for equal edges} 180 60 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 440 0 0 0 {name=N3 l=20n nfin=11}
N 460 -30 460 -50 {lab=A2}
C {lab_pin.sym} 460 -50 0 1 {name=l108 sig_type=std_logic lab=A2}
N 420 0 400 0 {lab=A1}
C {lab_pin.sym} 400 0 0 0 {name=l109 sig_type=std_logic lab=A1}
N 460 30 460 50 {lab=VSS}
C {lab_pin.sym} 460 50 0 1 {name=l110 sig_type=std_logic lab=VSS}
N 460 0 480 0 {lab=VSS}
C {lab_pin.sym} 480 0 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {nfin 11: taper 3.5} 400 60 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 660 0 0 0 {name=N4 l=20n nfin=15}
N 680 -30 680 -50 {lab=A2}
C {lab_pin.sym} 680 -50 0 1 {name=l112 sig_type=std_logic lab=A2}
N 640 0 620 0 {lab=A1}
C {lab_pin.sym} 620 0 0 0 {name=l113 sig_type=std_logic lab=A1}
N 680 30 680 50 {lab=VDD}
C {lab_pin.sym} 680 50 0 1 {name=l114 sig_type=std_logic lab=VDD}
N 680 0 700 0 {lab=VDD}
C {lab_pin.sym} 700 0 0 1 {name=l115 sig_type=std_logic lab=VDD}
T {nfin 15: pmos 4/3 of nmos for equal edges} 620 60 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 880 0 0 0 {name=N5 l=20n nfin=38}
N 900 -30 900 -50 {lab=A3}
C {lab_pin.sym} 900 -50 0 1 {name=l116 sig_type=std_logic lab=A3}
N 860 0 840 0 {lab=A2}
C {lab_pin.sym} 840 0 0 0 {name=l117 sig_type=std_logic lab=A2}
N 900 30 900 50 {lab=VSS}
C {lab_pin.sym} 900 50 0 1 {name=l118 sig_type=std_logic lab=VSS}
N 900 0 920 0 {lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {nfin 38: taper 3.5} 840 60 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1100 0 0 0 {name=N6 l=20n nfin=50}
N 1120 -30 1120 -50 {lab=A3}
C {lab_pin.sym} 1120 -50 0 1 {name=l120 sig_type=std_logic lab=A3}
N 1080 0 1060 0 {lab=A2}
C {lab_pin.sym} 1060 0 0 0 {name=l121 sig_type=std_logic lab=A2}
N 1120 30 1120 50 {lab=VDD}
C {lab_pin.sym} 1120 50 0 1 {name=l122 sig_type=std_logic lab=VDD}
N 1120 0 1140 0 {lab=VDD}
C {lab_pin.sym} 1140 0 0 1 {name=l123 sig_type=std_logic lab=VDD}
T {nfin 50: pmos 4/3 of nmos for equal edges} 1060 60 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 200 0 0 {name=N7 l=20n nfin=128}
N 20 170 20 150 {lab=OUT}
C {lab_pin.sym} 20 150 0 1 {name=l124 sig_type=std_logic lab=OUT}
N -20 200 -40 200 {lab=A3}
C {lab_pin.sym} -40 200 0 0 {name=l125 sig_type=std_logic lab=A3}
N 20 230 20 250 {lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l126 sig_type=std_logic lab=VSS}
N 20 200 40 200 {lab=VSS}
C {lab_pin.sym} 40 200 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {nfin 128: taper 3.4: 13 ps edges into 50 fF at ss} -40 260 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 220 200 0 0 {name=N8 l=20n nfin=170}
N 240 170 240 150 {lab=OUT}
C {lab_pin.sym} 240 150 0 1 {name=l128 sig_type=std_logic lab=OUT}
N 200 200 180 200 {lab=A3}
C {lab_pin.sym} 180 200 0 0 {name=l129 sig_type=std_logic lab=A3}
N 240 230 240 250 {lab=VDD}
C {lab_pin.sym} 240 250 0 1 {name=l130 sig_type=std_logic lab=VDD}
N 240 200 260 200 {lab=VDD}
C {lab_pin.sym} 260 200 0 1 {name=l131 sig_type=std_logic lab=VDD}
T {nfin 170: pmos 4/3 of nmos for equal edges} 180 260 0 0 0.2 0.2 {}
C {capa.sym} 440 200 0 0 {name=CW1 m=1 value=\{cw\}}
N 440 170 440 150 {lab=A1}
C {lab_pin.sym} 440 150 0 1 {name=l132 sig_type=std_logic lab=A1}
N 440 230 440 250 {lab=VSS}
C {lab_pin.sym} 440 250 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {capa.sym} 660 200 0 0 {name=CW2 m=1 value=\{cw\}}
N 660 170 660 150 {lab=A2}
C {lab_pin.sym} 660 150 0 1 {name=l134 sig_type=std_logic lab=A2}
N 660 230 660 250 {lab=VSS}
C {lab_pin.sym} 660 250 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {capa.sym} 880 200 0 0 {name=CW3 m=1 value=\{cw\}}
N 880 170 880 150 {lab=A3}
C {lab_pin.sym} 880 150 0 1 {name=l136 sig_type=std_logic lab=A3}
N 880 230 880 250 {lab=VSS}
C {lab_pin.sym} 880 250 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {capa.sym} 1100 200 0 0 {name=CW4 m=1 value=\{cw\}}
N 1100 170 1100 150 {lab=OUT}
C {lab_pin.sym} 1100 150 0 1 {name=l138 sig_type=std_logic lab=OUT}
N 1100 230 1100 250 {lab=VSS}
C {lab_pin.sym} 1100 250 0 1 {name=l139 sig_type=std_logic lab=VSS}
T {Four tapered inverters: CKOUT into 50 fF.} -400 -200 0 0 0.3 0.3 {}
