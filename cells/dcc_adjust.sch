v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Duty-cycle adjuster} -1000 -1000 0 0 0.4 0.4 {}
T {Every slice is a NOR or a NAND gate of ring4 and ring1, and all slices drive mix. NOR(ring4, ring1) is a 30 % clock and NAND(ring4, ring1) a 70 % clock,} -1000 -940 0 0 0.2 0.2 {}
T {both centred on ring5's high phase, whose edges lie T/5 apart. The ring nodes' own edges, whose slew scales with the period, set where mix crosses,} -1000 -910 0 0 0.2 0.2 {}
T {so each code moves the duty by a share of the period at any frequency. Bit k adds 2^k units to the NAND side when set and to the NOR side when clear.} -1000 -880 0 0 0.2 0.2 {}
T {Fixed NOR slice: 25 units} -460 -780 0 0 0.2 0.2 {}
C {devices/pfet.sym} -400 -700 0 0 {name=MPEFA model=pmos_rvt l=20n nfin=25}
C {lab_pin.sym} -380 -730 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -380 -670 0 1 {name=l2 lab=paFA}
C {lab_pin.sym} -420 -700 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -380 -700 0 1 {name=l4 lab=vdd}
T {25 fins, enables always on: NAND weight 0.32 at code 0} -460 -660 0 0 0.2 0.2 {}
C {devices/pfet.sym} -400 -550 0 0 {name=MPXFA model=pmos_rvt l=20n nfin=25}
C {lab_pin.sym} -380 -580 0 1 {name=l5 lab=paFA}
C {lab_pin.sym} -380 -520 0 1 {name=l6 lab=pbFA}
C {lab_pin.sym} -420 -550 0 0 {name=l7 lab=ring4}
C {lab_pin.sym} -380 -550 0 1 {name=l8 lab=vdd}
C {devices/pfet.sym} -400 -400 0 0 {name=MPYFA model=pmos_rvt l=20n nfin=25}
C {lab_pin.sym} -380 -430 0 1 {name=l9 lab=pbFA}
C {lab_pin.sym} -380 -370 0 1 {name=l10 lab=mix}
C {lab_pin.sym} -420 -400 0 0 {name=l11 lab=ring1}
C {lab_pin.sym} -380 -400 0 1 {name=l12 lab=vdd}
C {devices/nfet.sym} -400 -250 0 0 {name=MNXFA model=nmos_rvt l=20n nfin=25}
C {lab_pin.sym} -380 -280 0 1 {name=l13 lab=mix}
C {lab_pin.sym} -380 -220 0 1 {name=l14 lab=naFA}
C {lab_pin.sym} -420 -250 0 0 {name=l15 lab=ring4}
C {lab_pin.sym} -380 -250 0 1 {name=l16 lab=vss}
C {devices/nfet.sym} -250 -250 0 0 {name=MNYFA model=nmos_rvt l=20n nfin=25}
C {lab_pin.sym} -230 -280 0 1 {name=l17 lab=mix}
C {lab_pin.sym} -230 -220 0 1 {name=l18 lab=naFA}
C {lab_pin.sym} -270 -250 0 0 {name=l19 lab=ring1}
C {lab_pin.sym} -230 -250 0 1 {name=l20 lab=vss}
C {devices/nfet.sym} -400 -100 0 0 {name=MNEFA model=nmos_rvt l=20n nfin=25}
C {lab_pin.sym} -380 -130 0 1 {name=l21 lab=naFA}
C {lab_pin.sym} -380 -70 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -420 -100 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -380 -100 0 1 {name=l24 lab=vss}
T {Fixed NAND slice: 42 units} -60 -780 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 -700 0 0 {name=MPEFB model=pmos_rvt l=20n nfin=42}
C {lab_pin.sym} 20 -730 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 -670 0 1 {name=l26 lab=paFB}
C {lab_pin.sym} -20 -700 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 -700 0 1 {name=l28 lab=vdd}
T {42 fins: NAND weight 0.81 at code 63} -60 -660 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 -550 0 0 {name=MPXFB model=pmos_rvt l=20n nfin=42}
C {lab_pin.sym} 20 -580 0 1 {name=l29 lab=paFB}
C {lab_pin.sym} 20 -520 0 1 {name=l30 lab=mix}
C {lab_pin.sym} -20 -550 0 0 {name=l31 lab=ring4}
C {lab_pin.sym} 20 -550 0 1 {name=l32 lab=vdd}
C {devices/pfet.sym} 150 -550 0 0 {name=MPYFB model=pmos_rvt l=20n nfin=42}
C {lab_pin.sym} 170 -580 0 1 {name=l33 lab=paFB}
C {lab_pin.sym} 170 -520 0 1 {name=l34 lab=mix}
C {lab_pin.sym} 130 -550 0 0 {name=l35 lab=ring1}
C {lab_pin.sym} 170 -550 0 1 {name=l36 lab=vdd}
C {devices/nfet.sym} 0 -400 0 0 {name=MNXFB model=nmos_rvt l=20n nfin=42}
C {lab_pin.sym} 20 -430 0 1 {name=l37 lab=mix}
C {lab_pin.sym} 20 -370 0 1 {name=l38 lab=nbFB}
C {lab_pin.sym} -20 -400 0 0 {name=l39 lab=ring4}
C {lab_pin.sym} 20 -400 0 1 {name=l40 lab=vss}
C {devices/nfet.sym} 0 -250 0 0 {name=MNYFB model=nmos_rvt l=20n nfin=42}
C {lab_pin.sym} 20 -280 0 1 {name=l41 lab=nbFB}
C {lab_pin.sym} 20 -220 0 1 {name=l42 lab=naFB}
C {lab_pin.sym} -20 -250 0 0 {name=l43 lab=ring1}
C {lab_pin.sym} 20 -250 0 1 {name=l44 lab=vss}
C {devices/nfet.sym} 0 -100 0 0 {name=MNEFB model=nmos_rvt l=20n nfin=42}
C {lab_pin.sym} 20 -130 0 1 {name=l45 lab=naFB}
C {lab_pin.sym} 20 -70 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l48 lab=vss}
T {Bit 0: 1 units} 340 -780 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 -700 0 0 {name=MPEA0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 -730 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 420 -670 0 1 {name=l50 lab=paA0}
C {lab_pin.sym} 380 -700 0 0 {name=l51 lab=duty0}
C {lab_pin.sym} 420 -700 0 1 {name=l52 lab=vdd}
T {1 fins: on while duty0 is low} 340 -660 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 -550 0 0 {name=MPXA0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 -580 0 1 {name=l53 lab=paA0}
C {lab_pin.sym} 420 -520 0 1 {name=l54 lab=pbA0}
C {lab_pin.sym} 380 -550 0 0 {name=l55 lab=ring4}
C {lab_pin.sym} 420 -550 0 1 {name=l56 lab=vdd}
C {devices/pfet.sym} 400 -400 0 0 {name=MPYA0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 -430 0 1 {name=l57 lab=pbA0}
C {lab_pin.sym} 420 -370 0 1 {name=l58 lab=mix}
C {lab_pin.sym} 380 -400 0 0 {name=l59 lab=ring1}
C {lab_pin.sym} 420 -400 0 1 {name=l60 lab=vdd}
C {devices/nfet.sym} 400 -250 0 0 {name=MNXA0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 -280 0 1 {name=l61 lab=mix}
C {lab_pin.sym} 420 -220 0 1 {name=l62 lab=naA0}
C {lab_pin.sym} 380 -250 0 0 {name=l63 lab=ring4}
C {lab_pin.sym} 420 -250 0 1 {name=l64 lab=vss}
C {devices/nfet.sym} 550 -250 0 0 {name=MNYA0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 570 -280 0 1 {name=l65 lab=mix}
C {lab_pin.sym} 570 -220 0 1 {name=l66 lab=naA0}
C {lab_pin.sym} 530 -250 0 0 {name=l67 lab=ring1}
C {lab_pin.sym} 570 -250 0 1 {name=l68 lab=vss}
C {devices/nfet.sym} 400 -100 0 0 {name=MNEA0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 -130 0 1 {name=l69 lab=naA0}
C {lab_pin.sym} 420 -70 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 380 -100 0 0 {name=l71 lab=duty0_n}
C {lab_pin.sym} 420 -100 0 1 {name=l72 lab=vss}
C {devices/pfet.sym} 750 -700 0 0 {name=MPEB0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 770 -730 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 770 -670 0 1 {name=l74 lab=paB0}
C {lab_pin.sym} 730 -700 0 0 {name=l75 lab=duty0_n}
C {lab_pin.sym} 770 -700 0 1 {name=l76 lab=vdd}
T {1 fins: on while duty0 is high} 690 -660 0 0 0.2 0.2 {}
C {devices/pfet.sym} 750 -550 0 0 {name=MPXB0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 770 -580 0 1 {name=l77 lab=paB0}
C {lab_pin.sym} 770 -520 0 1 {name=l78 lab=mix}
C {lab_pin.sym} 730 -550 0 0 {name=l79 lab=ring4}
C {lab_pin.sym} 770 -550 0 1 {name=l80 lab=vdd}
C {devices/pfet.sym} 900 -550 0 0 {name=MPYB0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 -580 0 1 {name=l81 lab=paB0}
C {lab_pin.sym} 920 -520 0 1 {name=l82 lab=mix}
C {lab_pin.sym} 880 -550 0 0 {name=l83 lab=ring1}
C {lab_pin.sym} 920 -550 0 1 {name=l84 lab=vdd}
C {devices/nfet.sym} 750 -400 0 0 {name=MNXB0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 770 -430 0 1 {name=l85 lab=mix}
C {lab_pin.sym} 770 -370 0 1 {name=l86 lab=nbB0}
C {lab_pin.sym} 730 -400 0 0 {name=l87 lab=ring4}
C {lab_pin.sym} 770 -400 0 1 {name=l88 lab=vss}
C {devices/nfet.sym} 750 -250 0 0 {name=MNYB0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 770 -280 0 1 {name=l89 lab=nbB0}
C {lab_pin.sym} 770 -220 0 1 {name=l90 lab=naB0}
C {lab_pin.sym} 730 -250 0 0 {name=l91 lab=ring1}
C {lab_pin.sym} 770 -250 0 1 {name=l92 lab=vss}
C {devices/nfet.sym} 750 -100 0 0 {name=MNEB0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 770 -130 0 1 {name=l93 lab=naB0}
C {lab_pin.sym} 770 -70 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 730 -100 0 0 {name=l95 lab=duty0}
C {lab_pin.sym} 770 -100 0 1 {name=l96 lab=vss}
C {devices/pfet.sym} 400 150 0 0 {name=MPC0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 120 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 420 180 0 1 {name=l98 lab=duty0_n}
C {lab_pin.sym} 380 150 0 0 {name=l99 lab=duty0}
C {lab_pin.sym} 420 150 0 1 {name=l100 lab=vdd}
T {1 fins: a static line, it only has to settle between codes} 340 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 300 0 0 {name=MNC0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 270 0 1 {name=l101 lab=duty0_n}
C {lab_pin.sym} 420 330 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l103 lab=duty0}
C {lab_pin.sym} 420 300 0 1 {name=l104 lab=vss}
T {Bit 1: 2 units} 1040 -780 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1100 -700 0 0 {name=MPEA1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1120 -730 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1120 -670 0 1 {name=l106 lab=paA1}
C {lab_pin.sym} 1080 -700 0 0 {name=l107 lab=duty1}
C {lab_pin.sym} 1120 -700 0 1 {name=l108 lab=vdd}
T {2 fins: on while duty1 is low} 1040 -660 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1100 -550 0 0 {name=MPXA1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1120 -580 0 1 {name=l109 lab=paA1}
C {lab_pin.sym} 1120 -520 0 1 {name=l110 lab=pbA1}
C {lab_pin.sym} 1080 -550 0 0 {name=l111 lab=ring4}
C {lab_pin.sym} 1120 -550 0 1 {name=l112 lab=vdd}
C {devices/pfet.sym} 1100 -400 0 0 {name=MPYA1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1120 -430 0 1 {name=l113 lab=pbA1}
C {lab_pin.sym} 1120 -370 0 1 {name=l114 lab=mix}
C {lab_pin.sym} 1080 -400 0 0 {name=l115 lab=ring1}
C {lab_pin.sym} 1120 -400 0 1 {name=l116 lab=vdd}
C {devices/nfet.sym} 1100 -250 0 0 {name=MNXA1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1120 -280 0 1 {name=l117 lab=mix}
C {lab_pin.sym} 1120 -220 0 1 {name=l118 lab=naA1}
C {lab_pin.sym} 1080 -250 0 0 {name=l119 lab=ring4}
C {lab_pin.sym} 1120 -250 0 1 {name=l120 lab=vss}
C {devices/nfet.sym} 1250 -250 0 0 {name=MNYA1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1270 -280 0 1 {name=l121 lab=mix}
C {lab_pin.sym} 1270 -220 0 1 {name=l122 lab=naA1}
C {lab_pin.sym} 1230 -250 0 0 {name=l123 lab=ring1}
C {lab_pin.sym} 1270 -250 0 1 {name=l124 lab=vss}
C {devices/nfet.sym} 1100 -100 0 0 {name=MNEA1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1120 -130 0 1 {name=l125 lab=naA1}
C {lab_pin.sym} 1120 -70 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1080 -100 0 0 {name=l127 lab=duty1_n}
C {lab_pin.sym} 1120 -100 0 1 {name=l128 lab=vss}
C {devices/pfet.sym} 1450 -700 0 0 {name=MPEB1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1470 -730 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1470 -670 0 1 {name=l130 lab=paB1}
C {lab_pin.sym} 1430 -700 0 0 {name=l131 lab=duty1_n}
C {lab_pin.sym} 1470 -700 0 1 {name=l132 lab=vdd}
T {2 fins: on while duty1 is high} 1390 -660 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1450 -550 0 0 {name=MPXB1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1470 -580 0 1 {name=l133 lab=paB1}
C {lab_pin.sym} 1470 -520 0 1 {name=l134 lab=mix}
C {lab_pin.sym} 1430 -550 0 0 {name=l135 lab=ring4}
C {lab_pin.sym} 1470 -550 0 1 {name=l136 lab=vdd}
C {devices/pfet.sym} 1600 -550 0 0 {name=MPYB1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 -580 0 1 {name=l137 lab=paB1}
C {lab_pin.sym} 1620 -520 0 1 {name=l138 lab=mix}
C {lab_pin.sym} 1580 -550 0 0 {name=l139 lab=ring1}
C {lab_pin.sym} 1620 -550 0 1 {name=l140 lab=vdd}
C {devices/nfet.sym} 1450 -400 0 0 {name=MNXB1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1470 -430 0 1 {name=l141 lab=mix}
C {lab_pin.sym} 1470 -370 0 1 {name=l142 lab=nbB1}
C {lab_pin.sym} 1430 -400 0 0 {name=l143 lab=ring4}
C {lab_pin.sym} 1470 -400 0 1 {name=l144 lab=vss}
C {devices/nfet.sym} 1450 -250 0 0 {name=MNYB1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1470 -280 0 1 {name=l145 lab=nbB1}
C {lab_pin.sym} 1470 -220 0 1 {name=l146 lab=naB1}
C {lab_pin.sym} 1430 -250 0 0 {name=l147 lab=ring1}
C {lab_pin.sym} 1470 -250 0 1 {name=l148 lab=vss}
C {devices/nfet.sym} 1450 -100 0 0 {name=MNEB1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1470 -130 0 1 {name=l149 lab=naB1}
C {lab_pin.sym} 1470 -70 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 1430 -100 0 0 {name=l151 lab=duty1}
C {lab_pin.sym} 1470 -100 0 1 {name=l152 lab=vss}
C {devices/pfet.sym} 1100 150 0 0 {name=MPC1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1120 120 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1120 180 0 1 {name=l154 lab=duty1_n}
C {lab_pin.sym} 1080 150 0 0 {name=l155 lab=duty1}
C {lab_pin.sym} 1120 150 0 1 {name=l156 lab=vdd}
T {1 fins: a static line, it only has to settle between codes} 1040 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1100 300 0 0 {name=MNC1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1120 270 0 1 {name=l157 lab=duty1_n}
C {lab_pin.sym} 1120 330 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1080 300 0 0 {name=l159 lab=duty1}
C {lab_pin.sym} 1120 300 0 1 {name=l160 lab=vss}
T {Bit 2: 4 units} 1740 -780 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1800 -700 0 0 {name=MPEA2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1820 -730 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1820 -670 0 1 {name=l162 lab=paA2}
C {lab_pin.sym} 1780 -700 0 0 {name=l163 lab=duty2}
C {lab_pin.sym} 1820 -700 0 1 {name=l164 lab=vdd}
T {4 fins: on while duty2 is low} 1740 -660 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1800 -550 0 0 {name=MPXA2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1820 -580 0 1 {name=l165 lab=paA2}
C {lab_pin.sym} 1820 -520 0 1 {name=l166 lab=pbA2}
C {lab_pin.sym} 1780 -550 0 0 {name=l167 lab=ring4}
C {lab_pin.sym} 1820 -550 0 1 {name=l168 lab=vdd}
C {devices/pfet.sym} 1800 -400 0 0 {name=MPYA2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1820 -430 0 1 {name=l169 lab=pbA2}
C {lab_pin.sym} 1820 -370 0 1 {name=l170 lab=mix}
C {lab_pin.sym} 1780 -400 0 0 {name=l171 lab=ring1}
C {lab_pin.sym} 1820 -400 0 1 {name=l172 lab=vdd}
C {devices/nfet.sym} 1800 -250 0 0 {name=MNXA2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1820 -280 0 1 {name=l173 lab=mix}
C {lab_pin.sym} 1820 -220 0 1 {name=l174 lab=naA2}
C {lab_pin.sym} 1780 -250 0 0 {name=l175 lab=ring4}
C {lab_pin.sym} 1820 -250 0 1 {name=l176 lab=vss}
C {devices/nfet.sym} 1950 -250 0 0 {name=MNYA2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1970 -280 0 1 {name=l177 lab=mix}
C {lab_pin.sym} 1970 -220 0 1 {name=l178 lab=naA2}
C {lab_pin.sym} 1930 -250 0 0 {name=l179 lab=ring1}
C {lab_pin.sym} 1970 -250 0 1 {name=l180 lab=vss}
C {devices/nfet.sym} 1800 -100 0 0 {name=MNEA2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1820 -130 0 1 {name=l181 lab=naA2}
C {lab_pin.sym} 1820 -70 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1780 -100 0 0 {name=l183 lab=duty2_n}
C {lab_pin.sym} 1820 -100 0 1 {name=l184 lab=vss}
C {devices/pfet.sym} 2150 -700 0 0 {name=MPEB2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2170 -730 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 2170 -670 0 1 {name=l186 lab=paB2}
C {lab_pin.sym} 2130 -700 0 0 {name=l187 lab=duty2_n}
C {lab_pin.sym} 2170 -700 0 1 {name=l188 lab=vdd}
T {4 fins: on while duty2 is high} 2090 -660 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2150 -550 0 0 {name=MPXB2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2170 -580 0 1 {name=l189 lab=paB2}
C {lab_pin.sym} 2170 -520 0 1 {name=l190 lab=mix}
C {lab_pin.sym} 2130 -550 0 0 {name=l191 lab=ring4}
C {lab_pin.sym} 2170 -550 0 1 {name=l192 lab=vdd}
C {devices/pfet.sym} 2300 -550 0 0 {name=MPYB2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2320 -580 0 1 {name=l193 lab=paB2}
C {lab_pin.sym} 2320 -520 0 1 {name=l194 lab=mix}
C {lab_pin.sym} 2280 -550 0 0 {name=l195 lab=ring1}
C {lab_pin.sym} 2320 -550 0 1 {name=l196 lab=vdd}
C {devices/nfet.sym} 2150 -400 0 0 {name=MNXB2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2170 -430 0 1 {name=l197 lab=mix}
C {lab_pin.sym} 2170 -370 0 1 {name=l198 lab=nbB2}
C {lab_pin.sym} 2130 -400 0 0 {name=l199 lab=ring4}
C {lab_pin.sym} 2170 -400 0 1 {name=l200 lab=vss}
C {devices/nfet.sym} 2150 -250 0 0 {name=MNYB2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2170 -280 0 1 {name=l201 lab=nbB2}
C {lab_pin.sym} 2170 -220 0 1 {name=l202 lab=naB2}
C {lab_pin.sym} 2130 -250 0 0 {name=l203 lab=ring1}
C {lab_pin.sym} 2170 -250 0 1 {name=l204 lab=vss}
C {devices/nfet.sym} 2150 -100 0 0 {name=MNEB2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2170 -130 0 1 {name=l205 lab=naB2}
C {lab_pin.sym} 2170 -70 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 2130 -100 0 0 {name=l207 lab=duty2}
C {lab_pin.sym} 2170 -100 0 1 {name=l208 lab=vss}
C {devices/pfet.sym} 1800 150 0 0 {name=MPC2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 120 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1820 180 0 1 {name=l210 lab=duty2_n}
C {lab_pin.sym} 1780 150 0 0 {name=l211 lab=duty2}
C {lab_pin.sym} 1820 150 0 1 {name=l212 lab=vdd}
T {1 fins: a static line, it only has to settle between codes} 1740 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1800 300 0 0 {name=MNC2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 270 0 1 {name=l213 lab=duty2_n}
C {lab_pin.sym} 1820 330 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 1780 300 0 0 {name=l215 lab=duty2}
C {lab_pin.sym} 1820 300 0 1 {name=l216 lab=vss}
T {Bit 3: 8 units} 2440 -780 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2500 -700 0 0 {name=MPEA3 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2520 -730 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 2520 -670 0 1 {name=l218 lab=paA3}
C {lab_pin.sym} 2480 -700 0 0 {name=l219 lab=duty3}
C {lab_pin.sym} 2520 -700 0 1 {name=l220 lab=vdd}
T {8 fins: on while duty3 is low} 2440 -660 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2500 -550 0 0 {name=MPXA3 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2520 -580 0 1 {name=l221 lab=paA3}
C {lab_pin.sym} 2520 -520 0 1 {name=l222 lab=pbA3}
C {lab_pin.sym} 2480 -550 0 0 {name=l223 lab=ring4}
C {lab_pin.sym} 2520 -550 0 1 {name=l224 lab=vdd}
C {devices/pfet.sym} 2500 -400 0 0 {name=MPYA3 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2520 -430 0 1 {name=l225 lab=pbA3}
C {lab_pin.sym} 2520 -370 0 1 {name=l226 lab=mix}
C {lab_pin.sym} 2480 -400 0 0 {name=l227 lab=ring1}
C {lab_pin.sym} 2520 -400 0 1 {name=l228 lab=vdd}
C {devices/nfet.sym} 2500 -250 0 0 {name=MNXA3 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2520 -280 0 1 {name=l229 lab=mix}
C {lab_pin.sym} 2520 -220 0 1 {name=l230 lab=naA3}
C {lab_pin.sym} 2480 -250 0 0 {name=l231 lab=ring4}
C {lab_pin.sym} 2520 -250 0 1 {name=l232 lab=vss}
C {devices/nfet.sym} 2650 -250 0 0 {name=MNYA3 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2670 -280 0 1 {name=l233 lab=mix}
C {lab_pin.sym} 2670 -220 0 1 {name=l234 lab=naA3}
C {lab_pin.sym} 2630 -250 0 0 {name=l235 lab=ring1}
C {lab_pin.sym} 2670 -250 0 1 {name=l236 lab=vss}
C {devices/nfet.sym} 2500 -100 0 0 {name=MNEA3 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2520 -130 0 1 {name=l237 lab=naA3}
C {lab_pin.sym} 2520 -70 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 2480 -100 0 0 {name=l239 lab=duty3_n}
C {lab_pin.sym} 2520 -100 0 1 {name=l240 lab=vss}
C {devices/pfet.sym} 2850 -700 0 0 {name=MPEB3 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2870 -730 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 2870 -670 0 1 {name=l242 lab=paB3}
C {lab_pin.sym} 2830 -700 0 0 {name=l243 lab=duty3_n}
C {lab_pin.sym} 2870 -700 0 1 {name=l244 lab=vdd}
T {8 fins: on while duty3 is high} 2790 -660 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2850 -550 0 0 {name=MPXB3 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2870 -580 0 1 {name=l245 lab=paB3}
C {lab_pin.sym} 2870 -520 0 1 {name=l246 lab=mix}
C {lab_pin.sym} 2830 -550 0 0 {name=l247 lab=ring4}
C {lab_pin.sym} 2870 -550 0 1 {name=l248 lab=vdd}
C {devices/pfet.sym} 3000 -550 0 0 {name=MPYB3 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 3020 -580 0 1 {name=l249 lab=paB3}
C {lab_pin.sym} 3020 -520 0 1 {name=l250 lab=mix}
C {lab_pin.sym} 2980 -550 0 0 {name=l251 lab=ring1}
C {lab_pin.sym} 3020 -550 0 1 {name=l252 lab=vdd}
C {devices/nfet.sym} 2850 -400 0 0 {name=MNXB3 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2870 -430 0 1 {name=l253 lab=mix}
C {lab_pin.sym} 2870 -370 0 1 {name=l254 lab=nbB3}
C {lab_pin.sym} 2830 -400 0 0 {name=l255 lab=ring4}
C {lab_pin.sym} 2870 -400 0 1 {name=l256 lab=vss}
C {devices/nfet.sym} 2850 -250 0 0 {name=MNYB3 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2870 -280 0 1 {name=l257 lab=nbB3}
C {lab_pin.sym} 2870 -220 0 1 {name=l258 lab=naB3}
C {lab_pin.sym} 2830 -250 0 0 {name=l259 lab=ring1}
C {lab_pin.sym} 2870 -250 0 1 {name=l260 lab=vss}
C {devices/nfet.sym} 2850 -100 0 0 {name=MNEB3 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2870 -130 0 1 {name=l261 lab=naB3}
C {lab_pin.sym} 2870 -70 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 2830 -100 0 0 {name=l263 lab=duty3}
C {lab_pin.sym} 2870 -100 0 1 {name=l264 lab=vss}
C {devices/pfet.sym} 2500 150 0 0 {name=MPC3 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2520 120 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 2520 180 0 1 {name=l266 lab=duty3_n}
C {lab_pin.sym} 2480 150 0 0 {name=l267 lab=duty3}
C {lab_pin.sym} 2520 150 0 1 {name=l268 lab=vdd}
T {2 fins: a static line, it only has to settle between codes} 2440 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2500 300 0 0 {name=MNC3 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2520 270 0 1 {name=l269 lab=duty3_n}
C {lab_pin.sym} 2520 330 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 2480 300 0 0 {name=l271 lab=duty3}
C {lab_pin.sym} 2520 300 0 1 {name=l272 lab=vss}
T {Bit 4: 16 units} 3140 -780 0 0 0.2 0.2 {}
C {devices/pfet.sym} 3200 -700 0 0 {name=MPEA4 model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 3220 -730 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 3220 -670 0 1 {name=l274 lab=paA4}
C {lab_pin.sym} 3180 -700 0 0 {name=l275 lab=duty4}
C {lab_pin.sym} 3220 -700 0 1 {name=l276 lab=vdd}
T {16 fins: on while duty4 is low} 3140 -660 0 0 0.2 0.2 {}
C {devices/pfet.sym} 3200 -550 0 0 {name=MPXA4 model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 3220 -580 0 1 {name=l277 lab=paA4}
C {lab_pin.sym} 3220 -520 0 1 {name=l278 lab=pbA4}
C {lab_pin.sym} 3180 -550 0 0 {name=l279 lab=ring4}
C {lab_pin.sym} 3220 -550 0 1 {name=l280 lab=vdd}
C {devices/pfet.sym} 3200 -400 0 0 {name=MPYA4 model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 3220 -430 0 1 {name=l281 lab=pbA4}
C {lab_pin.sym} 3220 -370 0 1 {name=l282 lab=mix}
C {lab_pin.sym} 3180 -400 0 0 {name=l283 lab=ring1}
C {lab_pin.sym} 3220 -400 0 1 {name=l284 lab=vdd}
C {devices/nfet.sym} 3200 -250 0 0 {name=MNXA4 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 3220 -280 0 1 {name=l285 lab=mix}
C {lab_pin.sym} 3220 -220 0 1 {name=l286 lab=naA4}
C {lab_pin.sym} 3180 -250 0 0 {name=l287 lab=ring4}
C {lab_pin.sym} 3220 -250 0 1 {name=l288 lab=vss}
C {devices/nfet.sym} 3350 -250 0 0 {name=MNYA4 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 3370 -280 0 1 {name=l289 lab=mix}
C {lab_pin.sym} 3370 -220 0 1 {name=l290 lab=naA4}
C {lab_pin.sym} 3330 -250 0 0 {name=l291 lab=ring1}
C {lab_pin.sym} 3370 -250 0 1 {name=l292 lab=vss}
C {devices/nfet.sym} 3200 -100 0 0 {name=MNEA4 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 3220 -130 0 1 {name=l293 lab=naA4}
C {lab_pin.sym} 3220 -70 0 1 {name=l294 lab=vss}
C {lab_pin.sym} 3180 -100 0 0 {name=l295 lab=duty4_n}
C {lab_pin.sym} 3220 -100 0 1 {name=l296 lab=vss}
C {devices/pfet.sym} 3550 -700 0 0 {name=MPEB4 model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 3570 -730 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 3570 -670 0 1 {name=l298 lab=paB4}
C {lab_pin.sym} 3530 -700 0 0 {name=l299 lab=duty4_n}
C {lab_pin.sym} 3570 -700 0 1 {name=l300 lab=vdd}
T {16 fins: on while duty4 is high} 3490 -660 0 0 0.2 0.2 {}
C {devices/pfet.sym} 3550 -550 0 0 {name=MPXB4 model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 3570 -580 0 1 {name=l301 lab=paB4}
C {lab_pin.sym} 3570 -520 0 1 {name=l302 lab=mix}
C {lab_pin.sym} 3530 -550 0 0 {name=l303 lab=ring4}
C {lab_pin.sym} 3570 -550 0 1 {name=l304 lab=vdd}
C {devices/pfet.sym} 3700 -550 0 0 {name=MPYB4 model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 3720 -580 0 1 {name=l305 lab=paB4}
C {lab_pin.sym} 3720 -520 0 1 {name=l306 lab=mix}
C {lab_pin.sym} 3680 -550 0 0 {name=l307 lab=ring1}
C {lab_pin.sym} 3720 -550 0 1 {name=l308 lab=vdd}
C {devices/nfet.sym} 3550 -400 0 0 {name=MNXB4 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 3570 -430 0 1 {name=l309 lab=mix}
C {lab_pin.sym} 3570 -370 0 1 {name=l310 lab=nbB4}
C {lab_pin.sym} 3530 -400 0 0 {name=l311 lab=ring4}
C {lab_pin.sym} 3570 -400 0 1 {name=l312 lab=vss}
C {devices/nfet.sym} 3550 -250 0 0 {name=MNYB4 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 3570 -280 0 1 {name=l313 lab=nbB4}
C {lab_pin.sym} 3570 -220 0 1 {name=l314 lab=naB4}
C {lab_pin.sym} 3530 -250 0 0 {name=l315 lab=ring1}
C {lab_pin.sym} 3570 -250 0 1 {name=l316 lab=vss}
C {devices/nfet.sym} 3550 -100 0 0 {name=MNEB4 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 3570 -130 0 1 {name=l317 lab=naB4}
C {lab_pin.sym} 3570 -70 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 3530 -100 0 0 {name=l319 lab=duty4}
C {lab_pin.sym} 3570 -100 0 1 {name=l320 lab=vss}
C {devices/pfet.sym} 3200 150 0 0 {name=MPC4 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 3220 120 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 3220 180 0 1 {name=l322 lab=duty4_n}
C {lab_pin.sym} 3180 150 0 0 {name=l323 lab=duty4}
C {lab_pin.sym} 3220 150 0 1 {name=l324 lab=vdd}
T {4 fins: a static line, it only has to settle between codes} 3140 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3200 300 0 0 {name=MNC4 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 3220 270 0 1 {name=l325 lab=duty4_n}
C {lab_pin.sym} 3220 330 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 3180 300 0 0 {name=l327 lab=duty4}
C {lab_pin.sym} 3220 300 0 1 {name=l328 lab=vss}
T {Bit 5: 32 units} 3840 -780 0 0 0.2 0.2 {}
C {devices/pfet.sym} 3900 -700 0 0 {name=MPEA5 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 3920 -730 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 3920 -670 0 1 {name=l330 lab=paA5}
C {lab_pin.sym} 3880 -700 0 0 {name=l331 lab=duty5}
C {lab_pin.sym} 3920 -700 0 1 {name=l332 lab=vdd}
T {32 fins: on while duty5 is low} 3840 -660 0 0 0.2 0.2 {}
C {devices/pfet.sym} 3900 -550 0 0 {name=MPXA5 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 3920 -580 0 1 {name=l333 lab=paA5}
C {lab_pin.sym} 3920 -520 0 1 {name=l334 lab=pbA5}
C {lab_pin.sym} 3880 -550 0 0 {name=l335 lab=ring4}
C {lab_pin.sym} 3920 -550 0 1 {name=l336 lab=vdd}
C {devices/pfet.sym} 3900 -400 0 0 {name=MPYA5 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 3920 -430 0 1 {name=l337 lab=pbA5}
C {lab_pin.sym} 3920 -370 0 1 {name=l338 lab=mix}
C {lab_pin.sym} 3880 -400 0 0 {name=l339 lab=ring1}
C {lab_pin.sym} 3920 -400 0 1 {name=l340 lab=vdd}
C {devices/nfet.sym} 3900 -250 0 0 {name=MNXA5 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 3920 -280 0 1 {name=l341 lab=mix}
C {lab_pin.sym} 3920 -220 0 1 {name=l342 lab=naA5}
C {lab_pin.sym} 3880 -250 0 0 {name=l343 lab=ring4}
C {lab_pin.sym} 3920 -250 0 1 {name=l344 lab=vss}
C {devices/nfet.sym} 4050 -250 0 0 {name=MNYA5 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 4070 -280 0 1 {name=l345 lab=mix}
C {lab_pin.sym} 4070 -220 0 1 {name=l346 lab=naA5}
C {lab_pin.sym} 4030 -250 0 0 {name=l347 lab=ring1}
C {lab_pin.sym} 4070 -250 0 1 {name=l348 lab=vss}
C {devices/nfet.sym} 3900 -100 0 0 {name=MNEA5 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 3920 -130 0 1 {name=l349 lab=naA5}
C {lab_pin.sym} 3920 -70 0 1 {name=l350 lab=vss}
C {lab_pin.sym} 3880 -100 0 0 {name=l351 lab=duty5_n}
C {lab_pin.sym} 3920 -100 0 1 {name=l352 lab=vss}
C {devices/pfet.sym} 4250 -700 0 0 {name=MPEB5 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 4270 -730 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 4270 -670 0 1 {name=l354 lab=paB5}
C {lab_pin.sym} 4230 -700 0 0 {name=l355 lab=duty5_n}
C {lab_pin.sym} 4270 -700 0 1 {name=l356 lab=vdd}
T {32 fins: on while duty5 is high} 4190 -660 0 0 0.2 0.2 {}
C {devices/pfet.sym} 4250 -550 0 0 {name=MPXB5 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 4270 -580 0 1 {name=l357 lab=paB5}
C {lab_pin.sym} 4270 -520 0 1 {name=l358 lab=mix}
C {lab_pin.sym} 4230 -550 0 0 {name=l359 lab=ring4}
C {lab_pin.sym} 4270 -550 0 1 {name=l360 lab=vdd}
C {devices/pfet.sym} 4400 -550 0 0 {name=MPYB5 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 4420 -580 0 1 {name=l361 lab=paB5}
C {lab_pin.sym} 4420 -520 0 1 {name=l362 lab=mix}
C {lab_pin.sym} 4380 -550 0 0 {name=l363 lab=ring1}
C {lab_pin.sym} 4420 -550 0 1 {name=l364 lab=vdd}
C {devices/nfet.sym} 4250 -400 0 0 {name=MNXB5 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 4270 -430 0 1 {name=l365 lab=mix}
C {lab_pin.sym} 4270 -370 0 1 {name=l366 lab=nbB5}
C {lab_pin.sym} 4230 -400 0 0 {name=l367 lab=ring4}
C {lab_pin.sym} 4270 -400 0 1 {name=l368 lab=vss}
C {devices/nfet.sym} 4250 -250 0 0 {name=MNYB5 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 4270 -280 0 1 {name=l369 lab=nbB5}
C {lab_pin.sym} 4270 -220 0 1 {name=l370 lab=naB5}
C {lab_pin.sym} 4230 -250 0 0 {name=l371 lab=ring1}
C {lab_pin.sym} 4270 -250 0 1 {name=l372 lab=vss}
C {devices/nfet.sym} 4250 -100 0 0 {name=MNEB5 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 4270 -130 0 1 {name=l373 lab=naB5}
C {lab_pin.sym} 4270 -70 0 1 {name=l374 lab=vss}
C {lab_pin.sym} 4230 -100 0 0 {name=l375 lab=duty5}
C {lab_pin.sym} 4270 -100 0 1 {name=l376 lab=vss}
C {devices/pfet.sym} 3900 150 0 0 {name=MPC5 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 3920 120 0 1 {name=l377 lab=vdd}
C {lab_pin.sym} 3920 180 0 1 {name=l378 lab=duty5_n}
C {lab_pin.sym} 3880 150 0 0 {name=l379 lab=duty5}
C {lab_pin.sym} 3920 150 0 1 {name=l380 lab=vdd}
T {8 fins: a static line, it only has to settle between codes} 3840 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3900 300 0 0 {name=MNC5 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 3920 270 0 1 {name=l381 lab=duty5_n}
C {lab_pin.sym} 3920 330 0 1 {name=l382 lab=vss}
C {lab_pin.sym} 3880 300 0 0 {name=l383 lab=duty5}
C {lab_pin.sym} 3920 300 0 1 {name=l384 lab=vss}
T {130 units always drive mix, each a fin wide: one code is 1/130 of the weight.} -1000 420 0 0 0.2 0.2 {}
T {Two fins of gate a unit on each of ring4 and ring1, about 3 % of the ring's frequency.} -1000 450 0 0 0.2 0.2 {}
T {RVT as the ring, so the slices follow the ring's corner.} -1000 480 0 0 0.2 0.2 {}
C {devices/pfet.sym} -700 -300 0 0 {name=MPO model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} -680 -330 0 1 {name=l385 lab=vdd}
C {lab_pin.sym} -680 -270 0 1 {name=l386 lab=clk_out}
C {lab_pin.sym} -720 -300 0 0 {name=l387 lab=mix}
C {lab_pin.sym} -680 -300 0 1 {name=l388 lab=vdd}
T {4 fins: fan-out of 4 into the spine driver} -760 -260 0 0 0.2 0.2 {}
C {devices/nfet.sym} -700 -150 0 0 {name=MNO model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} -680 -180 0 1 {name=l389 lab=clk_out}
C {lab_pin.sym} -680 -120 0 1 {name=l390 lab=vss}
C {lab_pin.sym} -720 -150 0 0 {name=l391 lab=mix}
C {lab_pin.sym} -680 -150 0 1 {name=l392 lab=vss}
C {capa.sym} -400 600 0 0 {name=CW0 value=\{cwire*cscale\}}
C {lab_pin.sym} -400 570 0 1 {name=l393 lab=paFA}
C {lab_pin.sym} -400 630 0 1 {name=l394 lab=vss}
C {capa.sym} -280 600 0 0 {name=CW1 value=\{cwire*cscale\}}
C {lab_pin.sym} -280 570 0 1 {name=l395 lab=pbFA}
C {lab_pin.sym} -280 630 0 1 {name=l396 lab=vss}
C {capa.sym} -160 600 0 0 {name=CW2 value=\{cwire*cscale\}}
C {lab_pin.sym} -160 570 0 1 {name=l397 lab=naFA}
C {lab_pin.sym} -160 630 0 1 {name=l398 lab=vss}
C {capa.sym} -40 600 0 0 {name=CW3 value=\{cwire*cscale\}}
C {lab_pin.sym} -40 570 0 1 {name=l399 lab=paFB}
C {lab_pin.sym} -40 630 0 1 {name=l400 lab=vss}
C {capa.sym} 80 600 0 0 {name=CW4 value=\{cwire*cscale\}}
C {lab_pin.sym} 80 570 0 1 {name=l401 lab=nbFB}
C {lab_pin.sym} 80 630 0 1 {name=l402 lab=vss}
C {capa.sym} 200 600 0 0 {name=CW5 value=\{cwire*cscale\}}
C {lab_pin.sym} 200 570 0 1 {name=l403 lab=naFB}
C {lab_pin.sym} 200 630 0 1 {name=l404 lab=vss}
C {capa.sym} 320 600 0 0 {name=CW6 value=\{cwire*cscale\}}
C {lab_pin.sym} 320 570 0 1 {name=l405 lab=paA0}
C {lab_pin.sym} 320 630 0 1 {name=l406 lab=vss}
C {capa.sym} 440 600 0 0 {name=CW7 value=\{cwire*cscale\}}
C {lab_pin.sym} 440 570 0 1 {name=l407 lab=pbA0}
C {lab_pin.sym} 440 630 0 1 {name=l408 lab=vss}
C {capa.sym} 560 600 0 0 {name=CW8 value=\{cwire*cscale\}}
C {lab_pin.sym} 560 570 0 1 {name=l409 lab=naA0}
C {lab_pin.sym} 560 630 0 1 {name=l410 lab=vss}
C {capa.sym} 680 600 0 0 {name=CW9 value=\{cwire*cscale\}}
C {lab_pin.sym} 680 570 0 1 {name=l411 lab=paB0}
C {lab_pin.sym} 680 630 0 1 {name=l412 lab=vss}
C {capa.sym} 800 600 0 0 {name=CW10 value=\{cwire*cscale\}}
C {lab_pin.sym} 800 570 0 1 {name=l413 lab=nbB0}
C {lab_pin.sym} 800 630 0 1 {name=l414 lab=vss}
C {capa.sym} 920 600 0 0 {name=CW11 value=\{cwire*cscale\}}
C {lab_pin.sym} 920 570 0 1 {name=l415 lab=naB0}
C {lab_pin.sym} 920 630 0 1 {name=l416 lab=vss}
C {capa.sym} 1040 600 0 0 {name=CW12 value=\{cwire*cscale\}}
C {lab_pin.sym} 1040 570 0 1 {name=l417 lab=paA1}
C {lab_pin.sym} 1040 630 0 1 {name=l418 lab=vss}
C {capa.sym} 1160 600 0 0 {name=CW13 value=\{cwire*cscale\}}
C {lab_pin.sym} 1160 570 0 1 {name=l419 lab=pbA1}
C {lab_pin.sym} 1160 630 0 1 {name=l420 lab=vss}
C {capa.sym} 1280 600 0 0 {name=CW14 value=\{cwire*cscale\}}
C {lab_pin.sym} 1280 570 0 1 {name=l421 lab=naA1}
C {lab_pin.sym} 1280 630 0 1 {name=l422 lab=vss}
C {capa.sym} 1400 600 0 0 {name=CW15 value=\{cwire*cscale\}}
C {lab_pin.sym} 1400 570 0 1 {name=l423 lab=paB1}
C {lab_pin.sym} 1400 630 0 1 {name=l424 lab=vss}
C {capa.sym} 1520 600 0 0 {name=CW16 value=\{cwire*cscale\}}
C {lab_pin.sym} 1520 570 0 1 {name=l425 lab=nbB1}
C {lab_pin.sym} 1520 630 0 1 {name=l426 lab=vss}
C {capa.sym} 1640 600 0 0 {name=CW17 value=\{cwire*cscale\}}
C {lab_pin.sym} 1640 570 0 1 {name=l427 lab=naB1}
C {lab_pin.sym} 1640 630 0 1 {name=l428 lab=vss}
C {capa.sym} 1760 600 0 0 {name=CW18 value=\{cwire*cscale\}}
C {lab_pin.sym} 1760 570 0 1 {name=l429 lab=paA2}
C {lab_pin.sym} 1760 630 0 1 {name=l430 lab=vss}
C {capa.sym} 1880 600 0 0 {name=CW19 value=\{cwire*cscale\}}
C {lab_pin.sym} 1880 570 0 1 {name=l431 lab=pbA2}
C {lab_pin.sym} 1880 630 0 1 {name=l432 lab=vss}
C {capa.sym} 2000 600 0 0 {name=CW20 value=\{cwire*cscale\}}
C {lab_pin.sym} 2000 570 0 1 {name=l433 lab=naA2}
C {lab_pin.sym} 2000 630 0 1 {name=l434 lab=vss}
C {capa.sym} 2120 600 0 0 {name=CW21 value=\{cwire*cscale\}}
C {lab_pin.sym} 2120 570 0 1 {name=l435 lab=paB2}
C {lab_pin.sym} 2120 630 0 1 {name=l436 lab=vss}
C {capa.sym} 2240 600 0 0 {name=CW22 value=\{cwire*cscale\}}
C {lab_pin.sym} 2240 570 0 1 {name=l437 lab=nbB2}
C {lab_pin.sym} 2240 630 0 1 {name=l438 lab=vss}
C {capa.sym} 2360 600 0 0 {name=CW23 value=\{cwire*cscale\}}
C {lab_pin.sym} 2360 570 0 1 {name=l439 lab=naB2}
C {lab_pin.sym} 2360 630 0 1 {name=l440 lab=vss}
C {capa.sym} 2480 600 0 0 {name=CW24 value=\{cwire*cscale\}}
C {lab_pin.sym} 2480 570 0 1 {name=l441 lab=paA3}
C {lab_pin.sym} 2480 630 0 1 {name=l442 lab=vss}
C {capa.sym} 2600 600 0 0 {name=CW25 value=\{cwire*cscale\}}
C {lab_pin.sym} 2600 570 0 1 {name=l443 lab=pbA3}
C {lab_pin.sym} 2600 630 0 1 {name=l444 lab=vss}
C {capa.sym} 2720 600 0 0 {name=CW26 value=\{cwire*cscale\}}
C {lab_pin.sym} 2720 570 0 1 {name=l445 lab=naA3}
C {lab_pin.sym} 2720 630 0 1 {name=l446 lab=vss}
C {capa.sym} 2840 600 0 0 {name=CW27 value=\{cwire*cscale\}}
C {lab_pin.sym} 2840 570 0 1 {name=l447 lab=paB3}
C {lab_pin.sym} 2840 630 0 1 {name=l448 lab=vss}
C {capa.sym} 2960 600 0 0 {name=CW28 value=\{cwire*cscale\}}
C {lab_pin.sym} 2960 570 0 1 {name=l449 lab=nbB3}
C {lab_pin.sym} 2960 630 0 1 {name=l450 lab=vss}
C {capa.sym} 3080 600 0 0 {name=CW29 value=\{cwire*cscale\}}
C {lab_pin.sym} 3080 570 0 1 {name=l451 lab=naB3}
C {lab_pin.sym} 3080 630 0 1 {name=l452 lab=vss}
C {capa.sym} 3200 600 0 0 {name=CW30 value=\{cwire*cscale\}}
C {lab_pin.sym} 3200 570 0 1 {name=l453 lab=paA4}
C {lab_pin.sym} 3200 630 0 1 {name=l454 lab=vss}
C {capa.sym} 3320 600 0 0 {name=CW31 value=\{cwire*cscale\}}
C {lab_pin.sym} 3320 570 0 1 {name=l455 lab=pbA4}
C {lab_pin.sym} 3320 630 0 1 {name=l456 lab=vss}
C {capa.sym} 3440 600 0 0 {name=CW32 value=\{cwire*cscale\}}
C {lab_pin.sym} 3440 570 0 1 {name=l457 lab=naA4}
C {lab_pin.sym} 3440 630 0 1 {name=l458 lab=vss}
C {capa.sym} 3560 600 0 0 {name=CW33 value=\{cwire*cscale\}}
C {lab_pin.sym} 3560 570 0 1 {name=l459 lab=paB4}
C {lab_pin.sym} 3560 630 0 1 {name=l460 lab=vss}
C {capa.sym} 3680 600 0 0 {name=CW34 value=\{cwire*cscale\}}
C {lab_pin.sym} 3680 570 0 1 {name=l461 lab=nbB4}
C {lab_pin.sym} 3680 630 0 1 {name=l462 lab=vss}
C {capa.sym} 3800 600 0 0 {name=CW35 value=\{cwire*cscale\}}
C {lab_pin.sym} 3800 570 0 1 {name=l463 lab=naB4}
C {lab_pin.sym} 3800 630 0 1 {name=l464 lab=vss}
C {capa.sym} 3920 600 0 0 {name=CW36 value=\{cwire*cscale\}}
C {lab_pin.sym} 3920 570 0 1 {name=l465 lab=paA5}
C {lab_pin.sym} 3920 630 0 1 {name=l466 lab=vss}
C {capa.sym} 4040 600 0 0 {name=CW37 value=\{cwire*cscale\}}
C {lab_pin.sym} 4040 570 0 1 {name=l467 lab=pbA5}
C {lab_pin.sym} 4040 630 0 1 {name=l468 lab=vss}
C {capa.sym} 4160 600 0 0 {name=CW38 value=\{cwire*cscale\}}
C {lab_pin.sym} 4160 570 0 1 {name=l469 lab=naA5}
C {lab_pin.sym} 4160 630 0 1 {name=l470 lab=vss}
C {capa.sym} 4280 600 0 0 {name=CW39 value=\{cwire*cscale\}}
C {lab_pin.sym} 4280 570 0 1 {name=l471 lab=paB5}
C {lab_pin.sym} 4280 630 0 1 {name=l472 lab=vss}
C {capa.sym} 4400 600 0 0 {name=CW40 value=\{cwire*cscale\}}
C {lab_pin.sym} 4400 570 0 1 {name=l473 lab=nbB5}
C {lab_pin.sym} 4400 630 0 1 {name=l474 lab=vss}
C {capa.sym} 4520 600 0 0 {name=CW41 value=\{cwire*cscale\}}
C {lab_pin.sym} 4520 570 0 1 {name=l475 lab=naB5}
C {lab_pin.sym} 4520 630 0 1 {name=l476 lab=vss}
C {capa.sym} 4640 600 0 0 {name=CW42 value=\{cwire*cscale\}}
C {lab_pin.sym} 4640 570 0 1 {name=l477 lab=mix}
C {lab_pin.sym} 4640 630 0 1 {name=l478 lab=vss}
C {capa.sym} 4760 600 0 0 {name=CW43 value=\{cwire*cscale\}}
C {lab_pin.sym} 4760 570 0 1 {name=l479 lab=clk_out}
C {lab_pin.sym} 4760 630 0 1 {name=l480 lab=vss}
C {capa.sym} 4880 600 0 0 {name=CW44 value=\{cwire*cscale\}}
C {lab_pin.sym} 4880 570 0 1 {name=l481 lab=duty0_n}
C {lab_pin.sym} 4880 630 0 1 {name=l482 lab=vss}
C {capa.sym} 5000 600 0 0 {name=CW45 value=\{cwire*cscale\}}
C {lab_pin.sym} 5000 570 0 1 {name=l483 lab=duty1_n}
C {lab_pin.sym} 5000 630 0 1 {name=l484 lab=vss}
C {capa.sym} 5120 600 0 0 {name=CW46 value=\{cwire*cscale\}}
C {lab_pin.sym} 5120 570 0 1 {name=l485 lab=duty2_n}
C {lab_pin.sym} 5120 630 0 1 {name=l486 lab=vss}
C {capa.sym} 5240 600 0 0 {name=CW47 value=\{cwire*cscale\}}
C {lab_pin.sym} 5240 570 0 1 {name=l487 lab=duty3_n}
C {lab_pin.sym} 5240 630 0 1 {name=l488 lab=vss}
C {capa.sym} 5360 600 0 0 {name=CW48 value=\{cwire*cscale\}}
C {lab_pin.sym} 5360 570 0 1 {name=l489 lab=duty4_n}
C {lab_pin.sym} 5360 630 0 1 {name=l490 lab=vss}
C {capa.sym} 5480 600 0 0 {name=CW49 value=\{cwire*cscale\}}
C {lab_pin.sym} 5480 570 0 1 {name=l491 lab=duty5_n}
C {lab_pin.sym} 5480 630 0 1 {name=l492 lab=vss}
C {ipin.sym} -1300 -800 0 0 {name=p493 lab=ring4}
C {ipin.sym} -1300 -760 0 0 {name=p494 lab=ring1}
C {ipin.sym} -1300 -720 0 0 {name=p495 lab=duty0}
C {ipin.sym} -1300 -680 0 0 {name=p496 lab=duty1}
C {ipin.sym} -1300 -640 0 0 {name=p497 lab=duty2}
C {ipin.sym} -1300 -600 0 0 {name=p498 lab=duty3}
C {ipin.sym} -1300 -560 0 0 {name=p499 lab=duty4}
C {ipin.sym} -1300 -520 0 0 {name=p500 lab=duty5}
C {opin.sym} -1300 -400 0 0 {name=p501 lab=clk_out}
C {iopin.sym} -1300 -360 0 0 {name=p502 lab=vdd}
C {iopin.sym} -1300 -320 0 0 {name=p503 lab=vss}
