* div, behavioural: synchronous count 0 .. N-1 on CKIN rising edges, OUT high for one CKIN
* high phase after the wrap; N is the word N4..N0 (12 to 24)
.subckt div_beh VDD VSS CKIN N0 N1 N2 N3 N4 OUT
Ain [CKIN N0 N1 N2 N3 N4] [dck dn0 dn1 dn2 dn3 dn4] div_beh_in

* count register
Ac0 next0 dck NULL NULL c0 NULL div_beh_ff
Ac1 next1 dck NULL NULL c1 NULL div_beh_ff
Ac2 next2 dck NULL NULL c2 NULL div_beh_ff
Ac3 next3 dck NULL NULL c3 NULL div_beh_ff
Ac4 next4 dck NULL NULL c4 NULL div_beh_ff

* count + 1
Ainc0 c0 inc0 div_beh_inv
Ainc1 [c1 c0] inc1 div_beh_xor
Acy1 [c1 c0] cy1 div_beh_and
Ainc2 [c2 cy1] inc2 div_beh_xor
Acy2 [c2 cy1] cy2 div_beh_and
Ainc3 [c3 cy2] inc3 div_beh_xor
Acy3 [c3 cy2] cy3 div_beh_and
Ainc4 [c4 cy3] inc4 div_beh_xor

* wrap when count + 1 = N
Aeq0 [inc0 dn0] eq0 div_beh_xnor
Aeq1 [inc1 dn1] eq1 div_beh_xnor
Aeq2 [inc2 dn2] eq2 div_beh_xnor
Aeq3 [inc3 dn3] eq3 div_beh_xnor
Aeq4 [inc4 dn4] eq4 div_beh_xnor
Awrap [eq0 eq1 eq2 eq3 eq4] wrap div_beh_and
Anwrap wrap nwrap div_beh_inv
Anext0 [inc0 nwrap] next0 div_beh_and
Anext1 [inc1 nwrap] next1 div_beh_and
Anext2 [inc2 nwrap] next2 div_beh_and
Anext3 [inc3 nwrap] next3 div_beh_and
Anext4 [inc4 nwrap] next4 div_beh_and
Aout wrap dck NULL NULL dwrap NULL div_beh_ff

* OUT is CKIN gated by an enable that moves while CKIN is low: the bridges sample only at
* time points, so an edge taken from them would carry a time step of jitter
Ackb dck dckb div_beh_inv
Aen dwrap dckb NULL NULL den NULL div_beh_ff
Adac [den] [aen] div_beh_out
Bout OUT VSS V = V(aen)*V(CKIN,VSS)
.ends div_beh

.model div_beh_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model div_beh_ff d_dff(clk_delay=10e-12 rise_delay=1e-12 fall_delay=1e-12)
.model div_beh_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model div_beh_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model div_beh_xor d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model div_beh_xnor d_xnor(rise_delay=1e-12 fall_delay=1e-12)
.model div_beh_out dac_bridge(out_low=0 out_high=1 t_rise=15e-12 t_fall=15e-12)
