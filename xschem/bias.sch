v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -220 0 0 {name=p3 lab=ib_ota}
C {opin.sym} -400 -180 0 0 {name=p4 lab=ib_cmfb}
T {CORE} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPA L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l5 lab=na}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=vp}
C {lab_pin.sym} 20 -330 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=vdd}
T {long and larger than the first cut, the mirrors hold the OTA current to a few percent under mismatch} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPB L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l9 lab=vp}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=vp}
C {lab_pin.sym} 320 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=vdd}
T {matched to MPA} 360 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -120 0 0 {name=MNA L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l13 lab=na}
C {lab_pin.sym} -20 -120 0 0 {name=l14 lab=na}
C {lab_pin.sym} 20 -90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -120 0 1 {name=l16 lab=vss}
T {0.5 uA a branch} 60 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -120 0 0 {name=MNB L=2 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=l17 lab=vp}
C {lab_pin.sym} 280 -120 0 0 {name=l18 lab=na}
C {lab_pin.sym} 320 -90 0 1 {name=l19 lab=ns}
C {lab_pin.sym} 320 -120 0 1 {name=l20 lab=vss}
T {K = 8 fingers of MNA} 360 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -120 0 0 {name=R1 L=104 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -150 0 1 {name=l21 lab=ns}
C {lab_pin.sym} 600 -90 0 1 {name=l22 lab=r1}
C {lab_pin.sym} 580 -120 0 0 {name=l23 lab=vss}
T {nVt ln(8) / 0.5 uA} 630 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 -120 0 0 {name=R2 L=104 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -150 0 1 {name=l24 lab=r1}
C {lab_pin.sym} 720 -90 0 1 {name=l25 lab=r2}
C {lab_pin.sym} 700 -120 0 0 {name=l26 lab=vss}
T {unit of R1} 750 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 -120 0 0 {name=R3 L=104 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -150 0 1 {name=l27 lab=r2}
C {lab_pin.sym} 840 -90 0 1 {name=l28 lab=r3}
C {lab_pin.sym} 820 -120 0 0 {name=l29 lab=vss}
T {unit of R1} 870 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 960 -120 0 0 {name=R4 L=104 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 960 -150 0 1 {name=l30 lab=r3}
C {lab_pin.sym} 960 -90 0 1 {name=l31 lab=r4}
C {lab_pin.sym} 940 -120 0 0 {name=l32 lab=vss}
T {unit of R1} 990 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 -120 0 0 {name=R5 L=104 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -150 0 1 {name=l33 lab=r4}
C {lab_pin.sym} 1080 -90 0 1 {name=l34 lab=r5}
C {lab_pin.sym} 1060 -120 0 0 {name=l35 lab=vss}
T {unit of R1} 1110 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 -120 0 0 {name=R6 L=104 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -150 0 1 {name=l36 lab=r5}
C {lab_pin.sym} 1200 -90 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1180 -120 0 0 {name=l38 lab=vss}
T {unit of R1} 1230 -80 0 0 0.2 0.2 {}
T {START-UP} 0 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MS1 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l39 lab=s1}
C {lab_pin.sym} -20 200 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l42 lab=vdd}
T {stack keeps the pull-up near 0.1 uA} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MS2 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l43 lab=s2}
C {lab_pin.sym} 180 200 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 220 170 0 1 {name=l45 lab=s1}
C {lab_pin.sym} 220 200 0 1 {name=l46 lab=vdd}
T {unit of MS1} 260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MS3 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l47 lab=s3}
C {lab_pin.sym} 380 200 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 420 170 0 1 {name=l49 lab=s2}
C {lab_pin.sym} 420 200 0 1 {name=l50 lab=vdd}
T {unit of MS1} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MS4 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l51 lab=s4}
C {lab_pin.sym} 580 200 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 620 170 0 1 {name=l53 lab=s3}
C {lab_pin.sym} 620 200 0 1 {name=l54 lab=vdd}
T {unit of MS1} 660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MS5 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l55 lab=s5}
C {lab_pin.sym} 780 200 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 820 170 0 1 {name=l57 lab=s4}
C {lab_pin.sym} 820 200 0 1 {name=l58 lab=vdd}
T {unit of MS1} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MS6 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l59 lab=x}
C {lab_pin.sym} 980 200 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 1020 170 0 1 {name=l61 lab=s5}
C {lab_pin.sym} 1020 200 0 1 {name=l62 lab=vdd}
T {unit of MS1} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MSD L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l63 lab=x}
C {lab_pin.sym} -20 400 0 0 {name=l64 lab=na}
C {lab_pin.sym} 20 430 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l66 lab=vss}
T {outsinks the pull-up once running} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=MSI L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l67 lab=vp}
C {lab_pin.sym} 280 400 0 0 {name=l68 lab=x}
C {lab_pin.sym} 320 430 0 1 {name=l69 lab=na}
C {lab_pin.sym} 320 400 0 1 {name=l70 lab=vss}
T {injects until na rises} 360 390 0 0 0.2 0.2 {}
T {OUTPUTS} 0 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MO1A L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l71 lab=ib_ota}
C {lab_pin.sym} -20 660 0 0 {name=l72 lab=vp}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l74 lab=vdd}
T {two units of MPB give 1 uA} 60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 660 0 0 {name=MO1B L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 690 0 1 {name=l75 lab=ib_ota}
C {lab_pin.sym} 230 660 0 0 {name=l76 lab=vp}
C {lab_pin.sym} 270 630 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 270 660 0 1 {name=l78 lab=vdd}
T {unit of MO1A} 310 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 660 0 0 {name=MO2A L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 690 0 1 {name=l79 lab=ib_cmfb}
C {lab_pin.sym} 480 660 0 0 {name=l80 lab=vp}
C {lab_pin.sym} 520 630 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 520 660 0 1 {name=l82 lab=vdd}
T {unit of MO1A} 560 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 660 0 0 {name=MO2B L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 690 0 1 {name=l83 lab=ib_cmfb}
C {lab_pin.sym} 730 660 0 0 {name=l84 lab=vp}
C {lab_pin.sym} 770 630 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 770 660 0 1 {name=l86 lab=vdd}
T {unit of MO1A} 810 650 0 0 0.2 0.2 {}
