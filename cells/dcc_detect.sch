v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Duty-cycle detector: two-pole RC filters and an auto-zeroed comparator} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk_tile}
C {ipin.sym} -400 30 0 0 {name=p2 lab=az}
C {opin.sym} -400 60 0 0 {name=p3 lab=dcc_high}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vss}
C {res.sym} 0 0 0 0 {name=R1c value=\{10e3*rscale\}}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=clk_tile}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=fc1}
T {10 kohm into 400 fF: the only load on clk_tile besides its wire, 35 uA at an edge} -60 45 0 0 0.15 0.15 {}
C {capa.sym} 260 0 0 0 {name=C1c m=1 value=\{400e-15*cscale\}}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=fc1}
C {lab_pin.sym} 260 30 0 1 {name=l4 lab=vss}
T {400 fF: first pole, 4 ns with R1c} 200 45 0 0 0.15 0.15 {}
C {res.sym} 520 0 0 0 {name=R2c value=\{100e3*rscale\}}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=fc1}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=fc2}
T {100 kohm: ten times R1c, so the second section barely loads the first} 460 45 0 0 0.15 0.15 {}
C {capa.sym} 780 0 0 0 {name=C2c m=1 value=\{40e-15*cscale\}}
C {lab_pin.sym} 780 -30 0 1 {name=l7 lab=fc2}
C {lab_pin.sym} 780 30 0 1 {name=l8 lab=vss}
T {40 fF: second pole, 4 ns; poles 29 and 55 MHz at tt, 85 MHz at ff} 720 45 0 0 0.15 0.15 {}
C {res.sym} 1040 0 0 0 {name=Rtop value=\{20e3*rscale\}}
C {lab_pin.sym} 1040 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1040 30 0 1 {name=l10 lab=fr1}
T {two 20 kohm arms give vdd/2 behind 10 kohm, the same source as R1c} 980 45 0 0 0.15 0.15 {}
C {res.sym} 1300 0 0 0 {name=Rbot value=\{20e3*rscale\}}
C {lab_pin.sym} 1300 -30 0 1 {name=l11 lab=fr1}
C {lab_pin.sym} 1300 30 0 1 {name=l12 lab=vss}
T {17 uA through the divider} 1240 45 0 0 0.15 0.15 {}
C {capa.sym} 0 200 0 0 {name=C1r m=1 value=\{400e-15*cscale\}}
C {lab_pin.sym} 0 170 0 1 {name=l13 lab=fr1}
C {lab_pin.sym} 0 230 0 1 {name=l14 lab=vss}
T {as C1c} -60 245 0 0 0.15 0.15 {}
C {res.sym} 260 200 0 0 {name=R2r value=\{100e3*rscale\}}
C {lab_pin.sym} 260 170 0 1 {name=l15 lab=fr1}
C {lab_pin.sym} 260 230 0 1 {name=l16 lab=fr2}
T {as R2c} 200 245 0 0 0.15 0.15 {}
C {capa.sym} 520 200 0 0 {name=C2r m=1 value=\{40e-15*cscale\}}
C {lab_pin.sym} 520 170 0 1 {name=l17 lab=fr2}
C {lab_pin.sym} 520 230 0 1 {name=l18 lab=vss}
T {as C2c} 460 245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 200 0 0 {name=MSan model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 800 170 0 1 {name=l19 lab=fr2}
C {lab_pin.sym} 800 230 0 1 {name=l20 lab=cin}
C {lab_pin.sym} 760 200 0 0 {name=l21 lab=sel}
C {lab_pin.sym} 800 200 0 1 {name=l22 lab=vss}
T {reference onto the input capacitor while az is high} 720 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 200 0 0 {name=MSap model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1060 170 0 1 {name=l23 lab=cin}
C {lab_pin.sym} 1060 230 0 1 {name=l24 lab=fr2}
C {lab_pin.sym} 1020 200 0 0 {name=l25 lab=sel_b}
C {lab_pin.sym} 1060 200 0 1 {name=l26 lab=vdd}
T {reference onto the input capacitor while az is high} 980 245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 200 0 0 {name=MSbn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1320 170 0 1 {name=l27 lab=fc2}
C {lab_pin.sym} 1320 230 0 1 {name=l28 lab=cin}
C {lab_pin.sym} 1280 200 0 0 {name=l29 lab=sel_b}
C {lab_pin.sym} 1320 200 0 1 {name=l30 lab=vss}
T {filtered clock onto the input capacitor once az has fallen} 1240 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 400 0 0 {name=MSbp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l31 lab=cin}
C {lab_pin.sym} 20 430 0 1 {name=l32 lab=fc2}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=sel}
C {lab_pin.sym} 20 400 0 1 {name=l34 lab=vdd}
T {filtered clock onto the input capacitor once az has fallen} -60 445 0 0 0.15 0.15 {}
C {capa.sym} 260 400 0 0 {name=Cin m=1 value=\{20e-15*cscale\}}
C {lab_pin.sym} 260 370 0 1 {name=l35 lab=cin}
C {lab_pin.sym} 260 430 0 1 {name=l36 lab=x1}
T {20 fF: stores the offset of stage 1; half of C2r, which it loads only during auto-zero} 200 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 520 400 0 0 {name=MA1p model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 540 370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 540 430 0 1 {name=l38 lab=y1}
C {lab_pin.sym} 500 400 0 0 {name=l39 lab=x1}
C {lab_pin.sym} 540 400 0 1 {name=l40 lab=vdd}
T {2 fins, l=40n: a gain near 50 at ss and 77 at tt, a few uA at its trip point} 460 445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 400 0 0 {name=MA1n model=nmos_rvt l=40n nfin=2}
C {lab_pin.sym} 800 370 0 1 {name=l41 lab=y1}
C {lab_pin.sym} 800 430 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 760 400 0 0 {name=l43 lab=x1}
C {lab_pin.sym} 800 400 0 1 {name=l44 lab=vss}
T {2 fins, l=40n: a gain near 50 at ss and 77 at tt, a few uA at its trip point} 720 445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1040 400 0 0 {name=MZ1n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1060 370 0 1 {name=l45 lab=x1}
C {lab_pin.sym} 1060 430 0 1 {name=l46 lab=y1}
C {lab_pin.sym} 1020 400 0 0 {name=l47 lab=hold}
C {lab_pin.sym} 1060 400 0 1 {name=l48 lab=vss}
T {1 fin, l=20n: least charge and least leakage onto x1} 980 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1300 400 0 0 {name=MZ1p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1320 370 0 1 {name=l49 lab=y1}
C {lab_pin.sym} 1320 430 0 1 {name=l50 lab=x1}
C {lab_pin.sym} 1280 400 0 0 {name=l51 lab=hold_b}
C {lab_pin.sym} 1320 400 0 1 {name=l52 lab=vdd}
T {1 fin, l=20n: least charge and least leakage onto x1} 1240 445 0 0 0.15 0.15 {}
C {capa.sym} 0 600 0 0 {name=Cc2 m=1 value=\{10e-15*cscale\}}
C {lab_pin.sym} 0 570 0 1 {name=l53 lab=y1}
C {lab_pin.sym} 0 630 0 1 {name=l54 lab=x2}
T {10 fF: stores the offset of stage 2, whose error is divided by the gain of stage 1} -60 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 260 600 0 0 {name=MA2p model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 280 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 280 630 0 1 {name=l56 lab=y2}
C {lab_pin.sym} 240 600 0 0 {name=l57 lab=x2}
C {lab_pin.sym} 280 600 0 1 {name=l58 lab=vdd}
T {as stage 1} 200 645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 520 600 0 0 {name=MA2n model=nmos_rvt l=40n nfin=2}
C {lab_pin.sym} 540 570 0 1 {name=l59 lab=y2}
C {lab_pin.sym} 540 630 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 500 600 0 0 {name=l61 lab=x2}
C {lab_pin.sym} 540 600 0 1 {name=l62 lab=vss}
T {as stage 1} 460 645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 600 0 0 {name=MZ2n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 800 570 0 1 {name=l63 lab=x2}
C {lab_pin.sym} 800 630 0 1 {name=l64 lab=y2}
C {lab_pin.sym} 760 600 0 0 {name=l65 lab=hold}
C {lab_pin.sym} 800 600 0 1 {name=l66 lab=vss}
T {as the switch of stage 1} 720 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 600 0 0 {name=MZ2p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1060 570 0 1 {name=l67 lab=y2}
C {lab_pin.sym} 1060 630 0 1 {name=l68 lab=x2}
C {lab_pin.sym} 1020 600 0 0 {name=l69 lab=hold_b}
C {lab_pin.sym} 1060 600 0 1 {name=l70 lab=vdd}
T {as the switch of stage 1} 980 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1300 600 0 0 {name=MO1p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1320 570 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1320 630 0 1 {name=l72 lab=o1}
C {lab_pin.sym} 1280 600 0 0 {name=l73 lab=y2}
C {lab_pin.sym} 1320 600 0 1 {name=l74 lab=vdd}
T {DC coupled: its offset is divided by the gain of both stages} 1240 645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 800 0 0 {name=MO1n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 770 0 1 {name=l75 lab=o1}
C {lab_pin.sym} 20 830 0 1 {name=l76 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l77 lab=y2}
C {lab_pin.sym} 20 800 0 1 {name=l78 lab=vss}
T {DC coupled: its offset is divided by the gain of both stages} -60 845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 260 800 0 0 {name=MR1p model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 280 770 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 280 830 0 1 {name=l80 lab=o2s}
C {lab_pin.sym} 240 800 0 0 {name=l81 lab=o1}
C {lab_pin.sym} 280 800 0 1 {name=l82 lab=vdd}
T {NOR with az: dcc_high is low during auto-zero} 200 845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 520 800 0 0 {name=MR2p model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 540 770 0 1 {name=l83 lab=o2s}
C {lab_pin.sym} 540 830 0 1 {name=l84 lab=dcc_high}
C {lab_pin.sym} 500 800 0 0 {name=l85 lab=az}
C {lab_pin.sym} 540 800 0 1 {name=l86 lab=vdd}
T {4 fins: the series pair drives the logic input like a 2-fin inverter} 460 845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 800 0 0 {name=MR1n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 800 770 0 1 {name=l87 lab=dcc_high}
C {lab_pin.sym} 800 830 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 760 800 0 0 {name=l89 lab=o1}
C {lab_pin.sym} 800 800 0 1 {name=l90 lab=vss}
C {devices/nfet.sym} 1040 800 0 0 {name=MR2n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 770 0 1 {name=l91 lab=dcc_high}
C {lab_pin.sym} 1060 830 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l93 lab=az}
C {lab_pin.sym} 1060 800 0 1 {name=l94 lab=vss}
C {devices/pfet.sym} 1300 800 0 0 {name=MT1p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1320 770 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1320 830 0 1 {name=l96 lab=hold_b}
C {lab_pin.sym} 1280 800 0 0 {name=l97 lab=az}
C {lab_pin.sym} 1320 800 0 1 {name=l98 lab=vdd}
T {the stage switches open first} 1240 845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1000 0 0 {name=MT1n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 970 0 1 {name=l99 lab=hold_b}
C {lab_pin.sym} 20 1030 0 1 {name=l100 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l101 lab=az}
C {lab_pin.sym} 20 1000 0 1 {name=l102 lab=vss}
T {the stage switches open first} -60 1045 0 0 0.15 0.15 {}
C {devices/pfet.sym} 260 1000 0 0 {name=MT2p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 280 970 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 280 1030 0 1 {name=l104 lab=hold}
C {lab_pin.sym} 240 1000 0 0 {name=l105 lab=hold_b}
C {lab_pin.sym} 280 1000 0 1 {name=l106 lab=vdd}
C {devices/nfet.sym} 520 1000 0 0 {name=MT2n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 540 970 0 1 {name=l107 lab=hold}
C {lab_pin.sym} 540 1030 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 500 1000 0 0 {name=l109 lab=hold_b}
C {lab_pin.sym} 540 1000 0 1 {name=l110 lab=vss}
C {devices/pfet.sym} 780 1000 0 0 {name=MT3p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 800 970 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 800 1030 0 1 {name=l112 lab=sel_b}
C {lab_pin.sym} 760 1000 0 0 {name=l113 lab=hold}
C {lab_pin.sym} 800 1000 0 1 {name=l114 lab=vdd}
T {two more stages: the input switches over only after the stage switches have opened} 720 1045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1040 1000 0 0 {name=MT3n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1060 970 0 1 {name=l115 lab=sel_b}
C {lab_pin.sym} 1060 1030 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l117 lab=hold}
C {lab_pin.sym} 1060 1000 0 1 {name=l118 lab=vss}
T {two more stages: the input switches over only after the stage switches have opened} 980 1045 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1300 1000 0 0 {name=MT4p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1320 970 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1320 1030 0 1 {name=l120 lab=sel}
C {lab_pin.sym} 1280 1000 0 0 {name=l121 lab=sel_b}
C {lab_pin.sym} 1320 1000 0 1 {name=l122 lab=vdd}
C {devices/nfet.sym} 0 1200 0 0 {name=MT4n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 1170 0 1 {name=l123 lab=sel}
C {lab_pin.sym} 20 1230 0 1 {name=l124 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l125 lab=sel_b}
C {lab_pin.sym} 20 1200 0 1 {name=l126 lab=vss}
C {capa.sym} 0 1500 0 0 {name=Cw1 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 0 1470 0 1 {name=l127 lab=cin}
C {lab_pin.sym} 0 1530 0 1 {name=l128 lab=vss}
C {capa.sym} 260 1500 0 0 {name=Cw2 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 260 1470 0 1 {name=l129 lab=dcc_high}
C {lab_pin.sym} 260 1530 0 1 {name=l130 lab=vss}
C {capa.sym} 520 1500 0 0 {name=Cw3 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 520 1470 0 1 {name=l131 lab=fc1}
C {lab_pin.sym} 520 1530 0 1 {name=l132 lab=vss}
C {capa.sym} 780 1500 0 0 {name=Cw4 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 780 1470 0 1 {name=l133 lab=fc2}
C {lab_pin.sym} 780 1530 0 1 {name=l134 lab=vss}
C {capa.sym} 1040 1500 0 0 {name=Cw5 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1040 1470 0 1 {name=l135 lab=fr1}
C {lab_pin.sym} 1040 1530 0 1 {name=l136 lab=vss}
C {capa.sym} 1300 1500 0 0 {name=Cw6 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1300 1470 0 1 {name=l137 lab=fr2}
C {lab_pin.sym} 1300 1530 0 1 {name=l138 lab=vss}
C {capa.sym} 0 1620 0 0 {name=Cw7 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 0 1590 0 1 {name=l139 lab=hold}
C {lab_pin.sym} 0 1650 0 1 {name=l140 lab=vss}
C {capa.sym} 260 1620 0 0 {name=Cw8 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 260 1590 0 1 {name=l141 lab=hold_b}
C {lab_pin.sym} 260 1650 0 1 {name=l142 lab=vss}
C {capa.sym} 520 1620 0 0 {name=Cw9 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 520 1590 0 1 {name=l143 lab=o1}
C {lab_pin.sym} 520 1650 0 1 {name=l144 lab=vss}
C {capa.sym} 780 1620 0 0 {name=Cw10 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 780 1590 0 1 {name=l145 lab=o2s}
C {lab_pin.sym} 780 1650 0 1 {name=l146 lab=vss}
C {capa.sym} 1040 1620 0 0 {name=Cw11 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1040 1590 0 1 {name=l147 lab=sel}
C {lab_pin.sym} 1040 1650 0 1 {name=l148 lab=vss}
C {capa.sym} 1300 1620 0 0 {name=Cw12 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1300 1590 0 1 {name=l149 lab=sel_b}
C {lab_pin.sym} 1300 1650 0 1 {name=l150 lab=vss}
C {capa.sym} 0 1740 0 0 {name=Cw13 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 0 1710 0 1 {name=l151 lab=x1}
C {lab_pin.sym} 0 1770 0 1 {name=l152 lab=vss}
C {capa.sym} 260 1740 0 0 {name=Cw14 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 260 1710 0 1 {name=l153 lab=x2}
C {lab_pin.sym} 260 1770 0 1 {name=l154 lab=vss}
C {capa.sym} 520 1740 0 0 {name=Cw15 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 520 1710 0 1 {name=l155 lab=y1}
C {lab_pin.sym} 520 1770 0 1 {name=l156 lab=vss}
C {capa.sym} 780 1740 0 0 {name=Cw16 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 780 1710 0 1 {name=l157 lab=y2}
C {lab_pin.sym} 780 1770 0 1 {name=l158 lab=vss}
