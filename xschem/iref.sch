v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref} 0 -140 0 0 0.4 0.4 {}
T {IU sinks 16 Iu from the pump's unit diode (cp), with Iu = 0.3 VDD / (16 Rb), so Icp R1 holds over R.} 400 -150 0 0 0.2 0.2 {}
T {A two-stage amplifier holds X at REFV. G sits one gate-source drop above X, which leaves headroom at 0.665 V and -40 C.} 400 -125 0 0 0.2 0.2 {}
T {Without RZ the Miller zero gm(NS2)/CC sits at the unity-gain frequency in the right half-plane, and the loop oscillates at ff under mismatch.} 400 -112 0 0 0.2 0.2 {}
T {Cw_*: wire load \{cw\} on every net but the supplies} 400 -100 0 0 0.2 0.2 {}
C {iopin.sym} 40 -60 0 0 {name=p1 lab=VDD}
N 40 -60 80 -60 {lab=VDD}
C {iopin.sym} 160 -60 0 0 {name=p2 lab=VSS}
N 160 -60 200 -60 {lab=VSS}
C {ipin.sym} 280 -60 0 0 {name=p3 lab=NB}
N 280 -60 320 -60 {lab=NB}
C {iopin.sym} 400 -60 0 0 {name=p4 lab=IU}
N 400 -60 440 -60 {lab=IU}
C {res.sym} 100 100 0 0 {name=RT m=1 value=\{700k*rscale\}}
N 100 70 100 50 {lab=VDD}
C {lab_pin.sym} 100 50 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 100 130 100 150 {lab=REFV}
C {lab_pin.sym} 100 150 0 0 {name=l2 sig_type=std_logic lab=REFV}
T {divider: REFV at 0.3 VDD} 130 140 0 0 0.15 0.15 {}
C {res.sym} 360 100 0 0 {name=RB2 m=1 value=\{300k*rscale\}}
N 360 70 360 50 {lab=REFV}
C {lab_pin.sym} 360 50 0 0 {name=l3 sig_type=std_logic lab=REFV}
N 360 130 360 150 {lab=VSS}
C {lab_pin.sym} 360 150 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {ratio holds over R} 390 140 0 0 0.15 0.15 {}
C {res.sym} 620 100 0 0 {name=RB m=1 value=\{14.58k*rscale\}}
N 620 70 620 50 {lab=X}
C {lab_pin.sym} 620 50 0 0 {name=l5 sig_type=std_logic lab=X}
N 620 130 620 150 {lab=VSS}
C {lab_pin.sym} 620 150 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {Rb: 16 Iu = 0.3 VDD / Rb} 650 140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 880 100 0 0 {name=NBN l=40n nfin=1}
N 900 70 940 70 {lab=PBL}
C {lab_pin.sym} 940 70 0 0 {name=l7 sig_type=std_logic lab=PBL}
N 860 100 820 100 {lab=NB}
C {lab_pin.sym} 820 100 0 1 {name=l8 sig_type=std_logic lab=NB}
N 900 130 940 130 {lab=VSS}
C {lab_pin.sym} 940 130 0 0 {name=l9 sig_type=std_logic lab=VSS}
N 900 100 940 100 {lab=VSS}
C {lab_pin.sym} 940 100 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {5 uA from NB} 910 140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1140 100 0 0 {name=NBP l=40n nfin=2}
N 1160 70 1200 70 {lab=PBL}
C {lab_pin.sym} 1200 70 0 0 {name=l11 sig_type=std_logic lab=PBL}
N 1120 100 1080 100 {lab=PBL}
C {lab_pin.sym} 1080 100 0 1 {name=l12 sig_type=std_logic lab=PBL}
N 1160 130 1200 130 {lab=VDD}
C {lab_pin.sym} 1200 130 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 1160 100 1200 100 {lab=VDD}
C {lab_pin.sym} 1200 100 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {pmos bias diode} 1170 140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1400 100 0 0 {name=NT l=40n nfin=2}
N 1420 70 1460 70 {lab=TL}
C {lab_pin.sym} 1460 70 0 0 {name=l15 sig_type=std_logic lab=TL}
N 1380 100 1340 100 {lab=PBL}
C {lab_pin.sym} 1340 100 0 1 {name=l16 sig_type=std_logic lab=PBL}
N 1420 130 1460 130 {lab=VDD}
C {lab_pin.sym} 1460 130 0 0 {name=l17 sig_type=std_logic lab=VDD}
N 1420 100 1460 100 {lab=VDD}
C {lab_pin.sym} 1460 100 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {first stage tail, 5 uA} 1430 140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1660 100 0 0 {name=NA1 l=20n nfin=128}
N 1680 70 1720 70 {lab=O1}
C {lab_pin.sym} 1720 70 0 0 {name=l19 sig_type=std_logic lab=O1}
N 1640 100 1600 100 {lab=REFV}
C {lab_pin.sym} 1600 100 0 1 {name=l20 sig_type=std_logic lab=REFV}
N 1680 130 1720 130 {lab=TL}
C {lab_pin.sym} 1720 130 0 0 {name=l21 sig_type=std_logic lab=TL}
N 1680 100 1720 100 {lab=VDD}
C {lab_pin.sym} 1720 100 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {input, REFV side; 128 fins: 1 mV offset} 1690 140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1920 100 0 0 {name=NA2 l=20n nfin=128}
N 1940 70 1980 70 {lab=MA}
C {lab_pin.sym} 1980 70 0 0 {name=l23 sig_type=std_logic lab=MA}
N 1900 100 1860 100 {lab=X}
C {lab_pin.sym} 1860 100 0 1 {name=l24 sig_type=std_logic lab=X}
N 1940 130 1980 130 {lab=TL}
C {lab_pin.sym} 1980 130 0 0 {name=l25 sig_type=std_logic lab=TL}
N 1940 100 1980 100 {lab=VDD}
C {lab_pin.sym} 1980 100 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {input, X side} 1950 140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 100 300 0 0 {name=NL1 l=200n nfin=64}
N 120 270 160 270 {lab=MA}
C {lab_pin.sym} 160 270 0 0 {name=l27 sig_type=std_logic lab=MA}
N 80 300 40 300 {lab=MA}
C {lab_pin.sym} 40 300 0 1 {name=l28 sig_type=std_logic lab=MA}
N 120 330 160 330 {lab=VSS}
C {lab_pin.sym} 160 330 0 0 {name=l29 sig_type=std_logic lab=VSS}
N 120 300 160 300 {lab=VSS}
C {lab_pin.sym} 160 300 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {mirror load, 64 fins against offset} 130 340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 360 300 0 0 {name=NL2 l=200n nfin=64}
N 380 270 420 270 {lab=O1}
C {lab_pin.sym} 420 270 0 0 {name=l31 sig_type=std_logic lab=O1}
N 340 300 300 300 {lab=MA}
C {lab_pin.sym} 300 300 0 1 {name=l32 sig_type=std_logic lab=MA}
N 380 330 420 330 {lab=VSS}
C {lab_pin.sym} 420 330 0 0 {name=l33 sig_type=std_logic lab=VSS}
N 380 300 420 300 {lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {mirror load} 390 340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 620 300 0 0 {name=NS2 l=200n nfin=64}
N 640 270 680 270 {lab=G}
C {lab_pin.sym} 680 270 0 0 {name=l35 sig_type=std_logic lab=G}
N 600 300 560 300 {lab=O1}
C {lab_pin.sym} 560 300 0 1 {name=l36 sig_type=std_logic lab=O1}
N 640 330 680 330 {lab=VSS}
C {lab_pin.sym} 680 330 0 0 {name=l37 sig_type=std_logic lab=VSS}
N 640 300 680 300 {lab=VSS}
C {lab_pin.sym} 680 300 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {second stage at the load's density: no built-in offset} 650 340 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 880 300 0 0 {name=NK2 l=40n nfin=1}
N 900 270 940 270 {lab=G}
C {lab_pin.sym} 940 270 0 0 {name=l39 sig_type=std_logic lab=G}
N 860 300 820 300 {lab=PBL}
C {lab_pin.sym} 820 300 0 1 {name=l40 sig_type=std_logic lab=PBL}
N 900 330 940 330 {lab=VDD}
C {lab_pin.sym} 940 330 0 0 {name=l41 sig_type=std_logic lab=VDD}
N 900 300 940 300 {lab=VDD}
C {lab_pin.sym} 940 300 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {second stage load, 2.5 uA} 910 340 0 0 0.15 0.15 {}
C {capa.sym} 1140 300 0 0 {name=CC m=1 value=\{200f*cscale\}}
N 1140 270 1140 250 {lab=G}
C {lab_pin.sym} 1140 250 0 0 {name=l43 sig_type=std_logic lab=G}
N 1140 330 1140 350 {lab=CZ}
C {lab_pin.sym} 1140 350 0 0 {name=l44 sig_type=std_logic lab=CZ}
T {Miller compensation} 1170 340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1400 300 0 0 {name=NM l=40n nfin=32}
N 1420 270 1460 270 {lab=IU}
C {lab_pin.sym} 1460 270 0 0 {name=l45 sig_type=std_logic lab=IU}
N 1380 300 1340 300 {lab=G}
C {lab_pin.sym} 1340 300 0 1 {name=l46 sig_type=std_logic lab=G}
N 1420 330 1460 330 {lab=X}
C {lab_pin.sym} 1460 330 0 0 {name=l47 sig_type=std_logic lab=X}
N 1420 300 1460 300 {lab=VSS}
C {lab_pin.sym} 1460 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {follower: G one VGS above X, wide for a low VGS} 1430 340 0 0 0.15 0.15 {}
C {capa.sym} 1660 300 0 0 {name=Cw_REFV m=1 value=\{cw\}}
N 1660 270 1660 250 {lab=REFV}
C {lab_pin.sym} 1660 250 0 0 {name=l49 sig_type=std_logic lab=REFV}
N 1660 330 1660 350 {lab=VSS}
C {lab_pin.sym} 1660 350 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 300 0 0 {name=Cw_X m=1 value=\{cw\}}
N 1920 270 1920 250 {lab=X}
C {lab_pin.sym} 1920 250 0 0 {name=l51 sig_type=std_logic lab=X}
N 1920 330 1920 350 {lab=VSS}
C {lab_pin.sym} 1920 350 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {capa.sym} 100 500 0 0 {name=Cw_PBL m=1 value=\{cw\}}
N 100 470 100 450 {lab=PBL}
C {lab_pin.sym} 100 450 0 0 {name=l53 sig_type=std_logic lab=PBL}
N 100 530 100 550 {lab=VSS}
C {lab_pin.sym} 100 550 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {capa.sym} 360 500 0 0 {name=Cw_TL m=1 value=\{cw\}}
N 360 470 360 450 {lab=TL}
C {lab_pin.sym} 360 450 0 0 {name=l55 sig_type=std_logic lab=TL}
N 360 530 360 550 {lab=VSS}
C {lab_pin.sym} 360 550 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {capa.sym} 620 500 0 0 {name=Cw_O1 m=1 value=\{cw\}}
N 620 470 620 450 {lab=O1}
C {lab_pin.sym} 620 450 0 0 {name=l57 sig_type=std_logic lab=O1}
N 620 530 620 550 {lab=VSS}
C {lab_pin.sym} 620 550 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {capa.sym} 880 500 0 0 {name=Cw_MA m=1 value=\{cw\}}
N 880 470 880 450 {lab=MA}
C {lab_pin.sym} 880 450 0 0 {name=l59 sig_type=std_logic lab=MA}
N 880 530 880 550 {lab=VSS}
C {lab_pin.sym} 880 550 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 500 0 0 {name=Cw_G m=1 value=\{cw\}}
N 1140 470 1140 450 {lab=G}
C {lab_pin.sym} 1140 450 0 0 {name=l61 sig_type=std_logic lab=G}
N 1140 530 1140 550 {lab=VSS}
C {lab_pin.sym} 1140 550 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 500 0 0 {name=Cw_NB m=1 value=\{cw\}}
N 1400 470 1400 450 {lab=NB}
C {lab_pin.sym} 1400 450 0 0 {name=l63 sig_type=std_logic lab=NB}
N 1400 530 1400 550 {lab=VSS}
C {lab_pin.sym} 1400 550 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {capa.sym} 1660 500 0 0 {name=Cw_IU m=1 value=\{cw\}}
N 1660 470 1660 450 {lab=IU}
C {lab_pin.sym} 1660 450 0 0 {name=l65 sig_type=std_logic lab=IU}
N 1660 530 1660 550 {lab=VSS}
C {lab_pin.sym} 1660 550 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {res.sym} 1920 500 0 0 {name=RZ m=1 value=\{25k*rscale\}}
N 1920 470 1920 450 {lab=CZ}
C {lab_pin.sym} 1920 450 0 0 {name=l67 sig_type=std_logic lab=CZ}
N 1920 530 1920 550 {lab=O1}
C {lab_pin.sym} 1920 550 0 0 {name=l68 sig_type=std_logic lab=O1}
T {zero nulling: about twice 1/gm of NS2 at every corner, and both follow R} 1950 540 0 0 0.15 0.15 {}
C {capa.sym} 100 700 0 0 {name=Cw_CZ m=1 value=\{cw\}}
N 100 670 100 650 {lab=CZ}
C {lab_pin.sym} 100 650 0 0 {name=l69 sig_type=std_logic lab=CZ}
N 100 730 100 750 {lab=VSS}
C {lab_pin.sym} 100 750 0 0 {name=l70 sig_type=std_logic lab=VSS}
