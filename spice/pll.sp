* agrim-stretch top level
.subckt pll ref rst_n clk_tile vdd vss

* Reference into the TDC's Start and the logic's clk_ref
xref_buffer vss vdd ref start BUFx4_ASAP7_75t_R

* Phase detector
xtdc start stop stop_mask phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 turns_a0 turns_a1 turns_a2 turns_a3 turns_a4 turns_b0 turns_b1 turns_b2 turns_b3 turns_b4 vdd vss tdc

* Oscillator with its duty adjuster, dividers, spine and the duty detector at the tile
xdco band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ duty0 duty1 duty2 duty3 duty4 duty5 clk_spine clk_div vdd vss dco
xdiv clk_div ratio0 ratio1 ratio2 ratio3 ratio4 div_out vdd vss div
xdiv4 clk_div clk_sd vdd vss div4
xspine clk_spine clk_tile vdd vss spine
xdetect clk_tile dcc_az dcc_high vdd vss dcc_detect

* Divider into the TDC's Stop through the same cell as the reference into Start, so that both pins see the same
* driver; the divider's own output node keeps only its ratio registers
xstop_buffer vss vdd div_out stop BUFx4_ASAP7_75t_R

* Control logic in Icarus; clk_ref is Start and div_clk is Stop
Alogic_in [start stop clk_sd rst_n phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 turns_a0 turns_a1 turns_a2 turns_a3 turns_a4 turns_b0 turns_b1 turns_b2 turns_b3 turns_b4 dcc_high]
+ [start_d stop_d clk_sd_d rst_n_d phase0_d phase1_d phase2_d phase3_d phase4_d phase5_d phase6_d phase7_d phase8_d phase9_d phase10_d turns_a0_d turns_a1_d turns_a2_d turns_a3_d turns_a4_d turns_b0_d turns_b1_d turns_b2_d turns_b3_d turns_b4_d dcc_high_d] logic_in
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=2e-12 fall_delay=2e-12)

* d_cosim takes each vector with its most significant bit first
Alogic [dcc_high_d turns_b4_d turns_b3_d turns_b2_d turns_b1_d turns_b0_d turns_a4_d turns_a3_d turns_a2_d turns_a1_d turns_a0_d phase10_d phase9_d phase8_d phase7_d phase6_d phase5_d phase4_d phase3_d phase2_d phase1_d phase0_d rst_n_d clk_sd_d stop_d start_d]
+ [stop_mask_d dcc_az_d gray5_d gray4_d gray3_d gray2_d gray1_d gray0_d ratio4_d ratio3_d ratio2_d ratio1_d ratio0_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d band5_d band4_d band3_d band2_d band1_d band0_d] pll_ctrl_logic
.model pll_ctrl_logic d_cosim(simulation="ivlng" sim_args=["pll_ctrl_cosim.vvp"] delay=10p)
Alogic_out [band0_d band1_d band2_d band3_d band4_d band5_d fine0_d fine1_d fine2_d fine3_d fine4_d fine5_d fine6_d ratio0_d ratio1_d ratio2_d ratio3_d ratio4_d gray0_d gray1_d gray2_d gray3_d gray4_d gray5_d dcc_az_d stop_mask_d]
+ [band0_l band1_l band2_l band3_l band4_l band5_l fine0_l fine1_l fine2_l fine3_l fine4_l fine5_l fine6_l ratio0_l ratio1_l ratio2_l ratio3_l ratio4_l gray0_l gray1_l gray2_l gray3_l gray4_l gray5_l dcc_az_l stop_mask_l] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p)

* Kit buffers between the logic and the circuits
xband0_buffer vss vdd band0_l band0 BUFx2_ASAP7_75t_R
xband1_buffer vss vdd band1_l band1 BUFx2_ASAP7_75t_R
xband2_buffer vss vdd band2_l band2 BUFx2_ASAP7_75t_R
xband3_buffer vss vdd band3_l band3 BUFx2_ASAP7_75t_R
xband4_buffer vss vdd band4_l band4 BUFx2_ASAP7_75t_R
xband5_buffer vss vdd band5_l band5 BUFx2_ASAP7_75t_R
xfine0_buffer vss vdd fine0_l fine0 BUFx2_ASAP7_75t_R
xfine1_buffer vss vdd fine1_l fine1 BUFx2_ASAP7_75t_R
xfine2_buffer vss vdd fine2_l fine2 BUFx2_ASAP7_75t_R
xfine3_buffer vss vdd fine3_l fine3 BUFx2_ASAP7_75t_R
xfine4_buffer vss vdd fine4_l fine4 BUFx2_ASAP7_75t_R
xfine5_buffer vss vdd fine5_l fine5 BUFx2_ASAP7_75t_R
xfine6_buffer vss vdd fine6_l fine6 BUFx2_ASAP7_75t_R
xratio0_buffer vss vdd ratio0_l ratio0 BUFx2_ASAP7_75t_R
xratio1_buffer vss vdd ratio1_l ratio1 BUFx2_ASAP7_75t_R
xratio2_buffer vss vdd ratio2_l ratio2 BUFx2_ASAP7_75t_R
xratio3_buffer vss vdd ratio3_l ratio3 BUFx2_ASAP7_75t_R
xratio4_buffer vss vdd ratio4_l ratio4 BUFx2_ASAP7_75t_R
xgray0_buffer vss vdd gray0_l gray0 BUFx2_ASAP7_75t_R
xgray1_buffer vss vdd gray1_l gray1 BUFx2_ASAP7_75t_R
xgray2_buffer vss vdd gray2_l gray2 BUFx2_ASAP7_75t_R
xgray3_buffer vss vdd gray3_l gray3 BUFx2_ASAP7_75t_R
xgray4_buffer vss vdd gray4_l gray4 BUFx2_ASAP7_75t_R
xgray5_buffer vss vdd gray5_l gray5 BUFx2_ASAP7_75t_R
xaz_buffer vss vdd dcc_az_l dcc_az BUFx2_ASAP7_75t_R
xmask_buffer vss vdd stop_mask_l stop_mask BUFx2_ASAP7_75t_R

* The duty code reaches the adjuster through a register bank on the oscillator's clock
xduty_sync gray0 gray1 gray2 gray3 gray4 gray5 clk_div duty0 duty1 duty2 duty3 duty4 duty5 vdd vss duty_sync

.ends pll
