rtl/pll_regs_pkg.sv
rtl/reset_sync.sv
rtl/count_cross.sv
rtl/inwin_sync.sv
rtl/meter.sv
rtl/bandsearch.sv
rtl/trim.sv
rtl/wincal.sv
rtl/lockdet.sv
rtl/refloss.sv
rtl/seq.sv
rtl/regs.sv
rtl/pll_ctrl.sv
