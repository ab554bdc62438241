* Duty code register bank
.subckt duty_sync gray0 gray1 gray2 gray3 gray4 gray5 clk_div duty0 duty1 duty2 duty3 duty4 duty5 vdd vss

* The bank runs on the rising edge of clk_div with no clock buffer. clk_div follows ring5, which lies between
* the adjuster's inputs ring4 and ring1, so its rising edge comes as ring1 falls and the adjuster's mix node
* finishes its rising edge. Rank 2's clock-to-output delay (42 ps at tt) then puts the six lines in the middle
* of the quiet time before ring4 rises (38 ps from either side at tt), and no edge of the adjuster sees a
* line in motion.

* Rank 1 captures the Gray lines from the reference domain
xcapture0 vss vdd clk_div gray0 gray0_n DFFHQNx1_ASAP7_75t_SL
xcapture1 vss vdd clk_div gray1 gray1_n DFFHQNx1_ASAP7_75t_SL
xcapture2 vss vdd clk_div gray2 gray2_n DFFHQNx1_ASAP7_75t_SL
xcapture3 vss vdd clk_div gray3 gray3_n DFFHQNx1_ASAP7_75t_SL
xcapture4 vss vdd clk_div gray4 gray4_n DFFHQNx1_ASAP7_75t_SL
xcapture5 vss vdd clk_div gray5 gray5_n DFFHQNx1_ASAP7_75t_SL

* Decode to the inverted binary code, a ripple of five gates that settles well within one period
xdecode4 vss vdd gray5_n gray4_n code4_n XNOR2xp5_ASAP7_75t_SL
xdecode3 vss vdd code4_n gray3_n code3_n XNOR2xp5_ASAP7_75t_SL
xdecode2 vss vdd code3_n gray2_n code2_n XNOR2xp5_ASAP7_75t_SL
xdecode1 vss vdd code2_n gray1_n code1_n XNOR2xp5_ASAP7_75t_SL
xdecode0 vss vdd code1_n gray0_n code0_n XNOR2xp5_ASAP7_75t_SL

* Rank 2 updates every binary line on the same edge. Super-low-threshold flops keep the clock-to-output delay
* short, so that it moves little against the ring's fixed 25 ps stage delay from corner to corner, and the x2
* output stage matches the BUFx2 that drove these lines before.
xupdate0 vss vdd clk_div code0_n duty0 DFFHQNx3_ASAP7_75t_SL
xupdate1 vss vdd clk_div code1_n duty1 DFFHQNx3_ASAP7_75t_SL
xupdate2 vss vdd clk_div code2_n duty2 DFFHQNx3_ASAP7_75t_SL
xupdate3 vss vdd clk_div code3_n duty3 DFFHQNx3_ASAP7_75t_SL
xupdate4 vss vdd clk_div code4_n duty4 DFFHQNx3_ASAP7_75t_SL
xupdate5 vss vdd clk_div gray5_n duty5 DFFHQNx3_ASAP7_75t_SL

* Load every line like the top one, whose slices and inverter in the adjuster take 40 fins of each type, so
* that the six lines switch within a picosecond of each other
NMload0p vdd duty0 vdd vdd pmos_rvt l=20n nfin=38 delvtrand={mc_on*agauss(0,vth_sigma,1)}
NMload0n vss duty0 vss vss nmos_rvt l=20n nfin=38 delvtrand={mc_on*agauss(0,vth_sigma,1)}
NMload1p vdd duty1 vdd vdd pmos_rvt l=20n nfin=37 delvtrand={mc_on*agauss(0,vth_sigma,1)}
NMload1n vss duty1 vss vss nmos_rvt l=20n nfin=37 delvtrand={mc_on*agauss(0,vth_sigma,1)}
NMload2p vdd duty2 vdd vdd pmos_rvt l=20n nfin=35 delvtrand={mc_on*agauss(0,vth_sigma,1)}
NMload2n vss duty2 vss vss nmos_rvt l=20n nfin=35 delvtrand={mc_on*agauss(0,vth_sigma,1)}
NMload3p vdd duty3 vdd vdd pmos_rvt l=20n nfin=30 delvtrand={mc_on*agauss(0,vth_sigma,1)}
NMload3n vss duty3 vss vss nmos_rvt l=20n nfin=30 delvtrand={mc_on*agauss(0,vth_sigma,1)}
NMload4p vdd duty4 vdd vdd pmos_rvt l=20n nfin=20 delvtrand={mc_on*agauss(0,vth_sigma,1)}
NMload4n vss duty4 vss vss nmos_rvt l=20n nfin=20 delvtrand={mc_on*agauss(0,vth_sigma,1)}

* Local wiring
Cgray0 gray0_n vss {cwire*cscale}
Cgray1 gray1_n vss {cwire*cscale}
Cgray2 gray2_n vss {cwire*cscale}
Cgray3 gray3_n vss {cwire*cscale}
Cgray4 gray4_n vss {cwire*cscale}
Cgray5 gray5_n vss {cwire*cscale}
Ccode0 code0_n vss {cwire*cscale}
Ccode1 code1_n vss {cwire*cscale}
Ccode2 code2_n vss {cwire*cscale}
Ccode3 code3_n vss {cwire*cscale}
Ccode4 code4_n vss {cwire*cscale}
.ends duty_sync
