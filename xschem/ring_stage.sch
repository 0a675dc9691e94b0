v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=IRING}
C {iopin.sym} -200 20 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 40 0 0 {name=p2 lab=IN}
C {opin.sym} -200 60 0 0 {name=p3 lab=OUT}
C {ipin.sym} -200 80 0 0 {name=p4 lab=B0}
C {ipin.sym} -200 100 0 0 {name=p5 lab=B1}
C {ipin.sym} -200 120 0 0 {name=p6 lab=B2}
C {ipin.sym} -200 140 0 0 {name=p7 lab=B3}
C {devices/pmos_lvt.sym} 200 100 0 0 {name=NP l=40n nfin=192}
C {lab_pin.sym} 220 70 0 0 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 130 0 0 {name=l3 sig_type=std_logic lab=IRING}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=IRING}
T {2x Lmin: flicker. nfin 192: carries the ring current lightly starved; bulk on its source (no VDD here)} 230 140 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 460 100 0 0 {name=NN l=40n nfin=192}
C {lab_pin.sym} 480 70 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 480 130 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {2x Lmin: flicker. nfin 192: matches the pmos so the swing stays centred} 490 140 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 720 100 0 0 {name=NCF l=40n nfin=1320}
C {lab_pin.sym} 740 70 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 740 130 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {nfin 1320: fixed gate load on VSS, sets band 0 near 7 GHz; a gate load tracks the corner, where a fixed capacitor would spread the bands} 750 140 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 980 100 0 0 {name=NC0 l=40n nfin=240}
C {lab_pin.sym} 1000 70 0 0 {name=l13 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1000 130 0 0 {name=l15 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 1000 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {nfin 240, band load 1x: gate on OUT, channel on Y0} 1010 140 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 980 300 0 0 {name=NS0 l=20n nfin=32}
C {lab_pin.sym} 1000 270 0 0 {name=l17 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 960 300 0 0 {name=l18 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1000 330 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {nfin 32: ties Y0 to VSS with B0 high; the bit drives only this gate, and the switch's resistance is small beside the load's edge} 1010 340 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1240 100 0 0 {name=NC1 l=40n nfin=480}
C {lab_pin.sym} 1260 70 0 0 {name=l21 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1220 100 0 0 {name=l22 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1260 130 0 0 {name=l23 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1260 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {nfin 480, band load 2x: gate on OUT, channel on Y1} 1270 140 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1240 300 0 0 {name=NS1 l=20n nfin=64}
C {lab_pin.sym} 1260 270 0 0 {name=l25 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1220 300 0 0 {name=l26 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1260 330 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {nfin 64: ties Y1 to VSS with B1 high; the bit drives only this gate, and the switch's resistance is small beside the load's edge} 1270 340 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1500 100 0 0 {name=NC2 l=40n nfin=960}
C {lab_pin.sym} 1520 70 0 0 {name=l29 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1480 100 0 0 {name=l30 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1520 130 0 0 {name=l31 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1520 100 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {nfin 960, band load 4x: gate on OUT, channel on Y2} 1530 140 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1500 300 0 0 {name=NS2 l=20n nfin=128}
C {lab_pin.sym} 1520 270 0 0 {name=l33 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1480 300 0 0 {name=l34 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1520 330 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {nfin 128: ties Y2 to VSS with B2 high; the bit drives only this gate, and the switch's resistance is small beside the load's edge} 1530 340 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1760 100 0 0 {name=NC3 l=40n nfin=1920}
C {lab_pin.sym} 1780 70 0 0 {name=l37 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 1740 100 0 0 {name=l38 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1780 130 0 0 {name=l39 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 1780 100 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {nfin 1920, band load 8x: gate on OUT, channel on Y3} 1790 140 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1760 300 0 0 {name=NS3 l=20n nfin=256}
C {lab_pin.sym} 1780 270 0 0 {name=l41 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 1740 300 0 0 {name=l42 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1780 330 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {nfin 256: ties Y3 to VSS with B3 high; the bit drives only this gate, and the switch's resistance is small beside the load's edge} 1790 340 0 0 0.2 0.2 {}
C {capa.sym} 200 500 0 0 {name=CW0 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 470 0 0 {name=l45 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 200 530 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {capa.sym} 420 500 0 0 {name=CW1 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 420 470 0 0 {name=l47 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 420 530 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {capa.sym} 640 500 0 0 {name=CW2 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 470 0 0 {name=l49 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 640 530 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {capa.sym} 860 500 0 0 {name=CW3 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 860 470 0 0 {name=l51 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 860 530 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 500 0 0 {name=CW4 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 470 0 0 {name=l53 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 1080 530 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/pmos_lvt.sym} 980 700 0 0 {name=NH0 l=20n nfin=2}
C {lab_pin.sym} 1000 670 0 0 {name=l55 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 960 700 0 0 {name=l56 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1000 730 0 0 {name=l57 sig_type=std_logic lab=IRING}
C {lab_pin.sym} 1000 700 0 0 {name=l58 sig_type=std_logic lab=IRING}
T {nfin 2: holds Y0 at IRING with B0 low, where the load is never inverted; Y0 would float otherwise and drift on leakage} 1010 740 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1240 700 0 0 {name=NH1 l=20n nfin=2}
C {lab_pin.sym} 1260 670 0 0 {name=l59 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1220 700 0 0 {name=l60 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1260 730 0 0 {name=l61 sig_type=std_logic lab=IRING}
C {lab_pin.sym} 1260 700 0 0 {name=l62 sig_type=std_logic lab=IRING}
T {nfin 2: holds Y1 at IRING with B1 low, where the load is never inverted; Y1 would float otherwise and drift on leakage} 1270 740 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1500 700 0 0 {name=NH2 l=20n nfin=2}
C {lab_pin.sym} 1520 670 0 0 {name=l63 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1480 700 0 0 {name=l64 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1520 730 0 0 {name=l65 sig_type=std_logic lab=IRING}
C {lab_pin.sym} 1520 700 0 0 {name=l66 sig_type=std_logic lab=IRING}
T {nfin 2: holds Y2 at IRING with B2 low, where the load is never inverted; Y2 would float otherwise and drift on leakage} 1530 740 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1760 700 0 0 {name=NH3 l=20n nfin=2}
C {lab_pin.sym} 1780 670 0 0 {name=l67 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 1740 700 0 0 {name=l68 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1780 730 0 0 {name=l69 sig_type=std_logic lab=IRING}
C {lab_pin.sym} 1780 700 0 0 {name=l70 sig_type=std_logic lab=IRING}
T {nfin 2: holds Y3 at IRING with B3 low, where the load is never inverted; Y3 would float otherwise and drift on leakage} 1790 740 0 0 0.2 0.2 {}
