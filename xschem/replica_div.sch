v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica_div} 0 -140 0 0 0.4 0.4 {}
T {Three single-phase toggle flops divide RCLK by 8 into WCLK, which the logic counts against REF.} 400 -150 0 0 0.2 0.2 {}
T {EN low holds every flop with its output low.} 400 -125 0 0 0.2 0.2 {}
T {Cw_*: wire load \{cw\} on every net but the supplies} 400 -100 0 0 0.2 0.2 {}
C {iopin.sym} 40 -60 0 0 {name=p1 lab=VDD}
N 40 -60 80 -60 {lab=VDD}
C {iopin.sym} 160 -60 0 0 {name=p2 lab=VSS}
N 160 -60 200 -60 {lab=VSS}
C {ipin.sym} 280 -60 0 0 {name=p3 lab=EN}
N 280 -60 320 -60 {lab=EN}
C {ipin.sym} 400 -60 0 0 {name=p4 lab=RCLK}
N 400 -60 440 -60 {lab=RCLK}
C {opin.sym} 520 -60 0 0 {name=p5 lab=WCLK}
N 520 -60 560 -60 {lab=WCLK}
C {devices/pmos_lvt.sym} 100 100 0 0 {name=NP1T0 l=20n nfin=4}
N 120 70 160 70 {lab=A0}
C {lab_pin.sym} 160 70 0 0 {name=l1 sig_type=std_logic lab=A0}
N 80 100 40 100 {lab=QB0}
C {lab_pin.sym} 40 100 0 1 {name=l2 sig_type=std_logic lab=QB0}
N 120 130 160 130 {lab=VDD}
C {lab_pin.sym} 160 130 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 120 100 160 100 {lab=VDD}
C {lab_pin.sym} 160 100 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {divide by 2, D = QB; 4 fins, the first flop toggles at the ring rate} 130 140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 360 100 0 0 {name=NP2T0 l=20n nfin=4}
N 380 70 420 70 {lab=B0}
C {lab_pin.sym} 420 70 0 0 {name=l5 sig_type=std_logic lab=B0}
N 340 100 300 100 {lab=RCLK}
C {lab_pin.sym} 300 100 0 1 {name=l6 sig_type=std_logic lab=RCLK}
N 380 130 420 130 {lab=A0}
C {lab_pin.sym} 420 130 0 0 {name=l7 sig_type=std_logic lab=A0}
N 380 100 420 100 {lab=VDD}
C {lab_pin.sym} 420 100 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/nmos_lvt.sym} 620 100 0 0 {name=NN1T0 l=20n nfin=4}
N 640 70 680 70 {lab=B0}
C {lab_pin.sym} 680 70 0 0 {name=l9 sig_type=std_logic lab=B0}
N 600 100 560 100 {lab=QB0}
C {lab_pin.sym} 560 100 0 1 {name=l10 sig_type=std_logic lab=QB0}
N 640 130 680 130 {lab=VSS}
C {lab_pin.sym} 680 130 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 640 100 680 100 {lab=VSS}
C {lab_pin.sym} 680 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/pmos_lvt.sym} 880 100 0 0 {name=NP3T0 l=20n nfin=4}
N 900 70 940 70 {lab=Y0}
C {lab_pin.sym} 940 70 0 0 {name=l13 sig_type=std_logic lab=Y0}
N 860 100 820 100 {lab=RCLK}
C {lab_pin.sym} 820 100 0 1 {name=l14 sig_type=std_logic lab=RCLK}
N 900 130 940 130 {lab=VDD}
C {lab_pin.sym} 940 130 0 0 {name=l15 sig_type=std_logic lab=VDD}
N 900 100 940 100 {lab=VDD}
C {lab_pin.sym} 940 100 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/nmos_lvt.sym} 1140 100 0 0 {name=NN2T0 l=20n nfin=4}
N 1160 70 1200 70 {lab=Y0}
C {lab_pin.sym} 1200 70 0 0 {name=l17 sig_type=std_logic lab=Y0}
N 1120 100 1080 100 {lab=B0}
C {lab_pin.sym} 1080 100 0 1 {name=l18 sig_type=std_logic lab=B0}
N 1160 130 1200 130 {lab=Z0}
C {lab_pin.sym} 1200 130 0 0 {name=l19 sig_type=std_logic lab=Z0}
N 1160 100 1200 100 {lab=VSS}
C {lab_pin.sym} 1200 100 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/nmos_lvt.sym} 1400 100 0 0 {name=NN3T0 l=20n nfin=4}
N 1420 70 1460 70 {lab=Z0}
C {lab_pin.sym} 1460 70 0 0 {name=l21 sig_type=std_logic lab=Z0}
N 1380 100 1340 100 {lab=RCLK}
C {lab_pin.sym} 1340 100 0 1 {name=l22 sig_type=std_logic lab=RCLK}
N 1420 130 1460 130 {lab=VSS}
C {lab_pin.sym} 1460 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 1420 100 1460 100 {lab=VSS}
C {lab_pin.sym} 1460 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/pmos_lvt.sym} 1660 100 0 0 {name=NP4T0 l=20n nfin=4}
N 1680 70 1720 70 {lab=QB0}
C {lab_pin.sym} 1720 70 0 0 {name=l25 sig_type=std_logic lab=QB0}
N 1640 100 1600 100 {lab=Y0}
C {lab_pin.sym} 1600 100 0 1 {name=l26 sig_type=std_logic lab=Y0}
N 1680 130 1720 130 {lab=VDD}
C {lab_pin.sym} 1720 130 0 0 {name=l27 sig_type=std_logic lab=VDD}
N 1680 100 1720 100 {lab=VDD}
C {lab_pin.sym} 1720 100 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {devices/nmos_lvt.sym} 1920 100 0 0 {name=NN4T0 l=20n nfin=4}
N 1940 70 1980 70 {lab=QB0}
C {lab_pin.sym} 1980 70 0 0 {name=l29 sig_type=std_logic lab=QB0}
N 1900 100 1860 100 {lab=RCLK}
C {lab_pin.sym} 1860 100 0 1 {name=l30 sig_type=std_logic lab=RCLK}
N 1940 130 1980 130 {lab=V0}
C {lab_pin.sym} 1980 130 0 0 {name=l31 sig_type=std_logic lab=V0}
N 1940 100 1980 100 {lab=VSS}
C {lab_pin.sym} 1980 100 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/nmos_lvt.sym} 100 300 0 0 {name=NN5T0 l=20n nfin=4}
N 120 270 160 270 {lab=V0}
C {lab_pin.sym} 160 270 0 0 {name=l33 sig_type=std_logic lab=V0}
N 80 300 40 300 {lab=Y0}
C {lab_pin.sym} 40 300 0 1 {name=l34 sig_type=std_logic lab=Y0}
N 120 330 160 330 {lab=VSS}
C {lab_pin.sym} 160 330 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 120 300 160 300 {lab=VSS}
C {lab_pin.sym} 160 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/pmos_lvt.sym} 360 300 0 0 {name=NP5T0 l=20n nfin=4}
N 380 270 420 270 {lab=CK1}
C {lab_pin.sym} 420 270 0 0 {name=l37 sig_type=std_logic lab=CK1}
N 340 300 300 300 {lab=QB0}
C {lab_pin.sym} 300 300 0 1 {name=l38 sig_type=std_logic lab=QB0}
N 380 330 420 330 {lab=VDD}
C {lab_pin.sym} 420 330 0 0 {name=l39 sig_type=std_logic lab=VDD}
N 380 300 420 300 {lab=VDD}
C {lab_pin.sym} 420 300 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/nmos_lvt.sym} 620 300 0 0 {name=NN6T0 l=20n nfin=4}
N 640 270 680 270 {lab=CK1}
C {lab_pin.sym} 680 270 0 0 {name=l41 sig_type=std_logic lab=CK1}
N 600 300 560 300 {lab=QB0}
C {lab_pin.sym} 560 300 0 1 {name=l42 sig_type=std_logic lab=QB0}
N 640 330 680 330 {lab=VSS}
C {lab_pin.sym} 680 330 0 0 {name=l43 sig_type=std_logic lab=VSS}
N 640 300 680 300 {lab=VSS}
C {lab_pin.sym} 680 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/nmos_lvt.sym} 880 300 0 0 {name=NNRT0 l=20n nfin=8}
N 900 270 940 270 {lab=Y0}
C {lab_pin.sym} 940 270 0 0 {name=l45 sig_type=std_logic lab=Y0}
N 860 300 820 300 {lab=ENB}
C {lab_pin.sym} 820 300 0 1 {name=l46 sig_type=std_logic lab=ENB}
N 900 330 940 330 {lab=VSS}
C {lab_pin.sym} 940 330 0 0 {name=l47 sig_type=std_logic lab=VSS}
N 900 300 940 300 {lab=VSS}
C {lab_pin.sym} 940 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {EN low holds Y low: QB high, output low; twice the fins to win over the precharge} 910 340 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1140 300 0 0 {name=NP1T1 l=20n nfin=2}
N 1160 270 1200 270 {lab=A1}
C {lab_pin.sym} 1200 270 0 0 {name=l49 sig_type=std_logic lab=A1}
N 1120 300 1080 300 {lab=QB1}
C {lab_pin.sym} 1080 300 0 1 {name=l50 sig_type=std_logic lab=QB1}
N 1160 330 1200 330 {lab=VDD}
C {lab_pin.sym} 1200 330 0 0 {name=l51 sig_type=std_logic lab=VDD}
N 1160 300 1200 300 {lab=VDD}
C {lab_pin.sym} 1200 300 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {divide by 2, D = QB; 2 fins at half the rate before} 1170 340 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1400 300 0 0 {name=NP2T1 l=20n nfin=2}
N 1420 270 1460 270 {lab=B1}
C {lab_pin.sym} 1460 270 0 0 {name=l53 sig_type=std_logic lab=B1}
N 1380 300 1340 300 {lab=CK1}
C {lab_pin.sym} 1340 300 0 1 {name=l54 sig_type=std_logic lab=CK1}
N 1420 330 1460 330 {lab=A1}
C {lab_pin.sym} 1460 330 0 0 {name=l55 sig_type=std_logic lab=A1}
N 1420 300 1460 300 {lab=VDD}
C {lab_pin.sym} 1460 300 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {devices/nmos_lvt.sym} 1660 300 0 0 {name=NN1T1 l=20n nfin=2}
N 1680 270 1720 270 {lab=B1}
C {lab_pin.sym} 1720 270 0 0 {name=l57 sig_type=std_logic lab=B1}
N 1640 300 1600 300 {lab=QB1}
C {lab_pin.sym} 1600 300 0 1 {name=l58 sig_type=std_logic lab=QB1}
N 1680 330 1720 330 {lab=VSS}
C {lab_pin.sym} 1720 330 0 0 {name=l59 sig_type=std_logic lab=VSS}
N 1680 300 1720 300 {lab=VSS}
C {lab_pin.sym} 1720 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/pmos_lvt.sym} 1920 300 0 0 {name=NP3T1 l=20n nfin=2}
N 1940 270 1980 270 {lab=Y1}
C {lab_pin.sym} 1980 270 0 0 {name=l61 sig_type=std_logic lab=Y1}
N 1900 300 1860 300 {lab=CK1}
C {lab_pin.sym} 1860 300 0 1 {name=l62 sig_type=std_logic lab=CK1}
N 1940 330 1980 330 {lab=VDD}
C {lab_pin.sym} 1980 330 0 0 {name=l63 sig_type=std_logic lab=VDD}
N 1940 300 1980 300 {lab=VDD}
C {lab_pin.sym} 1980 300 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {devices/nmos_lvt.sym} 100 500 0 0 {name=NN2T1 l=20n nfin=2}
N 120 470 160 470 {lab=Y1}
C {lab_pin.sym} 160 470 0 0 {name=l65 sig_type=std_logic lab=Y1}
N 80 500 40 500 {lab=B1}
C {lab_pin.sym} 40 500 0 1 {name=l66 sig_type=std_logic lab=B1}
N 120 530 160 530 {lab=Z1}
C {lab_pin.sym} 160 530 0 0 {name=l67 sig_type=std_logic lab=Z1}
N 120 500 160 500 {lab=VSS}
C {lab_pin.sym} 160 500 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/nmos_lvt.sym} 360 500 0 0 {name=NN3T1 l=20n nfin=2}
N 380 470 420 470 {lab=Z1}
C {lab_pin.sym} 420 470 0 0 {name=l69 sig_type=std_logic lab=Z1}
N 340 500 300 500 {lab=CK1}
C {lab_pin.sym} 300 500 0 1 {name=l70 sig_type=std_logic lab=CK1}
N 380 530 420 530 {lab=VSS}
C {lab_pin.sym} 420 530 0 0 {name=l71 sig_type=std_logic lab=VSS}
N 380 500 420 500 {lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {devices/pmos_lvt.sym} 620 500 0 0 {name=NP4T1 l=20n nfin=2}
N 640 470 680 470 {lab=QB1}
C {lab_pin.sym} 680 470 0 0 {name=l73 sig_type=std_logic lab=QB1}
N 600 500 560 500 {lab=Y1}
C {lab_pin.sym} 560 500 0 1 {name=l74 sig_type=std_logic lab=Y1}
N 640 530 680 530 {lab=VDD}
C {lab_pin.sym} 680 530 0 0 {name=l75 sig_type=std_logic lab=VDD}
N 640 500 680 500 {lab=VDD}
C {lab_pin.sym} 680 500 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {devices/nmos_lvt.sym} 880 500 0 0 {name=NN4T1 l=20n nfin=2}
N 900 470 940 470 {lab=QB1}
C {lab_pin.sym} 940 470 0 0 {name=l77 sig_type=std_logic lab=QB1}
N 860 500 820 500 {lab=CK1}
C {lab_pin.sym} 820 500 0 1 {name=l78 sig_type=std_logic lab=CK1}
N 900 530 940 530 {lab=V1}
C {lab_pin.sym} 940 530 0 0 {name=l79 sig_type=std_logic lab=V1}
N 900 500 940 500 {lab=VSS}
C {lab_pin.sym} 940 500 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/nmos_lvt.sym} 1140 500 0 0 {name=NN5T1 l=20n nfin=2}
N 1160 470 1200 470 {lab=V1}
C {lab_pin.sym} 1200 470 0 0 {name=l81 sig_type=std_logic lab=V1}
N 1120 500 1080 500 {lab=Y1}
C {lab_pin.sym} 1080 500 0 1 {name=l82 sig_type=std_logic lab=Y1}
N 1160 530 1200 530 {lab=VSS}
C {lab_pin.sym} 1200 530 0 0 {name=l83 sig_type=std_logic lab=VSS}
N 1160 500 1200 500 {lab=VSS}
C {lab_pin.sym} 1200 500 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {devices/pmos_lvt.sym} 1400 500 0 0 {name=NP5T1 l=20n nfin=2}
N 1420 470 1460 470 {lab=CK2}
C {lab_pin.sym} 1460 470 0 0 {name=l85 sig_type=std_logic lab=CK2}
N 1380 500 1340 500 {lab=QB1}
C {lab_pin.sym} 1340 500 0 1 {name=l86 sig_type=std_logic lab=QB1}
N 1420 530 1460 530 {lab=VDD}
C {lab_pin.sym} 1460 530 0 0 {name=l87 sig_type=std_logic lab=VDD}
N 1420 500 1460 500 {lab=VDD}
C {lab_pin.sym} 1460 500 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {devices/nmos_lvt.sym} 1660 500 0 0 {name=NN6T1 l=20n nfin=2}
N 1680 470 1720 470 {lab=CK2}
C {lab_pin.sym} 1720 470 0 0 {name=l89 sig_type=std_logic lab=CK2}
N 1640 500 1600 500 {lab=QB1}
C {lab_pin.sym} 1600 500 0 1 {name=l90 sig_type=std_logic lab=QB1}
N 1680 530 1720 530 {lab=VSS}
C {lab_pin.sym} 1720 530 0 0 {name=l91 sig_type=std_logic lab=VSS}
N 1680 500 1720 500 {lab=VSS}
C {lab_pin.sym} 1720 500 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/nmos_lvt.sym} 1920 500 0 0 {name=NNRT1 l=20n nfin=4}
N 1940 470 1980 470 {lab=Y1}
C {lab_pin.sym} 1980 470 0 0 {name=l93 sig_type=std_logic lab=Y1}
N 1900 500 1860 500 {lab=ENB}
C {lab_pin.sym} 1860 500 0 1 {name=l94 sig_type=std_logic lab=ENB}
N 1940 530 1980 530 {lab=VSS}
C {lab_pin.sym} 1980 530 0 0 {name=l95 sig_type=std_logic lab=VSS}
N 1940 500 1980 500 {lab=VSS}
C {lab_pin.sym} 1980 500 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {EN low holds Y low: QB high, output low; twice the fins to win over the precharge} 1950 540 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 100 700 0 0 {name=NP1T2 l=20n nfin=2}
N 120 670 160 670 {lab=A2}
C {lab_pin.sym} 160 670 0 0 {name=l97 sig_type=std_logic lab=A2}
N 80 700 40 700 {lab=QB2}
C {lab_pin.sym} 40 700 0 1 {name=l98 sig_type=std_logic lab=QB2}
N 120 730 160 730 {lab=VDD}
C {lab_pin.sym} 160 730 0 0 {name=l99 sig_type=std_logic lab=VDD}
N 120 700 160 700 {lab=VDD}
C {lab_pin.sym} 160 700 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {divide by 2, D = QB; 2 fins at half the rate before} 130 740 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 360 700 0 0 {name=NP2T2 l=20n nfin=2}
N 380 670 420 670 {lab=B2}
C {lab_pin.sym} 420 670 0 0 {name=l101 sig_type=std_logic lab=B2}
N 340 700 300 700 {lab=CK2}
C {lab_pin.sym} 300 700 0 1 {name=l102 sig_type=std_logic lab=CK2}
N 380 730 420 730 {lab=A2}
C {lab_pin.sym} 420 730 0 0 {name=l103 sig_type=std_logic lab=A2}
N 380 700 420 700 {lab=VDD}
C {lab_pin.sym} 420 700 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {devices/nmos_lvt.sym} 620 700 0 0 {name=NN1T2 l=20n nfin=2}
N 640 670 680 670 {lab=B2}
C {lab_pin.sym} 680 670 0 0 {name=l105 sig_type=std_logic lab=B2}
N 600 700 560 700 {lab=QB2}
C {lab_pin.sym} 560 700 0 1 {name=l106 sig_type=std_logic lab=QB2}
N 640 730 680 730 {lab=VSS}
C {lab_pin.sym} 680 730 0 0 {name=l107 sig_type=std_logic lab=VSS}
N 640 700 680 700 {lab=VSS}
C {lab_pin.sym} 680 700 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {devices/pmos_lvt.sym} 880 700 0 0 {name=NP3T2 l=20n nfin=2}
N 900 670 940 670 {lab=Y2}
C {lab_pin.sym} 940 670 0 0 {name=l109 sig_type=std_logic lab=Y2}
N 860 700 820 700 {lab=CK2}
C {lab_pin.sym} 820 700 0 1 {name=l110 sig_type=std_logic lab=CK2}
N 900 730 940 730 {lab=VDD}
C {lab_pin.sym} 940 730 0 0 {name=l111 sig_type=std_logic lab=VDD}
N 900 700 940 700 {lab=VDD}
C {lab_pin.sym} 940 700 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {devices/nmos_lvt.sym} 1140 700 0 0 {name=NN2T2 l=20n nfin=2}
N 1160 670 1200 670 {lab=Y2}
C {lab_pin.sym} 1200 670 0 0 {name=l113 sig_type=std_logic lab=Y2}
N 1120 700 1080 700 {lab=B2}
C {lab_pin.sym} 1080 700 0 1 {name=l114 sig_type=std_logic lab=B2}
N 1160 730 1200 730 {lab=Z2}
C {lab_pin.sym} 1200 730 0 0 {name=l115 sig_type=std_logic lab=Z2}
N 1160 700 1200 700 {lab=VSS}
C {lab_pin.sym} 1200 700 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {devices/nmos_lvt.sym} 1400 700 0 0 {name=NN3T2 l=20n nfin=2}
N 1420 670 1460 670 {lab=Z2}
C {lab_pin.sym} 1460 670 0 0 {name=l117 sig_type=std_logic lab=Z2}
N 1380 700 1340 700 {lab=CK2}
C {lab_pin.sym} 1340 700 0 1 {name=l118 sig_type=std_logic lab=CK2}
N 1420 730 1460 730 {lab=VSS}
C {lab_pin.sym} 1460 730 0 0 {name=l119 sig_type=std_logic lab=VSS}
N 1420 700 1460 700 {lab=VSS}
C {lab_pin.sym} 1460 700 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {devices/pmos_lvt.sym} 1660 700 0 0 {name=NP4T2 l=20n nfin=2}
N 1680 670 1720 670 {lab=QB2}
C {lab_pin.sym} 1720 670 0 0 {name=l121 sig_type=std_logic lab=QB2}
N 1640 700 1600 700 {lab=Y2}
C {lab_pin.sym} 1600 700 0 1 {name=l122 sig_type=std_logic lab=Y2}
N 1680 730 1720 730 {lab=VDD}
C {lab_pin.sym} 1720 730 0 0 {name=l123 sig_type=std_logic lab=VDD}
N 1680 700 1720 700 {lab=VDD}
C {lab_pin.sym} 1720 700 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {devices/nmos_lvt.sym} 1920 700 0 0 {name=NN4T2 l=20n nfin=2}
N 1940 670 1980 670 {lab=QB2}
C {lab_pin.sym} 1980 670 0 0 {name=l125 sig_type=std_logic lab=QB2}
N 1900 700 1860 700 {lab=CK2}
C {lab_pin.sym} 1860 700 0 1 {name=l126 sig_type=std_logic lab=CK2}
N 1940 730 1980 730 {lab=V2}
C {lab_pin.sym} 1980 730 0 0 {name=l127 sig_type=std_logic lab=V2}
N 1940 700 1980 700 {lab=VSS}
C {lab_pin.sym} 1980 700 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {devices/nmos_lvt.sym} 100 900 0 0 {name=NN5T2 l=20n nfin=2}
N 120 870 160 870 {lab=V2}
C {lab_pin.sym} 160 870 0 0 {name=l129 sig_type=std_logic lab=V2}
N 80 900 40 900 {lab=Y2}
C {lab_pin.sym} 40 900 0 1 {name=l130 sig_type=std_logic lab=Y2}
N 120 930 160 930 {lab=VSS}
C {lab_pin.sym} 160 930 0 0 {name=l131 sig_type=std_logic lab=VSS}
N 120 900 160 900 {lab=VSS}
C {lab_pin.sym} 160 900 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {devices/pmos_lvt.sym} 360 900 0 0 {name=NP5T2 l=20n nfin=2}
N 380 870 420 870 {lab=WCLK}
C {lab_pin.sym} 420 870 0 0 {name=l133 sig_type=std_logic lab=WCLK}
N 340 900 300 900 {lab=QB2}
C {lab_pin.sym} 300 900 0 1 {name=l134 sig_type=std_logic lab=QB2}
N 380 930 420 930 {lab=VDD}
C {lab_pin.sym} 420 930 0 0 {name=l135 sig_type=std_logic lab=VDD}
N 380 900 420 900 {lab=VDD}
C {lab_pin.sym} 420 900 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {devices/nmos_lvt.sym} 620 900 0 0 {name=NN6T2 l=20n nfin=2}
N 640 870 680 870 {lab=WCLK}
C {lab_pin.sym} 680 870 0 0 {name=l137 sig_type=std_logic lab=WCLK}
N 600 900 560 900 {lab=QB2}
C {lab_pin.sym} 560 900 0 1 {name=l138 sig_type=std_logic lab=QB2}
N 640 930 680 930 {lab=VSS}
C {lab_pin.sym} 680 930 0 0 {name=l139 sig_type=std_logic lab=VSS}
N 640 900 680 900 {lab=VSS}
C {lab_pin.sym} 680 900 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {devices/nmos_lvt.sym} 880 900 0 0 {name=NNRT2 l=20n nfin=4}
N 900 870 940 870 {lab=Y2}
C {lab_pin.sym} 940 870 0 0 {name=l141 sig_type=std_logic lab=Y2}
N 860 900 820 900 {lab=ENB}
C {lab_pin.sym} 820 900 0 1 {name=l142 sig_type=std_logic lab=ENB}
N 900 930 940 930 {lab=VSS}
C {lab_pin.sym} 940 930 0 0 {name=l143 sig_type=std_logic lab=VSS}
N 900 900 940 900 {lab=VSS}
C {lab_pin.sym} 940 900 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {EN low holds Y low: QB high, output low; twice the fins to win over the precharge} 910 940 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1140 900 0 0 {name=NPI l=20n nfin=1}
N 1160 870 1200 870 {lab=ENB}
C {lab_pin.sym} 1200 870 0 0 {name=l145 sig_type=std_logic lab=ENB}
N 1120 900 1080 900 {lab=EN}
C {lab_pin.sym} 1080 900 0 1 {name=l146 sig_type=std_logic lab=EN}
N 1160 930 1200 930 {lab=VDD}
C {lab_pin.sym} 1200 930 0 0 {name=l147 sig_type=std_logic lab=VDD}
N 1160 900 1200 900 {lab=VDD}
C {lab_pin.sym} 1200 900 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {EN inverter} 1170 940 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1400 900 0 0 {name=NNI l=20n nfin=1}
N 1420 870 1460 870 {lab=ENB}
C {lab_pin.sym} 1460 870 0 0 {name=l149 sig_type=std_logic lab=ENB}
N 1380 900 1340 900 {lab=EN}
C {lab_pin.sym} 1340 900 0 1 {name=l150 sig_type=std_logic lab=EN}
N 1420 930 1460 930 {lab=VSS}
C {lab_pin.sym} 1460 930 0 0 {name=l151 sig_type=std_logic lab=VSS}
N 1420 900 1460 900 {lab=VSS}
C {lab_pin.sym} 1460 900 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {EN inverter} 1430 940 0 0 0.15 0.15 {}
C {capa.sym} 1660 900 0 0 {name=Cw_A0 m=1 value=\{cw\}}
N 1660 870 1660 850 {lab=A0}
C {lab_pin.sym} 1660 850 0 0 {name=l153 sig_type=std_logic lab=A0}
N 1660 930 1660 950 {lab=VSS}
C {lab_pin.sym} 1660 950 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 900 0 0 {name=Cw_A1 m=1 value=\{cw\}}
N 1920 870 1920 850 {lab=A1}
C {lab_pin.sym} 1920 850 0 0 {name=l155 sig_type=std_logic lab=A1}
N 1920 930 1920 950 {lab=VSS}
C {lab_pin.sym} 1920 950 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {capa.sym} 100 1100 0 0 {name=Cw_A2 m=1 value=\{cw\}}
N 100 1070 100 1050 {lab=A2}
C {lab_pin.sym} 100 1050 0 0 {name=l157 sig_type=std_logic lab=A2}
N 100 1130 100 1150 {lab=VSS}
C {lab_pin.sym} 100 1150 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {capa.sym} 360 1100 0 0 {name=Cw_B0 m=1 value=\{cw\}}
N 360 1070 360 1050 {lab=B0}
C {lab_pin.sym} 360 1050 0 0 {name=l159 sig_type=std_logic lab=B0}
N 360 1130 360 1150 {lab=VSS}
C {lab_pin.sym} 360 1150 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {capa.sym} 620 1100 0 0 {name=Cw_B1 m=1 value=\{cw\}}
N 620 1070 620 1050 {lab=B1}
C {lab_pin.sym} 620 1050 0 0 {name=l161 sig_type=std_logic lab=B1}
N 620 1130 620 1150 {lab=VSS}
C {lab_pin.sym} 620 1150 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {capa.sym} 880 1100 0 0 {name=Cw_B2 m=1 value=\{cw\}}
N 880 1070 880 1050 {lab=B2}
C {lab_pin.sym} 880 1050 0 0 {name=l163 sig_type=std_logic lab=B2}
N 880 1130 880 1150 {lab=VSS}
C {lab_pin.sym} 880 1150 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 1100 0 0 {name=Cw_CK1 m=1 value=\{cw\}}
N 1140 1070 1140 1050 {lab=CK1}
C {lab_pin.sym} 1140 1050 0 0 {name=l165 sig_type=std_logic lab=CK1}
N 1140 1130 1140 1150 {lab=VSS}
C {lab_pin.sym} 1140 1150 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 1100 0 0 {name=Cw_CK2 m=1 value=\{cw\}}
N 1400 1070 1400 1050 {lab=CK2}
C {lab_pin.sym} 1400 1050 0 0 {name=l167 sig_type=std_logic lab=CK2}
N 1400 1130 1400 1150 {lab=VSS}
C {lab_pin.sym} 1400 1150 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {capa.sym} 1660 1100 0 0 {name=Cw_ENB m=1 value=\{cw\}}
N 1660 1070 1660 1050 {lab=ENB}
C {lab_pin.sym} 1660 1050 0 0 {name=l169 sig_type=std_logic lab=ENB}
N 1660 1130 1660 1150 {lab=VSS}
C {lab_pin.sym} 1660 1150 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 1100 0 0 {name=Cw_QB0 m=1 value=\{cw\}}
N 1920 1070 1920 1050 {lab=QB0}
C {lab_pin.sym} 1920 1050 0 0 {name=l171 sig_type=std_logic lab=QB0}
N 1920 1130 1920 1150 {lab=VSS}
C {lab_pin.sym} 1920 1150 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {capa.sym} 100 1300 0 0 {name=Cw_QB1 m=1 value=\{cw\}}
N 100 1270 100 1250 {lab=QB1}
C {lab_pin.sym} 100 1250 0 0 {name=l173 sig_type=std_logic lab=QB1}
N 100 1330 100 1350 {lab=VSS}
C {lab_pin.sym} 100 1350 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {capa.sym} 360 1300 0 0 {name=Cw_QB2 m=1 value=\{cw\}}
N 360 1270 360 1250 {lab=QB2}
C {lab_pin.sym} 360 1250 0 0 {name=l175 sig_type=std_logic lab=QB2}
N 360 1330 360 1350 {lab=VSS}
C {lab_pin.sym} 360 1350 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {capa.sym} 620 1300 0 0 {name=Cw_V0 m=1 value=\{cw\}}
N 620 1270 620 1250 {lab=V0}
C {lab_pin.sym} 620 1250 0 0 {name=l177 sig_type=std_logic lab=V0}
N 620 1330 620 1350 {lab=VSS}
C {lab_pin.sym} 620 1350 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {capa.sym} 880 1300 0 0 {name=Cw_V1 m=1 value=\{cw\}}
N 880 1270 880 1250 {lab=V1}
C {lab_pin.sym} 880 1250 0 0 {name=l179 sig_type=std_logic lab=V1}
N 880 1330 880 1350 {lab=VSS}
C {lab_pin.sym} 880 1350 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 1300 0 0 {name=Cw_V2 m=1 value=\{cw\}}
N 1140 1270 1140 1250 {lab=V2}
C {lab_pin.sym} 1140 1250 0 0 {name=l181 sig_type=std_logic lab=V2}
N 1140 1330 1140 1350 {lab=VSS}
C {lab_pin.sym} 1140 1350 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 1300 0 0 {name=Cw_Y0 m=1 value=\{cw\}}
N 1400 1270 1400 1250 {lab=Y0}
C {lab_pin.sym} 1400 1250 0 0 {name=l183 sig_type=std_logic lab=Y0}
N 1400 1330 1400 1350 {lab=VSS}
C {lab_pin.sym} 1400 1350 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {capa.sym} 1660 1300 0 0 {name=Cw_Y1 m=1 value=\{cw\}}
N 1660 1270 1660 1250 {lab=Y1}
C {lab_pin.sym} 1660 1250 0 0 {name=l185 sig_type=std_logic lab=Y1}
N 1660 1330 1660 1350 {lab=VSS}
C {lab_pin.sym} 1660 1350 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 1300 0 0 {name=Cw_Y2 m=1 value=\{cw\}}
N 1920 1270 1920 1250 {lab=Y2}
C {lab_pin.sym} 1920 1250 0 0 {name=l187 sig_type=std_logic lab=Y2}
N 1920 1330 1920 1350 {lab=VSS}
C {lab_pin.sym} 1920 1350 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {capa.sym} 100 1500 0 0 {name=Cw_Z0 m=1 value=\{cw\}}
N 100 1470 100 1450 {lab=Z0}
C {lab_pin.sym} 100 1450 0 0 {name=l189 sig_type=std_logic lab=Z0}
N 100 1530 100 1550 {lab=VSS}
C {lab_pin.sym} 100 1550 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {capa.sym} 360 1500 0 0 {name=Cw_Z1 m=1 value=\{cw\}}
N 360 1470 360 1450 {lab=Z1}
C {lab_pin.sym} 360 1450 0 0 {name=l191 sig_type=std_logic lab=Z1}
N 360 1530 360 1550 {lab=VSS}
C {lab_pin.sym} 360 1550 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {capa.sym} 620 1500 0 0 {name=Cw_Z2 m=1 value=\{cw\}}
N 620 1470 620 1450 {lab=Z2}
C {lab_pin.sym} 620 1450 0 0 {name=l193 sig_type=std_logic lab=Z2}
N 620 1530 620 1550 {lab=VSS}
C {lab_pin.sym} 620 1550 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {capa.sym} 880 1500 0 0 {name=Cw_EN m=1 value=\{cw\}}
N 880 1470 880 1450 {lab=EN}
C {lab_pin.sym} 880 1450 0 0 {name=l195 sig_type=std_logic lab=EN}
N 880 1530 880 1550 {lab=VSS}
C {lab_pin.sym} 880 1550 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 1500 0 0 {name=Cw_RCLK m=1 value=\{cw\}}
N 1140 1470 1140 1450 {lab=RCLK}
C {lab_pin.sym} 1140 1450 0 0 {name=l197 sig_type=std_logic lab=RCLK}
N 1140 1530 1140 1550 {lab=VSS}
C {lab_pin.sym} 1140 1550 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 1500 0 0 {name=Cw_WCLK m=1 value=\{cw\}}
N 1400 1470 1400 1450 {lab=WCLK}
C {lab_pin.sym} 1400 1450 0 0 {name=l199 sig_type=std_logic lab=WCLK}
N 1400 1530 1400 1550 {lab=VSS}
C {lab_pin.sym} 1400 1550 0 0 {name=l200 sig_type=std_logic lab=VSS}
