v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FOLLOWERS} 160 -110 0 0 0.4 0.4 {}
T {native, Vgs near 0 V} 790 170 0 0 0.2 0.2 {}
T {matched to MFP} 510 170 0 0 0.2 0.2 {}
T {matched to MFP} 230 170 0 0 0.2 0.2 {}
T {unit of MSP1} 170 1110 0 0 0.2 0.2 {}
T {unit of MSP1} 290 1110 0 0 0.2 0.2 {}
T {unit of MSP1} 450 1110 0 0 0.2 0.2 {}
T {unit of MSP1} 570 1110 0 0 0.2 0.2 {}
T {0.25 uA a follower} 730 1110 0 0 0.2 0.2 {}
T {unit of MSP1} 850 1110 0 0 0.2 0.2 {}
T {BIAS INPUT} 1000 1220 0 0 0.4 0.4 {}
T {eight units, 0.125 uA each} 1000 1190 0 0 0.2 0.2 {}
T {unit of MB1} 1130 1110 0 0 0.2 0.2 {}
T {unit of MB1} 1250 1110 0 0 0.2 0.2 {}
T {unit of MB1} 1370 1110 0 0 0.2 0.2 {}
T {unit of MB1} 1490 1110 0 0 0.2 0.2 {}
T {unit of MB1} 1610 1110 0 0 0.2 0.2 {}
T {unit of MB1} 1730 1110 0 0 0.2 0.2 {}
T {unit of MB1} 1850 1110 0 0 0.2 0.2 {}
T {AVERAGING} 1100 -110 0 0 0.4 0.4 {}
T {bypasses the averaging RC} 1080 680 0 1 0.2 0.2 {}
T {matched to CFA} 2540 680 0 1 0.2 0.2 {}
T {3.5 MOhm keeps both followers on at 0.9 V differential} 1240 220 0 0 0.2 0.2 {}
T {unit of RA1} 1270 490 0 1 0.2 0.2 {}
T {unit of RA1} 1270 590 0 1 0.2 0.2 {}
T {unit of RA1} 1270 690 0 1 0.2 0.2 {}
T {unit of RA1} 1270 790 0 1 0.2 0.2 {}
T {unit of RA1} 1550 790 0 0 0.2 0.2 {}
T {unit of RA1} 1550 690 0 0 0.2 0.2 {}
T {unit of RA1} 1550 590 0 0 0.2 0.2 {}
T {unit of RA1} 1550 490 0 0 0.2 0.2 {}
T {unit of RA1} 1550 390 0 0 0.2 0.2 {}
T {unit of RA1} 1690 390 0 1 0.2 0.2 {}
T {unit of RA1} 1690 490 0 1 0.2 0.2 {}
T {unit of RA1} 1690 590 0 1 0.2 0.2 {}
T {unit of RA1} 1690 690 0 1 0.2 0.2 {}
T {unit of RA1} 1690 790 0 1 0.2 0.2 {}
T {unit of RA1} 2410 390 0 0 0.2 0.2 {}
T {unit of RA1} 2410 490 0 0 0.2 0.2 {}
T {unit of RA1} 2410 590 0 0 0.2 0.2 {}
T {unit of RA1} 2410 690 0 0 0.2 0.2 {}
T {unit of RA1} 2410 790 0 0 0.2 0.2 {}
T {unit of RA1} 2130 790 0 1 0.2 0.2 {}
T {unit of RA1} 2130 690 0 1 0.2 0.2 {}
T {unit of RA1} 2130 590 0 1 0.2 0.2 {}
T {unit of RA1} 2130 490 0 1 0.2 0.2 {}
T {unit of RA1} 2130 390 0 1 0.2 0.2 {}
T {unit of RA1} 1970 390 0 0 0.2 0.2 {}
T {unit of RA1} 1970 490 0 0 0.2 0.2 {}
T {unit of RA1} 1970 590 0 0 0.2 0.2 {}
T {unit of RA1} 1970 690 0 0 0.2 0.2 {}
T {unit of RA1} 1970 790 0 0 0.2 0.2 {}
T {ERROR AMPLIFIER} 2760 -110 0 0 0.4 0.4 {}
T {degeneration sets gm near 1/R} 2960 350 0 0 0.2 0.2 {}
T {unit of RDA1} 3020 530 0 0 0.2 0.2 {}
T {unit of RDA1} 3020 630 0 0 0.2 0.2 {}
T {unit of RDA1} 3020 730 0 0 0.2 0.2 {}
T {unit of RDA1} 3020 830 0 0 0.2 0.2 {}
T {unit of RDA1} 3180 430 0 1 0.2 0.2 {}
T {unit of RDA1} 3180 530 0 1 0.2 0.2 {}
T {unit of RDA1} 3180 630 0 1 0.2 0.2 {}
T {unit of RDA1} 3180 730 0 1 0.2 0.2 {}
T {unit of RDA1} 3180 830 0 1 0.2 0.2 {}
T {one shared tail, 0.25 uA} 3020 1130 0 1 0.2 0.2 {}
T {unit of MT1} 3180 1130 0 0 0.2 0.2 {}
T {16 um2 for offset, gm set by RDA} 2790 350 0 1 0.2 0.2 {}
T {matched to MEA} 3340 350 0 0 0.2 0.2 {}
T {long and narrow for low gm, so load mismatch stays small} 2670 -30 0 0 0.2 0.2 {}
T {unit of MLA1} 2940 170 0 0 0.2 0.2 {}
T {unit of MLA1} 3520 -30 0 0 0.2 0.2 {}
T {unit of MLA1} 3360 -30 0 0 0.2 0.2 {}
T {matched to MPO} 3670 180 0 0 0.2 0.2 {}
T {half of the load, 1:2 mirror} 3870 180 0 0 0.2 0.2 {}
T {low gm, matched to MNO} 3640 1130 0 1 0.2 0.2 {}
T {long L for gain at cmc} 3880 1130 0 0 0.2 0.2 {}
T {COMPENSATION} 3960 -110 0 0 0.4 0.4 {}
T {zero near 6 kHz with CZ} 4130 470 0 0 0.2 0.2 {}
T {unit of RZ1} 4130 570 0 0 0.2 0.2 {}
T {unit of RZ1} 4130 670 0 0 0.2 0.2 {}
T {unit of RZ1} 4130 770 0 0 0.2 0.2 {}
T {unit of RZ1} 4130 870 0 0 0.2 0.2 {}
T {unit of RZ1} 4130 970 0 0 0.2 0.2 {}
T {lag-lead, zero a third of the CM crossover} 4130 1080 0 0 0.2 0.2 {}
N 220 0 220 70 {lab=vdd}
N 220 130 220 960 {lab=sr}
N 220 960 340 960 {lab=sr}
N 220 960 220 1030 {lab=sr}
N 340 960 340 1030 {lab=sr}
N 180 1000 180 1060 {lab=ibias}
N 220 1060 220 1160 {lab=vss}
N 300 1000 300 1060 {lab=ibias}
N 340 1060 340 1160 {lab=vss}
N 500 0 500 70 {lab=vdd}
N 500 130 500 960 {lab=sn}
N 500 960 620 960 {lab=sn}
N 500 960 500 1030 {lab=sn}
N 620 960 620 1030 {lab=sn}
N 460 1000 460 1060 {lab=ibias}
N 500 1060 500 1160 {lab=vss}
N 580 1000 580 1060 {lab=ibias}
N 620 1060 620 1160 {lab=vss}
N 780 0 780 70 {lab=vdd}
N 780 130 780 960 {lab=sp}
N 780 960 900 960 {lab=sp}
N 780 960 780 1030 {lab=sp}
N 900 960 900 1030 {lab=sp}
N 740 1000 740 1060 {lab=ibias}
N 780 1060 780 1160 {lab=vss}
N 860 1000 860 1060 {lab=ibias}
N 900 1060 900 1160 {lab=vss}
N 1060 1000 1060 1030 {lab=ibias}
N 1020 1000 1020 1060 {lab=ibias}
N 1060 1060 1060 1160 {lab=vss}
N 1180 1000 1180 1030 {lab=ibias}
N 1140 1000 1140 1060 {lab=ibias}
N 1180 1060 1180 1160 {lab=vss}
N 1300 1000 1300 1030 {lab=ibias}
N 1260 1000 1260 1060 {lab=ibias}
N 1300 1060 1300 1160 {lab=vss}
N 1420 1000 1420 1030 {lab=ibias}
N 1380 1000 1380 1060 {lab=ibias}
N 1420 1060 1420 1160 {lab=vss}
N 1540 1000 1540 1030 {lab=ibias}
N 1500 1000 1500 1060 {lab=ibias}
N 1540 1060 1540 1160 {lab=vss}
N 1660 1000 1660 1030 {lab=ibias}
N 1620 1000 1620 1060 {lab=ibias}
N 1660 1060 1660 1160 {lab=vss}
N 1780 1000 1780 1030 {lab=ibias}
N 1740 1000 1740 1060 {lab=ibias}
N 1780 1060 1780 1160 {lab=vss}
N 1900 1000 1900 1030 {lab=ibias}
N 1860 1000 1860 1060 {lab=ibias}
N 1900 1060 1900 1160 {lab=vss}
N 0 1000 1900 1000 {lab=ibias}
N 1300 430 1300 470 {lab=sp_avg1}
N 1300 530 1300 570 {lab=sp_avg2}
N 1300 630 1300 670 {lab=sp_avg3}
N 1300 730 1300 770 {lab=sp_avg4}
N 1300 830 1300 860 {lab=sp_avg5}
N 1300 860 1520 860 {lab=sp_avg5}
N 1520 830 1520 860 {lab=sp_avg5}
N 1520 730 1520 770 {lab=sp_avg6}
N 1520 630 1520 670 {lab=sp_avg7}
N 1520 530 1520 570 {lab=sp_avg8}
N 1520 430 1520 470 {lab=sp_avg9}
N 1520 340 1520 370 {lab=sp_avg10}
N 1520 340 1720 340 {lab=sp_avg10}
N 1720 340 1720 370 {lab=sp_avg10}
N 1720 430 1720 470 {lab=sp_avg11}
N 1720 530 1720 570 {lab=sp_avg12}
N 1720 630 1720 670 {lab=sp_avg13}
N 1720 730 1720 770 {lab=sp_avg14}
N 1280 400 1280 840 {lab=vss}
N 1540 400 1540 840 {lab=vss}
N 1700 400 1700 840 {lab=vss}
N 1300 300 1300 370 {lab=sp}
N 1100 300 1100 570 {lab=sp}
N 1100 630 1100 910 {lab=avg}
N 1720 830 1720 910 {lab=avg}
N 2380 430 2380 470 {lab=sn_avg1}
N 2380 530 2380 570 {lab=sn_avg2}
N 2380 630 2380 670 {lab=sn_avg3}
N 2380 730 2380 770 {lab=sn_avg4}
N 2380 830 2380 860 {lab=sn_avg5}
N 2160 860 2380 860 {lab=sn_avg5}
N 2160 830 2160 860 {lab=sn_avg5}
N 2160 730 2160 770 {lab=sn_avg6}
N 2160 630 2160 670 {lab=sn_avg7}
N 2160 530 2160 570 {lab=sn_avg8}
N 2160 430 2160 470 {lab=sn_avg9}
N 2160 340 2160 370 {lab=sn_avg10}
N 1940 340 2160 340 {lab=sn_avg10}
N 1940 340 1940 370 {lab=sn_avg10}
N 1940 430 1940 470 {lab=sn_avg11}
N 1940 530 1940 570 {lab=sn_avg12}
N 1940 630 1940 670 {lab=sn_avg13}
N 1940 730 1940 770 {lab=sn_avg14}
N 2400 400 2400 840 {lab=vss}
N 2140 400 2140 840 {lab=vss}
N 1960 400 1960 840 {lab=vss}
N 2380 260 2380 370 {lab=sn}
N 2560 260 2560 570 {lab=sn}
N 2560 630 2560 910 {lab=avg}
N 1940 830 1940 910 {lab=avg}
N 1100 910 2560 910 {lab=avg}
N 780 300 1300 300 {lab=sp}
N 500 260 2380 260 {lab=sn}
N 2380 260 2560 260 {lab=sn}
N 2760 0 2760 100 {lab=vdd}
N 2720 100 2720 190 {lab=da}
N 2920 0 2920 100 {lab=vdd}
N 2880 100 2880 190 {lab=da}
N 3440 0 3440 100 {lab=vdd}
N 3480 100 3480 190 {lab=db}
N 3280 0 3280 100 {lab=vdd}
N 3320 100 3320 190 {lab=db}
N 2760 130 2760 190 {lab=da}
N 3440 130 3440 190 {lab=db}
N 2720 190 2920 190 {lab=da}
N 2920 130 2920 270 {lab=da}
N 3280 190 3480 190 {lab=db}
N 3280 130 3280 270 {lab=db}
N 3320 300 3360 300 {lab=sr}
N 2560 910 2800 910 {lab=avg}
N 2800 300 2800 910 {lab=avg}
N 2800 300 2880 300 {lab=avg}
N 2920 330 2920 390 {lab=ta}
N 2920 450 2920 490 {lab=ta_tail1}
N 2920 550 2920 590 {lab=ta_tail2}
N 2920 650 2920 690 {lab=ta_tail3}
N 2920 750 2920 790 {lab=ta_tail4}
N 2900 420 2900 860 {lab=vss}
N 2920 850 2920 900 {lab=tail}
N 3280 330 3280 390 {lab=tb}
N 3280 450 3280 490 {lab=tb_tail1}
N 3280 550 3280 590 {lab=tb_tail2}
N 3280 650 3280 690 {lab=tb_tail3}
N 3280 750 3280 790 {lab=tb_tail4}
N 3300 420 3300 860 {lab=vss}
N 3280 850 3280 900 {lab=tail}
N 2920 900 3280 900 {lab=tail}
N 3020 900 3020 1030 {lab=tail}
N 3020 1060 3020 1160 {lab=vss}
N 3180 900 3180 1030 {lab=tail}
N 3180 1060 3180 1160 {lab=vss}
N 3060 1060 3140 1060 {lab=ibias}
N 3660 0 3660 100 {lab=vdd}
N 3860 0 3860 100 {lab=vdd}
N 3660 1060 3660 1160 {lab=vss}
N 3860 1060 3860 1160 {lab=vss}
N 3480 190 3620 190 {lab=db}
N 3620 100 3620 190 {lab=db}
N 2920 220 3820 220 {lab=da}
N 3820 100 3820 220 {lab=da}
N 3660 130 3660 1030 {lab=dm}
N 3700 1060 3820 1060 {lab=dm}
N 3760 1000 3760 1060 {lab=dm}
N 3660 1000 3760 1000 {lab=dm}
N 3860 130 3860 1030 {lab=cmc}
N 4040 490 4040 530 {lab=zero1}
N 4040 590 4040 630 {lab=zero2}
N 4040 690 4040 730 {lab=zero3}
N 4040 790 4040 830 {lab=zero4}
N 4040 890 4040 930 {lab=zero5}
N 4040 990 4040 1030 {lab=zc}
N 4040 1090 4040 1160 {lab=vss}
N 4020 460 4020 1160 {lab=vss}
N 3860 360 4300 360 {lab=cmc}
N 4040 360 4040 430 {lab=cmc}
N 0 0 3860 0 {lab=vdd}
N 0 1160 4040 1160 {lab=vss}
C {iopin.sym} 0 0 2 0 {name=p1 lab=vdd}
C {iopin.sym} 0 1160 2 0 {name=p2 lab=vss}
C {ipin.sym} 0 160 0 0 {name=p3 lab=ampp}
C {ipin.sym} 0 200 0 0 {name=p4 lab=ampn}
C {ipin.sym} 0 240 0 0 {name=p5 lab=vocm}
C {opin.sym} 4300 360 0 0 {name=p6 lab=cmc}
C {ipin.sym} 0 1000 0 0 {name=p7 lab=ibias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1060 0 0 {name=MB1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 1060 0 0 {name=MB2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 1060 0 0 {name=MB3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1060 0 0 {name=MB4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 1060 0 0 {name=MB5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 1060 0 0 {name=MB6 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1060 0 0 {name=MB7 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 1060 0 0 {name=MB8 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 760 100 0 0 {name=MFP L=0.9 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 1060 0 0 {name=MSP1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 1060 0 0 {name=MSP2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 480 100 0 0 {name=MFN L=0.9 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1060 0 0 {name=MSN1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1060 0 0 {name=MSN2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 100 0 0 {name=MFR L=0.9 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1060 0 0 {name=MSR1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1060 0 0 {name=MSR2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 400 0 0 {name=RA1 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 500 0 0 {name=RA2 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 600 0 0 {name=RA3 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 700 0 0 {name=RA4 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 800 0 0 {name=RA5 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 800 2 0 {name=RA6 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 700 2 0 {name=RA7 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 600 2 0 {name=RA8 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 500 2 0 {name=RA9 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 400 2 0 {name=RA10 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1720 400 0 0 {name=RA11 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1720 500 0 0 {name=RA12 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1720 600 0 0 {name=RA13 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1720 700 0 0 {name=RA14 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1720 800 0 0 {name=RA15 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2380 400 0 1 {name=RB1 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2380 500 0 1 {name=RB2 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2380 600 0 1 {name=RB3 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2380 700 0 1 {name=RB4 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2380 800 0 1 {name=RB5 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2160 800 2 1 {name=RB6 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2160 700 2 1 {name=RB7 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2160 600 2 1 {name=RB8 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2160 500 2 1 {name=RB9 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2160 400 2 1 {name=RB10 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1940 400 0 1 {name=RB11 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1940 500 0 1 {name=RB12 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1940 600 0 1 {name=RB13 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1940 700 0 1 {name=RB14 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1940 800 0 1 {name=RB15 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=CFA model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 600 0 1 {name=CFB model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 300 0 0 {name=MEA L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 300 0 1 {name=MEB L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 2920 420 0 0 {name=RDA1 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2920 520 0 0 {name=RDA2 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2920 620 0 0 {name=RDA3 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2920 720 0 0 {name=RDA4 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2920 820 0 0 {name=RDA5 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 3280 420 0 1 {name=RDB1 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 3280 520 0 1 {name=RDB2 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 3280 620 0 1 {name=RDB3 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 3280 720 0 1 {name=RDB4 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 3280 820 0 1 {name=RDB5 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3040 1060 0 1 {name=MT1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3160 1060 0 0 {name=MT2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 100 0 0 {name=MLA1 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 100 0 0 {name=MLA2 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3460 100 0 1 {name=MLB1 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 100 0 1 {name=MLB2 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3840 100 0 0 {name=MPO L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3640 100 0 0 {name=MPM L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3680 1060 0 1 {name=MNM L=16 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3840 1060 0 0 {name=MNO L=16 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 4040 460 0 0 {name=RZ1 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 4040 560 0 0 {name=RZ2 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 4040 660 0 0 {name=RZ3 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 4040 760 0 0 {name=RZ4 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 4040 860 0 0 {name=RZ5 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 4040 960 0 0 {name=RZ6 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4040 1060 0 0 {name=CZ model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l1 lab=vocm}
C {lab_pin.sym} 220 100 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 220 700 0 1 {name=l3 lab=sr}
C {lab_pin.sym} 460 100 0 0 {name=l4 lab=ampn}
C {lab_pin.sym} 500 100 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 500 700 0 1 {name=l6 lab=sn}
C {lab_pin.sym} 740 100 0 0 {name=l7 lab=ampp}
C {lab_pin.sym} 780 100 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 780 700 0 1 {name=l9 lab=sp}
C {lab_pin.sym} 1300 450 0 1 {name=l10 lab=sp_avg1}
C {lab_pin.sym} 1300 550 0 1 {name=l11 lab=sp_avg2}
C {lab_pin.sym} 1300 650 0 1 {name=l12 lab=sp_avg3}
C {lab_pin.sym} 1300 750 0 1 {name=l13 lab=sp_avg4}
C {lab_wire.sym} 1440 860 0 0 {name=l14 lab=sp_avg5}
C {lab_pin.sym} 1520 750 0 0 {name=l15 lab=sp_avg6}
C {lab_pin.sym} 1520 650 0 0 {name=l16 lab=sp_avg7}
C {lab_pin.sym} 1520 550 0 0 {name=l17 lab=sp_avg8}
C {lab_pin.sym} 1520 450 0 0 {name=l18 lab=sp_avg9}
C {lab_wire.sym} 1650 340 0 0 {name=l19 lab=sp_avg10}
C {lab_pin.sym} 1720 450 0 1 {name=l20 lab=sp_avg11}
C {lab_pin.sym} 1720 550 0 1 {name=l21 lab=sp_avg12}
C {lab_pin.sym} 1720 650 0 1 {name=l22 lab=sp_avg13}
C {lab_pin.sym} 1720 750 0 1 {name=l23 lab=sp_avg14}
C {lab_pin.sym} 1280 840 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1540 840 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1700 840 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 2380 450 0 0 {name=l27 lab=sn_avg1}
C {lab_pin.sym} 2380 550 0 0 {name=l28 lab=sn_avg2}
C {lab_pin.sym} 2380 650 0 0 {name=l29 lab=sn_avg3}
C {lab_pin.sym} 2380 750 0 0 {name=l30 lab=sn_avg4}
C {lab_wire.sym} 2300 860 0 0 {name=l31 lab=sn_avg5}
C {lab_pin.sym} 2160 750 0 1 {name=l32 lab=sn_avg6}
C {lab_pin.sym} 2160 650 0 1 {name=l33 lab=sn_avg7}
C {lab_pin.sym} 2160 550 0 1 {name=l34 lab=sn_avg8}
C {lab_pin.sym} 2160 450 0 1 {name=l35 lab=sn_avg9}
C {lab_wire.sym} 2080 340 0 0 {name=l36 lab=sn_avg10}
C {lab_pin.sym} 1940 450 0 0 {name=l37 lab=sn_avg11}
C {lab_pin.sym} 1940 550 0 0 {name=l38 lab=sn_avg12}
C {lab_pin.sym} 1940 650 0 0 {name=l39 lab=sn_avg13}
C {lab_pin.sym} 1940 750 0 0 {name=l40 lab=sn_avg14}
C {lab_pin.sym} 2400 840 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 2140 840 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1960 840 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2920 250 0 0 {name=l44 lab=da}
C {lab_pin.sym} 3280 250 0 1 {name=l45 lab=db}
C {lab_pin.sym} 2920 300 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 3280 300 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 3360 300 0 1 {name=l48 lab=sr}
C {lab_wire.sym} 2680 910 0 0 {name=l49 lab=avg}
C {lab_pin.sym} 2920 360 0 1 {name=l50 lab=ta}
C {lab_pin.sym} 2920 470 0 1 {name=l51 lab=ta_tail1}
C {lab_pin.sym} 2920 570 0 1 {name=l52 lab=ta_tail2}
C {lab_pin.sym} 2920 670 0 1 {name=l53 lab=ta_tail3}
C {lab_pin.sym} 2920 770 0 1 {name=l54 lab=ta_tail4}
C {lab_pin.sym} 2900 860 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 3280 360 0 0 {name=l56 lab=tb}
C {lab_pin.sym} 3280 470 0 0 {name=l57 lab=tb_tail1}
C {lab_pin.sym} 3280 570 0 0 {name=l58 lab=tb_tail2}
C {lab_pin.sym} 3280 670 0 0 {name=l59 lab=tb_tail3}
C {lab_pin.sym} 3280 770 0 0 {name=l60 lab=tb_tail4}
C {lab_pin.sym} 3300 860 0 1 {name=l61 lab=vss}
C {lab_wire.sym} 3110 900 0 0 {name=l62 lab=tail}
C {lab_wire.sym} 3110 1060 0 0 {name=l63 lab=ibias}
C {lab_pin.sym} 3660 600 0 1 {name=l64 lab=dm}
C {lab_pin.sym} 4040 510 0 1 {name=l65 lab=zero1}
C {lab_pin.sym} 4040 610 0 1 {name=l66 lab=zero2}
C {lab_pin.sym} 4040 710 0 1 {name=l67 lab=zero3}
C {lab_pin.sym} 4040 810 0 1 {name=l68 lab=zero4}
C {lab_pin.sym} 4040 910 0 1 {name=l69 lab=zero5}
C {lab_pin.sym} 4040 1010 0 1 {name=l70 lab=zc}
