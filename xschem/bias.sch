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
C {ipin.sym} -400 80 0 0 {name=p2 lab=EN}
N -400 80 -360 80 {lab=EN}
C {lab_pin.sym} -360 80 0 1 {name=l2 sig_type=std_logic lab=EN}
C {opin.sym} -300 120 0 0 {name=p3 lab=NB}
N -300 120 -260 120 {lab=NB}
C {lab_pin.sym} -260 120 0 1 {name=l3 sig_type=std_logic lab=NB}
C {opin.sym} -300 160 0 0 {name=p4 lab=PB}
N -300 160 -260 160 {lab=PB}
C {lab_pin.sym} -260 160 0 1 {name=l4 sig_type=std_logic lab=PB}
C {devices/nmos_lvt.sym} 0 0 0 0 {name=N1 l=880n nfin=32}
N 20 -30 20 -50 {lab=NB}
C {lab_pin.sym} 20 -50 0 1 {name=l100 sig_type=std_logic lab=NB}
N -20 0 -40 0 {lab=NB}
C {lab_pin.sym} -40 0 0 0 {name=l101 sig_type=std_logic lab=NB}
N 20 30 20 50 {lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l102 sig_type=std_logic lab=VSS}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {nfin 32, l 880n: 16x the fins for matching, l set so NB stays at a 2-fin 40n diode's 10 uA level} -40 60 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 220 0 0 0 {name=N2 l=880n nfin=768}
N 240 -30 240 -50 {lab=PB}
C {lab_pin.sym} 240 -50 0 1 {name=l104 sig_type=std_logic lab=PB}
N 200 0 180 0 {lab=NB}
C {lab_pin.sym} 180 0 0 0 {name=l105 sig_type=std_logic lab=NB}
N 240 30 240 50 {lab=SRC}
C {lab_pin.sym} 240 50 0 1 {name=l106 sig_type=std_logic lab=SRC}
N 240 0 260 0 {lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {nfin 768: 24x N1, so RB takes about 150 mV and an offset of N1 moves the current less} 180 60 0 0 0.2 0.2 {}
C {res.sym} 440 0 0 0 {name=RB value=\{14k*rscale\}}
N 440 -30 440 -50 {lab=SRC}
C {lab_pin.sym} 440 -50 0 1 {name=l108 sig_type=std_logic lab=SRC}
N 440 30 440 50 {lab=VSS}
C {lab_pin.sym} 440 50 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {14k: 10 uA a branch at tt} 400 60 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 660 0 0 0 {name=N3 l=40n nfin=128}
N 680 -30 680 -50 {lab=PB}
C {lab_pin.sym} 680 -50 0 1 {name=l110 sig_type=std_logic lab=PB}
N 640 0 620 0 {lab=PB}
C {lab_pin.sym} 620 0 0 0 {name=l111 sig_type=std_logic lab=PB}
N 680 30 680 50 {lab=S3}
C {lab_pin.sym} 680 50 0 1 {name=l112 sig_type=std_logic lab=S3}
N 680 0 700 0 {lab=VDD}
C {lab_pin.sym} 700 0 0 1 {name=l113 sig_type=std_logic lab=VDD}
T {nfin 128 on 10k: the degeneration takes 100 mV, so the N3-N4 offset barely moves the branch ratio} 620 60 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 880 0 0 0 {name=N4 l=40n nfin=128}
N 900 -30 900 -50 {lab=NB}
C {lab_pin.sym} 900 -50 0 1 {name=l114 sig_type=std_logic lab=NB}
N 860 0 840 0 {lab=PB}
C {lab_pin.sym} 840 0 0 0 {name=l115 sig_type=std_logic lab=PB}
N 900 30 900 50 {lab=S4}
C {lab_pin.sym} 900 50 0 1 {name=l116 sig_type=std_logic lab=S4}
N 900 0 920 0 {lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l117 sig_type=std_logic lab=VDD}
T {matches N3 with RS4: feeds N1} 840 60 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1100 0 0 0 {name=N5 l=20n nfin=1}
N 1120 -30 1120 -50 {lab=ENB}
C {lab_pin.sym} 1120 -50 0 1 {name=l118 sig_type=std_logic lab=ENB}
N 1080 0 1060 0 {lab=EN}
C {lab_pin.sym} 1060 0 0 0 {name=l119 sig_type=std_logic lab=EN}
N 1120 30 1120 50 {lab=VSS}
C {lab_pin.sym} 1120 50 0 1 {name=l120 sig_type=std_logic lab=VSS}
N 1120 0 1140 0 {lab=VSS}
C {lab_pin.sym} 1140 0 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {Lmin nfin 1: logic} 1060 60 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 0 200 0 0 {name=N6 l=20n nfin=1}
N 20 170 20 150 {lab=ENB}
C {lab_pin.sym} 20 150 0 1 {name=l122 sig_type=std_logic lab=ENB}
N -20 200 -40 200 {lab=EN}
C {lab_pin.sym} -40 200 0 0 {name=l123 sig_type=std_logic lab=EN}
N 20 230 20 250 {lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l124 sig_type=std_logic lab=VDD}
N 20 200 40 200 {lab=VDD}
C {lab_pin.sym} 40 200 0 1 {name=l125 sig_type=std_logic lab=VDD}
T {Lmin nfin 1: logic} -40 260 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 220 200 0 0 {name=N7 l=20n nfin=1}
N 240 170 240 150 {lab=NB}
C {lab_pin.sym} 240 150 0 1 {name=l126 sig_type=std_logic lab=NB}
N 200 200 180 200 {lab=ENB}
C {lab_pin.sym} 180 200 0 0 {name=l127 sig_type=std_logic lab=ENB}
N 240 230 240 250 {lab=VSS}
C {lab_pin.sym} 240 250 0 1 {name=l128 sig_type=std_logic lab=VSS}
N 240 200 260 200 {lab=VSS}
C {lab_pin.sym} 260 200 0 1 {name=l129 sig_type=std_logic lab=VSS}
T {holds NB low when off} 180 260 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 440 200 0 0 {name=N8 l=20n nfin=1}
N 460 170 460 150 {lab=PB}
C {lab_pin.sym} 460 150 0 1 {name=l130 sig_type=std_logic lab=PB}
N 420 200 400 200 {lab=EN}
C {lab_pin.sym} 400 200 0 0 {name=l131 sig_type=std_logic lab=EN}
N 460 230 460 250 {lab=VDD}
C {lab_pin.sym} 460 250 0 1 {name=l132 sig_type=std_logic lab=VDD}
N 460 200 480 200 {lab=VDD}
C {lab_pin.sym} 480 200 0 1 {name=l133 sig_type=std_logic lab=VDD}
T {holds PB high when off} 400 260 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 660 200 0 0 {name=N9 l=200n nfin=1}
N 680 170 680 150 {lab=KICK}
C {lab_pin.sym} 680 150 0 1 {name=l134 sig_type=std_logic lab=KICK}
N 640 200 620 200 {lab=NB}
C {lab_pin.sym} 620 200 0 0 {name=l135 sig_type=std_logic lab=NB}
N 680 230 680 250 {lab=PULL}
C {lab_pin.sym} 680 250 0 1 {name=l136 sig_type=std_logic lab=PULL}
N 680 200 700 200 {lab=VDD}
C {lab_pin.sym} 700 200 0 1 {name=l137 sig_type=std_logic lab=VDD}
T {10x Lmin, gate on NB: weak pull-up, under 1 uA once running} 620 260 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 880 200 0 0 {name=N10 l=20n nfin=1}
N 900 170 900 150 {lab=PULL}
C {lab_pin.sym} 900 150 0 1 {name=l138 sig_type=std_logic lab=PULL}
N 860 200 840 200 {lab=ENB}
C {lab_pin.sym} 840 200 0 0 {name=l139 sig_type=std_logic lab=ENB}
N 900 230 900 250 {lab=VDD}
C {lab_pin.sym} 900 250 0 1 {name=l140 sig_type=std_logic lab=VDD}
N 900 200 920 200 {lab=VDD}
C {lab_pin.sym} 920 200 0 1 {name=l141 sig_type=std_logic lab=VDD}
T {cuts the pull-up when off} 840 260 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1100 200 0 0 {name=N11 l=40n nfin=4}
N 1120 170 1120 150 {lab=KICK}
C {lab_pin.sym} 1120 150 0 1 {name=l142 sig_type=std_logic lab=KICK}
N 1080 200 1060 200 {lab=NB}
C {lab_pin.sym} 1060 200 0 0 {name=l143 sig_type=std_logic lab=NB}
N 1120 230 1120 250 {lab=VSS}
C {lab_pin.sym} 1120 250 0 1 {name=l144 sig_type=std_logic lab=VSS}
N 1120 200 1140 200 {lab=VSS}
C {lab_pin.sym} 1140 200 0 1 {name=l145 sig_type=std_logic lab=VSS}
T {nfin 4: 2x N1, beats N9 once NB is up} 1060 260 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 0 400 0 0 {name=N12 l=20n nfin=1}
N 20 370 20 350 {lab=KICK}
C {lab_pin.sym} 20 350 0 1 {name=l146 sig_type=std_logic lab=KICK}
N -20 400 -40 400 {lab=ENB}
C {lab_pin.sym} -40 400 0 0 {name=l147 sig_type=std_logic lab=ENB}
N 20 430 20 450 {lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=l148 sig_type=std_logic lab=VSS}
N 20 400 40 400 {lab=VSS}
C {lab_pin.sym} 40 400 0 1 {name=l149 sig_type=std_logic lab=VSS}
T {no kick when off} -40 460 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 220 400 0 0 {name=N13 l=20n nfin=1}
N 240 370 240 350 {lab=PB}
C {lab_pin.sym} 240 350 0 1 {name=l150 sig_type=std_logic lab=PB}
N 200 400 180 400 {lab=KICK}
C {lab_pin.sym} 180 400 0 0 {name=l151 sig_type=std_logic lab=KICK}
N 240 430 240 450 {lab=VSS}
C {lab_pin.sym} 240 450 0 1 {name=l152 sig_type=std_logic lab=VSS}
N 240 400 260 400 {lab=VSS}
C {lab_pin.sym} 260 400 0 1 {name=l153 sig_type=std_logic lab=VSS}
T {Lmin nfin 1: kick into PB} 180 460 0 0 0.2 0.2 {}
C {capa.sym} 440 400 0 0 {name=CNB m=1 value=\{100f*cscale\}}
N 440 370 440 350 {lab=NB}
C {lab_pin.sym} 440 350 0 1 {name=l154 sig_type=std_logic lab=NB}
N 440 430 440 450 {lab=VSS}
C {lab_pin.sym} 440 450 0 1 {name=l155 sig_type=std_logic lab=VSS}
T {100 fF: holds NB against kickback from the mirrors} 400 460 0 0 0.2 0.2 {}
C {capa.sym} 660 400 0 0 {name=CPB m=1 value=\{100f*cscale\}}
N 660 370 660 350 {lab=VDD}
C {lab_pin.sym} 660 350 0 1 {name=l156 sig_type=std_logic lab=VDD}
N 660 430 660 450 {lab=PB}
C {lab_pin.sym} 660 450 0 1 {name=l157 sig_type=std_logic lab=PB}
T {100 fF: holds PB to VDD} 620 460 0 0 0.2 0.2 {}
C {capa.sym} 880 400 0 0 {name=CW1 m=1 value=\{cw\}}
N 880 370 880 350 {lab=NB}
C {lab_pin.sym} 880 350 0 1 {name=l158 sig_type=std_logic lab=NB}
N 880 430 880 450 {lab=VSS}
C {lab_pin.sym} 880 450 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 450 0 1 {name=l159 sig_type=std_logic lab=VSS}
T {wire} 840 460 0 0 0.2 0.2 {}
C {capa.sym} 1100 400 0 0 {name=CW2 m=1 value=\{cw\}}
N 1100 370 1100 350 {lab=PB}
C {lab_pin.sym} 1100 350 0 1 {name=l160 sig_type=std_logic lab=PB}
N 1100 430 1100 450 {lab=VSS}
C {lab_pin.sym} 1100 450 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 450 0 1 {name=l161 sig_type=std_logic lab=VSS}
T {wire} 1060 460 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=CW3 m=1 value=\{cw\}}
N 0 570 0 550 {lab=SRC}
C {lab_pin.sym} 0 550 0 1 {name=l162 sig_type=std_logic lab=SRC}
N 0 630 0 650 {lab=VSS}
C {lab_pin.sym} 0 650 0 1 {name=l163 sig_type=std_logic lab=VSS}
T {wire} -40 660 0 0 0.2 0.2 {}
C {capa.sym} 220 600 0 0 {name=CW4 m=1 value=\{cw\}}
N 220 570 220 550 {lab=ENB}
C {lab_pin.sym} 220 550 0 1 {name=l164 sig_type=std_logic lab=ENB}
N 220 630 220 650 {lab=VSS}
C {lab_pin.sym} 220 650 0 1 {name=l165 sig_type=std_logic lab=VSS}
T {wire} 180 660 0 0 0.2 0.2 {}
C {capa.sym} 440 600 0 0 {name=CW5 m=1 value=\{cw\}}
N 440 570 440 550 {lab=KICK}
C {lab_pin.sym} 440 550 0 1 {name=l166 sig_type=std_logic lab=KICK}
N 440 630 440 650 {lab=VSS}
C {lab_pin.sym} 440 650 0 1 {name=l167 sig_type=std_logic lab=VSS}
T {wire} 400 660 0 0 0.2 0.2 {}
C {capa.sym} 660 600 0 0 {name=CW6 m=1 value=\{cw\}}
N 660 570 660 550 {lab=PULL}
C {lab_pin.sym} 660 550 0 1 {name=l168 sig_type=std_logic lab=PULL}
N 660 630 660 650 {lab=VSS}
C {lab_pin.sym} 660 650 0 1 {name=l169 sig_type=std_logic lab=VSS}
T {wire} 620 660 0 0 0.2 0.2 {}
C {res.sym} 1320 400 0 0 {name=RS3 value=\{10k*rscale\}}
N 1320 370 1320 350 {lab=VDD}
C {lab_pin.sym} 1320 350 0 1 {name=l172 sig_type=std_logic lab=VDD}
N 1320 430 1320 450 {lab=S3}
C {lab_pin.sym} 1320 450 0 1 {name=l173 sig_type=std_logic lab=S3}
T {10k: N3 degeneration} 1280 460 0 0 0.2 0.2 {}
C {res.sym} 1320 600 0 0 {name=RS4 value=\{10k*rscale\}}
N 1320 570 1320 550 {lab=VDD}
C {lab_pin.sym} 1320 550 0 1 {name=l174 sig_type=std_logic lab=VDD}
N 1320 630 1320 650 {lab=S4}
C {lab_pin.sym} 1320 650 0 1 {name=l175 sig_type=std_logic lab=S4}
T {matches RS3} 1280 660 0 0 0.2 0.2 {}
C {capa.sym} 880 600 0 0 {name=CW7 m=1 value=\{cw\}}
N 880 570 880 550 {lab=S3}
C {lab_pin.sym} 880 550 0 1 {name=l176 sig_type=std_logic lab=S3}
N 880 630 880 650 {lab=VSS}
C {lab_pin.sym} 880 650 0 1 {name=l177 sig_type=std_logic lab=VSS}
T {wire} 840 660 0 0 0.2 0.2 {}
C {capa.sym} 1100 600 0 0 {name=CW8 m=1 value=\{cw\}}
N 1100 570 1100 550 {lab=S4}
C {lab_pin.sym} 1100 550 0 1 {name=l178 sig_type=std_logic lab=S4}
N 1100 630 1100 650 {lab=VSS}
C {lab_pin.sym} 1100 650 0 1 {name=l179 sig_type=std_logic lab=VSS}
T {wire} 1060 660 0 0 0.2 0.2 {}
T {Beta multiplier: 10 uA a branch at tt. N1 and N3 are the NB and PB diodes.} -400 -200 0 0 0.3 0.3 {}
T {Start-up: KICK pulls PB down while NB sits low.} -400 -160 0 0 0.3 0.3 {}
