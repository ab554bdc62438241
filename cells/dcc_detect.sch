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
C {lab_pin.sym} 800 230 0 1 {name=l20 lab=cinp}
C {lab_pin.sym} 760 200 0 0 {name=l21 lab=sel}
C {lab_pin.sym} 800 200 0 1 {name=l22 lab=vss}
T {reference onto Cinp while az is high} 720 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 200 0 0 {name=MSap model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1060 170 0 1 {name=l23 lab=cinp}
C {lab_pin.sym} 1060 230 0 1 {name=l24 lab=fr2}
C {lab_pin.sym} 1020 200 0 0 {name=l25 lab=sel_b}
C {lab_pin.sym} 1060 200 0 1 {name=l26 lab=vdd}
T {reference onto Cinp while az is high} 980 245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 200 0 0 {name=MSbn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1320 170 0 1 {name=l27 lab=fc2}
C {lab_pin.sym} 1320 230 0 1 {name=l28 lab=cinp}
C {lab_pin.sym} 1280 200 0 0 {name=l29 lab=sel_b}
C {lab_pin.sym} 1320 200 0 1 {name=l30 lab=vss}
T {filtered clock onto Cinp once az has fallen} 1240 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 400 0 0 {name=MSbp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l31 lab=cinp}
C {lab_pin.sym} 20 430 0 1 {name=l32 lab=fc2}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=sel}
C {lab_pin.sym} 20 400 0 1 {name=l34 lab=vdd}
T {filtered clock onto Cinp once az has fallen} -60 445 0 0 0.15 0.15 {}
C {capa.sym} 260 400 0 0 {name=Cinp m=1 value=\{20e-15*cscale\}}
C {lab_pin.sym} 260 370 0 1 {name=l35 lab=cinp}
C {lab_pin.sym} 260 430 0 1 {name=l36 lab=x1p}
T {20 fF: stores the offset of A1p; the reference during auto-zero, the clock after} 200 445 0 0 0.15 0.15 {}
C {capa.sym} 520 400 0 0 {name=Cinn m=1 value=\{20e-15*cscale\}}
C {lab_pin.sym} 520 370 0 1 {name=l37 lab=fr2}
C {lab_pin.sym} 520 430 0 1 {name=l38 lab=x1n}
T {20 fF: the live reference side, so a supply move reaches both stages through equal filters} 460 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 780 400 0 0 {name=MA1pp model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 800 370 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 800 430 0 1 {name=l40 lab=y1p}
C {lab_pin.sym} 760 400 0 0 {name=l41 lab=x1p}
C {lab_pin.sym} 800 400 0 1 {name=l42 lab=vdd}
T {4 fins against the 1-fin load: gain 4.1 to 4.3 at every corner, so a common move of both sides stays small; 5 to 6 uA} 720 445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1040 400 0 0 {name=MA1pn model=nmos_rvt l=40n nfin=4}
C {lab_pin.sym} 1060 370 0 1 {name=l43 lab=y1p}
C {lab_pin.sym} 1060 430 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l45 lab=x1p}
C {lab_pin.sym} 1060 400 0 1 {name=l46 lab=vss}
T {4 fins against the 1-fin load: gain 4.1 to 4.3 at every corner, so a common move of both sides stays small; 5 to 6 uA} 980 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1300 400 0 0 {name=ML1pp model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1320 370 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1320 430 0 1 {name=l48 lab=y1p}
C {lab_pin.sym} 1280 400 0 0 {name=l49 lab=y1p}
C {lab_pin.sym} 1320 400 0 1 {name=l50 lab=vdd}
T {load: an inverter shorted on itself sets y1p at the trip point and the gain} 1240 445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 600 0 0 {name=ML1pn model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l51 lab=y1p}
C {lab_pin.sym} 20 630 0 1 {name=l52 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l53 lab=y1p}
C {lab_pin.sym} 20 600 0 1 {name=l54 lab=vss}
T {load: an inverter shorted on itself sets y1p at the trip point and the gain} -60 645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 600 0 0 {name=MZ1pn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 280 570 0 1 {name=l55 lab=x1p}
C {lab_pin.sym} 280 630 0 1 {name=l56 lab=y1p}
C {lab_pin.sym} 240 600 0 0 {name=l57 lab=hold}
C {lab_pin.sym} 280 600 0 1 {name=l58 lab=vss}
T {1 fin, l=20n: least charge and leakage; its charge matches Z1n's} 200 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 520 600 0 0 {name=MZ1pp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 540 570 0 1 {name=l59 lab=y1p}
C {lab_pin.sym} 540 630 0 1 {name=l60 lab=x1p}
C {lab_pin.sym} 500 600 0 0 {name=l61 lab=hold_b}
C {lab_pin.sym} 540 600 0 1 {name=l62 lab=vdd}
T {1 fin, l=20n: least charge and leakage; its charge matches Z1n's} 460 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 780 600 0 0 {name=MA1np model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 800 570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 800 630 0 1 {name=l64 lab=y1n}
C {lab_pin.sym} 760 600 0 0 {name=l65 lab=x1n}
C {lab_pin.sym} 800 600 0 1 {name=l66 lab=vdd}
T {as A1p: both sides follow vdd alike} 720 645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1040 600 0 0 {name=MA1nn model=nmos_rvt l=40n nfin=4}
C {lab_pin.sym} 1060 570 0 1 {name=l67 lab=y1n}
C {lab_pin.sym} 1060 630 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l69 lab=x1n}
C {lab_pin.sym} 1060 600 0 1 {name=l70 lab=vss}
T {as A1p: both sides follow vdd alike} 980 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1300 600 0 0 {name=ML1np model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1320 570 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1320 630 0 1 {name=l72 lab=y1n}
C {lab_pin.sym} 1280 600 0 0 {name=l73 lab=y1n}
C {lab_pin.sym} 1320 600 0 1 {name=l74 lab=vdd}
T {as L1p} 1240 645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 800 0 0 {name=ML1nn model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 770 0 1 {name=l75 lab=y1n}
C {lab_pin.sym} 20 830 0 1 {name=l76 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l77 lab=y1n}
C {lab_pin.sym} 20 800 0 1 {name=l78 lab=vss}
T {as L1p} -60 845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 800 0 0 {name=MZ1nn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 280 770 0 1 {name=l79 lab=x1n}
C {lab_pin.sym} 280 830 0 1 {name=l80 lab=y1n}
C {lab_pin.sym} 240 800 0 0 {name=l81 lab=hold}
C {lab_pin.sym} 280 800 0 1 {name=l82 lab=vss}
T {as Z1p} 200 845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 520 800 0 0 {name=MZ1np model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 540 770 0 1 {name=l83 lab=y1n}
C {lab_pin.sym} 540 830 0 1 {name=l84 lab=x1n}
C {lab_pin.sym} 500 800 0 0 {name=l85 lab=hold_b}
C {lab_pin.sym} 540 800 0 1 {name=l86 lab=vdd}
T {as Z1p} 460 845 0 0 0.15 0.15 {}
C {capa.sym} 780 800 0 0 {name=Cc2p m=1 value=\{10e-15*cscale\}}
C {lab_pin.sym} 780 770 0 1 {name=l87 lab=y1p}
C {lab_pin.sym} 780 830 0 1 {name=l88 lab=x2a}
T {10 fF: stores the offset of the output pair} 720 845 0 0 0.15 0.15 {}
C {capa.sym} 1040 800 0 0 {name=Cc2n m=1 value=\{10e-15*cscale\}}
C {lab_pin.sym} 1040 770 0 1 {name=l89 lab=y1n}
C {lab_pin.sym} 1040 830 0 1 {name=l90 lab=x2b}
T {as Cc2p} 980 845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 800 0 0 {name=MCa model=nmos_rvt l=40n nfin=2}
C {lab_pin.sym} 1320 770 0 1 {name=l91 lab=mir}
C {lab_pin.sym} 1320 830 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1280 800 0 0 {name=l93 lab=x2a}
C {lab_pin.sym} 1320 800 0 1 {name=l94 lab=vss}
T {pair without a tail, 2 fins, l=40n: compares y1p with y1n, its offset stored on Cc2p and Cc2n} 1240 845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1000 0 0 {name=MCb model=nmos_rvt l=40n nfin=2}
C {lab_pin.sym} 20 970 0 1 {name=l95 lab=cmp}
C {lab_pin.sym} 20 1030 0 1 {name=l96 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l97 lab=x2b}
C {lab_pin.sym} 20 1000 0 1 {name=l98 lab=vss}
T {as MCa} -60 1045 0 0 0.15 0.15 {}
C {devices/pfet.sym} 260 1000 0 0 {name=MMd model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 280 970 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 280 1030 0 1 {name=l100 lab=mir}
C {lab_pin.sym} 240 1000 0 0 {name=l101 lab=mir}
C {lab_pin.sym} 280 1000 0 1 {name=l102 lab=vdd}
T {mirror: cmp falls when y1n lies above y1p} 200 1045 0 0 0.15 0.15 {}
C {devices/pfet.sym} 520 1000 0 0 {name=MMo model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 540 970 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 540 1030 0 1 {name=l104 lab=cmp}
C {lab_pin.sym} 500 1000 0 0 {name=l105 lab=mir}
C {lab_pin.sym} 540 1000 0 1 {name=l106 lab=vdd}
T {as MMd} 460 1045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 1000 0 0 {name=MZ2an model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 800 970 0 1 {name=l107 lab=x2a}
C {lab_pin.sym} 800 1030 0 1 {name=l108 lab=mir}
C {lab_pin.sym} 760 1000 0 0 {name=l109 lab=hold}
C {lab_pin.sym} 800 1000 0 1 {name=l110 lab=vss}
T {as Z1p: MCa is a diode during auto-zero} 720 1045 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 1000 0 0 {name=MZ2ap model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1060 970 0 1 {name=l111 lab=mir}
C {lab_pin.sym} 1060 1030 0 1 {name=l112 lab=x2a}
C {lab_pin.sym} 1020 1000 0 0 {name=l113 lab=hold_b}
C {lab_pin.sym} 1060 1000 0 1 {name=l114 lab=vdd}
T {as Z1p: MCa is a diode during auto-zero} 980 1045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 1000 0 0 {name=MZ2bn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1320 970 0 1 {name=l115 lab=x2b}
C {lab_pin.sym} 1320 1030 0 1 {name=l116 lab=cmp}
C {lab_pin.sym} 1280 1000 0 0 {name=l117 lab=hold}
C {lab_pin.sym} 1320 1000 0 1 {name=l118 lab=vss}
T {as Z1p: MCb carries the mirrored current during auto-zero} 1240 1045 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 1200 0 0 {name=MZ2bp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 1 {name=l119 lab=cmp}
C {lab_pin.sym} 20 1230 0 1 {name=l120 lab=x2b}
C {lab_pin.sym} -20 1200 0 0 {name=l121 lab=hold_b}
C {lab_pin.sym} 20 1200 0 1 {name=l122 lab=vdd}
T {as Z1p: MCb carries the mirrored current during auto-zero} -60 1245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 260 1200 0 0 {name=MR1p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 280 1170 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 280 1230 0 1 {name=l124 lab=nors}
C {lab_pin.sym} 240 1200 0 0 {name=l125 lab=cmp}
C {lab_pin.sym} 280 1200 0 1 {name=l126 lab=vdd}
T {NOR with az: dcc_high is low during auto-zero} 200 1245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 520 1200 0 0 {name=MR2p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 1170 0 1 {name=l127 lab=nors}
C {lab_pin.sym} 540 1230 0 1 {name=l128 lab=nor_o}
C {lab_pin.sym} 500 1200 0 0 {name=l129 lab=az}
C {lab_pin.sym} 540 1200 0 1 {name=l130 lab=vdd}
T {2 fins: the series pair as strong as the 1-fin NMOS} 460 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 1200 0 0 {name=MR1n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 800 1170 0 1 {name=l131 lab=nor_o}
C {lab_pin.sym} 800 1230 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 760 1200 0 0 {name=l133 lab=cmp}
C {lab_pin.sym} 800 1200 0 1 {name=l134 lab=vss}
C {devices/nfet.sym} 1040 1200 0 0 {name=MR2n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1060 1170 0 1 {name=l135 lab=nor_o}
C {lab_pin.sym} 1060 1230 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l137 lab=az}
C {lab_pin.sym} 1060 1200 0 1 {name=l138 lab=vss}
C {devices/pfet.sym} 1300 1200 0 0 {name=MO1p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1320 1170 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1320 1230 0 1 {name=l140 lab=out_b}
C {lab_pin.sym} 1280 1200 0 0 {name=l141 lab=nor_o}
C {lab_pin.sym} 1320 1200 0 1 {name=l142 lab=vdd}
T {two more inverters: gain, so dcc_high reaches the rails close to the threshold} 1240 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1400 0 0 {name=MO1n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1370 0 1 {name=l143 lab=out_b}
C {lab_pin.sym} 20 1430 0 1 {name=l144 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l145 lab=nor_o}
C {lab_pin.sym} 20 1400 0 1 {name=l146 lab=vss}
T {two more inverters: gain, so dcc_high reaches the rails close to the threshold} -60 1445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 260 1400 0 0 {name=MO2p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 280 1370 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 280 1430 0 1 {name=l148 lab=dcc_high}
C {lab_pin.sym} 240 1400 0 0 {name=l149 lab=out_b}
C {lab_pin.sym} 280 1400 0 1 {name=l150 lab=vdd}
T {2 fins drive the logic input and its wire} 200 1445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 520 1400 0 0 {name=MO2n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 1370 0 1 {name=l151 lab=dcc_high}
C {lab_pin.sym} 540 1430 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 500 1400 0 0 {name=l153 lab=out_b}
C {lab_pin.sym} 540 1400 0 1 {name=l154 lab=vss}
T {2 fins drive the logic input and its wire} 460 1445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 780 1400 0 0 {name=MT1p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 800 1370 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 800 1430 0 1 {name=l156 lab=hold_b}
C {lab_pin.sym} 760 1400 0 0 {name=l157 lab=az}
C {lab_pin.sym} 800 1400 0 1 {name=l158 lab=vdd}
T {the stage switches open first} 720 1445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1040 1400 0 0 {name=MT1n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1060 1370 0 1 {name=l159 lab=hold_b}
C {lab_pin.sym} 1060 1430 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 1020 1400 0 0 {name=l161 lab=az}
C {lab_pin.sym} 1060 1400 0 1 {name=l162 lab=vss}
T {the stage switches open first} 980 1445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1300 1400 0 0 {name=MT2p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1320 1370 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1320 1430 0 1 {name=l164 lab=hold}
C {lab_pin.sym} 1280 1400 0 0 {name=l165 lab=hold_b}
C {lab_pin.sym} 1320 1400 0 1 {name=l166 lab=vdd}
C {devices/nfet.sym} 0 1600 0 0 {name=MT2n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 1570 0 1 {name=l167 lab=hold}
C {lab_pin.sym} 20 1630 0 1 {name=l168 lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l169 lab=hold_b}
C {lab_pin.sym} 20 1600 0 1 {name=l170 lab=vss}
C {devices/pfet.sym} 260 1600 0 0 {name=MT3p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 280 1570 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 280 1630 0 1 {name=l172 lab=sel_b}
C {lab_pin.sym} 240 1600 0 0 {name=l173 lab=hold}
C {lab_pin.sym} 280 1600 0 1 {name=l174 lab=vdd}
T {two more stages: the input switches over only after the stage switches have opened} 200 1645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 520 1600 0 0 {name=MT3n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 540 1570 0 1 {name=l175 lab=sel_b}
C {lab_pin.sym} 540 1630 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 500 1600 0 0 {name=l177 lab=hold}
C {lab_pin.sym} 540 1600 0 1 {name=l178 lab=vss}
T {two more stages: the input switches over only after the stage switches have opened} 460 1645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 780 1600 0 0 {name=MT4p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 800 1570 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 800 1630 0 1 {name=l180 lab=sel}
C {lab_pin.sym} 760 1600 0 0 {name=l181 lab=sel_b}
C {lab_pin.sym} 800 1600 0 1 {name=l182 lab=vdd}
C {devices/nfet.sym} 1040 1600 0 0 {name=MT4n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1060 1570 0 1 {name=l183 lab=sel}
C {lab_pin.sym} 1060 1630 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 1020 1600 0 0 {name=l185 lab=sel_b}
C {lab_pin.sym} 1060 1600 0 1 {name=l186 lab=vss}
C {capa.sym} 0 1900 0 0 {name=Cw1 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 0 1870 0 1 {name=l187 lab=cinp}
C {lab_pin.sym} 0 1930 0 1 {name=l188 lab=vss}
C {capa.sym} 260 1900 0 0 {name=Cw2 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 260 1870 0 1 {name=l189 lab=cmp}
C {lab_pin.sym} 260 1930 0 1 {name=l190 lab=vss}
C {capa.sym} 520 1900 0 0 {name=Cw3 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 520 1870 0 1 {name=l191 lab=dcc_high}
C {lab_pin.sym} 520 1930 0 1 {name=l192 lab=vss}
C {capa.sym} 780 1900 0 0 {name=Cw4 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 780 1870 0 1 {name=l193 lab=fc1}
C {lab_pin.sym} 780 1930 0 1 {name=l194 lab=vss}
C {capa.sym} 1040 1900 0 0 {name=Cw5 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1040 1870 0 1 {name=l195 lab=fc2}
C {lab_pin.sym} 1040 1930 0 1 {name=l196 lab=vss}
C {capa.sym} 1300 1900 0 0 {name=Cw6 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1300 1870 0 1 {name=l197 lab=fr1}
C {lab_pin.sym} 1300 1930 0 1 {name=l198 lab=vss}
C {capa.sym} 0 2020 0 0 {name=Cw7 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 0 1990 0 1 {name=l199 lab=fr2}
C {lab_pin.sym} 0 2050 0 1 {name=l200 lab=vss}
C {capa.sym} 260 2020 0 0 {name=Cw8 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 260 1990 0 1 {name=l201 lab=hold}
C {lab_pin.sym} 260 2050 0 1 {name=l202 lab=vss}
C {capa.sym} 520 2020 0 0 {name=Cw9 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 520 1990 0 1 {name=l203 lab=hold_b}
C {lab_pin.sym} 520 2050 0 1 {name=l204 lab=vss}
C {capa.sym} 780 2020 0 0 {name=Cw10 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 780 1990 0 1 {name=l205 lab=mir}
C {lab_pin.sym} 780 2050 0 1 {name=l206 lab=vss}
C {capa.sym} 1040 2020 0 0 {name=Cw11 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1040 1990 0 1 {name=l207 lab=nor_o}
C {lab_pin.sym} 1040 2050 0 1 {name=l208 lab=vss}
C {capa.sym} 1300 2020 0 0 {name=Cw12 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1300 1990 0 1 {name=l209 lab=nors}
C {lab_pin.sym} 1300 2050 0 1 {name=l210 lab=vss}
C {capa.sym} 0 2140 0 0 {name=Cw13 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 0 2110 0 1 {name=l211 lab=out_b}
C {lab_pin.sym} 0 2170 0 1 {name=l212 lab=vss}
C {capa.sym} 260 2140 0 0 {name=Cw14 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 260 2110 0 1 {name=l213 lab=sel}
C {lab_pin.sym} 260 2170 0 1 {name=l214 lab=vss}
C {capa.sym} 520 2140 0 0 {name=Cw15 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 520 2110 0 1 {name=l215 lab=sel_b}
C {lab_pin.sym} 520 2170 0 1 {name=l216 lab=vss}
C {capa.sym} 780 2140 0 0 {name=Cw16 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 780 2110 0 1 {name=l217 lab=x1n}
C {lab_pin.sym} 780 2170 0 1 {name=l218 lab=vss}
C {capa.sym} 1040 2140 0 0 {name=Cw17 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1040 2110 0 1 {name=l219 lab=x1p}
C {lab_pin.sym} 1040 2170 0 1 {name=l220 lab=vss}
C {capa.sym} 1300 2140 0 0 {name=Cw18 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1300 2110 0 1 {name=l221 lab=x2a}
C {lab_pin.sym} 1300 2170 0 1 {name=l222 lab=vss}
C {capa.sym} 0 2260 0 0 {name=Cw19 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 0 2230 0 1 {name=l223 lab=x2b}
C {lab_pin.sym} 0 2290 0 1 {name=l224 lab=vss}
C {capa.sym} 260 2260 0 0 {name=Cw20 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 260 2230 0 1 {name=l225 lab=y1n}
C {lab_pin.sym} 260 2290 0 1 {name=l226 lab=vss}
C {capa.sym} 520 2260 0 0 {name=Cw21 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 520 2230 0 1 {name=l227 lab=y1p}
C {lab_pin.sym} 520 2290 0 1 {name=l228 lab=vss}
