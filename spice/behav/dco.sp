* Behavioural DCO
* The frequency is linear in the fine code and in the band about the lock
* code. Its constants are the deck's parameters behaviour_f_lock (Hz),
* behaviour_band_lock, behaviour_fine_lock, behaviour_fine_gain and
* behaviour_band_gain (shares of the frequency a code), fitted to the
* oscillator at the corner. The phase is integrated in cycles. The duty
* lines are ports only: both outputs keep a 50 % duty whatever their code.
.subckt dco band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ duty0 duty1 duty2 duty3 duty4 duty5 clk_spine clk_div vdd vss

* Decode the control levels
Bband band_code vss V = u(v(band0)-v(vdd)/2) + 2*u(v(band1)-v(vdd)/2) + 4*u(v(band2)-v(vdd)/2)
+ + 8*u(v(band3)-v(vdd)/2) + 16*u(v(band4)-v(vdd)/2) + 32*u(v(band5)-v(vdd)/2)
Bfine fine_code vss V = u(v(fine0)-v(vdd)/2) + 2*u(v(fine1)-v(vdd)/2) + 4*u(v(fine2)-v(vdd)/2)
+ + 8*u(v(fine3)-v(vdd)/2) + 16*u(v(fine4)-v(vdd)/2) + 32*u(v(fine5)-v(vdd)/2) + 64*u(v(fine6)-v(vdd)/2)

* Integrate the frequency into phase, in cycles
Bfreq frequency vss V = {behaviour_f_lock} * (1 + {behaviour_band_gain}*(v(band_code)-{behaviour_band_lock}))
+ * (1 - {behaviour_fine_gain}*(v(fine_code)-{behaviour_fine_lock}))
Bphase vss phase I=v(frequency)
Cphase phase vss 1 ic=0.25

* Shape both outputs
Bspine clk_spine vss V = v(vdd) * (0.5 + 0.5*tanh(6*sin(2*pi*v(phase))))
Bdiv clk_div vss V = v(vdd) * (0.5 + 0.5*tanh(6*sin(2*pi*v(phase))))
.ends dco
