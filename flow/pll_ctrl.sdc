# pll_ctrl timing; asap7 times are in ps

set ref_period 4000.0

# The ring runs fastest in band 0 at VHI: 9.33 GHz on the slowest of ten seeds at ff and 125 C,
# and the part without mismatch runs about 3.5% faster than that seed at ff. We time FBCLK for a
# 90 ps ring cycle (11.1 GHz) at N = 12. Its high phase is one ring cycle.
set ring_period  90.0
set fb_period    [expr {12 * $ring_period}]

# A search meets its fastest WCLK at word 8, 332 MHz at the slow cold crossing, and any word of
# 2 or more keeps it under 1 GHz, so WCLK is timed at 1 GHz. replica_div's toggle flops give it
# an even duty cycle.
set wclk_period  1000.0

create_clock -name REF   -period $ref_period  [get_ports REF]
create_clock -name FBCLK -period $fb_period   -waveform [list 0 $ring_period] [get_ports FBCLK]
create_clock -name WCLK  -period $wclk_period [get_ports WCLK]

# Hold gets a smaller uncertainty of its own. One figure for both made hold repair run out of
# buffers (RSZ-0060).
set_clock_uncertainty -setup 40 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# register bus and analog controls
set bus_inputs [get_ports {bus_write bus_addr* bus_wdata*}]
set_input_delay  [expr {0.2 * $ref_period}] -clock REF $bus_inputs
set_output_delay [expr {0.2 * $ref_period}] -clock REF [all_outputs]
set_input_transition 20 [all_inputs]
set_load 2.0 [all_outputs]

# rst_n is asserted at once and released through reset_sync's two REF flops.
set_false_path -from [get_ports rst_n]

# INWIN comes from the phase window detector with no relation to REF's edges until the loop
# locks, and inwin_sync takes it through two flops. The input delay only gives that first flop a
# clocked arrival, so that no register input is left untimed, and the bound replaces REF's half
# cycle.
set_input_delay 0 -clock REF [get_ports INWIN]
set_max_delay 500 -from [get_ports INWIN]

# Gray crossings. count_cross's counters on FBCLK and WCLK, and refloss's REF counter, are read
# through two flops in the other domain. A delay under the faster clock's period keeps at most
# one bit of the word in flight. The same bound covers the reset releases between the domains,
# which move one counter's bit 0 only, and refloss's loss into u_ref_present's asynchronous
# reset. Hold between unrelated edges means nothing, so it is not checked there.
foreach {from to bound} [list \
    FBCLK REF $fb_period \
    REF FBCLK $fb_period \
    WCLK REF  $wclk_period \
    REF WCLK  $wclk_period] {
  set_max_delay $bound -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}
