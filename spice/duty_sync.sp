* Duty code register bank

* Rank-1 flop: a single-phase flop whose output gray_n feeds an inverter and a clocked keeper
.subckt duty_capture gray clock gray_n held vdd vss
Npd a gray vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Npc x clock a vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nnd x gray vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Npp y clock vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nnx y x s vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nnc s clock vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Npy gray_n y vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nnq gray_n clock t vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nny t y vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Npo held gray_n vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nno held gray_n vss vss nmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Npk k held vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Npkc gray_n clock k vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nnk gray_n held vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ca a vss {cwire*cscale}
Cx x vss {cwire*cscale}
Cs s vss {cwire*cscale}
Cy y vss {cwire*cscale}
Ct t vss {cwire*cscale}
Cgray_n gray_n vss {cwire*cscale}
Ck k vss {cwire*cscale}
Cheld held vss {cwire*cscale}
.ends duty_capture

* Rank-2 flop: a single-phase flop and the inverter that drives one line; the last two stages scale with the line
.subckt duty_update code clock line vdd vss fin_stage=1 fin_last=1 fin_out=1
Npd a code vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Npc x clock a vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nnd x code vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Npp y clock vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nnx y x s vss nmos_slvt l=20n nfin={fin_stage} delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nnc s clock vss vss nmos_slvt l=20n nfin={fin_stage} delvtrand={mc_on*agauss(0,vth_sigma,1)}
Npy q y vdd vdd pmos_slvt l=20n nfin={fin_last} delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nnq q clock t vss nmos_slvt l=20n nfin={fin_last} delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nny t y vss vss nmos_slvt l=20n nfin={fin_last} delvtrand={mc_on*agauss(0,vth_sigma,1)}
Npo line q vdd vdd pmos_slvt l=20n nfin={fin_out} delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nno line q vss vss nmos_slvt l=20n nfin={fin_out} delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ca a vss {cwire*cscale}
Cx x vss {cwire*cscale}
Cs s vss {cwire*cscale}
Cy y vss {cwire*cscale}
Ct t vss {cwire*cscale}
Cq q vss {cwire*cscale}
Cline line vss {cwire*cscale}
.ends duty_update

.subckt duty_sync gray0 gray1 gray2 gray3 gray4 gray5 clk_div duty0 duty1 duty2 duty3 duty4 duty5 vdd vss

* Every flop runs on the rising edge of a buffered copy of clk_div. clk_div follows ring5, which lies between the
* adjuster's inputs ring4 and ring1, so its rising edge comes as ring1 falls. The six buffer stages and the flop
* delay the lines by 26 to 63 ps from ff to ss (about 40 ps at tt), which at 4.0 GHz puts them after the
* adjuster's mix node has risen through half the supply and before ring4 rises. At 2.0 GHz mix rises more
* slowly, and at tt and ff the lines cross while it is still rising.

* Buffer the clock
* The chain sets the lines' delay, and its last stage keeps the edge on 59 fins of clock gates short, because a
* slow edge lets the precharge and evaluate devices of a single-phase flop conduct together.
Nclock1_p clk_b1 clk_div vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nclock1_n clk_b1 clk_div vss vss nmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nclock2_p clk_b2 clk_b1 vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nclock2_n clk_b2 clk_b1 vss vss nmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nclock3_p clk_b3 clk_b2 vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nclock3_n clk_b3 clk_b2 vss vss nmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nclock4_p clk_b4 clk_b3 vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nclock4_n clk_b4 clk_b3 vss vss nmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nclock5_p clk_b5 clk_b4 vdd vdd pmos_slvt l=20n nfin=3 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nclock5_n clk_b5 clk_b4 vss vss nmos_slvt l=20n nfin=3 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nclock6_p clk_bank clk_b5 vdd vdd pmos_slvt l=20n nfin=8 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nclock6_n clk_bank clk_b5 vss vss nmos_slvt l=20n nfin=8 delvtrand={mc_on*agauss(0,vth_sigma,1)}
* Load clk_div as the kit flops' clock pins did (about 70 fins of gate with their wiring), so that the
* divider side of the oscillator keeps its timing in the loop
Nclock_load_p vdd clk_div vdd vdd pmos_slvt l=20n nfin=34 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nclock_load_n vss clk_div vss vss nmos_slvt l=20n nfin=34 delvtrand={mc_on*agauss(0,vth_sigma,1)}

