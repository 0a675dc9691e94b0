# Design failures

Each failure met while designing, with its symptom, cause, fix and the run that showed it.

## Oscillator (vi, ring_stage, lvlbuf)

## Divider (div23, div)

## PFD, pump and phase window (pfd, cp, cpamp, lf, pwd, iref)

- **PFD has no operating point.** Symptom: ngspice found no DC solution with RSTN high (NaN on every
  PFD node). Cause: with both inputs low the output node Y of each flop floats, and the reset loop
  through UP, DN and RST has no stable state. Fix: the bench holds RSTN low from time zero and
  releases it 0.5 ns before the first edge, as calibration does. Run: pfdcp, tt, first transient.
- **Trim varactors stop the operating point.** Symptom: the pwd's MOS varactors (gate on the delay
  node, drain and source on the trim bit) gave singular-matrix warnings and no DC solution. Cause:
  ten drain-source-shorted devices on two nodes; each alone converged. Fix: an NMOS switch in series
  with an ideal capacitor per bit. Run: pfdcp, tt, operating point.
- **Pump amplifier starved at mid-rail.** Symptom: DUMP sat 50 mV under IN at VMID and drifted over
  the first cycles, so the pump charge per cycle did not follow the offset. Cause: with nfin 4
  input pairs both tails were in triode at 0.35 V. Fix: nfin 8 pairs in weak inversion and 10 uA
  tails; the unloaded offset is now within 6 mV over 0.25..0.75 VDD. Run: pfdcp, tt, DC sweep.
- **Reference current 9% low.** Symptom: X settled 16 mV above its 3/4 VDD reference. Cause: as a
  PMOS follower the output device put the amplifier output at 0.29 V, with the input pair in
  triode. Fix: an NMOS device with its drain at X, so the amplifier output sits near 0.52 V; the
  error is now 5 mV (Iu 3% low). Run: pfdcp, tt, operating point.
- **Reference current oscillates.** Symptom: IU, the pump gate lines and DUMP swung by 150 mV
  with a 3.6 ns period, so the pump charge per cycle changed from cycle to cycle and the first
  seed read a 21 ps static phase error. Cause: the Miller-compensated loop crossed near 500 MHz,
  above the pole of the pump's diode node IU (64 fins of mirror gates on 1.5 uA). Fix: 1 pF from
  the amplifier output to VSS, so the loop crosses near 20 MHz. Run: pfdcp, tt, seed 1 and
  seed-free transients.
- **Pump switches eat the headroom.** Symptom: 160 mV across the idle PMOS switch and 110 mV
  across the NMOS one at VMID, and 25% UP/DN mismatch over VCTRL. Cause: nfin 4 switches with
  under 0.5 V of gate drive at mid-rail. Fix: nfin 16 switches and nfin 4 PFD output stages;
  the seed-free mismatch fell to 13% over 0.25..0.75 VDD and 3% at VMID. Run: pfdcp, tt, DC sweep.
- **Window too wide and not trimmable.** Symptom: the window was 19.4 ps at tt and 20.6 to 21.1 ps
  at ss with no trim load, against 17 to 20 ps. Cause: the flop and the delay line's fixed stages
  add to the trimmed delay. Fix: a delay in the data path cancels the fixed part of the clock
  path, and a 6-bit switched load (W5..W0) sets the rest. Runs: pfdcp, tt, ss and ff, seed-free.
- **Window steps unevenly with the code.** Symptom: from code 28 to 30 the tt window moved 3 ps
  (17.75 to 20.75 ps), and at ss from code 20 to 22 by 3.5 ps; the secant search then chose a code
  1.5 ps off, and at ss code 63 the window never opened. Cause: the loaded node drove the flop's
  clock through one inverter, so the clock edge slowed with the load and the single-phase flop's
  sampling point moved with the slope; at the largest load the delayed edge came after the
  other pulse had ended. Fix: three inverters restore the clock edge, the data path has four to
  match, and the bench finds the code bit by bit. Runs: pfdcp, tt and ss, trim search.
- **Window spreads with mismatch.** Symptom: at tt with the seed-free window at 17.75 ps, the ten
  seeds gave 14.8 to 20.8 ps. Cause: nfin 1 and 2 devices in the delay line, data path and flop
  inputs. Fix: twice the fins in the delay line and data path (loads doubled), nfin 4 flop inputs.
  Run: pfdcp, tt, seeds 1 to 8.
- **Pump UP/DN mismatch over VCTRL.** Symptom: 25% (tt) and 41% (ss) worst mismatch over
  0.25..0.75 VDD at code 32, 5% at VMID. Cause: at 0.7 V the stacked sources and switch leave
  under 0.18 V across the UP source at 0.75 VDD (and the DN source at 0.25 VDD), so each leaves
  saturation at its end, and the DN mirror's diode sits at its own VGS, not at the output's
  voltage. Fix: wider switches (above) and a 1:4 replica of the closed UP and DN paths whose node
  an amplifier holds at DUMP by setting the DN gate; the seed-free mismatch is now 2.0% worst
  at tt (1.0% ff, 6.6% ss, where the UP source leaves saturation near 0.75 VDD). Run: pfdcp, DC sweep.
- **Switch timing sets a 4 ps static phase error.** Symptom: with matched currents the pump still
  delivered +0.19 fC a cycle at zero offset (seed-free, tt). Cause: UPB lags UP, so the UP pair
  breaks before it makes at the rising edge, while DNB lags DN, so the DN pair makes before it
  breaks; the UP source's stored charge lands on OUT and part of the DN current comes from DUMP.
  Fix: two inverters in the pump delay the DN out switch behind DNB, so both pairs switch the same
  way; the charge at zero offset fell to +0.044 fC (about 1 ps). Run: pfdcp, tt, seed-free.
- **Static DC test starved DUMP.** Symptom: with the replica loop, DN read 12% low. Cause: the DC
  test held UP closed alone, so the UP current left DUMP for good and the amplifier's 10 uA could
  not hold it; the replica then followed a DUMP at the rail. Fix: the bench measures UP alone
  and then UP and DN together, whose output current is the mismatch with DUMP at rest.
  Run: pfdcp, tt, DC sweep.
- **No operating point with mismatch.** Symptom: at ff, seed 1, source stepping failed and the
  run stopped before its first step. Cause: the 1 Gohm shunts that give the dynamic nodes a DC
  path were too weak once the thresholds moved. Fix: 100 Mohm shunts; the one at the pump output
  draws 3.5 nA through the charge ammeter, so the bench adds it back. Run: pfdcp, ff, seed 1.

## Bias, forcing and output buffer (bias, vforce, outbuf)

## Loop (pll_top)
