# Bias, forcing network and output buffer

These three leaves sit around the loop rather than in it. The bias sets every block's current,
the forcing network takes VTUNE away from the filter during calibration (the design review,
DR-3), and the output buffer drives the clock tree. All figures below are schematic
simulations at the specification's three corners (tt 0.7 V 25 °C, ss 0.665 V 125 °C,
ff 0.735 V −40 °C).

## bias

A beta multiplier. N1 and N3 are the two diodes of the loop, and NB, the gate of the nmos diode
N1, is what iref, cpamp, pwd and vi copy. N1 has 32 fins at l = 880n, so it carries 10 µA at tt
at the gate voltage of a two-fin 40 nm diode (0.369 V), which is the level those blocks were
designed for. N2 has 24 times N1's fins at the same length, and RB (14k) takes the difference of
their gate-source voltages, about 140 mV at tt. The current moves little over the corners,
because RB's drop follows RB's own spread. N3 and N4 are 128-fin pmos diodes, each on a 10k
source resistor that takes about 100 mV.

The sizes are set by mismatch. In weak inversion a millivolt of offset moves a device's current
by 2.5 to 4%, and the loop multiplies the offsets of N1 and N2 by the inverse of RB's drop and
those of N3 and N4 by the branch ratio they set. With two-fin devices the ring current that vi
copies from NB spread from -66% to +52% over ten seeds. The long many-fin N1 and N2, the larger
ratio (24 instead of 6) and the degenerated pmos mirror bring it to -10.8% to +3.1% at tt and -14.3% to +8.4% at ff
(operating points of bias and vi alone, seeds 1 to 10 of `spicerun.mismatched`, run while
sizing). Four times the fins again on N1, N3 and N4 would be needed for ±5%, which would put
several picofarads on NB.

Start-up is a weak pull-up (N9, l = 200n) that raises KICK while NB is low. KICK turns on
N13, which pulls PB down and starts both branches. Once NB is up, N11 holds KICK near ground
and N13 is off. EN low pulls NB to VSS and PB to VDD and cuts the pull-up. EN is the IP's
EN_BIAS, raised 96 reference cycles (384 ns) before EN_RING, and the oscillator bench checks that NB has settled by
then (see the oscillator note).

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| EN | in | high runs the bias, low turns it off |
| NB | out | nmos mirror gate, 10 µA into l = 40n, nfin = 2 at tt |
| PB | out | gate of the bias's own pmos mirror, used nowhere else |

| figure (operating point, bias and vi) | tt | ss | ff |
|---|---|---|---|
| NB (V) | 0.369 | 0.392 | 0.353 |
| RB's drop (mV) | 138 | 185 | 108 |
| ring current at VMID (mA) | 0.99 | 1.06 | 1.01 |
| its spread over ten seeds | -10.8% to +3.1% | -8.3% to +4.9% | -14.3% to +8.4% |

NB at ss and ff moved by +14 mV and -5 mV against the two-fin design (0.378 and 0.358 V).

## vforce

In calibration (CAL = 1) the transmission gate between VCTRL and VTUNE opens and one of three
taps of a resistor ladder drives VTUNE. The ladder is four 2.5k segments between a head and a
foot switch, on only while CAL is high (70 µA). The end segments are 50 Ω short, which is the
on-resistance of each switch at tt, so the taps stay within 1 mV of 0.25, 0.5 and 0.75 VDD
over the corners. S1 S0 select the tap: 00 VLO, 01 VMID, 1x VHI.

PRE = 1 turns on a separate 500 Ω + 500 Ω divider and three wide transmission gates, which
hold IN, C1N and VCTRL at VMID. With CAL and PRE both low, 200k keepers hold the ladder ends
and the divider midpoint near their levels. Without them those nodes float to within 60 mV of
VDD and the off gates leak about 190 nA out of the filter at ss. With the keepers the leak is
under 13 nA at ss for VCTRL from 0.175 to 0.525 V, and the keepers draw 3.5 µA.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| VCTRL | inout | loop filter output |
| VTUNE | inout | the V-to-I input |
| IN, C1N | inout | loop filter nodes held during precharge |
| CAL | in | high: VTUNE forced, loop gate open |
| PRE | in | high: IN, C1N and VCTRL held at VMID |
| S1, S0 | in | forced level: 00 VLO, 01 VMID, 1x VHI |

The testbench (benches/vforce.py) runs bias, vforce, the loop filter and the V-to-I together.
VTUNE is stepped VMID → VLO → VHI → VMID, 80 ns a level, and read 64 ns (16 reference cycles)
after each select edge, where a count starts. PRE then falls, and CAL 2 ns later. The close
step is VTUNE 38 ns after CAL falls less VTUNE just before PRE falls. A second run holds PRE
high and pushes ±10 µA into each precharged node in turn to find its resistance to VMID. The
V-to-I's ring output is loaded by 200 Ω, standing for the ring's DC load. The figures below
come from single-bench runs of the schematic at each corner, with the project's own filter and
V-to-I leaves.

| figure (`signoff sim signoff/pll.toml vforce --corner C`) | tt | ss | ff |
|---|---|---|---|
| vtune_error_mv, worst of the three levels (mV) | 0.04 | 0.55 | 0.33 |
| settle_ns, to within 1 mV after the select edge (ns) | 0.07 | 0.09 | 0.06 |
| close_step_mv (mV) | 0.24 | −1.10 | 1.12 |
| precharge_ohm, worst node to VMID (Ω) | 433 | 563 | 325 |
| CPU time of the bench (min) | 1.6 | 1.4 | 1.3 |

The transient runs with steps of at most 5 ps, which keeps the bench near a minute and a half
of CPU a corner; against the earlier 2 ps runs the levels agree within 0.01 mV.

The close step is set by the precharge divider's midpoint, which moves with the ratio of its
head and foot switches over the corners.

## outbuf

Four inverters tapered by about 3.4 (3, 11, 38 and 128 nmos fins, pmos 4/3 of each), so the
input loads the level shifter with only three fins and the last stage drives the 50 fF
clock-tree load. In pll_top it takes RINGF, the lvlbuf output, beside the divider. Its testbench
(benches/outbuf.py) drives it the same way: bias, vi and the ring in band 1 at VMID (near 6 GHz),
lvlbuf, the divider's first cell and the buffer into 50 fF.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| IN | in | from the level shifter |
| OUT | out | CKOUT into the clock tree |

| figure (`signoff sim signoff/pll.toml outbuf --corner C`, schematic) | tt | ss | ff |
|---|---|---|---|
| ring_ghz, band 1 at VMID | 6.34 | 6.36 | 6.37 |
| edge_ps, slowest 10–90% edge into 50 fF | 9.17 | 13.46 | 6.86 |
| rise_ps | 9.12 | 13.46 | 6.55 |
| fall_ps | 9.17 | 12.93 | 6.86 |

Each run took about 0.35 CPU minutes.
