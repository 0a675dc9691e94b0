# The closed loop

`spice/pll_top.spice` is the whole IP as the loop diagram of the architecture draws it: the
leaves wired to one another with nothing ideal in between, and a wire load on every net that
joins two blocks. The output buffer is fed from the ring itself, the divider from the level
restorer. FBCLK is the divider's output, brought out for the logic's count, and W0..W5 carry the
phase window's trim code from the registers.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.7 V ±5% |
| EN | in | bias, V-to-I and ring enable |
| REF | in | 250 MHz reference |
| CKOUT | out | clock to a 50 fF tree |
| B0..B3 | in | ring band, 0 fastest |
| T0..T5 | in | pump code, Icp = code × Iu |
| N0..N4 | in | division ratio, 12 to 24 |
| CAL, PRE, S1, S0 | in | forcing of VTUNE (S1 S0 = 00 VLO, 01 VMID, 10 VHI) and filter precharge |
| RSTN | in | low holds the PFD and the phase window in reset |
| INWIN | out | phase error inside the window, once a reference cycle |
| FBCLK | out | divider output |
| W0..W5 | in | phase window trim |

## Behavioural views

`spice/behavioural/` holds a view of every block with the same ports (subcircuit names end in
`_beh`). They use B-sources, XSPICE gates with explicit delays, and ideal R and C. The loop
bench swaps a block for its view by renaming that instance in a copy of `pll_top`; the product
netlist never includes them. Two details matter for anyone reusing them. The XSPICE bridges
sample only at time points, so no edge that a measurement reads comes straight from a bridge:
the divider view gates the analog CKIN with an enable that moves while CKIN is low. And the
oscillator view (vi and ring) takes its gain from parameters, which the loop bench fits through
the three forced points of the band in use at that corner.

## The loop bench

Every run starts from a 100 ps supply ramp, which leaves the TSPC divider in a defined state
(an operating point at full supply does not converge with the divider in it). Three nodes are
preset because the ramp would take far longer than a run to settle them: NB and PB at the
levels of a 60 ns run of the bias alone, and vi's 160 ns mirror filter at NB.

1. Presets. With CAL high the PFD is held in reset and VTUNE is forced. A binary search at VMID
   plus the neighbouring band picks the band nearest 4.0 GHz, runs at VLO and VHI give the
   tuning curve, and a quadratic through the three points gives VTUNE for 4.0 GHz and Kvco
   there. The pump code holds Icp·Kvco/N at the design product (code 32 at 2.5 GHz/V). Open-loop
   runs with the filter at that VTUNE then correct it until the ring is within 50 ppm of
   4.0 GHz about the edge where the loop will close, and give the FB edge times.
2. Run A. REF's edges are placed on FB's, RSTN is released half a cycle before, and the loop
   runs 18 reference cycles at 200 steps a ring cycle. Ratio, reference spur and deterministic
   jitter come from the last 16.
3. Run B. REF is delayed 50 ps at cycle 8 and the loop runs 5·R1·C1 past it. Where the
   whole-transistor run would pass 30 minutes (from run A's time per step), the specification's
   two-run form replaces it: the settling run has vi, ring, lvlbuf, outbuf and the divider as
   behavioural views fitted at that corner, and a ten-cycle run on transistors alone, started
   in lock with the REF step at cycle 3, shows the count (ring edges between FB edges) and the
   sign of the correction (VTUNE falls and the phase error moves back towards zero).

The lock error is the largest |t_FB − t_REF| over the last 16 reference cycles of the settling
run. The power bench runs the same presets at N = 24 for 6.0 GHz and averages the supply power
over the last four of six locked reference cycles.
