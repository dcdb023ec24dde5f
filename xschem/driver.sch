v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {GAIN STAGE} 300 -160 0 0 0.4 0.4 {}
T {COMPENSATION} 1400 -160 0 0 0.4 0.4 {}
T {STAGE 1 COMMON MODE} 2000 -160 0 0 0.4 0.4 {}
T {common source, weak inversion, gm 35 uS at 2 uA, 42 uS at fast_hot} 440 40 0 0 0.2 0.2 {}
T {common source, weak inversion, gm 35 uS at 2 uA, 42 uS at fast_hot} 1040 40 0 0 0.2 0.2 {}
T {ibias diode, 0.3 uA, feeds the reference only} 40 560 0 0 0.2 0.2 {}
T {sink under cmc, the whole branch, so the CM loop keeps its gain} 640 600 0 0 0.2 0.2 {}
T {sink under cmc, the whole branch, so the CM loop keeps its gain} 1240 600 0 0 0.2 0.2 {}
T {nulling resistor, 2 x 28 kOhm, above 1/gm2, zero near the crossover} 1440 240 0 0 0.2 0.2 {}
T {12 pF Miller capacitor, sized for a network whose feedback rises 3x above 20 kHz} 1440 400 0 0 0.2 0.2 {}
T {nulling resistor, 2 x 28 kOhm, above 1/gm2, zero near the crossover} 1740 240 0 0 0.2 0.2 {}
T {12 pF Miller capacitor, sized for a network whose feedback rises 3x above 20 kHz} 1740 400 0 0 0.2 0.2 {}
T {CM sense, 1/16 of MPa by area, a tenth of its current} 2040 40 0 0 0.2 0.2 {}
T {CM sense, 1/16 of MPb by area} 2240 40 0 0 0.2 0.2 {}
T {sense diode} 2040 560 0 0 0.2 0.2 {}
T {takes the sensed current from cmo} 2240 560 0 0 0.2 0.2 {}
T {reference feed, 1:1 with MNB} 2640 560 0 0 0.2 0.2 {}
T {reference diode} 2640 40 0 0 0.2 0.2 {}
T {reference into cmo, 1.5x MPR} 2840 40 0 0 0.2 0.2 {}
T {cmo diode, a quarter of the OTA's MC sinks that mirror it, so their current barely moves the driver's} 2840 560 0 0 0.2 0.2 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=inn}
C {opin.sym} -200 -140 0 0 {name=p5 lab=outp}
C {opin.sym} -200 -100 0 0 {name=p6 lab=outn}
C {ipin.sym} -200 -60 0 0 {name=p7 lab=cmc}
C {opin.sym} -200 -20 0 0 {name=p8 lab=cmo}
C {ipin.sym} -200 20 0 0 {name=p9 lab=ibias}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MPa L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 380 100 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 420 130 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 420 100 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MPb L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 980 100 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 1020 130 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 1020 100 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MNB L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} -20 500 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 530 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 540 0 0 {name=MNCa L=12 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 510 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 580 540 0 0 {name=l18 lab=cmc}
C {lab_pin.sym} 620 570 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 620 540 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 540 0 0 {name=MNCb L=12 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 510 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 1180 540 0 0 {name=l26 lab=cmc}
C {lab_pin.sym} 1220 570 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1220 540 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 200 0 0 {name=RZa1 L=120 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 0 1 {name=l29 lab=inp}
C {lab_pin.sym} 1400 230 0 1 {name=l30 lab=za1}
C {lab_pin.sym} 1380 200 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 300 0 0 {name=RZa2 L=120 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 270 0 1 {name=l32 lab=za1}
C {lab_pin.sym} 1400 330 0 1 {name=l33 lab=za}
C {lab_pin.sym} 1380 300 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 420 0 0 {name=CMa W=78 L=78 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 390 0 1 {name=l35 lab=za}
C {lab_pin.sym} 1400 450 0 1 {name=l36 lab=outp}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 200 0 0 {name=RZb1 L=120 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 170 0 1 {name=l37 lab=inn}
C {lab_pin.sym} 1700 230 0 1 {name=l38 lab=zb1}
C {lab_pin.sym} 1680 200 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 300 0 0 {name=RZb2 L=120 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 270 0 1 {name=l40 lab=zb1}
C {lab_pin.sym} 1700 330 0 1 {name=l41 lab=zb}
C {lab_pin.sym} 1680 300 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 420 0 0 {name=CMb W=78 L=78 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1700 390 0 1 {name=l43 lab=zb}
C {lab_pin.sym} 1700 450 0 1 {name=l44 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=MSa L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1980 100 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 2020 130 0 1 {name=l47 lab=sense}
C {lab_pin.sym} 2020 100 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=MSb L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2180 100 0 0 {name=l50 lab=inn}
C {lab_pin.sym} 2220 130 0 1 {name=l51 lab=sense}
C {lab_pin.sym} 2220 100 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 500 0 0 {name=MNS L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l53 lab=sense}
C {lab_pin.sym} 1980 500 0 0 {name=l54 lab=sense}
C {lab_pin.sym} 2020 530 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2020 500 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 500 0 0 {name=MNM L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 470 0 1 {name=l57 lab=cmo}
C {lab_pin.sym} 2180 500 0 0 {name=l58 lab=sense}
C {lab_pin.sym} 2220 530 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2220 500 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 500 0 0 {name=MNR L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 470 0 1 {name=l61 lab=reference}
C {lab_pin.sym} 2580 500 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 2620 530 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2620 500 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 100 0 0 {name=MPR L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 70 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2580 100 0 0 {name=l66 lab=reference}
C {lab_pin.sym} 2620 130 0 1 {name=l67 lab=reference}
C {lab_pin.sym} 2620 100 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 100 0 0 {name=MPC L=8 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 70 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2780 100 0 0 {name=l70 lab=reference}
C {lab_pin.sym} 2820 130 0 1 {name=l71 lab=cmo}
C {lab_pin.sym} 2820 100 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 500 0 0 {name=MNO L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 470 0 1 {name=l73 lab=cmo}
C {lab_pin.sym} 2780 500 0 0 {name=l74 lab=cmo}
C {lab_pin.sym} 2820 530 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2820 500 0 1 {name=l76 lab=vss}
