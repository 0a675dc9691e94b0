v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pwd} 0 -140 0 0 0.4 0.4 {}
T {INWIN is high when each pulse starts within the window of the other; the flops sample once a cycle.} 400 -150 0 0 0.2 0.2 {}
T {W5..W0 trim the window: each high bit adds its load to the clock path. No calibration sets it yet.} 400 -125 0 0 0.2 0.2 {}
T {Cw_*: wire load \{cw\} on every net but the supplies} 400 -100 0 0 0.2 0.2 {}
C {iopin.sym} 40 -60 0 0 {name=p1 lab=VDD}
N 40 -60 80 -60 {lab=VDD}
C {iopin.sym} 160 -60 0 0 {name=p2 lab=VSS}
N 160 -60 200 -60 {lab=VSS}
C {ipin.sym} 280 -60 0 0 {name=p3 lab=UP}
N 280 -60 320 -60 {lab=UP}
C {ipin.sym} 400 -60 0 0 {name=p4 lab=DN}
N 400 -60 440 -60 {lab=DN}
C {ipin.sym} 520 -60 0 0 {name=p5 lab=RSTN}
N 520 -60 560 -60 {lab=RSTN}
C {opin.sym} 640 -60 0 0 {name=p6 lab=INWIN}
N 640 -60 680 -60 {lab=INWIN}
C {ipin.sym} 760 -60 0 0 {name=p7 lab=W0}
N 760 -60 800 -60 {lab=W0}
C {ipin.sym} 880 -60 0 0 {name=p8 lab=W1}
N 880 -60 920 -60 {lab=W1}
C {ipin.sym} 1000 -60 0 0 {name=p9 lab=W2}
N 1000 -60 1040 -60 {lab=W2}
C {ipin.sym} 1120 -60 0 0 {name=p10 lab=W3}
N 1120 -60 1160 -60 {lab=W3}
C {ipin.sym} 1240 -60 0 0 {name=p11 lab=W4}
N 1240 -60 1280 -60 {lab=W4}
C {ipin.sym} 1360 -60 0 0 {name=p12 lab=W5}
N 1360 -60 1400 -60 {lab=W5}
C {devices/pmos_lvt.sym} 100 100 0 0 {name=NPD1U l=20n nfin=2}
N 120 70 160 70 {lab=Umid}
C {lab_pin.sym} 160 70 0 0 {name=l1 sig_type=std_logic lab=Umid}
N 80 100 40 100 {lab=UP}
C {lab_pin.sym} 40 100 0 1 {name=l2 sig_type=std_logic lab=UP}
N 120 130 160 130 {lab=VDD}
C {lab_pin.sym} 160 130 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 120 100 160 100 {lab=VDD}
C {lab_pin.sym} 160 100 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {first stage: its drive against the trim load sets the delay} 130 140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 360 100 0 0 {name=NND1U l=20n nfin=2}
N 380 70 420 70 {lab=Umid}
C {lab_pin.sym} 420 70 0 0 {name=l5 sig_type=std_logic lab=Umid}
N 340 100 300 100 {lab=UP}
C {lab_pin.sym} 300 100 0 1 {name=l6 sig_type=std_logic lab=UP}
N 380 130 420 130 {lab=VSS}
C {lab_pin.sym} 420 130 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 380 100 420 100 {lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {first stage: its drive against the trim load sets the delay} 390 140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 620 100 0 0 {name=NW0U l=20n nfin=1}
N 640 70 680 70 {lab=Umid}
C {lab_pin.sym} 680 70 0 0 {name=l9 sig_type=std_logic lab=Umid}
N 600 100 560 100 {lab=W0}
C {lab_pin.sym} 560 100 0 1 {name=l10 sig_type=std_logic lab=W0}
N 640 130 680 130 {lab=Uc0}
C {lab_pin.sym} 680 130 0 0 {name=l11 sig_type=std_logic lab=Uc0}
N 640 100 680 100 {lab=VSS}
C {lab_pin.sym} 680 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {W0 high adds load} 650 140 0 0 0.15 0.15 {}
C {capa.sym} 880 100 0 0 {name=CW0U m=1 value=\{0.175f*cscale\}}
N 880 70 880 50 {lab=Uc0}
C {lab_pin.sym} 880 50 0 0 {name=l13 sig_type=std_logic lab=Uc0}
N 880 130 880 150 {lab=VSS}
C {lab_pin.sym} 880 150 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {trim load, weight 1} 910 140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1140 100 0 0 {name=NW1U l=20n nfin=1}
N 1160 70 1200 70 {lab=Umid}
C {lab_pin.sym} 1200 70 0 0 {name=l15 sig_type=std_logic lab=Umid}
N 1120 100 1080 100 {lab=W1}
C {lab_pin.sym} 1080 100 0 1 {name=l16 sig_type=std_logic lab=W1}
N 1160 130 1200 130 {lab=Uc1}
C {lab_pin.sym} 1200 130 0 0 {name=l17 sig_type=std_logic lab=Uc1}
N 1160 100 1200 100 {lab=VSS}
C {lab_pin.sym} 1200 100 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {W1 high adds load} 1170 140 0 0 0.15 0.15 {}
C {capa.sym} 1400 100 0 0 {name=CW1U m=1 value=\{0.35f*cscale\}}
N 1400 70 1400 50 {lab=Uc1}
C {lab_pin.sym} 1400 50 0 0 {name=l19 sig_type=std_logic lab=Uc1}
N 1400 130 1400 150 {lab=VSS}
C {lab_pin.sym} 1400 150 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {trim load, weight 2} 1430 140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1660 100 0 0 {name=NW2U l=20n nfin=1}
N 1680 70 1720 70 {lab=Umid}
C {lab_pin.sym} 1720 70 0 0 {name=l21 sig_type=std_logic lab=Umid}
N 1640 100 1600 100 {lab=W2}
C {lab_pin.sym} 1600 100 0 1 {name=l22 sig_type=std_logic lab=W2}
N 1680 130 1720 130 {lab=Uc2}
C {lab_pin.sym} 1720 130 0 0 {name=l23 sig_type=std_logic lab=Uc2}
N 1680 100 1720 100 {lab=VSS}
C {lab_pin.sym} 1720 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {W2 high adds load} 1690 140 0 0 0.15 0.15 {}
C {capa.sym} 1920 100 0 0 {name=CW2U m=1 value=\{0.7f*cscale\}}
N 1920 70 1920 50 {lab=Uc2}
C {lab_pin.sym} 1920 50 0 0 {name=l25 sig_type=std_logic lab=Uc2}
N 1920 130 1920 150 {lab=VSS}
C {lab_pin.sym} 1920 150 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {trim load, weight 4} 1950 140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 100 300 0 0 {name=NW3U l=20n nfin=2}
N 120 270 160 270 {lab=Umid}
C {lab_pin.sym} 160 270 0 0 {name=l27 sig_type=std_logic lab=Umid}
N 80 300 40 300 {lab=W3}
C {lab_pin.sym} 40 300 0 1 {name=l28 sig_type=std_logic lab=W3}
N 120 330 160 330 {lab=Uc3}
C {lab_pin.sym} 160 330 0 0 {name=l29 sig_type=std_logic lab=Uc3}
N 120 300 160 300 {lab=VSS}
C {lab_pin.sym} 160 300 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {W3 high adds load} 130 340 0 0 0.15 0.15 {}
C {capa.sym} 360 300 0 0 {name=CW3U m=1 value=\{1.4f*cscale\}}
N 360 270 360 250 {lab=Uc3}
C {lab_pin.sym} 360 250 0 0 {name=l31 sig_type=std_logic lab=Uc3}
N 360 330 360 350 {lab=VSS}
C {lab_pin.sym} 360 350 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {trim load, weight 8} 390 340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 620 300 0 0 {name=NW4U l=20n nfin=4}
N 640 270 680 270 {lab=Umid}
C {lab_pin.sym} 680 270 0 0 {name=l33 sig_type=std_logic lab=Umid}
N 600 300 560 300 {lab=W4}
C {lab_pin.sym} 560 300 0 1 {name=l34 sig_type=std_logic lab=W4}
N 640 330 680 330 {lab=Uc4}
C {lab_pin.sym} 680 330 0 0 {name=l35 sig_type=std_logic lab=Uc4}
N 640 300 680 300 {lab=VSS}
C {lab_pin.sym} 680 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {W4 high adds load} 650 340 0 0 0.15 0.15 {}
C {capa.sym} 880 300 0 0 {name=CW4U m=1 value=\{2.8f*cscale\}}
N 880 270 880 250 {lab=Uc4}
C {lab_pin.sym} 880 250 0 0 {name=l37 sig_type=std_logic lab=Uc4}
N 880 330 880 350 {lab=VSS}
C {lab_pin.sym} 880 350 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {trim load, weight 16} 910 340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1140 300 0 0 {name=NW5U l=20n nfin=8}
N 1160 270 1200 270 {lab=Umid}
C {lab_pin.sym} 1200 270 0 0 {name=l39 sig_type=std_logic lab=Umid}
N 1120 300 1080 300 {lab=W5}
C {lab_pin.sym} 1080 300 0 1 {name=l40 sig_type=std_logic lab=W5}
N 1160 330 1200 330 {lab=Uc5}
C {lab_pin.sym} 1200 330 0 0 {name=l41 sig_type=std_logic lab=Uc5}
N 1160 300 1200 300 {lab=VSS}
C {lab_pin.sym} 1200 300 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {W5 high adds load} 1170 340 0 0 0.15 0.15 {}
C {capa.sym} 1400 300 0 0 {name=CW5U m=1 value=\{5.6f*cscale\}}
N 1400 270 1400 250 {lab=Uc5}
C {lab_pin.sym} 1400 250 0 0 {name=l43 sig_type=std_logic lab=Uc5}
N 1400 330 1400 350 {lab=VSS}
C {lab_pin.sym} 1400 350 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {trim load, weight 32} 1430 340 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1660 300 0 0 {name=NPD2U l=20n nfin=2}
N 1680 270 1720 270 {lab=UPD}
C {lab_pin.sym} 1720 270 0 0 {name=l45 sig_type=std_logic lab=UPD}
N 1640 300 1600 300 {lab=Umid}
C {lab_pin.sym} 1600 300 0 1 {name=l46 sig_type=std_logic lab=Umid}
N 1680 330 1720 330 {lab=VDD}
C {lab_pin.sym} 1720 330 0 0 {name=l47 sig_type=std_logic lab=VDD}
N 1680 300 1720 300 {lab=VDD}
C {lab_pin.sym} 1720 300 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {clock drive} 1690 340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1920 300 0 0 {name=NND2U l=20n nfin=2}
N 1940 270 1980 270 {lab=UPD}
C {lab_pin.sym} 1980 270 0 0 {name=l49 sig_type=std_logic lab=UPD}
N 1900 300 1860 300 {lab=Umid}
C {lab_pin.sym} 1860 300 0 1 {name=l50 sig_type=std_logic lab=Umid}
N 1940 330 1980 330 {lab=VSS}
C {lab_pin.sym} 1980 330 0 0 {name=l51 sig_type=std_logic lab=VSS}
N 1940 300 1980 300 {lab=VSS}
C {lab_pin.sym} 1980 300 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {clock drive} 1950 340 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 100 500 0 0 {name=NPD1D l=20n nfin=2}
N 120 470 160 470 {lab=Dmid}
C {lab_pin.sym} 160 470 0 0 {name=l53 sig_type=std_logic lab=Dmid}
N 80 500 40 500 {lab=DN}
C {lab_pin.sym} 40 500 0 1 {name=l54 sig_type=std_logic lab=DN}
N 120 530 160 530 {lab=VDD}
C {lab_pin.sym} 160 530 0 0 {name=l55 sig_type=std_logic lab=VDD}
N 120 500 160 500 {lab=VDD}
C {lab_pin.sym} 160 500 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {first stage: its drive against the trim load sets the delay} 130 540 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 360 500 0 0 {name=NND1D l=20n nfin=2}
N 380 470 420 470 {lab=Dmid}
C {lab_pin.sym} 420 470 0 0 {name=l57 sig_type=std_logic lab=Dmid}
N 340 500 300 500 {lab=DN}
C {lab_pin.sym} 300 500 0 1 {name=l58 sig_type=std_logic lab=DN}
N 380 530 420 530 {lab=VSS}
C {lab_pin.sym} 420 530 0 0 {name=l59 sig_type=std_logic lab=VSS}
N 380 500 420 500 {lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {first stage: its drive against the trim load sets the delay} 390 540 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 620 500 0 0 {name=NW0D l=20n nfin=1}
N 640 470 680 470 {lab=Dmid}
C {lab_pin.sym} 680 470 0 0 {name=l61 sig_type=std_logic lab=Dmid}
N 600 500 560 500 {lab=W0}
C {lab_pin.sym} 560 500 0 1 {name=l62 sig_type=std_logic lab=W0}
N 640 530 680 530 {lab=Dc0}
C {lab_pin.sym} 680 530 0 0 {name=l63 sig_type=std_logic lab=Dc0}
N 640 500 680 500 {lab=VSS}
C {lab_pin.sym} 680 500 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {W0 high adds load} 650 540 0 0 0.15 0.15 {}
C {capa.sym} 880 500 0 0 {name=CW0D m=1 value=\{0.175f*cscale\}}
N 880 470 880 450 {lab=Dc0}
C {lab_pin.sym} 880 450 0 0 {name=l65 sig_type=std_logic lab=Dc0}
N 880 530 880 550 {lab=VSS}
C {lab_pin.sym} 880 550 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {trim load, weight 1} 910 540 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1140 500 0 0 {name=NW1D l=20n nfin=1}
N 1160 470 1200 470 {lab=Dmid}
C {lab_pin.sym} 1200 470 0 0 {name=l67 sig_type=std_logic lab=Dmid}
N 1120 500 1080 500 {lab=W1}
C {lab_pin.sym} 1080 500 0 1 {name=l68 sig_type=std_logic lab=W1}
N 1160 530 1200 530 {lab=Dc1}
C {lab_pin.sym} 1200 530 0 0 {name=l69 sig_type=std_logic lab=Dc1}
N 1160 500 1200 500 {lab=VSS}
C {lab_pin.sym} 1200 500 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {W1 high adds load} 1170 540 0 0 0.15 0.15 {}
C {capa.sym} 1400 500 0 0 {name=CW1D m=1 value=\{0.35f*cscale\}}
N 1400 470 1400 450 {lab=Dc1}
C {lab_pin.sym} 1400 450 0 0 {name=l71 sig_type=std_logic lab=Dc1}
N 1400 530 1400 550 {lab=VSS}
C {lab_pin.sym} 1400 550 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {trim load, weight 2} 1430 540 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1660 500 0 0 {name=NW2D l=20n nfin=1}
N 1680 470 1720 470 {lab=Dmid}
C {lab_pin.sym} 1720 470 0 0 {name=l73 sig_type=std_logic lab=Dmid}
N 1640 500 1600 500 {lab=W2}
C {lab_pin.sym} 1600 500 0 1 {name=l74 sig_type=std_logic lab=W2}
N 1680 530 1720 530 {lab=Dc2}
C {lab_pin.sym} 1720 530 0 0 {name=l75 sig_type=std_logic lab=Dc2}
N 1680 500 1720 500 {lab=VSS}
C {lab_pin.sym} 1720 500 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {W2 high adds load} 1690 540 0 0 0.15 0.15 {}
C {capa.sym} 1920 500 0 0 {name=CW2D m=1 value=\{0.7f*cscale\}}
N 1920 470 1920 450 {lab=Dc2}
C {lab_pin.sym} 1920 450 0 0 {name=l77 sig_type=std_logic lab=Dc2}
N 1920 530 1920 550 {lab=VSS}
C {lab_pin.sym} 1920 550 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {trim load, weight 4} 1950 540 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 100 700 0 0 {name=NW3D l=20n nfin=2}
N 120 670 160 670 {lab=Dmid}
C {lab_pin.sym} 160 670 0 0 {name=l79 sig_type=std_logic lab=Dmid}
N 80 700 40 700 {lab=W3}
C {lab_pin.sym} 40 700 0 1 {name=l80 sig_type=std_logic lab=W3}
N 120 730 160 730 {lab=Dc3}
C {lab_pin.sym} 160 730 0 0 {name=l81 sig_type=std_logic lab=Dc3}
N 120 700 160 700 {lab=VSS}
C {lab_pin.sym} 160 700 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {W3 high adds load} 130 740 0 0 0.15 0.15 {}
C {capa.sym} 360 700 0 0 {name=CW3D m=1 value=\{1.4f*cscale\}}
N 360 670 360 650 {lab=Dc3}
C {lab_pin.sym} 360 650 0 0 {name=l83 sig_type=std_logic lab=Dc3}
N 360 730 360 750 {lab=VSS}
C {lab_pin.sym} 360 750 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {trim load, weight 8} 390 740 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 620 700 0 0 {name=NW4D l=20n nfin=4}
N 640 670 680 670 {lab=Dmid}
C {lab_pin.sym} 680 670 0 0 {name=l85 sig_type=std_logic lab=Dmid}
N 600 700 560 700 {lab=W4}
C {lab_pin.sym} 560 700 0 1 {name=l86 sig_type=std_logic lab=W4}
N 640 730 680 730 {lab=Dc4}
C {lab_pin.sym} 680 730 0 0 {name=l87 sig_type=std_logic lab=Dc4}
N 640 700 680 700 {lab=VSS}
C {lab_pin.sym} 680 700 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {W4 high adds load} 650 740 0 0 0.15 0.15 {}
C {capa.sym} 880 700 0 0 {name=CW4D m=1 value=\{2.8f*cscale\}}
N 880 670 880 650 {lab=Dc4}
C {lab_pin.sym} 880 650 0 0 {name=l89 sig_type=std_logic lab=Dc4}
N 880 730 880 750 {lab=VSS}
C {lab_pin.sym} 880 750 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {trim load, weight 16} 910 740 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1140 700 0 0 {name=NW5D l=20n nfin=8}
N 1160 670 1200 670 {lab=Dmid}
C {lab_pin.sym} 1200 670 0 0 {name=l91 sig_type=std_logic lab=Dmid}
N 1120 700 1080 700 {lab=W5}
C {lab_pin.sym} 1080 700 0 1 {name=l92 sig_type=std_logic lab=W5}
N 1160 730 1200 730 {lab=Dc5}
C {lab_pin.sym} 1200 730 0 0 {name=l93 sig_type=std_logic lab=Dc5}
N 1160 700 1200 700 {lab=VSS}
C {lab_pin.sym} 1200 700 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {W5 high adds load} 1170 740 0 0 0.15 0.15 {}
C {capa.sym} 1400 700 0 0 {name=CW5D m=1 value=\{5.6f*cscale\}}
N 1400 670 1400 650 {lab=Dc5}
C {lab_pin.sym} 1400 650 0 0 {name=l95 sig_type=std_logic lab=Dc5}
N 1400 730 1400 750 {lab=VSS}
C {lab_pin.sym} 1400 750 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {trim load, weight 32} 1430 740 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1660 700 0 0 {name=NPD2D l=20n nfin=2}
N 1680 670 1720 670 {lab=DND}
C {lab_pin.sym} 1720 670 0 0 {name=l97 sig_type=std_logic lab=DND}
N 1640 700 1600 700 {lab=Dmid}
C {lab_pin.sym} 1600 700 0 1 {name=l98 sig_type=std_logic lab=Dmid}
N 1680 730 1720 730 {lab=VDD}
C {lab_pin.sym} 1720 730 0 0 {name=l99 sig_type=std_logic lab=VDD}
N 1680 700 1720 700 {lab=VDD}
C {lab_pin.sym} 1720 700 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {clock drive} 1690 740 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1920 700 0 0 {name=NND2D l=20n nfin=2}
N 1940 670 1980 670 {lab=DND}
C {lab_pin.sym} 1980 670 0 0 {name=l101 sig_type=std_logic lab=DND}
N 1900 700 1860 700 {lab=Dmid}
C {lab_pin.sym} 1860 700 0 1 {name=l102 sig_type=std_logic lab=Dmid}
N 1940 730 1980 730 {lab=VSS}
C {lab_pin.sym} 1980 730 0 0 {name=l103 sig_type=std_logic lab=VSS}
N 1940 700 1980 700 {lab=VSS}
C {lab_pin.sym} 1980 700 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {clock drive} 1950 740 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 100 900 0 0 {name=NPEU1 l=20n nfin=1}
N 120 870 160 870 {lab=UPE}
C {lab_pin.sym} 160 870 0 0 {name=l105 sig_type=std_logic lab=UPE}
N 80 900 40 900 {lab=UP}
C {lab_pin.sym} 40 900 0 1 {name=l106 sig_type=std_logic lab=UP}
N 120 930 160 930 {lab=VDD}
C {lab_pin.sym} 160 930 0 0 {name=l107 sig_type=std_logic lab=VDD}
N 120 900 160 900 {lab=VDD}
C {lab_pin.sym} 160 900 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {data path: subtracts a fixed delay} 130 940 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 360 900 0 0 {name=NNEU1 l=20n nfin=1}
N 380 870 420 870 {lab=UPE}
C {lab_pin.sym} 420 870 0 0 {name=l109 sig_type=std_logic lab=UPE}
N 340 900 300 900 {lab=UP}
C {lab_pin.sym} 300 900 0 1 {name=l110 sig_type=std_logic lab=UP}
N 380 930 420 930 {lab=VSS}
C {lab_pin.sym} 420 930 0 0 {name=l111 sig_type=std_logic lab=VSS}
N 380 900 420 900 {lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {data path: subtracts a fixed delay} 390 940 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 620 900 0 0 {name=NPEU2 l=20n nfin=2}
N 640 870 680 870 {lab=UPX}
C {lab_pin.sym} 680 870 0 0 {name=l113 sig_type=std_logic lab=UPX}
N 600 900 560 900 {lab=UPE}
C {lab_pin.sym} 560 900 0 1 {name=l114 sig_type=std_logic lab=UPE}
N 640 930 680 930 {lab=VDD}
C {lab_pin.sym} 680 930 0 0 {name=l115 sig_type=std_logic lab=VDD}
N 640 900 680 900 {lab=VDD}
C {lab_pin.sym} 680 900 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {data path} 650 940 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 880 900 0 0 {name=NNEU2 l=20n nfin=2}
N 900 870 940 870 {lab=UPX}
C {lab_pin.sym} 940 870 0 0 {name=l117 sig_type=std_logic lab=UPX}
N 860 900 820 900 {lab=UPE}
C {lab_pin.sym} 820 900 0 1 {name=l118 sig_type=std_logic lab=UPE}
N 900 930 940 930 {lab=VSS}
C {lab_pin.sym} 940 930 0 0 {name=l119 sig_type=std_logic lab=VSS}
N 900 900 940 900 {lab=VSS}
C {lab_pin.sym} 940 900 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {data path} 910 940 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1140 900 0 0 {name=NPED1 l=20n nfin=1}
N 1160 870 1200 870 {lab=DNE}
C {lab_pin.sym} 1200 870 0 0 {name=l121 sig_type=std_logic lab=DNE}
N 1120 900 1080 900 {lab=DN}
C {lab_pin.sym} 1080 900 0 1 {name=l122 sig_type=std_logic lab=DN}
N 1160 930 1200 930 {lab=VDD}
C {lab_pin.sym} 1200 930 0 0 {name=l123 sig_type=std_logic lab=VDD}
N 1160 900 1200 900 {lab=VDD}
C {lab_pin.sym} 1200 900 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {data path: subtracts a fixed delay} 1170 940 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1400 900 0 0 {name=NNED1 l=20n nfin=1}
N 1420 870 1460 870 {lab=DNE}
C {lab_pin.sym} 1460 870 0 0 {name=l125 sig_type=std_logic lab=DNE}
N 1380 900 1340 900 {lab=DN}
C {lab_pin.sym} 1340 900 0 1 {name=l126 sig_type=std_logic lab=DN}
N 1420 930 1460 930 {lab=VSS}
C {lab_pin.sym} 1460 930 0 0 {name=l127 sig_type=std_logic lab=VSS}
N 1420 900 1460 900 {lab=VSS}
C {lab_pin.sym} 1460 900 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {data path: subtracts a fixed delay} 1430 940 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1660 900 0 0 {name=NPED2 l=20n nfin=2}
N 1680 870 1720 870 {lab=DNX}
C {lab_pin.sym} 1720 870 0 0 {name=l129 sig_type=std_logic lab=DNX}
N 1640 900 1600 900 {lab=DNE}
C {lab_pin.sym} 1600 900 0 1 {name=l130 sig_type=std_logic lab=DNE}
N 1680 930 1720 930 {lab=VDD}
C {lab_pin.sym} 1720 930 0 0 {name=l131 sig_type=std_logic lab=VDD}
N 1680 900 1720 900 {lab=VDD}
C {lab_pin.sym} 1720 900 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {data path} 1690 940 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1920 900 0 0 {name=NNED2 l=20n nfin=2}
N 1940 870 1980 870 {lab=DNX}
C {lab_pin.sym} 1980 870 0 0 {name=l133 sig_type=std_logic lab=DNX}
N 1900 900 1860 900 {lab=DNE}
C {lab_pin.sym} 1860 900 0 1 {name=l134 sig_type=std_logic lab=DNE}
N 1940 930 1980 930 {lab=VSS}
C {lab_pin.sym} 1980 930 0 0 {name=l135 sig_type=std_logic lab=VSS}
N 1940 900 1980 900 {lab=VSS}
C {lab_pin.sym} 1980 900 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {data path} 1950 940 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 100 1100 0 0 {name=NP1F l=20n nfin=2}
N 120 1070 160 1070 {lab=Fa}
C {lab_pin.sym} 160 1070 0 0 {name=l137 sig_type=std_logic lab=Fa}
N 80 1100 40 1100 {lab=DNX}
C {lab_pin.sym} 40 1100 0 1 {name=l138 sig_type=std_logic lab=DNX}
N 120 1130 160 1130 {lab=VDD}
C {lab_pin.sym} 160 1130 0 0 {name=l139 sig_type=std_logic lab=VDD}
N 120 1100 160 1100 {lab=VDD}
C {lab_pin.sym} 160 1100 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {input stage} 130 1140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 360 1100 0 0 {name=NP2F l=20n nfin=2}
N 380 1070 420 1070 {lab=Fx}
C {lab_pin.sym} 420 1070 0 0 {name=l141 sig_type=std_logic lab=Fx}
N 340 1100 300 1100 {lab=UPD}
C {lab_pin.sym} 300 1100 0 1 {name=l142 sig_type=std_logic lab=UPD}
N 380 1130 420 1130 {lab=Fa}
C {lab_pin.sym} 420 1130 0 0 {name=l143 sig_type=std_logic lab=Fa}
N 380 1100 420 1100 {lab=VDD}
C {lab_pin.sym} 420 1100 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {input stage} 390 1140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 620 1100 0 0 {name=NN1F l=20n nfin=2}
N 640 1070 680 1070 {lab=Fx}
C {lab_pin.sym} 680 1070 0 0 {name=l145 sig_type=std_logic lab=Fx}
N 600 1100 560 1100 {lab=DNX}
C {lab_pin.sym} 560 1100 0 1 {name=l146 sig_type=std_logic lab=DNX}
N 640 1130 680 1130 {lab=VSS}
C {lab_pin.sym} 680 1130 0 0 {name=l147 sig_type=std_logic lab=VSS}
N 640 1100 680 1100 {lab=VSS}
C {lab_pin.sym} 680 1100 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {data edge discharges X} 650 1140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 880 1100 0 0 {name=NP3F l=20n nfin=2}
N 900 1070 940 1070 {lab=Fy}
C {lab_pin.sym} 940 1070 0 0 {name=l149 sig_type=std_logic lab=Fy}
N 860 1100 820 1100 {lab=UPD}
C {lab_pin.sym} 820 1100 0 1 {name=l150 sig_type=std_logic lab=UPD}
N 900 1130 940 1130 {lab=VDD}
C {lab_pin.sym} 940 1130 0 0 {name=l151 sig_type=std_logic lab=VDD}
N 900 1100 940 1100 {lab=VDD}
C {lab_pin.sym} 940 1100 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {precharge} 910 1140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1140 1100 0 0 {name=NN2F l=20n nfin=2}
N 1160 1070 1200 1070 {lab=Fy}
C {lab_pin.sym} 1200 1070 0 0 {name=l153 sig_type=std_logic lab=Fy}
N 1120 1100 1080 1100 {lab=Fx}
C {lab_pin.sym} 1080 1100 0 1 {name=l154 sig_type=std_logic lab=Fx}
N 1160 1130 1200 1130 {lab=Fb}
C {lab_pin.sym} 1200 1130 0 0 {name=l155 sig_type=std_logic lab=Fb}
N 1160 1100 1200 1100 {lab=VSS}
C {lab_pin.sym} 1200 1100 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {evaluate} 1170 1140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1400 1100 0 0 {name=NN3F l=20n nfin=2}
N 1420 1070 1460 1070 {lab=Fb}
C {lab_pin.sym} 1460 1070 0 0 {name=l157 sig_type=std_logic lab=Fb}
N 1380 1100 1340 1100 {lab=UPD}
C {lab_pin.sym} 1340 1100 0 1 {name=l158 sig_type=std_logic lab=UPD}
N 1420 1130 1460 1130 {lab=VSS}
C {lab_pin.sym} 1460 1130 0 0 {name=l159 sig_type=std_logic lab=VSS}
N 1420 1100 1460 1100 {lab=VSS}
C {lab_pin.sym} 1460 1100 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {clock foot} 1430 1140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1660 1100 0 0 {name=NP4F l=20n nfin=1}
N 1680 1070 1720 1070 {lab=Fqb}
C {lab_pin.sym} 1720 1070 0 0 {name=l161 sig_type=std_logic lab=Fqb}
N 1640 1100 1600 1100 {lab=Fy}
C {lab_pin.sym} 1600 1100 0 1 {name=l162 sig_type=std_logic lab=Fy}
N 1680 1130 1720 1130 {lab=VDD}
C {lab_pin.sym} 1720 1130 0 0 {name=l163 sig_type=std_logic lab=VDD}
N 1680 1100 1720 1100 {lab=VDD}
C {lab_pin.sym} 1720 1100 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {output stage} 1690 1140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1920 1100 0 0 {name=NN4F l=20n nfin=1}
N 1940 1070 1980 1070 {lab=Fqb}
C {lab_pin.sym} 1980 1070 0 0 {name=l165 sig_type=std_logic lab=Fqb}
N 1900 1100 1860 1100 {lab=UPD}
C {lab_pin.sym} 1860 1100 0 1 {name=l166 sig_type=std_logic lab=UPD}
N 1940 1130 1980 1130 {lab=Fc}
C {lab_pin.sym} 1980 1130 0 0 {name=l167 sig_type=std_logic lab=Fc}
N 1940 1100 1980 1100 {lab=VSS}
C {lab_pin.sym} 1980 1100 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {devices/nmos_lvt.sym} 100 1300 0 0 {name=NN5F l=20n nfin=1}
N 120 1270 160 1270 {lab=Fc}
C {lab_pin.sym} 160 1270 0 0 {name=l169 sig_type=std_logic lab=Fc}
N 80 1300 40 1300 {lab=Fy}
C {lab_pin.sym} 40 1300 0 1 {name=l170 sig_type=std_logic lab=Fy}
N 120 1330 160 1330 {lab=VSS}
C {lab_pin.sym} 160 1330 0 0 {name=l171 sig_type=std_logic lab=VSS}
N 120 1300 160 1300 {lab=VSS}
C {lab_pin.sym} 160 1300 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {devices/pmos_lvt.sym} 360 1300 0 0 {name=NPQF l=20n nfin=1}
N 380 1270 420 1270 {lab=QDN}
C {lab_pin.sym} 420 1270 0 0 {name=l173 sig_type=std_logic lab=QDN}
N 340 1300 300 1300 {lab=Fqb}
C {lab_pin.sym} 300 1300 0 1 {name=l174 sig_type=std_logic lab=Fqb}
N 380 1330 420 1330 {lab=VDD}
C {lab_pin.sym} 420 1330 0 0 {name=l175 sig_type=std_logic lab=VDD}
N 380 1300 420 1300 {lab=VDD}
C {lab_pin.sym} 420 1300 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {static output} 390 1340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 620 1300 0 0 {name=NNQF l=20n nfin=1}
N 640 1270 680 1270 {lab=QDN}
C {lab_pin.sym} 680 1270 0 0 {name=l177 sig_type=std_logic lab=QDN}
N 600 1300 560 1300 {lab=Fqb}
C {lab_pin.sym} 560 1300 0 1 {name=l178 sig_type=std_logic lab=Fqb}
N 640 1330 680 1330 {lab=VSS}
C {lab_pin.sym} 680 1330 0 0 {name=l179 sig_type=std_logic lab=VSS}
N 640 1300 680 1300 {lab=VSS}
C {lab_pin.sym} 680 1300 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {static output} 650 1340 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 880 1300 0 0 {name=NP1G l=20n nfin=2}
N 900 1270 940 1270 {lab=Ga}
C {lab_pin.sym} 940 1270 0 0 {name=l181 sig_type=std_logic lab=Ga}
N 860 1300 820 1300 {lab=UPX}
C {lab_pin.sym} 820 1300 0 1 {name=l182 sig_type=std_logic lab=UPX}
N 900 1330 940 1330 {lab=VDD}
C {lab_pin.sym} 940 1330 0 0 {name=l183 sig_type=std_logic lab=VDD}
N 900 1300 940 1300 {lab=VDD}
C {lab_pin.sym} 940 1300 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {input stage} 910 1340 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1140 1300 0 0 {name=NP2G l=20n nfin=2}
N 1160 1270 1200 1270 {lab=Gx}
C {lab_pin.sym} 1200 1270 0 0 {name=l185 sig_type=std_logic lab=Gx}
N 1120 1300 1080 1300 {lab=DND}
C {lab_pin.sym} 1080 1300 0 1 {name=l186 sig_type=std_logic lab=DND}
N 1160 1330 1200 1330 {lab=Ga}
C {lab_pin.sym} 1200 1330 0 0 {name=l187 sig_type=std_logic lab=Ga}
N 1160 1300 1200 1300 {lab=VDD}
C {lab_pin.sym} 1200 1300 0 0 {name=l188 sig_type=std_logic lab=VDD}
T {input stage} 1170 1340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1400 1300 0 0 {name=NN1G l=20n nfin=2}
N 1420 1270 1460 1270 {lab=Gx}
C {lab_pin.sym} 1460 1270 0 0 {name=l189 sig_type=std_logic lab=Gx}
N 1380 1300 1340 1300 {lab=UPX}
C {lab_pin.sym} 1340 1300 0 1 {name=l190 sig_type=std_logic lab=UPX}
N 1420 1330 1460 1330 {lab=VSS}
C {lab_pin.sym} 1460 1330 0 0 {name=l191 sig_type=std_logic lab=VSS}
N 1420 1300 1460 1300 {lab=VSS}
C {lab_pin.sym} 1460 1300 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {data edge discharges X} 1430 1340 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1660 1300 0 0 {name=NP3G l=20n nfin=2}
N 1680 1270 1720 1270 {lab=Gy}
C {lab_pin.sym} 1720 1270 0 0 {name=l193 sig_type=std_logic lab=Gy}
N 1640 1300 1600 1300 {lab=DND}
C {lab_pin.sym} 1600 1300 0 1 {name=l194 sig_type=std_logic lab=DND}
N 1680 1330 1720 1330 {lab=VDD}
C {lab_pin.sym} 1720 1330 0 0 {name=l195 sig_type=std_logic lab=VDD}
N 1680 1300 1720 1300 {lab=VDD}
C {lab_pin.sym} 1720 1300 0 0 {name=l196 sig_type=std_logic lab=VDD}
T {precharge} 1690 1340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1920 1300 0 0 {name=NN2G l=20n nfin=2}
N 1940 1270 1980 1270 {lab=Gy}
C {lab_pin.sym} 1980 1270 0 0 {name=l197 sig_type=std_logic lab=Gy}
N 1900 1300 1860 1300 {lab=Gx}
C {lab_pin.sym} 1860 1300 0 1 {name=l198 sig_type=std_logic lab=Gx}
N 1940 1330 1980 1330 {lab=Gb}
C {lab_pin.sym} 1980 1330 0 0 {name=l199 sig_type=std_logic lab=Gb}
N 1940 1300 1980 1300 {lab=VSS}
C {lab_pin.sym} 1980 1300 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {evaluate} 1950 1340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 100 1500 0 0 {name=NN3G l=20n nfin=2}
N 120 1470 160 1470 {lab=Gb}
C {lab_pin.sym} 160 1470 0 0 {name=l201 sig_type=std_logic lab=Gb}
N 80 1500 40 1500 {lab=DND}
C {lab_pin.sym} 40 1500 0 1 {name=l202 sig_type=std_logic lab=DND}
N 120 1530 160 1530 {lab=VSS}
C {lab_pin.sym} 160 1530 0 0 {name=l203 sig_type=std_logic lab=VSS}
N 120 1500 160 1500 {lab=VSS}
C {lab_pin.sym} 160 1500 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {clock foot} 130 1540 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 360 1500 0 0 {name=NP4G l=20n nfin=1}
N 380 1470 420 1470 {lab=Gqb}
C {lab_pin.sym} 420 1470 0 0 {name=l205 sig_type=std_logic lab=Gqb}
N 340 1500 300 1500 {lab=Gy}
C {lab_pin.sym} 300 1500 0 1 {name=l206 sig_type=std_logic lab=Gy}
N 380 1530 420 1530 {lab=VDD}
C {lab_pin.sym} 420 1530 0 0 {name=l207 sig_type=std_logic lab=VDD}
N 380 1500 420 1500 {lab=VDD}
C {lab_pin.sym} 420 1500 0 0 {name=l208 sig_type=std_logic lab=VDD}
T {output stage} 390 1540 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 620 1500 0 0 {name=NN4G l=20n nfin=1}
N 640 1470 680 1470 {lab=Gqb}
C {lab_pin.sym} 680 1470 0 0 {name=l209 sig_type=std_logic lab=Gqb}
N 600 1500 560 1500 {lab=DND}
C {lab_pin.sym} 560 1500 0 1 {name=l210 sig_type=std_logic lab=DND}
N 640 1530 680 1530 {lab=Gc}
C {lab_pin.sym} 680 1530 0 0 {name=l211 sig_type=std_logic lab=Gc}
N 640 1500 680 1500 {lab=VSS}
C {lab_pin.sym} 680 1500 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {devices/nmos_lvt.sym} 880 1500 0 0 {name=NN5G l=20n nfin=1}
N 900 1470 940 1470 {lab=Gc}
C {lab_pin.sym} 940 1470 0 0 {name=l213 sig_type=std_logic lab=Gc}
N 860 1500 820 1500 {lab=Gy}
C {lab_pin.sym} 820 1500 0 1 {name=l214 sig_type=std_logic lab=Gy}
N 900 1530 940 1530 {lab=VSS}
C {lab_pin.sym} 940 1530 0 0 {name=l215 sig_type=std_logic lab=VSS}
N 900 1500 940 1500 {lab=VSS}
C {lab_pin.sym} 940 1500 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {devices/pmos_lvt.sym} 1140 1500 0 0 {name=NPQG l=20n nfin=1}
N 1160 1470 1200 1470 {lab=QUP}
C {lab_pin.sym} 1200 1470 0 0 {name=l217 sig_type=std_logic lab=QUP}
N 1120 1500 1080 1500 {lab=Gqb}
C {lab_pin.sym} 1080 1500 0 1 {name=l218 sig_type=std_logic lab=Gqb}
N 1160 1530 1200 1530 {lab=VDD}
C {lab_pin.sym} 1200 1530 0 0 {name=l219 sig_type=std_logic lab=VDD}
N 1160 1500 1200 1500 {lab=VDD}
C {lab_pin.sym} 1200 1500 0 0 {name=l220 sig_type=std_logic lab=VDD}
T {static output} 1170 1540 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1400 1500 0 0 {name=NNQG l=20n nfin=1}
N 1420 1470 1460 1470 {lab=QUP}
C {lab_pin.sym} 1460 1470 0 0 {name=l221 sig_type=std_logic lab=QUP}
N 1380 1500 1340 1500 {lab=Gqb}
C {lab_pin.sym} 1340 1500 0 1 {name=l222 sig_type=std_logic lab=Gqb}
N 1420 1530 1460 1530 {lab=VSS}
C {lab_pin.sym} 1460 1530 0 0 {name=l223 sig_type=std_logic lab=VSS}
N 1420 1500 1460 1500 {lab=VSS}
C {lab_pin.sym} 1460 1500 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {static output} 1430 1540 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1660 1500 0 0 {name=NPA l=20n nfin=1}
N 1680 1470 1720 1470 {lab=INB}
C {lab_pin.sym} 1720 1470 0 0 {name=l225 sig_type=std_logic lab=INB}
N 1640 1500 1600 1500 {lab=QDN}
C {lab_pin.sym} 1600 1500 0 1 {name=l226 sig_type=std_logic lab=QDN}
N 1680 1530 1720 1530 {lab=VDD}
C {lab_pin.sym} 1720 1530 0 0 {name=l227 sig_type=std_logic lab=VDD}
N 1680 1500 1720 1500 {lab=VDD}
C {lab_pin.sym} 1720 1500 0 0 {name=l228 sig_type=std_logic lab=VDD}
T {AND of both sides and RSTN} 1690 1540 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1920 1500 0 0 {name=NPB l=20n nfin=1}
N 1940 1470 1980 1470 {lab=INB}
C {lab_pin.sym} 1980 1470 0 0 {name=l229 sig_type=std_logic lab=INB}
N 1900 1500 1860 1500 {lab=QUP}
C {lab_pin.sym} 1860 1500 0 1 {name=l230 sig_type=std_logic lab=QUP}
N 1940 1530 1980 1530 {lab=VDD}
C {lab_pin.sym} 1980 1530 0 0 {name=l231 sig_type=std_logic lab=VDD}
N 1940 1500 1980 1500 {lab=VDD}
C {lab_pin.sym} 1980 1500 0 0 {name=l232 sig_type=std_logic lab=VDD}
C {devices/pmos_lvt.sym} 100 1700 0 0 {name=NPC l=20n nfin=1}
N 120 1670 160 1670 {lab=INB}
C {lab_pin.sym} 160 1670 0 0 {name=l233 sig_type=std_logic lab=INB}
N 80 1700 40 1700 {lab=RSTN}
C {lab_pin.sym} 40 1700 0 1 {name=l234 sig_type=std_logic lab=RSTN}
N 120 1730 160 1730 {lab=VDD}
C {lab_pin.sym} 160 1730 0 0 {name=l235 sig_type=std_logic lab=VDD}
N 120 1700 160 1700 {lab=VDD}
C {lab_pin.sym} 160 1700 0 0 {name=l236 sig_type=std_logic lab=VDD}
C {devices/nmos_lvt.sym} 360 1700 0 0 {name=NNA l=20n nfin=1}
N 380 1670 420 1670 {lab=INB}
C {lab_pin.sym} 420 1670 0 0 {name=l237 sig_type=std_logic lab=INB}
N 340 1700 300 1700 {lab=QDN}
C {lab_pin.sym} 300 1700 0 1 {name=l238 sig_type=std_logic lab=QDN}
N 380 1730 420 1730 {lab=Am}
C {lab_pin.sym} 420 1730 0 0 {name=l239 sig_type=std_logic lab=Am}
N 380 1700 420 1700 {lab=VSS}
C {lab_pin.sym} 420 1700 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {devices/nmos_lvt.sym} 620 1700 0 0 {name=NNB l=20n nfin=1}
N 640 1670 680 1670 {lab=Am}
C {lab_pin.sym} 680 1670 0 0 {name=l241 sig_type=std_logic lab=Am}
N 600 1700 560 1700 {lab=QUP}
C {lab_pin.sym} 560 1700 0 1 {name=l242 sig_type=std_logic lab=QUP}
N 640 1730 680 1730 {lab=Bm}
C {lab_pin.sym} 680 1730 0 0 {name=l243 sig_type=std_logic lab=Bm}
N 640 1700 680 1700 {lab=VSS}
C {lab_pin.sym} 680 1700 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {devices/nmos_lvt.sym} 880 1700 0 0 {name=NNC l=20n nfin=1}
N 900 1670 940 1670 {lab=Bm}
C {lab_pin.sym} 940 1670 0 0 {name=l245 sig_type=std_logic lab=Bm}
N 860 1700 820 1700 {lab=RSTN}
C {lab_pin.sym} 820 1700 0 1 {name=l246 sig_type=std_logic lab=RSTN}
N 900 1730 940 1730 {lab=VSS}
C {lab_pin.sym} 940 1730 0 0 {name=l247 sig_type=std_logic lab=VSS}
N 900 1700 940 1700 {lab=VSS}
C {lab_pin.sym} 940 1700 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {devices/pmos_lvt.sym} 1140 1700 0 0 {name=NPO l=20n nfin=1}
N 1160 1670 1200 1670 {lab=INWIN}
C {lab_pin.sym} 1200 1670 0 0 {name=l249 sig_type=std_logic lab=INWIN}
N 1120 1700 1080 1700 {lab=INB}
C {lab_pin.sym} 1080 1700 0 1 {name=l250 sig_type=std_logic lab=INB}
N 1160 1730 1200 1730 {lab=VDD}
C {lab_pin.sym} 1200 1730 0 0 {name=l251 sig_type=std_logic lab=VDD}
N 1160 1700 1200 1700 {lab=VDD}
C {lab_pin.sym} 1200 1700 0 0 {name=l252 sig_type=std_logic lab=VDD}
T {output} 1170 1740 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1400 1700 0 0 {name=NNO l=20n nfin=1}
N 1420 1670 1460 1670 {lab=INWIN}
C {lab_pin.sym} 1460 1670 0 0 {name=l253 sig_type=std_logic lab=INWIN}
N 1380 1700 1340 1700 {lab=INB}
C {lab_pin.sym} 1340 1700 0 1 {name=l254 sig_type=std_logic lab=INB}
N 1420 1730 1460 1730 {lab=VSS}
C {lab_pin.sym} 1460 1730 0 0 {name=l255 sig_type=std_logic lab=VSS}
N 1420 1700 1460 1700 {lab=VSS}
C {lab_pin.sym} 1460 1700 0 0 {name=l256 sig_type=std_logic lab=VSS}
T {output} 1430 1740 0 0 0.15 0.15 {}
C {capa.sym} 1660 1700 0 0 {name=Cw_Umid m=1 value=\{cw\}}
N 1660 1670 1660 1650 {lab=Umid}
C {lab_pin.sym} 1660 1650 0 0 {name=l257 sig_type=std_logic lab=Umid}
N 1660 1730 1660 1750 {lab=VSS}
C {lab_pin.sym} 1660 1750 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 1700 0 0 {name=Cw_UP m=1 value=\{cw\}}
N 1920 1670 1920 1650 {lab=UP}
C {lab_pin.sym} 1920 1650 0 0 {name=l259 sig_type=std_logic lab=UP}
N 1920 1730 1920 1750 {lab=VSS}
C {lab_pin.sym} 1920 1750 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {capa.sym} 100 1900 0 0 {name=Cw_W0 m=1 value=\{cw\}}
N 100 1870 100 1850 {lab=W0}
C {lab_pin.sym} 100 1850 0 0 {name=l261 sig_type=std_logic lab=W0}
N 100 1930 100 1950 {lab=VSS}
C {lab_pin.sym} 100 1950 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {capa.sym} 360 1900 0 0 {name=Cw_Uc0 m=1 value=\{cw\}}
N 360 1870 360 1850 {lab=Uc0}
C {lab_pin.sym} 360 1850 0 0 {name=l263 sig_type=std_logic lab=Uc0}
N 360 1930 360 1950 {lab=VSS}
C {lab_pin.sym} 360 1950 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {capa.sym} 620 1900 0 0 {name=Cw_W1 m=1 value=\{cw\}}
N 620 1870 620 1850 {lab=W1}
C {lab_pin.sym} 620 1850 0 0 {name=l265 sig_type=std_logic lab=W1}
N 620 1930 620 1950 {lab=VSS}
C {lab_pin.sym} 620 1950 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {capa.sym} 880 1900 0 0 {name=Cw_Uc1 m=1 value=\{cw\}}
N 880 1870 880 1850 {lab=Uc1}
C {lab_pin.sym} 880 1850 0 0 {name=l267 sig_type=std_logic lab=Uc1}
N 880 1930 880 1950 {lab=VSS}
C {lab_pin.sym} 880 1950 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 1900 0 0 {name=Cw_W2 m=1 value=\{cw\}}
N 1140 1870 1140 1850 {lab=W2}
C {lab_pin.sym} 1140 1850 0 0 {name=l269 sig_type=std_logic lab=W2}
N 1140 1930 1140 1950 {lab=VSS}
C {lab_pin.sym} 1140 1950 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 1900 0 0 {name=Cw_Uc2 m=1 value=\{cw\}}
N 1400 1870 1400 1850 {lab=Uc2}
C {lab_pin.sym} 1400 1850 0 0 {name=l271 sig_type=std_logic lab=Uc2}
N 1400 1930 1400 1950 {lab=VSS}
C {lab_pin.sym} 1400 1950 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {capa.sym} 1660 1900 0 0 {name=Cw_W3 m=1 value=\{cw\}}
N 1660 1870 1660 1850 {lab=W3}
C {lab_pin.sym} 1660 1850 0 0 {name=l273 sig_type=std_logic lab=W3}
N 1660 1930 1660 1950 {lab=VSS}
C {lab_pin.sym} 1660 1950 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 1900 0 0 {name=Cw_Uc3 m=1 value=\{cw\}}
N 1920 1870 1920 1850 {lab=Uc3}
C {lab_pin.sym} 1920 1850 0 0 {name=l275 sig_type=std_logic lab=Uc3}
N 1920 1930 1920 1950 {lab=VSS}
C {lab_pin.sym} 1920 1950 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {capa.sym} 100 2100 0 0 {name=Cw_W4 m=1 value=\{cw\}}
N 100 2070 100 2050 {lab=W4}
C {lab_pin.sym} 100 2050 0 0 {name=l277 sig_type=std_logic lab=W4}
N 100 2130 100 2150 {lab=VSS}
C {lab_pin.sym} 100 2150 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2100 0 0 {name=Cw_Uc4 m=1 value=\{cw\}}
N 360 2070 360 2050 {lab=Uc4}
C {lab_pin.sym} 360 2050 0 0 {name=l279 sig_type=std_logic lab=Uc4}
N 360 2130 360 2150 {lab=VSS}
C {lab_pin.sym} 360 2150 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {capa.sym} 620 2100 0 0 {name=Cw_W5 m=1 value=\{cw\}}
N 620 2070 620 2050 {lab=W5}
C {lab_pin.sym} 620 2050 0 0 {name=l281 sig_type=std_logic lab=W5}
N 620 2130 620 2150 {lab=VSS}
C {lab_pin.sym} 620 2150 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {capa.sym} 880 2100 0 0 {name=Cw_Uc5 m=1 value=\{cw\}}
N 880 2070 880 2050 {lab=Uc5}
C {lab_pin.sym} 880 2050 0 0 {name=l283 sig_type=std_logic lab=Uc5}
N 880 2130 880 2150 {lab=VSS}
C {lab_pin.sym} 880 2150 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 2100 0 0 {name=Cw_UPD m=1 value=\{cw\}}
N 1140 2070 1140 2050 {lab=UPD}
C {lab_pin.sym} 1140 2050 0 0 {name=l285 sig_type=std_logic lab=UPD}
N 1140 2130 1140 2150 {lab=VSS}
C {lab_pin.sym} 1140 2150 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 2100 0 0 {name=Cw_Dmid m=1 value=\{cw\}}
N 1400 2070 1400 2050 {lab=Dmid}
C {lab_pin.sym} 1400 2050 0 0 {name=l287 sig_type=std_logic lab=Dmid}
N 1400 2130 1400 2150 {lab=VSS}
C {lab_pin.sym} 1400 2150 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {capa.sym} 1660 2100 0 0 {name=Cw_DN m=1 value=\{cw\}}
N 1660 2070 1660 2050 {lab=DN}
C {lab_pin.sym} 1660 2050 0 0 {name=l289 sig_type=std_logic lab=DN}
N 1660 2130 1660 2150 {lab=VSS}
C {lab_pin.sym} 1660 2150 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 2100 0 0 {name=Cw_Dc0 m=1 value=\{cw\}}
N 1920 2070 1920 2050 {lab=Dc0}
C {lab_pin.sym} 1920 2050 0 0 {name=l291 sig_type=std_logic lab=Dc0}
N 1920 2130 1920 2150 {lab=VSS}
C {lab_pin.sym} 1920 2150 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {capa.sym} 100 2300 0 0 {name=Cw_Dc1 m=1 value=\{cw\}}
N 100 2270 100 2250 {lab=Dc1}
C {lab_pin.sym} 100 2250 0 0 {name=l293 sig_type=std_logic lab=Dc1}
N 100 2330 100 2350 {lab=VSS}
C {lab_pin.sym} 100 2350 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2300 0 0 {name=Cw_Dc2 m=1 value=\{cw\}}
N 360 2270 360 2250 {lab=Dc2}
C {lab_pin.sym} 360 2250 0 0 {name=l295 sig_type=std_logic lab=Dc2}
N 360 2330 360 2350 {lab=VSS}
C {lab_pin.sym} 360 2350 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {capa.sym} 620 2300 0 0 {name=Cw_Dc3 m=1 value=\{cw\}}
N 620 2270 620 2250 {lab=Dc3}
C {lab_pin.sym} 620 2250 0 0 {name=l297 sig_type=std_logic lab=Dc3}
N 620 2330 620 2350 {lab=VSS}
C {lab_pin.sym} 620 2350 0 0 {name=l298 sig_type=std_logic lab=VSS}
C {capa.sym} 880 2300 0 0 {name=Cw_Dc4 m=1 value=\{cw\}}
N 880 2270 880 2250 {lab=Dc4}
C {lab_pin.sym} 880 2250 0 0 {name=l299 sig_type=std_logic lab=Dc4}
N 880 2330 880 2350 {lab=VSS}
C {lab_pin.sym} 880 2350 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 2300 0 0 {name=Cw_Dc5 m=1 value=\{cw\}}
N 1140 2270 1140 2250 {lab=Dc5}
C {lab_pin.sym} 1140 2250 0 0 {name=l301 sig_type=std_logic lab=Dc5}
N 1140 2330 1140 2350 {lab=VSS}
C {lab_pin.sym} 1140 2350 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 2300 0 0 {name=Cw_DND m=1 value=\{cw\}}
N 1400 2270 1400 2250 {lab=DND}
C {lab_pin.sym} 1400 2250 0 0 {name=l303 sig_type=std_logic lab=DND}
N 1400 2330 1400 2350 {lab=VSS}
C {lab_pin.sym} 1400 2350 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {capa.sym} 1660 2300 0 0 {name=Cw_UPE m=1 value=\{cw\}}
N 1660 2270 1660 2250 {lab=UPE}
C {lab_pin.sym} 1660 2250 0 0 {name=l305 sig_type=std_logic lab=UPE}
N 1660 2330 1660 2350 {lab=VSS}
C {lab_pin.sym} 1660 2350 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 2300 0 0 {name=Cw_UPX m=1 value=\{cw\}}
N 1920 2270 1920 2250 {lab=UPX}
C {lab_pin.sym} 1920 2250 0 0 {name=l307 sig_type=std_logic lab=UPX}
N 1920 2330 1920 2350 {lab=VSS}
C {lab_pin.sym} 1920 2350 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {capa.sym} 100 2500 0 0 {name=Cw_DNE m=1 value=\{cw\}}
N 100 2470 100 2450 {lab=DNE}
C {lab_pin.sym} 100 2450 0 0 {name=l309 sig_type=std_logic lab=DNE}
N 100 2530 100 2550 {lab=VSS}
C {lab_pin.sym} 100 2550 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2500 0 0 {name=Cw_DNX m=1 value=\{cw\}}
N 360 2470 360 2450 {lab=DNX}
C {lab_pin.sym} 360 2450 0 0 {name=l311 sig_type=std_logic lab=DNX}
N 360 2530 360 2550 {lab=VSS}
C {lab_pin.sym} 360 2550 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {capa.sym} 620 2500 0 0 {name=Cw_Fa m=1 value=\{cw\}}
N 620 2470 620 2450 {lab=Fa}
C {lab_pin.sym} 620 2450 0 0 {name=l313 sig_type=std_logic lab=Fa}
N 620 2530 620 2550 {lab=VSS}
C {lab_pin.sym} 620 2550 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {capa.sym} 880 2500 0 0 {name=Cw_Fx m=1 value=\{cw\}}
N 880 2470 880 2450 {lab=Fx}
C {lab_pin.sym} 880 2450 0 0 {name=l315 sig_type=std_logic lab=Fx}
N 880 2530 880 2550 {lab=VSS}
C {lab_pin.sym} 880 2550 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 2500 0 0 {name=Cw_Fy m=1 value=\{cw\}}
N 1140 2470 1140 2450 {lab=Fy}
C {lab_pin.sym} 1140 2450 0 0 {name=l317 sig_type=std_logic lab=Fy}
N 1140 2530 1140 2550 {lab=VSS}
C {lab_pin.sym} 1140 2550 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 2500 0 0 {name=Cw_Fb m=1 value=\{cw\}}
N 1400 2470 1400 2450 {lab=Fb}
C {lab_pin.sym} 1400 2450 0 0 {name=l319 sig_type=std_logic lab=Fb}
N 1400 2530 1400 2550 {lab=VSS}
C {lab_pin.sym} 1400 2550 0 0 {name=l320 sig_type=std_logic lab=VSS}
C {capa.sym} 1660 2500 0 0 {name=Cw_Fqb m=1 value=\{cw\}}
N 1660 2470 1660 2450 {lab=Fqb}
C {lab_pin.sym} 1660 2450 0 0 {name=l321 sig_type=std_logic lab=Fqb}
N 1660 2530 1660 2550 {lab=VSS}
C {lab_pin.sym} 1660 2550 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 2500 0 0 {name=Cw_Fc m=1 value=\{cw\}}
N 1920 2470 1920 2450 {lab=Fc}
C {lab_pin.sym} 1920 2450 0 0 {name=l323 sig_type=std_logic lab=Fc}
N 1920 2530 1920 2550 {lab=VSS}
C {lab_pin.sym} 1920 2550 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {capa.sym} 100 2700 0 0 {name=Cw_QDN m=1 value=\{cw\}}
N 100 2670 100 2650 {lab=QDN}
C {lab_pin.sym} 100 2650 0 0 {name=l325 sig_type=std_logic lab=QDN}
N 100 2730 100 2750 {lab=VSS}
C {lab_pin.sym} 100 2750 0 0 {name=l326 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2700 0 0 {name=Cw_Ga m=1 value=\{cw\}}
N 360 2670 360 2650 {lab=Ga}
C {lab_pin.sym} 360 2650 0 0 {name=l327 sig_type=std_logic lab=Ga}
N 360 2730 360 2750 {lab=VSS}
C {lab_pin.sym} 360 2750 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {capa.sym} 620 2700 0 0 {name=Cw_Gx m=1 value=\{cw\}}
N 620 2670 620 2650 {lab=Gx}
C {lab_pin.sym} 620 2650 0 0 {name=l329 sig_type=std_logic lab=Gx}
N 620 2730 620 2750 {lab=VSS}
C {lab_pin.sym} 620 2750 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {capa.sym} 880 2700 0 0 {name=Cw_Gy m=1 value=\{cw\}}
N 880 2670 880 2650 {lab=Gy}
C {lab_pin.sym} 880 2650 0 0 {name=l331 sig_type=std_logic lab=Gy}
N 880 2730 880 2750 {lab=VSS}
C {lab_pin.sym} 880 2750 0 0 {name=l332 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 2700 0 0 {name=Cw_Gb m=1 value=\{cw\}}
N 1140 2670 1140 2650 {lab=Gb}
C {lab_pin.sym} 1140 2650 0 0 {name=l333 sig_type=std_logic lab=Gb}
N 1140 2730 1140 2750 {lab=VSS}
C {lab_pin.sym} 1140 2750 0 0 {name=l334 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 2700 0 0 {name=Cw_Gqb m=1 value=\{cw\}}
N 1400 2670 1400 2650 {lab=Gqb}
C {lab_pin.sym} 1400 2650 0 0 {name=l335 sig_type=std_logic lab=Gqb}
N 1400 2730 1400 2750 {lab=VSS}
C {lab_pin.sym} 1400 2750 0 0 {name=l336 sig_type=std_logic lab=VSS}
C {capa.sym} 1660 2700 0 0 {name=Cw_Gc m=1 value=\{cw\}}
N 1660 2670 1660 2650 {lab=Gc}
C {lab_pin.sym} 1660 2650 0 0 {name=l337 sig_type=std_logic lab=Gc}
N 1660 2730 1660 2750 {lab=VSS}
C {lab_pin.sym} 1660 2750 0 0 {name=l338 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 2700 0 0 {name=Cw_QUP m=1 value=\{cw\}}
N 1920 2670 1920 2650 {lab=QUP}
C {lab_pin.sym} 1920 2650 0 0 {name=l339 sig_type=std_logic lab=QUP}
N 1920 2730 1920 2750 {lab=VSS}
C {lab_pin.sym} 1920 2750 0 0 {name=l340 sig_type=std_logic lab=VSS}
C {capa.sym} 100 2900 0 0 {name=Cw_INB m=1 value=\{cw\}}
N 100 2870 100 2850 {lab=INB}
C {lab_pin.sym} 100 2850 0 0 {name=l341 sig_type=std_logic lab=INB}
N 100 2930 100 2950 {lab=VSS}
C {lab_pin.sym} 100 2950 0 0 {name=l342 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2900 0 0 {name=Cw_RSTN m=1 value=\{cw\}}
N 360 2870 360 2850 {lab=RSTN}
C {lab_pin.sym} 360 2850 0 0 {name=l343 sig_type=std_logic lab=RSTN}
N 360 2930 360 2950 {lab=VSS}
C {lab_pin.sym} 360 2950 0 0 {name=l344 sig_type=std_logic lab=VSS}
C {capa.sym} 620 2900 0 0 {name=Cw_Am m=1 value=\{cw\}}
N 620 2870 620 2850 {lab=Am}
C {lab_pin.sym} 620 2850 0 0 {name=l345 sig_type=std_logic lab=Am}
N 620 2930 620 2950 {lab=VSS}
C {lab_pin.sym} 620 2950 0 0 {name=l346 sig_type=std_logic lab=VSS}
C {capa.sym} 880 2900 0 0 {name=Cw_Bm m=1 value=\{cw\}}
N 880 2870 880 2850 {lab=Bm}
C {lab_pin.sym} 880 2850 0 0 {name=l347 sig_type=std_logic lab=Bm}
N 880 2930 880 2950 {lab=VSS}
C {lab_pin.sym} 880 2950 0 0 {name=l348 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 2900 0 0 {name=Cw_INWIN m=1 value=\{cw\}}
N 1140 2870 1140 2850 {lab=INWIN}
C {lab_pin.sym} 1140 2850 0 0 {name=l349 sig_type=std_logic lab=INWIN}
N 1140 2930 1140 2950 {lab=VSS}
C {lab_pin.sym} 1140 2950 0 0 {name=l350 sig_type=std_logic lab=VSS}