* Capture the Gray lines
* Single-phase flops with single-fin devices, as rank 1 has a whole period. Only one Gray line moves at a time, so
* at most one flop can sample a moving line. A late sample can leave the flop's output gray_n at a middle level
* while the clock is high. The output inverter and keeper form a latch that resolves that level to the old or the
* new value while the clock is low, half a period before the decode feeds rank 2. The keeper's pull-up is off while
* the clock is high, so it never fights the flop's single-fin pull-down, and the flop's 2-fin pull-up overrides
* the keeper's single-fin pull-down.
xcapture0 gray0 clk_bank gray0_n held0 vdd vss duty_capture
xcapture1 gray1 clk_bank gray1_n held1 vdd vss duty_capture
xcapture2 gray2 clk_bank gray2_n held2 vdd vss duty_capture
xcapture3 gray3 clk_bank gray3_n held3 vdd vss duty_capture
xcapture4 gray4 clk_bank gray4_n held4 vdd vss duty_capture
xcapture5 gray5 clk_bank gray5_n held5 vdd vss duty_capture

* Decode to binary
* Each bit passes the bit above or its inverse through a transmission gate chosen by the held Gray line and its
* complement, so code(i) = code(i+1) xor gray(i) and the top bit is the top Gray line. The gates of gray_n carry no
* current, which leaves the capture latch undisturbed. Single fins suffice, as the ripple has most of a period.
* Decode bit 4
Ndecode4_pi code5_n held5 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode4_ni code5_n held5 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode4_np code4 gray4_n held5 vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode4_pp code4 held4 held5 vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode4_nn code4 held4 code5_n vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode4_pn code4 gray4_n code5_n vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
* Decode bit 3
Ndecode3_pi code4_n code4 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode3_ni code4_n code4 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode3_np code3 gray3_n code4 vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode3_pp code3 held3 code4 vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode3_nn code3 held3 code4_n vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode3_pn code3 gray3_n code4_n vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
* Decode bit 2
Ndecode2_pi code3_n code3 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode2_ni code3_n code3 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode2_np code2 gray2_n code3 vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode2_pp code2 held2 code3 vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode2_nn code2 held2 code3_n vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode2_pn code2 gray2_n code3_n vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
* Decode bit 1
Ndecode1_pi code2_n code2 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode1_ni code2_n code2 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode1_np code1 gray1_n code2 vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode1_pp code1 held1 code2 vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode1_nn code1 held1 code2_n vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode1_pn code1 gray1_n code2_n vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
* Decode bit 0
Ndecode0_pi code1_n code1 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode0_ni code1_n code1 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode0_np code0 gray0_n code1 vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode0_pp code0 held0 code1 vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode0_nn code0 held0 code1_n vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ndecode0_pn code0 gray0_n code1_n vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}

* Update the lines
* Rank 2 moves all six lines on one edge. Each output inverter is sized for its line's load in the adjuster
* (2, 3, 5, 10, 20 and 40 fins of each type) at a fanout of five or less, and the flop's last stage drives it at a
* fanout of four or less, so the lines cross within about 10 ps of each other without load devices. The
* inverter also holds the line while the flop's output node floats with the clock low.
xupdate0 code0 clk_bank duty0 vdd vss duty_update
xupdate1 code1 clk_bank duty1 vdd vss duty_update
xupdate2 code2 clk_bank duty2 vdd vss duty_update
xupdate3 code3 clk_bank duty3 vdd vss duty_update fin_out=2
xupdate4 code4 clk_bank duty4 vdd vss duty_update fin_last=2 fin_out=4
xupdate5 held5 clk_bank duty5 vdd vss duty_update fin_stage=2 fin_last=4 fin_out=8

* Local wiring
Cclk_b1 clk_b1 vss {cwire*cscale}
Cclk_b2 clk_b2 vss {cwire*cscale}
Cclk_b3 clk_b3 vss {cwire*cscale}
Cclk_b4 clk_b4 vss {cwire*cscale}
Cclk_b5 clk_b5 vss {cwire*cscale}
Cclk_bank clk_bank vss {cwire*cscale}
Ccode5_n code5_n vss {cwire*cscale}
Ccode4 code4 vss {cwire*cscale}
Ccode4_n code4_n vss {cwire*cscale}
Ccode3 code3 vss {cwire*cscale}
Ccode3_n code3_n vss {cwire*cscale}
Ccode2 code2 vss {cwire*cscale}
Ccode2_n code2_n vss {cwire*cscale}
Ccode1 code1 vss {cwire*cscale}
Ccode1_n code1_n vss {cwire*cscale}
Ccode0 code0 vss {cwire*cscale}
.ends duty_sync
