* Digitally controlled oscillator
.subckt dco band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ duty0 duty1 duty2 duty3 duty4 duty5 clk_spine clk_div vdd vss

* Five-stage ring
xstage1 ring5 band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 ring1 vdd vss dco_stage
xstage2 ring1 band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 ring2 vdd vss dco_stage
xstage3 ring2 band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 ring3 vdd vss dco_stage
xstage4 ring3 band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 ring4 vdd vss dco_stage
xstage5 ring4 band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 ring5 vdd vss dco_stage

* Spine output: the duty adjuster takes ring4 and ring1, whose edges lie T/5 apart, so its steps scale
* with the period; the band lines switch its integrating load as they switch the ring's drive; the
* tapered driver feeds the first spine segment
xadjust ring4 ring1 duty0 duty1 duty2 duty3 duty4 duty5 band0 band1 band2 band3 band4 band5 clk_adjusted vdd vss
+ dcc_adjust
xdriver clk_adjusted clk_spine vdd vss spine_driver

* Divider output from ring5
xdivider_buffer ring5 clk_div vdd vss dco_outbuf
.ends dco
