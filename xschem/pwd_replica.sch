v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pwd_replica} 0 -140 0 0 0.4 0.4 {}
T {Four copies of pwd's trimmed stage and the inverter after it, in a ring closed by a NAND with EN; more trim load is a slower ring.} 400 -150 0 0 0.2 0.2 {}
T {Each copy carries four times pwd's trim load, so the trim's share of the ring period is close to its share of the window.} 400 -125 0 0 0.2 0.2 {}
T {EN low stops the ring with R0 high. RCLK feeds replica_div.} 400 -100 0 0 0.2 0.2 {}
T {Cw_*: wire load \{cw\} on every net but the supplies} 400 -75 0 0 0.2 0.2 {}
C {iopin.sym} 40 -60 0 0 {name=p1 lab=VDD}
N 40 -60 80 -60 {lab=VDD}
C {iopin.sym} 160 -60 0 0 {name=p2 lab=VSS}
N 160 -60 200 -60 {lab=VSS}
C {ipin.sym} 280 -60 0 0 {name=p3 lab=EN}
N 280 -60 320 -60 {lab=EN}
C {ipin.sym} 400 -60 0 0 {name=p4 lab=W0}
N 400 -60 440 -60 {lab=W0}
C {ipin.sym} 520 -60 0 0 {name=p5 lab=W1}
N 520 -60 560 -60 {lab=W1}
C {ipin.sym} 640 -60 0 0 {name=p6 lab=W2}
N 640 -60 680 -60 {lab=W2}
C {ipin.sym} 760 -60 0 0 {name=p7 lab=W3}
N 760 -60 800 -60 {lab=W3}
C {ipin.sym} 880 -60 0 0 {name=p8 lab=W4}
N 880 -60 920 -60 {lab=W4}
C {ipin.sym} 1000 -60 0 0 {name=p9 lab=W5}
N 1000 -60 1040 -60 {lab=W5}
C {opin.sym} 1120 -60 0 0 {name=p10 lab=RCLK}
N 1120 -60 1160 -60 {lab=RCLK}
C {devices/pmos_lvt.sym} 100 100 0 0 {name=NPEN l=20n nfin=16}
N 120 70 160 70 {lab=R0}
C {lab_pin.sym} 160 70 0 0 {name=l1 sig_type=std_logic lab=R0}
N 80 100 40 100 {lab=EN}
C {lab_pin.sym} 40 100 0 1 {name=l2 sig_type=std_logic lab=EN}
N 120 130 160 130 {lab=VDD}
C {lab_pin.sym} 160 130 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 120 100 160 100 {lab=VDD}
C {lab_pin.sym} 160 100 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {EN low stops the ring with R0 high} 130 140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 360 100 0 0 {name=NPR0 l=20n nfin=16}
N 380 70 420 70 {lab=R0}
C {lab_pin.sym} 420 70 0 0 {name=l5 sig_type=std_logic lab=R0}
N 340 100 300 100 {lab=S3}
C {lab_pin.sym} 300 100 0 1 {name=l6 sig_type=std_logic lab=S3}
N 380 130 420 130 {lab=VDD}
C {lab_pin.sym} 420 130 0 0 {name=l7 sig_type=std_logic lab=VDD}
N 380 100 420 100 {lab=VDD}
C {lab_pin.sym} 420 100 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {sharp edge into the first trimmed stage} 390 140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 620 100 0 0 {name=NNR0 l=20n nfin=32}
N 640 70 680 70 {lab=R0}
C {lab_pin.sym} 680 70 0 0 {name=l9 sig_type=std_logic lab=R0}
N 600 100 560 100 {lab=S3}
C {lab_pin.sym} 560 100 0 1 {name=l10 sig_type=std_logic lab=S3}
N 640 130 680 130 {lab=X0}
C {lab_pin.sym} 680 130 0 0 {name=l11 sig_type=std_logic lab=X0}
N 640 100 680 100 {lab=VSS}
C {lab_pin.sym} 680 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {twice the fins, so the stack drives as one inverter} 650 140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 880 100 0 0 {name=NNEN l=20n nfin=32}
N 900 70 940 70 {lab=X0}
C {lab_pin.sym} 940 70 0 0 {name=l13 sig_type=std_logic lab=X0}
N 860 100 820 100 {lab=EN}
C {lab_pin.sym} 820 100 0 1 {name=l14 sig_type=std_logic lab=EN}
N 900 130 940 130 {lab=VSS}
C {lab_pin.sym} 940 130 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 900 100 940 100 {lab=VSS}
C {lab_pin.sym} 940 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {enable, in the stack} 910 140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1140 100 0 0 {name=NPM0 l=20n nfin=16}
N 1160 70 1200 70 {lab=M0}
C {lab_pin.sym} 1200 70 0 0 {name=l17 sig_type=std_logic lab=M0}
N 1120 100 1080 100 {lab=R0}
C {lab_pin.sym} 1080 100 0 1 {name=l18 sig_type=std_logic lab=R0}
N 1160 130 1200 130 {lab=VDD}
C {lab_pin.sym} 1200 130 0 0 {name=l19 sig_type=std_logic lab=VDD}
N 1160 100 1200 100 {lab=VDD}
C {lab_pin.sym} 1200 100 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {as pwd's trimmed stage, 16 fins} 1170 140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1400 100 0 0 {name=NNM0 l=20n nfin=16}
N 1420 70 1460 70 {lab=M0}
C {lab_pin.sym} 1460 70 0 0 {name=l21 sig_type=std_logic lab=M0}
N 1380 100 1340 100 {lab=R0}
C {lab_pin.sym} 1340 100 0 1 {name=l22 sig_type=std_logic lab=R0}
N 1420 130 1460 130 {lab=VSS}
C {lab_pin.sym} 1460 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 1420 100 1460 100 {lab=VSS}
C {lab_pin.sym} 1460 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {as pwd's trimmed stage, 16 fins} 1430 140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1660 100 0 0 {name=NW0M0 l=20n nfin=12}
N 1680 70 1720 70 {lab=C0M0}
C {lab_pin.sym} 1720 70 0 0 {name=l25 sig_type=std_logic lab=C0M0}
N 1640 100 1600 100 {lab=W0}
C {lab_pin.sym} 1600 100 0 1 {name=l26 sig_type=std_logic lab=W0}
N 1680 130 1720 130 {lab=VSS}
C {lab_pin.sym} 1720 130 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 1680 100 1720 100 {lab=VSS}
C {lab_pin.sym} 1720 100 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {4 times pwd's W0 switch} 1690 140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1920 100 0 0 {name=NW1M0 l=20n nfin=24}
N 1940 70 1980 70 {lab=C1M0}
C {lab_pin.sym} 1980 70 0 0 {name=l29 sig_type=std_logic lab=C1M0}
N 1900 100 1860 100 {lab=W1}
C {lab_pin.sym} 1860 100 0 1 {name=l30 sig_type=std_logic lab=W1}
N 1940 130 1980 130 {lab=VSS}
C {lab_pin.sym} 1980 130 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 1940 100 1980 100 {lab=VSS}
C {lab_pin.sym} 1980 100 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {4 times pwd's W1 switch} 1950 140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 100 300 0 0 {name=NW2M0 l=20n nfin=48}
N 120 270 160 270 {lab=C2M0}
C {lab_pin.sym} 160 270 0 0 {name=l33 sig_type=std_logic lab=C2M0}
N 80 300 40 300 {lab=W2}
C {lab_pin.sym} 40 300 0 1 {name=l34 sig_type=std_logic lab=W2}
N 120 330 160 330 {lab=VSS}
C {lab_pin.sym} 160 330 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 120 300 160 300 {lab=VSS}
C {lab_pin.sym} 160 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {4 times pwd's W2 switch} 130 340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 360 300 0 0 {name=NW3M0 l=20n nfin=96}
N 380 270 420 270 {lab=C3M0}
C {lab_pin.sym} 420 270 0 0 {name=l37 sig_type=std_logic lab=C3M0}
N 340 300 300 300 {lab=W3}
C {lab_pin.sym} 300 300 0 1 {name=l38 sig_type=std_logic lab=W3}
N 380 330 420 330 {lab=VSS}
C {lab_pin.sym} 420 330 0 0 {name=l39 sig_type=std_logic lab=VSS}
N 380 300 420 300 {lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {4 times pwd's W3 switch} 390 340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 620 300 0 0 {name=NW4M0 l=20n nfin=192}
N 640 270 680 270 {lab=C4M0}
C {lab_pin.sym} 680 270 0 0 {name=l41 sig_type=std_logic lab=C4M0}
N 600 300 560 300 {lab=W4}
C {lab_pin.sym} 560 300 0 1 {name=l42 sig_type=std_logic lab=W4}
N 640 330 680 330 {lab=VSS}
C {lab_pin.sym} 680 330 0 0 {name=l43 sig_type=std_logic lab=VSS}
N 640 300 680 300 {lab=VSS}
C {lab_pin.sym} 680 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {4 times pwd's W4 switch} 650 340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 880 300 0 0 {name=NW5M0 l=20n nfin=384}
N 900 270 940 270 {lab=C5M0}
C {lab_pin.sym} 940 270 0 0 {name=l45 sig_type=std_logic lab=C5M0}
N 860 300 820 300 {lab=W5}
C {lab_pin.sym} 820 300 0 1 {name=l46 sig_type=std_logic lab=W5}
N 900 330 940 330 {lab=VSS}
C {lab_pin.sym} 940 330 0 0 {name=l47 sig_type=std_logic lab=VSS}
N 900 300 940 300 {lab=VSS}
C {lab_pin.sym} 940 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {4 times pwd's W5 switch} 910 340 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1140 300 0 0 {name=NPS0 l=20n nfin=16}
N 1160 270 1200 270 {lab=S0}
C {lab_pin.sym} 1200 270 0 0 {name=l49 sig_type=std_logic lab=S0}
N 1120 300 1080 300 {lab=M0}
C {lab_pin.sym} 1080 300 0 1 {name=l50 sig_type=std_logic lab=M0}
N 1160 330 1200 330 {lab=VDD}
C {lab_pin.sym} 1200 330 0 0 {name=l51 sig_type=std_logic lab=VDD}
N 1160 300 1200 300 {lab=VDD}
C {lab_pin.sym} 1200 300 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {restores the edge, as pwd's second stage} 1170 340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1400 300 0 0 {name=NNS0 l=20n nfin=16}
N 1420 270 1460 270 {lab=S0}
C {lab_pin.sym} 1460 270 0 0 {name=l53 sig_type=std_logic lab=S0}
N 1380 300 1340 300 {lab=M0}
C {lab_pin.sym} 1340 300 0 1 {name=l54 sig_type=std_logic lab=M0}
N 1420 330 1460 330 {lab=VSS}
C {lab_pin.sym} 1460 330 0 0 {name=l55 sig_type=std_logic lab=VSS}
N 1420 300 1460 300 {lab=VSS}
C {lab_pin.sym} 1460 300 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {restores the edge, as pwd's second stage} 1430 340 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1660 300 0 0 {name=NPM1 l=20n nfin=16}
N 1680 270 1720 270 {lab=M1}
C {lab_pin.sym} 1720 270 0 0 {name=l57 sig_type=std_logic lab=M1}
N 1640 300 1600 300 {lab=S0}
C {lab_pin.sym} 1600 300 0 1 {name=l58 sig_type=std_logic lab=S0}
N 1680 330 1720 330 {lab=VDD}
C {lab_pin.sym} 1720 330 0 0 {name=l59 sig_type=std_logic lab=VDD}
N 1680 300 1720 300 {lab=VDD}
C {lab_pin.sym} 1720 300 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {as pwd's trimmed stage, 16 fins} 1690 340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1920 300 0 0 {name=NNM1 l=20n nfin=16}
N 1940 270 1980 270 {lab=M1}
C {lab_pin.sym} 1980 270 0 0 {name=l61 sig_type=std_logic lab=M1}
N 1900 300 1860 300 {lab=S0}
C {lab_pin.sym} 1860 300 0 1 {name=l62 sig_type=std_logic lab=S0}
N 1940 330 1980 330 {lab=VSS}
C {lab_pin.sym} 1980 330 0 0 {name=l63 sig_type=std_logic lab=VSS}
N 1940 300 1980 300 {lab=VSS}
C {lab_pin.sym} 1980 300 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {as pwd's trimmed stage, 16 fins} 1950 340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 100 500 0 0 {name=NW0M1 l=20n nfin=12}
N 120 470 160 470 {lab=C0M1}
C {lab_pin.sym} 160 470 0 0 {name=l65 sig_type=std_logic lab=C0M1}
N 80 500 40 500 {lab=W0}
C {lab_pin.sym} 40 500 0 1 {name=l66 sig_type=std_logic lab=W0}
N 120 530 160 530 {lab=VSS}
C {lab_pin.sym} 160 530 0 0 {name=l67 sig_type=std_logic lab=VSS}
N 120 500 160 500 {lab=VSS}
C {lab_pin.sym} 160 500 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {4 times pwd's W0 switch} 130 540 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 360 500 0 0 {name=NW1M1 l=20n nfin=24}
N 380 470 420 470 {lab=C1M1}
C {lab_pin.sym} 420 470 0 0 {name=l69 sig_type=std_logic lab=C1M1}
N 340 500 300 500 {lab=W1}
C {lab_pin.sym} 300 500 0 1 {name=l70 sig_type=std_logic lab=W1}
N 380 530 420 530 {lab=VSS}
C {lab_pin.sym} 420 530 0 0 {name=l71 sig_type=std_logic lab=VSS}
N 380 500 420 500 {lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {4 times pwd's W1 switch} 390 540 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 620 500 0 0 {name=NW2M1 l=20n nfin=48}
N 640 470 680 470 {lab=C2M1}
C {lab_pin.sym} 680 470 0 0 {name=l73 sig_type=std_logic lab=C2M1}
N 600 500 560 500 {lab=W2}
C {lab_pin.sym} 560 500 0 1 {name=l74 sig_type=std_logic lab=W2}
N 640 530 680 530 {lab=VSS}
C {lab_pin.sym} 680 530 0 0 {name=l75 sig_type=std_logic lab=VSS}
N 640 500 680 500 {lab=VSS}
C {lab_pin.sym} 680 500 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {4 times pwd's W2 switch} 650 540 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 880 500 0 0 {name=NW3M1 l=20n nfin=96}
N 900 470 940 470 {lab=C3M1}
C {lab_pin.sym} 940 470 0 0 {name=l77 sig_type=std_logic lab=C3M1}
N 860 500 820 500 {lab=W3}
C {lab_pin.sym} 820 500 0 1 {name=l78 sig_type=std_logic lab=W3}
N 900 530 940 530 {lab=VSS}
C {lab_pin.sym} 940 530 0 0 {name=l79 sig_type=std_logic lab=VSS}
N 900 500 940 500 {lab=VSS}
C {lab_pin.sym} 940 500 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {4 times pwd's W3 switch} 910 540 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1140 500 0 0 {name=NW4M1 l=20n nfin=192}
N 1160 470 1200 470 {lab=C4M1}
C {lab_pin.sym} 1200 470 0 0 {name=l81 sig_type=std_logic lab=C4M1}
N 1120 500 1080 500 {lab=W4}
C {lab_pin.sym} 1080 500 0 1 {name=l82 sig_type=std_logic lab=W4}
N 1160 530 1200 530 {lab=VSS}
C {lab_pin.sym} 1200 530 0 0 {name=l83 sig_type=std_logic lab=VSS}
N 1160 500 1200 500 {lab=VSS}
C {lab_pin.sym} 1200 500 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {4 times pwd's W4 switch} 1170 540 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1400 500 0 0 {name=NW5M1 l=20n nfin=384}
N 1420 470 1460 470 {lab=C5M1}
C {lab_pin.sym} 1460 470 0 0 {name=l85 sig_type=std_logic lab=C5M1}
N 1380 500 1340 500 {lab=W5}
C {lab_pin.sym} 1340 500 0 1 {name=l86 sig_type=std_logic lab=W5}
N 1420 530 1460 530 {lab=VSS}
C {lab_pin.sym} 1460 530 0 0 {name=l87 sig_type=std_logic lab=VSS}
N 1420 500 1460 500 {lab=VSS}
C {lab_pin.sym} 1460 500 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {4 times pwd's W5 switch} 1430 540 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1660 500 0 0 {name=NPS1 l=20n nfin=16}
N 1680 470 1720 470 {lab=S1}
C {lab_pin.sym} 1720 470 0 0 {name=l89 sig_type=std_logic lab=S1}
N 1640 500 1600 500 {lab=M1}
C {lab_pin.sym} 1600 500 0 1 {name=l90 sig_type=std_logic lab=M1}
N 1680 530 1720 530 {lab=VDD}
C {lab_pin.sym} 1720 530 0 0 {name=l91 sig_type=std_logic lab=VDD}
N 1680 500 1720 500 {lab=VDD}
C {lab_pin.sym} 1720 500 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {restores the edge, as pwd's second stage} 1690 540 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1920 500 0 0 {name=NNS1 l=20n nfin=16}
N 1940 470 1980 470 {lab=S1}
C {lab_pin.sym} 1980 470 0 0 {name=l93 sig_type=std_logic lab=S1}
N 1900 500 1860 500 {lab=M1}
C {lab_pin.sym} 1860 500 0 1 {name=l94 sig_type=std_logic lab=M1}
N 1940 530 1980 530 {lab=VSS}
C {lab_pin.sym} 1980 530 0 0 {name=l95 sig_type=std_logic lab=VSS}
N 1940 500 1980 500 {lab=VSS}
C {lab_pin.sym} 1980 500 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {restores the edge, as pwd's second stage} 1950 540 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 100 700 0 0 {name=NPM2 l=20n nfin=16}
N 120 670 160 670 {lab=M2}
C {lab_pin.sym} 160 670 0 0 {name=l97 sig_type=std_logic lab=M2}
N 80 700 40 700 {lab=S1}
C {lab_pin.sym} 40 700 0 1 {name=l98 sig_type=std_logic lab=S1}
N 120 730 160 730 {lab=VDD}
C {lab_pin.sym} 160 730 0 0 {name=l99 sig_type=std_logic lab=VDD}
N 120 700 160 700 {lab=VDD}
C {lab_pin.sym} 160 700 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {as pwd's trimmed stage, 16 fins} 130 740 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 360 700 0 0 {name=NNM2 l=20n nfin=16}
N 380 670 420 670 {lab=M2}
C {lab_pin.sym} 420 670 0 0 {name=l101 sig_type=std_logic lab=M2}
N 340 700 300 700 {lab=S1}
C {lab_pin.sym} 300 700 0 1 {name=l102 sig_type=std_logic lab=S1}
N 380 730 420 730 {lab=VSS}
C {lab_pin.sym} 420 730 0 0 {name=l103 sig_type=std_logic lab=VSS}
N 380 700 420 700 {lab=VSS}
C {lab_pin.sym} 420 700 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {as pwd's trimmed stage, 16 fins} 390 740 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 620 700 0 0 {name=NW0M2 l=20n nfin=12}
N 640 670 680 670 {lab=C0M2}
C {lab_pin.sym} 680 670 0 0 {name=l105 sig_type=std_logic lab=C0M2}
N 600 700 560 700 {lab=W0}
C {lab_pin.sym} 560 700 0 1 {name=l106 sig_type=std_logic lab=W0}
N 640 730 680 730 {lab=VSS}
C {lab_pin.sym} 680 730 0 0 {name=l107 sig_type=std_logic lab=VSS}
N 640 700 680 700 {lab=VSS}
C {lab_pin.sym} 680 700 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {4 times pwd's W0 switch} 650 740 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 880 700 0 0 {name=NW1M2 l=20n nfin=24}
N 900 670 940 670 {lab=C1M2}
C {lab_pin.sym} 940 670 0 0 {name=l109 sig_type=std_logic lab=C1M2}
N 860 700 820 700 {lab=W1}
C {lab_pin.sym} 820 700 0 1 {name=l110 sig_type=std_logic lab=W1}
N 900 730 940 730 {lab=VSS}
C {lab_pin.sym} 940 730 0 0 {name=l111 sig_type=std_logic lab=VSS}
N 900 700 940 700 {lab=VSS}
C {lab_pin.sym} 940 700 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {4 times pwd's W1 switch} 910 740 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1140 700 0 0 {name=NW2M2 l=20n nfin=48}
N 1160 670 1200 670 {lab=C2M2}
C {lab_pin.sym} 1200 670 0 0 {name=l113 sig_type=std_logic lab=C2M2}
N 1120 700 1080 700 {lab=W2}
C {lab_pin.sym} 1080 700 0 1 {name=l114 sig_type=std_logic lab=W2}
N 1160 730 1200 730 {lab=VSS}
C {lab_pin.sym} 1200 730 0 0 {name=l115 sig_type=std_logic lab=VSS}
N 1160 700 1200 700 {lab=VSS}
C {lab_pin.sym} 1200 700 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {4 times pwd's W2 switch} 1170 740 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1400 700 0 0 {name=NW3M2 l=20n nfin=96}
N 1420 670 1460 670 {lab=C3M2}
C {lab_pin.sym} 1460 670 0 0 {name=l117 sig_type=std_logic lab=C3M2}
N 1380 700 1340 700 {lab=W3}
C {lab_pin.sym} 1340 700 0 1 {name=l118 sig_type=std_logic lab=W3}
N 1420 730 1460 730 {lab=VSS}
C {lab_pin.sym} 1460 730 0 0 {name=l119 sig_type=std_logic lab=VSS}
N 1420 700 1460 700 {lab=VSS}
C {lab_pin.sym} 1460 700 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {4 times pwd's W3 switch} 1430 740 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1660 700 0 0 {name=NW4M2 l=20n nfin=192}
N 1680 670 1720 670 {lab=C4M2}
C {lab_pin.sym} 1720 670 0 0 {name=l121 sig_type=std_logic lab=C4M2}
N 1640 700 1600 700 {lab=W4}
C {lab_pin.sym} 1600 700 0 1 {name=l122 sig_type=std_logic lab=W4}
N 1680 730 1720 730 {lab=VSS}
C {lab_pin.sym} 1720 730 0 0 {name=l123 sig_type=std_logic lab=VSS}
N 1680 700 1720 700 {lab=VSS}
C {lab_pin.sym} 1720 700 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {4 times pwd's W4 switch} 1690 740 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1920 700 0 0 {name=NW5M2 l=20n nfin=384}
N 1940 670 1980 670 {lab=C5M2}
C {lab_pin.sym} 1980 670 0 0 {name=l125 sig_type=std_logic lab=C5M2}
N 1900 700 1860 700 {lab=W5}
C {lab_pin.sym} 1860 700 0 1 {name=l126 sig_type=std_logic lab=W5}
N 1940 730 1980 730 {lab=VSS}
C {lab_pin.sym} 1980 730 0 0 {name=l127 sig_type=std_logic lab=VSS}
N 1940 700 1980 700 {lab=VSS}
C {lab_pin.sym} 1980 700 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {4 times pwd's W5 switch} 1950 740 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 100 900 0 0 {name=NPS2 l=20n nfin=16}
N 120 870 160 870 {lab=S2}
C {lab_pin.sym} 160 870 0 0 {name=l129 sig_type=std_logic lab=S2}
N 80 900 40 900 {lab=M2}
C {lab_pin.sym} 40 900 0 1 {name=l130 sig_type=std_logic lab=M2}
N 120 930 160 930 {lab=VDD}
C {lab_pin.sym} 160 930 0 0 {name=l131 sig_type=std_logic lab=VDD}
N 120 900 160 900 {lab=VDD}
C {lab_pin.sym} 160 900 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {restores the edge, as pwd's second stage} 130 940 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 360 900 0 0 {name=NNS2 l=20n nfin=16}
N 380 870 420 870 {lab=S2}
C {lab_pin.sym} 420 870 0 0 {name=l133 sig_type=std_logic lab=S2}
N 340 900 300 900 {lab=M2}
C {lab_pin.sym} 300 900 0 1 {name=l134 sig_type=std_logic lab=M2}
N 380 930 420 930 {lab=VSS}
C {lab_pin.sym} 420 930 0 0 {name=l135 sig_type=std_logic lab=VSS}
N 380 900 420 900 {lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {restores the edge, as pwd's second stage} 390 940 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 620 900 0 0 {name=NPM3 l=20n nfin=16}
N 640 870 680 870 {lab=M3}
C {lab_pin.sym} 680 870 0 0 {name=l137 sig_type=std_logic lab=M3}
N 600 900 560 900 {lab=S2}
C {lab_pin.sym} 560 900 0 1 {name=l138 sig_type=std_logic lab=S2}
N 640 930 680 930 {lab=VDD}
C {lab_pin.sym} 680 930 0 0 {name=l139 sig_type=std_logic lab=VDD}
N 640 900 680 900 {lab=VDD}
C {lab_pin.sym} 680 900 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {as pwd's trimmed stage, 16 fins} 650 940 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 880 900 0 0 {name=NNM3 l=20n nfin=16}
N 900 870 940 870 {lab=M3}
C {lab_pin.sym} 940 870 0 0 {name=l141 sig_type=std_logic lab=M3}
N 860 900 820 900 {lab=S2}
C {lab_pin.sym} 820 900 0 1 {name=l142 sig_type=std_logic lab=S2}
N 900 930 940 930 {lab=VSS}
C {lab_pin.sym} 940 930 0 0 {name=l143 sig_type=std_logic lab=VSS}
N 900 900 940 900 {lab=VSS}
C {lab_pin.sym} 940 900 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {as pwd's trimmed stage, 16 fins} 910 940 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1140 900 0 0 {name=NW0M3 l=20n nfin=12}
N 1160 870 1200 870 {lab=C0M3}
C {lab_pin.sym} 1200 870 0 0 {name=l145 sig_type=std_logic lab=C0M3}
N 1120 900 1080 900 {lab=W0}
C {lab_pin.sym} 1080 900 0 1 {name=l146 sig_type=std_logic lab=W0}
N 1160 930 1200 930 {lab=VSS}
C {lab_pin.sym} 1200 930 0 0 {name=l147 sig_type=std_logic lab=VSS}
N 1160 900 1200 900 {lab=VSS}
C {lab_pin.sym} 1200 900 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {4 times pwd's W0 switch} 1170 940 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1400 900 0 0 {name=NW1M3 l=20n nfin=24}
N 1420 870 1460 870 {lab=C1M3}
C {lab_pin.sym} 1460 870 0 0 {name=l149 sig_type=std_logic lab=C1M3}
N 1380 900 1340 900 {lab=W1}
C {lab_pin.sym} 1340 900 0 1 {name=l150 sig_type=std_logic lab=W1}
N 1420 930 1460 930 {lab=VSS}
C {lab_pin.sym} 1460 930 0 0 {name=l151 sig_type=std_logic lab=VSS}
N 1420 900 1460 900 {lab=VSS}
C {lab_pin.sym} 1460 900 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {4 times pwd's W1 switch} 1430 940 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1660 900 0 0 {name=NW2M3 l=20n nfin=48}
N 1680 870 1720 870 {lab=C2M3}
C {lab_pin.sym} 1720 870 0 0 {name=l153 sig_type=std_logic lab=C2M3}
N 1640 900 1600 900 {lab=W2}
C {lab_pin.sym} 1600 900 0 1 {name=l154 sig_type=std_logic lab=W2}
N 1680 930 1720 930 {lab=VSS}
C {lab_pin.sym} 1720 930 0 0 {name=l155 sig_type=std_logic lab=VSS}
N 1680 900 1720 900 {lab=VSS}
C {lab_pin.sym} 1720 900 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {4 times pwd's W2 switch} 1690 940 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1920 900 0 0 {name=NW3M3 l=20n nfin=96}
N 1940 870 1980 870 {lab=C3M3}
C {lab_pin.sym} 1980 870 0 0 {name=l157 sig_type=std_logic lab=C3M3}
N 1900 900 1860 900 {lab=W3}
C {lab_pin.sym} 1860 900 0 1 {name=l158 sig_type=std_logic lab=W3}
N 1940 930 1980 930 {lab=VSS}
C {lab_pin.sym} 1980 930 0 0 {name=l159 sig_type=std_logic lab=VSS}
N 1940 900 1980 900 {lab=VSS}
C {lab_pin.sym} 1980 900 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {4 times pwd's W3 switch} 1950 940 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 100 1100 0 0 {name=NW4M3 l=20n nfin=192}
N 120 1070 160 1070 {lab=C4M3}
C {lab_pin.sym} 160 1070 0 0 {name=l161 sig_type=std_logic lab=C4M3}
N 80 1100 40 1100 {lab=W4}
C {lab_pin.sym} 40 1100 0 1 {name=l162 sig_type=std_logic lab=W4}
N 120 1130 160 1130 {lab=VSS}
C {lab_pin.sym} 160 1130 0 0 {name=l163 sig_type=std_logic lab=VSS}
N 120 1100 160 1100 {lab=VSS}
C {lab_pin.sym} 160 1100 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {4 times pwd's W4 switch} 130 1140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 360 1100 0 0 {name=NW5M3 l=20n nfin=384}
N 380 1070 420 1070 {lab=C5M3}
C {lab_pin.sym} 420 1070 0 0 {name=l165 sig_type=std_logic lab=C5M3}
N 340 1100 300 1100 {lab=W5}
C {lab_pin.sym} 300 1100 0 1 {name=l166 sig_type=std_logic lab=W5}
N 380 1130 420 1130 {lab=VSS}
C {lab_pin.sym} 420 1130 0 0 {name=l167 sig_type=std_logic lab=VSS}
N 380 1100 420 1100 {lab=VSS}
C {lab_pin.sym} 420 1100 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {4 times pwd's W5 switch} 390 1140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 620 1100 0 0 {name=NPS3 l=20n nfin=16}
N 640 1070 680 1070 {lab=S3}
C {lab_pin.sym} 680 1070 0 0 {name=l169 sig_type=std_logic lab=S3}
N 600 1100 560 1100 {lab=M3}
C {lab_pin.sym} 560 1100 0 1 {name=l170 sig_type=std_logic lab=M3}
N 640 1130 680 1130 {lab=VDD}
C {lab_pin.sym} 680 1130 0 0 {name=l171 sig_type=std_logic lab=VDD}
N 640 1100 680 1100 {lab=VDD}
C {lab_pin.sym} 680 1100 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {restores the edge, as pwd's second stage} 650 1140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 880 1100 0 0 {name=NNS3 l=20n nfin=16}
N 900 1070 940 1070 {lab=S3}
C {lab_pin.sym} 940 1070 0 0 {name=l173 sig_type=std_logic lab=S3}
N 860 1100 820 1100 {lab=M3}
C {lab_pin.sym} 820 1100 0 1 {name=l174 sig_type=std_logic lab=M3}
N 900 1130 940 1130 {lab=VSS}
C {lab_pin.sym} 940 1130 0 0 {name=l175 sig_type=std_logic lab=VSS}
N 900 1100 940 1100 {lab=VSS}
C {lab_pin.sym} 940 1100 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {restores the edge, as pwd's second stage} 910 1140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1140 1100 0 0 {name=NPO1 l=20n nfin=4}
N 1160 1070 1200 1070 {lab=RB}
C {lab_pin.sym} 1200 1070 0 0 {name=l177 sig_type=std_logic lab=RB}
N 1120 1100 1080 1100 {lab=R0}
C {lab_pin.sym} 1080 1100 0 1 {name=l178 sig_type=std_logic lab=R0}
N 1160 1130 1200 1130 {lab=VDD}
C {lab_pin.sym} 1200 1130 0 0 {name=l179 sig_type=std_logic lab=VDD}
N 1160 1100 1200 1100 {lab=VDD}
C {lab_pin.sym} 1200 1100 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {tap, light load on the ring} 1170 1140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1400 1100 0 0 {name=NNO1 l=20n nfin=4}
N 1420 1070 1460 1070 {lab=RB}
C {lab_pin.sym} 1460 1070 0 0 {name=l181 sig_type=std_logic lab=RB}
N 1380 1100 1340 1100 {lab=R0}
C {lab_pin.sym} 1340 1100 0 1 {name=l182 sig_type=std_logic lab=R0}
N 1420 1130 1460 1130 {lab=VSS}
C {lab_pin.sym} 1460 1130 0 0 {name=l183 sig_type=std_logic lab=VSS}
N 1420 1100 1460 1100 {lab=VSS}
C {lab_pin.sym} 1460 1100 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {tap, light load on the ring} 1430 1140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1660 1100 0 0 {name=NPO2 l=20n nfin=8}
N 1680 1070 1720 1070 {lab=RCLK}
C {lab_pin.sym} 1720 1070 0 0 {name=l185 sig_type=std_logic lab=RCLK}
N 1640 1100 1600 1100 {lab=RB}
C {lab_pin.sym} 1600 1100 0 1 {name=l186 sig_type=std_logic lab=RB}
N 1680 1130 1720 1130 {lab=VDD}
C {lab_pin.sym} 1720 1130 0 0 {name=l187 sig_type=std_logic lab=VDD}
N 1680 1100 1720 1100 {lab=VDD}
C {lab_pin.sym} 1720 1100 0 0 {name=l188 sig_type=std_logic lab=VDD}
T {drives the divider} 1690 1140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1920 1100 0 0 {name=NNO2 l=20n nfin=8}
N 1940 1070 1980 1070 {lab=RCLK}
C {lab_pin.sym} 1980 1070 0 0 {name=l189 sig_type=std_logic lab=RCLK}
N 1900 1100 1860 1100 {lab=RB}
C {lab_pin.sym} 1860 1100 0 1 {name=l190 sig_type=std_logic lab=RB}
N 1940 1130 1980 1130 {lab=VSS}
C {lab_pin.sym} 1980 1130 0 0 {name=l191 sig_type=std_logic lab=VSS}
N 1940 1100 1980 1100 {lab=VSS}
C {lab_pin.sym} 1980 1100 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {drives the divider} 1950 1140 0 0 0.15 0.15 {}
C {capa.sym} 100 1300 0 0 {name=CW0M0 m=1 value=\{4.2f*cscale\}}
N 100 1270 100 1250 {lab=M0}
C {lab_pin.sym} 100 1250 0 0 {name=l193 sig_type=std_logic lab=M0}
N 100 1330 100 1350 {lab=C0M0}
C {lab_pin.sym} 100 1350 0 0 {name=l194 sig_type=std_logic lab=C0M0}
T {4 times pwd's load, weight 1} 130 1340 0 0 0.15 0.15 {}
C {capa.sym} 360 1300 0 0 {name=CW1M0 m=1 value=\{8.4f*cscale\}}
N 360 1270 360 1250 {lab=M0}
C {lab_pin.sym} 360 1250 0 0 {name=l195 sig_type=std_logic lab=M0}
N 360 1330 360 1350 {lab=C1M0}
C {lab_pin.sym} 360 1350 0 0 {name=l196 sig_type=std_logic lab=C1M0}
T {4 times pwd's load, weight 2} 390 1340 0 0 0.15 0.15 {}
C {capa.sym} 620 1300 0 0 {name=CW2M0 m=1 value=\{16.8f*cscale\}}
N 620 1270 620 1250 {lab=M0}
C {lab_pin.sym} 620 1250 0 0 {name=l197 sig_type=std_logic lab=M0}
N 620 1330 620 1350 {lab=C2M0}
C {lab_pin.sym} 620 1350 0 0 {name=l198 sig_type=std_logic lab=C2M0}
T {4 times pwd's load, weight 4} 650 1340 0 0 0.15 0.15 {}
C {capa.sym} 880 1300 0 0 {name=CW3M0 m=1 value=\{33.6f*cscale\}}
N 880 1270 880 1250 {lab=M0}
C {lab_pin.sym} 880 1250 0 0 {name=l199 sig_type=std_logic lab=M0}
N 880 1330 880 1350 {lab=C3M0}
C {lab_pin.sym} 880 1350 0 0 {name=l200 sig_type=std_logic lab=C3M0}
T {4 times pwd's load, weight 8} 910 1340 0 0 0.15 0.15 {}
C {capa.sym} 1140 1300 0 0 {name=CW4M0 m=1 value=\{67.2f*cscale\}}
N 1140 1270 1140 1250 {lab=M0}
C {lab_pin.sym} 1140 1250 0 0 {name=l201 sig_type=std_logic lab=M0}
N 1140 1330 1140 1350 {lab=C4M0}
C {lab_pin.sym} 1140 1350 0 0 {name=l202 sig_type=std_logic lab=C4M0}
T {4 times pwd's load, weight 16} 1170 1340 0 0 0.15 0.15 {}
C {capa.sym} 1400 1300 0 0 {name=CW5M0 m=1 value=\{134.4f*cscale\}}
N 1400 1270 1400 1250 {lab=M0}
C {lab_pin.sym} 1400 1250 0 0 {name=l203 sig_type=std_logic lab=M0}
N 1400 1330 1400 1350 {lab=C5M0}
C {lab_pin.sym} 1400 1350 0 0 {name=l204 sig_type=std_logic lab=C5M0}
T {4 times pwd's load, weight 32} 1430 1340 0 0 0.15 0.15 {}
C {capa.sym} 1660 1300 0 0 {name=CW0M1 m=1 value=\{4.2f*cscale\}}
N 1660 1270 1660 1250 {lab=M1}
C {lab_pin.sym} 1660 1250 0 0 {name=l205 sig_type=std_logic lab=M1}
N 1660 1330 1660 1350 {lab=C0M1}
C {lab_pin.sym} 1660 1350 0 0 {name=l206 sig_type=std_logic lab=C0M1}
T {4 times pwd's load, weight 1} 1690 1340 0 0 0.15 0.15 {}
C {capa.sym} 1920 1300 0 0 {name=CW1M1 m=1 value=\{8.4f*cscale\}}
N 1920 1270 1920 1250 {lab=M1}
C {lab_pin.sym} 1920 1250 0 0 {name=l207 sig_type=std_logic lab=M1}
N 1920 1330 1920 1350 {lab=C1M1}
C {lab_pin.sym} 1920 1350 0 0 {name=l208 sig_type=std_logic lab=C1M1}
T {4 times pwd's load, weight 2} 1950 1340 0 0 0.15 0.15 {}
C {capa.sym} 100 1500 0 0 {name=CW2M1 m=1 value=\{16.8f*cscale\}}
N 100 1470 100 1450 {lab=M1}
C {lab_pin.sym} 100 1450 0 0 {name=l209 sig_type=std_logic lab=M1}
N 100 1530 100 1550 {lab=C2M1}
C {lab_pin.sym} 100 1550 0 0 {name=l210 sig_type=std_logic lab=C2M1}
T {4 times pwd's load, weight 4} 130 1540 0 0 0.15 0.15 {}
C {capa.sym} 360 1500 0 0 {name=CW3M1 m=1 value=\{33.6f*cscale\}}
N 360 1470 360 1450 {lab=M1}
C {lab_pin.sym} 360 1450 0 0 {name=l211 sig_type=std_logic lab=M1}
N 360 1530 360 1550 {lab=C3M1}
C {lab_pin.sym} 360 1550 0 0 {name=l212 sig_type=std_logic lab=C3M1}
T {4 times pwd's load, weight 8} 390 1540 0 0 0.15 0.15 {}
C {capa.sym} 620 1500 0 0 {name=CW4M1 m=1 value=\{67.2f*cscale\}}
N 620 1470 620 1450 {lab=M1}
C {lab_pin.sym} 620 1450 0 0 {name=l213 sig_type=std_logic lab=M1}
N 620 1530 620 1550 {lab=C4M1}
C {lab_pin.sym} 620 1550 0 0 {name=l214 sig_type=std_logic lab=C4M1}
T {4 times pwd's load, weight 16} 650 1540 0 0 0.15 0.15 {}
C {capa.sym} 880 1500 0 0 {name=CW5M1 m=1 value=\{134.4f*cscale\}}
N 880 1470 880 1450 {lab=M1}
C {lab_pin.sym} 880 1450 0 0 {name=l215 sig_type=std_logic lab=M1}
N 880 1530 880 1550 {lab=C5M1}
C {lab_pin.sym} 880 1550 0 0 {name=l216 sig_type=std_logic lab=C5M1}
T {4 times pwd's load, weight 32} 910 1540 0 0 0.15 0.15 {}
C {capa.sym} 1140 1500 0 0 {name=CW0M2 m=1 value=\{4.2f*cscale\}}
N 1140 1470 1140 1450 {lab=M2}
C {lab_pin.sym} 1140 1450 0 0 {name=l217 sig_type=std_logic lab=M2}
N 1140 1530 1140 1550 {lab=C0M2}
C {lab_pin.sym} 1140 1550 0 0 {name=l218 sig_type=std_logic lab=C0M2}
T {4 times pwd's load, weight 1} 1170 1540 0 0 0.15 0.15 {}
C {capa.sym} 1400 1500 0 0 {name=CW1M2 m=1 value=\{8.4f*cscale\}}
N 1400 1470 1400 1450 {lab=M2}
C {lab_pin.sym} 1400 1450 0 0 {name=l219 sig_type=std_logic lab=M2}
N 1400 1530 1400 1550 {lab=C1M2}
C {lab_pin.sym} 1400 1550 0 0 {name=l220 sig_type=std_logic lab=C1M2}
T {4 times pwd's load, weight 2} 1430 1540 0 0 0.15 0.15 {}
C {capa.sym} 1660 1500 0 0 {name=CW2M2 m=1 value=\{16.8f*cscale\}}
N 1660 1470 1660 1450 {lab=M2}
C {lab_pin.sym} 1660 1450 0 0 {name=l221 sig_type=std_logic lab=M2}
N 1660 1530 1660 1550 {lab=C2M2}
C {lab_pin.sym} 1660 1550 0 0 {name=l222 sig_type=std_logic lab=C2M2}
T {4 times pwd's load, weight 4} 1690 1540 0 0 0.15 0.15 {}
C {capa.sym} 1920 1500 0 0 {name=CW3M2 m=1 value=\{33.6f*cscale\}}
N 1920 1470 1920 1450 {lab=M2}
C {lab_pin.sym} 1920 1450 0 0 {name=l223 sig_type=std_logic lab=M2}
N 1920 1530 1920 1550 {lab=C3M2}
C {lab_pin.sym} 1920 1550 0 0 {name=l224 sig_type=std_logic lab=C3M2}
T {4 times pwd's load, weight 8} 1950 1540 0 0 0.15 0.15 {}
C {capa.sym} 100 1700 0 0 {name=CW4M2 m=1 value=\{67.2f*cscale\}}
N 100 1670 100 1650 {lab=M2}
C {lab_pin.sym} 100 1650 0 0 {name=l225 sig_type=std_logic lab=M2}
N 100 1730 100 1750 {lab=C4M2}
C {lab_pin.sym} 100 1750 0 0 {name=l226 sig_type=std_logic lab=C4M2}
T {4 times pwd's load, weight 16} 130 1740 0 0 0.15 0.15 {}
C {capa.sym} 360 1700 0 0 {name=CW5M2 m=1 value=\{134.4f*cscale\}}
N 360 1670 360 1650 {lab=M2}
C {lab_pin.sym} 360 1650 0 0 {name=l227 sig_type=std_logic lab=M2}
N 360 1730 360 1750 {lab=C5M2}
C {lab_pin.sym} 360 1750 0 0 {name=l228 sig_type=std_logic lab=C5M2}
T {4 times pwd's load, weight 32} 390 1740 0 0 0.15 0.15 {}
C {capa.sym} 620 1700 0 0 {name=CW0M3 m=1 value=\{4.2f*cscale\}}
N 620 1670 620 1650 {lab=M3}
C {lab_pin.sym} 620 1650 0 0 {name=l229 sig_type=std_logic lab=M3}
N 620 1730 620 1750 {lab=C0M3}
C {lab_pin.sym} 620 1750 0 0 {name=l230 sig_type=std_logic lab=C0M3}
T {4 times pwd's load, weight 1} 650 1740 0 0 0.15 0.15 {}
C {capa.sym} 880 1700 0 0 {name=CW1M3 m=1 value=\{8.4f*cscale\}}
N 880 1670 880 1650 {lab=M3}
C {lab_pin.sym} 880 1650 0 0 {name=l231 sig_type=std_logic lab=M3}
N 880 1730 880 1750 {lab=C1M3}
C {lab_pin.sym} 880 1750 0 0 {name=l232 sig_type=std_logic lab=C1M3}
T {4 times pwd's load, weight 2} 910 1740 0 0 0.15 0.15 {}
C {capa.sym} 1140 1700 0 0 {name=CW2M3 m=1 value=\{16.8f*cscale\}}
N 1140 1670 1140 1650 {lab=M3}
C {lab_pin.sym} 1140 1650 0 0 {name=l233 sig_type=std_logic lab=M3}
N 1140 1730 1140 1750 {lab=C2M3}
C {lab_pin.sym} 1140 1750 0 0 {name=l234 sig_type=std_logic lab=C2M3}
T {4 times pwd's load, weight 4} 1170 1740 0 0 0.15 0.15 {}
C {capa.sym} 1400 1700 0 0 {name=CW3M3 m=1 value=\{33.6f*cscale\}}
N 1400 1670 1400 1650 {lab=M3}
C {lab_pin.sym} 1400 1650 0 0 {name=l235 sig_type=std_logic lab=M3}
N 1400 1730 1400 1750 {lab=C3M3}
C {lab_pin.sym} 1400 1750 0 0 {name=l236 sig_type=std_logic lab=C3M3}
T {4 times pwd's load, weight 8} 1430 1740 0 0 0.15 0.15 {}
C {capa.sym} 1660 1700 0 0 {name=CW4M3 m=1 value=\{67.2f*cscale\}}
N 1660 1670 1660 1650 {lab=M3}
C {lab_pin.sym} 1660 1650 0 0 {name=l237 sig_type=std_logic lab=M3}
N 1660 1730 1660 1750 {lab=C4M3}
C {lab_pin.sym} 1660 1750 0 0 {name=l238 sig_type=std_logic lab=C4M3}
T {4 times pwd's load, weight 16} 1690 1740 0 0 0.15 0.15 {}
C {capa.sym} 1920 1700 0 0 {name=CW5M3 m=1 value=\{134.4f*cscale\}}
N 1920 1670 1920 1650 {lab=M3}
C {lab_pin.sym} 1920 1650 0 0 {name=l239 sig_type=std_logic lab=M3}
N 1920 1730 1920 1750 {lab=C5M3}
C {lab_pin.sym} 1920 1750 0 0 {name=l240 sig_type=std_logic lab=C5M3}
T {4 times pwd's load, weight 32} 1950 1740 0 0 0.15 0.15 {}
C {capa.sym} 100 1900 0 0 {name=Cw_C0M0 m=1 value=\{cw\}}
N 100 1870 100 1850 {lab=C0M0}
C {lab_pin.sym} 100 1850 0 0 {name=l241 sig_type=std_logic lab=C0M0}
N 100 1930 100 1950 {lab=VSS}
C {lab_pin.sym} 100 1950 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {capa.sym} 360 1900 0 0 {name=Cw_C0M1 m=1 value=\{cw\}}
N 360 1870 360 1850 {lab=C0M1}
C {lab_pin.sym} 360 1850 0 0 {name=l243 sig_type=std_logic lab=C0M1}
N 360 1930 360 1950 {lab=VSS}
C {lab_pin.sym} 360 1950 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {capa.sym} 620 1900 0 0 {name=Cw_C0M2 m=1 value=\{cw\}}
N 620 1870 620 1850 {lab=C0M2}
C {lab_pin.sym} 620 1850 0 0 {name=l245 sig_type=std_logic lab=C0M2}
N 620 1930 620 1950 {lab=VSS}
C {lab_pin.sym} 620 1950 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {capa.sym} 880 1900 0 0 {name=Cw_C0M3 m=1 value=\{cw\}}
N 880 1870 880 1850 {lab=C0M3}
C {lab_pin.sym} 880 1850 0 0 {name=l247 sig_type=std_logic lab=C0M3}
N 880 1930 880 1950 {lab=VSS}
C {lab_pin.sym} 880 1950 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 1900 0 0 {name=Cw_C1M0 m=1 value=\{cw\}}
N 1140 1870 1140 1850 {lab=C1M0}
C {lab_pin.sym} 1140 1850 0 0 {name=l249 sig_type=std_logic lab=C1M0}
N 1140 1930 1140 1950 {lab=VSS}
C {lab_pin.sym} 1140 1950 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 1900 0 0 {name=Cw_C1M1 m=1 value=\{cw\}}
N 1400 1870 1400 1850 {lab=C1M1}
C {lab_pin.sym} 1400 1850 0 0 {name=l251 sig_type=std_logic lab=C1M1}
N 1400 1930 1400 1950 {lab=VSS}
C {lab_pin.sym} 1400 1950 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {capa.sym} 1660 1900 0 0 {name=Cw_C1M2 m=1 value=\{cw\}}
N 1660 1870 1660 1850 {lab=C1M2}
C {lab_pin.sym} 1660 1850 0 0 {name=l253 sig_type=std_logic lab=C1M2}
N 1660 1930 1660 1950 {lab=VSS}
C {lab_pin.sym} 1660 1950 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 1900 0 0 {name=Cw_C1M3 m=1 value=\{cw\}}
N 1920 1870 1920 1850 {lab=C1M3}
C {lab_pin.sym} 1920 1850 0 0 {name=l255 sig_type=std_logic lab=C1M3}
N 1920 1930 1920 1950 {lab=VSS}
C {lab_pin.sym} 1920 1950 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {capa.sym} 100 2100 0 0 {name=Cw_C2M0 m=1 value=\{cw\}}
N 100 2070 100 2050 {lab=C2M0}
C {lab_pin.sym} 100 2050 0 0 {name=l257 sig_type=std_logic lab=C2M0}
N 100 2130 100 2150 {lab=VSS}
C {lab_pin.sym} 100 2150 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2100 0 0 {name=Cw_C2M1 m=1 value=\{cw\}}
N 360 2070 360 2050 {lab=C2M1}
C {lab_pin.sym} 360 2050 0 0 {name=l259 sig_type=std_logic lab=C2M1}
N 360 2130 360 2150 {lab=VSS}
C {lab_pin.sym} 360 2150 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {capa.sym} 620 2100 0 0 {name=Cw_C2M2 m=1 value=\{cw\}}
N 620 2070 620 2050 {lab=C2M2}
C {lab_pin.sym} 620 2050 0 0 {name=l261 sig_type=std_logic lab=C2M2}
N 620 2130 620 2150 {lab=VSS}
C {lab_pin.sym} 620 2150 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {capa.sym} 880 2100 0 0 {name=Cw_C2M3 m=1 value=\{cw\}}
N 880 2070 880 2050 {lab=C2M3}
C {lab_pin.sym} 880 2050 0 0 {name=l263 sig_type=std_logic lab=C2M3}
N 880 2130 880 2150 {lab=VSS}
C {lab_pin.sym} 880 2150 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 2100 0 0 {name=Cw_C3M0 m=1 value=\{cw\}}
N 1140 2070 1140 2050 {lab=C3M0}
C {lab_pin.sym} 1140 2050 0 0 {name=l265 sig_type=std_logic lab=C3M0}
N 1140 2130 1140 2150 {lab=VSS}
C {lab_pin.sym} 1140 2150 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 2100 0 0 {name=Cw_C3M1 m=1 value=\{cw\}}
N 1400 2070 1400 2050 {lab=C3M1}
C {lab_pin.sym} 1400 2050 0 0 {name=l267 sig_type=std_logic lab=C3M1}
N 1400 2130 1400 2150 {lab=VSS}
C {lab_pin.sym} 1400 2150 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {capa.sym} 1660 2100 0 0 {name=Cw_C3M2 m=1 value=\{cw\}}
N 1660 2070 1660 2050 {lab=C3M2}
C {lab_pin.sym} 1660 2050 0 0 {name=l269 sig_type=std_logic lab=C3M2}
N 1660 2130 1660 2150 {lab=VSS}
C {lab_pin.sym} 1660 2150 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 2100 0 0 {name=Cw_C3M3 m=1 value=\{cw\}}
N 1920 2070 1920 2050 {lab=C3M3}
C {lab_pin.sym} 1920 2050 0 0 {name=l271 sig_type=std_logic lab=C3M3}
N 1920 2130 1920 2150 {lab=VSS}
C {lab_pin.sym} 1920 2150 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {capa.sym} 100 2300 0 0 {name=Cw_C4M0 m=1 value=\{cw\}}
N 100 2270 100 2250 {lab=C4M0}
C {lab_pin.sym} 100 2250 0 0 {name=l273 sig_type=std_logic lab=C4M0}
N 100 2330 100 2350 {lab=VSS}
C {lab_pin.sym} 100 2350 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2300 0 0 {name=Cw_C4M1 m=1 value=\{cw\}}
N 360 2270 360 2250 {lab=C4M1}
C {lab_pin.sym} 360 2250 0 0 {name=l275 sig_type=std_logic lab=C4M1}
N 360 2330 360 2350 {lab=VSS}
C {lab_pin.sym} 360 2350 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {capa.sym} 620 2300 0 0 {name=Cw_C4M2 m=1 value=\{cw\}}
N 620 2270 620 2250 {lab=C4M2}
C {lab_pin.sym} 620 2250 0 0 {name=l277 sig_type=std_logic lab=C4M2}
N 620 2330 620 2350 {lab=VSS}
C {lab_pin.sym} 620 2350 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {capa.sym} 880 2300 0 0 {name=Cw_C4M3 m=1 value=\{cw\}}
N 880 2270 880 2250 {lab=C4M3}
C {lab_pin.sym} 880 2250 0 0 {name=l279 sig_type=std_logic lab=C4M3}
N 880 2330 880 2350 {lab=VSS}
C {lab_pin.sym} 880 2350 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 2300 0 0 {name=Cw_C5M0 m=1 value=\{cw\}}
N 1140 2270 1140 2250 {lab=C5M0}
C {lab_pin.sym} 1140 2250 0 0 {name=l281 sig_type=std_logic lab=C5M0}
N 1140 2330 1140 2350 {lab=VSS}
C {lab_pin.sym} 1140 2350 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 2300 0 0 {name=Cw_C5M1 m=1 value=\{cw\}}
N 1400 2270 1400 2250 {lab=C5M1}
C {lab_pin.sym} 1400 2250 0 0 {name=l283 sig_type=std_logic lab=C5M1}
N 1400 2330 1400 2350 {lab=VSS}
C {lab_pin.sym} 1400 2350 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {capa.sym} 1660 2300 0 0 {name=Cw_C5M2 m=1 value=\{cw\}}
N 1660 2270 1660 2250 {lab=C5M2}
C {lab_pin.sym} 1660 2250 0 0 {name=l285 sig_type=std_logic lab=C5M2}
N 1660 2330 1660 2350 {lab=VSS}
C {lab_pin.sym} 1660 2350 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 2300 0 0 {name=Cw_C5M3 m=1 value=\{cw\}}
N 1920 2270 1920 2250 {lab=C5M3}
C {lab_pin.sym} 1920 2250 0 0 {name=l287 sig_type=std_logic lab=C5M3}
N 1920 2330 1920 2350 {lab=VSS}
C {lab_pin.sym} 1920 2350 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {capa.sym} 100 2500 0 0 {name=Cw_M0 m=1 value=\{cw\}}
N 100 2470 100 2450 {lab=M0}
C {lab_pin.sym} 100 2450 0 0 {name=l289 sig_type=std_logic lab=M0}
N 100 2530 100 2550 {lab=VSS}
C {lab_pin.sym} 100 2550 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2500 0 0 {name=Cw_M1 m=1 value=\{cw\}}
N 360 2470 360 2450 {lab=M1}
C {lab_pin.sym} 360 2450 0 0 {name=l291 sig_type=std_logic lab=M1}
N 360 2530 360 2550 {lab=VSS}
C {lab_pin.sym} 360 2550 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {capa.sym} 620 2500 0 0 {name=Cw_M2 m=1 value=\{cw\}}
N 620 2470 620 2450 {lab=M2}
C {lab_pin.sym} 620 2450 0 0 {name=l293 sig_type=std_logic lab=M2}
N 620 2530 620 2550 {lab=VSS}
C {lab_pin.sym} 620 2550 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {capa.sym} 880 2500 0 0 {name=Cw_M3 m=1 value=\{cw\}}
N 880 2470 880 2450 {lab=M3}
C {lab_pin.sym} 880 2450 0 0 {name=l295 sig_type=std_logic lab=M3}
N 880 2530 880 2550 {lab=VSS}
C {lab_pin.sym} 880 2550 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 2500 0 0 {name=Cw_R0 m=1 value=\{cw\}}
N 1140 2470 1140 2450 {lab=R0}
C {lab_pin.sym} 1140 2450 0 0 {name=l297 sig_type=std_logic lab=R0}
N 1140 2530 1140 2550 {lab=VSS}
C {lab_pin.sym} 1140 2550 0 0 {name=l298 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 2500 0 0 {name=Cw_RB m=1 value=\{cw\}}
N 1400 2470 1400 2450 {lab=RB}
C {lab_pin.sym} 1400 2450 0 0 {name=l299 sig_type=std_logic lab=RB}
N 1400 2530 1400 2550 {lab=VSS}
C {lab_pin.sym} 1400 2550 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {capa.sym} 1660 2500 0 0 {name=Cw_S0 m=1 value=\{cw\}}
N 1660 2470 1660 2450 {lab=S0}
C {lab_pin.sym} 1660 2450 0 0 {name=l301 sig_type=std_logic lab=S0}
N 1660 2530 1660 2550 {lab=VSS}
C {lab_pin.sym} 1660 2550 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 2500 0 0 {name=Cw_S1 m=1 value=\{cw\}}
N 1920 2470 1920 2450 {lab=S1}
C {lab_pin.sym} 1920 2450 0 0 {name=l303 sig_type=std_logic lab=S1}
N 1920 2530 1920 2550 {lab=VSS}
C {lab_pin.sym} 1920 2550 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {capa.sym} 100 2700 0 0 {name=Cw_S2 m=1 value=\{cw\}}
N 100 2670 100 2650 {lab=S2}
C {lab_pin.sym} 100 2650 0 0 {name=l305 sig_type=std_logic lab=S2}
N 100 2730 100 2750 {lab=VSS}
C {lab_pin.sym} 100 2750 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2700 0 0 {name=Cw_S3 m=1 value=\{cw\}}
N 360 2670 360 2650 {lab=S3}
C {lab_pin.sym} 360 2650 0 0 {name=l307 sig_type=std_logic lab=S3}
N 360 2730 360 2750 {lab=VSS}
C {lab_pin.sym} 360 2750 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {capa.sym} 620 2700 0 0 {name=Cw_X0 m=1 value=\{cw\}}
N 620 2670 620 2650 {lab=X0}
C {lab_pin.sym} 620 2650 0 0 {name=l309 sig_type=std_logic lab=X0}
N 620 2730 620 2750 {lab=VSS}
C {lab_pin.sym} 620 2750 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {capa.sym} 880 2700 0 0 {name=Cw_EN m=1 value=\{cw\}}
N 880 2670 880 2650 {lab=EN}
C {lab_pin.sym} 880 2650 0 0 {name=l311 sig_type=std_logic lab=EN}
N 880 2730 880 2750 {lab=VSS}
C {lab_pin.sym} 880 2750 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 2700 0 0 {name=Cw_W0 m=1 value=\{cw\}}
N 1140 2670 1140 2650 {lab=W0}
C {lab_pin.sym} 1140 2650 0 0 {name=l313 sig_type=std_logic lab=W0}
N 1140 2730 1140 2750 {lab=VSS}
C {lab_pin.sym} 1140 2750 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 2700 0 0 {name=Cw_W1 m=1 value=\{cw\}}
N 1400 2670 1400 2650 {lab=W1}
C {lab_pin.sym} 1400 2650 0 0 {name=l315 sig_type=std_logic lab=W1}
N 1400 2730 1400 2750 {lab=VSS}
C {lab_pin.sym} 1400 2750 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {capa.sym} 1660 2700 0 0 {name=Cw_W2 m=1 value=\{cw\}}
N 1660 2670 1660 2650 {lab=W2}
C {lab_pin.sym} 1660 2650 0 0 {name=l317 sig_type=std_logic lab=W2}
N 1660 2730 1660 2750 {lab=VSS}
C {lab_pin.sym} 1660 2750 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 2700 0 0 {name=Cw_W3 m=1 value=\{cw\}}
N 1920 2670 1920 2650 {lab=W3}
C {lab_pin.sym} 1920 2650 0 0 {name=l319 sig_type=std_logic lab=W3}
N 1920 2730 1920 2750 {lab=VSS}
C {lab_pin.sym} 1920 2750 0 0 {name=l320 sig_type=std_logic lab=VSS}
C {capa.sym} 100 2900 0 0 {name=Cw_W4 m=1 value=\{cw\}}
N 100 2870 100 2850 {lab=W4}
C {lab_pin.sym} 100 2850 0 0 {name=l321 sig_type=std_logic lab=W4}
N 100 2930 100 2950 {lab=VSS}
C {lab_pin.sym} 100 2950 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2900 0 0 {name=Cw_W5 m=1 value=\{cw\}}
N 360 2870 360 2850 {lab=W5}
C {lab_pin.sym} 360 2850 0 0 {name=l323 sig_type=std_logic lab=W5}
N 360 2930 360 2950 {lab=VSS}
C {lab_pin.sym} 360 2950 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {capa.sym} 620 2900 0 0 {name=Cw_RCLK m=1 value=\{cw\}}
N 620 2870 620 2850 {lab=RCLK}
C {lab_pin.sym} 620 2850 0 0 {name=l325 sig_type=std_logic lab=RCLK}
N 620 2930 620 2950 {lab=VSS}
C {lab_pin.sym} 620 2950 0 0 {name=l326 sig_type=std_logic lab=VSS}
