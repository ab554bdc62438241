* Duty code register bank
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
* Capture line 0
Ncapture0_pd capture0_a gray0 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture0_pc capture0_x clk_bank capture0_a vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture0_nd capture0_x gray0 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture0_pp capture0_y clk_bank vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture0_nx capture0_y capture0_x capture0_s vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture0_nc capture0_s clk_bank vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture0_py gray0_n capture0_y vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture0_nq gray0_n clk_bank capture0_t vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture0_ny capture0_t capture0_y vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture0_po held0 gray0_n vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture0_no held0 gray0_n vss vss nmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture0_pk capture0_k held0 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture0_pkc gray0_n clk_bank capture0_k vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture0_nk gray0_n held0 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
* Capture line 1
Ncapture1_pd capture1_a gray1 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture1_pc capture1_x clk_bank capture1_a vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture1_nd capture1_x gray1 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture1_pp capture1_y clk_bank vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture1_nx capture1_y capture1_x capture1_s vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture1_nc capture1_s clk_bank vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture1_py gray1_n capture1_y vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture1_nq gray1_n clk_bank capture1_t vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture1_ny capture1_t capture1_y vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture1_po held1 gray1_n vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture1_no held1 gray1_n vss vss nmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture1_pk capture1_k held1 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture1_pkc gray1_n clk_bank capture1_k vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture1_nk gray1_n held1 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
* Capture line 2
Ncapture2_pd capture2_a gray2 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture2_pc capture2_x clk_bank capture2_a vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture2_nd capture2_x gray2 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture2_pp capture2_y clk_bank vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture2_nx capture2_y capture2_x capture2_s vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture2_nc capture2_s clk_bank vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture2_py gray2_n capture2_y vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture2_nq gray2_n clk_bank capture2_t vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture2_ny capture2_t capture2_y vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture2_po held2 gray2_n vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture2_no held2 gray2_n vss vss nmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture2_pk capture2_k held2 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture2_pkc gray2_n clk_bank capture2_k vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture2_nk gray2_n held2 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
* Capture line 3
Ncapture3_pd capture3_a gray3 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture3_pc capture3_x clk_bank capture3_a vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture3_nd capture3_x gray3 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture3_pp capture3_y clk_bank vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture3_nx capture3_y capture3_x capture3_s vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture3_nc capture3_s clk_bank vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture3_py gray3_n capture3_y vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture3_nq gray3_n clk_bank capture3_t vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture3_ny capture3_t capture3_y vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture3_po held3 gray3_n vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture3_no held3 gray3_n vss vss nmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture3_pk capture3_k held3 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture3_pkc gray3_n clk_bank capture3_k vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture3_nk gray3_n held3 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
* Capture line 4
Ncapture4_pd capture4_a gray4 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture4_pc capture4_x clk_bank capture4_a vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture4_nd capture4_x gray4 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture4_pp capture4_y clk_bank vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture4_nx capture4_y capture4_x capture4_s vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture4_nc capture4_s clk_bank vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture4_py gray4_n capture4_y vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture4_nq gray4_n clk_bank capture4_t vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture4_ny capture4_t capture4_y vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture4_po held4 gray4_n vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture4_no held4 gray4_n vss vss nmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture4_pk capture4_k held4 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture4_pkc gray4_n clk_bank capture4_k vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture4_nk gray4_n held4 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
* Capture line 5
Ncapture5_pd capture5_a gray5 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture5_pc capture5_x clk_bank capture5_a vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture5_nd capture5_x gray5 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture5_pp capture5_y clk_bank vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture5_nx capture5_y capture5_x capture5_s vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture5_nc capture5_s clk_bank vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture5_py gray5_n capture5_y vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture5_nq gray5_n clk_bank capture5_t vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture5_ny capture5_t capture5_y vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture5_po held5 gray5_n vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture5_no held5 gray5_n vss vss nmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture5_pk capture5_k held5 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture5_pkc gray5_n clk_bank capture5_k vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Ncapture5_nk gray5_n held5 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}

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
* Update line 0
Nupdate0_pd update0_a code0 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate0_pc update0_x clk_bank update0_a vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate0_nd update0_x code0 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate0_pp update0_y clk_bank vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate0_nx update0_y update0_x update0_s vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate0_nc update0_s clk_bank vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate0_py update0_q update0_y vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate0_nq update0_q clk_bank update0_t vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate0_ny update0_t update0_y vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate0_po duty0 update0_q vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate0_no duty0 update0_q vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
* Update line 1
Nupdate1_pd update1_a code1 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate1_pc update1_x clk_bank update1_a vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate1_nd update1_x code1 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate1_pp update1_y clk_bank vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate1_nx update1_y update1_x update1_s vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate1_nc update1_s clk_bank vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate1_py update1_q update1_y vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate1_nq update1_q clk_bank update1_t vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate1_ny update1_t update1_y vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate1_po duty1 update1_q vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate1_no duty1 update1_q vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
* Update line 2
Nupdate2_pd update2_a code2 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate2_pc update2_x clk_bank update2_a vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate2_nd update2_x code2 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate2_pp update2_y clk_bank vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate2_nx update2_y update2_x update2_s vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate2_nc update2_s clk_bank vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate2_py update2_q update2_y vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate2_nq update2_q clk_bank update2_t vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate2_ny update2_t update2_y vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate2_po duty2 update2_q vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate2_no duty2 update2_q vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
* Update line 3
Nupdate3_pd update3_a code3 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate3_pc update3_x clk_bank update3_a vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate3_nd update3_x code3 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate3_pp update3_y clk_bank vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate3_nx update3_y update3_x update3_s vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate3_nc update3_s clk_bank vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate3_py update3_q update3_y vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate3_nq update3_q clk_bank update3_t vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate3_ny update3_t update3_y vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate3_po duty3 update3_q vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate3_no duty3 update3_q vss vss nmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
* Update line 4
Nupdate4_pd update4_a code4 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate4_pc update4_x clk_bank update4_a vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate4_nd update4_x code4 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate4_pp update4_y clk_bank vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate4_nx update4_y update4_x update4_s vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate4_nc update4_s clk_bank vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate4_py update4_q update4_y vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate4_nq update4_q clk_bank update4_t vss nmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate4_ny update4_t update4_y vss vss nmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate4_po duty4 update4_q vdd vdd pmos_slvt l=20n nfin=4 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate4_no duty4 update4_q vss vss nmos_slvt l=20n nfin=4 delvtrand={mc_on*agauss(0,vth_sigma,1)}
* Update line 5
Nupdate5_pd update5_a held5 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate5_pc update5_x clk_bank update5_a vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate5_nd update5_x held5 vss vss nmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate5_pp update5_y clk_bank vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate5_nx update5_y update5_x update5_s vss nmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate5_nc update5_s clk_bank vss vss nmos_slvt l=20n nfin=2 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate5_py update5_q update5_y vdd vdd pmos_slvt l=20n nfin=4 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate5_nq update5_q clk_bank update5_t vss nmos_slvt l=20n nfin=4 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate5_ny update5_t update5_y vss vss nmos_slvt l=20n nfin=4 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate5_po duty5 update5_q vdd vdd pmos_slvt l=20n nfin=8 delvtrand={mc_on*agauss(0,vth_sigma,1)}
Nupdate5_no duty5 update5_q vss vss nmos_slvt l=20n nfin=8 delvtrand={mc_on*agauss(0,vth_sigma,1)}

