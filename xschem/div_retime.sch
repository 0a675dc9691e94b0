v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

T {div_retime: the divider output, retimed by the ring clock} 0 -220 0 0 0.4 0.4 {}
C {iopin.sym} 0 -140 0 0 {name=p1 lab=VDD}
N 0 -140 0 -110 {lab=VDD}
C {lab_pin.sym} 0 -110 0 0 {name=l_p1 sig_type=std_logic lab=VDD}
C {iopin.sym} 120 -140 0 0 {name=p2 lab=VSS}
N 120 -140 120 -110 {lab=VSS}
C {lab_pin.sym} 120 -110 0 0 {name=l_p2 sig_type=std_logic lab=VSS}
C {ipin.sym} 240 -140 0 0 {name=p3 lab=CK}
N 240 -140 240 -110 {lab=CK}
C {lab_pin.sym} 240 -110 0 0 {name=l_p3 sig_type=std_logic lab=CK}
C {ipin.sym} 360 -140 0 0 {name=p4 lab=D}
N 360 -140 360 -110 {lab=D}
C {lab_pin.sym} 360 -110 0 0 {name=l_p4 sig_type=std_logic lab=D}
C {opin.sym} 480 -140 0 0 {name=p5 lab=Q}
N 480 -140 480 -110 {lab=Q}
C {lab_pin.sym} 480 -110 0 0 {name=l_p5 sig_type=std_logic lab=Q}
T {TSPC flop: s1 = not D while CK is low, qb = s1 after the rising edge} -60 40 0 0 0.3 0.3 {}
C {devices/pmos_lvt.sym} 60 130 0 0 {name=NP1 l=20n nfin=2}
N 80 100 80 80 {lab=p1}
C {lab_pin.sym} 80 80 0 0 {name=l1 sig_type=std_logic lab=p1}
N 40 130 20 130 {lab=D}
C {lab_pin.sym} 20 130 0 0 {name=l2 sig_type=std_logic lab=D}
N 80 160 80 180 {lab=VDD}
C {lab_pin.sym} 80 180 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 80 130 100 130 {lab=VDD}
C {lab_pin.sym} 100 130 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {nfin 2} 20 190 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 320 130 0 0 {name=NP2 l=20n nfin=1}
N 340 100 340 80 {lab=s1}
C {lab_pin.sym} 340 80 0 0 {name=l5 sig_type=std_logic lab=s1}
N 300 130 280 130 {lab=CK}
C {lab_pin.sym} 280 130 0 0 {name=l6 sig_type=std_logic lab=CK}
N 340 160 340 180 {lab=p1}
C {lab_pin.sym} 340 180 0 0 {name=l7 sig_type=std_logic lab=p1}
N 340 130 360 130 {lab=VDD}
C {lab_pin.sym} 360 130 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {nfin 1: light load on the ring} 280 190 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 580 130 0 0 {name=NN1 l=20n nfin=1}
N 600 100 600 80 {lab=s1}
C {lab_pin.sym} 600 80 0 0 {name=l9 sig_type=std_logic lab=s1}
N 560 130 540 130 {lab=D}
C {lab_pin.sym} 540 130 0 0 {name=l10 sig_type=std_logic lab=D}
N 600 160 600 180 {lab=VSS}
C {lab_pin.sym} 600 180 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 600 130 620 130 {lab=VSS}
C {lab_pin.sym} 620 130 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {minimum: single device} 540 190 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 840 130 0 0 {name=NP3 l=20n nfin=1}
N 860 100 860 80 {lab=s2}
C {lab_pin.sym} 860 80 0 0 {name=l13 sig_type=std_logic lab=s2}
N 820 130 800 130 {lab=CK}
C {lab_pin.sym} 800 130 0 0 {name=l14 sig_type=std_logic lab=CK}
N 860 160 860 180 {lab=VDD}
C {lab_pin.sym} 860 180 0 0 {name=l15 sig_type=std_logic lab=VDD}
N 860 130 880 130 {lab=VDD}
C {lab_pin.sym} 880 130 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {nfin 1: precharge, ring load} 800 190 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1100 130 0 0 {name=NN2 l=20n nfin=2}
N 1120 100 1120 80 {lab=s2}
C {lab_pin.sym} 1120 80 0 0 {name=l17 sig_type=std_logic lab=s2}
N 1080 130 1060 130 {lab=s1}
C {lab_pin.sym} 1060 130 0 0 {name=l18 sig_type=std_logic lab=s1}
N 1120 160 1120 180 {lab=n1}
C {lab_pin.sym} 1120 180 0 0 {name=l19 sig_type=std_logic lab=n1}
N 1120 130 1140 130 {lab=VSS}
C {lab_pin.sym} 1140 130 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {evaluate, nfin 2} 1060 190 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1360 130 0 0 {name=NN3 l=20n nfin=1}
N 1380 100 1380 80 {lab=n1}
C {lab_pin.sym} 1380 80 0 0 {name=l21 sig_type=std_logic lab=n1}
N 1340 130 1320 130 {lab=CK}
C {lab_pin.sym} 1320 130 0 0 {name=l22 sig_type=std_logic lab=CK}
N 1380 160 1380 180 {lab=VSS}
C {lab_pin.sym} 1380 180 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 1380 130 1400 130 {lab=VSS}
C {lab_pin.sym} 1400 130 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {nfin 1: clock foot, ring load} 1320 190 0 0 0.2 0.2 {}
T {output stage and static buffer} -60 300 0 0 0.3 0.3 {}
C {devices/pmos_lvt.sym} 60 390 0 0 {name=NP4 l=20n nfin=2}
N 80 360 80 340 {lab=qb}
C {lab_pin.sym} 80 340 0 0 {name=l25 sig_type=std_logic lab=qb}
N 40 390 20 390 {lab=s2}
C {lab_pin.sym} 20 390 0 0 {name=l26 sig_type=std_logic lab=s2}
N 80 420 80 440 {lab=VDD}
C {lab_pin.sym} 80 440 0 0 {name=l27 sig_type=std_logic lab=VDD}
N 80 390 100 390 {lab=VDD}
C {lab_pin.sym} 100 390 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {drives one inverter} 20 450 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 320 390 0 0 {name=NN4 l=20n nfin=1}
N 340 360 340 340 {lab=qb}
C {lab_pin.sym} 340 340 0 0 {name=l29 sig_type=std_logic lab=qb}
N 300 390 280 390 {lab=CK}
C {lab_pin.sym} 280 390 0 0 {name=l30 sig_type=std_logic lab=CK}
N 340 420 340 440 {lab=n2}
C {lab_pin.sym} 340 440 0 0 {name=l31 sig_type=std_logic lab=n2}
N 340 390 360 390 {lab=VSS}
C {lab_pin.sym} 360 390 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {nfin 1: ring load} 280 450 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 580 390 0 0 {name=NN5 l=20n nfin=2}
N 600 360 600 340 {lab=n2}
C {lab_pin.sym} 600 340 0 0 {name=l33 sig_type=std_logic lab=n2}
N 560 390 540 390 {lab=s2}
C {lab_pin.sym} 540 390 0 0 {name=l34 sig_type=std_logic lab=s2}
N 600 420 600 440 {lab=VSS}
C {lab_pin.sym} 600 440 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 600 390 620 390 {lab=VSS}
C {lab_pin.sym} 620 390 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {nfin 2} 540 450 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 840 390 0 0 {name=NP5 l=20n nfin=3}
N 860 360 860 340 {lab=Q}
C {lab_pin.sym} 860 340 0 0 {name=l37 sig_type=std_logic lab=Q}
N 820 390 800 390 {lab=qb}
C {lab_pin.sym} 800 390 0 0 {name=l38 sig_type=std_logic lab=qb}
N 860 420 860 440 {lab=VDD}
C {lab_pin.sym} 860 440 0 0 {name=l39 sig_type=std_logic lab=VDD}
N 860 390 880 390 {lab=VDD}
C {lab_pin.sym} 880 390 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {nfin 3: drives the PFD's FB input} 800 450 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1100 390 0 0 {name=NN6 l=20n nfin=3}
N 1120 360 1120 340 {lab=Q}
C {lab_pin.sym} 1120 340 0 0 {name=l41 sig_type=std_logic lab=Q}
N 1080 390 1060 390 {lab=qb}
C {lab_pin.sym} 1060 390 0 0 {name=l42 sig_type=std_logic lab=qb}
N 1120 420 1120 440 {lab=VSS}
C {lab_pin.sym} 1120 440 0 0 {name=l43 sig_type=std_logic lab=VSS}
N 1120 390 1140 390 {lab=VSS}
C {lab_pin.sym} 1140 390 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {as NP5} 1060 450 0 0 0.2 0.2 {}
T {wire load of every local net} -60 600 0 0 0.3 0.3 {}
C {capa.sym} 60 670 0 0 {name=C1 m=1 value=\{cw\}}
N 60 640 60 625 {lab=p1}
C {lab_pin.sym} 60 625 0 0 {name=l45 sig_type=std_logic lab=p1}
N 60 700 60 715 {lab=VSS}
C {lab_pin.sym} 60 715 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {capa.sym} 180 670 0 0 {name=C2 m=1 value=\{cw\}}
N 180 640 180 625 {lab=s1}
C {lab_pin.sym} 180 625 0 0 {name=l47 sig_type=std_logic lab=s1}
N 180 700 180 715 {lab=VSS}
C {lab_pin.sym} 180 715 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {capa.sym} 300 670 0 0 {name=C3 m=1 value=\{cw\}}
N 300 640 300 625 {lab=s2}
C {lab_pin.sym} 300 625 0 0 {name=l49 sig_type=std_logic lab=s2}
N 300 700 300 715 {lab=VSS}
C {lab_pin.sym} 300 715 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {capa.sym} 420 670 0 0 {name=C4 m=1 value=\{cw\}}
N 420 640 420 625 {lab=n1}
C {lab_pin.sym} 420 625 0 0 {name=l51 sig_type=std_logic lab=n1}
N 420 700 420 715 {lab=VSS}
C {lab_pin.sym} 420 715 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {capa.sym} 540 670 0 0 {name=C5 m=1 value=\{cw\}}
N 540 640 540 625 {lab=qb}
C {lab_pin.sym} 540 625 0 0 {name=l53 sig_type=std_logic lab=qb}
N 540 700 540 715 {lab=VSS}
C {lab_pin.sym} 540 715 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {capa.sym} 660 670 0 0 {name=C6 m=1 value=\{cw\}}
N 660 640 660 625 {lab=n2}
C {lab_pin.sym} 660 625 0 0 {name=l55 sig_type=std_logic lab=n2}
N 660 700 660 715 {lab=VSS}
C {lab_pin.sym} 660 715 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {capa.sym} 780 670 0 0 {name=C7 m=1 value=\{cw\}}
N 780 640 780 625 {lab=Q}
C {lab_pin.sym} 780 625 0 0 {name=l57 sig_type=std_logic lab=Q}
N 780 700 780 715 {lab=VSS}
C {lab_pin.sym} 780 715 0 0 {name=l58 sig_type=std_logic lab=VSS}
