v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
excite.sch            complementary bridge drive from VREF
============================================================} -400 -500 0 0 0.4 0.4 {font=monospace}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VREF}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=EX}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=EXB}
C {opin.sym} -400 -180 0 0 {name=p4 lab=EXP}
C {opin.sym} -400 -140 0 0 {name=p5 lab=EXN}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VSS}
T {EXP and EXN drivers, supplied from VREF} 0 -300 0 0 0.4 0.4 {}
T {PMOS wells are tied to VREF, so VSG is the full VREF with no body effect} 40 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -180 0 0 {name=M1 L=0.35 W=14 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -210 0 1 {name=l1 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 400 -180 0 0 {name=l2 sig_type=std_logic lab=EXB}
C {lab_pin.sym} 440 -150 0 1 {name=l3 sig_type=std_logic lab=EXP}
C {lab_pin.sym} 440 -180 0 1 {name=l4 sig_type=std_logic lab=VREF}
T {about 1.5 kOhm at ss_cold} 360 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -180 0 0 {name=M2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -210 0 1 {name=l5 sig_type=std_logic lab=EXP}
C {lab_pin.sym} 720 -180 0 0 {name=l6 sig_type=std_logic lab=EXB}
C {lab_pin.sym} 760 -150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -180 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -180 0 0 {name=M3 L=0.35 W=14 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 -210 0 1 {name=l9 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1040 -180 0 0 {name=l10 sig_type=std_logic lab=EX}
C {lab_pin.sym} 1080 -150 0 1 {name=l11 sig_type=std_logic lab=EXN}
C {lab_pin.sym} 1080 -180 0 1 {name=l12 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -180 0 0 {name=M4 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -210 0 1 {name=l13 sig_type=std_logic lab=EXN}
C {lab_pin.sym} 1360 -180 0 0 {name=l14 sig_type=std_logic lab=EX}
C {lab_pin.sym} 1400 -150 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 -180 0 1 {name=l16 sig_type=std_logic lab=VSS}
