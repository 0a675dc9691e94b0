* pwd, behavioural: UP xor DN time integrated on x (1 V per tw), sampled as the PFD resets;
* the trim word W5..W0 is not modelled
.subckt pwd_beh VDD VSS UP DN RSTN INWIN W0 W1 W2 W3 W4 W5 tw=18.5p
Bu u VSS V = V(UP,VSS)/max(V(VDD,VSS), 0.1)
Bd d VSS V = V(DN,VSS)/max(V(VDD,VSS), 0.1)
Bcharge VSS x I = 1e-12/{tw}*(V(u,VSS) - V(d,VSS))^2
Bclear x VSS I = 1e-12*V(x,VSS)/5e-12*(1 - V(u,VSS))*(1 - V(d,VSS))
Cx x VSS 1p
Rx x VSS 1e9
Bin inside VSS V = 0.5*(1 + tanh((1 - V(x,VSS))/0.02))
Ain [inside UP DN RSTN] [dinside dup ddn drstn] pwd_beh_in
Aboth [dup ddn] dboth pwd_beh_and
Ahold drstn dhold pwd_beh_inv
Alatch dinside dboth NULL dhold dwin NULL pwd_beh_ff
Aout [dwin] [awin] pwd_beh_out
Bwin INWIN VSS V = V(VDD,VSS)*V(awin)
.ends pwd_beh

.model pwd_beh_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model pwd_beh_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model pwd_beh_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model pwd_beh_ff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=1e-12 fall_delay=1e-12)
.model pwd_beh_out dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)
