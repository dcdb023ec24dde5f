v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Placed from a device list by a scratch script that is not kept.} -300 -500 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=senp}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=senn}
C {opin.sym} -300 -140 0 0 {name=p5 lab=injp}
C {opin.sym} -300 -100 0 0 {name=p6 lab=injn}
C {ipin.sym} -300 -60 0 0 {name=p7 lab=ph1}
C {ipin.sym} -300 -20 0 0 {name=p8 lab=ph2}
C {ipin.sym} -300 20 0 0 {name=p9 lab=hold}
C {ipin.sym} -300 60 0 0 {name=p10 lab=ibias}
T {BIAS} 0 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MB0 L=4 W=5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {0.5 uA from the bias cell, five units} -20 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -300 0 0 {name=MB1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -330 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 280 -270 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 240 -300 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 280 -300 0 1 {name=l8 lab=vss}
T {unit of MB0, 0.1 uA into the pfet master} 240 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -300 0 0 {name=MPB L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 540 -270 0 1 {name=l10 lab=pbias}
C {lab_pin.sym} 500 -300 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 540 -300 0 1 {name=l12 lab=vdd}
T {pfet unit, every pfet source is a multiple} 500 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -300 0 0 {name=MB2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -330 0 1 {name=l13 lab=vcp}
C {lab_pin.sym} 800 -270 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 760 -300 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 800 -300 0 1 {name=l16 lab=vss}
T {unit of MB0} 760 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -300 0 0 {name=MPC L=12 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1060 -270 0 1 {name=l18 lab=vcp}
C {lab_pin.sym} 1020 -300 0 0 {name=l19 lab=vcp}
C {lab_pin.sym} 1060 -300 0 1 {name=l20 lab=vdd}
T {narrow and long, so the pfet sources keep 0.2 V or more} 1020 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -300 0 0 {name=MPR L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1320 -270 0 1 {name=l22 lab=vref}
C {lab_pin.sym} 1280 -300 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} 1320 -300 0 1 {name=l24 lab=vdd}
T {unit of MPB} 1280 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -300 0 0 {name=MNR L=12 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -330 0 1 {name=l25 lab=vref}
C {lab_pin.sym} 1580 -270 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1540 -300 0 0 {name=l27 lab=vref}
C {lab_pin.sym} 1580 -300 0 1 {name=l28 lab=vss}
T {integrator CM, about 0.5 V, low enough for the pfet pairs at 1.62 V} 1540 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -300 0 0 {name=MPN L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 -330 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1840 -270 0 1 {name=l30 lab=vcn}
C {lab_pin.sym} 1800 -300 0 0 {name=l31 lab=pbias}
C {lab_pin.sym} 1840 -300 0 1 {name=l32 lab=vdd}
T {unit of MPB} 1800 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -300 0 0 {name=MNC L=12 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 -330 0 1 {name=l33 lab=vcn}
C {lab_pin.sym} 2100 -270 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 2060 -300 0 0 {name=l35 lab=vcn}
C {lab_pin.sym} 2100 -300 0 1 {name=l36 lab=vss}
T {narrow and long, so the sinks keep 0.12 V or more} 2060 -250 0 0 0.2 0.2 {}
T {SENSE AND INTEGRATOR} 0 -50 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 50 0 0 {name=CSP W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 20 0 1 {name=l37 lab=senp}
C {lab_pin.sym} 0 80 0 1 {name=l38 lab=csp}
T {sense, about 0.1 pF, small load on the driver} -20 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 50 0 0 {name=CSN W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 260 20 0 1 {name=l39 lab=senn}
C {lab_pin.sym} 260 80 0 1 {name=l40 lab=csn}
T {as CSP} 240 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 50 0 0 {name=MIT L=4 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 20 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 540 80 0 1 {name=l42 lab=tail_i}
C {lab_pin.sym} 500 50 0 0 {name=l43 lab=pbias}
C {lab_pin.sym} 540 50 0 1 {name=l44 lab=vdd}
T {four units, 0.4 uA, for gm of the pair against the loads} 500 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 50 0 0 {name=MI1 L=8 W=160 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 20 0 1 {name=l45 lab=tail_i}
C {lab_pin.sym} 800 80 0 1 {name=l46 lab=intn}
C {lab_pin.sym} 760 50 0 0 {name=l47 lab=vgp}
C {lab_pin.sym} 800 50 0 1 {name=l48 lab=vdd}
T {large, its offset sets the residual ripple} 760 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 50 0 0 {name=MI2 L=8 W=160 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 20 0 1 {name=l49 lab=tail_i}
C {lab_pin.sym} 1060 80 0 1 {name=l50 lab=intp}
C {lab_pin.sym} 1020 50 0 0 {name=l51 lab=vgn}
C {lab_pin.sym} 1060 50 0 1 {name=l52 lab=vdd}
T {as MI1} 1020 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 50 0 0 {name=MLI1 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 20 0 1 {name=l53 lab=intn}
C {lab_pin.sym} 1320 80 0 1 {name=l54 lab=load1a}
C {lab_pin.sym} 1280 50 0 0 {name=l55 lab=cmn}
C {lab_pin.sym} 1320 50 0 1 {name=l56 lab=vss}
T {top of four in series, one 2/80 load of low gm, so its offset counts little} 1280 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 50 0 0 {name=MLS1 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 20 0 1 {name=l57 lab=load1a}
C {lab_pin.sym} 1580 80 0 1 {name=l58 lab=load1b}
C {lab_pin.sym} 1540 50 0 0 {name=l59 lab=cmn}
C {lab_pin.sym} 1580 50 0 1 {name=l60 lab=vss}
T {second of the 2/80 load} 1540 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 50 0 0 {name=MLT1 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 20 0 1 {name=l61 lab=load1b}
C {lab_pin.sym} 1840 80 0 1 {name=l62 lab=load1c}
C {lab_pin.sym} 1800 50 0 0 {name=l63 lab=cmn}
C {lab_pin.sym} 1840 50 0 1 {name=l64 lab=vss}
T {third of the 2/80 load} 1800 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 50 0 0 {name=MLU1 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 20 0 1 {name=l65 lab=load1c}
C {lab_pin.sym} 2100 80 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 2060 50 0 0 {name=l67 lab=cmn}
C {lab_pin.sym} 2100 50 0 1 {name=l68 lab=vss}
T {bottom of the 2/80 load} 2060 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 50 0 0 {name=MLI2 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2360 20 0 1 {name=l69 lab=intp}
C {lab_pin.sym} 2360 80 0 1 {name=l70 lab=load2a}
C {lab_pin.sym} 2320 50 0 0 {name=l71 lab=cmn}
C {lab_pin.sym} 2360 50 0 1 {name=l72 lab=vss}
T {as MLI1} 2320 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=MLS2 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l73 lab=load2a}
C {lab_pin.sym} 20 280 0 1 {name=l74 lab=load2b}
C {lab_pin.sym} -20 250 0 0 {name=l75 lab=cmn}
C {lab_pin.sym} 20 250 0 1 {name=l76 lab=vss}
T {as MLS1} -20 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 250 0 0 {name=MLT2 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 220 0 1 {name=l77 lab=load2b}
C {lab_pin.sym} 280 280 0 1 {name=l78 lab=load2c}
C {lab_pin.sym} 240 250 0 0 {name=l79 lab=cmn}
C {lab_pin.sym} 280 250 0 1 {name=l80 lab=vss}
T {as MLT1} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 250 0 0 {name=MLU2 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 220 0 1 {name=l81 lab=load2c}
C {lab_pin.sym} 540 280 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 500 250 0 0 {name=l83 lab=cmn}
C {lab_pin.sym} 540 250 0 1 {name=l84 lab=vss}
T {as MLU1} 500 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 250 0 0 {name=CIP W=44 L=44 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 780 220 0 1 {name=l85 lab=vgp}
C {lab_pin.sym} 780 280 0 1 {name=l86 lab=intn}
T {about 4 pF, sets f_u near 250 Hz} 760 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 250 0 0 {name=CIN W=44 L=44 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1040 220 0 1 {name=l87 lab=vgn}
C {lab_pin.sym} 1040 280 0 1 {name=l88 lab=intp}
T {as CIP} 1020 300 0 0 0.2 0.2 {}
T {DEMODULATOR} 0 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MDP1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l90 lab=ph1b}
C {lab_pin.sym} -20 600 0 0 {name=l91 lab=ph1}
C {lab_pin.sym} 20 600 0 1 {name=l92 lab=vdd}
T {minimum inverter, as in chopper_in} -20 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 600 0 0 {name=MDN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l93 lab=ph1b}
C {lab_pin.sym} 280 630 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 240 600 0 0 {name=l95 lab=ph1}
C {lab_pin.sym} 280 600 0 1 {name=l96 lab=vss}
T {as MDP1} 240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 600 0 0 {name=MDP2 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 540 630 0 1 {name=l98 lab=ph2b}
C {lab_pin.sym} 500 600 0 0 {name=l99 lab=ph2}
C {lab_pin.sym} 540 600 0 1 {name=l100 lab=vdd}
T {as MDP1} 500 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 600 0 0 {name=MDN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l101 lab=ph2b}
C {lab_pin.sym} 800 630 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 760 600 0 0 {name=l103 lab=ph2}
C {lab_pin.sym} 800 600 0 1 {name=l104 lab=vss}
T {as MDP1} 760 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 600 0 0 {name=MSN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l105 lab=csp}
C {lab_pin.sym} 1060 630 0 1 {name=l106 lab=vgp}
C {lab_pin.sym} 1020 600 0 0 {name=l107 lab=ph1}
C {lab_pin.sym} 1060 600 0 1 {name=l108 lab=vss}
T {minimum, its charge injection mismatch sets a residual ripple} 1020 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 600 0 0 {name=MSP1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l109 lab=vgp}
C {lab_pin.sym} 1320 630 0 1 {name=l110 lab=csp}
C {lab_pin.sym} 1280 600 0 0 {name=l111 lab=ph1b}
C {lab_pin.sym} 1320 600 0 1 {name=l112 lab=vdd}
T {minimum, nearly off near 0.5 V} 1280 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 600 0 0 {name=MSN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l113 lab=csn}
C {lab_pin.sym} 1580 630 0 1 {name=l114 lab=vgn}
C {lab_pin.sym} 1540 600 0 0 {name=l115 lab=ph1}
C {lab_pin.sym} 1580 600 0 1 {name=l116 lab=vss}
T {as MSN1} 1540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 600 0 0 {name=MSP2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 570 0 1 {name=l117 lab=vgn}
C {lab_pin.sym} 1840 630 0 1 {name=l118 lab=csn}
C {lab_pin.sym} 1800 600 0 0 {name=l119 lab=ph1b}
C {lab_pin.sym} 1840 600 0 1 {name=l120 lab=vdd}
T {as MSP1} 1800 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 600 0 0 {name=MSN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l121 lab=csp}
C {lab_pin.sym} 2100 630 0 1 {name=l122 lab=vgn}
C {lab_pin.sym} 2060 600 0 0 {name=l123 lab=ph2}
C {lab_pin.sym} 2100 600 0 1 {name=l124 lab=vss}
T {as MSN1} 2060 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 600 0 0 {name=MSP3 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2360 570 0 1 {name=l125 lab=vgn}
C {lab_pin.sym} 2360 630 0 1 {name=l126 lab=csp}
C {lab_pin.sym} 2320 600 0 0 {name=l127 lab=ph2b}
C {lab_pin.sym} 2360 600 0 1 {name=l128 lab=vdd}
T {as MSP1} 2320 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MSN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l129 lab=csn}
C {lab_pin.sym} 20 830 0 1 {name=l130 lab=vgp}
C {lab_pin.sym} -20 800 0 0 {name=l131 lab=ph2}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=vss}
T {as MSN1} -20 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 800 0 0 {name=MSP4 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l133 lab=vgp}
C {lab_pin.sym} 280 830 0 1 {name=l134 lab=csn}
C {lab_pin.sym} 240 800 0 0 {name=l135 lab=ph2b}
C {lab_pin.sym} 280 800 0 1 {name=l136 lab=vdd}
T {as MSP1} 240 850 0 0 0.2 0.2 {}
T {INTEGRATOR CM} 0 1050 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1150 0 0 {name=MCT1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 20 1180 0 1 {name=l138 lab=tail_c1}
C {lab_pin.sym} -20 1150 0 0 {name=l139 lab=pbias}
C {lab_pin.sym} 20 1150 0 1 {name=l140 lab=vdd}
T {unit of MPB} -20 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1150 0 0 {name=MC1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1120 0 1 {name=l141 lab=tail_c1}
C {lab_pin.sym} 280 1180 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 240 1150 0 0 {name=l143 lab=intp}
C {lab_pin.sym} 280 1150 0 1 {name=l144 lab=vdd}
T {CM sense, wide range, low gain} 240 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1150 0 0 {name=MC2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1120 0 1 {name=l145 lab=tail_c1}
C {lab_pin.sym} 540 1180 0 1 {name=l146 lab=cmn}
C {lab_pin.sym} 500 1150 0 0 {name=l147 lab=vref}
C {lab_pin.sym} 540 1150 0 1 {name=l148 lab=vdd}
T {as MC1} 500 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1150 0 0 {name=MCT2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1120 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 800 1180 0 1 {name=l150 lab=tail_c2}
C {lab_pin.sym} 760 1150 0 0 {name=l151 lab=pbias}
C {lab_pin.sym} 800 1150 0 1 {name=l152 lab=vdd}
T {unit of MPB} 760 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1150 0 0 {name=MC3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1120 0 1 {name=l153 lab=tail_c2}
C {lab_pin.sym} 1060 1180 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 1020 1150 0 0 {name=l155 lab=intn}
C {lab_pin.sym} 1060 1150 0 1 {name=l156 lab=vdd}
T {as MC1} 1020 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1150 0 0 {name=MC4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1120 0 1 {name=l157 lab=tail_c2}
C {lab_pin.sym} 1320 1180 0 1 {name=l158 lab=cmn}
C {lab_pin.sym} 1280 1150 0 0 {name=l159 lab=vref}
C {lab_pin.sym} 1320 1150 0 1 {name=l160 lab=vdd}
T {as MC1} 1280 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1150 0 0 {name=MCD L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1120 0 1 {name=l161 lab=cmn}
C {lab_pin.sym} 1580 1180 0 1 {name=l162 lab=load3a}
C {lab_pin.sym} 1540 1150 0 0 {name=l163 lab=cmn}
C {lab_pin.sym} 1580 1150 0 1 {name=l164 lab=vss}
T {half of MLI1, so the loads carry twice the 0.1 uA of the CM sense} 1540 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 1150 0 0 {name=MCS L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 1120 0 1 {name=l165 lab=load3a}
C {lab_pin.sym} 1840 1180 0 1 {name=l166 lab=load3b}
C {lab_pin.sym} 1800 1150 0 0 {name=l167 lab=cmn}
C {lab_pin.sym} 1840 1150 0 1 {name=l168 lab=vss}
T {as MCD} 1800 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 1150 0 0 {name=MCT L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 1120 0 1 {name=l169 lab=load3b}
C {lab_pin.sym} 2100 1180 0 1 {name=l170 lab=load3c}
C {lab_pin.sym} 2060 1150 0 0 {name=l171 lab=cmn}
C {lab_pin.sym} 2100 1150 0 1 {name=l172 lab=vss}
T {as MCD} 2060 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 1150 0 0 {name=MCU L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2360 1120 0 1 {name=l173 lab=load3c}
C {lab_pin.sym} 2360 1180 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 2320 1150 0 0 {name=l175 lab=cmn}
C {lab_pin.sym} 2360 1150 0 1 {name=l176 lab=vss}
T {as MCD} 2320 1200 0 0 0.2 0.2 {}
T {HOLD} 0 1600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1700 0 0 {name=MHP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 20 1730 0 1 {name=l178 lab=holdb}
C {lab_pin.sym} -20 1700 0 0 {name=l179 lab=hold}
C {lab_pin.sym} 20 1700 0 1 {name=l180 lab=vdd}
T {minimum inverter, as in chopper_in} -20 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1700 0 0 {name=MHN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1670 0 1 {name=l181 lab=holdb}
C {lab_pin.sym} 280 1730 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 240 1700 0 0 {name=l183 lab=hold}
C {lab_pin.sym} 280 1700 0 1 {name=l184 lab=vss}
T {as MHP} 240 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1700 0 0 {name=MRN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1670 0 1 {name=l185 lab=vgp}
C {lab_pin.sym} 540 1730 0 1 {name=l186 lab=intn}
C {lab_pin.sym} 500 1700 0 0 {name=l187 lab=hold}
C {lab_pin.sym} 540 1700 0 1 {name=l188 lab=vss}
T {reset across CIP, standard Vt and long for leakage at 105 C} 500 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1700 0 0 {name=MRP1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1670 0 1 {name=l189 lab=intn}
C {lab_pin.sym} 800 1730 0 1 {name=l190 lab=vgp}
C {lab_pin.sym} 760 1700 0 0 {name=l191 lab=holdb}
C {lab_pin.sym} 800 1700 0 1 {name=l192 lab=vdd}
T {as the nfet beside it} 760 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1700 0 0 {name=MRN2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1670 0 1 {name=l193 lab=vgn}
C {lab_pin.sym} 1060 1730 0 1 {name=l194 lab=intp}
C {lab_pin.sym} 1020 1700 0 0 {name=l195 lab=hold}
C {lab_pin.sym} 1060 1700 0 1 {name=l196 lab=vss}
T {reset across CIN} 1020 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1700 0 0 {name=MRP2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1670 0 1 {name=l197 lab=intp}
C {lab_pin.sym} 1320 1730 0 1 {name=l198 lab=vgn}
C {lab_pin.sym} 1280 1700 0 0 {name=l199 lab=holdb}
C {lab_pin.sym} 1320 1700 0 1 {name=l200 lab=vdd}
T {as the nfet beside it} 1280 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1700 0 0 {name=MRN3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1670 0 1 {name=l201 lab=intp}
C {lab_pin.sym} 1580 1730 0 1 {name=l202 lab=intn}
C {lab_pin.sym} 1540 1700 0 0 {name=l203 lab=hold}
C {lab_pin.sym} 1580 1700 0 1 {name=l204 lab=vss}
T {equal injection gates} 1540 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1700 0 0 {name=MRP3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1670 0 1 {name=l205 lab=intn}
C {lab_pin.sym} 1840 1730 0 1 {name=l206 lab=intp}
C {lab_pin.sym} 1800 1700 0 0 {name=l207 lab=holdb}
C {lab_pin.sym} 1840 1700 0 1 {name=l208 lab=vdd}
T {as the nfet beside it} 1800 1750 0 0 0.2 0.2 {}
T {INJECTION} 0 1950 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2050 0 0 {name=MJT L=4 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2020 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 20 2080 0 1 {name=l210 lab=tail_j}
C {lab_pin.sym} -20 2050 0 0 {name=l211 lab=pbias}
C {lab_pin.sym} 20 2050 0 1 {name=l212 lab=vdd}
T {three units, 0.3 uA} -20 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2050 0 0 {name=MJ1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 2020 0 1 {name=l213 lab=tail_j}
C {lab_pin.sym} 280 2080 0 1 {name=l214 lab=dj1}
C {lab_pin.sym} 240 2050 0 0 {name=l215 lab=intp}
C {lab_pin.sym} 280 2050 0 1 {name=l216 lab=vdd}
T {long, about 3 uS of injection a volt at intp - intn} 240 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2050 0 0 {name=MJ2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2020 0 1 {name=l217 lab=tail_j}
C {lab_pin.sym} 540 2080 0 1 {name=l218 lab=dj2}
C {lab_pin.sym} 500 2050 0 0 {name=l219 lab=intn}
C {lab_pin.sym} 540 2050 0 1 {name=l220 lab=vdd}
T {as MJ1} 500 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2050 0 0 {name=MND1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 2020 0 1 {name=l221 lab=dj1}
C {lab_pin.sym} 800 2080 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 760 2050 0 0 {name=l223 lab=dj1}
C {lab_pin.sym} 800 2050 0 1 {name=l224 lab=vss}
T {unit finger of MNO1} 760 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2050 0 0 {name=MND2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2020 0 1 {name=l225 lab=dj2}
C {lab_pin.sym} 1060 2080 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 1020 2050 0 0 {name=l227 lab=dj2}
C {lab_pin.sym} 1060 2050 0 1 {name=l228 lab=vss}
T {unit finger of MNO2} 1020 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 2050 0 0 {name=MNO1 L=4 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 2020 0 1 {name=l229 lab=sn1}
C {lab_pin.sym} 1320 2080 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 1280 2050 0 0 {name=l231 lab=dj1}
C {lab_pin.sym} 1320 2050 0 1 {name=l232 lab=vss}
T {four fingers of MND1, range +-0.6 uA} 1280 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 2050 0 0 {name=MNK1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2020 0 1 {name=l233 lab=injn}
C {lab_pin.sym} 1580 2080 0 1 {name=l234 lab=sn1}
C {lab_pin.sym} 1540 2050 0 0 {name=l235 lab=vcn}
C {lab_pin.sym} 1580 2050 0 1 {name=l236 lab=vss}
T {wide and short for the sink's headroom} 1540 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 2050 0 0 {name=MNO2 L=4 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 2020 0 1 {name=l237 lab=sn2}
C {lab_pin.sym} 1840 2080 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 1800 2050 0 0 {name=l239 lab=dj2}
C {lab_pin.sym} 1840 2050 0 1 {name=l240 lab=vss}
T {as MNO1} 1800 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 2050 0 0 {name=MNK2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 2020 0 1 {name=l241 lab=injp}
C {lab_pin.sym} 2100 2080 0 1 {name=l242 lab=sn2}
C {lab_pin.sym} 2060 2050 0 0 {name=l243 lab=vcn}
C {lab_pin.sym} 2100 2050 0 1 {name=l244 lab=vss}
T {wide and short for the sink's headroom} 2060 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 2050 0 0 {name=MPS1 L=4 W=6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2360 2020 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 2360 2080 0 1 {name=l246 lab=sp1}
C {lab_pin.sym} 2320 2050 0 0 {name=l247 lab=pbias}
C {lab_pin.sym} 2360 2050 0 1 {name=l248 lab=vdd}
T {six units, balances the sink on injp} 2320 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2250 0 0 {name=MPK1 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2220 0 1 {name=l249 lab=sp1}
C {lab_pin.sym} 20 2280 0 1 {name=l250 lab=injp}
C {lab_pin.sym} -20 2250 0 0 {name=l251 lab=vcp}
C {lab_pin.sym} 20 2250 0 1 {name=l252 lab=vdd}
T {cascode, 100 to 220 MOhm with the sink} -20 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2250 0 0 {name=MPS2 L=4 W=6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 2220 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 280 2280 0 1 {name=l254 lab=sp2}
C {lab_pin.sym} 240 2250 0 0 {name=l255 lab=pbias}
C {lab_pin.sym} 280 2250 0 1 {name=l256 lab=vdd}
T {six units, balances the sink on injn} 240 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2250 0 0 {name=MPK2 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2220 0 1 {name=l257 lab=sp2}
C {lab_pin.sym} 540 2280 0 1 {name=l258 lab=injn}
C {lab_pin.sym} 500 2250 0 0 {name=l259 lab=vcp}
C {lab_pin.sym} 540 2250 0 1 {name=l260 lab=vdd}
T {cascode, 100 to 220 MOhm with the sink} 500 2300 0 0 0.2 0.2 {}
