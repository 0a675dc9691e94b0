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
C {devices/pmos_lvt.sym} 720 100 0 0 {name=NC0 l=40n nfin=200}
C {lab_pin.sym} 740 70 0 0 {name=l9 sig_type=std_logic lab=B0}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 740 130 0 0 {name=l11 sig_type=std_logic lab=B0}
C {lab_pin.sym} 740 100 0 0 {name=l12 sig_type=std_logic lab=B0}
T {nfin 200, band load 1x: gate cap on OUT with B0 high, off with B0 low; bulk on B0} 750 140 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 980 100 0 0 {name=NC1 l=40n nfin=400}
C {lab_pin.sym} 1000 70 0 0 {name=l13 sig_type=std_logic lab=B1}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1000 130 0 0 {name=l15 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1000 100 0 0 {name=l16 sig_type=std_logic lab=B1}
T {nfin 400, band load 2x: gate cap on OUT with B1 high, off with B1 low; bulk on B1} 1010 140 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1240 100 0 0 {name=NC2 l=40n nfin=800}
C {lab_pin.sym} 1260 70 0 0 {name=l17 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1220 100 0 0 {name=l18 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1260 130 0 0 {name=l19 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1260 100 0 0 {name=l20 sig_type=std_logic lab=B2}
T {nfin 800, band load 4x: gate cap on OUT with B2 high, off with B2 low; bulk on B2} 1270 140 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1500 100 0 0 {name=NC3 l=40n nfin=1600}
C {lab_pin.sym} 1520 70 0 0 {name=l21 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1480 100 0 0 {name=l22 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1520 130 0 0 {name=l23 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1520 100 0 0 {name=l24 sig_type=std_logic lab=B3}
T {nfin 1600, band load 8x: gate cap on OUT with B3 high, off with B3 low; bulk on B3} 1530 140 0 0 0.2 0.2 {}
C {capa.sym} 200 300 0 0 {name=CW0 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 270 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 200 330 0 0 {name=l26 sig_type=std_logic lab=VSS}
