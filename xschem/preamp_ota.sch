v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
preamp_ota.sch        folded-cascode preamplifier OTA, SC CMFB
============================================================} -1500 -1000 0 0 0.4 0.4 {font=monospace}
C {iopin.sym} -1780 -760 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1780 -720 0 0 {name=p2 lab=VSS}
C {ipin.sym} -260 -480 0 0 {name=p3 lab=INP}
C {ipin.sym} 260 -480 0 1 {name=p4 lab=INN}
C {opin.sym} 580 -560 0 0 {name=p5 lab=OUTP}
C {opin.sym} -480 -460 0 1 {name=p6 lab=OUTN}
C {ipin.sym} -1780 -660 0 0 {name=p7 lab=VCM}
C {ipin.sym} -1780 -620 0 0 {name=p8 lab=IB}
C {ipin.sym} -1780 -580 0 0 {name=p9 lab=CKA}
C {ipin.sym} -1780 -540 0 0 {name=p10 lab=CKAB}
C {ipin.sym} -1780 -500 0 0 {name=p11 lab=CKB}
C {ipin.sym} -1780 -460 0 0 {name=p12 lab=CKBB}
T {Bias from IB} -1480 -860 0 0 0.4 0.4 {}
T {Folded cascode} -560 -860 0 0 0.4 0.4 {}
T {Switched-capacitor CMFB} 660 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8.sym} -1360 -260 0 1 {name=M20 L=2 W=2 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 uA unit, long for matching} -1640 -248 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -1200 -260 0 0 {name=M21 L=2 W=2 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one unit} -1110 -248 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -1160 -680 0 1 {name=M22 L=2 W=10 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1/8 of M4} -1320 -668 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -1000 -680 0 0 {name=M23 L=2 W=10 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of M22} -895 -668 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -1000 -380 0 0 {name=M24 L=2 W=6 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {density of M8} -895 -368 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -1000 -260 0 0 {name=M25 L=10 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {triode, sink VDS near 0.3 V} -970 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -800 -680 0 0 {name=M28 L=2 W=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {triode, source VSD near 0.25 V} -695 -668 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -800 -560 0 0 {name=M27 L=1 W=7.5 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {density of M6} -690 -548 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -800 -260 0 0 {name=M26 L=2 W=2 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one unit} -710 -248 0 0 0.2 0.2 {}
C {lab_pin.sym} -1380 -400 0 0 {name=l1 sig_type=std_logic lab=IB}
N -1380 -290 -1380 -320 {}
N -1380 -320 -1380 -400 {}
N -1340 -260 -1320 -260 {}
N -1320 -260 -1320 -320 {}
N -1320 -320 -1380 -320 {}
N -1320 -260 -1220 -260 {}
N -1180 -290 -1180 -450 {}
N -1180 -450 -1180 -600 {}
N -1180 -600 -1180 -650 {}
N -1140 -680 -1120 -680 {}
N -1120 -680 -1120 -600 {}
N -1120 -600 -1180 -600 {}
N -1120 -680 -1020 -680 {}
N -1180 -450 -1240 -450 {}
C {lab_pin.sym} -1240 -450 0 0 {name=l2 sig_type=std_logic lab=VBP}
N -980 -650 -980 -500 {}
N -980 -500 -980 -450 {}
N -980 -450 -980 -410 {}
N -1020 -380 -1040 -380 {}
N -1020 -260 -1040 -260 {}
N -1040 -260 -1040 -380 {}
N -1040 -380 -1040 -450 {}
N -1040 -450 -980 -450 {}
N -980 -500 -920 -500 {}
C {lab_pin.sym} -920 -500 0 1 {name=l3 sig_type=std_logic lab=VCN}
N -980 -350 -980 -290 {lab=NCB}
C {lab_wire.sym} -980 -320 0 0 {name=l4 sig_type=std_logic lab=NCB}
N -780 -530 -780 -480 {}
N -780 -480 -780 -420 {}
N -780 -420 -780 -290 {}
N -820 -680 -840 -680 {}
N -840 -680 -840 -560 {}
N -820 -560 -840 -560 {}
N -840 -560 -840 -480 {}
N -840 -480 -780 -480 {}
N -780 -420 -720 -420 {}
C {lab_pin.sym} -720 -420 0 1 {name=l5 sig_type=std_logic lab=VCP}
N -780 -650 -780 -590 {lab=PCB}
C {lab_wire.sym} -780 -620 0 0 {name=l6 sig_type=std_logic lab=PCB}
C {lab_pin.sym} -820 -260 0 0 {name=l7 sig_type=std_logic lab=IB}
N -1180 -760 -980 -760 {}
N -980 -760 -780 -760 {}
N -1180 -760 -1180 -710 {}
N -980 -760 -980 -710 {}
N -780 -760 -780 -710 {}
C {lab_pin.sym} -1180 -760 0 0 {name=l8 sig_type=std_logic lab=VDD}
N -1380 -160 -1180 -160 {}
N -1180 -160 -980 -160 {}
N -980 -160 -780 -160 {}
N -1380 -230 -1380 -160 {}
N -1180 -230 -1180 -160 {}
N -980 -230 -980 -160 {}
N -780 -230 -780 -160 {}
C {lab_pin.sym} -1380 -160 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -400 -680 0 0 {name=M5 L=2 W=80 body=VDD nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -680 0 1 {name=M4 L=2 W=80 body=VDD nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {18 uA, weak inversion for swing} 430 -668 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -400 -540 0 0 {name=M7 L=1 W=60 body=VDD nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -540 0 1 {name=M6 L=1 W=60 body=VDD nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {wide for swing} 430 -528 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -400 -380 0 0 {name=M9 L=2 W=24 body=VSS nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 400 -380 0 1 {name=M8 L=2 W=24 body=VSS nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=2 for output resistance} 430 -368 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -400 -260 0 0 {name=M11 L=2 W=10 body=VSS nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 400 -260 0 1 {name=M10 L=2 W=10 body=VSS nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {5 units, CMFB gate} 430 -236 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -200 -480 0 0 {name=M1 L=1 W=20 body=VSS nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {low VT, gm 160 uS at 8 uA} -300 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 -480 0 1 {name=M2 L=1 W=20 body=VSS nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -20 -340 0 0 {name=M3 L=2 W=16 body=VSS nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 units, 16 uA} 70 -328 0 0 0.2 0.2 {}
N -380 -760 -380 -710 {}
N -380 -650 -380 -610 {lab=FOLDN}
N -380 -610 -380 -570 {lab=FOLDN}
N -380 -610 -180 -610 {lab=FOLDN}
N -180 -610 -180 -510 {lab=FOLDN}
N -380 -510 -380 -460 {}
N -380 -460 -380 -410 {}
N -380 -350 -380 -290 {lab=SINKN}
C {lab_wire.sym} -380 -320 0 0 {name=l10 sig_type=std_logic lab=SINKN}
C {lab_wire.sym} -180 -610 0 0 {name=l11 sig_type=std_logic lab=FOLDN}
N -380 -230 -380 -160 {}
N -180 -450 -180 -420 {lab=TAIL}
N -180 -420 0 -420 {lab=TAIL}
C {lab_pin.sym} -420 -680 0 0 {name=l12 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -420 -540 0 0 {name=l13 sig_type=std_logic lab=VCP}
C {lab_pin.sym} -420 -380 0 0 {name=l14 sig_type=std_logic lab=VCN}
N 380 -760 380 -710 {}
N 380 -650 380 -610 {lab=FOLDP}
N 380 -610 380 -570 {lab=FOLDP}
N 380 -610 180 -610 {lab=FOLDP}
N 180 -610 180 -510 {lab=FOLDP}
N 380 -510 380 -460 {}
N 380 -460 380 -410 {}
N 380 -350 380 -290 {lab=SINKP}
C {lab_wire.sym} 380 -320 0 0 {name=l15 sig_type=std_logic lab=SINKP}
C {lab_wire.sym} 180 -610 0 0 {name=l16 sig_type=std_logic lab=FOLDP}
N 380 -230 380 -160 {}
N 180 -450 180 -420 {lab=TAIL}
N 180 -420 0 -420 {lab=TAIL}
C {lab_pin.sym} 420 -680 0 1 {name=l17 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 -540 0 1 {name=l18 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 420 -380 0 1 {name=l19 sig_type=std_logic lab=VCN}
N -380 -760 380 -760 {}
C {lab_pin.sym} -380 -760 0 0 {name=l20 sig_type=std_logic lab=VDD}
N -380 -160 0 -160 {}
N 0 -160 380 -160 {}
C {lab_pin.sym} -380 -160 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 0 -420 0 -370 {lab=TAIL}
C {lab_wire.sym} 0 -420 0 0 {name=l22 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} -620 -100 0 0 {name=l23 sig_type=std_logic lab=CMFB}
N 0 -310 0 -160 {}
C {lab_pin.sym} -40 -340 0 0 {name=l24 sig_type=std_logic lab=IB}
N -260 -480 -220 -480 {}
N 220 -480 260 -480 {}
N -380 -460 -480 -460 {}
N 380 -460 580 -460 {}
N 580 -460 700 -460 {}
N 580 -460 580 -560 {}
N 420 -260 620 -260 {lab=CMFB}
N 620 -260 620 -100 {lab=CMFB}
N -420 -260 -620 -260 {lab=CMFB}
N -620 -260 -620 -100 {lab=CMFB}
N -620 -100 620 -100 {lab=CMFB}
N 620 -100 700 -100 {lab=CMFB}
N 700 -100 900 -100 {lab=CMFB}
N 900 -100 1600 -100 {lab=CMFB}
N 1600 -100 1800 -100 {lab=CMFB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -280 0 0 {name=C1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
T {sense 200 fF} 680 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 790 -400 2 1 {name=M33 L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1010 -400 0 1 {name=M34 L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -280 0 0 {name=C3 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
T {refresh 12 fF, keeps SC load near 50 MOhm} 880 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1090 -300 0 0 {name=M30 L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, 12 fF load} 1180 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1310 -300 2 0 {name=M31 L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -160 0 0 {name=M35 L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 -190 0 0 {name=M32 L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 700 -460 900 -460 {}
N 900 -460 900 -440 {}
N 810 -430 810 -440 {}
N 810 -440 900 -440 {}
N 900 -440 990 -440 {}
N 990 -440 990 -430 {}
N 700 -460 700 -310 {}
N 700 -250 700 -100 {lab=CMFB}
N 810 -370 810 -360 {lab=TOPP}
N 810 -360 900 -360 {lab=TOPP}
N 900 -360 990 -360 {lab=TOPP}
N 990 -360 990 -370 {lab=TOPP}
N 900 -360 900 -340 {lab=TOPP}
N 900 -340 900 -310 {lab=TOPP}
N 900 -340 1200 -340 {lab=TOPP}
N 1110 -330 1110 -340 {lab=TOPP}
N 1110 -340 1200 -340 {lab=TOPP}
N 1200 -340 1290 -340 {lab=TOPP}
N 1290 -340 1290 -330 {lab=TOPP}
C {lab_wire.sym} 900 -340 0 0 {name=l25 sig_type=std_logic lab=TOPP}
N 1110 -270 1110 -260 {}
N 1110 -260 1200 -260 {}
N 1200 -260 1290 -260 {}
N 1290 -260 1290 -270 {}
N 1200 -260 1200 -240 {}
N 1200 -240 1240 -240 {}
C {lab_pin.sym} 1240 -240 0 1 {name=l26 sig_type=std_logic lab=VCM}
N 900 -250 900 -220 {lab=BOTP}
N 900 -220 900 -190 {lab=BOTP}
N 900 -220 1420 -220 {lab=BOTP}
C {lab_wire.sym} 900 -220 0 0 {name=l27 sig_type=std_logic lab=BOTP}
N 900 -130 900 -100 {lab=CMFB}
N 1420 -160 1420 -130 {}
N 1420 -130 1450 -130 {}
C {lab_pin.sym} 1450 -130 0 1 {name=l28 sig_type=std_logic lab=IB}
C {lab_pin.sym} 770 -400 0 0 {name=l29 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1030 -400 0 1 {name=l30 sig_type=std_logic lab=CKBB}
C {lab_pin.sym} 860 -160 0 0 {name=l31 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1070 -300 0 0 {name=l32 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 1330 -300 0 1 {name=l33 sig_type=std_logic lab=CKAB}
C {lab_pin.sym} 1380 -190 0 0 {name=l34 sig_type=std_logic lab=CKA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -280 0 0 {name=C2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1690 -400 2 1 {name=M39 L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1910 -400 0 1 {name=M40 L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -280 0 0 {name=C4 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1990 -300 0 0 {name=M36 L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2210 -300 2 0 {name=M37 L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1780 -160 0 0 {name=M41 L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 -190 0 0 {name=M38 L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1600 -460 1800 -460 {}
N 1800 -460 1800 -440 {}
N 1710 -430 1710 -440 {}
N 1710 -440 1800 -440 {}
N 1800 -440 1890 -440 {}
N 1890 -440 1890 -430 {}
N 1600 -460 1600 -310 {}
N 1600 -250 1600 -100 {lab=CMFB}
N 1710 -370 1710 -360 {lab=TOPN}
N 1710 -360 1800 -360 {lab=TOPN}
N 1800 -360 1890 -360 {lab=TOPN}
N 1890 -360 1890 -370 {lab=TOPN}
N 1800 -360 1800 -340 {lab=TOPN}
N 1800 -340 1800 -310 {lab=TOPN}
N 1800 -340 2100 -340 {lab=TOPN}
N 2010 -330 2010 -340 {lab=TOPN}
N 2010 -340 2100 -340 {lab=TOPN}
N 2100 -340 2190 -340 {lab=TOPN}
N 2190 -340 2190 -330 {lab=TOPN}
C {lab_wire.sym} 1800 -340 0 0 {name=l35 sig_type=std_logic lab=TOPN}
N 2010 -270 2010 -260 {}
N 2010 -260 2100 -260 {}
N 2100 -260 2190 -260 {}
N 2190 -260 2190 -270 {}
N 2100 -260 2100 -240 {}
N 2100 -240 2140 -240 {}
C {lab_pin.sym} 2140 -240 0 1 {name=l36 sig_type=std_logic lab=VCM}
N 1800 -250 1800 -220 {lab=BOTN}
N 1800 -220 1800 -190 {lab=BOTN}
N 1800 -220 2320 -220 {lab=BOTN}
C {lab_wire.sym} 1800 -220 0 0 {name=l37 sig_type=std_logic lab=BOTN}
N 1800 -130 1800 -100 {lab=CMFB}
N 2320 -160 2320 -130 {}
N 2320 -130 2350 -130 {}
C {lab_pin.sym} 2350 -130 0 1 {name=l38 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1670 -400 0 0 {name=l39 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1930 -400 0 1 {name=l40 sig_type=std_logic lab=CKBB}
C {lab_pin.sym} 1760 -160 0 0 {name=l41 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1970 -300 0 0 {name=l42 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 2230 -300 0 1 {name=l43 sig_type=std_logic lab=CKAB}
C {lab_pin.sym} 2280 -190 0 0 {name=l44 sig_type=std_logic lab=CKA}
N 1520 -460 1600 -460 {}
C {lab_pin.sym} 1520 -460 0 0 {name=l45 sig_type=std_logic lab=OUTN}
