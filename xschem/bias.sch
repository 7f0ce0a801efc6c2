v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================
bias.sch   constant-gm bias with start-up
==============================================} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -380 0 0 {name=p3 lab=IBPRE}
C {opin.sym} -400 -340 0 0 {name=p4 lab=IBINT}
C {opin.sym} -400 -300 0 0 {name=p5 lab=IBDAC}
T {beta multiplier, 0.5 uA a branch} 0 -620 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MP1 L=4 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l1 sig_type=std_logic lab=VP}
C {lab_pin.sym} -20 -500 2 0 {name=l2 sig_type=std_logic lab=VP}
C {lab_pin.sym} 20 -530 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -500 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {long L for mirror accuracy} 40 -510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -500 0 0 {name=MP2 L=4 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -470 0 0 {name=l5 sig_type=std_logic lab=VN}
C {lab_pin.sym} 230 -500 2 0 {name=l6 sig_type=std_logic lab=VP}
C {lab_pin.sym} 270 -530 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -500 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MN2 L=2 W=2 mult=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l9 sig_type=std_logic lab=VP}
C {lab_pin.sym} -20 -300 2 0 {name=l10 sig_type=std_logic lab=VN}
C {lab_pin.sym} 20 -270 0 0 {name=l11 sig_type=std_logic lab=VR}
C {lab_pin.sym} 20 -300 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {four units of MN1} 40 -310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -300 0 0 {name=MN1 L=2 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -330 0 0 {name=l13 sig_type=std_logic lab=VN}
C {lab_pin.sym} 230 -300 2 0 {name=l14 sig_type=std_logic lab=VN}
C {lab_pin.sym} 270 -270 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 -300 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {weak inversion at 0.5 uA} 290 -310 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 20 -150 0 0 {name=R1 W=0.35 L=104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 -180 0 0 {name=l17 sig_type=std_logic lab=VR}
C {lab_pin.sym} 20 -120 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -150 2 0 {name=l19 sig_type=std_logic lab=VSS}
T {sets the current, about 105 kOhm} 50 -160 0 0 0.3 0.3 {}
T {start-up} 600 -620 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MS1 L=20 W=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -470 0 0 {name=l20 sig_type=std_logic lab=SU}
C {lab_pin.sym} 580 -500 2 0 {name=l21 sig_type=std_logic lab=VN}
C {lab_pin.sym} 620 -530 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -500 0 0 {name=l23 sig_type=std_logic lab=VDD}
T {weak pull-up, under 0.1 uA running} 640 -510 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MS2 L=0.5 W=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l24 sig_type=std_logic lab=SU}
C {lab_pin.sym} 580 -300 2 0 {name=l25 sig_type=std_logic lab=VN}
C {lab_pin.sym} 620 -270 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -300 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {overrides MS1 once VN is up} 640 -310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MS3 L=1 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l28 sig_type=std_logic lab=VP}
C {lab_pin.sym} 880 -400 2 0 {name=l29 sig_type=std_logic lab=SU}
C {lab_pin.sym} 920 -370 0 0 {name=l30 sig_type=std_logic lab=VN}
C {lab_pin.sym} 920 -400 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {kicks current into MN1} 940 -410 0 0 0.3 0.3 {}
T {outputs, 2 uA each} 1300 -620 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 0 {name=MP3 L=4 W=1 mult=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -470 0 0 {name=l32 sig_type=std_logic lab=IBPRE}
C {lab_pin.sym} 1280 -500 2 0 {name=l33 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1320 -530 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -500 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {four units of MP1} 1340 -510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -500 0 0 {name=MP4 L=4 W=1 mult=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -470 0 0 {name=l36 sig_type=std_logic lab=IBINT}
C {lab_pin.sym} 1530 -500 2 0 {name=l37 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1570 -530 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1570 -500 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -500 0 0 {name=MP5 L=4 W=1 mult=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -470 0 0 {name=l40 sig_type=std_logic lab=IBDAC}
C {lab_pin.sym} 1780 -500 2 0 {name=l41 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1820 -530 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -500 0 0 {name=l43 sig_type=std_logic lab=VDD}
