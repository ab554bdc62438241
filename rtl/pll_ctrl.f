rtl/reset_sync.sv
rtl/tdc_decode.sv
rtl/loop_filter.sv
rtl/fine_sdm.sv
rtl/freq_count.sv
rtl/band_search.sv
rtl/lol_detect.sv
rtl/gain_cal.sv
rtl/trim.sv
rtl/lock_detect.sv
rtl/droop_hold.sv
rtl/recentre.sv
rtl/duty_search.sv
rtl/duty_lines.sv
rtl/pll_regs.sv
rtl/pll_ctrl.sv
