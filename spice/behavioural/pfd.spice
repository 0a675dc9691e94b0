* pfd, behavioural: tristate PFD, two resettable flops, 40 ps reset path
.subckt pfd_beh VDD VSS REF FB RSTN UP UPB DN DNB
Ain [REF FB RSTN] [dref dfb drstn] pfd_beh_in
Aup drstn dref NULL dclr dup dupb pfd_beh_ff
Adn drstn dfb NULL dclr ddn ddnb pfd_beh_ff
Aboth [dup ddn] dboth pfd_beh_reset
Ahold drstn dhold pfd_beh_inv
Aclr [dboth dhold] dclr pfd_beh_or
Aout [dup dupb ddn ddnb] [aup aupb adn adnb] pfd_beh_out
Bup UP VSS V = V(VDD,VSS)*V(aup)
Bupb UPB VSS V = V(VDD,VSS)*V(aupb)
Bdn DN VSS V = V(VDD,VSS)*V(adn)
Bdnb DNB VSS V = V(VDD,VSS)*V(adnb)
.ends pfd_beh

.model pfd_beh_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_beh_ff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_beh_reset d_and(rise_delay=30e-12 fall_delay=10e-12)
.model pfd_beh_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_beh_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_beh_out dac_bridge(out_low=0 out_high=1 t_rise=15e-12 t_fall=15e-12)
