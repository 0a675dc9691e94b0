# Phase detector, charge pump and phase window

The REF and FB edges set two dynamic flops in the PFD. When both are set, a NAND, a NAND with
RSTN and two inverters clear them about 40 ps later, so the pump always sees a short overlap
and there is no dead zone. RSTN low holds the clear, which is how calibration parks the loop.

The pump steers two sources. The UP source is a copy of the code current, and the code current
is the unit current Iu from iref times the 6-bit code T5..T0 (15 to 60, 32 nominal). While UP
and DN are low, both currents flow through DUMP, which cpamp holds at the filter node, so a
switch never jumps between two voltages. The DN gate is not a mirror: a half-size replica of
the closed UP and DN paths sits at DUMP's voltage, and a small amplifier sets the DN gate so
that the replica's DN current equals its UP current. DN then follows UP over the control
range. The DN out switch is delayed behind DNB by two inverters so that both pairs break
before they make, like the UP pair. The first of them loads DN as the idle switch loads UP, so
the window opens evenly on both sides.

iref holds a node X at 3/4 VDD from a resistor divider, across Rb from VDD, and passes that
current (Iu = VDD/(4 Rb), 1.5 uA at tt) down into the pump's diode at IU. Icp·R1 then does not
spread with the resistors.

The phase window delays each of UP and DN through a trimmed delay line and samples the other
pulse with it, through a four-inverter data path that cancels the fixed part of the delay.
INWIN is high when both samples are high and RSTN is high. Each flop updates once a cycle.

## Ports

| cell | ports (SPICE order) |
|---|---|
| pfd | VDD VSS REF FB RSTN UP UPB DN DNB |
| cp | VDD VSS UP UPB DN DNB IU DUMP OUT T0 T1 T2 T3 T4 T5 |
| cpamp | VDD VSS INP OUT NB |
| lf | IN C1N VCTRL VSS |
| iref | VDD VSS NB IU (IU sources Iu into the pump's diode) |
| pwd | VDD VSS UP DN RSTN INWIN W0 W1 W2 W3 W4 W5 |

W5..W0 is a trim word added to the pwd: each high bit adds its switched load (0.35 fF × 2^k,
scaled with the capacitors) to both delay lines and widens the window. No logic sets it yet.
The pfdcp bench stands in for that calibration: it finds, bit by bit from the top, the largest
code whose seed-free window, both sides averaged, stays under 18.5 ps, and then runs every
seed at that code.

## The pfdcp bench

REF and FB come from 50 ohm sources with 20 ps edges at 250 MHz, and every cycle of a run has
its own FB offset. The filter starts at VMID. The pump charge per cycle is integrated from the
current into the filter, and INWIN is read in the middle of each cycle. For each of the ten
seeds, one run carries two probe offsets for the static phase error and a coarse grid on both
sides for the window; a second run checks the secant estimate and refines both window edges.
A DC sweep gives the UP/DN mismatch, with UP alone and then UP and DN together at code 32.
