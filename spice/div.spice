* div: feedback divider, N = 12..24, four div23 cells in Vaucher's modular chain
*
* Vaucher's extended range (C. S. Vaucher et al., "A family of low-power truly modular
* programmable dividers in standard 0.35-um CMOS technology", IEEE JSSC 35(7), 2000):
* a cell whose higher programming bits are all zero becomes the last one, because its MODIN
* is forced high. With one optional cell that is
*   MODIN3 = MODOUT4 + not N4
*   N = 2^4 + 8*N3 + 4*N2 + 2*N1 + N0   (N4 = 1, four cells, 16..31)
*   N = 2^3 + 4*N2 + 2*N1 + N0          (N4 = 0, three cells, N3 = 1 is the leading bit, 8..15)
* so the word N4..N0 is N itself. The fourth cell's clock is gated by N4.
*
* OUT is cell 1's MODOUT retimed by the ring clock: one ring cycle high once every N cycles.

.subckt div VDD VSS CKIN N0 N1 N2 N3 N4 OUT
X1 VDD VSS CKIN mod2 N0 ck1 mod1 div23
X2 VDD VSS ck1 mod3 N1 ck2 mod2 div23
X3 VDD VSS ck2 mod3in N2 ck3 mod3 div23
X4 VDD VSS ck4 VDD N3 ck4out mod4 div23

* range extension and the fourth cell's clock gate
XE VDD VSS N4 ck3 mod4 ck4 mod3in div_extend

* ck4out is left open: the last cell's CKOUT drives only its own flops
XR VDD VSS CKIN mod1 OUT div_retime
.ends
