v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd} 0 -140 0 0 0.4 0.4 {}
T {Both flops set on a rising input and clear on RST; RSTN low holds RST high.} 400 -150 0 0 0.2 0.2 {}
T {Reset delay NAND, NAND, two inverters: 40 ps of overlap at tt, above the pump switch turn-on.} 400 -125 0 0 0.2 0.2 {}
T {Cw_*: wire load \{cw\} on every net but the supplies} 400 -100 0 0 0.2 0.2 {}
C {iopin.sym} 40 -60 0 0 {name=p1 lab=VDD}
N 40 -60 80 -60 {lab=VDD}
C {iopin.sym} 160 -60 0 0 {name=p2 lab=VSS}
N 160 -60 200 -60 {lab=VSS}
C {ipin.sym} 280 -60 0 0 {name=p3 lab=REF}
N 280 -60 320 -60 {lab=REF}
C {ipin.sym} 400 -60 0 0 {name=p4 lab=FB}
N 400 -60 440 -60 {lab=FB}
C {ipin.sym} 520 -60 0 0 {name=p5 lab=RSTN}
N 520 -60 560 -60 {lab=RSTN}
C {opin.sym} 640 -60 0 0 {name=p6 lab=UP}
N 640 -60 680 -60 {lab=UP}
C {opin.sym} 760 -60 0 0 {name=p7 lab=UPB}
N 760 -60 800 -60 {lab=UPB}
C {opin.sym} 880 -60 0 0 {name=p8 lab=DN}
N 880 -60 920 -60 {lab=DN}
C {opin.sym} 1000 -60 0 0 {name=p9 lab=DNB}
N 1000 -60 1040 -60 {lab=DNB}
C {devices/pmos_lvt.sym} 100 100 0 0 {name=NPCU l=20n nfin=2}
N 120 70 160 70 {lab=XUp}
C {lab_pin.sym} 160 70 0 0 {name=l1 sig_type=std_logic lab=XUp}
N 80 100 40 100 {lab=REF}
C {lab_pin.sym} 40 100 0 1 {name=l2 sig_type=std_logic lab=REF}
N 120 130 160 130 {lab=VDD}
C {lab_pin.sym} 160 130 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 120 100 160 100 {lab=VDD}
C {lab_pin.sym} 160 100 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {precharge X while the input is low} 130 140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 360 100 0 0 {name=NPRU l=20n nfin=2}
N 380 70 420 70 {lab=XU}
C {lab_pin.sym} 420 70 0 0 {name=l5 sig_type=std_logic lab=XU}
N 340 100 300 100 {lab=RST}
C {lab_pin.sym} 300 100 0 1 {name=l6 sig_type=std_logic lab=RST}
N 380 130 420 130 {lab=XUp}
C {lab_pin.sym} 420 130 0 0 {name=l7 sig_type=std_logic lab=XUp}
N 380 100 420 100 {lab=VDD}
C {lab_pin.sym} 420 100 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {no precharge during reset: no fight with NNR} 390 140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 620 100 0 0 {name=NNRU l=20n nfin=2}
N 640 70 680 70 {lab=XU}
C {lab_pin.sym} 680 70 0 0 {name=l9 sig_type=std_logic lab=XU}
N 600 100 560 100 {lab=RST}
C {lab_pin.sym} 560 100 0 1 {name=l10 sig_type=std_logic lab=RST}
N 640 130 680 130 {lab=VSS}
C {lab_pin.sym} 680 130 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 640 100 680 100 {lab=VSS}
C {lab_pin.sym} 680 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {reset discharges X} 650 140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 880 100 0 0 {name=NPYU l=20n nfin=2}
N 900 70 940 70 {lab=YU}
C {lab_pin.sym} 940 70 0 0 {name=l13 sig_type=std_logic lab=YU}
N 860 100 820 100 {lab=XU}
C {lab_pin.sym} 820 100 0 1 {name=l14 sig_type=std_logic lab=XU}
N 900 130 940 130 {lab=VDD}
C {lab_pin.sym} 940 130 0 0 {name=l15 sig_type=std_logic lab=VDD}
N 900 100 940 100 {lab=VDD}
C {lab_pin.sym} 940 100 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {X low: output low} 910 140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1140 100 0 0 {name=NNCU l=20n nfin=2}
N 1160 70 1200 70 {lab=YU}
C {lab_pin.sym} 1200 70 0 0 {name=l17 sig_type=std_logic lab=YU}
N 1120 100 1080 100 {lab=REF}
C {lab_pin.sym} 1080 100 0 1 {name=l18 sig_type=std_logic lab=REF}
N 1160 130 1200 130 {lab=YUn}
C {lab_pin.sym} 1200 130 0 0 {name=l19 sig_type=std_logic lab=YUn}
N 1160 100 1200 100 {lab=VSS}
C {lab_pin.sym} 1200 100 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {input edge sets the output} 1170 140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1400 100 0 0 {name=NNYU l=20n nfin=2}
N 1420 70 1460 70 {lab=YUn}
C {lab_pin.sym} 1460 70 0 0 {name=l21 sig_type=std_logic lab=YUn}
N 1380 100 1340 100 {lab=XU}
C {lab_pin.sym} 1340 100 0 1 {name=l22 sig_type=std_logic lab=XU}
N 1420 130 1460 130 {lab=VSS}
C {lab_pin.sym} 1460 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 1420 100 1460 100 {lab=VSS}
C {lab_pin.sym} 1460 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {armed only while X is high} 1430 140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1660 100 0 0 {name=NPOU l=20n nfin=4}
N 1680 70 1720 70 {lab=UP}
C {lab_pin.sym} 1720 70 0 0 {name=l25 sig_type=std_logic lab=UP}
N 1640 100 1600 100 {lab=YU}
C {lab_pin.sym} 1600 100 0 1 {name=l26 sig_type=std_logic lab=YU}
N 1680 130 1720 130 {lab=VDD}
C {lab_pin.sym} 1720 130 0 0 {name=l27 sig_type=std_logic lab=VDD}
N 1680 100 1720 100 {lab=VDD}
C {lab_pin.sym} 1720 100 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {nfin 4: drives the nfin 16 pump switches} 1690 140 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1920 100 0 0 {name=NNOU l=20n nfin=4}
N 1940 70 1980 70 {lab=UP}
C {lab_pin.sym} 1980 70 0 0 {name=l29 sig_type=std_logic lab=UP}
N 1900 100 1860 100 {lab=YU}
C {lab_pin.sym} 1860 100 0 1 {name=l30 sig_type=std_logic lab=YU}
N 1940 130 1980 130 {lab=VSS}
C {lab_pin.sym} 1980 130 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 1940 100 1980 100 {lab=VSS}
C {lab_pin.sym} 1980 100 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {nfin 4: drives the nfin 16 pump switches} 1950 140 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 100 300 0 0 {name=NPBU l=20n nfin=4}
N 120 270 160 270 {lab=UPB}
C {lab_pin.sym} 160 270 0 0 {name=l33 sig_type=std_logic lab=UPB}
N 80 300 40 300 {lab=UP}
C {lab_pin.sym} 40 300 0 1 {name=l34 sig_type=std_logic lab=UP}
N 120 330 160 330 {lab=VDD}
C {lab_pin.sym} 160 330 0 0 {name=l35 sig_type=std_logic lab=VDD}
N 120 300 160 300 {lab=VDD}
C {lab_pin.sym} 160 300 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {complement, one stage later} 130 340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 360 300 0 0 {name=NNBU l=20n nfin=4}
N 380 270 420 270 {lab=UPB}
C {lab_pin.sym} 420 270 0 0 {name=l37 sig_type=std_logic lab=UPB}
N 340 300 300 300 {lab=UP}
C {lab_pin.sym} 300 300 0 1 {name=l38 sig_type=std_logic lab=UP}
N 380 330 420 330 {lab=VSS}
C {lab_pin.sym} 420 330 0 0 {name=l39 sig_type=std_logic lab=VSS}
N 380 300 420 300 {lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {complement, one stage later} 390 340 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 620 300 0 0 {name=NPCD l=20n nfin=2}
N 640 270 680 270 {lab=XDp}
C {lab_pin.sym} 680 270 0 0 {name=l41 sig_type=std_logic lab=XDp}
N 600 300 560 300 {lab=FB}
C {lab_pin.sym} 560 300 0 1 {name=l42 sig_type=std_logic lab=FB}
N 640 330 680 330 {lab=VDD}
C {lab_pin.sym} 680 330 0 0 {name=l43 sig_type=std_logic lab=VDD}
N 640 300 680 300 {lab=VDD}
C {lab_pin.sym} 680 300 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {precharge X while the input is low} 650 340 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 880 300 0 0 {name=NPRD l=20n nfin=2}
N 900 270 940 270 {lab=XD}
C {lab_pin.sym} 940 270 0 0 {name=l45 sig_type=std_logic lab=XD}
N 860 300 820 300 {lab=RST}
C {lab_pin.sym} 820 300 0 1 {name=l46 sig_type=std_logic lab=RST}
N 900 330 940 330 {lab=XDp}
C {lab_pin.sym} 940 330 0 0 {name=l47 sig_type=std_logic lab=XDp}
N 900 300 940 300 {lab=VDD}
C {lab_pin.sym} 940 300 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {no precharge during reset: no fight with NNR} 910 340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1140 300 0 0 {name=NNRD l=20n nfin=2}
N 1160 270 1200 270 {lab=XD}
C {lab_pin.sym} 1200 270 0 0 {name=l49 sig_type=std_logic lab=XD}
N 1120 300 1080 300 {lab=RST}
C {lab_pin.sym} 1080 300 0 1 {name=l50 sig_type=std_logic lab=RST}
N 1160 330 1200 330 {lab=VSS}
C {lab_pin.sym} 1200 330 0 0 {name=l51 sig_type=std_logic lab=VSS}
N 1160 300 1200 300 {lab=VSS}
C {lab_pin.sym} 1200 300 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {reset discharges X} 1170 340 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1400 300 0 0 {name=NPYD l=20n nfin=2}
N 1420 270 1460 270 {lab=YD}
C {lab_pin.sym} 1460 270 0 0 {name=l53 sig_type=std_logic lab=YD}
N 1380 300 1340 300 {lab=XD}
C {lab_pin.sym} 1340 300 0 1 {name=l54 sig_type=std_logic lab=XD}
N 1420 330 1460 330 {lab=VDD}
C {lab_pin.sym} 1460 330 0 0 {name=l55 sig_type=std_logic lab=VDD}
N 1420 300 1460 300 {lab=VDD}
C {lab_pin.sym} 1460 300 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {X low: output low} 1430 340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1660 300 0 0 {name=NNCD l=20n nfin=2}
N 1680 270 1720 270 {lab=YD}
C {lab_pin.sym} 1720 270 0 0 {name=l57 sig_type=std_logic lab=YD}
N 1640 300 1600 300 {lab=FB}
C {lab_pin.sym} 1600 300 0 1 {name=l58 sig_type=std_logic lab=FB}
N 1680 330 1720 330 {lab=YDn}
C {lab_pin.sym} 1720 330 0 0 {name=l59 sig_type=std_logic lab=YDn}
N 1680 300 1720 300 {lab=VSS}
C {lab_pin.sym} 1720 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {input edge sets the output} 1690 340 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1920 300 0 0 {name=NNYD l=20n nfin=2}
N 1940 270 1980 270 {lab=YDn}
C {lab_pin.sym} 1980 270 0 0 {name=l61 sig_type=std_logic lab=YDn}
N 1900 300 1860 300 {lab=XD}
C {lab_pin.sym} 1860 300 0 1 {name=l62 sig_type=std_logic lab=XD}
N 1940 330 1980 330 {lab=VSS}
C {lab_pin.sym} 1980 330 0 0 {name=l63 sig_type=std_logic lab=VSS}
N 1940 300 1980 300 {lab=VSS}
C {lab_pin.sym} 1980 300 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {armed only while X is high} 1950 340 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 100 500 0 0 {name=NPOD l=20n nfin=4}
N 120 470 160 470 {lab=DN}
C {lab_pin.sym} 160 470 0 0 {name=l65 sig_type=std_logic lab=DN}
N 80 500 40 500 {lab=YD}
C {lab_pin.sym} 40 500 0 1 {name=l66 sig_type=std_logic lab=YD}
N 120 530 160 530 {lab=VDD}
C {lab_pin.sym} 160 530 0 0 {name=l67 sig_type=std_logic lab=VDD}
N 120 500 160 500 {lab=VDD}
C {lab_pin.sym} 160 500 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {nfin 4: drives the nfin 16 pump switches} 130 540 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 360 500 0 0 {name=NNOD l=20n nfin=4}
N 380 470 420 470 {lab=DN}
C {lab_pin.sym} 420 470 0 0 {name=l69 sig_type=std_logic lab=DN}
N 340 500 300 500 {lab=YD}
C {lab_pin.sym} 300 500 0 1 {name=l70 sig_type=std_logic lab=YD}
N 380 530 420 530 {lab=VSS}
C {lab_pin.sym} 420 530 0 0 {name=l71 sig_type=std_logic lab=VSS}
N 380 500 420 500 {lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {nfin 4: drives the nfin 16 pump switches} 390 540 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 620 500 0 0 {name=NPBD l=20n nfin=4}
N 640 470 680 470 {lab=DNB}
C {lab_pin.sym} 680 470 0 0 {name=l73 sig_type=std_logic lab=DNB}
N 600 500 560 500 {lab=DN}
C {lab_pin.sym} 560 500 0 1 {name=l74 sig_type=std_logic lab=DN}
N 640 530 680 530 {lab=VDD}
C {lab_pin.sym} 680 530 0 0 {name=l75 sig_type=std_logic lab=VDD}
N 640 500 680 500 {lab=VDD}
C {lab_pin.sym} 680 500 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {complement, one stage later} 650 540 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 880 500 0 0 {name=NNBD l=20n nfin=4}
N 900 470 940 470 {lab=DNB}
C {lab_pin.sym} 940 470 0 0 {name=l77 sig_type=std_logic lab=DNB}
N 860 500 820 500 {lab=DN}
C {lab_pin.sym} 820 500 0 1 {name=l78 sig_type=std_logic lab=DN}
N 900 530 940 530 {lab=VSS}
C {lab_pin.sym} 940 530 0 0 {name=l79 sig_type=std_logic lab=VSS}
N 900 500 940 500 {lab=VSS}
C {lab_pin.sym} 940 500 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {complement, one stage later} 910 540 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1140 500 0 0 {name=NPAG l=20n nfin=1}
N 1160 470 1200 470 {lab=BOTH}
C {lab_pin.sym} 1200 470 0 0 {name=l81 sig_type=std_logic lab=BOTH}
N 1120 500 1080 500 {lab=UP}
C {lab_pin.sym} 1080 500 0 1 {name=l82 sig_type=std_logic lab=UP}
N 1160 530 1200 530 {lab=VDD}
C {lab_pin.sym} 1200 530 0 0 {name=l83 sig_type=std_logic lab=VDD}
N 1160 500 1200 500 {lab=VDD}
C {lab_pin.sym} 1200 500 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {both outputs high} 1170 540 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1400 500 0 0 {name=NPBG l=20n nfin=1}
N 1420 470 1460 470 {lab=BOTH}
C {lab_pin.sym} 1460 470 0 0 {name=l85 sig_type=std_logic lab=BOTH}
N 1380 500 1340 500 {lab=DN}
C {lab_pin.sym} 1340 500 0 1 {name=l86 sig_type=std_logic lab=DN}
N 1420 530 1460 530 {lab=VDD}
C {lab_pin.sym} 1460 530 0 0 {name=l87 sig_type=std_logic lab=VDD}
N 1420 500 1460 500 {lab=VDD}
C {lab_pin.sym} 1460 500 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {both outputs high} 1430 540 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1660 500 0 0 {name=NNAG l=20n nfin=1}
N 1680 470 1720 470 {lab=BOTH}
C {lab_pin.sym} 1720 470 0 0 {name=l89 sig_type=std_logic lab=BOTH}
N 1640 500 1600 500 {lab=UP}
C {lab_pin.sym} 1600 500 0 1 {name=l90 sig_type=std_logic lab=UP}
N 1680 530 1720 530 {lab=G_m}
C {lab_pin.sym} 1720 530 0 0 {name=l91 sig_type=std_logic lab=G_m}
N 1680 500 1720 500 {lab=VSS}
C {lab_pin.sym} 1720 500 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {both outputs high} 1690 540 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1920 500 0 0 {name=NNBG l=20n nfin=1}
N 1940 470 1980 470 {lab=G_m}
C {lab_pin.sym} 1980 470 0 0 {name=l93 sig_type=std_logic lab=G_m}
N 1900 500 1860 500 {lab=DN}
C {lab_pin.sym} 1860 500 0 1 {name=l94 sig_type=std_logic lab=DN}
N 1940 530 1980 530 {lab=VSS}
C {lab_pin.sym} 1980 530 0 0 {name=l95 sig_type=std_logic lab=VSS}
N 1940 500 1980 500 {lab=VSS}
C {lab_pin.sym} 1980 500 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {both outputs high} 1950 540 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 100 700 0 0 {name=NPAH l=20n nfin=1}
N 120 670 160 670 {lab=RSTQ}
C {lab_pin.sym} 160 670 0 0 {name=l97 sig_type=std_logic lab=RSTQ}
N 80 700 40 700 {lab=BOTH}
C {lab_pin.sym} 40 700 0 1 {name=l98 sig_type=std_logic lab=BOTH}
N 120 730 160 730 {lab=VDD}
C {lab_pin.sym} 160 730 0 0 {name=l99 sig_type=std_logic lab=VDD}
N 120 700 160 700 {lab=VDD}
C {lab_pin.sym} 160 700 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {RSTN low holds the reset} 130 740 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 360 700 0 0 {name=NPBH l=20n nfin=1}
N 380 670 420 670 {lab=RSTQ}
C {lab_pin.sym} 420 670 0 0 {name=l101 sig_type=std_logic lab=RSTQ}
N 340 700 300 700 {lab=RSTN}
C {lab_pin.sym} 300 700 0 1 {name=l102 sig_type=std_logic lab=RSTN}
N 380 730 420 730 {lab=VDD}
C {lab_pin.sym} 420 730 0 0 {name=l103 sig_type=std_logic lab=VDD}
N 380 700 420 700 {lab=VDD}
C {lab_pin.sym} 420 700 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {RSTN low holds the reset} 390 740 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 620 700 0 0 {name=NNAH l=20n nfin=1}
N 640 670 680 670 {lab=RSTQ}
C {lab_pin.sym} 680 670 0 0 {name=l105 sig_type=std_logic lab=RSTQ}
N 600 700 560 700 {lab=BOTH}
C {lab_pin.sym} 560 700 0 1 {name=l106 sig_type=std_logic lab=BOTH}
N 640 730 680 730 {lab=H_m}
C {lab_pin.sym} 680 730 0 0 {name=l107 sig_type=std_logic lab=H_m}
N 640 700 680 700 {lab=VSS}
C {lab_pin.sym} 680 700 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {RSTN low holds the reset} 650 740 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 880 700 0 0 {name=NNBH l=20n nfin=1}
N 900 670 940 670 {lab=H_m}
C {lab_pin.sym} 940 670 0 0 {name=l109 sig_type=std_logic lab=H_m}
N 860 700 820 700 {lab=RSTN}
C {lab_pin.sym} 820 700 0 1 {name=l110 sig_type=std_logic lab=RSTN}
N 900 730 940 730 {lab=VSS}
C {lab_pin.sym} 940 730 0 0 {name=l111 sig_type=std_logic lab=VSS}
N 900 700 940 700 {lab=VSS}
C {lab_pin.sym} 940 700 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {RSTN low holds the reset} 910 740 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1140 700 0 0 {name=NP1 l=20n nfin=1}
N 1160 670 1200 670 {lab=RSTD}
C {lab_pin.sym} 1200 670 0 0 {name=l113 sig_type=std_logic lab=RSTD}
N 1120 700 1080 700 {lab=RSTQ}
C {lab_pin.sym} 1080 700 0 1 {name=l114 sig_type=std_logic lab=RSTQ}
N 1160 730 1200 730 {lab=VDD}
C {lab_pin.sym} 1200 730 0 0 {name=l115 sig_type=std_logic lab=VDD}
N 1160 700 1200 700 {lab=VDD}
C {lab_pin.sym} 1200 700 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {reset delay} 1170 740 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1400 700 0 0 {name=NN1 l=20n nfin=1}
N 1420 670 1460 670 {lab=RSTD}
C {lab_pin.sym} 1460 670 0 0 {name=l117 sig_type=std_logic lab=RSTD}
N 1380 700 1340 700 {lab=RSTQ}
C {lab_pin.sym} 1340 700 0 1 {name=l118 sig_type=std_logic lab=RSTQ}
N 1420 730 1460 730 {lab=VSS}
C {lab_pin.sym} 1460 730 0 0 {name=l119 sig_type=std_logic lab=VSS}
N 1420 700 1460 700 {lab=VSS}
C {lab_pin.sym} 1460 700 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {reset delay} 1430 740 0 0 0.15 0.15 {}
C {devices/pmos_lvt.sym} 1660 700 0 0 {name=NP2 l=20n nfin=2}
N 1680 670 1720 670 {lab=RST}
C {lab_pin.sym} 1720 670 0 0 {name=l121 sig_type=std_logic lab=RST}
N 1640 700 1600 700 {lab=RSTD}
C {lab_pin.sym} 1600 700 0 1 {name=l122 sig_type=std_logic lab=RSTD}
N 1680 730 1720 730 {lab=VDD}
C {lab_pin.sym} 1720 730 0 0 {name=l123 sig_type=std_logic lab=VDD}
N 1680 700 1720 700 {lab=VDD}
C {lab_pin.sym} 1720 700 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {reset delay, drives four gates} 1690 740 0 0 0.15 0.15 {}
C {devices/nmos_lvt.sym} 1920 700 0 0 {name=NN2 l=20n nfin=2}
N 1940 670 1980 670 {lab=RST}
C {lab_pin.sym} 1980 670 0 0 {name=l125 sig_type=std_logic lab=RST}
N 1900 700 1860 700 {lab=RSTD}
C {lab_pin.sym} 1860 700 0 1 {name=l126 sig_type=std_logic lab=RSTD}
N 1940 730 1980 730 {lab=VSS}
C {lab_pin.sym} 1980 730 0 0 {name=l127 sig_type=std_logic lab=VSS}
N 1940 700 1980 700 {lab=VSS}
C {lab_pin.sym} 1980 700 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {reset delay, drives four gates} 1950 740 0 0 0.15 0.15 {}
C {capa.sym} 100 900 0 0 {name=Cw_XUp m=1 value=\{cw\}}
N 100 870 100 850 {lab=XUp}
C {lab_pin.sym} 100 850 0 0 {name=l129 sig_type=std_logic lab=XUp}
N 100 930 100 950 {lab=VSS}
C {lab_pin.sym} 100 950 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {capa.sym} 360 900 0 0 {name=Cw_REF m=1 value=\{cw\}}
N 360 870 360 850 {lab=REF}
C {lab_pin.sym} 360 850 0 0 {name=l131 sig_type=std_logic lab=REF}
N 360 930 360 950 {lab=VSS}
C {lab_pin.sym} 360 950 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {capa.sym} 620 900 0 0 {name=Cw_XU m=1 value=\{cw\}}
N 620 870 620 850 {lab=XU}
C {lab_pin.sym} 620 850 0 0 {name=l133 sig_type=std_logic lab=XU}
N 620 930 620 950 {lab=VSS}
C {lab_pin.sym} 620 950 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {capa.sym} 880 900 0 0 {name=Cw_RST m=1 value=\{cw\}}
N 880 870 880 850 {lab=RST}
C {lab_pin.sym} 880 850 0 0 {name=l135 sig_type=std_logic lab=RST}
N 880 930 880 950 {lab=VSS}
C {lab_pin.sym} 880 950 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 900 0 0 {name=Cw_YU m=1 value=\{cw\}}
N 1140 870 1140 850 {lab=YU}
C {lab_pin.sym} 1140 850 0 0 {name=l137 sig_type=std_logic lab=YU}
N 1140 930 1140 950 {lab=VSS}
C {lab_pin.sym} 1140 950 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 900 0 0 {name=Cw_YUn m=1 value=\{cw\}}
N 1400 870 1400 850 {lab=YUn}
C {lab_pin.sym} 1400 850 0 0 {name=l139 sig_type=std_logic lab=YUn}
N 1400 930 1400 950 {lab=VSS}
C {lab_pin.sym} 1400 950 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {capa.sym} 1660 900 0 0 {name=Cw_UP m=1 value=\{cw\}}
N 1660 870 1660 850 {lab=UP}
C {lab_pin.sym} 1660 850 0 0 {name=l141 sig_type=std_logic lab=UP}
N 1660 930 1660 950 {lab=VSS}
C {lab_pin.sym} 1660 950 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 900 0 0 {name=Cw_UPB m=1 value=\{cw\}}
N 1920 870 1920 850 {lab=UPB}
C {lab_pin.sym} 1920 850 0 0 {name=l143 sig_type=std_logic lab=UPB}
N 1920 930 1920 950 {lab=VSS}
C {lab_pin.sym} 1920 950 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {capa.sym} 100 1100 0 0 {name=Cw_XDp m=1 value=\{cw\}}
N 100 1070 100 1050 {lab=XDp}
C {lab_pin.sym} 100 1050 0 0 {name=l145 sig_type=std_logic lab=XDp}
N 100 1130 100 1150 {lab=VSS}
C {lab_pin.sym} 100 1150 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {capa.sym} 360 1100 0 0 {name=Cw_FB m=1 value=\{cw\}}
N 360 1070 360 1050 {lab=FB}
C {lab_pin.sym} 360 1050 0 0 {name=l147 sig_type=std_logic lab=FB}
N 360 1130 360 1150 {lab=VSS}
C {lab_pin.sym} 360 1150 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {capa.sym} 620 1100 0 0 {name=Cw_XD m=1 value=\{cw\}}
N 620 1070 620 1050 {lab=XD}
C {lab_pin.sym} 620 1050 0 0 {name=l149 sig_type=std_logic lab=XD}
N 620 1130 620 1150 {lab=VSS}
C {lab_pin.sym} 620 1150 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {capa.sym} 880 1100 0 0 {name=Cw_YD m=1 value=\{cw\}}
N 880 1070 880 1050 {lab=YD}
C {lab_pin.sym} 880 1050 0 0 {name=l151 sig_type=std_logic lab=YD}
N 880 1130 880 1150 {lab=VSS}
C {lab_pin.sym} 880 1150 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 1100 0 0 {name=Cw_YDn m=1 value=\{cw\}}
N 1140 1070 1140 1050 {lab=YDn}
C {lab_pin.sym} 1140 1050 0 0 {name=l153 sig_type=std_logic lab=YDn}
N 1140 1130 1140 1150 {lab=VSS}
C {lab_pin.sym} 1140 1150 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 1100 0 0 {name=Cw_DN m=1 value=\{cw\}}
N 1400 1070 1400 1050 {lab=DN}
C {lab_pin.sym} 1400 1050 0 0 {name=l155 sig_type=std_logic lab=DN}
N 1400 1130 1400 1150 {lab=VSS}
C {lab_pin.sym} 1400 1150 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {capa.sym} 1660 1100 0 0 {name=Cw_DNB m=1 value=\{cw\}}
N 1660 1070 1660 1050 {lab=DNB}
C {lab_pin.sym} 1660 1050 0 0 {name=l157 sig_type=std_logic lab=DNB}
N 1660 1130 1660 1150 {lab=VSS}
C {lab_pin.sym} 1660 1150 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 1100 0 0 {name=Cw_BOTH m=1 value=\{cw\}}
N 1920 1070 1920 1050 {lab=BOTH}
C {lab_pin.sym} 1920 1050 0 0 {name=l159 sig_type=std_logic lab=BOTH}
N 1920 1130 1920 1150 {lab=VSS}
C {lab_pin.sym} 1920 1150 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {capa.sym} 100 1300 0 0 {name=Cw_G_m m=1 value=\{cw\}}
N 100 1270 100 1250 {lab=G_m}
C {lab_pin.sym} 100 1250 0 0 {name=l161 sig_type=std_logic lab=G_m}
N 100 1330 100 1350 {lab=VSS}
C {lab_pin.sym} 100 1350 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {capa.sym} 360 1300 0 0 {name=Cw_RSTQ m=1 value=\{cw\}}
N 360 1270 360 1250 {lab=RSTQ}
C {lab_pin.sym} 360 1250 0 0 {name=l163 sig_type=std_logic lab=RSTQ}
N 360 1330 360 1350 {lab=VSS}
C {lab_pin.sym} 360 1350 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {capa.sym} 620 1300 0 0 {name=Cw_RSTN m=1 value=\{cw\}}
N 620 1270 620 1250 {lab=RSTN}
C {lab_pin.sym} 620 1250 0 0 {name=l165 sig_type=std_logic lab=RSTN}
N 620 1330 620 1350 {lab=VSS}
C {lab_pin.sym} 620 1350 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {capa.sym} 880 1300 0 0 {name=Cw_H_m m=1 value=\{cw\}}
N 880 1270 880 1250 {lab=H_m}
C {lab_pin.sym} 880 1250 0 0 {name=l167 sig_type=std_logic lab=H_m}
N 880 1330 880 1350 {lab=VSS}
C {lab_pin.sym} 880 1350 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 1300 0 0 {name=Cw_RSTD m=1 value=\{cw\}}
N 1140 1270 1140 1250 {lab=RSTD}
C {lab_pin.sym} 1140 1250 0 0 {name=l169 sig_type=std_logic lab=RSTD}
N 1140 1330 1140 1350 {lab=VSS}
C {lab_pin.sym} 1140 1350 0 0 {name=l170 sig_type=std_logic lab=VSS}
