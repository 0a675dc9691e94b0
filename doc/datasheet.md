# orpringclocksynth datasheet

orpringclocksynth is an integer-N clock generator for a system-on-chip. It multiplies a 250 MHz
reference by N = 12 to 24 to give a 3.0 to 6.0 GHz clock on CKOUT, from one 0.7 V supply, on
ASAP7 low-threshold FinFETs from -40 to 125 °C. The oscillator is a three-stage current-starved
ring with 16 bands, and the feedback divider is a modular chain of four 2/3 cells that runs at
the full ring rate. A small controller on REF brings the loop up by itself after reset: it picks
the band, trims the pump current and the lock detector's phase window, closes the loop and
reports lock. The integrator sees a reset, a register bus on REF, a lock output and an
interrupt.

This is a pre-layout IP. Every analog figure below comes from transistor schematics in ngspice
with estimated wire loads and no extraction, or from the phase model fitted to those schematics
at the same corner, and each row says which.

```
                 ┌──────────────────────────── orpringclocksynth ───────────────────────────┐
  REF  ─────────►│ clkrx ─► pfd ─► cp ─► lf ─► vforce ─► vi ─► ring ─► lvlbuf ─┬─► outbuf ──┼─► CKOUT
  250 MHz        │           ▲     (pump    (3rd             (16 bands)        │            │   3.0-6.0 GHz
                 │           │      code)   order)                             │            │   50 fF
                 │           └── clkrx ◄── div (N = 12..24) ◄──────────────────┘            │
                 │  pwd (lock window) and its replica, bias, iref                           │
                 │                                                                          │
  rst_n ────────►│  pll_ctrl on REF: sequencer, band search, pump trim, window              ├─► lock
  bus ◄─────────►│  calibration, lock and loss of lock, registers                           ├─► irq
  VDD, VSS ──────│                                                                          │
                 └──────────────────────────────────────────────────────────────────────────┘
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 0.7 V ±5%, shared by the analog blocks and the controller |
| VSS | supply | ground |
| REF | in | 250 MHz reference, rail to rail; it clocks the controller and the register bus |
| CKOUT | out | N × REF, rail-to-rail inverter output sized for a 50 fF clock-tree load |
| rst_n | in | asynchronous reset, active low, released inside on REF through two flops |
| bus_write | in | register write strobe, one REF cycle a write |
| bus_addr[3:0] | in | register address |
| bus_wdata[7:0] | in | write data |
| bus_rdata[7:0] | out | read data, combinational from bus_addr |
| lock | out | STATUS.LOCK |
| irq | out | STATUS.LOL or STATUS.CAL_FAIL, registered, active high |

The bus is synchronous to REF's rising edge, so the SoC side must drive it from REF's domain
or through its own synchroniser. Note that a write in the first two REF cycles after rst_n rises
is lost.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 0.665 | 0.700 | 0.735 | V |
| temperature | -40 | | 125 | °C |
| REF frequency | | 250 | | MHz |
| REF swing | VSS | | VDD | |
| REF edge, 0 to 100% | | 20 | 80 | ps |
| REF source impedance | | 50 | | Ω |
| REF phase noise floor at 250 MHz | | | -150 | dBc/Hz |
| N | 12 | | 24 | |
| CKOUT load | | 50 | | fF |

The benches drive REF as a 50% square wave from VSS to VDD through 50 Ω with 20 ps edges. The
PFD and pump bench also judges the static phase error and the lock margin with 80 ps edges. The
phase model's noise budget takes REF as a flat -150 dBc/Hz at 250 MHz, and a noisier reference
adds its own share to the integrated jitter inside the loop's bandwidth.

REF must stop at a rail. A floating REF (a driver tristated, or a clock gate that releases the
net) leaves the first stage of the REF receiver near mid-rail, where it draws through current and
its output is undefined. Gate REF low, or give the net a weak pull to a rail. The controller sees
a stopped REF through a detector on the feedback clock: LOCK falls and LOL and irq rise within
REF_LOSS_EDGES + 2 = 10 feedback-clock edges. A locked part then waits for REF and relocks
without a calibration, and a part that was calibrating starts its sequence again once REF is
back.

The corners of the tables below are these:

| corner | process | VDD | temperature | R, C |
|---|---|---|---|---|
| tt | typical | 0.700 V | 25 °C | nominal |
| ss | slow | 0.665 V | 125 °C | +20% |
| ff | fast | 0.735 V | -40 °C | -20% |

## Performance

Schematic rows are transistor-level runs with 0.15 fF of wire load on every local net, and with
ten fixed mismatch seeds where the row says so (the worst seed is given). Model rows are the
phase model on the block table that the blocks bench measured at that corner in the same run.
Integrated jitter is an estimate: ngspice has no periodic noise analysis, so the model builds it
from each device's `.noise` spectrum and the ring's simulated impulse sensitivity. The loop
bench has two runs, as the specification's section 10 allows: a settling run with a
behavioural ring, V-to-I and divider fitted at that corner, and a locked run of ten reference
cycles on the whole transistor deck. Bold figures miss their limit.

<!-- results table: generated by measure/results.py, begin -->
Generated by `make results` (measure/results.py) from `build/signoff/pll` (signoff OPEN) at commit f79230f. Do not edit by hand.

| row | limit | tt | ss | ff | from | bench, run |
|---|---|---|---|---|---|---|
| output range, lowest (GHz) | ≤ 3 | 2.22 | 2.40 | 2.09 | schematic | osc, ten seeds |
| output range, highest (GHz) | ≥ 6 | 7.98 | 7.54 | 8.41 | schematic | osc, ten seeds |
| band overlap (% of span) | ≥ 10 | 71.9 | 57.3 | 77.3 | schematic | osc |
| band reach margin (%) | ≥ 0 | 7.97 | 0.27 | 12.74 | schematic | osc, ten seeds |
| band 0 at VMID (GHz) | ≥ 6.24 | 6.57 | 6.73 | 6.55 | schematic | osc, ten seeds |
| band 15 at VMID (GHz) | ≤ 2.885 | 2.69 | 2.70 | 2.73 | schematic | osc, ten seeds |
| gain ratio where the 4 GHz band locks | ≥ 0.8 | 0.956 | 0.851 | 0.930 | schematic | osc |
| pump code the trim picks, N = 12..24 | 17..58 | 28..30 | 47..51 | 21..22 | schematic | osc |
| values of N whose pump code is clipped | 0 | 0 | 0 | 0 | schematic | osc |
| NB off its operating point at EN_RING (%) | ≤ 0.5 | 0.001 | 0.000 | 0.000 | schematic | osc, power-up |
| V-to-I settling after EN_RING (ns) | ≤ 32 | 1.31 | 1.41 | 1.09 | schematic | osc, power-up |
| ring over the first band count against settled (%) | ≤ 1 | 0.017 | 0.001 | 0.154 | schematic | osc, power-up |
| band-bit sensitivity, 4 GHz band (MHz/V) | ≤ 150 | 44.2 | 56.6 | 42.0 | schematic | bandbits |
| static phase error, ten seeds, trim codes, REF at 20 and 80 ps (ps) | ≤ 15 | 8.86 | 11.38 | 7.89 | schematic | pfdcp |
| lock margin: window edge less static error, worst seed (ps) | ≥ 10 | 10.05 | **6.43** | 11.67 | schematic | pfdcp |
| pump UP/DN mismatch, ten seeds, trim codes, lock interval (%) | ≤ 4 | 2.80 | 3.35 | 3.92 | schematic | pfdcp |
| pump current spread over seeds, min(UP, DN) (%) | ≤ 6 | 3.82 | 3.13 | 4.55 | schematic | pfdcp |
| pump start-up from EN_BIAS (ns) | ≤ 128 | 60.4 | 111.7 | 26.8 | schematic | pfdcp |
| pump settling after the trim's code step (ns) | ≤ 128 | 31.2 | 79.8 | 26.2 | schematic | pfdcp |
| phase window at the calibrated word, narrowest (ps) | ≥ 17 | 17.69 | **15.81** | 18.56 | schematic | pfdcp, ten seeds |
| phase window at the calibrated word, widest (ps) | ≤ 20 | 19.19 | 19.31 | 19.69 | schematic | pfdcp, ten seeds |
| forced VTUNE error (mV) | ≤ 1 | 0.04 | 0.55 | 0.33 | schematic | vforce |
| output buffer edge into 50 fF (ps) | ≤ 15 | 9.2 | 13.5 | 6.9 | schematic | outbuf |
| divider, wrong ratios N = 12..24 at 12 GHz | 0 | 0 | 0 | 0 | schematic | div |
| lock error, last 16 cycles after a 50 ps step (ps) | ≤ 20 | 0.44 | 1.68 | 0.47 | schematic | loop, settling run |
| model against transistors after the step: overshoot (% apart) | ≤ 20 | 0.2 | 2.5 | 5.1 | model | loop, settling run and model |
| model against transistors after the step: settling (% apart) | ≤ 20 | 1.6 | 2.9 | 0.1 | model | loop, settling run and model |
| model against transistors: -3 dB bandwidth (% apart) | ≤ 5 | 1.8 | 2.1 | 0.4 | model | loop, settling run and model |
| peaking of the settling run's step response (dB) | ≤ 2 | 1.02 | 0.84 | 1.37 | schematic | loop, settling run |
| Icp at closing against settled (% off) | ≤ 1 | 0.000 | 0.000 | 0.000 | schematic | loop, pump check |
| ring before closing against N·f_ref (ppm) | ±5 | +1.48 | -0.40 | +1.98 | schematic | loop, locked run |
| drift over the ten judged cycles (ps) | ≤ 1 | 0.20 | 0.35 | 0.19 | schematic | loop, locked run |
| ring cycles per reference cycle | 15.99..16.01 | 16.000098 | 16.000175 | 16.000120 | schematic | loop, locked run |
| reference spur at 4.0 GHz (dBc) | ≤ -35 (stretch ≤ -42) | -64.8 | -61.9 | -67.0 | schematic | loop, locked run |
| deterministic jitter, peak to peak (ps) | ≤ 4 (stretch ≤ 1.5) | 0.77 | 0.96 | 0.82 | schematic | loop, locked run |
| ring cycles between FB edges | 16 | 16 | 16 | 16 | schematic | loop, locked run |
| phase error taken back after a 20 ps REF step (ps) | ≥ 0 | 1.35 | 0.80 | 2.23 | schematic | loop, locked run |
| power at 6.0 GHz (mW) | ≤ 20 | 1.77 | 1.45 | 2.09 | schematic | power |
| closed-loop bandwidth, least over the cases (MHz) | ≥ 8 | 9.14 | **7.36** | 9.35 | model | blocks |
| closed-loop bandwidth, largest over the cases (MHz) | ≤ 12 | **12.44** | **12.35** | **12.55** | model | blocks |
| peaking, largest over the cases (dB) | ≤ 2 | 1.13 | 1.03 | 1.50 | model | blocks |
| integrated jitter at 4.0 GHz, 10 kHz to 100 MHz (estimate) (ps rms) | ≤ 4 at ss | 2.25 | 1.98 | 2.25 | model | blocks |
| lock time from reset release, worst N (µs) | ≤ 6 | 5.00 | 5.33 | 4.80 | model | blocks |
| false loss-of-lock events, 8 × 2^20 locked cycles at a 10 ps margin | 0 | 0 | 0 | 0 | model | blocks |
| bring-up code against the model, failures over every N | 0 | 0 | 0 | 0 | model | blocks |
| logic bench, failed checks | 0 | 0 |  |  | RTL | logic (cocotb, Icarus) |
| logic reset test, unknown outputs | 0 | 0 |  |  | RTL | logic (Icarus) |
| bring-up trace replayed on the logic, mismatches | 0 | 0 |  |  | RTL | logic (cocotb) |
| logic layout, worst slack at the slow corner, 5% derate (ns) | ≥ 0 | 0.044 |  |  | layout | flow (OpenROAD) |
| logic layout, worst slack at the fast corner, 5% derate (ns) | ≥ 0 | 0.014 |  |  | layout | flow (OpenROAD) |
| logic layout, violations after routing | 0 | 0 |  |  | layout | flow (OpenROAD) |
<!-- results table: generated by measure/results.py, end -->

The tuning curves below are the nominal (seed-free) curves of the osc bench in the same run.
Every band has three simulated points, at VLO, VMID and VHI, and the band nearest 4 GHz has
seven. The band search settles on a band at VMID, so the loop works around the middle of each
curve and the adjacent bands overlap it widely.

![Tuning curves at tt](plots/tuning_tt.png)
![Tuning curves at ss](plots/tuning_ss.png)
![Tuning curves at ff](plots/tuning_ff.png)

## Registers

Registers are 8 bits wide. Access is rw (read and write), ro (read only), w1c (write 1 to
clear) or w1s (write 1 to start, reads 0). Unused bits and addresses read 0.

<!-- registers table: generated by rtl/regs.tcl, begin -->
Generated by rtl/regs.tcl from rtl/registers.txt: edit the table and run make regs.

| address | register | field | bits | access | reset | function |
|---|---|---|---|---|---|---|
| 0x0 | CTRL | START | 0 | w1s | 0 | recalibrate from the start of the sequence |
| 0x1 | NDIV | N | 4:0 | rw | 16 | divide ratio; a write outside N_MIN..N_MAX is refused and sets N_ERR |
| 0x2 | STATUS | LOCK | 0 | ro | 0 | phase error inside the window for LOCK_CYCLES cycles in a row |
| | | LOL | 1 | w1c | 0 | lock was lost since the last calibration (sticky) |
| | | CAL_FAIL | 2 | ro | 0 | calibration failed and the loop is parked |
| | | N_ERR | 3 | w1c | 0 | a write of N was refused |
| | | BUSY | 4 | ro | 1 | calibration running |
| 0x3 | BAND | B | 3:0 | ro | 0 | band on B3..B0 |
| 0x4 | CODE | T | 5:0 | ro | 32 | pump code on T5..T0 |
| 0x5 | WTRIM | W | 5:0 | ro | 32 | window trim on W5..W0 |
| 0x6 | OVERRIDE | BAND_OVR | 0 | rw | 0 | OVR_BAND replaces the band search |
| | | CODE_OVR | 1 | rw | 0 | OVR_CODE replaces the pump trim |
| | | WTRIM_OVR | 2 | rw | 0 | OVR_WTRIM replaces the window calibration |
| 0x7 | OVR_BAND | OVR_BAND | 3:0 | rw | 0 | band used while BAND_OVR is set |
| 0x8 | OVR_CODE | OVR_CODE | 5:0 | rw | 32 | pump code used while CODE_OVR is set |
| 0x9 | OVR_WTRIM | OVR_WTRIM | 5:0 | rw | 32 | window trim used while WTRIM_OVR is set |
| 0xA | STATE | STATE | 2:0 | ro | 0 | sequencer state |
<!-- registers table: generated by rtl/regs.tcl, end -->

STATE reads the sequencer's state, coded as the STATE_ constants below (STATE_RUN is the closed
loop, acquiring or locked). CAL_FAIL clears on the
next restart, and LOL clears on a restart or when written with 1. The overrides are meant for
characterisation: each replaces its own calibration step with the value in its OVR_ register.

The sequence's waits and count windows are constants of the same register table, all in REF
cycles:

<!-- constants table: generated by rtl/regs.tcl, begin -->
Generated by rtl/regs.tcl from rtl/registers.txt: edit the table and run make regs.

| constant | value | meaning |
|---|---|---|
| N_MIN | 12 | least divide ratio |
| N_MAX | 24 | greatest divide ratio |
| BIAS_WAIT | 96 | cycles from EN_BIAS to EN_RING |
| RING_WAIT | 8 | cycles from EN_RING to the first count |
| SETTLE_WAIT | 8 | cycles between a band or level change and its count |
| BAND_CYCLES | 64 | count window of the band search |
| BAND_TARGET | 64 | band count at N times the reference frequency |
| TRIM_CYCLES | 256 | count window of the pump trim |
| TRIM_K_NUM | 8960 | trim constant K = TRIM_K_NUM / TRIM_K_DEN (48 uA / 0.9 uA x 56.0) |
| TRIM_K_DEN | 3 | denominator of K |
| CODE_MIN | 15 | least pump code the trim accepts |
| CODE_MAX | 60 | greatest pump code the trim accepts |
| CLOSE_WAIT | 32 | cycles at VMID before the loop closes, so the pump settles after the trim's code step |
| LOCK_CYCLES | 64 | cycles in a row inside the window for LOCK |
| LOL_RUN | 8 | misses in a row, once locked, that drop LOCK and set LOL |
| WIN_WAIT | 4 | cycles between a window trim change and its count |
| WCYCLES | 128 | count window of the window calibration |
| WTARGET | 108 | replica count above which the window is too narrow |
| COUNT_BITS | 10 | width of the edge counters |
| COUNT_LATENCY | 3 | cycles a count adds to its wait and window (output flop, crossing) |
| RESET_SYNC | 2 | cycles from reset release to the logic's first cycle (reset_sync) |
| TRIM_GO_LATENCY | 1 | cycles from the band search's result to the trim's first level (done flop) |
| TRIM_DIVIDE_CYCLES | 1 | cycles from the trim's second count to its code (divide step) |
| WIN_BLANK | 4 | cycles INWIN is ignored after a move of the window trim, besides INWIN_LATENCY |
| RECOUNT_CYCLES | 4096 | cycles in lock between recounts of the window replica |
| REF_LOSS_EDGES | 8 | FBCLK edges without a REF edge that clear LOCK and raise LOL |
| INWIN_LATENCY | 1 | cycles from INWIN to the lock detector (two flops on REF's falling edge) |
| WCAL_DONE_LATENCY | 2 | cycles from the window calibration's last word to the sequencer's close (pending flop, state) |
| STATE_BIAS | 0 | bias on, ring off |
| STATE_RING | 1 | ring on, waiting for it to settle |
| STATE_BAND | 2 | band search |
| STATE_TRIM | 3 | pump trim |
| STATE_CLOSE | 4 | VTUNE at VMID before the loop closes |
| STATE_RUN | 5 | loop closed, lock watch |
| STATE_FAIL | 6 | calibration failed, loop parked |
<!-- constants table: generated by rtl/regs.tcl, end -->

## Bring-up

The controller calibrates by itself after reset with N = 16, and again after every write of N
or of START. Software only has to choose N, wait for the calibration and check the outcome. The
sequence in register terms is:

1. Hold rst_n low until VDD is up and REF runs. Release it and wait at least two REF cycles
   before the first write.
2. Write NDIV.N with the ratio wanted (fout = N × 250 MHz). A write of 12 to 24 restarts the
   calibration. A value outside that range is refused: N is left as it was and STATUS.N_ERR is
   set (clear it by writing 1). To calibrate again at the same N, write CTRL.START = 1.
3. Poll STATUS. BUSY stays high from the restart until the loop closes, which takes about 1048
   REF cycles (4.2 µs): the bias wait (96 cycles), the ring start (8), the band search (five
   counts of 75), the pump trim (two counts of 267) and the close (32, so that the pump settles
   after the trim's code step). The phase window is
   calibrated in parallel with the band search.
4. If CAL_FAIL is set, calibration failed and the loop is parked with VTUNE at VMID until the
   next restart. The bring-up code reports the failure.
5. Once BUSY is low and CAL_FAIL is clear, write STATUS with LOL = 1, once, to clear a loss of
   lock seen during acquisition. Then poll until LOCK = 1, and take the clock as valid only while
   LOCK = 1 and LOL = 0. LOCK rises after the loop has acquired and then stayed 64 cycles in a
   row inside the phase window. The lock time row above bounds the whole sequence from reset
   release to LOCK, so a timeout of 6 µs (1500 REF cycles) plus the software's own polling
   period is enough.
6. While running, irq rises on LOL or CAL_FAIL. LOL means that the loop left the window for 8
   cycles in a row, or that REF stopped. The controller never recalibrates by itself, so the
   software restarts it (write CTRL.START) when it wants the clock back at full accuracy.

CKOUT runs during calibration, but at the frequencies of the trial bands and forced control
voltages, so it must be gated off by the SoC until LOCK.

The bring-up code in C (`bringup/pll_bringup.h`, doc/bringup.md) follows these steps. It reaches
the registers only through `struct pll_bus`, a read and a write function that the platform
supplies, so the same code runs on the SoC and against the phase model. `pll_bring_up()` sets
the overrides and N, starts the calibration, waits for BUSY to fall and then for LOCK, each
within a budget of STATUS polls (3000 by default), clears LOL once, confirms LOCK over 256 more
polls and returns one of these codes:

| result | value | meaning |
|---|---|---|
| `PLL_LOCKED` | 0 | LOCK held with LOL clear over the confirm polls |
| `PLL_N_REFUSED` | 1 | NDIV refused the value (N_ERR) |
| `PLL_CAL_FAILED` | 2 | CAL_FAIL: a band, trim or window step failed and the loop is parked |
| `PLL_TIMEOUT` | 3 | BUSY still high, or no LOCK, after the poll budget |
| `PLL_REF_LOST` | 4 | LOL before LOCK was seen (REF stopped) |
| `PLL_LOCK_LOST` | 5 | LOCK fell or LOL rose in the confirm polls |
| `PLL_BUS_ERROR` | 6 | STATE or STATUS read back a value the register cannot hold |

## Temperature after calibration

The band and the pump code are chosen at the temperature of the calibration, and the loop then
holds frequency only by moving VTUNE inside the chosen band. Warming speeds the ring (its fixed
current follows absolute temperature), so the loop walks VTUNE down, and cooling walks it up.
Once VTUNE reaches the end of the band's range, the loop can't follow any further: it loses
lock and sets LOL. While VTUNE moves, the ring's gain moves with it, so the bandwidth rows above
hold only near the temperature of calibration. On the block tables measured at both ends of the
temperature range, the model puts the bandwidth at 8.4 to 14.1 MHz with at most 1.6 dB of
peaking within 40 K of the calibration, and the least bandwidth under 8 MHz after 56 K of
warming at tt (`python -m model.drift`, model, committed tables of commit 9521397).

The table gives, for a part calibrated at each corner, how far its temperature may rise or fall
afterwards before VTUNE reaches the end of the band's range (VLO on warming, VHI on cooling),
at the worst N, band and code the logic can pick. These are model figures on the block table of
that corner, with the ring's frequency at a fixed band and VTUNE taken as (T/T_cal)^g, g falling
from 0.80 at VLO to 0.30 at VHI (the largest exponents measured between each corner's table and
its table at the other end of the temperature range, rounded up). The rule for software is to
recalibrate (write CTRL.START and run the steps above again) whenever the die temperature has
moved by more than 40 K since the last calibration, and always on LOL.

<!-- drift table: generated by measure/results.py, begin -->
Generated by `make results` (measure/results.py) from `build/signoff/pll` (signoff OPEN) at commit f79230f. Do not edit by hand.

| row | limit | tt | ss | ff | from | bench, run |
|---|---|---|---|---|---|---|
| warm-up after calibration, until VTUNE reaches VLO (K) | none | 79.98 | 43.44 | 100.1 | model | blocks |
| cool-down after calibration, until VTUNE reaches VHI (K) | none | 114.7 | 74.08 | 106.7 | model | blocks |
<!-- drift table: generated by measure/results.py, end -->

A ring current with a zero temperature coefficient would remove this limit, and a monitor that
raises an interrupt when VTUNE leaves its interval would let the controller flag it by itself.
Neither is in this design.

## What is not met

Every row that misses stands in `signoff/pending` with its reason and its attempts, and the
release is not cut while one does. At the time of the run above, these are the items that an
integrator will notice:

- The phase window is under its 17 ps floor at ss at the worst seed (`window_min`), and the
  lock margin (the window edge less the static phase error at the same REF edge) is under its
  10 ps at ss (`lock_margin`). The loop still locks, but a locked loop at the worst seed may miss
  the window more often than the loss-of-lock rule was designed for.
- The loop bandwidth over every band, N and pump spread runs under 8 MHz at ss and over
  12 MHz at every corner (`bandwidth_low`, `bandwidth_high`), because four spreads of the loop
  gain coincide at the top of a band's lock interval.
- The bandwidth holds only near the temperature of calibration (`bandwidth_drift`, above).
- At the crossings of the specification's ranges (slow and cold, fast and hot at low supply,
  passives against transistors) the band plan misses its targets and, at ss with the passives
  at ×0.8, the pump trim has no code (`crossings`). With the wire loads doubled, the widest
  phase window exceeds 20 ps at tt and ff and the divider miscounts once at ss (`wire2`).
