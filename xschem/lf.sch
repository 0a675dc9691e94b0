v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lf} 0 -140 0 0 0.4 0.4 {}
T {R1-C1 zero with C1N brought out for precharge, C2 at IN, R3-C3 pole to VCTRL.} 400 -150 0 0 0.2 0.2 {}
T {Cw_*: wire load \{cw\} on every net but the supplies} 400 -125 0 0 0.2 0.2 {}
C {iopin.sym} 40 -60 0 0 {name=p1 lab=IN}
N 40 -60 80 -60 {lab=IN}
C {iopin.sym} 160 -60 0 0 {name=p2 lab=C1N}
N 160 -60 200 -60 {lab=C1N}
C {iopin.sym} 280 -60 0 0 {name=p3 lab=VCTRL}
N 280 -60 320 -60 {lab=VCTRL}
C {iopin.sym} 400 -60 0 0 {name=p4 lab=VSS}
N 400 -60 440 -60 {lab=VSS}
C {res.sym} 100 100 0 0 {name=R1 m=1 value=\{5.6k*rscale\}}
N 100 70 100 50 {lab=IN}
C {lab_pin.sym} 100 50 0 0 {name=l1 sig_type=std_logic lab=IN}
N 100 130 100 150 {lab=C1N}
C {lab_pin.sym} 100 150 0 0 {name=l2 sig_type=std_logic lab=C1N}
T {sets fc = Icp R1 Kvco / (2 pi N): cases centred on 9.8 MHz} 130 140 0 0 0.15 0.15 {}
C {capa.sym} 360 100 0 0 {name=C1 m=1 value=\{27p*cscale\}}
N 360 70 360 50 {lab=C1N}
C {lab_pin.sym} 360 50 0 0 {name=l3 sig_type=std_logic lab=C1N}
N 360 130 360 150 {lab=VSS}
C {lab_pin.sym} 360 150 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {zero at 1.05 MHz, fc/6.8 at tt} 390 140 0 0 0.15 0.15 {}
C {capa.sym} 620 100 0 0 {name=C2 m=1 value=\{0.67p*cscale\}}
N 620 70 620 50 {lab=IN}
C {lab_pin.sym} 620 50 0 0 {name=l5 sig_type=std_logic lab=IN}
N 620 130 620 150 {lab=VSS}
C {lab_pin.sym} 620 150 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {first pole at 43.5 MHz, 6 fc at tt} 650 140 0 0 0.15 0.15 {}
C {res.sym} 880 100 0 0 {name=R3 m=1 value=\{7.9k*rscale\}}
N 880 70 880 50 {lab=IN}
C {lab_pin.sym} 880 50 0 0 {name=l7 sig_type=std_logic lab=IN}
N 880 130 880 150 {lab=VCTRL}
C {lab_pin.sym} 880 150 0 0 {name=l8 sig_type=std_logic lab=VCTRL}
T {third pole at 92 MHz, 13 fc at tt} 910 140 0 0 0.15 0.15 {}
C {capa.sym} 1140 100 0 0 {name=C3 m=1 value=\{0.22p*cscale\}}
N 1140 70 1140 50 {lab=VCTRL}
C {lab_pin.sym} 1140 50 0 0 {name=l9 sig_type=std_logic lab=VCTRL}
N 1140 130 1140 150 {lab=VSS}
C {lab_pin.sym} 1140 150 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {C3 under C2/3} 1170 140 0 0 0.15 0.15 {}
C {capa.sym} 1400 100 0 0 {name=Cw_IN m=1 value=\{cw\}}
N 1400 70 1400 50 {lab=IN}
C {lab_pin.sym} 1400 50 0 0 {name=l11 sig_type=std_logic lab=IN}
N 1400 130 1400 150 {lab=VSS}
C {lab_pin.sym} 1400 150 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {capa.sym} 1660 100 0 0 {name=Cw_C1N m=1 value=\{cw\}}
N 1660 70 1660 50 {lab=C1N}
C {lab_pin.sym} 1660 50 0 0 {name=l13 sig_type=std_logic lab=C1N}
N 1660 130 1660 150 {lab=VSS}
C {lab_pin.sym} 1660 150 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 100 0 0 {name=Cw_VCTRL m=1 value=\{cw\}}
N 1920 70 1920 50 {lab=VCTRL}
C {lab_pin.sym} 1920 50 0 0 {name=l15 sig_type=std_logic lab=VCTRL}
N 1920 130 1920 150 {lab=VSS}
C {lab_pin.sym} 1920 150 0 0 {name=l16 sig_type=std_logic lab=VSS}
