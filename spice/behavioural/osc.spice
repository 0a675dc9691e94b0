* vi, ring, lvlbuf and divider as one fitted oscillator: the ring's phase is accumulated and the
* divider output is taken from it directly, so the run never resolves a ring cycle.
*   f(VTUNE) = a2 VTUNE^2 + a1 VTUNE + a0, the quadratic through the band's forced points
*   FB rises when the ring has run n (k + 1/2) cycles, delay after that ring edge
* FB stays high for n/2 ring cycles where the divider holds it for one: the PFD takes only its
* rising edge, and in lock the falling edge then meets REF's, so the run pays for one burst of
* short steps in the middle of the cycle instead of two.
.subckt osc_fitted VDD VSS VTUNE FBCLK f0=4e9 a2=0 a1=2.5e9 a0=3e9 n=16 delay=30p edge=0.02

* psi: ring cycles gained on f0 t, 1 V a cycle; kept apart from f0 t so that the node holds
* a small number to full precision
Bpsi VSS psi I = 1e-12*({a2}*V(VTUNE,VSS)*V(VTUNE,VSS) + {a1}*V(VTUNE,VSS) + {a0} - {f0})
Cpsi psi VSS 1p
Rpsi psi VSS 1e15

* x: ring cycles into the divider's count, from 1 - n/2 to 1 + n/2, so that the count wraps
* one ring cycle after FB has fallen
Bx x VSS V = {f0}*(time - {delay}) + V(psi,VSS) - 1 - {n}*floor(({f0}*(time - {delay}) + V(psi,VSS) - 1)/{n}) + 1 - {n}/2
Bfb fbi VSS V = V(VDD,VSS)*0.25*(1 + tanh(V(x,VSS)/{edge}))*(1 + tanh(({n}/2 - V(x,VSS))/{edge}))
Rfb fbi FBCLK 200
Cvtune VTUNE VSS 1f
.ends osc_fitted
