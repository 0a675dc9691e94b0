v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

T {div23: Vaucher 2/3 cell of two TSPC flops with embedded logic} 0 -220 0 0 0.4 0.4 {}
C {iopin.sym} 0 -140 0 0 {name=p1 lab=VDD}
N 0 -140 0 -110 {lab=VDD}
C {lab_pin.sym} 0 -110 0 0 {name=l_p1 sig_type=std_logic lab=VDD}
C {iopin.sym} 120 -140 0 0 {name=p2 lab=VSS}
N 120 -140 120 -110 {lab=VSS}
C {lab_pin.sym} 120 -110 0 0 {name=l_p2 sig_type=std_logic lab=VSS}
C {ipin.sym} 240 -140 0 0 {name=p3 lab=CKIN}
N 240 -140 240 -110 {lab=CKIN}
C {lab_pin.sym} 240 -110 0 0 {name=l_p3 sig_type=std_logic lab=CKIN}
C {ipin.sym} 360 -140 0 0 {name=p4 lab=MODIN}
N 360 -140 360 -110 {lab=MODIN}
C {lab_pin.sym} 360 -110 0 0 {name=l_p4 sig_type=std_logic lab=MODIN}
C {ipin.sym} 480 -140 0 0 {name=p5 lab=P}
N 480 -140 480 -110 {lab=P}
C {lab_pin.sym} 480 -110 0 0 {name=l_p5 sig_type=std_logic lab=P}
C {opin.sym} 600 -140 0 0 {name=p6 lab=CKOUT}
N 600 -140 600 -110 {lab=CKOUT}
C {lab_pin.sym} 600 -110 0 0 {name=l_p6 sig_type=std_logic lab=CKOUT}
C {opin.sym} 720 -140 0 0 {name=p7 lab=MODOUT}
N 720 -140 720 -110 {lab=MODOUT}
C {lab_pin.sym} 720 -110 0 0 {name=l_p7 sig_type=std_logic lab=MODOUT}
T {prescaler flop, stage 1: fs1 = not(F + MODOUT.P) while CKIN is low} -60 40 0 0 0.3 0.3 {}
C {devices/pmos_lvt.sym} 60 130 0 0 {name=NP1 l=20n nfin=2}
N 80 100 80 80 {lab=fp1}
C {lab_pin.sym} 80 80 0 0 {name=l1 sig_type=std_logic lab=fp1}
N 40 130 20 130 {lab=CKOUT}
C {lab_pin.sym} 20 130 0 0 {name=l2 sig_type=std_logic lab=CKOUT}
N 80 160 80 180 {lab=VDD}
C {lab_pin.sym} 80 180 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 80 130 100 130 {lab=VDD}
C {lab_pin.sym} 100 130 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {nfin 2: three in series, pulls fs1 up in a half cycle} 20 190 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 320 130 0 0 {name=NP2 l=20n nfin=2}
N 340 100 340 80 {lab=fp2}
C {lab_pin.sym} 340 80 0 0 {name=l5 sig_type=std_logic lab=fp2}
N 300 130 280 130 {lab=MODOUT}
C {lab_pin.sym} 280 130 0 0 {name=l6 sig_type=std_logic lab=MODOUT}
N 340 160 340 180 {lab=fp1}
C {lab_pin.sym} 340 180 0 0 {name=l7 sig_type=std_logic lab=fp1}
N 340 130 360 130 {lab=VDD}
C {lab_pin.sym} 360 130 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {swallow term} 280 190 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 580 130 0 0 {name=NP3 l=20n nfin=2}
N 600 100 600 80 {lab=fp2}
C {lab_pin.sym} 600 80 0 0 {name=l9 sig_type=std_logic lab=fp2}
N 560 130 540 130 {lab=P}
C {lab_pin.sym} 540 130 0 0 {name=l10 sig_type=std_logic lab=P}
N 600 160 600 180 {lab=fp1}
C {lab_pin.sym} 600 180 0 0 {name=l11 sig_type=std_logic lab=fp1}
N 600 130 620 130 {lab=VDD}
C {lab_pin.sym} 620 130 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {P static} 540 190 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 840 130 0 0 {name=NP4 l=20n nfin=2}
N 860 100 860 80 {lab=fs1}
C {lab_pin.sym} 860 80 0 0 {name=l13 sig_type=std_logic lab=fs1}
N 820 130 800 130 {lab=CKIN}
C {lab_pin.sym} 800 130 0 0 {name=l14 sig_type=std_logic lab=CKIN}
N 860 160 860 180 {lab=fp2}
C {lab_pin.sym} 860 180 0 0 {name=l15 sig_type=std_logic lab=fp2}
N 860 130 880 130 {lab=VDD}
C {lab_pin.sym} 880 130 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {clock next to fs1: keeps the stack off it} 800 190 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1100 130 0 0 {name=NN1 l=20n nfin=2}
N 1120 100 1120 80 {lab=fs1}
C {lab_pin.sym} 1120 80 0 0 {name=l17 sig_type=std_logic lab=fs1}
N 1080 130 1060 130 {lab=CKOUT}
C {lab_pin.sym} 1060 130 0 0 {name=l18 sig_type=std_logic lab=CKOUT}
N 1120 160 1120 180 {lab=VSS}
C {lab_pin.sym} 1120 180 0 0 {name=l19 sig_type=std_logic lab=VSS}
N 1120 130 1140 130 {lab=VSS}
C {lab_pin.sym} 1140 130 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {toggle} 1060 190 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1360 130 0 0 {name=NN2 l=20n nfin=2}
N 1380 100 1380 80 {lab=fs1}
C {lab_pin.sym} 1380 80 0 0 {name=l21 sig_type=std_logic lab=fs1}
N 1340 130 1320 130 {lab=P}
C {lab_pin.sym} 1320 130 0 0 {name=l22 sig_type=std_logic lab=P}
N 1380 160 1380 180 {lab=fn1}
C {lab_pin.sym} 1380 180 0 0 {name=l23 sig_type=std_logic lab=fn1}
N 1380 130 1400 130 {lab=VSS}
C {lab_pin.sym} 1400 130 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {P next to fs1: MODOUT's edge can't kick it} 1320 190 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1620 130 0 0 {name=NN3 l=20n nfin=2}
N 1640 100 1640 80 {lab=fn1}
C {lab_pin.sym} 1640 80 0 0 {name=l25 sig_type=std_logic lab=fn1}
N 1600 130 1580 130 {lab=MODOUT}
C {lab_pin.sym} 1580 130 0 0 {name=l26 sig_type=std_logic lab=MODOUT}
N 1640 160 1640 180 {lab=VSS}
C {lab_pin.sym} 1640 180 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 1640 130 1660 130 {lab=VSS}
C {lab_pin.sym} 1660 130 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {swallow} 1580 190 0 0 0.2 0.2 {}
T {prescaler flop, stages 2 and 3: CKOUT takes fs1 at the rising edge} -60 300 0 0 0.3 0.3 {}
C {devices/pmos_lvt.sym} 60 390 0 0 {name=NP5 l=20n nfin=2}
N 80 360 80 340 {lab=fs2}
C {lab_pin.sym} 80 340 0 0 {name=l29 sig_type=std_logic lab=fs2}
N 40 390 20 390 {lab=CKIN}
C {lab_pin.sym} 20 390 0 0 {name=l30 sig_type=std_logic lab=CKIN}
N 80 420 80 440 {lab=VDD}
C {lab_pin.sym} 80 440 0 0 {name=l31 sig_type=std_logic lab=VDD}
N 80 390 100 390 {lab=VDD}
C {lab_pin.sym} 100 390 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {precharge, nfin 2} 20 450 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 320 390 0 0 {name=NN4 l=20n nfin=2}
N 340 360 340 340 {lab=fs2}
C {lab_pin.sym} 340 340 0 0 {name=l33 sig_type=std_logic lab=fs2}
N 300 390 280 390 {lab=fs1}
C {lab_pin.sym} 280 390 0 0 {name=l34 sig_type=std_logic lab=fs1}
N 340 420 340 440 {lab=fn2}
C {lab_pin.sym} 340 440 0 0 {name=l35 sig_type=std_logic lab=fn2}
N 340 390 360 390 {lab=VSS}
C {lab_pin.sym} 360 390 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {evaluate, nfin 2} 280 450 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 580 390 0 0 {name=NN5 l=20n nfin=2}
N 600 360 600 340 {lab=fn2}
C {lab_pin.sym} 600 340 0 0 {name=l37 sig_type=std_logic lab=fn2}
N 560 390 540 390 {lab=CKIN}
C {lab_pin.sym} 540 390 0 0 {name=l38 sig_type=std_logic lab=CKIN}
N 600 420 600 440 {lab=VSS}
C {lab_pin.sym} 600 440 0 0 {name=l39 sig_type=std_logic lab=VSS}
N 600 390 620 390 {lab=VSS}
C {lab_pin.sym} 620 390 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {clock foot} 540 450 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 840 390 0 0 {name=NP6 l=20n nfin=3}
N 860 360 860 340 {lab=CKOUT}
C {lab_pin.sym} 860 340 0 0 {name=l41 sig_type=std_logic lab=CKOUT}
N 820 390 800 390 {lab=fs2}
C {lab_pin.sym} 800 390 0 0 {name=l42 sig_type=std_logic lab=fs2}
N 860 420 860 440 {lab=VDD}
C {lab_pin.sym} 860 440 0 0 {name=l43 sig_type=std_logic lab=VDD}
N 860 390 880 390 {lab=VDD}
C {lab_pin.sym} 880 390 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {nfin 3: drives the next cell's clock} 800 450 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1100 390 0 0 {name=NN6 l=20n nfin=3}
N 1120 360 1120 340 {lab=CKOUT}
C {lab_pin.sym} 1120 340 0 0 {name=l45 sig_type=std_logic lab=CKOUT}
N 1080 390 1060 390 {lab=CKIN}
C {lab_pin.sym} 1060 390 0 0 {name=l46 sig_type=std_logic lab=CKIN}
N 1120 420 1120 440 {lab=fn3}
C {lab_pin.sym} 1120 440 0 0 {name=l47 sig_type=std_logic lab=fn3}
N 1120 390 1140 390 {lab=VSS}
C {lab_pin.sym} 1140 390 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {nfin 3: as NP6} 1060 450 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1360 390 0 0 {name=NN7 l=20n nfin=3}
N 1380 360 1380 340 {lab=fn3}
C {lab_pin.sym} 1380 340 0 0 {name=l49 sig_type=std_logic lab=fn3}
N 1340 390 1320 390 {lab=fs2}
C {lab_pin.sym} 1320 390 0 0 {name=l50 sig_type=std_logic lab=fs2}
N 1380 420 1380 440 {lab=VSS}
C {lab_pin.sym} 1380 440 0 0 {name=l51 sig_type=std_logic lab=VSS}
N 1380 390 1400 390 {lab=VSS}
C {lab_pin.sym} 1400 390 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {nfin 3: as NP6} 1320 450 0 0 0.2 0.2 {}
T {end-of-cycle flop, stage 1: es1 = not(MODIN.F) while CKIN is low} -60 560 0 0 0.3 0.3 {}
C {devices/pmos_lvt.sym} 60 650 0 0 {name=NP7 l=20n nfin=2}
N 80 620 80 600 {lab=ep1}
C {lab_pin.sym} 80 600 0 0 {name=l53 sig_type=std_logic lab=ep1}
N 40 650 20 650 {lab=MODIN}
C {lab_pin.sym} 20 650 0 0 {name=l54 sig_type=std_logic lab=MODIN}
N 80 680 80 700 {lab=VDD}
C {lab_pin.sym} 80 700 0 0 {name=l55 sig_type=std_logic lab=VDD}
N 80 650 100 650 {lab=VDD}
C {lab_pin.sym} 100 650 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {nfin 2} 20 710 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 320 650 0 0 {name=NP8 l=20n nfin=2}
N 340 620 340 600 {lab=ep1}
C {lab_pin.sym} 340 600 0 0 {name=l57 sig_type=std_logic lab=ep1}
N 300 650 280 650 {lab=CKOUT}
C {lab_pin.sym} 280 650 0 0 {name=l58 sig_type=std_logic lab=CKOUT}
N 340 680 340 700 {lab=VDD}
C {lab_pin.sym} 340 700 0 0 {name=l59 sig_type=std_logic lab=VDD}
N 340 650 360 650 {lab=VDD}
C {lab_pin.sym} 360 650 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {nfin 2} 280 710 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 580 650 0 0 {name=NP9 l=20n nfin=2}
N 600 620 600 600 {lab=es1}
C {lab_pin.sym} 600 600 0 0 {name=l61 sig_type=std_logic lab=es1}
N 560 650 540 650 {lab=CKIN}
C {lab_pin.sym} 540 650 0 0 {name=l62 sig_type=std_logic lab=CKIN}
N 600 680 600 700 {lab=ep1}
C {lab_pin.sym} 600 700 0 0 {name=l63 sig_type=std_logic lab=ep1}
N 600 650 620 650 {lab=VDD}
C {lab_pin.sym} 620 650 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {clock next to es1} 540 710 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 840 650 0 0 {name=NN8 l=20n nfin=2}
N 860 620 860 600 {lab=es1}
C {lab_pin.sym} 860 600 0 0 {name=l65 sig_type=std_logic lab=es1}
N 820 650 800 650 {lab=MODIN}
C {lab_pin.sym} 800 650 0 0 {name=l66 sig_type=std_logic lab=MODIN}
N 860 680 860 700 {lab=en1}
C {lab_pin.sym} 860 700 0 0 {name=l67 sig_type=std_logic lab=en1}
N 860 650 880 650 {lab=VSS}
C {lab_pin.sym} 880 650 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {nfin 2} 800 710 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1100 650 0 0 {name=NN9 l=20n nfin=2}
N 1120 620 1120 600 {lab=en1}
C {lab_pin.sym} 1120 600 0 0 {name=l69 sig_type=std_logic lab=en1}
N 1080 650 1060 650 {lab=CKOUT}
C {lab_pin.sym} 1060 650 0 0 {name=l70 sig_type=std_logic lab=CKOUT}
N 1120 680 1120 700 {lab=VSS}
C {lab_pin.sym} 1120 700 0 0 {name=l71 sig_type=std_logic lab=VSS}
N 1120 650 1140 650 {lab=VSS}
C {lab_pin.sym} 1140 650 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {nfin 2} 1060 710 0 0 0.2 0.2 {}
T {end-of-cycle flop, stages 2 and 3, and the MODOUT inverter} -60 820 0 0 0.3 0.3 {}
C {devices/pmos_lvt.sym} 60 910 0 0 {name=NP10 l=20n nfin=2}
N 80 880 80 860 {lab=es2}
C {lab_pin.sym} 80 860 0 0 {name=l73 sig_type=std_logic lab=es2}
N 40 910 20 910 {lab=CKIN}
C {lab_pin.sym} 20 910 0 0 {name=l74 sig_type=std_logic lab=CKIN}
N 80 940 80 960 {lab=VDD}
C {lab_pin.sym} 80 960 0 0 {name=l75 sig_type=std_logic lab=VDD}
N 80 910 100 910 {lab=VDD}
C {lab_pin.sym} 100 910 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {precharge} 20 970 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 320 910 0 0 {name=NN10 l=20n nfin=2}
N 340 880 340 860 {lab=es2}
C {lab_pin.sym} 340 860 0 0 {name=l77 sig_type=std_logic lab=es2}
N 300 910 280 910 {lab=es1}
C {lab_pin.sym} 280 910 0 0 {name=l78 sig_type=std_logic lab=es1}
N 340 940 340 960 {lab=en2}
C {lab_pin.sym} 340 960 0 0 {name=l79 sig_type=std_logic lab=en2}
N 340 910 360 910 {lab=VSS}
C {lab_pin.sym} 360 910 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {evaluate} 280 970 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 580 910 0 0 {name=NN11 l=20n nfin=2}
N 600 880 600 860 {lab=en2}
C {lab_pin.sym} 600 860 0 0 {name=l81 sig_type=std_logic lab=en2}
N 560 910 540 910 {lab=CKIN}
C {lab_pin.sym} 540 910 0 0 {name=l82 sig_type=std_logic lab=CKIN}
N 600 940 600 960 {lab=VSS}
C {lab_pin.sym} 600 960 0 0 {name=l83 sig_type=std_logic lab=VSS}
N 600 910 620 910 {lab=VSS}
C {lab_pin.sym} 620 910 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {clock foot} 540 970 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 840 910 0 0 {name=NP11 l=20n nfin=2}
N 860 880 860 860 {lab=modb}
C {lab_pin.sym} 860 860 0 0 {name=l85 sig_type=std_logic lab=modb}
N 820 910 800 910 {lab=es2}
C {lab_pin.sym} 800 910 0 0 {name=l86 sig_type=std_logic lab=es2}
N 860 940 860 960 {lab=VDD}
C {lab_pin.sym} 860 960 0 0 {name=l87 sig_type=std_logic lab=VDD}
N 860 910 880 910 {lab=VDD}
C {lab_pin.sym} 880 910 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {drives one inverter} 800 970 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1100 910 0 0 {name=NN12 l=20n nfin=2}
N 1120 880 1120 860 {lab=modb}
C {lab_pin.sym} 1120 860 0 0 {name=l89 sig_type=std_logic lab=modb}
N 1080 910 1060 910 {lab=CKIN}
C {lab_pin.sym} 1060 910 0 0 {name=l90 sig_type=std_logic lab=CKIN}
N 1120 940 1120 960 {lab=en3}
C {lab_pin.sym} 1120 960 0 0 {name=l91 sig_type=std_logic lab=en3}
N 1120 910 1140 910 {lab=VSS}
C {lab_pin.sym} 1140 910 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {nfin 2} 1060 970 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1360 910 0 0 {name=NN13 l=20n nfin=2}
N 1380 880 1380 860 {lab=en3}
C {lab_pin.sym} 1380 860 0 0 {name=l93 sig_type=std_logic lab=en3}
N 1340 910 1320 910 {lab=es2}
C {lab_pin.sym} 1320 910 0 0 {name=l94 sig_type=std_logic lab=es2}
N 1380 940 1380 960 {lab=VSS}
C {lab_pin.sym} 1380 960 0 0 {name=l95 sig_type=std_logic lab=VSS}
N 1380 910 1400 910 {lab=VSS}
C {lab_pin.sym} 1400 910 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {nfin 2} 1320 970 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1620 910 0 0 {name=NP12 l=20n nfin=2}
N 1640 880 1640 860 {lab=MODOUT}
C {lab_pin.sym} 1640 860 0 0 {name=l97 sig_type=std_logic lab=MODOUT}
N 1600 910 1580 910 {lab=modb}
C {lab_pin.sym} 1580 910 0 0 {name=l98 sig_type=std_logic lab=modb}
N 1640 940 1640 960 {lab=VDD}
C {lab_pin.sym} 1640 960 0 0 {name=l99 sig_type=std_logic lab=VDD}
N 1640 910 1660 910 {lab=VDD}
C {lab_pin.sym} 1660 910 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {static MODOUT: drives two cells} 1580 970 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1880 910 0 0 {name=NN14 l=20n nfin=2}
N 1900 880 1900 860 {lab=MODOUT}
C {lab_pin.sym} 1900 860 0 0 {name=l101 sig_type=std_logic lab=MODOUT}
N 1860 910 1840 910 {lab=modb}
C {lab_pin.sym} 1840 910 0 0 {name=l102 sig_type=std_logic lab=modb}
N 1900 940 1900 960 {lab=VSS}
C {lab_pin.sym} 1900 960 0 0 {name=l103 sig_type=std_logic lab=VSS}
N 1900 910 1920 910 {lab=VSS}
C {lab_pin.sym} 1920 910 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {as NP12} 1840 970 0 0 0.2 0.2 {}
T {wire load of every local net} -60 1120 0 0 0.3 0.3 {}
C {capa.sym} 60 1190 0 0 {name=C1 m=1 value=\{cw\}}
N 60 1160 60 1145 {lab=fp1}
C {lab_pin.sym} 60 1145 0 0 {name=l105 sig_type=std_logic lab=fp1}
N 60 1220 60 1235 {lab=VSS}
C {lab_pin.sym} 60 1235 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {capa.sym} 180 1190 0 0 {name=C2 m=1 value=\{cw\}}
N 180 1160 180 1145 {lab=fp2}
C {lab_pin.sym} 180 1145 0 0 {name=l107 sig_type=std_logic lab=fp2}
N 180 1220 180 1235 {lab=VSS}
C {lab_pin.sym} 180 1235 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {capa.sym} 300 1190 0 0 {name=C3 m=1 value=\{cw\}}
N 300 1160 300 1145 {lab=fs1}
C {lab_pin.sym} 300 1145 0 0 {name=l109 sig_type=std_logic lab=fs1}
N 300 1220 300 1235 {lab=VSS}
C {lab_pin.sym} 300 1235 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {capa.sym} 420 1190 0 0 {name=C4 m=1 value=\{cw\}}
N 420 1160 420 1145 {lab=fn1}
C {lab_pin.sym} 420 1145 0 0 {name=l111 sig_type=std_logic lab=fn1}
N 420 1220 420 1235 {lab=VSS}
C {lab_pin.sym} 420 1235 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {capa.sym} 540 1190 0 0 {name=C5 m=1 value=\{cw\}}
N 540 1160 540 1145 {lab=fs2}
C {lab_pin.sym} 540 1145 0 0 {name=l113 sig_type=std_logic lab=fs2}
N 540 1220 540 1235 {lab=VSS}
C {lab_pin.sym} 540 1235 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {capa.sym} 660 1190 0 0 {name=C6 m=1 value=\{cw\}}
N 660 1160 660 1145 {lab=fn2}
C {lab_pin.sym} 660 1145 0 0 {name=l115 sig_type=std_logic lab=fn2}
N 660 1220 660 1235 {lab=VSS}
C {lab_pin.sym} 660 1235 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {capa.sym} 780 1190 0 0 {name=C7 m=1 value=\{cw\}}
N 780 1160 780 1145 {lab=fn3}
C {lab_pin.sym} 780 1145 0 0 {name=l117 sig_type=std_logic lab=fn3}
N 780 1220 780 1235 {lab=VSS}
C {lab_pin.sym} 780 1235 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {capa.sym} 900 1190 0 0 {name=C8 m=1 value=\{cw\}}
N 900 1160 900 1145 {lab=CKOUT}
C {lab_pin.sym} 900 1145 0 0 {name=l119 sig_type=std_logic lab=CKOUT}
N 900 1220 900 1235 {lab=VSS}
C {lab_pin.sym} 900 1235 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {capa.sym} 1020 1190 0 0 {name=C9 m=1 value=\{cw\}}
N 1020 1160 1020 1145 {lab=ep1}
C {lab_pin.sym} 1020 1145 0 0 {name=l121 sig_type=std_logic lab=ep1}
N 1020 1220 1020 1235 {lab=VSS}
C {lab_pin.sym} 1020 1235 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 1190 0 0 {name=C10 m=1 value=\{cw\}}
N 1140 1160 1140 1145 {lab=es1}
C {lab_pin.sym} 1140 1145 0 0 {name=l123 sig_type=std_logic lab=es1}
N 1140 1220 1140 1235 {lab=VSS}
C {lab_pin.sym} 1140 1235 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {capa.sym} 60 1330 0 0 {name=C11 m=1 value=\{cw\}}
N 60 1300 60 1285 {lab=en1}
C {lab_pin.sym} 60 1285 0 0 {name=l125 sig_type=std_logic lab=en1}
N 60 1360 60 1375 {lab=VSS}
C {lab_pin.sym} 60 1375 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {capa.sym} 180 1330 0 0 {name=C12 m=1 value=\{cw\}}
N 180 1300 180 1285 {lab=es2}
C {lab_pin.sym} 180 1285 0 0 {name=l127 sig_type=std_logic lab=es2}
N 180 1360 180 1375 {lab=VSS}
C {lab_pin.sym} 180 1375 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {capa.sym} 300 1330 0 0 {name=C13 m=1 value=\{cw\}}
N 300 1300 300 1285 {lab=en2}
C {lab_pin.sym} 300 1285 0 0 {name=l129 sig_type=std_logic lab=en2}
N 300 1360 300 1375 {lab=VSS}
C {lab_pin.sym} 300 1375 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {capa.sym} 420 1330 0 0 {name=C14 m=1 value=\{cw\}}
N 420 1300 420 1285 {lab=en3}
C {lab_pin.sym} 420 1285 0 0 {name=l131 sig_type=std_logic lab=en3}
N 420 1360 420 1375 {lab=VSS}
C {lab_pin.sym} 420 1375 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {capa.sym} 540 1330 0 0 {name=C15 m=1 value=\{cw\}}
N 540 1300 540 1285 {lab=modb}
C {lab_pin.sym} 540 1285 0 0 {name=l133 sig_type=std_logic lab=modb}
N 540 1360 540 1375 {lab=VSS}
C {lab_pin.sym} 540 1375 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {capa.sym} 660 1330 0 0 {name=C16 m=1 value=\{cw\}}
N 660 1300 660 1285 {lab=MODOUT}
C {lab_pin.sym} 660 1285 0 0 {name=l135 sig_type=std_logic lab=MODOUT}
N 660 1360 660 1375 {lab=VSS}
C {lab_pin.sym} 660 1375 0 0 {name=l136 sig_type=std_logic lab=VSS}
