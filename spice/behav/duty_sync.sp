* Behavioural duty code register bank
* The settling form's behavioural oscillator keeps a 50 % duty whatever its duty lines carry, so this level
* keeps only the bank's function: capture the Gray lines on the rising edge of clk_div, decode them, and update
* the binary lines on the next edge. It holds none of the bank's transistors, whose cost in the settling run
* would buy no figure.
.subckt duty_sync gray0 gray1 gray2 gray3 gray4 gray5 clk_div duty0 duty1 duty2 duty3 duty4 duty5 vdd vss

* Sample the lines and the clock
Ain [gray0 gray1 gray2 gray3 gray4 gray5 clk_div] [gray0_d gray1_d gray2_d gray3_d gray4_d gray5_d clk_d]
+ duty_sync_input
.model duty_sync_input adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)

* Capture the Gray code
Acapture0 gray0_d clk_d NULL NULL captured0 NULL duty_sync_flop
Acapture1 gray1_d clk_d NULL NULL captured1 NULL duty_sync_flop
Acapture2 gray2_d clk_d NULL NULL captured2 NULL duty_sync_flop
Acapture3 gray3_d clk_d NULL NULL captured3 NULL duty_sync_flop
Acapture4 gray4_d clk_d NULL NULL captured4 NULL duty_sync_flop
Acapture5 gray5_d clk_d NULL NULL captured5 NULL duty_sync_flop

* Decode to binary from the top bit
Adecode4 [captured5 captured4] binary4 duty_sync_xor
Adecode3 [binary4 captured3] binary3 duty_sync_xor
Adecode2 [binary3 captured2] binary2 duty_sync_xor
Adecode1 [binary2 captured1] binary1 duty_sync_xor
Adecode0 [binary1 captured0] binary0 duty_sync_xor

* Update every line on one edge
Aupdate0 binary0 clk_d NULL NULL line0 NULL duty_sync_flop
Aupdate1 binary1 clk_d NULL NULL line1 NULL duty_sync_flop
Aupdate2 binary2 clk_d NULL NULL line2 NULL duty_sync_flop
Aupdate3 binary3 clk_d NULL NULL line3 NULL duty_sync_flop
Aupdate4 binary4 clk_d NULL NULL line4 NULL duty_sync_flop
Aupdate5 captured5 clk_d NULL NULL line5 NULL duty_sync_flop
Aout [line0 line1 line2 line3 line4 line5] [duty0 duty1 duty2 duty3 duty4 duty5] duty_sync_output

.model duty_sync_flop d_dff(clk_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model duty_sync_xor d_xor(rise_delay=5e-12 fall_delay=5e-12)
.model duty_sync_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
.ends duty_sync
