v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================
comparator.sch   StrongARM comparator with SR latch
==============================================} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -460 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -420 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=CK}
C {opin.sym} -400 -340 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p6 lab=VSS}
T {StrongARM latch, evaluates while CK is high} 0 -620 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M8 L=0.15 W=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l1 sig_type=std_logic lab=DP}
C {lab_pin.sym} -20 -500 2 0 {name=l2 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 -530 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -500 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {precharge} 40 -510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=M9 L=0.15 W=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -470 0 0 {name=l5 sig_type=std_logic lab=XN}
C {lab_pin.sym} 180 -500 2 0 {name=l6 sig_type=std_logic lab=CK}
C {lab_pin.sym} 220 -530 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -500 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {precharge} 240 -510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=M10 L=0.15 W=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -470 0 0 {name=l9 sig_type=std_logic lab=XP}
C {lab_pin.sym} 380 -500 2 0 {name=l10 sig_type=std_logic lab=CK}
C {lab_pin.sym} 420 -530 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -500 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {precharge} 440 -510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=M11 L=0.15 W=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -470 0 0 {name=l13 sig_type=std_logic lab=DN}
C {lab_pin.sym} 580 -500 2 0 {name=l14 sig_type=std_logic lab=CK}
C {lab_pin.sym} 620 -530 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -500 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {precharge} 640 -510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -350 0 0 {name=M6 L=0.5 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -320 0 0 {name=l17 sig_type=std_logic lab=XN}
C {lab_pin.sym} 180 -350 2 0 {name=l18 sig_type=std_logic lab=XP}
C {lab_pin.sym} 220 -380 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -350 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {long L, latch mismatch} 240 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -350 0 0 {name=M7 L=0.5 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -320 0 0 {name=l21 sig_type=std_logic lab=XP}
C {lab_pin.sym} 380 -350 2 0 {name=l22 sig_type=std_logic lab=XN}
C {lab_pin.sym} 420 -380 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -350 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M4 L=0.5 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l25 sig_type=std_logic lab=XN}
C {lab_pin.sym} 180 -200 2 0 {name=l26 sig_type=std_logic lab=XP}
C {lab_pin.sym} 220 -170 0 0 {name=l27 sig_type=std_logic lab=DP}
C {lab_pin.sym} 220 -200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {long L, latch mismatch} 240 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M5 L=0.5 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l29 sig_type=std_logic lab=XP}
C {lab_pin.sym} 380 -200 2 0 {name=l30 sig_type=std_logic lab=XN}
C {lab_pin.sym} 420 -170 0 0 {name=l31 sig_type=std_logic lab=DN}
C {lab_pin.sym} 420 -200 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=M2 L=0.5 W=16 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -80 0 0 {name=l33 sig_type=std_logic lab=DP}
C {lab_pin.sym} 180 -50 2 0 {name=l34 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 -20 0 0 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 -50 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {input pair 8 um2, gain over latch offset} 240 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=M3 L=0.5 W=16 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 0 {name=l37 sig_type=std_logic lab=DN}
C {lab_pin.sym} 380 -50 2 0 {name=l38 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 -20 0 0 {name=l39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 -50 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M1 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l41 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 100 2 0 {name=l42 sig_type=std_logic lab=CK}
C {lab_pin.sym} 320 130 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {tail switch, fast regeneration} 340 90 0 0 0.3 0.3 {}
T {buffers and NOR SR latch, holds while CK is low} 900 -620 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=M12 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -470 0 0 {name=l45 sig_type=std_logic lab=SN}
C {lab_pin.sym} 880 -500 2 0 {name=l46 sig_type=std_logic lab=XN}
C {lab_pin.sym} 920 -530 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -500 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {equal loads on XN and XP} 940 -510 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -350 0 0 {name=M13 L=0.15 W=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -380 0 0 {name=l49 sig_type=std_logic lab=SN}
C {lab_pin.sym} 880 -350 2 0 {name=l50 sig_type=std_logic lab=XN}
C {lab_pin.sym} 920 -320 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -350 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=M14 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -470 0 0 {name=l53 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1080 -500 2 0 {name=l54 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1120 -530 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -500 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -350 0 0 {name=M15 L=0.15 W=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -380 0 0 {name=l57 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1080 -350 2 0 {name=l58 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1120 -320 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -350 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=M16 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -470 0 0 {name=l61 sig_type=std_logic lab=NQ}
C {lab_pin.sym} 1380 -500 2 0 {name=l62 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1420 -530 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -500 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {series pair doubled} 1440 -510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -350 0 0 {name=M17 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -320 0 0 {name=l65 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380 -350 2 0 {name=l66 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1420 -380 0 0 {name=l67 sig_type=std_logic lab=NQ}
C {lab_pin.sym} 1420 -350 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M18 L=0.15 W=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l69 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380 -200 2 0 {name=l70 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1420 -170 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -200 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M19 L=0.15 W=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l73 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1580 -200 2 0 {name=l74 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1620 -170 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -200 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -500 0 0 {name=M20 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -470 0 0 {name=l77 sig_type=std_logic lab=NQB}
C {lab_pin.sym} 1880 -500 2 0 {name=l78 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1920 -530 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 -500 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -350 0 0 {name=M21 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -320 0 0 {name=l81 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1880 -350 2 0 {name=l82 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1920 -380 0 0 {name=l83 sig_type=std_logic lab=NQB}
C {lab_pin.sym} 1920 -350 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 0 {name=M22 L=0.15 W=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 0 {name=l85 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1880 -200 2 0 {name=l86 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1920 -170 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -200 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=M23 L=0.15 W=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 0 {name=l89 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2080 -200 2 0 {name=l90 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2120 -170 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -200 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -500 0 0 {name=M24 L=0.15 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -470 0 0 {name=l93 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2380 -500 2 0 {name=l94 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2420 -530 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -500 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {drives the wire to the logic} 2440 -510 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -350 0 0 {name=M25 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -380 0 0 {name=l97 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2380 -350 2 0 {name=l98 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2420 -320 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -350 0 0 {name=l100 sig_type=std_logic lab=VSS}
