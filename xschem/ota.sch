v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} 120 -230 0 0 0.4 0.4 {}
T {INPUT STAGE} 1240 -230 0 0 0.4 0.4 {}
T {OUTPUT STAGE} 2500 -230 0 0 0.4 0.4 {}
T {bulk driven, W/L 150, own well} 1310 450 0 0 0.2 0.2 {}
T {bulk driven, 2x M2 for 2.3 uA, own well} 1510 450 0 0 0.2 0.2 {}
T {bulk driven, W/L 150, own well} 2250 450 0 1 0.2 0.2 {}
T {bulk driven, 2x M2 for 2.3 uA, own well} 2050 450 0 1 0.2 0.2 {}
T {replica of MF, one finger of the same width} 870 250 0 0 0.2 0.2 {}
T {PTAT drop, vcr - P tracks the vdsat of M1} 890 410 0 0 0.2 0.2 {}
T {replica of M2, bulk on inn, M2 density} 1010 570 0 0 0.2 0.2 {}
T {self-cascode, W/L 20x M9} 3110 250 0 0 0.2 0.2 {}
T {self-cascode, W/L 20x M9} 3490 250 0 1 0.2 0.2 {}
T {output source a to outn} 3110 90 0 0 0.2 0.2 {}
T {output source b to outp} 3490 90 0 1 0.2 0.2 {}
T {FVF mirror shunt} 2450 90 0 1 0.2 0.2 {}
T {FVF mirror shunt} 4150 90 0 0 0.2 0.2 {}
T {FVF mirror follower, sets fa} 2790 300 0 0 0.2 0.2 {}
T {FVF mirror follower, sets fa} 3810 300 0 1 0.2 0.2 {}
T {replica of M2, bulk on inp, M2 density} 690 570 0 1 0.2 0.2 {}
T {vfb diode, long so the FVF mirror input sits near vdd-0.25, large for matching} 340 -40 0 1 0.2 0.2 {}
T {vb1 feed 0.18 uA} 420 -40 0 0 0.2 0.2 {}
T {replica feed diode, weak inversion} 700 -40 0 1 0.2 0.2 {}
T {replica feed, own low-overdrive gate so it stays saturated at slow_cold} 740 -40 0 0 0.2 0.2 {}
T {native follower, 4 um fingers like MR, weak inversion so its Vgs stays small} 1040 -70 0 0 0.2 0.2 {}
T {FVF shunt, bulk on vdd: the body effect widens the window between M1 and M2 saturation} 1260 -40 0 0 0.2 0.2 {}
T {FVF shunt, bulk on vdd: the body effect widens the window between M1 and M2 saturation} 2300 -40 0 1 0.2 0.2 {}
T {ibias diode, 1 uA} 220 880 0 1 0.2 0.2 {}
T {vfb branch sink 0.22 uA} 260 880 0 0 0.2 0.2 {}
T {vb1 diode, high Vgs for M6 triode and the I_B sinks} 420 880 0 0 0.2 0.2 {}
T {replica feed sink 0.29 uA} 620 910 0 0 0.2 0.2 {}
T {vg about 20 mV from replica current} 830 880 0 0 0.2 0.2 {}
T {I_B sink upper half, low gm for noise} 1260 880 0 0 0.2 0.2 {}
T {I_B sink upper half, low gm for noise} 2300 880 0 1 0.2 0.2 {}
T {I_B sink lower half} 1260 910 0 0 0.2 0.2 {}
T {triode degeneration, gm4 r6 about 0.07 keeps PPF loop near 0.78} 1460 910 0 0 0.2 0.2 {}
T {load diode, 82 um2, halves of 10.3 um stay in the model bin of the whole} 1460 940 0 0 0.2 0.2 {}
T {PPF, alpha 0.73, halves of 7 um stay in the model bin of the whole} 1700 970 0 1 0.2 0.2 {}
T {PPF, alpha 0.73, halves of 7 um stay in the model bin of the whole} 1860 910 0 0 0.2 0.2 {}
T {load diode, 82 um2, halves of 10.3 um stay in the model bin of the whole} 2100 970 0 1 0.2 0.2 {}
T {triode degeneration, gm4 r6 about 0.07 keeps PPF loop near 0.78} 2100 1000 0 1 0.2 0.2 {}
T {I_B sink lower half} 2300 940 0 1 0.2 0.2 {}
T {load mirror, short L keeps the Xa pole up, halves of 7 um} 2500 880 0 0 0.2 0.2 {}
T {follower bias 0.22 uA} 2740 910 0 0 0.2 0.2 {}
T {output sink b to outn, sized as M5} 2980 880 0 0 0.2 0.2 {}
T {CM sink, long for output resistance} 3140 910 0 0 0.2 0.2 {}
T {self-cascode upper device, long L for output resistance} 2980 940 0 0 0.2 0.2 {}
T {self-cascode upper device, long L for output resistance} 3620 880 0 1 0.2 0.2 {}
T {CM sink, long for output resistance} 3460 970 0 1 0.2 0.2 {}
T {output sink a to outp, sized as M5} 3620 910 0 1 0.2 0.2 {}
T {follower bias 0.22 uA} 3860 880 0 1 0.2 0.2 {}
T {load mirror, short L keeps the Xa pole up, halves of 7 um} 4100 910 0 1 0.2 0.2 {}
N 180 740 180 860 {lab=vss}
N 300 740 300 860 {lab=vss}
N 460 740 460 860 {lab=vss}
N 300 0 300 100 {lab=vdd}
N 460 0 460 100 {lab=vdd}
N 220 740 260 740 {lab=ibias}
N 180 640 180 710 {lab=ibias}
N 0 640 180 640 {lab=ibias}
N 240 680 240 740 {lab=ibias}
N 180 680 240 680 {lab=ibias}
N 300 130 300 710 {lab=vfb}
N 340 100 420 100 {lab=vfb}
N 360 100 360 160 {lab=vfb}
N 300 160 360 160 {lab=vfb}
N 460 130 460 710 {lab=vb1}
N 420 680 420 740 {lab=vb1}
N 420 680 460 680 {lab=vb1}
N 660 0 660 100 {lab=vdd}
N 780 0 780 100 {lab=vdd}
N 660 740 660 860 {lab=vss}
N 700 100 740 100 {lab=vfr}
N 720 100 720 160 {lab=vfr}
N 660 160 720 160 {lab=vfr}
N 660 130 660 710 {lab=vfr}
N 780 130 780 230 {lab=cr}
N 740 190 740 260 {lab=cr}
N 740 190 780 190 {lab=cr}
N 780 290 780 390 {lab=nr}
N 780 450 780 550 {lab=pr}
N 780 510 920 510 {lab=pr}
N 920 510 920 550 {lab=pr}
N 820 580 880 580 {lab=vg}
N 780 610 780 650 {lab=vg}
N 780 650 920 650 {lab=vg}
N 920 610 920 650 {lab=vg}
N 850 580 850 650 {lab=vg}
N 850 650 850 710 {lab=vg}
N 850 770 850 860 {lab=vss}
N 830 740 830 860 {lab=vss}
N 1080 0 1080 70 {lab=vdd}
N 780 160 1040 160 {lab=cr}
N 1040 100 1040 160 {lab=cr}
N 1300 290 1300 390 {lab=p}
N 1300 450 1300 550 {lab=ra}
N 1300 610 1300 710 {lab=ma}
N 1300 740 1300 860 {lab=vss}
N 1200 510 1300 510 {lab=ra}
N 1200 260 1200 510 {lab=ra}
N 1200 260 1260 260 {lab=ra}
N 1260 580 1260 740 {lab=vb1}
N 1500 450 1500 550 {lab=xa}
N 1500 610 1500 710 {lab=sa}
N 1500 740 1500 860 {lab=vss}
N 1460 510 1460 580 {lab=xa}
N 1460 510 1500 510 {lab=xa}
N 1420 740 1460 740 {lab=vb1}
N 1300 180 1300 230 {lab=vcr}
N 2260 290 2260 390 {lab=q}
N 2260 450 2260 550 {lab=rb}
N 2260 610 2260 710 {lab=mb}
N 2260 740 2260 860 {lab=vss}
N 2260 510 2360 510 {lab=rb}
N 2360 260 2360 510 {lab=rb}
N 2300 260 2360 260 {lab=rb}
N 2300 580 2300 740 {lab=vb1}
N 2060 450 2060 550 {lab=xb}
N 2060 610 2060 710 {lab=sb}
N 2060 740 2060 860 {lab=vss}
N 2100 510 2100 580 {lab=xb}
N 2060 510 2100 510 {lab=xb}
N 2100 740 2140 740 {lab=vb1}
N 2260 180 2260 230 {lab=vcr}
N 1080 130 1080 180 {lab=vcr}
N 1080 180 2260 180 {lab=vcr}
N 1300 330 2060 330 {lab=p}
N 2060 330 2060 390 {lab=p}
N 1500 350 2260 350 {lab=q}
N 1500 350 1500 390 {lab=q}
N 920 650 980 650 {lab=vg}
N 980 470 980 650 {lab=vg}
N 980 470 2300 470 {lab=vg}
N 1260 420 1260 470 {lab=vg}
N 1460 420 1460 470 {lab=vg}
N 2100 420 2100 470 {lab=vg}
N 2300 420 2300 470 {lab=vg}
N 1660 740 1660 860 {lab=vss}
N 1900 740 1900 860 {lab=vss}
N 1660 510 1660 710 {lab=xa}
N 1500 510 1660 510 {lab=xa}
N 1900 510 1900 710 {lab=xb}
N 1900 510 2060 510 {lab=xb}
N 1700 740 1720 740 {lab=xb}
N 1720 670 1720 740 {lab=xb}
N 1720 670 1900 670 {lab=xb}
N 1840 740 1860 740 {lab=xa}
N 1840 650 1840 740 {lab=xa}
N 1660 650 1840 650 {lab=xa}
N 2540 0 2540 100 {lab=vdd}
N 2540 740 2540 860 {lab=vss}
N 2780 740 2780 860 {lab=vss}
N 3020 0 3020 100 {lab=vdd}
N 3020 740 3020 860 {lab=vss}
N 3180 740 3180 860 {lab=vss}
N 2540 130 2540 710 {lab=fa}
N 2540 190 2780 190 {lab=fa}
N 2780 190 2780 230 {lab=fa}
N 2780 290 2780 710 {lab=ga}
N 2580 100 2980 100 {lab=ga}
N 2980 100 2980 340 {lab=ga}
N 2780 340 2980 340 {lab=ga}
N 3020 130 3020 230 {lab=ca}
N 3020 290 3020 550 {lab=outn}
N 3020 610 3020 710 {lab=db}
N 2980 580 2980 740 {lab=xb}
N 3180 420 3180 710 {lab=outn}
N 3020 420 3180 420 {lab=outn}
N 4060 0 4060 100 {lab=vdd}
N 4060 740 4060 860 {lab=vss}
N 3820 740 3820 860 {lab=vss}
N 3580 0 3580 100 {lab=vdd}
N 3580 740 3580 860 {lab=vss}
N 3420 740 3420 860 {lab=vss}
N 4060 130 4060 710 {lab=fb}
N 3820 190 4060 190 {lab=fb}
N 3820 190 3820 230 {lab=fb}
N 3820 290 3820 710 {lab=gb}
N 3620 100 4020 100 {lab=gb}
N 3620 100 3620 340 {lab=gb}
N 3620 340 3820 340 {lab=gb}
N 3580 130 3580 230 {lab=cb}
N 3580 290 3580 550 {lab=outp}
N 3580 610 3580 710 {lab=da}
N 3620 580 3620 740 {lab=xa}
N 3420 420 3420 710 {lab=outp}
N 3420 420 3580 420 {lab=outp}
N 0 0 4060 0 {lab=vdd}
N 0 860 4060 860 {lab=vss}
C {iopin.sym} 0 0 2 0 {name=p1 lab=vdd}
C {iopin.sym} 0 860 2 0 {name=p2 lab=vss}
C {ipin.sym} 0 240 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 280 0 0 {name=p4 lab=inn}
C {opin.sym} 4200 380 0 0 {name=p5 lab=outp}
C {opin.sym} 4200 420 0 0 {name=p6 lab=outn}
C {ipin.sym} 0 320 0 0 {name=p7 lab=cmc}
C {ipin.sym} 0 640 0 0 {name=p8 lab=ibias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 740 0 1 {name=MB0 L=20 W=8.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 740 0 0 {name=MBD L=20 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 100 0 1 {name=MPD L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 100 0 0 {name=MVS L=16 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 740 0 0 {name=MVB L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 100 0 0 {name=MRS L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 760 260 0 0 {name=MR L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 580 0 1 {name=M2RP L=1 W=23 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 580 0 0 {name=M2RN L=1 W=23 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1060 100 0 0 {name=MF L=0.9 W=120 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 580 0 0 {name=MAa L=20 W=8.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 740 0 0 {name=MA2a L=20 W=8.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 580 0 1 {name=MAb L=20 W=8.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 740 0 1 {name=MA2b L=20 W=8.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 260 0 0 {name=M1a L=6 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 260 0 1 {name=M1b L=6 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 420 0 0 {name=M2a L=1 W=300 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2280 420 0 1 {name=M2b L=1 W=300 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 420 0 0 {name=M3a L=1 W=300 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2080 420 0 1 {name=M3b L=1 W=300 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 580 0 0 {name=M4a L=4 W=20.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 580 0 1 {name=M4b L=4 W=20.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 740 0 0 {name=M6a L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 740 0 1 {name=M6b L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 740 0 1 {name=M7a L=4 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 740 0 0 {name=M7b L=4 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 740 0 0 {name=M5a L=2.95 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4080 740 0 1 {name=M5b L=2.95 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 100 0 1 {name=M8a L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4040 100 0 0 {name=M8b L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 260 0 0 {name=M10a L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3840 260 0 1 {name=M10b L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 740 0 0 {name=M14a L=20 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3840 740 0 1 {name=M14b L=20 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 100 0 0 {name=M9a L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 260 0 0 {name=M11a L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 100 0 1 {name=M9b L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 260 0 1 {name=M11b L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 740 0 1 {name=M13a L=2.95 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 580 0 1 {name=M12a L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 740 0 0 {name=M13b L=2.95 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 580 0 0 {name=M12b L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3440 740 0 1 {name=MCa L=12 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3160 740 0 0 {name=MCb L=12 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 850 740 0 0 {name=RG L=300 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 100 0 1 {name=MPR L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 740 0 0 {name=MBR L=20 W=2.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 420 0 0 {name=RR L=4700 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 420 0 1 {name=l1 lab=vfb}
C {lab_pin.sym} 460 420 0 1 {name=l2 lab=vb1}
C {lab_pin.sym} 660 420 0 1 {name=l3 lab=vfr}
C {lab_pin.sym} 620 740 0 0 {name=l4 lab=ibias}
C {lab_pin.sym} 780 260 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 780 340 0 1 {name=l6 lab=nr}
C {lab_pin.sym} 760 420 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 780 490 0 1 {name=l8 lab=pr}
C {lab_pin.sym} 780 580 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 920 580 0 1 {name=l10 lab=inn}
C {lab_pin.sym} 1080 100 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 780 160 0 0 {name=l12 lab=cr}
C {lab_pin.sym} 1300 260 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1300 420 0 1 {name=l14 lab=inp}
C {lab_pin.sym} 1300 580 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1300 660 0 1 {name=l16 lab=ma}
C {lab_pin.sym} 1300 530 0 1 {name=l17 lab=ra}
C {lab_pin.sym} 1260 660 0 0 {name=l18 lab=vb1}
C {lab_pin.sym} 1500 420 0 1 {name=l19 lab=inp}
C {lab_pin.sym} 1500 580 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1500 660 0 1 {name=l21 lab=sa}
C {lab_pin.sym} 1500 530 0 1 {name=l22 lab=xa}
C {lab_pin.sym} 1420 740 0 0 {name=l23 lab=vb1}
C {lab_pin.sym} 2260 260 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 2260 420 0 0 {name=l25 lab=inn}
C {lab_pin.sym} 2260 580 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 2260 660 0 0 {name=l27 lab=mb}
C {lab_pin.sym} 2260 530 0 0 {name=l28 lab=rb}
C {lab_pin.sym} 2300 660 0 1 {name=l29 lab=vb1}
C {lab_pin.sym} 2060 420 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 2060 580 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2060 660 0 0 {name=l32 lab=sb}
C {lab_pin.sym} 2060 530 0 0 {name=l33 lab=xb}
C {lab_pin.sym} 2140 740 0 1 {name=l34 lab=vb1}
C {lab_wire.sym} 1140 180 0 0 {name=l35 lab=vcr}
C {lab_pin.sym} 1300 330 0 0 {name=l36 lab=p}
C {lab_pin.sym} 2260 350 0 1 {name=l37 lab=q}
C {lab_pin.sym} 920 650 0 1 {name=l38 lab=vg}
C {lab_pin.sym} 2540 420 0 0 {name=l39 lab=fa}
C {lab_pin.sym} 2780 560 0 0 {name=l40 lab=ga}
C {lab_pin.sym} 2780 260 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2740 260 0 0 {name=l42 lab=vfb}
C {lab_pin.sym} 2740 740 0 0 {name=l43 lab=ibias}
C {lab_pin.sym} 2500 740 0 0 {name=l44 lab=xa}
C {lab_pin.sym} 3020 180 0 1 {name=l45 lab=ca}
C {lab_pin.sym} 3020 260 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 3020 660 0 1 {name=l47 lab=db}
C {lab_pin.sym} 3020 580 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 2980 660 0 0 {name=l49 lab=xb}
C {lab_pin.sym} 3140 740 0 0 {name=l50 lab=cmc}
C {lab_pin.sym} 3020 460 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 4060 420 0 1 {name=l52 lab=fb}
C {lab_pin.sym} 3820 560 0 1 {name=l53 lab=gb}
C {lab_pin.sym} 3820 260 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 3860 260 0 1 {name=l55 lab=vfb}
C {lab_pin.sym} 3860 740 0 1 {name=l56 lab=ibias}
C {lab_pin.sym} 4100 740 0 1 {name=l57 lab=xb}
C {lab_pin.sym} 3580 180 0 0 {name=l58 lab=cb}
C {lab_pin.sym} 3580 260 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 3580 660 0 0 {name=l60 lab=da}
C {lab_pin.sym} 3580 580 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 3620 660 0 1 {name=l62 lab=xa}
C {lab_pin.sym} 3460 740 0 1 {name=l63 lab=cmc}
C {lab_pin.sym} 3580 460 0 0 {name=l64 lab=outp}
