v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
preamp_ota.sch        folded-cascode preamplifier OTA, SC CMFB
============================================================} -400 -500 0 0 0.4 0.4 {font=monospace}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -140 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -100 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=VCM}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=IB}
C {ipin.sym} -400 20 0 0 {name=p9 lab=CKA}
C {ipin.sym} -400 60 0 0 {name=p10 lab=CKAB}
C {ipin.sym} -400 100 0 0 {name=p11 lab=CKB}
C {ipin.sym} -400 140 0 0 {name=p12 lab=CKBB}
T {Bias from IB} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -180 0 0 {name=M20 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -210 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} 80 -180 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 -150 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -180 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {2 uA unit, long for matching} 40 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -180 0 0 {name=M21 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -210 0 1 {name=l5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 400 -180 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 440 -150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -180 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {one unit} 360 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 -180 0 0 {name=M22 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -210 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -180 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 760 -150 0 1 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 760 -180 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {1/8 of M4} 680 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -180 0 0 {name=M23 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -210 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 -180 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1080 -150 0 1 {name=l15 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1080 -180 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {copy of M22} 1000 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -180 0 0 {name=M24 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -210 0 1 {name=l17 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1360 -180 0 0 {name=l18 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1400 -150 0 1 {name=l19 sig_type=std_logic lab=NCB}
C {lab_pin.sym} 1400 -180 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {density of M8} 1320 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -180 0 0 {name=M25 L=10 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -210 0 1 {name=l21 sig_type=std_logic lab=NCB}
C {lab_pin.sym} 1680 -180 0 0 {name=l22 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1720 -150 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -180 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {triode, sink VDS near 0.3 V} 1640 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -180 0 0 {name=M26 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 -210 0 1 {name=l25 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2000 -180 0 0 {name=l26 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2040 -150 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 -180 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {one unit} 1960 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -180 0 0 {name=M27 L=1 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 -210 0 1 {name=l29 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 2320 -180 0 0 {name=l30 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2360 -150 0 1 {name=l31 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2360 -180 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {density of M6} 2280 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -20 0 0 {name=M28 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -50 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -20 0 0 {name=l34 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 120 10 0 1 {name=l35 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 120 -20 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {triode, source VSD near 0.25 V} 40 25 0 0 0.2 0.2 {}
T {Input pair and tail} 0 240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 360 0 0 {name=M1 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 330 0 1 {name=l37 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 80 360 0 0 {name=l38 sig_type=std_logic lab=INP}
C {lab_pin.sym} 120 390 0 1 {name=l39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 360 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {low VT, gm 160 uS at 8 uA} 40 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 360 0 0 {name=M2 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 330 0 1 {name=l41 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 400 360 0 0 {name=l42 sig_type=std_logic lab=INN}
C {lab_pin.sym} 440 390 0 1 {name=l43 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 440 360 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 360 0 0 {name=M3 L=2 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 330 0 1 {name=l45 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 720 360 0 0 {name=l46 sig_type=std_logic lab=IB}
C {lab_pin.sym} 760 390 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 360 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {8 units, 16 uA} 680 405 0 0 0.2 0.2 {}
T {Folded cascode} 0 620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 740 0 0 {name=M4 L=2 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 710 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 740 0 0 {name=l50 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 770 0 1 {name=l51 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 120 740 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {18 uA, weak inversion for swing} 40 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 740 0 0 {name=M5 L=2 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 710 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 740 0 0 {name=l54 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 440 770 0 1 {name=l55 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 440 740 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 740 740 0 0 {name=M6 L=1 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 710 0 1 {name=l57 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 720 740 0 0 {name=l58 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 760 770 0 1 {name=l59 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 760 740 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {wide for swing} 680 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 740 0 0 {name=M7 L=1 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 710 0 1 {name=l61 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 1040 740 0 0 {name=l62 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1080 770 0 1 {name=l63 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1080 740 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 740 0 0 {name=M8 L=2 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 710 0 1 {name=l65 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1360 740 0 0 {name=l66 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1400 770 0 1 {name=l67 sig_type=std_logic lab=SINKP}
C {lab_pin.sym} 1400 740 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {L=2 for output resistance} 1320 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 740 0 0 {name=M9 L=2 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 710 0 1 {name=l69 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1680 740 0 0 {name=l70 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1720 770 0 1 {name=l71 sig_type=std_logic lab=SINKN}
C {lab_pin.sym} 1720 740 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 740 0 0 {name=M10 L=2 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 710 0 1 {name=l73 sig_type=std_logic lab=SINKP}
C {lab_pin.sym} 2000 740 0 0 {name=l74 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 2040 770 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 740 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {5 units, CMFB gate} 1960 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 740 0 0 {name=M11 L=2 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 710 0 1 {name=l77 sig_type=std_logic lab=SINKN}
C {lab_pin.sym} 2320 740 0 0 {name=l78 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 2360 770 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 740 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {Switched-capacitor CMFB} 0 1160 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1280 0 0 {name=C1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1250 0 1 {name=l81 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 100 1310 0 1 {name=l82 sig_type=std_logic lab=CMFB}
T {sense 200 fF} 40 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1280 0 0 {name=C2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1250 0 1 {name=l83 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 1310 0 1 {name=l84 sig_type=std_logic lab=CMFB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 1280 0 0 {name=C3 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 740 1250 0 1 {name=l85 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 740 1310 0 1 {name=l86 sig_type=std_logic lab=BOTP}
T {refresh 12 fF, keeps SC load near 50 MOhm} 680 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 1280 0 0 {name=C4 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 1250 0 1 {name=l87 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1060 1310 0 1 {name=l88 sig_type=std_logic lab=BOTN}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1280 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1250 0 1 {name=l89 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1360 1280 0 0 {name=l90 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 1400 1310 0 1 {name=l91 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1400 1280 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {minimum, 12 fF load} 1320 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1280 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1250 0 1 {name=l93 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1680 1280 0 0 {name=l94 sig_type=std_logic lab=CKAB}
C {lab_pin.sym} 1720 1310 0 1 {name=l95 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1720 1280 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1280 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1250 0 1 {name=l97 sig_type=std_logic lab=BOTP}
C {lab_pin.sym} 2000 1280 0 0 {name=l98 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 2040 1310 0 1 {name=l99 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2040 1280 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1280 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1250 0 1 {name=l101 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 2320 1280 0 0 {name=l102 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2360 1310 0 1 {name=l103 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2360 1280 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1440 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1410 0 1 {name=l105 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 80 1440 0 0 {name=l106 sig_type=std_logic lab=CKBB}
C {lab_pin.sym} 120 1470 0 1 {name=l107 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 120 1440 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 1440 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1410 0 1 {name=l109 sig_type=std_logic lab=BOTP}
C {lab_pin.sym} 400 1440 0 0 {name=l110 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 440 1470 0 1 {name=l111 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 440 1440 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 1440 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1410 0 1 {name=l113 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 720 1440 0 0 {name=l114 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 760 1470 0 1 {name=l115 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 760 1440 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1440 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1410 0 1 {name=l117 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1040 1440 0 0 {name=l118 sig_type=std_logic lab=CKAB}
C {lab_pin.sym} 1080 1470 0 1 {name=l119 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1080 1440 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1440 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1410 0 1 {name=l121 sig_type=std_logic lab=BOTN}
C {lab_pin.sym} 1360 1440 0 0 {name=l122 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 1400 1470 0 1 {name=l123 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1400 1440 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1440 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1410 0 1 {name=l125 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1680 1440 0 0 {name=l126 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1720 1470 0 1 {name=l127 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1720 1440 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1440 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1410 0 1 {name=l129 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2000 1440 0 0 {name=l130 sig_type=std_logic lab=CKBB}
C {lab_pin.sym} 2040 1470 0 1 {name=l131 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 2040 1440 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1440 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1410 0 1 {name=l133 sig_type=std_logic lab=BOTN}
C {lab_pin.sym} 2320 1440 0 0 {name=l134 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2360 1470 0 1 {name=l135 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 2360 1440 0 1 {name=l136 sig_type=std_logic lab=VSS}
