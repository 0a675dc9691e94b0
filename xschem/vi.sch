v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 20 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 40 0 0 {name=p2 lab=VTUNE}
C {ipin.sym} -200 60 0 0 {name=p3 lab=NB}
C {ipin.sym} -200 80 0 0 {name=p4 lab=EN}
C {opin.sym} -200 100 0 0 {name=p5 lab=IRING}
C {devices/pmos_lvt.sym} 200 100 0 0 {name=NPD l=40n nfin=192}
C {lab_pin.sym} 220 70 0 0 {name=l0 sig_type=std_logic lab=PG}
C {lab_pin.sym} 180 100 0 0 {name=l1 sig_type=std_logic lab=PG}
C {lab_pin.sym} 220 130 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 100 0 0 {name=l3 sig_type=std_logic lab=VDD}
T {nfin 192: mirror input, 1/20 of NPO, wide for matching; low VSG keeps PG high enough for NTN at VHI} 230 140 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 460 100 0 0 {name=NPO l=40n nfin=3840}
C {lab_pin.sym} 480 70 0 0 {name=l4 sig_type=std_logic lab=IRING}
C {lab_pin.sym} 440 100 0 0 {name=l5 sig_type=std_logic lab=PG}
C {lab_pin.sym} 480 130 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 100 0 0 {name=l7 sig_type=std_logic lab=VDD}
T {nfin 3840: about 1.1 mA into the ring with 0.1 to 0.2 V of VSD} 490 140 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 720 100 0 0 {name=NF l=880n nfin=130}
C {lab_pin.sym} 740 70 0 0 {name=l8 sig_type=std_logic lab=FD}
C {lab_pin.sym} 700 100 0 0 {name=l9 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 740 130 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 100 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {nfin 130, l 880n: about 4x the NB diode N1 at its own length, the fixed part; puts band 7 near 3.9 GHz at VMID} 750 140 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 980 100 0 0 {name=NENF l=20n nfin=64}
C {lab_pin.sym} 1000 70 0 0 {name=l12 sig_type=std_logic lab=PG}
C {lab_pin.sym} 960 100 0 0 {name=l13 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1000 130 0 0 {name=l14 sig_type=std_logic lab=FD}
C {lab_pin.sym} 1000 100 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {nfin 64: EN steers NF's current into PG} 1010 140 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1240 100 0 0 {name=NDUMP l=20n nfin=64}
C {lab_pin.sym} 1260 70 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 100 0 0 {name=l17 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1260 130 0 0 {name=l18 sig_type=std_logic lab=FD}
C {lab_pin.sym} 1260 100 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {matches NENF: takes NF's current while EN is low, so FD and NF's gate charge stay put when the ring starts} 1270 140 0 0 0.2 0.2 {}
C {res.sym} 1500 100 0 0 {name=RF value=\{20k*rscale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1500 70 0 0 {name=l20 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1500 130 0 0 {name=l21 sig_type=std_logic lab=NBF}
T {20k with CF 1p and NF's gate: 5 MHz corner on the bias noise; NBF follows NB within the 128 ns before EN} 1530 140 0 0 0.2 0.2 {}
C {capa.sym} 200 300 0 0 {name=CF m=1 value=\{1p*cscale\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 270 0 0 {name=l22 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 200 330 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/nmos_lvt.sym} 460 300 0 0 {name=NEN l=20n nfin=16}
C {lab_pin.sym} 480 270 0 0 {name=l24 sig_type=std_logic lab=SE}
C {lab_pin.sym} 440 300 0 0 {name=l25 sig_type=std_logic lab=EN}
C {lab_pin.sym} 480 330 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 300 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {nfin 16: EN low turns NTN off; a few mV in series with it} 490 340 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 720 300 0 0 {name=NPEN l=20n nfin=8}
C {lab_pin.sym} 740 270 0 0 {name=l28 sig_type=std_logic lab=VTP}
C {lab_pin.sym} 700 300 0 0 {name=l29 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 740 330 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 300 0 0 {name=l31 sig_type=std_logic lab=VDD}
T {nfin 8: EN low turns NTP off} 750 340 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 980 300 0 0 {name=NPOFF l=40n nfin=4}
C {lab_pin.sym} 1000 270 0 0 {name=l32 sig_type=std_logic lab=PG}
C {lab_pin.sym} 960 300 0 0 {name=l33 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1000 330 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 300 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {EN low: mirror off, ring stops} 1010 340 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1240 300 0 0 {name=NTN l=40n nfin=16}
C {lab_pin.sym} 1260 270 0 0 {name=l36 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1220 300 0 0 {name=l37 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1260 330 0 0 {name=l38 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1260 300 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {nfin 16: adds (VTUNE - VGS)/RTN above VGS} 1270 340 0 0 0.2 0.2 {}
C {res.sym} 1500 300 0 0 {name=RTN value=\{7k*rscale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l40 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1500 330 0 0 {name=l41 sig_type=std_logic lab=SE}
T {7k: sets the gain above VMID, where NPO's falling VSD and the ring compress it at ss} 1530 340 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 200 500 0 0 {name=NTP l=40n nfin=16}
C {lab_pin.sym} 220 470 0 0 {name=l42 sig_type=std_logic lab=DN}
C {lab_pin.sym} 180 500 0 0 {name=l43 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 220 530 0 0 {name=l44 sig_type=std_logic lab=SP}
C {lab_pin.sym} 220 500 0 0 {name=l45 sig_type=std_logic lab=VDD}
T {nfin 16: pmos counterpart of NTN; its current falls as NTN's rises, which carries the tuning below VMID and offsets part of NTN's drift with temperature} 230 540 0 0 0.2 0.2 {}
C {res.sym} 460 500 0 0 {name=RTP value=\{10.5k*rscale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 460 470 0 0 {name=l46 sig_type=std_logic lab=VTP}
C {lab_pin.sym} 460 530 0 0 {name=l47 sig_type=std_logic lab=SP}
T {10.5k: above RTN, so the gain below VMID stays near the compressed gain above it} 490 540 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 720 500 0 0 {name=NDN l=40n nfin=16}
C {lab_pin.sym} 740 470 0 0 {name=l48 sig_type=std_logic lab=DN}
C {lab_pin.sym} 700 500 0 0 {name=l49 sig_type=std_logic lab=DN}
C {lab_pin.sym} 740 530 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 500 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {nfin 16: takes NTP's current low, clear of PG; wide for matching} 750 540 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 980 500 0 0 {name=NSUB l=40n nfin=160}
C {lab_pin.sym} 1000 470 0 0 {name=l52 sig_type=std_logic lab=IRING}
C {lab_pin.sym} 960 500 0 0 {name=l53 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1000 530 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 500 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {nfin 160: 10x NDN, takes NTP's share out of the ring current at half the weight of NTN's} 1010 540 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1240 500 0 0 {name=NI1 l=40n nfin=4}
C {lab_pin.sym} 1260 470 0 0 {name=l56 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 500 0 0 {name=l57 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1260 530 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 500 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {nfin 4: enable inverter, drives NDUMP and NPEN} 1270 540 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1500 500 0 0 {name=NI2 l=40n nfin=4}
C {lab_pin.sym} 1520 470 0 0 {name=l60 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1480 500 0 0 {name=l61 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1520 530 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 500 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {capa.sym} 200 900 0 0 {name=CW0 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 870 0 0 {name=l64 sig_type=std_logic lab=PG}
C {lab_pin.sym} 200 930 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {capa.sym} 460 900 0 0 {name=CW1 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 460 870 0 0 {name=l66 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 460 930 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {capa.sym} 720 900 0 0 {name=CW2 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 870 0 0 {name=l68 sig_type=std_logic lab=FD}
C {lab_pin.sym} 720 930 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {capa.sym} 980 900 0 0 {name=CW3 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 980 870 0 0 {name=l70 sig_type=std_logic lab=SE}
C {lab_pin.sym} 980 930 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {capa.sym} 1240 900 0 0 {name=CW4 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1240 870 0 0 {name=l72 sig_type=std_logic lab=VTP}
C {lab_pin.sym} 1240 930 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {capa.sym} 1500 900 0 0 {name=CW5 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 870 0 0 {name=l74 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1500 930 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {capa.sym} 200 1100 0 0 {name=CW6 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1070 0 0 {name=l76 sig_type=std_logic lab=SP}
C {lab_pin.sym} 200 1130 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {capa.sym} 460 1100 0 0 {name=CW7 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 460 1070 0 0 {name=l78 sig_type=std_logic lab=DN}
C {lab_pin.sym} 460 1130 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {capa.sym} 720 1100 0 0 {name=CW8 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 1070 0 0 {name=l80 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 720 1130 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {capa.sym} 980 1100 0 0 {name=CW9 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 980 1070 0 0 {name=l82 sig_type=std_logic lab=IRING}
C {lab_pin.sym} 980 1130 0 0 {name=l83 sig_type=std_logic lab=VSS}