* Local wiring
Cclk_b1 clk_b1 vss {cwire*cscale}
Cclk_b2 clk_b2 vss {cwire*cscale}
Cclk_b3 clk_b3 vss {cwire*cscale}
Cclk_b4 clk_b4 vss {cwire*cscale}
Cclk_b5 clk_b5 vss {cwire*cscale}
Cclk_bank clk_bank vss {cwire*cscale}
Ccapture0_a capture0_a vss {cwire*cscale}
Ccapture0_x capture0_x vss {cwire*cscale}
Ccapture0_s capture0_s vss {cwire*cscale}
Ccapture0_y capture0_y vss {cwire*cscale}
Ccapture0_t capture0_t vss {cwire*cscale}
Cgray0_n gray0_n vss {cwire*cscale}
Ccapture0_k capture0_k vss {cwire*cscale}
Cheld0 held0 vss {cwire*cscale}
Ccapture1_a capture1_a vss {cwire*cscale}
Ccapture1_x capture1_x vss {cwire*cscale}
Ccapture1_s capture1_s vss {cwire*cscale}
Ccapture1_y capture1_y vss {cwire*cscale}
Ccapture1_t capture1_t vss {cwire*cscale}
Cgray1_n gray1_n vss {cwire*cscale}
Ccapture1_k capture1_k vss {cwire*cscale}
Cheld1 held1 vss {cwire*cscale}
Ccapture2_a capture2_a vss {cwire*cscale}
Ccapture2_x capture2_x vss {cwire*cscale}
Ccapture2_s capture2_s vss {cwire*cscale}
Ccapture2_y capture2_y vss {cwire*cscale}
Ccapture2_t capture2_t vss {cwire*cscale}
Cgray2_n gray2_n vss {cwire*cscale}
Ccapture2_k capture2_k vss {cwire*cscale}
Cheld2 held2 vss {cwire*cscale}
Ccapture3_a capture3_a vss {cwire*cscale}
Ccapture3_x capture3_x vss {cwire*cscale}
Ccapture3_s capture3_s vss {cwire*cscale}
Ccapture3_y capture3_y vss {cwire*cscale}
Ccapture3_t capture3_t vss {cwire*cscale}
Cgray3_n gray3_n vss {cwire*cscale}
Ccapture3_k capture3_k vss {cwire*cscale}
Cheld3 held3 vss {cwire*cscale}
Ccapture4_a capture4_a vss {cwire*cscale}
Ccapture4_x capture4_x vss {cwire*cscale}
Ccapture4_s capture4_s vss {cwire*cscale}
Ccapture4_y capture4_y vss {cwire*cscale}
Ccapture4_t capture4_t vss {cwire*cscale}
Cgray4_n gray4_n vss {cwire*cscale}
Ccapture4_k capture4_k vss {cwire*cscale}
Cheld4 held4 vss {cwire*cscale}
Ccapture5_a capture5_a vss {cwire*cscale}
Ccapture5_x capture5_x vss {cwire*cscale}
Ccapture5_s capture5_s vss {cwire*cscale}
Ccapture5_y capture5_y vss {cwire*cscale}
Ccapture5_t capture5_t vss {cwire*cscale}
Cgray5_n gray5_n vss {cwire*cscale}
Ccapture5_k capture5_k vss {cwire*cscale}
Cheld5 held5 vss {cwire*cscale}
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
Cupdate0_a update0_a vss {cwire*cscale}
Cupdate0_x update0_x vss {cwire*cscale}
Cupdate0_s update0_s vss {cwire*cscale}
Cupdate0_y update0_y vss {cwire*cscale}
Cupdate0_t update0_t vss {cwire*cscale}
Cupdate0_q update0_q vss {cwire*cscale}
Cduty0 duty0 vss {cwire*cscale}
Cupdate1_a update1_a vss {cwire*cscale}
Cupdate1_x update1_x vss {cwire*cscale}
Cupdate1_s update1_s vss {cwire*cscale}
Cupdate1_y update1_y vss {cwire*cscale}
Cupdate1_t update1_t vss {cwire*cscale}
Cupdate1_q update1_q vss {cwire*cscale}
Cduty1 duty1 vss {cwire*cscale}
Cupdate2_a update2_a vss {cwire*cscale}
Cupdate2_x update2_x vss {cwire*cscale}
Cupdate2_s update2_s vss {cwire*cscale}
Cupdate2_y update2_y vss {cwire*cscale}
Cupdate2_t update2_t vss {cwire*cscale}
Cupdate2_q update2_q vss {cwire*cscale}
Cduty2 duty2 vss {cwire*cscale}
Cupdate3_a update3_a vss {cwire*cscale}
Cupdate3_x update3_x vss {cwire*cscale}
Cupdate3_s update3_s vss {cwire*cscale}
Cupdate3_y update3_y vss {cwire*cscale}
Cupdate3_t update3_t vss {cwire*cscale}
Cupdate3_q update3_q vss {cwire*cscale}
Cduty3 duty3 vss {cwire*cscale}
Cupdate4_a update4_a vss {cwire*cscale}
Cupdate4_x update4_x vss {cwire*cscale}
Cupdate4_s update4_s vss {cwire*cscale}
Cupdate4_y update4_y vss {cwire*cscale}
Cupdate4_t update4_t vss {cwire*cscale}
Cupdate4_q update4_q vss {cwire*cscale}
Cduty4 duty4 vss {cwire*cscale}
Cupdate5_a update5_a vss {cwire*cscale}
Cupdate5_x update5_x vss {cwire*cscale}
Cupdate5_s update5_s vss {cwire*cscale}
Cupdate5_y update5_y vss {cwire*cscale}
Cupdate5_t update5_t vss {cwire*cscale}
Cupdate5_q update5_q vss {cwire*cscale}
Cduty5 duty5 vss {cwire*cscale}
.ends duty_sync
