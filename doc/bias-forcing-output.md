# Bias, forcing network and output buffer

These three leaves sit around the loop rather than in it. The bias sets every block's current,
the forcing network takes VTUNE away from the filter during calibration (the design review,
DR-3), and the output buffer drives the clock tree. All figures below are schematic
simulations at the specification's three corners (tt 0.7 V 25 °C, ss 0.665 V 125 °C,
ff 0.735 V −40 °C).

## bias

A beta multiplier. N1 and N3 are the two diodes that the rest of the chip mirrors: NB is the
gate of an nmos_lvt diode (l = 40n, nfin = 2) carrying 10 µA at tt, and PB the gate of a
pmos_lvt diode of the same size. N2 has six times N1's fins and RB (9k) takes the difference
of their gate-source voltages, about 94 mV at tt. The current then moves little over the
corners, because RB's drop follows RB's own spread (1.19 and 0.82 times its typical value at
ss and ff). The ratio is a compromise: a larger one leaves N2 too little drain-source voltage
under the PB diode at 0.665 V, and a smaller one lets the offsets of the two-fin diodes
stall the loop (see below).

Start-up is a weak pull-up (N9, l = 200n) that raises KICK while NB is low. KICK turns on
N13, which pulls PB down and starts both branches. Once NB is up, N11 holds KICK within 3 mV
of ground and N13 is off. EN low pulls NB to VSS and PB to VDD and cuts the pull-up.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| EN | in | high runs the bias, low turns it off |
| NB | out | nmos mirror gate, 10 µA into l = 40n, nfin = 2 at tt |
| PB | out | pmos mirror gate, 10 µA out of l = 40n, nfin = 2 at tt |

| figure | tt | ss | ff |
|---|---|---|---|
| NB (V) | 0.370 | 0.378 | 0.358 |
| PB (V) | 0.286 | 0.234 | 0.333 |
| supply current (µA) | 20.9 | 20.2 | 22.1 |
| supply current, EN low (nA) | 1.1 | 26 | 0.2 |
| NB at 0.25 V after EN rises (ns) | 12 | 14 | 11 |

These come from an operating point and a start-up transient of the bias alone (a 1 µs VDD
ramp with EN tied to VDD, then EN low and high again), run while designing and not kept as a
bench. NB reaches 0.25 V 0.46 to 0.49 µs into the ramp. The PB branch carries about 4% more
than the NB branch at tt because N3 and N4 see different drain voltages.

The 12 mV/√fin threshold mismatch matters here. The two-fin diodes sit inside the loop, so
the N1–N2 offset (9 mV one sigma) acts directly on RB's 94 mV and the N3–N4 offset moves the
branch ratio. Over ten fixed seeds at tt (bias alone, operating point) the branch current
ranged from 4.9 to 13.2 µA and NB from 70 mV below to 37 mV above its typical value. Blocks
that take NB or PB should expect this spread on top of their own mirror offsets.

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
clock-tree load.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| IN | in | from the level shifter |
| OUT | out | CKOUT into the clock tree |

| figure (`signoff sim signoff/pll.toml outbuf --corner C`) | tt | ss | ff |
|---|---|---|---|
| rise_ps, 10–90% into 50 fF at 6 GHz | 8.9 | 13.3 | 6.3 |
| fall_ps | 9.0 | 12.8 | 6.7 |
