v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cpamp} 0 -140 0 0 0.4 0.4 {}
T {Unity-gain buffer: DUMP (OUT) follows the filter (INP), so a switch sees one voltage on either side.} 400 -150 0 0 0.2 0.2 {}
T {The pump's source nodes carry enough capacitance that a few mV between DUMP and the filter is a few ps} 400 -125 0 0 0.2 0.2 {}
T {of static error. Wide loads keep their drains near DUMP at both ends of the control range.} 400 -100 0 0 0.2 0.2 {}
T {Cw_*: wire load \{cw\} on every net but the supplies} 400 -75 0 0 0.2 0.2 {}
C {iopin.sym} 40 -60 0 0 {name=p1 lab=VDD}
N 40 -60 80 -60 {lab=VDD}
C {iopin.sym} 160 -60 0 0 {name=p2 lab=VSS}
N 160 -60 200 -60 {lab=VSS}
C {ipin.sym} 280 -60 0 0 {name=p3 lab=INP}
N 280 -60 320 -60 {lab=INP}
C {opin.sym} 400 -60 0 0 {name=p4 lab=OUT}
N 400 -60 440 -60 {lab=OUT}
C {ipin.sym} 520 -60 0 0 {name=p5 lab=NB}
N 520 -60 560 -60 {lab=NB}
C {devices/nmos_lvt.sym} 100 100 0 0 {name=NTN l=40n nfin=8}
N 120 70 160 70 {lab=TN}
C {lab_pin.sym} 160 70 0 0 {name=l1 sig_type=std_logic lab=TN}
N 80 100 40 100 {lab=NB}
C {lab_pin.sym} 40 100 0 1 {name=l2 sig_type=std_logic lab=NB}
N 120 130 160 130 {lab=VSS}
C {lab_pin.sym} 160 130 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 120 100 160 100 {lab=VSS}
C {lab_pin.sym} 160 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {nmos pair tail, 40 uA} 130 140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 360 100 0 0 {name=NIA l=40n nfin=128}
N 380 70 420 70 {lab=MA}
C {lab_pin.sym} 420 70 0 0 {name=l5 sig_type=std_logic lab=MA}
N 340 100 300 100 {lab=INP}
C {lab_pin.sym} 300 100 0 1 {name=l6 sig_type=std_logic lab=INP}
N 380 130 420 130 {lab=TN}
C {lab_pin.sym} 420 130 0 0 {name=l7 sig_type=std_logic lab=TN}
N 380 100 420 100 {lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input; 128 fins, about 1 ps of static error a mV of offset} 390 140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 620 100 0 0 {name=NIB l=40n nfin=128}
N 640 70 680 70 {lab=OUT}
C {lab_pin.sym} 680 70 0 0 {name=l9 sig_type=std_logic lab=OUT}
N 600 100 560 100 {lab=OUT}
C {lab_pin.sym} 560 100 0 1 {name=l10 sig_type=std_logic lab=OUT}
N 640 130 680 130 {lab=TN}
C {lab_pin.sym} 680 130 0 0 {name=l11 sig_type=std_logic lab=TN}
N 640 100 680 100 {lab=VSS}
C {lab_pin.sym} 680 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {output side, tied as a follower} 650 140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 880 100 0 0 {name=NLA l=40n nfin=384}
N 900 70 940 70 {lab=MA}
C {lab_pin.sym} 940 70 0 0 {name=l13 sig_type=std_logic lab=MA}
N 860 100 820 100 {lab=MA}
C {lab_pin.sym} 820 100 0 1 {name=l14 sig_type=std_logic lab=MA}
N 900 130 940 130 {lab=VDD}
C {lab_pin.sym} 940 130 0 0 {name=l15 sig_type=std_logic lab=VDD}
N 900 100 940 100 {lab=VDD}
C {lab_pin.sym} 940 100 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {mirror load; 384 fins, so its offset counts less than the pair's} 910 140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1140 100 0 0 {name=NLB l=40n nfin=384}
N 1160 70 1200 70 {lab=OUT}
C {lab_pin.sym} 1200 70 0 0 {name=l17 sig_type=std_logic lab=OUT}
N 1120 100 1080 100 {lab=MA}
C {lab_pin.sym} 1080 100 0 1 {name=l18 sig_type=std_logic lab=MA}
N 1160 130 1200 130 {lab=VDD}
C {lab_pin.sym} 1200 130 0 0 {name=l19 sig_type=std_logic lab=VDD}
N 1160 100 1200 100 {lab=VDD}
C {lab_pin.sym} 1200 100 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {mirror load} 1170 140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1400 100 0 0 {name=NBP l=40n nfin=4}
N 1420 70 1460 70 {lab=PBL}
C {lab_pin.sym} 1460 70 0 0 {name=l21 sig_type=std_logic lab=PBL}
N 1380 100 1340 100 {lab=NB}
C {lab_pin.sym} 1340 100 0 1 {name=l22 sig_type=std_logic lab=NB}
N 1420 130 1460 130 {lab=VSS}
C {lab_pin.sym} 1460 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 1420 100 1460 100 {lab=VSS}
C {lab_pin.sym} 1460 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {pmos bias from NB} 1430 140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1660 100 0 0 {name=NBD l=40n nfin=4}
N 1680 70 1720 70 {lab=PBL}
C {lab_pin.sym} 1720 70 0 0 {name=l25 sig_type=std_logic lab=PBL}
N 1640 100 1600 100 {lab=PBL}
C {lab_pin.sym} 1600 100 0 1 {name=l26 sig_type=std_logic lab=PBL}
N 1680 130 1720 130 {lab=VDD}
C {lab_pin.sym} 1720 130 0 0 {name=l27 sig_type=std_logic lab=VDD}
N 1680 100 1720 100 {lab=VDD}
C {lab_pin.sym} 1720 100 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {pmos bias diode} 1690 140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1920 100 0 0 {name=NTP l=40n nfin=8}
N 1940 70 1980 70 {lab=TP}
C {lab_pin.sym} 1980 70 0 0 {name=l29 sig_type=std_logic lab=TP}
N 1900 100 1860 100 {lab=PBL}
C {lab_pin.sym} 1860 100 0 1 {name=l30 sig_type=std_logic lab=PBL}
N 1940 130 1980 130 {lab=VDD}
C {lab_pin.sym} 1980 130 0 0 {name=l31 sig_type=std_logic lab=VDD}
N 1940 100 1980 100 {lab=VDD}
C {lab_pin.sym} 1980 100 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {pmos pair tail, 40 uA, covers the low end} 1950 140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 100 300 0 0 {name=NJA l=40n nfin=128}
N 120 270 160 270 {lab=MB}
C {lab_pin.sym} 160 270 0 0 {name=l33 sig_type=std_logic lab=MB}
N 80 300 40 300 {lab=INP}
C {lab_pin.sym} 40 300 0 1 {name=l34 sig_type=std_logic lab=INP}
N 120 330 160 330 {lab=TP}
C {lab_pin.sym} 160 330 0 0 {name=l35 sig_type=std_logic lab=TP}
N 120 300 160 300 {lab=VDD}
C {lab_pin.sym} 160 300 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {input, 128 fins like NIA} 130 340 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 360 300 0 0 {name=NJB l=40n nfin=128}
N 380 270 420 270 {lab=OUT}
C {lab_pin.sym} 420 270 0 0 {name=l37 sig_type=std_logic lab=OUT}
N 340 300 300 300 {lab=OUT}
C {lab_pin.sym} 300 300 0 1 {name=l38 sig_type=std_logic lab=OUT}
N 380 330 420 330 {lab=TP}
C {lab_pin.sym} 420 330 0 0 {name=l39 sig_type=std_logic lab=TP}
N 380 300 420 300 {lab=VDD}
C {lab_pin.sym} 420 300 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {output side} 390 340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 620 300 0 0 {name=NKA l=40n nfin=384}
N 640 270 680 270 {lab=MB}
C {lab_pin.sym} 680 270 0 0 {name=l41 sig_type=std_logic lab=MB}
N 600 300 560 300 {lab=MB}
C {lab_pin.sym} 560 300 0 1 {name=l42 sig_type=std_logic lab=MB}
N 640 330 680 330 {lab=VSS}
C {lab_pin.sym} 680 330 0 0 {name=l43 sig_type=std_logic lab=VSS}
N 640 300 680 300 {lab=VSS}
C {lab_pin.sym} 680 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {mirror load, 384 fins like NLA} 650 340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 880 300 0 0 {name=NKB l=40n nfin=384}
N 900 270 940 270 {lab=OUT}
C {lab_pin.sym} 940 270 0 0 {name=l45 sig_type=std_logic lab=OUT}
N 860 300 820 300 {lab=MB}
C {lab_pin.sym} 820 300 0 1 {name=l46 sig_type=std_logic lab=MB}
N 900 330 940 330 {lab=VSS}
C {lab_pin.sym} 940 330 0 0 {name=l47 sig_type=std_logic lab=VSS}
N 900 300 940 300 {lab=VSS}
C {lab_pin.sym} 940 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {mirror load} 910 340 0 0 0.15 0.15 {}
C {capa.sym} 1140 300 0 0 {name=CO m=1 value=\{200f*cscale\}}
N 1140 270 1140 250 {lab=OUT}
C {lab_pin.sym} 1140 250 0 0 {name=l49 sig_type=std_logic lab=OUT}
N 1140 330 1140 350 {lab=VSS}
C {lab_pin.sym} 1140 350 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {holds DUMP through the switch edges} 1170 340 0 0 0.15 0.15 {}
C {capa.sym} 1400 300 0 0 {name=Cw_TN m=1 value=\{cw\}}
N 1400 270 1400 250 {lab=TN}
C {lab_pin.sym} 1400 250 0 0 {name=l51 sig_type=std_logic lab=TN}
N 1400 330 1400 350 {lab=VSS}
C {lab_pin.sym} 1400 350 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {capa.sym} 1660 300 0 0 {name=Cw_NB m=1 value=\{cw\}}
N 1660 270 1660 250 {lab=NB}
C {lab_pin.sym} 1660 250 0 0 {name=l53 sig_type=std_logic lab=NB}
N 1660 330 1660 350 {lab=VSS}
C {lab_pin.sym} 1660 350 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 300 0 0 {name=Cw_MA m=1 value=\{cw\}}
N 1920 270 1920 250 {lab=MA}
C {lab_pin.sym} 1920 250 0 0 {name=l55 sig_type=std_logic lab=MA}
N 1920 330 1920 350 {lab=VSS}
C {lab_pin.sym} 1920 350 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {capa.sym} 100 500 0 0 {name=Cw_INP m=1 value=\{cw\}}
N 100 470 100 450 {lab=INP}
C {lab_pin.sym} 100 450 0 0 {name=l57 sig_type=std_logic lab=INP}
N 100 530 100 550 {lab=VSS}
C {lab_pin.sym} 100 550 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {capa.sym} 360 500 0 0 {name=Cw_OUT m=1 value=\{cw\}}
N 360 470 360 450 {lab=OUT}
C {lab_pin.sym} 360 450 0 0 {name=l59 sig_type=std_logic lab=OUT}
N 360 530 360 550 {lab=VSS}
C {lab_pin.sym} 360 550 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {capa.sym} 620 500 0 0 {name=Cw_PBL m=1 value=\{cw\}}
N 620 470 620 450 {lab=PBL}
C {lab_pin.sym} 620 450 0 0 {name=l61 sig_type=std_logic lab=PBL}
N 620 530 620 550 {lab=VSS}
C {lab_pin.sym} 620 550 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {capa.sym} 880 500 0 0 {name=Cw_TP m=1 value=\{cw\}}
N 880 470 880 450 {lab=TP}
C {lab_pin.sym} 880 450 0 0 {name=l63 sig_type=std_logic lab=TP}
N 880 530 880 550 {lab=VSS}
C {lab_pin.sym} 880 550 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 500 0 0 {name=Cw_MB m=1 value=\{cw\}}
N 1140 470 1140 450 {lab=MB}
C {lab_pin.sym} 1140 450 0 0 {name=l65 sig_type=std_logic lab=MB}
N 1140 530 1140 550 {lab=VSS}
C {lab_pin.sym} 1140 550 0 0 {name=l66 sig_type=std_logic lab=VSS}
