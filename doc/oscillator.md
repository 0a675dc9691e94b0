# Oscillator

The oscillator is a three-stage starved inverter ring (`ring`, three `ring_stage` cells) fed by
the V-to-I converter `vi`, with `lvlbuf` restoring its swing to the rails for the divider. The
ring is wired in `spice/ring.spice`. VTUNE sets the ring current, and the 4-bit band code B3..B0
sets the load on every ring node. Band 0 is the fastest and band 15 the slowest.

## Ring stage

Each stage is an inverter of 192 fins a side at twice the minimum length, for flicker noise.
Its pmos source is the common IRING node, so the ring runs at whatever voltage passes the
current that `vi` delivers (0.45 to 0.6 V). The ring is only lightly starved, and its range is
set by the bands.

The band load on each output is a pmos gate (200, 400, 800 and 1600 fins) whose source, drain
and bulk sit on the band bit. With the bit high the channel is inverted over most of the swing
and the gate capacitance loads OUT. With the bit low the device is off and adds little. The
loads are transistors rather than ideal capacitors, so the band steps do not spread with the
corner's capacitor scaling. The unloaded ring has about 1.4 fF a node at 8 fins, far too
little to set 3 to 6 GHz with ideal capacitors of stable value.

| port | direction | function |
|---|---|---|
| IRING | supply in | ring current from `vi` |
| VSS | supply | ground |
| IN, OUT | in, out | inverter input and output |
| B0..B3 | in | band bits, rail levels, B3 the most significant |

## V-to-I

`vi` sums three currents into a pmos mirror (NPD, 96 fins) whose 20-times copy NPO feeds IRING:

- the fixed part, NF, a 7.5-times copy of the 10 uA NB diode through RF and CF (160 kOhm and
  1 pF, a 1 MHz corner on the bias noise);
- NTN, which adds (VTUNE - VGS)/RTN as VTUNE rises above its VGS;
- NTP, a pmos replica of NTN whose current (VDD - VTUNE - VSG)/RTP falls as VTUNE rises. Its
  current is taken through NDN and the 20-times copy NSUB out of IRING.

Near VMID both branches conduct and the slope is about 2/RTN. Towards either end one branch
carries the tuning alone, so the curve stays monotonic over the whole control window. Because
the nmos VGS and the pmos VSG move together with temperature, their offsets cancel about VMID
and the curve stays centred. Steering NTP's share through NDN keeps it clear of the mirror's
gate node PG, so NTN keeps its headroom at VHI and NTP at VLO.

EN low pulls PG to VDD, which stops the ring, and turns NF, NTN and NTP off through NEN and
NPEN. The filter capacitor stays on NB, so when EN rises with the bias already running the
fixed part is settled, and the ring reaches its final frequency within a few nanoseconds. For
an EN that comes together with the bias, a transmission gate (NBYP, NBYN) shorts RF for about
70 ns after EN rises. Its gate comes from EN through an RC delay (RD, CD) and a NAND, so it is
a delay made of devices, with no extra port. Note that this bypass puts CF on NB while the bias
is starting, which slows the bias start-up, so the bias must be enabled before the ring.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| VTUNE | in | control voltage, 0.25 to 0.75 VDD |
| NB | in | gate of the bias's 10 uA nmos diode (l 40n, nfin 2) |
| EN | in | high runs the ring |
| IRING | out | ring current, about 1.3 mA near 6 GHz (tt) |

## Level buffer

`lvlbuf` is two inverters. The first has an nmos twice the width of its pmos, so its threshold
sits below the middle of the ring's reduced swing, and the second drives the first divider
cell's clock input with rail edges.

## Bench

`benches/osc.py` runs bias, vi, ring and lvlbuf into one `div23` cell, 16 bands by 7 VTUNE
points from 0.25 to 0.75 VDD. VTUNE is fed through 1 kOhm and EN through 50 Ohm. Each point
starts from rest with EN low, EN rises at 0.1 ns, and from 3.5 ns the bench times two windows
of six cycles of the buffer's output. The two windows must agree within 0.2%, so a
ring that is still settling fails the bench instead of giving a wrong figure. Each band is
one deck, and each run lasts as long as the frequency just measured needs.

| figure | meaning |
|---|---|
| fmin_ghz, fmax_ghz | band 15 at 0.25 VDD, band 0 at 0.75 VDD |
| overlap_pct | least overlap of adjacent bands, in % of the wider band's span |
| f_mid_b0 .. f_mid_b15 | each band at VMID |
| reach_margin_pct | least over adjacent bands of the reach from VMID (down for the faster band, up for the slower) less half the step, 1.6% and 3% |
| kvco_band, kvco_ghz_per_v | the band nearest 4 GHz at VMID and its slope over VMID +- 1/12 VDD |
| gain_ratio | least over greatest slope between grid points where that band can lock (VMID +- half a step + one count) |
| settle_ns | EN to within 0.5% of the VMID frequency, bias already running |
| ring_vi_mw_6ghz | supply power of vi and ring in the band nearest 6 GHz, at VMID |

The reach is taken on the side that the target lies on: a target between two bands is served
by whichever is nearer at VMID, so the faster band must reach down and the slower one up by
half the step, plus one count and the 3% reserve.

BSIM-CMG stalls a trap step on VTUNE's devices now and then. The bench damps trap with xmu =
0.4, and a band whose step stalls is run again at half the step.
