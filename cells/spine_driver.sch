v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tapered driver from the adjuster into the first spine segment} -300 -300 0 0 0.3 0.3 {}
C {devices/pfet.sym} 0 -150 0 0 {name=MP1 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l2 lab=stage1}
C {lab_pin.sym} -20 -150 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=vdd}
T {16 fins: fan-out of 4 from the adjuster's output stage} -60 -110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 0 0 0 {name=MN1 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=stage1}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {devices/pfet.sym} 300 -150 0 0 {name=MP2 model=pmos_slvt l=20n nfin=64}
C {lab_pin.sym} 320 -180 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -120 0 1 {name=l10 lab=stage2}
C {lab_pin.sym} 280 -150 0 0 {name=l11 lab=stage1}
C {lab_pin.sym} 320 -150 0 1 {name=l12 lab=vdd}
T {64 fins: taper of 4} 240 -110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 300 0 0 0 {name=MN2 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=stage2}
C {lab_pin.sym} 320 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=stage1}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=vss}
C {devices/pfet.sym} 600 -150 0 0 {name=MP3 model=pmos_slvt l=20n nfin=256}
C {lab_pin.sym} 620 -180 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 620 -120 0 1 {name=l18 lab=out}
C {lab_pin.sym} 580 -150 0 0 {name=l19 lab=stage2}
C {lab_pin.sym} 620 -150 0 1 {name=l20 lab=vdd}
T {256 fins: as a spine repeater, for a 30 ps slew at ss into the segment} 540 -110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 600 0 0 0 {name=MN3 model=nmos_slvt l=20n nfin=256}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=out}
C {lab_pin.sym} 620 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l23 lab=stage2}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=vss}
C {capa.sym} 0 200 0 0 {name=CW0 value=\{cwire*cscale\}}
C {lab_pin.sym} 0 170 0 1 {name=l25 lab=stage1}
C {lab_pin.sym} 0 230 0 1 {name=l26 lab=vss}
C {capa.sym} 120 200 0 0 {name=CW1 value=\{cwire*cscale\}}
C {lab_pin.sym} 120 170 0 1 {name=l27 lab=stage2}
C {lab_pin.sym} 120 230 0 1 {name=l28 lab=vss}
C {capa.sym} 240 200 0 0 {name=CW2 value=\{cwire*cscale\}}
C {lab_pin.sym} 240 170 0 1 {name=l29 lab=out}
C {lab_pin.sym} 240 230 0 1 {name=l30 lab=vss}
C {ipin.sym} -500 -300 0 0 {name=p31 lab=in}
C {opin.sym} -500 -260 0 0 {name=p32 lab=out}
C {iopin.sym} -500 -220 0 0 {name=p33 lab=vdd}
C {iopin.sym} -500 -180 0 0 {name=p34 lab=vss}
