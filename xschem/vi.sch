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
C {devices/nmos_lvt.sym} 200 100 0 0 {name=NF l=880n nfin=132}
C {lab_pin.sym} 220 70 0 0 {name=l0 sig_type=std_logic lab=PGD}
C {lab_pin.sym} 180 100 0 0 {name=l1 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 130 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {nfin 132, l 880n: about 4x the NB diode N1 at its own length, the fixed part; puts band 7 near 3.9 GHz at VMID} 230 140 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 460 100 0 0 {name=NPDF l=40n nfin=128}
C {lab_pin.sym} 480 70 0 0 {name=l4 sig_type=std_logic lab=PGD}
C {lab_pin.sym} 440 100 0 0 {name=l5 sig_type=std_logic lab=PGD}
C {lab_pin.sym} 480 130 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 100 0 0 {name=l7 sig_type=std_logic lab=VDD}
T {nfin 128: input of the fixed mirror, 1/20 of NPOF} 490 140 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 720 100 0 0 {name=NPOF l=40n nfin=2560}
C {lab_pin.sym} 740 70 0 0 {name=l8 sig_type=std_logic lab=IRING}
C {lab_pin.sym} 700 100 0 0 {name=l9 sig_type=std_logic lab=PGF}
C {lab_pin.sym} 740 130 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 100 0 0 {name=l11 sig_type=std_logic lab=VDD}
T {nfin 2560: the fixed 0.8 mA at about 0.3 uA a fin, as NPOT at VHI, so neither runs short of VSD at the top of the range} 750 140 0 0 0.2 0.2 {}
C {res.sym} 980 100 0 0 {name=RFP value=\{2meg*rscale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 980 70 0 0 {name=l12 sig_type=std_logic lab=PGD}
C {lab_pin.sym} 980 130 0 0 {name=l13 sig_type=std_logic lab=PGF}
T {2M with CFP: an 8 kHz corner on the noise of the bias, NF and NPDF, which NPOF would otherwise copy 400 times over} 1010 140 0 0 0.2 0.2 {}
C {capa.sym} 1240 100 0 0 {name=CFP m=1 value=\{10p*cscale\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1240 70 0 0 {name=l14 sig_type=std_logic lab=PGF}
C {lab_pin.sym} 1240 130 0 0 {name=l15 sig_type=std_logic lab=VDD}
T {10p to VDD, so NPOF's VSG holds when the supply moves} 1270 140 0 0 0.2 0.2 {}
C {capa.sym} 1500 100 0 0 {name=CK m=1 value=\{18f*cscale\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 70 0 0 {name=l16 sig_type=std_logic lab=PGF}
C {lab_pin.sym} 1500 130 0 0 {name=l17 sig_type=std_logic lab=ENB}
T {18f to ENB: its fall at EN takes back the charge that IRING's rise puts on PGF through NPOF's gate-drain capacitance, which RFP would hold for 20 us} 1530 140 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 200 300 0 0 {name=NBYN l=20n nfin=8}
C {lab_pin.sym} 220 270 0 0 {name=l18 sig_type=std_logic lab=PGD}
C {lab_pin.sym} 180 300 0 0 {name=l19 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 220 330 0 0 {name=l20 sig_type=std_logic lab=PGF}
C {lab_pin.sym} 220 300 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {bypass of RFP while EN is low and 10 to 20 ns after it rises: charges CFP at start-up and clears what CK leaves of the ring-start kick} 230 340 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 460 300 0 0 {name=NBYP l=20n nfin=8}
C {lab_pin.sym} 480 270 0 0 {name=l22 sig_type=std_logic lab=PGD}
C {lab_pin.sym} 440 300 0 0 {name=l23 sig_type=std_logic lab=BYPB}
C {lab_pin.sym} 480 330 0 0 {name=l24 sig_type=std_logic lab=PGF}
C {lab_pin.sym} 480 300 0 0 {name=l25 sig_type=std_logic lab=VDD}
T {pmos half of the bypass; PGD sits mid-rail, where neither half conducts well alone} 490 340 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 720 300 0 0 {name=NPDT l=40n nfin=640}
C {lab_pin.sym} 740 270 0 0 {name=l26 sig_type=std_logic lab=PGT}
C {lab_pin.sym} 700 300 0 0 {name=l27 sig_type=std_logic lab=PGT}
C {lab_pin.sym} 740 330 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 300 0 0 {name=l29 sig_type=std_logic lab=VDD}
T {nfin 640: input of the tuning mirror, 1/2.5 of NPOT} 750 340 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 980 300 0 0 {name=NPOT l=40n nfin=1600}
C {lab_pin.sym} 1000 270 0 0 {name=l30 sig_type=std_logic lab=IRING}
C {lab_pin.sym} 960 300 0 0 {name=l31 sig_type=std_logic lab=PGT}
C {lab_pin.sym} 1000 330 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 300 0 0 {name=l33 sig_type=std_logic lab=VDD}
T {nfin 1600: the tuning copy at 1:2.5; NPDT's noise at IRING grows with the ratio at a given gain, so the ratio is low and the input branch strong} 1010 340 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1240 300 0 0 {name=NTN l=40n nfin=128}
C {lab_pin.sym} 1260 270 0 0 {name=l34 sig_type=std_logic lab=PGT}
C {lab_pin.sym} 1220 300 0 0 {name=l35 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1260 330 0 0 {name=l36 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1260 300 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {nfin 128: adds (VTUNE - VGS)/RTN above VGS, about 240 uA at VHI} 1270 340 0 0 0.2 0.2 {}
C {res.sym} 1500 300 0 0 {name=RTN value=\{875*rscale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l38 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1500 330 0 0 {name=l39 sig_type=std_logic lab=SE}
T {875: about 2.9 mA/V through the 1:2.5 mirror; sets the gain above VMID, where NPOT's falling VSD and the ring compress it at ss} 1530 340 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 200 500 0 0 {name=NEN l=20n nfin=128}
C {lab_pin.sym} 220 470 0 0 {name=l40 sig_type=std_logic lab=SE}
C {lab_pin.sym} 180 500 0 0 {name=l41 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 530 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {nfin 128: EN low turns NTN off; a few mV in series with it} 230 540 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 460 500 0 0 {name=NPOFF l=40n nfin=4}
C {lab_pin.sym} 480 470 0 0 {name=l44 sig_type=std_logic lab=PGT}
C {lab_pin.sym} 440 500 0 0 {name=l45 sig_type=std_logic lab=EN}
C {lab_pin.sym} 480 530 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 500 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {EN low: tuning mirror off} 490 540 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 720 500 0 0 {name=NSH l=20n nfin=128}
C {lab_pin.sym} 740 470 0 0 {name=l48 sig_type=std_logic lab=IRING}
C {lab_pin.sym} 700 500 0 0 {name=l49 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 740 530 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 500 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {EN low: takes NPOF's current and holds IRING under 0.1 V, so the ring stops while CFP stays charged} 750 540 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 980 500 0 0 {name=NTP l=40n nfin=64}
C {lab_pin.sym} 1000 470 0 0 {name=l52 sig_type=std_logic lab=DN}
C {lab_pin.sym} 960 500 0 0 {name=l53 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1000 530 0 0 {name=l54 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1000 500 0 0 {name=l55 sig_type=std_logic lab=VDD}
T {nfin 64: pmos counterpart of NTN; its current falls as NTN's rises, which carries the tuning below VMID and offsets part of NTN's drift with temperature} 1010 540 0 0 0.2 0.2 {}
C {res.sym} 1240 500 0 0 {name=RTP value=\{2.625k*rscale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1240 470 0 0 {name=l56 sig_type=std_logic lab=VTP}
C {lab_pin.sym} 1240 530 0 0 {name=l57 sig_type=std_logic lab=SP}
T {2.625k, 3x RTN through a mirror of the same ratio: less gain than NTN's branch, so the gain below VMID stays near the compressed gain above it} 1270 540 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1500 500 0 0 {name=NPEN l=20n nfin=32}
C {lab_pin.sym} 1520 470 0 0 {name=l58 sig_type=std_logic lab=VTP}
C {lab_pin.sym} 1480 500 0 0 {name=l59 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1520 530 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 500 0 0 {name=l61 sig_type=std_logic lab=VDD}
T {nfin 32: EN low turns NTP off} 1530 540 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 200 700 0 0 {name=NDN l=40n nfin=64}
C {lab_pin.sym} 220 670 0 0 {name=l62 sig_type=std_logic lab=DN}
C {lab_pin.sym} 180 700 0 0 {name=l63 sig_type=std_logic lab=DN}
C {lab_pin.sym} 220 730 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 700 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {nfin 64: takes NTP's current low, clear of PGT} 230 740 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 460 700 0 0 {name=NSUB l=40n nfin=160}
C {lab_pin.sym} 480 670 0 0 {name=l66 sig_type=std_logic lab=IRING}
C {lab_pin.sym} 440 700 0 0 {name=l67 sig_type=std_logic lab=DN}
C {lab_pin.sym} 480 730 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 700 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {nfin 160: 2.5x NDN, takes NTP's share out of the ring current} 490 740 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 720 700 0 0 {name=NI1 l=40n nfin=4}
C {lab_pin.sym} 740 670 0 0 {name=l70 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 700 700 0 0 {name=l71 sig_type=std_logic lab=EN}
C {lab_pin.sym} 740 730 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 700 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {nfin 4: enable inverter} 750 740 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 980 700 0 0 {name=NI2 l=40n nfin=4}
C {lab_pin.sym} 1000 670 0 0 {name=l74 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 960 700 0 0 {name=l75 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1000 730 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 700 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {res.sym} 1240 700 0 0 {name=RD value=\{100k*rscale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1240 670 0 0 {name=l78 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1240 730 0 0 {name=l79 sig_type=std_logic lab=ENBD}
T {100k with CD: holds the bypass 10 to 20 ns after EN rises, over the corners} 1270 740 0 0 0.2 0.2 {}
C {capa.sym} 1500 700 0 0 {name=CD m=1 value=\{0.2p*cscale\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 670 0 0 {name=l80 sig_type=std_logic lab=ENBD}
C {lab_pin.sym} 1500 730 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/nmos_lvt.sym} 200 900 0 0 {name=NI3 l=40n nfin=2}
C {lab_pin.sym} 220 870 0 0 {name=l82 sig_type=std_logic lab=BYPB}
C {lab_pin.sym} 180 900 0 0 {name=l83 sig_type=std_logic lab=ENBD}
C {lab_pin.sym} 220 930 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 900 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {bypass drivers} 230 940 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 460 900 0 0 {name=NI4 l=40n nfin=2}
C {lab_pin.sym} 480 870 0 0 {name=l86 sig_type=std_logic lab=BYPB}
C {lab_pin.sym} 440 900 0 0 {name=l87 sig_type=std_logic lab=ENBD}
C {lab_pin.sym} 480 930 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 900 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/nmos_lvt.sym} 720 900 0 0 {name=NI5 l=40n nfin=2}
C {lab_pin.sym} 740 870 0 0 {name=l90 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 700 900 0 0 {name=l91 sig_type=std_logic lab=BYPB}
C {lab_pin.sym} 740 930 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 900 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/pmos_lvt.sym} 980 900 0 0 {name=NI6 l=40n nfin=2}
C {lab_pin.sym} 1000 870 0 0 {name=l94 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 960 900 0 0 {name=l95 sig_type=std_logic lab=BYPB}
C {lab_pin.sym} 1000 930 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 900 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {capa.sym} 200 1300 0 0 {name=CW0 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1270 0 0 {name=l98 sig_type=std_logic lab=PGD}
C {lab_pin.sym} 200 1330 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {capa.sym} 460 1300 0 0 {name=CW1 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 460 1270 0 0 {name=l100 sig_type=std_logic lab=PGF}
C {lab_pin.sym} 460 1330 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {capa.sym} 720 1300 0 0 {name=CW2 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 1270 0 0 {name=l102 sig_type=std_logic lab=PGT}
C {lab_pin.sym} 720 1330 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {capa.sym} 980 1300 0 0 {name=CW3 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 980 1270 0 0 {name=l104 sig_type=std_logic lab=SE}
C {lab_pin.sym} 980 1330 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {capa.sym} 1240 1300 0 0 {name=CW4 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1240 1270 0 0 {name=l106 sig_type=std_logic lab=VTP}
C {lab_pin.sym} 1240 1330 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {capa.sym} 1500 1300 0 0 {name=CW5 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1270 0 0 {name=l108 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1500 1330 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {capa.sym} 200 1500 0 0 {name=CW6 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1470 0 0 {name=l110 sig_type=std_logic lab=SP}
C {lab_pin.sym} 200 1530 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {capa.sym} 460 1500 0 0 {name=CW7 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 460 1470 0 0 {name=l112 sig_type=std_logic lab=DN}
C {lab_pin.sym} 460 1530 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {capa.sym} 720 1500 0 0 {name=CW8 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 1470 0 0 {name=l114 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 720 1530 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {capa.sym} 980 1500 0 0 {name=CW9 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 980 1470 0 0 {name=l116 sig_type=std_logic lab=ENBD}
C {lab_pin.sym} 980 1530 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {capa.sym} 1240 1500 0 0 {name=CW10 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1240 1470 0 0 {name=l118 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 1240 1530 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {capa.sym} 1500 1500 0 0 {name=CW11 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1470 0 0 {name=l120 sig_type=std_logic lab=BYPB}
C {lab_pin.sym} 1500 1530 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {capa.sym} 200 1700 0 0 {name=CW12 m=1 value=\{cw\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1670 0 0 {name=l122 sig_type=std_logic lab=IRING}
C {lab_pin.sym} 200 1730 0 0 {name=l123 sig_type=std_logic lab=VSS}
