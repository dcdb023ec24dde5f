v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 -280 0 0 {name=p4 lab=inn}
C {opin.sym} 0 -240 0 0 {name=p5 lab=outp}
C {opin.sym} 0 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} 0 -160 0 0 {name=p7 lab=cmc}
C {ipin.sym} 0 -120 0 0 {name=p8 lab=ibias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MB0 L=20 W=8.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {ibias diode, 1 uA} 260 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MBD L=20 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {vfb branch sink 0.22 uA} 660 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=vfb}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MPD L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {vfb diode, long so the FVF mirror input sits near vdd-0.25, large for matching} 1060 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 30 0 1 {name=l9 lab=vfb}
C {lab_pin.sym} 1020 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l11 lab=vfb}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MVS L=16 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {vb1 feed 0.18 uA} 1460 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 30 0 1 {name=l13 lab=vb1}
C {lab_pin.sym} 1420 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l15 lab=vfb}
C {lab_pin.sym} 1420 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MVB L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {vb1 diode, high Vgs for M6 triode and the I_B sinks} 1860 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 lab=vb1}
C {lab_pin.sym} 1820 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l19 lab=vb1}
C {lab_pin.sym} 1820 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=MRS L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {replica feed, own low-overdrive gate so it stays saturated at slow_cold} 2260 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 30 0 1 {name=l21 lab=cr}
C {lab_pin.sym} 2220 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l23 lab=vfr}
C {lab_pin.sym} 2220 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 200 0 0 {name=MR L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
T {replica of MF, one finger of the same width} 260 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 230 0 1 {name=l25 lab=nr}
C {lab_pin.sym} 220 170 0 1 {name=l26 lab=cr}
C {lab_pin.sym} 180 200 0 0 {name=l27 lab=cr}
C {lab_pin.sym} 220 200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M2RP L=1 W=23 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {replica of M2, bulk on inp, M2 density} 660 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 230 0 1 {name=l29 lab=vg}
C {lab_pin.sym} 620 170 0 1 {name=l30 lab=pr}
C {lab_pin.sym} 580 200 0 0 {name=l31 lab=vg}
C {lab_pin.sym} 620 200 0 1 {name=l32 lab=inp}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M2RN L=1 W=23 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {replica of M2, bulk on inn, M2 density} 1060 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 230 0 1 {name=l33 lab=vg}
C {lab_pin.sym} 1020 170 0 1 {name=l34 lab=pr}
C {lab_pin.sym} 980 200 0 0 {name=l35 lab=vg}
C {lab_pin.sym} 1020 200 0 1 {name=l36 lab=inn}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 200 0 0 {name=MF L=0.9 W=120 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
T {native follower, 4 um fingers like MR, weak inversion so its Vgs stays small} 1460 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1420 230 0 1 {name=l38 lab=vcr}
C {lab_pin.sym} 1380 200 0 0 {name=l39 lab=cr}
C {lab_pin.sym} 1420 200 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=MAa L=20 W=8.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {I_B sink upper half, low gm for noise} 1860 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 170 0 1 {name=l41 lab=ra}
C {lab_pin.sym} 1820 230 0 1 {name=l42 lab=ma}
C {lab_pin.sym} 1780 200 0 0 {name=l43 lab=vb1}
C {lab_pin.sym} 1820 200 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 200 0 0 {name=MA2a L=20 W=8.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {I_B sink lower half} 2260 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 170 0 1 {name=l45 lab=ma}
C {lab_pin.sym} 2220 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2180 200 0 0 {name=l47 lab=vb1}
C {lab_pin.sym} 2220 200 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MAb L=20 W=8.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {I_B sink upper half, low gm for noise} 260 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 370 0 1 {name=l49 lab=rb}
C {lab_pin.sym} 220 430 0 1 {name=l50 lab=mb}
C {lab_pin.sym} 180 400 0 0 {name=l51 lab=vb1}
C {lab_pin.sym} 220 400 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MA2b L=20 W=8.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {I_B sink lower half} 660 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 0 1 {name=l53 lab=mb}
C {lab_pin.sym} 620 430 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l55 lab=vb1}
C {lab_pin.sym} 620 400 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=M1a L=6 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {FVF shunt, bulk on vdd: the body effect widens the window between M1 and M2 saturation} 1060 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 430 0 1 {name=l57 lab=p}
C {lab_pin.sym} 1020 370 0 1 {name=l58 lab=vcr}
C {lab_pin.sym} 980 400 0 0 {name=l59 lab=ra}
C {lab_pin.sym} 1020 400 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 400 0 0 {name=M1b L=6 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {FVF shunt, bulk on vdd: the body effect widens the window between M1 and M2 saturation} 1460 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 430 0 1 {name=l61 lab=q}
C {lab_pin.sym} 1420 370 0 1 {name=l62 lab=vcr}
C {lab_pin.sym} 1380 400 0 0 {name=l63 lab=rb}
C {lab_pin.sym} 1420 400 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M2a L=1 W=300 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bulk driven, W/L 150, own well} 1860 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 430 0 1 {name=l65 lab=ra}
C {lab_pin.sym} 1820 370 0 1 {name=l66 lab=p}
C {lab_pin.sym} 1780 400 0 0 {name=l67 lab=vg}
C {lab_pin.sym} 1820 400 0 1 {name=l68 lab=inp}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=M2b L=1 W=300 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bulk driven, W/L 150, own well} 2260 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 430 0 1 {name=l69 lab=rb}
C {lab_pin.sym} 2220 370 0 1 {name=l70 lab=q}
C {lab_pin.sym} 2180 400 0 0 {name=l71 lab=vg}
C {lab_pin.sym} 2220 400 0 1 {name=l72 lab=inn}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M3a L=1 W=300 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bulk driven, 2x M2 for 2.3 uA, own well} 260 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 630 0 1 {name=l73 lab=xa}
C {lab_pin.sym} 220 570 0 1 {name=l74 lab=q}
C {lab_pin.sym} 180 600 0 0 {name=l75 lab=vg}
C {lab_pin.sym} 220 600 0 1 {name=l76 lab=inp}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M3b L=1 W=300 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bulk driven, 2x M2 for 2.3 uA, own well} 660 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 630 0 1 {name=l77 lab=xb}
C {lab_pin.sym} 620 570 0 1 {name=l78 lab=p}
C {lab_pin.sym} 580 600 0 0 {name=l79 lab=vg}
C {lab_pin.sym} 620 600 0 1 {name=l80 lab=inn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=M4a L=4 W=20.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {load diode, 82 um2, halves of 10.3 um stay in the model bin of the whole} 1060 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 570 0 1 {name=l81 lab=xa}
C {lab_pin.sym} 1020 630 0 1 {name=l82 lab=sa}
C {lab_pin.sym} 980 600 0 0 {name=l83 lab=xa}
C {lab_pin.sym} 1020 600 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=M4b L=4 W=20.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {load diode, 82 um2, halves of 10.3 um stay in the model bin of the whole} 1460 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 570 0 1 {name=l85 lab=xb}
C {lab_pin.sym} 1420 630 0 1 {name=l86 lab=sb}
C {lab_pin.sym} 1380 600 0 0 {name=l87 lab=xb}
C {lab_pin.sym} 1420 600 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 600 0 0 {name=M6a L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {triode degeneration, gm4 r6 about 0.07 keeps PPF loop near 0.78} 1860 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 570 0 1 {name=l89 lab=sa}
C {lab_pin.sym} 1820 630 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1780 600 0 0 {name=l91 lab=vb1}
C {lab_pin.sym} 1820 600 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 600 0 0 {name=M6b L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {triode degeneration, gm4 r6 about 0.07 keeps PPF loop near 0.78} 2260 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 570 0 1 {name=l93 lab=sb}
C {lab_pin.sym} 2220 630 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2180 600 0 0 {name=l95 lab=vb1}
C {lab_pin.sym} 2220 600 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=M7a L=4 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {PPF, alpha 0.73, halves of 7 um stay in the model bin of the whole} 260 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 770 0 1 {name=l97 lab=xa}
C {lab_pin.sym} 220 830 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 180 800 0 0 {name=l99 lab=xb}
C {lab_pin.sym} 220 800 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=M7b L=4 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {PPF, alpha 0.73, halves of 7 um stay in the model bin of the whole} 660 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 770 0 1 {name=l101 lab=xb}
C {lab_pin.sym} 620 830 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 580 800 0 0 {name=l103 lab=xa}
C {lab_pin.sym} 620 800 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 800 0 0 {name=M5a L=2.95 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {load mirror, short L keeps the Xa pole up, halves of 7 um} 1060 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 770 0 1 {name=l105 lab=fa}
C {lab_pin.sym} 1020 830 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l107 lab=xa}
C {lab_pin.sym} 1020 800 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 800 0 0 {name=M5b L=2.95 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {load mirror, short L keeps the Xa pole up, halves of 7 um} 1460 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 770 0 1 {name=l109 lab=fb}
C {lab_pin.sym} 1420 830 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1380 800 0 0 {name=l111 lab=xb}
C {lab_pin.sym} 1420 800 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 800 0 0 {name=M8a L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {FVF mirror shunt} 1860 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 830 0 1 {name=l113 lab=fa}
C {lab_pin.sym} 1820 770 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1780 800 0 0 {name=l115 lab=ga}
C {lab_pin.sym} 1820 800 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 800 0 0 {name=M8b L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {FVF mirror shunt} 2260 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 830 0 1 {name=l117 lab=fb}
C {lab_pin.sym} 2220 770 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 2180 800 0 0 {name=l119 lab=gb}
C {lab_pin.sym} 2220 800 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=M10a L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {FVF mirror follower, sets fa} 260 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1030 0 1 {name=l121 lab=ga}
C {lab_pin.sym} 220 970 0 1 {name=l122 lab=fa}
C {lab_pin.sym} 180 1000 0 0 {name=l123 lab=vfb}
C {lab_pin.sym} 220 1000 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=M10b L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {FVF mirror follower, sets fa} 660 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1030 0 1 {name=l125 lab=gb}
C {lab_pin.sym} 620 970 0 1 {name=l126 lab=fb}
C {lab_pin.sym} 580 1000 0 0 {name=l127 lab=vfb}
C {lab_pin.sym} 620 1000 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1000 0 0 {name=M14a L=20 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {follower bias 0.22 uA} 1060 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 970 0 1 {name=l129 lab=ga}
C {lab_pin.sym} 1020 1030 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 980 1000 0 0 {name=l131 lab=ibias}
C {lab_pin.sym} 1020 1000 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1000 0 0 {name=M14b L=20 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {follower bias 0.22 uA} 1460 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 970 0 1 {name=l133 lab=gb}
C {lab_pin.sym} 1420 1030 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1380 1000 0 0 {name=l135 lab=ibias}
C {lab_pin.sym} 1420 1000 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1000 0 0 {name=M9a L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {output source a to outn} 1860 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1030 0 1 {name=l137 lab=ca}
C {lab_pin.sym} 1820 970 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 1780 1000 0 0 {name=l139 lab=ga}
C {lab_pin.sym} 1820 1000 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1000 0 0 {name=M11a L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {self-cascode, W/L 20x M9} 2260 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 1030 0 1 {name=l141 lab=outn}
C {lab_pin.sym} 2220 970 0 1 {name=l142 lab=ca}
C {lab_pin.sym} 2180 1000 0 0 {name=l143 lab=ga}
C {lab_pin.sym} 2220 1000 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=M9b L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {output source b to outp} 260 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1230 0 1 {name=l145 lab=cb}
C {lab_pin.sym} 220 1170 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 180 1200 0 0 {name=l147 lab=gb}
C {lab_pin.sym} 220 1200 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1200 0 0 {name=M11b L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {self-cascode, W/L 20x M9} 660 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1230 0 1 {name=l149 lab=outp}
C {lab_pin.sym} 620 1170 0 1 {name=l150 lab=cb}
C {lab_pin.sym} 580 1200 0 0 {name=l151 lab=gb}
C {lab_pin.sym} 620 1200 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1200 0 0 {name=M13a L=2.95 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {output sink a to outp, sized as M5} 1060 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1170 0 1 {name=l153 lab=da}
C {lab_pin.sym} 1020 1230 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 980 1200 0 0 {name=l155 lab=xa}
C {lab_pin.sym} 1020 1200 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1200 0 0 {name=M12a L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {self-cascode upper device, long L for output resistance} 1460 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1170 0 1 {name=l157 lab=outp}
C {lab_pin.sym} 1420 1230 0 1 {name=l158 lab=da}
C {lab_pin.sym} 1380 1200 0 0 {name=l159 lab=xa}
C {lab_pin.sym} 1420 1200 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1200 0 0 {name=M13b L=2.95 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {output sink b to outn, sized as M5} 1860 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1170 0 1 {name=l161 lab=db}
C {lab_pin.sym} 1820 1230 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1780 1200 0 0 {name=l163 lab=xb}
C {lab_pin.sym} 1820 1200 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 1200 0 0 {name=M12b L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {self-cascode upper device, long L for output resistance} 2260 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 1170 0 1 {name=l165 lab=outn}
C {lab_pin.sym} 2220 1230 0 1 {name=l166 lab=db}
C {lab_pin.sym} 2180 1200 0 0 {name=l167 lab=xb}
C {lab_pin.sym} 2220 1200 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1400 0 0 {name=MCa L=12 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {CM sink, long for output resistance} 260 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1370 0 1 {name=l169 lab=outp}
C {lab_pin.sym} 220 1430 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 180 1400 0 0 {name=l171 lab=cmc}
C {lab_pin.sym} 220 1400 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1400 0 0 {name=MCb L=12 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {CM sink, long for output resistance} 660 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1370 0 1 {name=l173 lab=outn}
C {lab_pin.sym} 620 1430 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 580 1400 0 0 {name=l175 lab=cmc}
C {lab_pin.sym} 620 1400 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1800 0 0 {name=RG L=300 model=res_high_po_1p41 spiceprefix=X mult=1}
T {vg about 20 mV from replica current} 240 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1770 0 0 {name=l177 lab=vg}
C {lab_pin.sym} 200 1830 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 180 1800 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1400 0 0 {name=MPR L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {replica feed diode, weak inversion} 1060 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1430 0 1 {name=l300 lab=vfr}
C {lab_pin.sym} 1020 1370 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 980 1400 0 0 {name=l302 lab=vfr}
C {lab_pin.sym} 1020 1400 0 1 {name=l303 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1400 0 0 {name=MBR L=20 W=2.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {replica feed sink 0.29 uA} 1460 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1370 0 1 {name=l304 lab=vfr}
C {lab_pin.sym} 1420 1430 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 1380 1400 0 0 {name=l306 lab=ibias}
C {lab_pin.sym} 1420 1400 0 1 {name=l307 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1800 0 0 {name=RR L=4700 model=res_high_po_1p41 spiceprefix=X mult=1}
T {PTAT drop, vcr - P tracks the vdsat of M1} 640 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1770 0 0 {name=l308 lab=nr}
C {lab_pin.sym} 600 1830 0 0 {name=l309 lab=pr}
C {lab_pin.sym} 580 1800 0 0 {name=l310 lab=vss}
