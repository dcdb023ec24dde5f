v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {START-UP} 20 -110 0 0 0.4 0.4 {}
T {stack keeps the pull-up near 0.1 uA} 100 -30 0 0 0.2 0.2 {}
T {unit of MS1} 200 170 0 0 0.2 0.2 {}
T {unit of MS1} 200 270 0 0 0.2 0.2 {}
T {unit of MS1} 200 370 0 0 0.2 0.2 {}
T {unit of MS1} 200 470 0 0 0.2 0.2 {}
T {unit of MS1} 200 570 0 0 0.2 0.2 {}
T {outsinks the pull-up once running} 360 830 0 0 0.2 0.2 {}
T {injects until na rises} 600 110 0 1 0.2 0.2 {}
T {CORE} 460 -110 0 0 0.4 0.4 {}
T {nVt ln(8) / 0.5 uA} 880 370 0 0 0.2 0.2 {}
T {unit of R1} 880 470 0 0 0.2 0.2 {}
T {unit of R1} 880 570 0 0 0.2 0.2 {}
T {unit of R1} 880 670 0 0 0.2 0.2 {}
T {unit of R1} 880 770 0 0 0.2 0.2 {}
T {unit of R1} 880 870 0 0 0.2 0.2 {}
T {long and larger than the first cut, the mirrors hold the OTA current to a few percent under mismatch} 420 -30 0 0 0.2 0.2 {}
T {matched to MPA} 880 70 0 0 0.2 0.2 {}
T {0.5 uA a branch} 500 310 0 0 0.2 0.2 {}
T {K = 8 fingers of MNA} 880 250 0 0 0.2 0.2 {}
T {OUTPUTS} 1000 -110 0 0 0.4 0.4 {}
N 40 80 80 80 {lab=vss}
N 120 0 120 80 {lab=vdd}
N 40 180 80 180 {lab=vss}
N 120 110 120 150 {lab=s1}
N 40 280 80 280 {lab=vss}
N 120 210 120 250 {lab=s2}
N 40 380 80 380 {lab=vss}
N 120 310 120 350 {lab=s3}
N 40 480 80 480 {lab=vss}
N 120 410 120 450 {lab=s4}
N 40 580 80 580 {lab=vss}
N 120 510 120 550 {lab=s5}
N 40 80 40 940 {lab=vss}
N 340 760 340 940 {lab=vss}
N 120 610 120 640 {lab=x}
N 120 640 340 640 {lab=x}
N 340 170 340 730 {lab=x}
N 340 170 580 170 {lab=x}
N 460 0 460 80 {lab=vdd}
N 460 260 460 940 {lab=vss}
N 780 0 780 80 {lab=vdd}
N 460 110 460 230 {lab=na}
N 500 260 740 260 {lab=na}
N 500 210 500 260 {lab=na}
N 460 210 500 210 {lab=na}
N 280 760 300 760 {lab=na}
N 280 210 280 760 {lab=na}
N 280 210 460 210 {lab=na}
N 620 200 620 260 {lab=na}
N 500 80 740 80 {lab=vp}
N 620 80 620 140 {lab=vp}
N 720 80 720 150 {lab=vp}
N 720 150 780 150 {lab=vp}
N 780 110 780 230 {lab=vp}
N 780 290 780 330 {lab=ns}
N 780 390 780 430 {lab=r1}
N 780 490 780 530 {lab=r2}
N 780 590 780 630 {lab=r3}
N 780 690 780 730 {lab=r4}
N 780 790 780 830 {lab=r5}
N 780 890 780 940 {lab=vss}
N 760 360 760 940 {lab=vss}
N 0 0 780 0 {lab=vdd}
N 0 940 780 940 {lab=vss}
C {iopin.sym} 0 0 2 0 {name=p1 lab=vdd}
C {iopin.sym} 0 940 2 0 {name=p2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 80 0 1 {name=MPA L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 80 0 0 {name=MPB L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 260 0 1 {name=MNA L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 260 0 0 {name=MNB L=2 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 360 0 0 {name=R1 L=104 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 460 0 0 {name=R2 L=104 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 560 0 0 {name=R3 L=104 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 660 0 0 {name=R4 L=104 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 760 0 0 {name=R5 L=104 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 860 0 0 {name=R6 L=104 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 100 80 0 0 {name=MS1 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 180 0 0 {name=MS2 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 280 0 0 {name=MS3 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 380 0 0 {name=MS4 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 480 0 0 {name=MS5 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 580 0 0 {name=MS6 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 760 0 0 {name=MSD L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 170 0 0 {name=MSI L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 180 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 130 0 0 {name=l2 lab=s1}
C {lab_pin.sym} 120 280 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 230 0 0 {name=l4 lab=s2}
C {lab_pin.sym} 120 380 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 120 330 0 0 {name=l6 lab=s3}
C {lab_pin.sym} 120 480 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 120 430 0 0 {name=l8 lab=s4}
C {lab_pin.sym} 120 580 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 120 530 0 0 {name=l10 lab=s5}
C {lab_wire.sym} 240 640 0 0 {name=l11 lab=x}
C {lab_pin.sym} 780 260 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 620 170 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 460 140 0 0 {name=l14 lab=na}
C {lab_pin.sym} 780 200 0 1 {name=l15 lab=vp}
C {lab_pin.sym} 780 310 0 1 {name=l16 lab=ns}
C {lab_pin.sym} 780 410 0 1 {name=l17 lab=r1}
C {lab_pin.sym} 780 510 0 1 {name=l18 lab=r2}
C {lab_pin.sym} 780 610 0 1 {name=l19 lab=r3}
C {lab_pin.sym} 780 710 0 1 {name=l20 lab=r4}
C {lab_pin.sym} 780 810 0 1 {name=l21 lab=r5}
T {0.7 of release 1, stage 1 near 12.5 uA} 1040 -30 0 0 0.2 0.2 {}
T {half of release 1} 1240 -30 0 0 0.2 0.2 {}
T {reference of the driver CM sense} 1440 -30 0 0 0.2 0.2 {}
T {one unit, as MPB} 1640 -30 0 0 0.2 0.2 {}
C {opin.sym} 2000 300 0 0 {name=p3 lab=ib_ota}
C {opin.sym} 2000 340 0 0 {name=p4 lab=ib_cmfb}
C {opin.sym} 2000 380 0 0 {name=p5 lab=ib_driver}
C {opin.sym} 2000 420 0 0 {name=p6 lab=ib_rrl}
C {sky130_fd_pr/pfet_01v8.sym} 1000 80 0 0 {name=MOTA L=8 W=5.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 50 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 980 80 0 0 {name=l102 lab=vp}
C {lab_pin.sym} 1020 110 0 1 {name=l103 lab=ib_ota}
C {lab_pin.sym} 1020 80 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 80 0 0 {name=MOCMFB L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 50 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1180 80 0 0 {name=l106 lab=vp}
C {lab_pin.sym} 1220 110 0 1 {name=l107 lab=ib_cmfb}
C {lab_pin.sym} 1220 80 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 80 0 0 {name=MODRV L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 50 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1380 80 0 0 {name=l110 lab=vp}
C {lab_pin.sym} 1420 110 0 1 {name=l111 lab=ib_driver}
C {lab_pin.sym} 1420 80 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 80 0 0 {name=MORRL L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 50 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1580 80 0 0 {name=l114 lab=vp}
C {lab_pin.sym} 1620 110 0 1 {name=l115 lab=ib_rrl}
C {lab_pin.sym} 1620 80 0 1 {name=l116 lab=vdd}
