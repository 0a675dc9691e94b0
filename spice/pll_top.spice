* pll_top: the whole clock generator, from its leaves (ring and div are the levels in ring.spice and div.spice)
* The bias and the ring have enables of their own: the ring's is raised only once the bias and
* iref have settled, so the first band count sees the final ring current.
.subckt pll_top VDD VSS EN_BIAS EN_RING REF CKOUT B0 B1 B2 B3 T0 T1 T2 T3 T4 T5 N0 N1 N2 N3 N4 CAL PRE S1 S0 RSTN
+ INWIN FBCLK W0 W1 W2 W3 W4 W5 WR0 WR1 WR2 WR3 WR4 WR5 EN_REPLICA WCLK

* bias and pump unit current
Xbias VDD VSS EN_BIAS NB PB bias
Xiref VDD VSS NB IU iref

* phase detector, each input through its own receiver so that both see the same edge
Xrxref VDD VSS REF REFR clkrx
Xrxfb VDD VSS FBCLK FBR clkrx
Xpfd VDD VSS REFR FBR RSTN UP UPB DN DNB pfd

* pump and its idle-branch amplifier
Xcp VDD VSS UP UPB DN DNB IU DUMP CPOUT T0 T1 T2 T3 T4 T5 cp
Xcpamp VDD VSS CPOUT DUMP NB cpamp
Xpwd VDD VSS UP DN RSTN INWIN W0 W1 W2 W3 W4 W5 pwd

* window calibration: a replica of the window's trimmed stage, counted by the logic against REF
Xrep VDD VSS EN_REPLICA WR0 WR1 WR2 WR3 WR4 WR5 RCLK pwd_replica
Xrdiv VDD VSS EN_REPLICA RCLK WCLK replica_div

* filter, calibration forcing and precharge
Xlf CPOUT C1N VCTRL VSS lf
Xvforce VDD VSS VCTRL VTUNE CPOUT C1N CAL PRE S1 S0 vforce

* oscillator
Xvi VDD VSS VTUNE NB EN_RING IRING vi
Xring IRING VSS RING B0 B1 B2 B3 ring

* rail swing for the divider and the output buffer; RING's high level is IRING, below VDD
Xlvl VDD VSS RING RINGF lvlbuf
Xdiv VDD VSS RINGF N0 N1 N2 N3 N4 FBCLK div
Xout VDD VSS RINGF CKOUT outbuf

* wire load of each net between blocks
Cnb NB VSS {cw}
Cpb PB VSS {cw}
Ciu IU VSS {cw}
Crefr REFR VSS {cw}
Cfbr FBR VSS {cw}
Cup UP VSS {cw}
Cupb UPB VSS {cw}
Cdn DN VSS {cw}
Cdnb DNB VSS {cw}
Cdump DUMP VSS {cw}
Ccpout CPOUT VSS {cw}
Cc1n C1N VSS {cw}
Cvctrl VCTRL VSS {cw}
Cvtune VTUNE VSS {cw}
Ciring IRING VSS {cw}
Cring RING VSS {cw}
Cringf RINGF VSS {cw}
Cfbclk FBCLK VSS {cw}
Crclk RCLK VSS {cw}
Cwclk WCLK VSS {cw}

* wire load of the logic's static control pins, which reach no other net's load
Cpin_en_bias EN_BIAS VSS {cw}
Cpin_en_ring EN_RING VSS {cw}
Cpin_b0 B0 VSS {cw}
Cpin_b1 B1 VSS {cw}
Cpin_b2 B2 VSS {cw}
Cpin_b3 B3 VSS {cw}
Cpin_n0 N0 VSS {cw}
Cpin_n1 N1 VSS {cw}
Cpin_n2 N2 VSS {cw}
Cpin_n3 N3 VSS {cw}
Cpin_n4 N4 VSS {cw}
Cpin_cal CAL VSS {cw}
Cpin_pre PRE VSS {cw}
Cpin_s0 S0 VSS {cw}
Cpin_s1 S1 VSS {cw}
.ends pll_top
