v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TDC start-stop latch and sample pulse} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=start}
C {ipin.sym} -400 30 0 0 {name=p2 lab=stop}
C {ipin.sym} -400 60 0 0 {name=p3 lab=stop_mask}
C {opin.sym} -400 90 0 0 {name=p4 lab=fwd}
C {opin.sym} -400 120 0 0 {name=p5 lab=fwdb}
C {opin.sym} -400 150 0 0 {name=p6 lab=smp}
C {opin.sym} -400 180 0 0 {name=p7 lab=smpb}
C {iopin.sym} -400 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p9 lab=vss}
C {devices/pfet.sym} 0 0 0 0 {name=Msd1p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=start_d1}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=start}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {l=40n, about 9 ps a stage at tt} -60 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 0 0 0 {name=Msd1n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=start_d1}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=start}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {l=40n, about 9 ps a stage at tt} 200 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 520 0 0 0 {name=Msd2p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=start_d2}
C {lab_pin.sym} 540 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=start_d1}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {l=40n, about 9 ps a stage at tt} 460 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 0 0 0 {name=Msd2n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=start_d2}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=start_d1}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {l=40n, about 9 ps a stage at tt} 720 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 0 0 0 {name=Msd3p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=start_d3}
C {lab_pin.sym} 1060 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=start_d2}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {l=40n, about 9 ps a stage at tt} 980 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 0 0 0 {name=Msd3n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=start_d3}
C {lab_pin.sym} 1320 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=start_d2}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {l=40n, about 9 ps a stage at tt} 1240 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1560 0 0 0 {name=Msd4p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1580 30 0 1 {name=l25 lab=start_d4}
C {lab_pin.sym} 1580 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=start_d3}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vdd}
T {l=40n, about 9 ps a stage at tt} 1500 45 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1820 0 0 0 {name=Msd4n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=start_d4}
C {lab_pin.sym} 1840 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=start_d3}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=vss}
T {l=40n, about 9 ps a stage at tt} 1760 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 200 0 0 {name=Msd5p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=start_d5}
C {lab_pin.sym} 20 170 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=start_d4}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vdd}
T {l=40n, about 9 ps a stage at tt} -60 245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 200 0 0 {name=Msd5n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 280 170 0 1 {name=l37 lab=start_d5}
C {lab_pin.sym} 280 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 240 200 0 0 {name=l39 lab=start_d4}
C {lab_pin.sym} 280 200 0 1 {name=l40 lab=vss}
T {l=40n, about 9 ps a stage at tt} 200 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 520 200 0 0 {name=Msd6p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 540 230 0 1 {name=l41 lab=start_d6}
C {lab_pin.sym} 540 170 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l43 lab=start_d5}
C {lab_pin.sym} 540 200 0 1 {name=l44 lab=vdd}
T {l=40n, about 9 ps a stage at tt} 460 245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 200 0 0 {name=Msd6n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 800 170 0 1 {name=l45 lab=start_d6}
C {lab_pin.sym} 800 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 760 200 0 0 {name=l47 lab=start_d5}
C {lab_pin.sym} 800 200 0 1 {name=l48 lab=vss}
T {l=40n, about 9 ps a stage at tt} 720 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 200 0 0 {name=Msd7p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1060 230 0 1 {name=l49 lab=start_d7}
C {lab_pin.sym} 1060 170 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l51 lab=start_d6}
C {lab_pin.sym} 1060 200 0 1 {name=l52 lab=vdd}
T {l=40n, about 9 ps a stage at tt} 980 245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 200 0 0 {name=Msd7n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1320 170 0 1 {name=l53 lab=start_d7}
C {lab_pin.sym} 1320 230 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1280 200 0 0 {name=l55 lab=start_d6}
C {lab_pin.sym} 1320 200 0 1 {name=l56 lab=vss}
T {l=40n, about 9 ps a stage at tt} 1240 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1560 200 0 0 {name=Msd8p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1580 230 0 1 {name=l57 lab=start_d8}
C {lab_pin.sym} 1580 170 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1540 200 0 0 {name=l59 lab=start_d7}
C {lab_pin.sym} 1580 200 0 1 {name=l60 lab=vdd}
T {l=40n, about 9 ps a stage at tt} 1500 245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1820 200 0 0 {name=Msd8n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1840 170 0 1 {name=l61 lab=start_d8}
C {lab_pin.sym} 1840 230 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1800 200 0 0 {name=l63 lab=start_d7}
C {lab_pin.sym} 1840 200 0 1 {name=l64 lab=vss}
T {l=40n, about 9 ps a stage at tt} 1760 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 400 0 0 {name=Msd9p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 430 0 1 {name=l65 lab=start_d9}
C {lab_pin.sym} 20 370 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l67 lab=start_d8}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vdd}
T {l=40n, about 9 ps a stage at tt} -60 445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 400 0 0 {name=Msd9n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 280 370 0 1 {name=l69 lab=start_d9}
C {lab_pin.sym} 280 430 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 240 400 0 0 {name=l71 lab=start_d8}
C {lab_pin.sym} 280 400 0 1 {name=l72 lab=vss}
T {l=40n, about 9 ps a stage at tt} 200 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 520 400 0 0 {name=Msd10p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 540 430 0 1 {name=l73 lab=start_d10}
C {lab_pin.sym} 540 370 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l75 lab=start_d9}
C {lab_pin.sym} 540 400 0 1 {name=l76 lab=vdd}
T {l=40n, about 9 ps a stage at tt} 460 445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 400 0 0 {name=Msd10n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 800 370 0 1 {name=l77 lab=start_d10}
C {lab_pin.sym} 800 430 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 760 400 0 0 {name=l79 lab=start_d9}
C {lab_pin.sym} 800 400 0 1 {name=l80 lab=vss}
T {l=40n, about 9 ps a stage at tt} 720 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 400 0 0 {name=Msd11p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1060 430 0 1 {name=l81 lab=start_d11}
C {lab_pin.sym} 1060 370 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l83 lab=start_d10}
C {lab_pin.sym} 1060 400 0 1 {name=l84 lab=vdd}
T {l=40n, about 9 ps a stage at tt} 980 445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 400 0 0 {name=Msd11n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1320 370 0 1 {name=l85 lab=start_d11}
C {lab_pin.sym} 1320 430 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1280 400 0 0 {name=l87 lab=start_d10}
C {lab_pin.sym} 1320 400 0 1 {name=l88 lab=vss}
T {l=40n, about 9 ps a stage at tt} 1240 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1560 400 0 0 {name=Mpd1p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1580 430 0 1 {name=l89 lab=stop_d1}
C {lab_pin.sym} 1580 370 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1540 400 0 0 {name=l91 lab=stop}
C {lab_pin.sym} 1580 400 0 1 {name=l92 lab=vdd}
T {l=40n, about 9 ps a stage at tt} 1500 445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1820 400 0 0 {name=Mpd1n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1840 370 0 1 {name=l93 lab=stop_d1}
C {lab_pin.sym} 1840 430 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1800 400 0 0 {name=l95 lab=stop}
C {lab_pin.sym} 1840 400 0 1 {name=l96 lab=vss}
T {l=40n, about 9 ps a stage at tt} 1760 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 600 0 0 {name=Mpd2p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 630 0 1 {name=l97 lab=stop_d2}
C {lab_pin.sym} 20 570 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l99 lab=stop_d1}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vdd}
T {l=40n, about 9 ps a stage at tt} -60 645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 600 0 0 {name=Mpd2n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 280 570 0 1 {name=l101 lab=stop_d2}
C {lab_pin.sym} 280 630 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 240 600 0 0 {name=l103 lab=stop_d1}
C {lab_pin.sym} 280 600 0 1 {name=l104 lab=vss}
T {l=40n, about 9 ps a stage at tt} 200 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 520 600 0 0 {name=Mpd3p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 540 630 0 1 {name=l105 lab=stop_d3}
C {lab_pin.sym} 540 570 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 500 600 0 0 {name=l107 lab=stop_d2}
C {lab_pin.sym} 540 600 0 1 {name=l108 lab=vdd}
T {l=40n, about 9 ps a stage at tt} 460 645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 600 0 0 {name=Mpd3n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 800 570 0 1 {name=l109 lab=stop_d3}
C {lab_pin.sym} 800 630 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 760 600 0 0 {name=l111 lab=stop_d2}
C {lab_pin.sym} 800 600 0 1 {name=l112 lab=vss}
T {l=40n, about 9 ps a stage at tt} 720 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 600 0 0 {name=Mpd4p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1060 630 0 1 {name=l113 lab=stop_d4}
C {lab_pin.sym} 1060 570 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l115 lab=stop_d3}
C {lab_pin.sym} 1060 600 0 1 {name=l116 lab=vdd}
T {l=40n, about 9 ps a stage at tt} 980 645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 600 0 0 {name=Mpd4n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1320 570 0 1 {name=l117 lab=stop_d4}
C {lab_pin.sym} 1320 630 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1280 600 0 0 {name=l119 lab=stop_d3}
C {lab_pin.sym} 1320 600 0 1 {name=l120 lab=vss}
T {l=40n, about 9 ps a stage at tt} 1240 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1560 600 0 0 {name=Mpd5p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1580 630 0 1 {name=l121 lab=stop_d5}
C {lab_pin.sym} 1580 570 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1540 600 0 0 {name=l123 lab=stop_d4}
C {lab_pin.sym} 1580 600 0 1 {name=l124 lab=vdd}
T {l=40n, about 9 ps a stage at tt} 1500 645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1820 600 0 0 {name=Mpd5n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1840 570 0 1 {name=l125 lab=stop_d5}
C {lab_pin.sym} 1840 630 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1800 600 0 0 {name=l127 lab=stop_d4}
C {lab_pin.sym} 1840 600 0 1 {name=l128 lab=vss}
T {l=40n, about 9 ps a stage at tt} 1760 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 800 0 0 {name=Mpd6p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 830 0 1 {name=l129 lab=stop_d6}
C {lab_pin.sym} 20 770 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l131 lab=stop_d5}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=vdd}
T {l=40n, about 9 ps a stage at tt} -60 845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 800 0 0 {name=Mpd6n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 280 770 0 1 {name=l133 lab=stop_d6}
C {lab_pin.sym} 280 830 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 240 800 0 0 {name=l135 lab=stop_d5}
C {lab_pin.sym} 280 800 0 1 {name=l136 lab=vss}
T {l=40n, about 9 ps a stage at tt} 200 845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 520 800 0 0 {name=Mpd7p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 540 830 0 1 {name=l137 lab=stop_d7}
C {lab_pin.sym} 540 770 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 500 800 0 0 {name=l139 lab=stop_d6}
C {lab_pin.sym} 540 800 0 1 {name=l140 lab=vdd}
T {l=40n, about 9 ps a stage at tt} 460 845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 800 0 0 {name=Mpd7n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 800 770 0 1 {name=l141 lab=stop_d7}
C {lab_pin.sym} 800 830 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 760 800 0 0 {name=l143 lab=stop_d6}
C {lab_pin.sym} 800 800 0 1 {name=l144 lab=vss}
T {l=40n, about 9 ps a stage at tt} 720 845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 800 0 0 {name=Mpd8p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1060 830 0 1 {name=l145 lab=stop_d8}
C {lab_pin.sym} 1060 770 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l147 lab=stop_d7}
C {lab_pin.sym} 1060 800 0 1 {name=l148 lab=vdd}
T {l=40n, about 9 ps a stage at tt} 980 845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 800 0 0 {name=Mpd8n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1320 770 0 1 {name=l149 lab=stop_d8}
C {lab_pin.sym} 1320 830 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 1280 800 0 0 {name=l151 lab=stop_d7}
C {lab_pin.sym} 1320 800 0 1 {name=l152 lab=vss}
T {l=40n, about 9 ps a stage at tt} 1240 845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1560 800 0 0 {name=Mpd9p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1580 830 0 1 {name=l153 lab=stop_d9}
C {lab_pin.sym} 1580 770 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 1540 800 0 0 {name=l155 lab=stop_d8}
C {lab_pin.sym} 1580 800 0 1 {name=l156 lab=vdd}
T {l=40n, about 9 ps a stage at tt} 1500 845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1820 800 0 0 {name=Mpd9n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1840 770 0 1 {name=l157 lab=stop_d9}
C {lab_pin.sym} 1840 830 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1800 800 0 0 {name=l159 lab=stop_d8}
C {lab_pin.sym} 1840 800 0 1 {name=l160 lab=vss}
T {l=40n, about 9 ps a stage at tt} 1760 845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 1000 0 0 {name=Mpd10p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 1030 0 1 {name=l161 lab=stop_d10}
C {lab_pin.sym} 20 970 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l163 lab=stop_d9}
C {lab_pin.sym} 20 1000 0 1 {name=l164 lab=vdd}
T {l=40n, about 9 ps a stage at tt} -60 1045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 1000 0 0 {name=Mpd10n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 280 970 0 1 {name=l165 lab=stop_d10}
C {lab_pin.sym} 280 1030 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 240 1000 0 0 {name=l167 lab=stop_d9}
C {lab_pin.sym} 280 1000 0 1 {name=l168 lab=vss}
T {l=40n, about 9 ps a stage at tt} 200 1045 0 0 0.15 0.15 {}
C {devices/pfet.sym} 520 1000 0 0 {name=Mpd11p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 540 1030 0 1 {name=l169 lab=stop_d11}
C {lab_pin.sym} 540 970 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 500 1000 0 0 {name=l171 lab=stop_d10}
C {lab_pin.sym} 540 1000 0 1 {name=l172 lab=vdd}
T {l=40n, about 9 ps a stage at tt} 460 1045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 1000 0 0 {name=Mpd11n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 800 970 0 1 {name=l173 lab=stop_d11}
C {lab_pin.sym} 800 1030 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 760 1000 0 0 {name=l175 lab=stop_d10}
C {lab_pin.sym} 800 1000 0 1 {name=l176 lab=vss}
T {l=40n, about 9 ps a stage at tt} 720 1045 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 1000 0 0 {name=Mmaskp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1060 1030 0 1 {name=l177 lab=mask_n}
C {lab_pin.sym} 1060 970 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 1020 1000 0 0 {name=l179 lab=stop_mask}
C {lab_pin.sym} 1060 1000 0 1 {name=l180 lab=vdd}
T {minimum: static level} 980 1045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 1000 0 0 {name=Mmaskn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1320 970 0 1 {name=l181 lab=mask_n}
C {lab_pin.sym} 1320 1030 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1280 1000 0 0 {name=l183 lab=stop_mask}
C {lab_pin.sym} 1320 1000 0 1 {name=l184 lab=vss}
T {minimum: static level} 1240 1045 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1560 1000 0 0 {name=Msetp0 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 1030 0 1 {name=l185 lab=set_n}
C {lab_pin.sym} 1580 970 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 1540 1000 0 0 {name=l187 lab=start_d8}
C {lab_pin.sym} 1580 1000 0 1 {name=l188 lab=vdd}
T {same three-high stack for Start and Stop keeps them matched} 1500 1045 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1820 1000 0 0 {name=Msetp1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1840 1030 0 1 {name=l189 lab=set_n}
C {lab_pin.sym} 1840 970 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 1800 1000 0 0 {name=l191 lab=start_d11}
C {lab_pin.sym} 1840 1000 0 1 {name=l192 lab=vdd}
T {same three-high stack for Start and Stop keeps them matched} 1760 1045 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 1200 0 0 {name=Msetp2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1230 0 1 {name=l193 lab=set_n}
C {lab_pin.sym} 20 1170 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l196 lab=vdd}
T {same three-high stack for Start and Stop keeps them matched} -60 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 1200 0 0 {name=Msetn2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 280 1170 0 1 {name=l197 lab=set_s2}
C {lab_pin.sym} 280 1230 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 240 1200 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 280 1200 0 1 {name=l200 lab=vss}
T {same three-high stack for Start and Stop keeps them matched} 200 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 520 1200 0 0 {name=Msetn1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 1170 0 1 {name=l201 lab=set_s1}
C {lab_pin.sym} 540 1230 0 1 {name=l202 lab=set_s2}
C {lab_pin.sym} 500 1200 0 0 {name=l203 lab=start_d11}
C {lab_pin.sym} 540 1200 0 1 {name=l204 lab=vss}
T {same three-high stack for Start and Stop keeps them matched} 460 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 1200 0 0 {name=Msetn0 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 800 1170 0 1 {name=l205 lab=set_n}
C {lab_pin.sym} 800 1230 0 1 {name=l206 lab=set_s1}
C {lab_pin.sym} 760 1200 0 0 {name=l207 lab=start_d8}
C {lab_pin.sym} 800 1200 0 1 {name=l208 lab=vss}
T {same three-high stack for Start and Stop keeps them matched} 720 1245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 1200 0 0 {name=Mrstp0 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 1230 0 1 {name=l209 lab=rst_n}
C {lab_pin.sym} 1060 1170 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l211 lab=stop_d8}
C {lab_pin.sym} 1060 1200 0 1 {name=l212 lab=vdd}
T {same three-high stack for Start and Stop keeps them matched} 980 1245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1300 1200 0 0 {name=Mrstp1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1320 1230 0 1 {name=l213 lab=rst_n}
C {lab_pin.sym} 1320 1170 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 1280 1200 0 0 {name=l215 lab=stop_d11}
C {lab_pin.sym} 1320 1200 0 1 {name=l216 lab=vdd}
T {same three-high stack for Start and Stop keeps them matched} 1240 1245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1560 1200 0 0 {name=Mrstp2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 1230 0 1 {name=l217 lab=rst_n}
C {lab_pin.sym} 1580 1170 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 1540 1200 0 0 {name=l219 lab=mask_n}
C {lab_pin.sym} 1580 1200 0 1 {name=l220 lab=vdd}
T {same three-high stack for Start and Stop keeps them matched} 1500 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1820 1200 0 0 {name=Mrstn2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1840 1170 0 1 {name=l221 lab=rst_s2}
C {lab_pin.sym} 1840 1230 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 1800 1200 0 0 {name=l223 lab=mask_n}
C {lab_pin.sym} 1840 1200 0 1 {name=l224 lab=vss}
T {same three-high stack for Start and Stop keeps them matched} 1760 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1400 0 0 {name=Mrstn1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1370 0 1 {name=l225 lab=rst_s1}
C {lab_pin.sym} 20 1430 0 1 {name=l226 lab=rst_s2}
C {lab_pin.sym} -20 1400 0 0 {name=l227 lab=stop_d11}
C {lab_pin.sym} 20 1400 0 1 {name=l228 lab=vss}
T {same three-high stack for Start and Stop keeps them matched} -60 1445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 1400 0 0 {name=Mrstn0 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 280 1370 0 1 {name=l229 lab=rst_n}
C {lab_pin.sym} 280 1430 0 1 {name=l230 lab=rst_s1}
C {lab_pin.sym} 240 1400 0 0 {name=l231 lab=stop_d8}
C {lab_pin.sym} 280 1400 0 1 {name=l232 lab=vss}
T {same three-high stack for Start and Stop keeps them matched} 200 1445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 520 1400 0 0 {name=Mlqp0 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 1430 0 1 {name=l233 lab=q}
C {lab_pin.sym} 540 1370 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 500 1400 0 0 {name=l235 lab=set_n}
C {lab_pin.sym} 540 1400 0 1 {name=l236 lab=vdd}
T {2 fins flip the latch well inside the pulse} 460 1445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 780 1400 0 0 {name=Mlqp1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 800 1430 0 1 {name=l237 lab=q}
C {lab_pin.sym} 800 1370 0 1 {name=l238 lab=vdd}
C {lab_pin.sym} 760 1400 0 0 {name=l239 lab=q_n}
C {lab_pin.sym} 800 1400 0 1 {name=l240 lab=vdd}
T {2 fins flip the latch well inside the pulse} 720 1445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1040 1400 0 0 {name=Mlqn1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 1370 0 1 {name=l241 lab=lq_s1}
C {lab_pin.sym} 1060 1430 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 1020 1400 0 0 {name=l243 lab=q_n}
C {lab_pin.sym} 1060 1400 0 1 {name=l244 lab=vss}
T {2 fins flip the latch well inside the pulse} 980 1445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 1400 0 0 {name=Mlqn0 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1320 1370 0 1 {name=l245 lab=q}
C {lab_pin.sym} 1320 1430 0 1 {name=l246 lab=lq_s1}
C {lab_pin.sym} 1280 1400 0 0 {name=l247 lab=set_n}
C {lab_pin.sym} 1320 1400 0 1 {name=l248 lab=vss}
T {2 fins flip the latch well inside the pulse} 1240 1445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1560 1400 0 0 {name=Mlqnp0 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 1430 0 1 {name=l249 lab=q_n}
C {lab_pin.sym} 1580 1370 0 1 {name=l250 lab=vdd}
C {lab_pin.sym} 1540 1400 0 0 {name=l251 lab=rst_n}
C {lab_pin.sym} 1580 1400 0 1 {name=l252 lab=vdd}
T {2 fins flip the latch well inside the pulse} 1500 1445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1820 1400 0 0 {name=Mlqnp1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1840 1430 0 1 {name=l253 lab=q_n}
C {lab_pin.sym} 1840 1370 0 1 {name=l254 lab=vdd}
C {lab_pin.sym} 1800 1400 0 0 {name=l255 lab=q}
C {lab_pin.sym} 1840 1400 0 1 {name=l256 lab=vdd}
T {2 fins flip the latch well inside the pulse} 1760 1445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1600 0 0 {name=Mlqnn1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1570 0 1 {name=l257 lab=lqn_s1}
C {lab_pin.sym} 20 1630 0 1 {name=l258 lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l259 lab=q}
C {lab_pin.sym} 20 1600 0 1 {name=l260 lab=vss}
T {2 fins flip the latch well inside the pulse} -60 1645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 1600 0 0 {name=Mlqnn0 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 280 1570 0 1 {name=l261 lab=q_n}
C {lab_pin.sym} 280 1630 0 1 {name=l262 lab=lqn_s1}
C {lab_pin.sym} 240 1600 0 0 {name=l263 lab=rst_n}
C {lab_pin.sym} 280 1600 0 1 {name=l264 lab=vss}
T {2 fins flip the latch well inside the pulse} 200 1645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 520 1600 0 0 {name=Mfb1p model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 540 1630 0 1 {name=l265 lab=fwd_i}
C {lab_pin.sym} 540 1570 0 1 {name=l266 lab=vdd}
C {lab_pin.sym} 500 1600 0 0 {name=l267 lab=q}
C {lab_pin.sym} 540 1600 0 1 {name=l268 lab=vdd}
T {first stage, fanout about 4} 460 1645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 1600 0 0 {name=Mfb1n model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 800 1570 0 1 {name=l269 lab=fwd_i}
C {lab_pin.sym} 800 1630 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 760 1600 0 0 {name=l271 lab=q}
C {lab_pin.sym} 800 1600 0 1 {name=l272 lab=vss}
T {first stage, fanout about 4} 720 1645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 1600 0 0 {name=Mfb2p model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1060 1630 0 1 {name=l273 lab=fwd}
C {lab_pin.sym} 1060 1570 0 1 {name=l274 lab=vdd}
C {lab_pin.sym} 1020 1600 0 0 {name=l275 lab=fwd_i}
C {lab_pin.sym} 1060 1600 0 1 {name=l276 lab=vdd}
T {drives two 64-fin switch gates} 980 1645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 1600 0 0 {name=Mfb2n model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1320 1570 0 1 {name=l277 lab=fwd}
C {lab_pin.sym} 1320 1630 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 1280 1600 0 0 {name=l279 lab=fwd_i}
C {lab_pin.sym} 1320 1600 0 1 {name=l280 lab=vss}
T {drives two 64-fin switch gates} 1240 1645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1560 1600 0 0 {name=Mrb1p model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1580 1630 0 1 {name=l281 lab=fwdb_i}
C {lab_pin.sym} 1580 1570 0 1 {name=l282 lab=vdd}
C {lab_pin.sym} 1540 1600 0 0 {name=l283 lab=q_n}
C {lab_pin.sym} 1580 1600 0 1 {name=l284 lab=vdd}
T {first stage, fanout about 4} 1500 1645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1820 1600 0 0 {name=Mrb1n model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1840 1570 0 1 {name=l285 lab=fwdb_i}
C {lab_pin.sym} 1840 1630 0 1 {name=l286 lab=vss}
C {lab_pin.sym} 1800 1600 0 0 {name=l287 lab=q_n}
C {lab_pin.sym} 1840 1600 0 1 {name=l288 lab=vss}
T {first stage, fanout about 4} 1760 1645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 1800 0 0 {name=Mrb2p model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 20 1830 0 1 {name=l289 lab=fwdb}
C {lab_pin.sym} 20 1770 0 1 {name=l290 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l291 lab=fwdb_i}
C {lab_pin.sym} 20 1800 0 1 {name=l292 lab=vdd}
T {drives two 64-fin switch gates} -60 1845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 1800 0 0 {name=Mrb2n model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 280 1770 0 1 {name=l293 lab=fwdb}
C {lab_pin.sym} 280 1830 0 1 {name=l294 lab=vss}
C {lab_pin.sym} 240 1800 0 0 {name=l295 lab=fwdb_i}
C {lab_pin.sym} 280 1800 0 1 {name=l296 lab=vss}
T {drives two 64-fin switch gates} 200 1845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 520 1800 0 0 {name=Msplp0 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 1830 0 1 {name=l297 lab=smp_n}
C {lab_pin.sym} 540 1770 0 1 {name=l298 lab=vdd}
C {lab_pin.sym} 500 1800 0 0 {name=l299 lab=start_d12}
C {lab_pin.sym} 540 1800 0 1 {name=l300 lab=vdd}
T {pulse from start_d12 to start_d17, closes after the mode switches settle} 460 1845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 780 1800 0 0 {name=Msplp1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 800 1830 0 1 {name=l301 lab=smp_n}
C {lab_pin.sym} 800 1770 0 1 {name=l302 lab=vdd}
C {lab_pin.sym} 760 1800 0 0 {name=l303 lab=start_d17}
C {lab_pin.sym} 800 1800 0 1 {name=l304 lab=vdd}
T {pulse from start_d12 to start_d17, closes after the mode switches settle} 720 1845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1040 1800 0 0 {name=Mspln1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 1770 0 1 {name=l305 lab=spl_s1}
C {lab_pin.sym} 1060 1830 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 1020 1800 0 0 {name=l307 lab=start_d17}
C {lab_pin.sym} 1060 1800 0 1 {name=l308 lab=vss}
T {pulse from start_d12 to start_d17, closes after the mode switches settle} 980 1845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 1800 0 0 {name=Mspln0 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1320 1770 0 1 {name=l309 lab=smp_n}
C {lab_pin.sym} 1320 1830 0 1 {name=l310 lab=spl_s1}
C {lab_pin.sym} 1280 1800 0 0 {name=l311 lab=start_d12}
C {lab_pin.sym} 1320 1800 0 1 {name=l312 lab=vss}
T {pulse from start_d12 to start_d17, closes after the mode switches settle} 1240 1845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1560 1800 0 0 {name=Mdummyp model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1580 1830 0 1 {name=l313 lab=stop_load}
C {lab_pin.sym} 1580 1770 0 1 {name=l314 lab=vdd}
C {lab_pin.sym} 1540 1800 0 0 {name=l315 lab=stop_d11}
C {lab_pin.sym} 1580 1800 0 1 {name=l316 lab=vdd}
T {dummy: stop_d11 carries the load that start_d12 puts on start_d11} 1500 1845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1820 1800 0 0 {name=Mdummyn model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1840 1770 0 1 {name=l317 lab=stop_load}
C {lab_pin.sym} 1840 1830 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 1800 1800 0 0 {name=l319 lab=stop_d11}
C {lab_pin.sym} 1840 1800 0 1 {name=l320 lab=vss}
T {dummy: stop_d11 carries the load that start_d12 puts on start_d11} 1760 1845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 2000 0 0 {name=Msb0p model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 2030 0 1 {name=l321 lab=smp_i}
C {lab_pin.sym} 20 1970 0 1 {name=l322 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l323 lab=smp_n}
C {lab_pin.sym} 20 2000 0 1 {name=l324 lab=vdd}
T {first stage, fanout about 4} -60 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 2000 0 0 {name=Msb0n model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 280 1970 0 1 {name=l325 lab=smp_i}
C {lab_pin.sym} 280 2030 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 240 2000 0 0 {name=l327 lab=smp_n}
C {lab_pin.sym} 280 2000 0 1 {name=l328 lab=vss}
T {first stage, fanout about 4} 200 2045 0 0 0.15 0.15 {}
C {devices/pfet.sym} 520 2000 0 0 {name=Msb1p model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 540 2030 0 1 {name=l329 lab=smpb}
C {lab_pin.sym} 540 1970 0 1 {name=l330 lab=vdd}
C {lab_pin.sym} 500 2000 0 0 {name=l331 lab=smp_i}
C {lab_pin.sym} 540 2000 0 1 {name=l332 lab=vdd}
T {drives the gates of 21 sample latches} 460 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 2000 0 0 {name=Msb1n model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 800 1970 0 1 {name=l333 lab=smpb}
C {lab_pin.sym} 800 2030 0 1 {name=l334 lab=vss}
C {lab_pin.sym} 760 2000 0 0 {name=l335 lab=smp_i}
C {lab_pin.sym} 800 2000 0 1 {name=l336 lab=vss}
T {drives the gates of 21 sample latches} 720 2045 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 2000 0 0 {name=Msb2p model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1060 2030 0 1 {name=l337 lab=smp}
C {lab_pin.sym} 1060 1970 0 1 {name=l338 lab=vdd}
C {lab_pin.sym} 1020 2000 0 0 {name=l339 lab=smpb}
C {lab_pin.sym} 1060 2000 0 1 {name=l340 lab=vdd}
T {drives the gates of 21 sample latches} 980 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 2000 0 0 {name=Msb2n model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1320 1970 0 1 {name=l341 lab=smp}
C {lab_pin.sym} 1320 2030 0 1 {name=l342 lab=vss}
C {lab_pin.sym} 1280 2000 0 0 {name=l343 lab=smpb}
C {lab_pin.sym} 1320 2000 0 1 {name=l344 lab=vss}
T {drives the gates of 21 sample latches} 1240 2045 0 0 0.15 0.15 {}
C {capa.sym} 0 2300 0 0 {name=C1 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 0 2270 0 1 {name=l345 lab=fwd}
C {lab_pin.sym} 0 2330 0 1 {name=l346 lab=vss}
C {capa.sym} 260 2300 0 0 {name=C2 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 260 2270 0 1 {name=l347 lab=fwd_i}
C {lab_pin.sym} 260 2330 0 1 {name=l348 lab=vss}
C {capa.sym} 520 2300 0 0 {name=C3 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 520 2270 0 1 {name=l349 lab=fwdb}
C {lab_pin.sym} 520 2330 0 1 {name=l350 lab=vss}
C {capa.sym} 780 2300 0 0 {name=C4 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 780 2270 0 1 {name=l351 lab=fwdb_i}
C {lab_pin.sym} 780 2330 0 1 {name=l352 lab=vss}
C {capa.sym} 1040 2300 0 0 {name=C5 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1040 2270 0 1 {name=l353 lab=lq_s1}
C {lab_pin.sym} 1040 2330 0 1 {name=l354 lab=vss}
C {capa.sym} 1300 2300 0 0 {name=C6 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1300 2270 0 1 {name=l355 lab=lqn_s1}
C {lab_pin.sym} 1300 2330 0 1 {name=l356 lab=vss}
C {capa.sym} 1560 2300 0 0 {name=C7 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1560 2270 0 1 {name=l357 lab=mask_n}
C {lab_pin.sym} 1560 2330 0 1 {name=l358 lab=vss}
C {capa.sym} 1820 2300 0 0 {name=C8 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1820 2270 0 1 {name=l359 lab=q}
C {lab_pin.sym} 1820 2330 0 1 {name=l360 lab=vss}
C {capa.sym} 0 2420 0 0 {name=C9 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 0 2390 0 1 {name=l361 lab=q_n}
C {lab_pin.sym} 0 2450 0 1 {name=l362 lab=vss}
C {capa.sym} 260 2420 0 0 {name=C10 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 260 2390 0 1 {name=l363 lab=rst_n}
C {lab_pin.sym} 260 2450 0 1 {name=l364 lab=vss}
C {capa.sym} 520 2420 0 0 {name=C11 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 520 2390 0 1 {name=l365 lab=rst_s1}
C {lab_pin.sym} 520 2450 0 1 {name=l366 lab=vss}
C {capa.sym} 780 2420 0 0 {name=C12 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 780 2390 0 1 {name=l367 lab=rst_s2}
C {lab_pin.sym} 780 2450 0 1 {name=l368 lab=vss}
C {capa.sym} 1040 2420 0 0 {name=C13 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1040 2390 0 1 {name=l369 lab=set_n}
C {lab_pin.sym} 1040 2450 0 1 {name=l370 lab=vss}
C {capa.sym} 1300 2420 0 0 {name=C14 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1300 2390 0 1 {name=l371 lab=set_s1}
C {lab_pin.sym} 1300 2450 0 1 {name=l372 lab=vss}
C {capa.sym} 1560 2420 0 0 {name=C15 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1560 2390 0 1 {name=l373 lab=set_s2}
C {lab_pin.sym} 1560 2450 0 1 {name=l374 lab=vss}
C {capa.sym} 1820 2420 0 0 {name=C16 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1820 2390 0 1 {name=l375 lab=smp}
C {lab_pin.sym} 1820 2450 0 1 {name=l376 lab=vss}
C {capa.sym} 0 2540 0 0 {name=C17 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 0 2510 0 1 {name=l377 lab=smp_i}
C {lab_pin.sym} 0 2570 0 1 {name=l378 lab=vss}
C {capa.sym} 260 2540 0 0 {name=C18 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 260 2510 0 1 {name=l379 lab=smp_n}
C {lab_pin.sym} 260 2570 0 1 {name=l380 lab=vss}
C {capa.sym} 520 2540 0 0 {name=C19 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 520 2510 0 1 {name=l381 lab=smpb}
C {lab_pin.sym} 520 2570 0 1 {name=l382 lab=vss}
C {capa.sym} 780 2540 0 0 {name=C20 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 780 2510 0 1 {name=l383 lab=spl_s1}
C {lab_pin.sym} 780 2570 0 1 {name=l384 lab=vss}
C {capa.sym} 1040 2540 0 0 {name=C21 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1040 2510 0 1 {name=l385 lab=start_d1}
C {lab_pin.sym} 1040 2570 0 1 {name=l386 lab=vss}
C {capa.sym} 1300 2540 0 0 {name=C22 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1300 2510 0 1 {name=l387 lab=start_d10}
C {lab_pin.sym} 1300 2570 0 1 {name=l388 lab=vss}
C {capa.sym} 1560 2540 0 0 {name=C23 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1560 2510 0 1 {name=l389 lab=start_d11}
C {lab_pin.sym} 1560 2570 0 1 {name=l390 lab=vss}
C {capa.sym} 1820 2540 0 0 {name=C24 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1820 2510 0 1 {name=l391 lab=start_d2}
C {lab_pin.sym} 1820 2570 0 1 {name=l392 lab=vss}
C {capa.sym} 0 2660 0 0 {name=C25 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 0 2630 0 1 {name=l393 lab=start_d3}
C {lab_pin.sym} 0 2690 0 1 {name=l394 lab=vss}
C {capa.sym} 260 2660 0 0 {name=C26 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 260 2630 0 1 {name=l395 lab=start_d4}
C {lab_pin.sym} 260 2690 0 1 {name=l396 lab=vss}
C {capa.sym} 520 2660 0 0 {name=C27 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 520 2630 0 1 {name=l397 lab=start_d5}
C {lab_pin.sym} 520 2690 0 1 {name=l398 lab=vss}
C {capa.sym} 780 2660 0 0 {name=C28 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 780 2630 0 1 {name=l399 lab=start_d6}
C {lab_pin.sym} 780 2690 0 1 {name=l400 lab=vss}
C {capa.sym} 1040 2660 0 0 {name=C29 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1040 2630 0 1 {name=l401 lab=start_d7}
C {lab_pin.sym} 1040 2690 0 1 {name=l402 lab=vss}
C {capa.sym} 1300 2660 0 0 {name=C30 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1300 2630 0 1 {name=l403 lab=start_d8}
C {lab_pin.sym} 1300 2690 0 1 {name=l404 lab=vss}
C {capa.sym} 1560 2660 0 0 {name=C31 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1560 2630 0 1 {name=l405 lab=start_d9}
C {lab_pin.sym} 1560 2690 0 1 {name=l406 lab=vss}
C {capa.sym} 1820 2660 0 0 {name=C32 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1820 2630 0 1 {name=l407 lab=stop_d1}
C {lab_pin.sym} 1820 2690 0 1 {name=l408 lab=vss}
C {capa.sym} 0 2780 0 0 {name=C33 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 0 2750 0 1 {name=l409 lab=stop_d10}
C {lab_pin.sym} 0 2810 0 1 {name=l410 lab=vss}
C {capa.sym} 260 2780 0 0 {name=C34 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 260 2750 0 1 {name=l411 lab=stop_d11}
C {lab_pin.sym} 260 2810 0 1 {name=l412 lab=vss}
C {capa.sym} 520 2780 0 0 {name=C35 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 520 2750 0 1 {name=l413 lab=stop_d2}
C {lab_pin.sym} 520 2810 0 1 {name=l414 lab=vss}
C {capa.sym} 780 2780 0 0 {name=C36 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 780 2750 0 1 {name=l415 lab=stop_d3}
C {lab_pin.sym} 780 2810 0 1 {name=l416 lab=vss}
C {capa.sym} 1040 2780 0 0 {name=C37 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1040 2750 0 1 {name=l417 lab=stop_d4}
C {lab_pin.sym} 1040 2810 0 1 {name=l418 lab=vss}
C {capa.sym} 1300 2780 0 0 {name=C38 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1300 2750 0 1 {name=l419 lab=stop_d5}
C {lab_pin.sym} 1300 2810 0 1 {name=l420 lab=vss}
C {capa.sym} 1560 2780 0 0 {name=C39 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1560 2750 0 1 {name=l421 lab=stop_d6}
C {lab_pin.sym} 1560 2810 0 1 {name=l422 lab=vss}
C {capa.sym} 1820 2780 0 0 {name=C40 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1820 2750 0 1 {name=l423 lab=stop_d7}
C {lab_pin.sym} 1820 2810 0 1 {name=l424 lab=vss}
C {capa.sym} 0 2900 0 0 {name=C41 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 0 2870 0 1 {name=l425 lab=stop_d8}
C {lab_pin.sym} 0 2930 0 1 {name=l426 lab=vss}
C {capa.sym} 260 2900 0 0 {name=C42 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 260 2870 0 1 {name=l427 lab=stop_d9}
C {lab_pin.sym} 260 2930 0 1 {name=l428 lab=vss}
C {capa.sym} 520 2900 0 0 {name=C43 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 520 2870 0 1 {name=l429 lab=stop_load}
C {lab_pin.sym} 520 2930 0 1 {name=l430 lab=vss}
C {devices/pfet.sym} 0 3100 0 0 {name=Msd12p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 3130 0 1 {name=l431 lab=start_d12}
C {lab_pin.sym} 20 3070 0 1 {name=l432 lab=vdd}
C {lab_pin.sym} -20 3100 0 0 {name=l433 lab=start_d11}
C {lab_pin.sym} 20 3100 0 1 {name=l434 lab=vdd}
T {sample delay, same stage as the chain} -60 3145 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 3100 0 0 {name=Msd12n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 280 3070 0 1 {name=l435 lab=start_d12}
C {lab_pin.sym} 280 3130 0 1 {name=l436 lab=vss}
C {lab_pin.sym} 240 3100 0 0 {name=l437 lab=start_d11}
C {lab_pin.sym} 280 3100 0 1 {name=l438 lab=vss}
T {sample delay, same stage as the chain} 200 3145 0 0 0.15 0.15 {}
C {devices/pfet.sym} 520 3100 0 0 {name=Msd13p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 540 3130 0 1 {name=l439 lab=start_d13}
C {lab_pin.sym} 540 3070 0 1 {name=l440 lab=vdd}
C {lab_pin.sym} 500 3100 0 0 {name=l441 lab=start_d12}
C {lab_pin.sym} 540 3100 0 1 {name=l442 lab=vdd}
T {sample delay, same stage as the chain} 460 3145 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 3100 0 0 {name=Msd13n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 800 3070 0 1 {name=l443 lab=start_d13}
C {lab_pin.sym} 800 3130 0 1 {name=l444 lab=vss}
C {lab_pin.sym} 760 3100 0 0 {name=l445 lab=start_d12}
C {lab_pin.sym} 800 3100 0 1 {name=l446 lab=vss}
T {sample delay, same stage as the chain} 720 3145 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 3100 0 0 {name=Msd14p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1060 3130 0 1 {name=l447 lab=start_d14}
C {lab_pin.sym} 1060 3070 0 1 {name=l448 lab=vdd}
C {lab_pin.sym} 1020 3100 0 0 {name=l449 lab=start_d13}
C {lab_pin.sym} 1060 3100 0 1 {name=l450 lab=vdd}
T {sample delay, same stage as the chain} 980 3145 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 3100 0 0 {name=Msd14n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1320 3070 0 1 {name=l451 lab=start_d14}
C {lab_pin.sym} 1320 3130 0 1 {name=l452 lab=vss}
C {lab_pin.sym} 1280 3100 0 0 {name=l453 lab=start_d13}
C {lab_pin.sym} 1320 3100 0 1 {name=l454 lab=vss}
T {sample delay, same stage as the chain} 1240 3145 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1560 3100 0 0 {name=Msd15p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1580 3130 0 1 {name=l455 lab=start_d15}
C {lab_pin.sym} 1580 3070 0 1 {name=l456 lab=vdd}
C {lab_pin.sym} 1540 3100 0 0 {name=l457 lab=start_d14}
C {lab_pin.sym} 1580 3100 0 1 {name=l458 lab=vdd}
T {sample delay, same stage as the chain} 1500 3145 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1820 3100 0 0 {name=Msd15n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1840 3070 0 1 {name=l459 lab=start_d15}
C {lab_pin.sym} 1840 3130 0 1 {name=l460 lab=vss}
C {lab_pin.sym} 1800 3100 0 0 {name=l461 lab=start_d14}
C {lab_pin.sym} 1840 3100 0 1 {name=l462 lab=vss}
T {sample delay, same stage as the chain} 1760 3145 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 3300 0 0 {name=Msd16p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 3330 0 1 {name=l463 lab=start_d16}
C {lab_pin.sym} 20 3270 0 1 {name=l464 lab=vdd}
C {lab_pin.sym} -20 3300 0 0 {name=l465 lab=start_d15}
C {lab_pin.sym} 20 3300 0 1 {name=l466 lab=vdd}
T {sample delay, same stage as the chain} -60 3345 0 0 0.15 0.15 {}
C {devices/nfet.sym} 260 3300 0 0 {name=Msd16n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 280 3270 0 1 {name=l467 lab=start_d16}
C {lab_pin.sym} 280 3330 0 1 {name=l468 lab=vss}
C {lab_pin.sym} 240 3300 0 0 {name=l469 lab=start_d15}
C {lab_pin.sym} 280 3300 0 1 {name=l470 lab=vss}
T {sample delay, same stage as the chain} 200 3345 0 0 0.15 0.15 {}
C {devices/pfet.sym} 520 3300 0 0 {name=Msd17p model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 540 3330 0 1 {name=l471 lab=start_d17}
C {lab_pin.sym} 540 3270 0 1 {name=l472 lab=vdd}
C {lab_pin.sym} 500 3300 0 0 {name=l473 lab=start_d16}
C {lab_pin.sym} 540 3300 0 1 {name=l474 lab=vdd}
T {sample delay, same stage as the chain} 460 3345 0 0 0.15 0.15 {}
C {devices/nfet.sym} 780 3300 0 0 {name=Msd17n model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 800 3270 0 1 {name=l475 lab=start_d17}
C {lab_pin.sym} 800 3330 0 1 {name=l476 lab=vss}
C {lab_pin.sym} 760 3300 0 0 {name=l477 lab=start_d16}
C {lab_pin.sym} 800 3300 0 1 {name=l478 lab=vss}
T {sample delay, same stage as the chain} 720 3345 0 0 0.15 0.15 {}
C {capa.sym} 0 3700 0 0 {name=C44 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 0 3670 0 1 {name=l479 lab=start_d12}
C {lab_pin.sym} 0 3730 0 1 {name=l480 lab=vss}
C {capa.sym} 260 3700 0 0 {name=C45 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 260 3670 0 1 {name=l481 lab=start_d13}
C {lab_pin.sym} 260 3730 0 1 {name=l482 lab=vss}
C {capa.sym} 520 3700 0 0 {name=C46 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 520 3670 0 1 {name=l483 lab=start_d14}
C {lab_pin.sym} 520 3730 0 1 {name=l484 lab=vss}
C {capa.sym} 780 3700 0 0 {name=C47 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 780 3670 0 1 {name=l485 lab=start_d15}
C {lab_pin.sym} 780 3730 0 1 {name=l486 lab=vss}
C {capa.sym} 1040 3700 0 0 {name=C48 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1040 3670 0 1 {name=l487 lab=start_d16}
C {lab_pin.sym} 1040 3730 0 1 {name=l488 lab=vss}
C {capa.sym} 1300 3700 0 0 {name=C49 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1300 3670 0 1 {name=l489 lab=start_d17}
C {lab_pin.sym} 1300 3730 0 1 {name=l490 lab=vss}
