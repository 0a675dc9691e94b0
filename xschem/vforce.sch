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
C {iopin.sym} -400 80 0 0 {name=p2 lab=VCTRL}
N -400 80 -360 80 {lab=VCTRL}
C {lab_pin.sym} -360 80 0 1 {name=l2 sig_type=std_logic lab=VCTRL}
C {iopin.sym} -400 120 0 0 {name=p3 lab=VTUNE}
N -400 120 -360 120 {lab=VTUNE}
C {lab_pin.sym} -360 120 0 1 {name=l3 sig_type=std_logic lab=VTUNE}
C {iopin.sym} -400 160 0 0 {name=p4 lab=IN}
N -400 160 -360 160 {lab=IN}
C {lab_pin.sym} -360 160 0 1 {name=l4 sig_type=std_logic lab=IN}
C {iopin.sym} -400 200 0 0 {name=p5 lab=C1N}
N -400 200 -360 200 {lab=C1N}
C {lab_pin.sym} -360 200 0 1 {name=l5 sig_type=std_logic lab=C1N}
C {ipin.sym} -400 240 0 0 {name=p6 lab=CAL}
N -400 240 -360 240 {lab=CAL}
C {lab_pin.sym} -360 240 0 1 {name=l6 sig_type=std_logic lab=CAL}
C {ipin.sym} -400 280 0 0 {name=p7 lab=PRE}
N -400 280 -360 280 {lab=PRE}
C {lab_pin.sym} -360 280 0 1 {name=l7 sig_type=std_logic lab=PRE}
C {ipin.sym} -400 320 0 0 {name=p8 lab=S1}
N -400 320 -360 320 {lab=S1}
C {lab_pin.sym} -360 320 0 1 {name=l8 sig_type=std_logic lab=S1}
C {ipin.sym} -400 360 0 0 {name=p9 lab=S0}
N -400 360 -360 360 {lab=S0}
C {lab_pin.sym} -360 360 0 1 {name=l9 sig_type=std_logic lab=S0}
C {devices/nmos_lvt.sym} 0 0 0 0 {name=N1 l=20n nfin=2}
N 20 -30 20 -50 {lab=CALX}
C {lab_pin.sym} 20 -50 0 1 {name=l100 sig_type=std_logic lab=CALX}
N -20 0 -40 0 {lab=CAL}
C {lab_pin.sym} -40 0 0 0 {name=l101 sig_type=std_logic lab=CAL}
N 20 30 20 50 {lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l102 sig_type=std_logic lab=VSS}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {nfin 2: light input load} -40 60 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 220 0 0 0 {name=N2 l=20n nfin=2}
N 240 -30 240 -50 {lab=CALX}
C {lab_pin.sym} 240 -50 0 1 {name=l104 sig_type=std_logic lab=CALX}
N 200 0 180 0 {lab=CAL}
C {lab_pin.sym} 180 0 0 0 {name=l105 sig_type=std_logic lab=CAL}
N 240 30 240 50 {lab=VDD}
C {lab_pin.sym} 240 50 0 1 {name=l106 sig_type=std_logic lab=VDD}
N 240 0 260 0 {lab=VDD}
C {lab_pin.sym} 260 0 0 1 {name=l107 sig_type=std_logic lab=VDD}
T {nfin 2: light input load} 180 60 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 440 0 0 0 {name=N3 l=20n nfin=16}
N 460 -30 460 -50 {lab=CALON}
C {lab_pin.sym} 460 -50 0 1 {name=l108 sig_type=std_logic lab=CALON}
N 420 0 400 0 {lab=CALX}
C {lab_pin.sym} 400 0 0 0 {name=l109 sig_type=std_logic lab=CALX}
N 460 30 460 50 {lab=VSS}
C {lab_pin.sym} 460 50 0 1 {name=l110 sig_type=std_logic lab=VSS}
N 460 0 480 0 {lab=VSS}
C {lab_pin.sym} 480 0 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {nfin 16: drives the ladder switches} 400 60 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 660 0 0 0 {name=N4 l=20n nfin=16}
N 680 -30 680 -50 {lab=CALON}
C {lab_pin.sym} 680 -50 0 1 {name=l112 sig_type=std_logic lab=CALON}
N 640 0 620 0 {lab=CALX}
C {lab_pin.sym} 620 0 0 0 {name=l113 sig_type=std_logic lab=CALX}
N 680 30 680 50 {lab=VDD}
C {lab_pin.sym} 680 50 0 1 {name=l114 sig_type=std_logic lab=VDD}
N 680 0 700 0 {lab=VDD}
C {lab_pin.sym} 700 0 0 1 {name=l115 sig_type=std_logic lab=VDD}
T {nfin 16: drives the ladder switches} 620 60 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 880 0 0 0 {name=N5 l=20n nfin=16}
N 900 -30 900 -50 {lab=CALOFF}
C {lab_pin.sym} 900 -50 0 1 {name=l116 sig_type=std_logic lab=CALOFF}
N 860 0 840 0 {lab=CALON}
C {lab_pin.sym} 840 0 0 0 {name=l117 sig_type=std_logic lab=CALON}
N 900 30 900 50 {lab=VSS}
C {lab_pin.sym} 900 50 0 1 {name=l118 sig_type=std_logic lab=VSS}
N 900 0 920 0 {lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {nfin 16: drives the ladder switches} 840 60 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1100 0 0 0 {name=N6 l=20n nfin=16}
N 1120 -30 1120 -50 {lab=CALOFF}
C {lab_pin.sym} 1120 -50 0 1 {name=l120 sig_type=std_logic lab=CALOFF}
N 1080 0 1060 0 {lab=CALON}
C {lab_pin.sym} 1060 0 0 0 {name=l121 sig_type=std_logic lab=CALON}
N 1120 30 1120 50 {lab=VDD}
C {lab_pin.sym} 1120 50 0 1 {name=l122 sig_type=std_logic lab=VDD}
N 1120 0 1140 0 {lab=VDD}
C {lab_pin.sym} 1140 0 0 1 {name=l123 sig_type=std_logic lab=VDD}
T {nfin 16: drives the ladder switches} 1060 60 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 200 0 0 {name=N7 l=20n nfin=2}
N 20 170 20 150 {lab=PREX}
C {lab_pin.sym} 20 150 0 1 {name=l124 sig_type=std_logic lab=PREX}
N -20 200 -40 200 {lab=PRE}
C {lab_pin.sym} -40 200 0 0 {name=l125 sig_type=std_logic lab=PRE}
N 20 230 20 250 {lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l126 sig_type=std_logic lab=VSS}
N 20 200 40 200 {lab=VSS}
C {lab_pin.sym} 40 200 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {nfin 2: light input load} -40 260 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 220 200 0 0 {name=N8 l=20n nfin=2}
N 240 170 240 150 {lab=PREX}
C {lab_pin.sym} 240 150 0 1 {name=l128 sig_type=std_logic lab=PREX}
N 200 200 180 200 {lab=PRE}
C {lab_pin.sym} 180 200 0 0 {name=l129 sig_type=std_logic lab=PRE}
N 240 230 240 250 {lab=VDD}
C {lab_pin.sym} 240 250 0 1 {name=l130 sig_type=std_logic lab=VDD}
N 240 200 260 200 {lab=VDD}
C {lab_pin.sym} 260 200 0 1 {name=l131 sig_type=std_logic lab=VDD}
T {nfin 2: light input load} 180 260 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 440 200 0 0 {name=N9 l=20n nfin=16}
N 460 170 460 150 {lab=PREON}
C {lab_pin.sym} 460 150 0 1 {name=l132 sig_type=std_logic lab=PREON}
N 420 200 400 200 {lab=PREX}
C {lab_pin.sym} 400 200 0 0 {name=l133 sig_type=std_logic lab=PREX}
N 460 230 460 250 {lab=VSS}
C {lab_pin.sym} 460 250 0 1 {name=l134 sig_type=std_logic lab=VSS}
N 460 200 480 200 {lab=VSS}
C {lab_pin.sym} 480 200 0 1 {name=l135 sig_type=std_logic lab=VSS}
T {nfin 16: drives the precharge switches} 400 260 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 660 200 0 0 {name=N10 l=20n nfin=16}
N 680 170 680 150 {lab=PREON}
C {lab_pin.sym} 680 150 0 1 {name=l136 sig_type=std_logic lab=PREON}
N 640 200 620 200 {lab=PREX}
C {lab_pin.sym} 620 200 0 0 {name=l137 sig_type=std_logic lab=PREX}
N 680 230 680 250 {lab=VDD}
C {lab_pin.sym} 680 250 0 1 {name=l138 sig_type=std_logic lab=VDD}
N 680 200 700 200 {lab=VDD}
C {lab_pin.sym} 700 200 0 1 {name=l139 sig_type=std_logic lab=VDD}
T {nfin 16: drives the precharge switches} 620 260 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 880 200 0 0 {name=N11 l=20n nfin=16}
N 900 170 900 150 {lab=PREOFF}
C {lab_pin.sym} 900 150 0 1 {name=l140 sig_type=std_logic lab=PREOFF}
N 860 200 840 200 {lab=PREON}
C {lab_pin.sym} 840 200 0 0 {name=l141 sig_type=std_logic lab=PREON}
N 900 230 900 250 {lab=VSS}
C {lab_pin.sym} 900 250 0 1 {name=l142 sig_type=std_logic lab=VSS}
N 900 200 920 200 {lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l143 sig_type=std_logic lab=VSS}
T {nfin 16: drives the precharge switches} 840 260 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1100 200 0 0 {name=N12 l=20n nfin=16}
N 1120 170 1120 150 {lab=PREOFF}
C {lab_pin.sym} 1120 150 0 1 {name=l144 sig_type=std_logic lab=PREOFF}
N 1080 200 1060 200 {lab=PREON}
C {lab_pin.sym} 1060 200 0 0 {name=l145 sig_type=std_logic lab=PREON}
N 1120 230 1120 250 {lab=VDD}
C {lab_pin.sym} 1120 250 0 1 {name=l146 sig_type=std_logic lab=VDD}
N 1120 200 1140 200 {lab=VDD}
C {lab_pin.sym} 1140 200 0 1 {name=l147 sig_type=std_logic lab=VDD}
T {nfin 16: drives the precharge switches} 1060 260 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 400 0 0 {name=N13 l=20n nfin=1}
N 20 370 20 350 {lab=S1B}
C {lab_pin.sym} 20 350 0 1 {name=l148 sig_type=std_logic lab=S1B}
N -20 400 -40 400 {lab=S1}
C {lab_pin.sym} -40 400 0 0 {name=l149 sig_type=std_logic lab=S1}
N 20 430 20 450 {lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=l150 sig_type=std_logic lab=VSS}
N 20 400 40 400 {lab=VSS}
C {lab_pin.sym} 40 400 0 1 {name=l151 sig_type=std_logic lab=VSS}
T {logic} -40 460 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 220 400 0 0 {name=N14 l=20n nfin=1}
N 240 370 240 350 {lab=S1B}
C {lab_pin.sym} 240 350 0 1 {name=l152 sig_type=std_logic lab=S1B}
N 200 400 180 400 {lab=S1}
C {lab_pin.sym} 180 400 0 0 {name=l153 sig_type=std_logic lab=S1}
N 240 430 240 450 {lab=VDD}
C {lab_pin.sym} 240 450 0 1 {name=l154 sig_type=std_logic lab=VDD}
N 240 400 260 400 {lab=VDD}
C {lab_pin.sym} 260 400 0 1 {name=l155 sig_type=std_logic lab=VDD}
T {logic} 180 460 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 440 400 0 0 {name=N15 l=20n nfin=1}
N 460 370 460 350 {lab=S0B}
C {lab_pin.sym} 460 350 0 1 {name=l156 sig_type=std_logic lab=S0B}
N 420 400 400 400 {lab=S0}
C {lab_pin.sym} 400 400 0 0 {name=l157 sig_type=std_logic lab=S0}
N 460 430 460 450 {lab=VSS}
C {lab_pin.sym} 460 450 0 1 {name=l158 sig_type=std_logic lab=VSS}
N 460 400 480 400 {lab=VSS}
C {lab_pin.sym} 480 400 0 1 {name=l159 sig_type=std_logic lab=VSS}
T {logic} 400 460 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 660 400 0 0 {name=N16 l=20n nfin=1}
N 680 370 680 350 {lab=S0B}
C {lab_pin.sym} 680 350 0 1 {name=l160 sig_type=std_logic lab=S0B}
N 640 400 620 400 {lab=S0}
C {lab_pin.sym} 620 400 0 0 {name=l161 sig_type=std_logic lab=S0}
N 680 430 680 450 {lab=VDD}
C {lab_pin.sym} 680 450 0 1 {name=l162 sig_type=std_logic lab=VDD}
N 680 400 700 400 {lab=VDD}
C {lab_pin.sym} 700 400 0 1 {name=l163 sig_type=std_logic lab=VDD}
T {logic} 620 460 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 880 400 0 0 {name=N17 l=20n nfin=2}
N 900 370 900 350 {lab=LOB}
C {lab_pin.sym} 900 350 0 1 {name=l164 sig_type=std_logic lab=LOB}
N 860 400 840 400 {lab=CALON}
C {lab_pin.sym} 840 400 0 0 {name=l165 sig_type=std_logic lab=CALON}
N 900 430 900 450 {lab=LO1}
C {lab_pin.sym} 900 450 0 1 {name=l166 sig_type=std_logic lab=LO1}
N 900 400 920 400 {lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l167 sig_type=std_logic lab=VSS}
T {NAND3} 840 460 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1100 400 0 0 {name=N18 l=20n nfin=2}
N 1120 370 1120 350 {lab=LO1}
C {lab_pin.sym} 1120 350 0 1 {name=l168 sig_type=std_logic lab=LO1}
N 1080 400 1060 400 {lab=S1B}
C {lab_pin.sym} 1060 400 0 0 {name=l169 sig_type=std_logic lab=S1B}
N 1120 430 1120 450 {lab=LO2}
C {lab_pin.sym} 1120 450 0 1 {name=l170 sig_type=std_logic lab=LO2}
N 1120 400 1140 400 {lab=VSS}
C {lab_pin.sym} 1140 400 0 1 {name=l171 sig_type=std_logic lab=VSS}
T {NAND3} 1060 460 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 600 0 0 {name=N19 l=20n nfin=2}
N 20 570 20 550 {lab=LO2}
C {lab_pin.sym} 20 550 0 1 {name=l172 sig_type=std_logic lab=LO2}
N -20 600 -40 600 {lab=S0B}
C {lab_pin.sym} -40 600 0 0 {name=l173 sig_type=std_logic lab=S0B}
N 20 630 20 650 {lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=l174 sig_type=std_logic lab=VSS}
N 20 600 40 600 {lab=VSS}
C {lab_pin.sym} 40 600 0 1 {name=l175 sig_type=std_logic lab=VSS}
T {NAND3} -40 660 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 220 600 0 0 {name=N20 l=20n nfin=1}
N 240 570 240 550 {lab=LOB}
C {lab_pin.sym} 240 550 0 1 {name=l176 sig_type=std_logic lab=LOB}
N 200 600 180 600 {lab=CALON}
C {lab_pin.sym} 180 600 0 0 {name=l177 sig_type=std_logic lab=CALON}
N 240 630 240 650 {lab=VDD}
C {lab_pin.sym} 240 650 0 1 {name=l178 sig_type=std_logic lab=VDD}
N 240 600 260 600 {lab=VDD}
C {lab_pin.sym} 260 600 0 1 {name=l179 sig_type=std_logic lab=VDD}
T {NAND3} 180 660 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 440 600 0 0 {name=N21 l=20n nfin=1}
N 460 570 460 550 {lab=LOB}
C {lab_pin.sym} 460 550 0 1 {name=l180 sig_type=std_logic lab=LOB}
N 420 600 400 600 {lab=S1B}
C {lab_pin.sym} 400 600 0 0 {name=l181 sig_type=std_logic lab=S1B}
N 460 630 460 650 {lab=VDD}
C {lab_pin.sym} 460 650 0 1 {name=l182 sig_type=std_logic lab=VDD}
N 460 600 480 600 {lab=VDD}
C {lab_pin.sym} 480 600 0 1 {name=l183 sig_type=std_logic lab=VDD}
T {NAND3} 400 660 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 660 600 0 0 {name=N22 l=20n nfin=1}
N 680 570 680 550 {lab=LOB}
C {lab_pin.sym} 680 550 0 1 {name=l184 sig_type=std_logic lab=LOB}
N 640 600 620 600 {lab=S0B}
C {lab_pin.sym} 620 600 0 0 {name=l185 sig_type=std_logic lab=S0B}
N 680 630 680 650 {lab=VDD}
C {lab_pin.sym} 680 650 0 1 {name=l186 sig_type=std_logic lab=VDD}
N 680 600 700 600 {lab=VDD}
C {lab_pin.sym} 700 600 0 1 {name=l187 sig_type=std_logic lab=VDD}
T {NAND3} 620 660 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 880 600 0 0 {name=N23 l=20n nfin=2}
N 900 570 900 550 {lab=LO}
C {lab_pin.sym} 900 550 0 1 {name=l188 sig_type=std_logic lab=LO}
N 860 600 840 600 {lab=LOB}
C {lab_pin.sym} 840 600 0 0 {name=l189 sig_type=std_logic lab=LOB}
N 900 630 900 650 {lab=VSS}
C {lab_pin.sym} 900 650 0 1 {name=l190 sig_type=std_logic lab=VSS}
N 900 600 920 600 {lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l191 sig_type=std_logic lab=VSS}
T {nfin 2: tap gate} 840 660 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1100 600 0 0 {name=N24 l=20n nfin=2}
N 1120 570 1120 550 {lab=LO}
C {lab_pin.sym} 1120 550 0 1 {name=l192 sig_type=std_logic lab=LO}
N 1080 600 1060 600 {lab=LOB}
C {lab_pin.sym} 1060 600 0 0 {name=l193 sig_type=std_logic lab=LOB}
N 1120 630 1120 650 {lab=VDD}
C {lab_pin.sym} 1120 650 0 1 {name=l194 sig_type=std_logic lab=VDD}
N 1120 600 1140 600 {lab=VDD}
C {lab_pin.sym} 1140 600 0 1 {name=l195 sig_type=std_logic lab=VDD}
T {nfin 2: tap gate} 1060 660 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 800 0 0 {name=N25 l=20n nfin=2}
N 20 770 20 750 {lab=MIDB}
C {lab_pin.sym} 20 750 0 1 {name=l196 sig_type=std_logic lab=MIDB}
N -20 800 -40 800 {lab=CALON}
C {lab_pin.sym} -40 800 0 0 {name=l197 sig_type=std_logic lab=CALON}
N 20 830 20 850 {lab=MID1}
C {lab_pin.sym} 20 850 0 1 {name=l198 sig_type=std_logic lab=MID1}
N 20 800 40 800 {lab=VSS}
C {lab_pin.sym} 40 800 0 1 {name=l199 sig_type=std_logic lab=VSS}
T {NAND3} -40 860 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 220 800 0 0 {name=N26 l=20n nfin=2}
N 240 770 240 750 {lab=MID1}
C {lab_pin.sym} 240 750 0 1 {name=l200 sig_type=std_logic lab=MID1}
N 200 800 180 800 {lab=S1B}
C {lab_pin.sym} 180 800 0 0 {name=l201 sig_type=std_logic lab=S1B}
N 240 830 240 850 {lab=MID2}
C {lab_pin.sym} 240 850 0 1 {name=l202 sig_type=std_logic lab=MID2}
N 240 800 260 800 {lab=VSS}
C {lab_pin.sym} 260 800 0 1 {name=l203 sig_type=std_logic lab=VSS}
T {NAND3} 180 860 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 440 800 0 0 {name=N27 l=20n nfin=2}
N 460 770 460 750 {lab=MID2}
C {lab_pin.sym} 460 750 0 1 {name=l204 sig_type=std_logic lab=MID2}
N 420 800 400 800 {lab=S0}
C {lab_pin.sym} 400 800 0 0 {name=l205 sig_type=std_logic lab=S0}
N 460 830 460 850 {lab=VSS}
C {lab_pin.sym} 460 850 0 1 {name=l206 sig_type=std_logic lab=VSS}
N 460 800 480 800 {lab=VSS}
C {lab_pin.sym} 480 800 0 1 {name=l207 sig_type=std_logic lab=VSS}
T {NAND3} 400 860 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 660 800 0 0 {name=N28 l=20n nfin=1}
N 680 770 680 750 {lab=MIDB}
C {lab_pin.sym} 680 750 0 1 {name=l208 sig_type=std_logic lab=MIDB}
N 640 800 620 800 {lab=CALON}
C {lab_pin.sym} 620 800 0 0 {name=l209 sig_type=std_logic lab=CALON}
N 680 830 680 850 {lab=VDD}
C {lab_pin.sym} 680 850 0 1 {name=l210 sig_type=std_logic lab=VDD}
N 680 800 700 800 {lab=VDD}
C {lab_pin.sym} 700 800 0 1 {name=l211 sig_type=std_logic lab=VDD}
T {NAND3} 620 860 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 880 800 0 0 {name=N29 l=20n nfin=1}
N 900 770 900 750 {lab=MIDB}
C {lab_pin.sym} 900 750 0 1 {name=l212 sig_type=std_logic lab=MIDB}
N 860 800 840 800 {lab=S1B}
C {lab_pin.sym} 840 800 0 0 {name=l213 sig_type=std_logic lab=S1B}
N 900 830 900 850 {lab=VDD}
C {lab_pin.sym} 900 850 0 1 {name=l214 sig_type=std_logic lab=VDD}
N 900 800 920 800 {lab=VDD}
C {lab_pin.sym} 920 800 0 1 {name=l215 sig_type=std_logic lab=VDD}
T {NAND3} 840 860 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1100 800 0 0 {name=N30 l=20n nfin=1}
N 1120 770 1120 750 {lab=MIDB}
C {lab_pin.sym} 1120 750 0 1 {name=l216 sig_type=std_logic lab=MIDB}
N 1080 800 1060 800 {lab=S0}
C {lab_pin.sym} 1060 800 0 0 {name=l217 sig_type=std_logic lab=S0}
N 1120 830 1120 850 {lab=VDD}
C {lab_pin.sym} 1120 850 0 1 {name=l218 sig_type=std_logic lab=VDD}
N 1120 800 1140 800 {lab=VDD}
C {lab_pin.sym} 1140 800 0 1 {name=l219 sig_type=std_logic lab=VDD}
T {NAND3} 1060 860 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 1000 0 0 {name=N31 l=20n nfin=2}
N 20 970 20 950 {lab=MID}
C {lab_pin.sym} 20 950 0 1 {name=l220 sig_type=std_logic lab=MID}
N -20 1000 -40 1000 {lab=MIDB}
C {lab_pin.sym} -40 1000 0 0 {name=l221 sig_type=std_logic lab=MIDB}
N 20 1030 20 1050 {lab=VSS}
C {lab_pin.sym} 20 1050 0 1 {name=l222 sig_type=std_logic lab=VSS}
N 20 1000 40 1000 {lab=VSS}
C {lab_pin.sym} 40 1000 0 1 {name=l223 sig_type=std_logic lab=VSS}
T {nfin 2: tap gate} -40 1060 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 220 1000 0 0 {name=N32 l=20n nfin=2}
N 240 970 240 950 {lab=MID}
C {lab_pin.sym} 240 950 0 1 {name=l224 sig_type=std_logic lab=MID}
N 200 1000 180 1000 {lab=MIDB}
C {lab_pin.sym} 180 1000 0 0 {name=l225 sig_type=std_logic lab=MIDB}
N 240 1030 240 1050 {lab=VDD}
C {lab_pin.sym} 240 1050 0 1 {name=l226 sig_type=std_logic lab=VDD}
N 240 1000 260 1000 {lab=VDD}
C {lab_pin.sym} 260 1000 0 1 {name=l227 sig_type=std_logic lab=VDD}
T {nfin 2: tap gate} 180 1060 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 440 1000 0 0 {name=N33 l=20n nfin=2}
N 460 970 460 950 {lab=HIB}
C {lab_pin.sym} 460 950 0 1 {name=l228 sig_type=std_logic lab=HIB}
N 420 1000 400 1000 {lab=CALON}
C {lab_pin.sym} 400 1000 0 0 {name=l229 sig_type=std_logic lab=CALON}
N 460 1030 460 1050 {lab=HI1}
C {lab_pin.sym} 460 1050 0 1 {name=l230 sig_type=std_logic lab=HI1}
N 460 1000 480 1000 {lab=VSS}
C {lab_pin.sym} 480 1000 0 1 {name=l231 sig_type=std_logic lab=VSS}
T {NAND2} 400 1060 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 660 1000 0 0 {name=N34 l=20n nfin=2}
N 680 970 680 950 {lab=HI1}
C {lab_pin.sym} 680 950 0 1 {name=l232 sig_type=std_logic lab=HI1}
N 640 1000 620 1000 {lab=S1}
C {lab_pin.sym} 620 1000 0 0 {name=l233 sig_type=std_logic lab=S1}
N 680 1030 680 1050 {lab=VSS}
C {lab_pin.sym} 680 1050 0 1 {name=l234 sig_type=std_logic lab=VSS}
N 680 1000 700 1000 {lab=VSS}
C {lab_pin.sym} 700 1000 0 1 {name=l235 sig_type=std_logic lab=VSS}
T {NAND2} 620 1060 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 880 1000 0 0 {name=N35 l=20n nfin=1}
N 900 970 900 950 {lab=HIB}
C {lab_pin.sym} 900 950 0 1 {name=l236 sig_type=std_logic lab=HIB}
N 860 1000 840 1000 {lab=CALON}
C {lab_pin.sym} 840 1000 0 0 {name=l237 sig_type=std_logic lab=CALON}
N 900 1030 900 1050 {lab=VDD}
C {lab_pin.sym} 900 1050 0 1 {name=l238 sig_type=std_logic lab=VDD}
N 900 1000 920 1000 {lab=VDD}
C {lab_pin.sym} 920 1000 0 1 {name=l239 sig_type=std_logic lab=VDD}
T {NAND2} 840 1060 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1100 1000 0 0 {name=N36 l=20n nfin=1}
N 1120 970 1120 950 {lab=HIB}
C {lab_pin.sym} 1120 950 0 1 {name=l240 sig_type=std_logic lab=HIB}
N 1080 1000 1060 1000 {lab=S1}
C {lab_pin.sym} 1060 1000 0 0 {name=l241 sig_type=std_logic lab=S1}
N 1120 1030 1120 1050 {lab=VDD}
C {lab_pin.sym} 1120 1050 0 1 {name=l242 sig_type=std_logic lab=VDD}
N 1120 1000 1140 1000 {lab=VDD}
C {lab_pin.sym} 1140 1000 0 1 {name=l243 sig_type=std_logic lab=VDD}
T {NAND2} 1060 1060 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 1200 0 0 {name=N37 l=20n nfin=2}
N 20 1170 20 1150 {lab=HI}
C {lab_pin.sym} 20 1150 0 1 {name=l244 sig_type=std_logic lab=HI}
N -20 1200 -40 1200 {lab=HIB}
C {lab_pin.sym} -40 1200 0 0 {name=l245 sig_type=std_logic lab=HIB}
N 20 1230 20 1250 {lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l246 sig_type=std_logic lab=VSS}
N 20 1200 40 1200 {lab=VSS}
C {lab_pin.sym} 40 1200 0 1 {name=l247 sig_type=std_logic lab=VSS}
T {nfin 2: tap gate} -40 1260 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 220 1200 0 0 {name=N38 l=20n nfin=2}
N 240 1170 240 1150 {lab=HI}
C {lab_pin.sym} 240 1150 0 1 {name=l248 sig_type=std_logic lab=HI}
N 200 1200 180 1200 {lab=HIB}
C {lab_pin.sym} 180 1200 0 0 {name=l249 sig_type=std_logic lab=HIB}
N 240 1230 240 1250 {lab=VDD}
C {lab_pin.sym} 240 1250 0 1 {name=l250 sig_type=std_logic lab=VDD}
N 240 1200 260 1200 {lab=VDD}
C {lab_pin.sym} 260 1200 0 1 {name=l251 sig_type=std_logic lab=VDD}
T {nfin 2: tap gate} 180 1260 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 440 1200 0 0 {name=N39 l=20n nfin=144}
N 460 1170 460 1150 {lab=LTOP}
C {lab_pin.sym} 460 1150 0 1 {name=l252 sig_type=std_logic lab=LTOP}
N 420 1200 400 1200 {lab=CALOFF}
C {lab_pin.sym} 400 1200 0 0 {name=l253 sig_type=std_logic lab=CALOFF}
N 460 1230 460 1250 {lab=VDD}
C {lab_pin.sym} 460 1250 0 1 {name=l254 sig_type=std_logic lab=VDD}
N 460 1200 480 1200 {lab=VDD}
C {lab_pin.sym} 480 1200 0 1 {name=l255 sig_type=std_logic lab=VDD}
T {nfin 144: 50 ohm, matches the foot} 400 1260 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 660 1200 0 0 {name=N40 l=20n nfin=104}
N 680 1170 680 1150 {lab=LBOT}
C {lab_pin.sym} 680 1150 0 1 {name=l256 sig_type=std_logic lab=LBOT}
N 640 1200 620 1200 {lab=CALON}
C {lab_pin.sym} 620 1200 0 0 {name=l257 sig_type=std_logic lab=CALON}
N 680 1230 680 1250 {lab=VSS}
C {lab_pin.sym} 680 1250 0 1 {name=l258 sig_type=std_logic lab=VSS}
N 680 1200 700 1200 {lab=VSS}
C {lab_pin.sym} 700 1200 0 1 {name=l259 sig_type=std_logic lab=VSS}
T {nfin 104: 50 ohm, under 1 mV at the taps} 620 1260 0 0 0.2 0.2 {}
C {res.sym} 880 1200 0 0 {name=R1 value=\{2.45k*rscale\}}
N 880 1170 880 1150 {lab=LTOP}
C {lab_pin.sym} 880 1150 0 1 {name=l260 sig_type=std_logic lab=LTOP}
N 880 1230 880 1250 {lab=TAPH}
C {lab_pin.sym} 880 1250 0 1 {name=l261 sig_type=std_logic lab=TAPH}
T {2.5k less the head switch} 840 1260 0 0 0.2 0.2 {}
C {res.sym} 1100 1200 0 0 {name=R2 value=\{2.5k*rscale\}}
N 1100 1170 1100 1150 {lab=TAPH}
C {lab_pin.sym} 1100 1150 0 1 {name=l262 sig_type=std_logic lab=TAPH}
N 1100 1230 1100 1250 {lab=TAPM}
C {lab_pin.sym} 1100 1250 0 1 {name=l263 sig_type=std_logic lab=TAPM}
T {2.5k: 70 uA in calibration, 2k at a tap} 1060 1260 0 0 0.2 0.2 {}
C {res.sym} 0 1400 0 0 {name=R3 value=\{2.5k*rscale\}}
N 0 1370 0 1350 {lab=TAPM}
C {lab_pin.sym} 0 1350 0 1 {name=l264 sig_type=std_logic lab=TAPM}
N 0 1430 0 1450 {lab=TAPL}
C {lab_pin.sym} 0 1450 0 1 {name=l265 sig_type=std_logic lab=TAPL}
T {2.5k} -40 1460 0 0 0.2 0.2 {}
C {res.sym} 220 1400 0 0 {name=R4 value=\{2.45k*rscale\}}
N 220 1370 220 1350 {lab=TAPL}
C {lab_pin.sym} 220 1350 0 1 {name=l266 sig_type=std_logic lab=TAPL}
N 220 1430 220 1450 {lab=LBOT}
C {lab_pin.sym} 220 1450 0 1 {name=l267 sig_type=std_logic lab=LBOT}
T {2.5k less the foot switch} 180 1460 0 0 0.2 0.2 {}
C {res.sym} 440 1400 0 0 {name=R7 value=\{200k*rscale\}}
N 440 1370 440 1350 {lab=VDD}
C {lab_pin.sym} 440 1350 0 1 {name=l268 sig_type=std_logic lab=VDD}
N 440 1430 440 1450 {lab=LTOP}
C {lab_pin.sym} 440 1450 0 1 {name=l269 sig_type=std_logic lab=LTOP}
T {keeper: holds the taps near their levels when off} 400 1460 0 0 0.2 0.2 {}
C {res.sym} 660 1400 0 0 {name=R8 value=\{200k*rscale\}}
N 660 1370 660 1350 {lab=LBOT}
C {lab_pin.sym} 660 1350 0 1 {name=l270 sig_type=std_logic lab=LBOT}
N 660 1430 660 1450 {lab=VSS}
C {lab_pin.sym} 660 1450 0 1 {name=l271 sig_type=std_logic lab=VSS}
T {keeper} 620 1460 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 880 1400 0 0 {name=N41 l=20n nfin=8}
N 900 1370 900 1350 {lab=TAPL}
C {lab_pin.sym} 900 1350 0 1 {name=l272 sig_type=std_logic lab=TAPL}
N 860 1400 840 1400 {lab=LO}
C {lab_pin.sym} 840 1400 0 0 {name=l273 sig_type=std_logic lab=LO}
N 900 1430 900 1450 {lab=VTUNE}
C {lab_pin.sym} 900 1450 0 1 {name=l274 sig_type=std_logic lab=VTUNE}
N 900 1400 920 1400 {lab=VSS}
C {lab_pin.sym} 920 1400 0 1 {name=l275 sig_type=std_logic lab=VSS}
T {nfin 8: 1k, VTUNE in well under 1 ns} 840 1460 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1100 1400 0 0 {name=N42 l=20n nfin=8}
N 1120 1370 1120 1350 {lab=TAPL}
C {lab_pin.sym} 1120 1350 0 1 {name=l276 sig_type=std_logic lab=TAPL}
N 1080 1400 1060 1400 {lab=LOB}
C {lab_pin.sym} 1060 1400 0 0 {name=l277 sig_type=std_logic lab=LOB}
N 1120 1430 1120 1450 {lab=VTUNE}
C {lab_pin.sym} 1120 1450 0 1 {name=l278 sig_type=std_logic lab=VTUNE}
N 1120 1400 1140 1400 {lab=VDD}
C {lab_pin.sym} 1140 1400 0 1 {name=l279 sig_type=std_logic lab=VDD}
T {nfin 8: 1k, VTUNE in well under 1 ns} 1060 1460 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 1600 0 0 {name=N43 l=20n nfin=8}
N 20 1570 20 1550 {lab=TAPM}
C {lab_pin.sym} 20 1550 0 1 {name=l280 sig_type=std_logic lab=TAPM}
N -20 1600 -40 1600 {lab=MID}
C {lab_pin.sym} -40 1600 0 0 {name=l281 sig_type=std_logic lab=MID}
N 20 1630 20 1650 {lab=VTUNE}
C {lab_pin.sym} 20 1650 0 1 {name=l282 sig_type=std_logic lab=VTUNE}
N 20 1600 40 1600 {lab=VSS}
C {lab_pin.sym} 40 1600 0 1 {name=l283 sig_type=std_logic lab=VSS}
T {nfin 8: 1k} -40 1660 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 220 1600 0 0 {name=N44 l=20n nfin=8}
N 240 1570 240 1550 {lab=TAPM}
C {lab_pin.sym} 240 1550 0 1 {name=l284 sig_type=std_logic lab=TAPM}
N 200 1600 180 1600 {lab=MIDB}
C {lab_pin.sym} 180 1600 0 0 {name=l285 sig_type=std_logic lab=MIDB}
N 240 1630 240 1650 {lab=VTUNE}
C {lab_pin.sym} 240 1650 0 1 {name=l286 sig_type=std_logic lab=VTUNE}
N 240 1600 260 1600 {lab=VDD}
C {lab_pin.sym} 260 1600 0 1 {name=l287 sig_type=std_logic lab=VDD}
T {nfin 8: 1k} 180 1660 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 440 1600 0 0 {name=N45 l=20n nfin=8}
N 460 1570 460 1550 {lab=TAPH}
C {lab_pin.sym} 460 1550 0 1 {name=l288 sig_type=std_logic lab=TAPH}
N 420 1600 400 1600 {lab=HI}
C {lab_pin.sym} 400 1600 0 0 {name=l289 sig_type=std_logic lab=HI}
N 460 1630 460 1650 {lab=VTUNE}
C {lab_pin.sym} 460 1650 0 1 {name=l290 sig_type=std_logic lab=VTUNE}
N 460 1600 480 1600 {lab=VSS}
C {lab_pin.sym} 480 1600 0 1 {name=l291 sig_type=std_logic lab=VSS}
T {nfin 8: 1k} 400 1660 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 660 1600 0 0 {name=N46 l=20n nfin=8}
N 680 1570 680 1550 {lab=TAPH}
C {lab_pin.sym} 680 1550 0 1 {name=l292 sig_type=std_logic lab=TAPH}
N 640 1600 620 1600 {lab=HIB}
C {lab_pin.sym} 620 1600 0 0 {name=l293 sig_type=std_logic lab=HIB}
N 680 1630 680 1650 {lab=VTUNE}
C {lab_pin.sym} 680 1650 0 1 {name=l294 sig_type=std_logic lab=VTUNE}
N 680 1600 700 1600 {lab=VDD}
C {lab_pin.sym} 700 1600 0 1 {name=l295 sig_type=std_logic lab=VDD}
T {nfin 8: 1k} 620 1660 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 880 1600 0 0 {name=N47 l=20n nfin=8}
N 900 1570 900 1550 {lab=VCTRL}
C {lab_pin.sym} 900 1550 0 1 {name=l296 sig_type=std_logic lab=VCTRL}
N 860 1600 840 1600 {lab=CALOFF}
C {lab_pin.sym} 840 1600 0 0 {name=l297 sig_type=std_logic lab=CALOFF}
N 900 1630 900 1650 {lab=VTUNE}
C {lab_pin.sym} 900 1650 0 1 {name=l298 sig_type=std_logic lab=VTUNE}
N 900 1600 920 1600 {lab=VSS}
C {lab_pin.sym} 920 1600 0 1 {name=l299 sig_type=std_logic lab=VSS}
T {nfin 8: 1k, pole far above the loop} 840 1660 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1100 1600 0 0 {name=N48 l=20n nfin=8}
N 1120 1570 1120 1550 {lab=VCTRL}
C {lab_pin.sym} 1120 1550 0 1 {name=l300 sig_type=std_logic lab=VCTRL}
N 1080 1600 1060 1600 {lab=CALON}
C {lab_pin.sym} 1060 1600 0 0 {name=l301 sig_type=std_logic lab=CALON}
N 1120 1630 1120 1650 {lab=VTUNE}
C {lab_pin.sym} 1120 1650 0 1 {name=l302 sig_type=std_logic lab=VTUNE}
N 1120 1600 1140 1600 {lab=VDD}
C {lab_pin.sym} 1140 1600 0 1 {name=l303 sig_type=std_logic lab=VDD}
T {nfin 8: 1k, pole far above the loop} 1060 1660 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 0 1800 0 0 {name=N49 l=20n nfin=176}
N 20 1770 20 1750 {lab=PTOP}
C {lab_pin.sym} 20 1750 0 1 {name=l304 sig_type=std_logic lab=PTOP}
N -20 1800 -40 1800 {lab=PREOFF}
C {lab_pin.sym} -40 1800 0 0 {name=l305 sig_type=std_logic lab=PREOFF}
N 20 1830 20 1850 {lab=VDD}
C {lab_pin.sym} 20 1850 0 1 {name=l306 sig_type=std_logic lab=VDD}
N 20 1800 40 1800 {lab=VDD}
C {lab_pin.sym} 40 1800 0 1 {name=l307 sig_type=std_logic lab=VDD}
T {nfin 176: 40 ohm, matches the foot, VMID within 1.5 mV} -40 1860 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 220 1800 0 0 {name=N50 l=20n nfin=128}
N 240 1770 240 1750 {lab=PBOT}
C {lab_pin.sym} 240 1750 0 1 {name=l308 sig_type=std_logic lab=PBOT}
N 200 1800 180 1800 {lab=PREON}
C {lab_pin.sym} 180 1800 0 0 {name=l309 sig_type=std_logic lab=PREON}
N 240 1830 240 1850 {lab=VSS}
C {lab_pin.sym} 240 1850 0 1 {name=l310 sig_type=std_logic lab=VSS}
N 240 1800 260 1800 {lab=VSS}
C {lab_pin.sym} 260 1800 0 1 {name=l311 sig_type=std_logic lab=VSS}
T {nfin 128: 40 ohm} 180 1860 0 0 0.2 0.2 {}
C {res.sym} 440 1800 0 0 {name=R5 value=\{500*rscale\}}
N 440 1770 440 1750 {lab=PTOP}
C {lab_pin.sym} 440 1750 0 1 {name=l312 sig_type=std_logic lab=PTOP}
N 440 1830 440 1850 {lab=PMID}
C {lab_pin.sym} 440 1850 0 1 {name=l313 sig_type=std_logic lab=PMID}
T {500: 300 ohm at VMID} 400 1860 0 0 0.2 0.2 {}
C {res.sym} 660 1800 0 0 {name=R6 value=\{500*rscale\}}
N 660 1770 660 1750 {lab=PMID}
C {lab_pin.sym} 660 1750 0 1 {name=l314 sig_type=std_logic lab=PMID}
N 660 1830 660 1850 {lab=PBOT}
C {lab_pin.sym} 660 1850 0 1 {name=l315 sig_type=std_logic lab=PBOT}
T {500} 620 1860 0 0 0.2 0.2 {}
C {res.sym} 880 1800 0 0 {name=R9 value=\{200k*rscale\}}
N 880 1770 880 1750 {lab=VDD}
C {lab_pin.sym} 880 1750 0 1 {name=l316 sig_type=std_logic lab=VDD}
N 880 1830 880 1850 {lab=PMID}
C {lab_pin.sym} 880 1850 0 1 {name=l317 sig_type=std_logic lab=PMID}
T {keeper: PMID near VMID when off} 840 1860 0 0 0.2 0.2 {}
C {res.sym} 1100 1800 0 0 {name=R10 value=\{200k*rscale\}}
N 1100 1770 1100 1750 {lab=PMID}
C {lab_pin.sym} 1100 1750 0 1 {name=l318 sig_type=std_logic lab=PMID}
N 1100 1830 1100 1850 {lab=VSS}
C {lab_pin.sym} 1100 1850 0 1 {name=l319 sig_type=std_logic lab=VSS}
T {keeper} 1060 1860 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 2000 0 0 {name=N51 l=20n nfin=48}
N 20 1970 20 1950 {lab=PMID}
C {lab_pin.sym} 20 1950 0 1 {name=l320 sig_type=std_logic lab=PMID}
N -20 2000 -40 2000 {lab=PREON}
C {lab_pin.sym} -40 2000 0 0 {name=l321 sig_type=std_logic lab=PREON}
N 20 2030 20 2050 {lab=IN}
C {lab_pin.sym} 20 2050 0 1 {name=l322 sig_type=std_logic lab=IN}
N 20 2000 40 2000 {lab=VSS}
C {lab_pin.sym} 40 2000 0 1 {name=l323 sig_type=std_logic lab=VSS}
T {nfin 48: under 750 ohm with the divider} -40 2060 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 220 2000 0 0 {name=N52 l=20n nfin=48}
N 240 1970 240 1950 {lab=PMID}
C {lab_pin.sym} 240 1950 0 1 {name=l324 sig_type=std_logic lab=PMID}
N 200 2000 180 2000 {lab=PREOFF}
C {lab_pin.sym} 180 2000 0 0 {name=l325 sig_type=std_logic lab=PREOFF}
N 240 2030 240 2050 {lab=IN}
C {lab_pin.sym} 240 2050 0 1 {name=l326 sig_type=std_logic lab=IN}
N 240 2000 260 2000 {lab=VDD}
C {lab_pin.sym} 260 2000 0 1 {name=l327 sig_type=std_logic lab=VDD}
T {nfin 48: under 750 ohm with the divider} 180 2060 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 440 2000 0 0 {name=N53 l=20n nfin=48}
N 460 1970 460 1950 {lab=PMID}
C {lab_pin.sym} 460 1950 0 1 {name=l328 sig_type=std_logic lab=PMID}
N 420 2000 400 2000 {lab=PREON}
C {lab_pin.sym} 400 2000 0 0 {name=l329 sig_type=std_logic lab=PREON}
N 460 2030 460 2050 {lab=C1N}
C {lab_pin.sym} 460 2050 0 1 {name=l330 sig_type=std_logic lab=C1N}
N 460 2000 480 2000 {lab=VSS}
C {lab_pin.sym} 480 2000 0 1 {name=l331 sig_type=std_logic lab=VSS}
T {nfin 48} 400 2060 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 660 2000 0 0 {name=N54 l=20n nfin=48}
N 680 1970 680 1950 {lab=PMID}
C {lab_pin.sym} 680 1950 0 1 {name=l332 sig_type=std_logic lab=PMID}
N 640 2000 620 2000 {lab=PREOFF}
C {lab_pin.sym} 620 2000 0 0 {name=l333 sig_type=std_logic lab=PREOFF}
N 680 2030 680 2050 {lab=C1N}
C {lab_pin.sym} 680 2050 0 1 {name=l334 sig_type=std_logic lab=C1N}
N 680 2000 700 2000 {lab=VDD}
C {lab_pin.sym} 700 2000 0 1 {name=l335 sig_type=std_logic lab=VDD}
T {nfin 48} 620 2060 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 880 2000 0 0 {name=N55 l=20n nfin=48}
N 900 1970 900 1950 {lab=PMID}
C {lab_pin.sym} 900 1950 0 1 {name=l336 sig_type=std_logic lab=PMID}
N 860 2000 840 2000 {lab=PREON}
C {lab_pin.sym} 840 2000 0 0 {name=l337 sig_type=std_logic lab=PREON}
N 900 2030 900 2050 {lab=VCTRL}
C {lab_pin.sym} 900 2050 0 1 {name=l338 sig_type=std_logic lab=VCTRL}
N 900 2000 920 2000 {lab=VSS}
C {lab_pin.sym} 920 2000 0 1 {name=l339 sig_type=std_logic lab=VSS}
T {nfin 48} 840 2060 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1100 2000 0 0 {name=N56 l=20n nfin=48}
N 1120 1970 1120 1950 {lab=PMID}
C {lab_pin.sym} 1120 1950 0 1 {name=l340 sig_type=std_logic lab=PMID}
N 1080 2000 1060 2000 {lab=PREOFF}
C {lab_pin.sym} 1060 2000 0 0 {name=l341 sig_type=std_logic lab=PREOFF}
N 1120 2030 1120 2050 {lab=VCTRL}
C {lab_pin.sym} 1120 2050 0 1 {name=l342 sig_type=std_logic lab=VCTRL}
N 1120 2000 1140 2000 {lab=VDD}
C {lab_pin.sym} 1140 2000 0 1 {name=l343 sig_type=std_logic lab=VDD}
T {nfin 48} 1060 2060 0 0 0.2 0.2 {}
C {capa.sym} 0 2200 0 0 {name=CW1 m=1 value=\{cw\}}
N 0 2170 0 2150 {lab=CALX}
C {lab_pin.sym} 0 2150 0 1 {name=l344 sig_type=std_logic lab=CALX}
N 0 2230 0 2250 {lab=VSS}
C {lab_pin.sym} 0 2250 0 1 {name=l345 sig_type=std_logic lab=VSS}
C {capa.sym} 220 2200 0 0 {name=CW2 m=1 value=\{cw\}}
N 220 2170 220 2150 {lab=CALON}
C {lab_pin.sym} 220 2150 0 1 {name=l346 sig_type=std_logic lab=CALON}
N 220 2230 220 2250 {lab=VSS}
C {lab_pin.sym} 220 2250 0 1 {name=l347 sig_type=std_logic lab=VSS}
C {capa.sym} 440 2200 0 0 {name=CW3 m=1 value=\{cw\}}
N 440 2170 440 2150 {lab=CALOFF}
C {lab_pin.sym} 440 2150 0 1 {name=l348 sig_type=std_logic lab=CALOFF}
N 440 2230 440 2250 {lab=VSS}
C {lab_pin.sym} 440 2250 0 1 {name=l349 sig_type=std_logic lab=VSS}
C {capa.sym} 660 2200 0 0 {name=CW4 m=1 value=\{cw\}}
N 660 2170 660 2150 {lab=PREX}
C {lab_pin.sym} 660 2150 0 1 {name=l350 sig_type=std_logic lab=PREX}
N 660 2230 660 2250 {lab=VSS}
C {lab_pin.sym} 660 2250 0 1 {name=l351 sig_type=std_logic lab=VSS}
C {capa.sym} 880 2200 0 0 {name=CW5 m=1 value=\{cw\}}
N 880 2170 880 2150 {lab=PREON}
C {lab_pin.sym} 880 2150 0 1 {name=l352 sig_type=std_logic lab=PREON}
N 880 2230 880 2250 {lab=VSS}
C {lab_pin.sym} 880 2250 0 1 {name=l353 sig_type=std_logic lab=VSS}
C {capa.sym} 1100 2200 0 0 {name=CW6 m=1 value=\{cw\}}
N 1100 2170 1100 2150 {lab=PREOFF}
C {lab_pin.sym} 1100 2150 0 1 {name=l354 sig_type=std_logic lab=PREOFF}
N 1100 2230 1100 2250 {lab=VSS}
C {lab_pin.sym} 1100 2250 0 1 {name=l355 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2400 0 0 {name=CW7 m=1 value=\{cw\}}
N 0 2370 0 2350 {lab=S1B}
C {lab_pin.sym} 0 2350 0 1 {name=l356 sig_type=std_logic lab=S1B}
N 0 2430 0 2450 {lab=VSS}
C {lab_pin.sym} 0 2450 0 1 {name=l357 sig_type=std_logic lab=VSS}
C {capa.sym} 220 2400 0 0 {name=CW8 m=1 value=\{cw\}}
N 220 2370 220 2350 {lab=S0B}
C {lab_pin.sym} 220 2350 0 1 {name=l358 sig_type=std_logic lab=S0B}
N 220 2430 220 2450 {lab=VSS}
C {lab_pin.sym} 220 2450 0 1 {name=l359 sig_type=std_logic lab=VSS}
C {capa.sym} 440 2400 0 0 {name=CW9 m=1 value=\{cw\}}
N 440 2370 440 2350 {lab=LOB}
C {lab_pin.sym} 440 2350 0 1 {name=l360 sig_type=std_logic lab=LOB}
N 440 2430 440 2450 {lab=VSS}
C {lab_pin.sym} 440 2450 0 1 {name=l361 sig_type=std_logic lab=VSS}
C {capa.sym} 660 2400 0 0 {name=CW10 m=1 value=\{cw\}}
N 660 2370 660 2350 {lab=LO1}
C {lab_pin.sym} 660 2350 0 1 {name=l362 sig_type=std_logic lab=LO1}
N 660 2430 660 2450 {lab=VSS}
C {lab_pin.sym} 660 2450 0 1 {name=l363 sig_type=std_logic lab=VSS}
C {capa.sym} 880 2400 0 0 {name=CW11 m=1 value=\{cw\}}
N 880 2370 880 2350 {lab=LO2}
C {lab_pin.sym} 880 2350 0 1 {name=l364 sig_type=std_logic lab=LO2}
N 880 2430 880 2450 {lab=VSS}
C {lab_pin.sym} 880 2450 0 1 {name=l365 sig_type=std_logic lab=VSS}
C {capa.sym} 1100 2400 0 0 {name=CW12 m=1 value=\{cw\}}
N 1100 2370 1100 2350 {lab=LO}
C {lab_pin.sym} 1100 2350 0 1 {name=l366 sig_type=std_logic lab=LO}
N 1100 2430 1100 2450 {lab=VSS}
C {lab_pin.sym} 1100 2450 0 1 {name=l367 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2600 0 0 {name=CW13 m=1 value=\{cw\}}
N 0 2570 0 2550 {lab=MIDB}
C {lab_pin.sym} 0 2550 0 1 {name=l368 sig_type=std_logic lab=MIDB}
N 0 2630 0 2650 {lab=VSS}
C {lab_pin.sym} 0 2650 0 1 {name=l369 sig_type=std_logic lab=VSS}
C {capa.sym} 220 2600 0 0 {name=CW14 m=1 value=\{cw\}}
N 220 2570 220 2550 {lab=MID1}
C {lab_pin.sym} 220 2550 0 1 {name=l370 sig_type=std_logic lab=MID1}
N 220 2630 220 2650 {lab=VSS}
C {lab_pin.sym} 220 2650 0 1 {name=l371 sig_type=std_logic lab=VSS}
C {capa.sym} 440 2600 0 0 {name=CW15 m=1 value=\{cw\}}
N 440 2570 440 2550 {lab=MID2}
C {lab_pin.sym} 440 2550 0 1 {name=l372 sig_type=std_logic lab=MID2}
N 440 2630 440 2650 {lab=VSS}
C {lab_pin.sym} 440 2650 0 1 {name=l373 sig_type=std_logic lab=VSS}
C {capa.sym} 660 2600 0 0 {name=CW16 m=1 value=\{cw\}}
N 660 2570 660 2550 {lab=MID}
C {lab_pin.sym} 660 2550 0 1 {name=l374 sig_type=std_logic lab=MID}
N 660 2630 660 2650 {lab=VSS}
C {lab_pin.sym} 660 2650 0 1 {name=l375 sig_type=std_logic lab=VSS}
C {capa.sym} 880 2600 0 0 {name=CW17 m=1 value=\{cw\}}
N 880 2570 880 2550 {lab=HIB}
C {lab_pin.sym} 880 2550 0 1 {name=l376 sig_type=std_logic lab=HIB}
N 880 2630 880 2650 {lab=VSS}
C {lab_pin.sym} 880 2650 0 1 {name=l377 sig_type=std_logic lab=VSS}
C {capa.sym} 1100 2600 0 0 {name=CW18 m=1 value=\{cw\}}
N 1100 2570 1100 2550 {lab=HI1}
C {lab_pin.sym} 1100 2550 0 1 {name=l378 sig_type=std_logic lab=HI1}
N 1100 2630 1100 2650 {lab=VSS}
C {lab_pin.sym} 1100 2650 0 1 {name=l379 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2800 0 0 {name=CW19 m=1 value=\{cw\}}
N 0 2770 0 2750 {lab=HI}
C {lab_pin.sym} 0 2750 0 1 {name=l380 sig_type=std_logic lab=HI}
N 0 2830 0 2850 {lab=VSS}
C {lab_pin.sym} 0 2850 0 1 {name=l381 sig_type=std_logic lab=VSS}
C {capa.sym} 220 2800 0 0 {name=CW20 m=1 value=\{cw\}}
N 220 2770 220 2750 {lab=LTOP}
C {lab_pin.sym} 220 2750 0 1 {name=l382 sig_type=std_logic lab=LTOP}
N 220 2830 220 2850 {lab=VSS}
C {lab_pin.sym} 220 2850 0 1 {name=l383 sig_type=std_logic lab=VSS}
C {capa.sym} 440 2800 0 0 {name=CW21 m=1 value=\{cw\}}
N 440 2770 440 2750 {lab=LBOT}
C {lab_pin.sym} 440 2750 0 1 {name=l384 sig_type=std_logic lab=LBOT}
N 440 2830 440 2850 {lab=VSS}
C {lab_pin.sym} 440 2850 0 1 {name=l385 sig_type=std_logic lab=VSS}
C {capa.sym} 660 2800 0 0 {name=CW22 m=1 value=\{cw\}}
N 660 2770 660 2750 {lab=TAPH}
C {lab_pin.sym} 660 2750 0 1 {name=l386 sig_type=std_logic lab=TAPH}
N 660 2830 660 2850 {lab=VSS}
C {lab_pin.sym} 660 2850 0 1 {name=l387 sig_type=std_logic lab=VSS}
C {capa.sym} 880 2800 0 0 {name=CW23 m=1 value=\{cw\}}
N 880 2770 880 2750 {lab=TAPM}
C {lab_pin.sym} 880 2750 0 1 {name=l388 sig_type=std_logic lab=TAPM}
N 880 2830 880 2850 {lab=VSS}
C {lab_pin.sym} 880 2850 0 1 {name=l389 sig_type=std_logic lab=VSS}
C {capa.sym} 1100 2800 0 0 {name=CW24 m=1 value=\{cw\}}
N 1100 2770 1100 2750 {lab=TAPL}
C {lab_pin.sym} 1100 2750 0 1 {name=l390 sig_type=std_logic lab=TAPL}
N 1100 2830 1100 2850 {lab=VSS}
C {lab_pin.sym} 1100 2850 0 1 {name=l391 sig_type=std_logic lab=VSS}
C {capa.sym} 0 3000 0 0 {name=CW25 m=1 value=\{cw\}}
N 0 2970 0 2950 {lab=PTOP}
C {lab_pin.sym} 0 2950 0 1 {name=l392 sig_type=std_logic lab=PTOP}
N 0 3030 0 3050 {lab=VSS}
C {lab_pin.sym} 0 3050 0 1 {name=l393 sig_type=std_logic lab=VSS}
C {capa.sym} 220 3000 0 0 {name=CW26 m=1 value=\{cw\}}
N 220 2970 220 2950 {lab=PBOT}
C {lab_pin.sym} 220 2950 0 1 {name=l394 sig_type=std_logic lab=PBOT}
N 220 3030 220 3050 {lab=VSS}
C {lab_pin.sym} 220 3050 0 1 {name=l395 sig_type=std_logic lab=VSS}
C {capa.sym} 440 3000 0 0 {name=CW27 m=1 value=\{cw\}}
N 440 2970 440 2950 {lab=PMID}
C {lab_pin.sym} 440 2950 0 1 {name=l396 sig_type=std_logic lab=PMID}
N 440 3030 440 3050 {lab=VSS}
C {lab_pin.sym} 440 3050 0 1 {name=l397 sig_type=std_logic lab=VSS}
C {capa.sym} 660 3000 0 0 {name=CW28 m=1 value=\{cw\}}
N 660 2970 660 2950 {lab=VTUNE}
C {lab_pin.sym} 660 2950 0 1 {name=l398 sig_type=std_logic lab=VTUNE}
N 660 3030 660 3050 {lab=VSS}
C {lab_pin.sym} 660 3050 0 1 {name=l399 sig_type=std_logic lab=VSS}
T {Forcing ladder: VLO, VMID, VHI at 0.25, 0.5, 0.75 VDD.} -400 -240 0 0 0.3 0.3 {}
T {Precharge: IN, C1N and VCTRL to VMID while PRE is high.} -400 -200 0 0 0.3 0.3 {}
