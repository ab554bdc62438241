* d_cosim smoke test of the control logic

* The logic runs in Icarus through d_cosim. The vvp file is compiled from
* rtl/cosim/pll_ctrl_cosim.sv with the presets given as -P parameters, and
* is named by a lowercase path relative to the run folder, because ngspice
* lowers the case of sim_args. Each bracketed node list of a d_cosim
* instance starts at the most significant bit, so the input list runs from
* d_in[25] down to d_in[0] and the output list from d_out[25] down to
* d_out[0]. The model delay defaults to 1 ns and is set to 10 ps here.

* Clocks and reset
vref ref_a 0 pulse(0 0.7 0 10p 10p 1.99n 4n)
vsd sd_a 0 pulse(0 0.7 0.3n 10p 10p 0.49n 1n)
vrst rst_a 0 pwl(0 0 20n 0 20.01n 0.7)
vlow low 0 0
vhigh high 0 0.7

* Bridges default to 1 ns of delay as well
.model to_digital adc_bridge(in_low=0.3 in_high=0.4 rise_delay=2p fall_delay=2p)
.model to_analog dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)

aclocks [ref_a low sd_a rst_a] [clk_ref div_clk clk_sd rst_n] to_digital

* Duty comparator held low
acompare [low] [dcc_high] to_digital

* Ring state 6 (phase 0x295), turns_a Gray 3, turns_b Gray 9
aphase [low high low high low low high low high low high]
+ [ph10 ph9 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0] to_digital
aturns [low low low high low low high high low high]
+ [ta4 ta3 ta2 ta1 ta0 tb4 tb3 tb2 tb1 tb0] to_digital

alogic
+ [dcc_high tb4 tb3 tb2 tb1 tb0 ta4 ta3 ta2 ta1 ta0
+  ph10 ph9 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+  rst_n clk_sd div_clk clk_ref]
+ [stop_mask dcc_az duty5 duty4 duty3 duty2 duty1 duty0
+  ratio4 ratio3 ratio2 ratio1 ratio0
+  fine6 fine5 fine4 fine3 fine2 fine1 fine0
+  band5 band4 band3 band2 band1 band0]
+ pll_ctrl_logic
.model pll_ctrl_logic d_cosim(simulation="ivlng" sim_args=["pll_ctrl_cosim.vvp"] delay=10p)

aoutputs
+ [stop_mask dcc_az duty5 duty4 duty3 duty2 duty1 duty0
+  ratio4 ratio3 ratio2 ratio1 ratio0
+  fine6 fine5 fine4 fine3 fine2 fine1 fine0
+  band5 band4 band3 band2 band1 band0]
+ [v_stop_mask v_dcc_az v_duty5 v_duty4 v_duty3 v_duty2 v_duty1 v_duty0
+  v_ratio4 v_ratio3 v_ratio2 v_ratio1 v_ratio0
+  v_fine6 v_fine5 v_fine4 v_fine3 v_fine2 v_fine1 v_fine0
+  v_band5 v_band4 v_band3 v_band2 v_band1 v_band0] to_analog

.control
tran 0.1n 420n 0 20p
linearize
wrdata cosim_smoke.txt v(v_band5) v(v_band4) v(v_band3) v(v_band2) v(v_band1) v(v_band0)
+ v(v_fine6) v(v_fine5) v(v_fine4) v(v_fine3) v(v_fine2) v(v_fine1) v(v_fine0)
+ v(v_ratio4) v(v_ratio3) v(v_ratio2) v(v_ratio1) v(v_ratio0)
+ v(v_duty5) v(v_duty4) v(v_duty3) v(v_duty2) v(v_duty1) v(v_duty0) v(v_dcc_az) v(v_stop_mask)
echo "cosim smoke run complete"
.endc

.end
