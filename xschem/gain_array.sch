v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
gain_array.sch        feedback capacitor bank with reset switch
============================================================} -400 -500 0 0 0.4 0.4 {font=monospace}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=G5}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=G4}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=G3}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=G2}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=G1}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=G0}
C {ipin.sym} -400 20 0 0 {name=p9 lab=RST}
C {ipin.sym} -400 60 0 0 {name=p10 lab=RSTB}
C {iopin.sym} -400 100 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 140 0 0 {name=p12 lab=VSS}
T {Reset switch} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -180 0 0 {name=M1 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -210 0 1 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 80 -180 0 0 {name=l2 sig_type=std_logic lab=RST}
C {lab_pin.sym} 120 -150 0 1 {name=l3 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 120 -180 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {low VT, with M2 under 5 kOhm at ss_cold} 40 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -180 0 0 {name=M2 L=0.35 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -210 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 -180 0 0 {name=l6 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 440 -150 0 1 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 440 -180 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {Code switches, disabled bit shorted onto IN} 0 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=M60 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 200 0 0 {name=l10 sig_type=std_logic lab=G5}
C {lab_pin.sym} 120 230 0 1 {name=l11 sig_type=std_logic lab=G5B}
C {lab_pin.sym} 120 200 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {code inverter} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l13 sig_type=std_logic lab=G5B}
C {lab_pin.sym} 400 200 0 0 {name=l14 sig_type=std_logic lab=G5}
C {lab_pin.sym} 440 230 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 200 0 0 {name=M62 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 170 0 1 {name=l17 sig_type=std_logic lab=B5}
C {lab_pin.sym} 720 200 0 0 {name=l18 sig_type=std_logic lab=G5}
C {lab_pin.sym} 760 230 0 1 {name=l19 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 760 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {width follows bit weight} 680 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 200 0 0 {name=M63 L=0.35 W=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 170 0 1 {name=l21 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1040 200 0 0 {name=l22 sig_type=std_logic lab=G5B}
C {lab_pin.sym} 1080 230 0 1 {name=l23 sig_type=std_logic lab=B5}
C {lab_pin.sym} 1080 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 200 0 0 {name=M64 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 1 {name=l25 sig_type=std_logic lab=B5}
C {lab_pin.sym} 1360 200 0 0 {name=l26 sig_type=std_logic lab=G5B}
C {lab_pin.sym} 1400 230 0 1 {name=l27 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1400 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=M65 L=0.15 W=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l29 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1680 200 0 0 {name=l30 sig_type=std_logic lab=G5}
C {lab_pin.sym} 1720 230 0 1 {name=l31 sig_type=std_logic lab=B5}
C {lab_pin.sym} 1720 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2020 200 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 170 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 200 0 0 {name=l34 sig_type=std_logic lab=G4}
C {lab_pin.sym} 2040 230 0 1 {name=l35 sig_type=std_logic lab=G4B}
C {lab_pin.sym} 2040 200 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2340 200 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 170 0 1 {name=l37 sig_type=std_logic lab=G4B}
C {lab_pin.sym} 2320 200 0 0 {name=l38 sig_type=std_logic lab=G4}
C {lab_pin.sym} 2360 230 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 360 0 0 {name=M52 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 330 0 1 {name=l41 sig_type=std_logic lab=B4}
C {lab_pin.sym} 80 360 0 0 {name=l42 sig_type=std_logic lab=G4}
C {lab_pin.sym} 120 390 0 1 {name=l43 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 120 360 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 360 0 0 {name=M53 L=0.35 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 330 0 1 {name=l45 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 360 0 0 {name=l46 sig_type=std_logic lab=G4B}
C {lab_pin.sym} 440 390 0 1 {name=l47 sig_type=std_logic lab=B4}
C {lab_pin.sym} 440 360 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 360 0 0 {name=M54 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 330 0 1 {name=l49 sig_type=std_logic lab=B4}
C {lab_pin.sym} 720 360 0 0 {name=l50 sig_type=std_logic lab=G4B}
C {lab_pin.sym} 760 390 0 1 {name=l51 sig_type=std_logic lab=IN}
C {lab_pin.sym} 760 360 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 360 0 0 {name=M55 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 330 0 1 {name=l53 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1040 360 0 0 {name=l54 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1080 390 0 1 {name=l55 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1080 360 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 360 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 330 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 360 0 0 {name=l58 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1400 390 0 1 {name=l59 sig_type=std_logic lab=G3B}
C {lab_pin.sym} 1400 360 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 360 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 330 0 1 {name=l61 sig_type=std_logic lab=G3B}
C {lab_pin.sym} 1680 360 0 0 {name=l62 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1720 390 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 360 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 360 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 330 0 1 {name=l65 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2000 360 0 0 {name=l66 sig_type=std_logic lab=G3}
C {lab_pin.sym} 2040 390 0 1 {name=l67 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2040 360 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 360 0 0 {name=M43 L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2360 330 0 1 {name=l69 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2320 360 0 0 {name=l70 sig_type=std_logic lab=G3B}
C {lab_pin.sym} 2360 390 0 1 {name=l71 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2360 360 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 490 0 1 {name=l73 sig_type=std_logic lab=B3}
C {lab_pin.sym} 80 520 0 0 {name=l74 sig_type=std_logic lab=G3B}
C {lab_pin.sym} 120 550 0 1 {name=l75 sig_type=std_logic lab=IN}
C {lab_pin.sym} 120 520 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 520 0 0 {name=M45 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l77 sig_type=std_logic lab=IN}
C {lab_pin.sym} 400 520 0 0 {name=l78 sig_type=std_logic lab=G3}
C {lab_pin.sym} 440 550 0 1 {name=l79 sig_type=std_logic lab=B3}
C {lab_pin.sym} 440 520 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 740 520 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 490 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 520 0 0 {name=l82 sig_type=std_logic lab=G2}
C {lab_pin.sym} 760 550 0 1 {name=l83 sig_type=std_logic lab=G2B}
C {lab_pin.sym} 760 520 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1060 520 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 490 0 1 {name=l85 sig_type=std_logic lab=G2B}
C {lab_pin.sym} 1040 520 0 0 {name=l86 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1080 550 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 520 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 520 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 490 0 1 {name=l89 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1360 520 0 0 {name=l90 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1400 550 0 1 {name=l91 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1400 520 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 520 0 0 {name=M33 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 490 0 1 {name=l93 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1680 520 0 0 {name=l94 sig_type=std_logic lab=G2B}
C {lab_pin.sym} 1720 550 0 1 {name=l95 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1720 520 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 520 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 490 0 1 {name=l97 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2000 520 0 0 {name=l98 sig_type=std_logic lab=G2B}
C {lab_pin.sym} 2040 550 0 1 {name=l99 sig_type=std_logic lab=IN}
C {lab_pin.sym} 2040 520 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2340 520 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 490 0 1 {name=l101 sig_type=std_logic lab=IN}
C {lab_pin.sym} 2320 520 0 0 {name=l102 sig_type=std_logic lab=G2}
C {lab_pin.sym} 2360 550 0 1 {name=l103 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2360 520 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 680 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 650 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 680 0 0 {name=l106 sig_type=std_logic lab=G1}
C {lab_pin.sym} 120 710 0 1 {name=l107 sig_type=std_logic lab=G1B}
C {lab_pin.sym} 120 680 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 680 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 650 0 1 {name=l109 sig_type=std_logic lab=G1B}
C {lab_pin.sym} 400 680 0 0 {name=l110 sig_type=std_logic lab=G1}
C {lab_pin.sym} 440 710 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 680 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 680 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 650 0 1 {name=l113 sig_type=std_logic lab=B1}
C {lab_pin.sym} 720 680 0 0 {name=l114 sig_type=std_logic lab=G1}
C {lab_pin.sym} 760 710 0 1 {name=l115 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 760 680 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 680 0 0 {name=M23 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 650 0 1 {name=l117 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1040 680 0 0 {name=l118 sig_type=std_logic lab=G1B}
C {lab_pin.sym} 1080 710 0 1 {name=l119 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1080 680 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 680 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 650 0 1 {name=l121 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1360 680 0 0 {name=l122 sig_type=std_logic lab=G1B}
C {lab_pin.sym} 1400 710 0 1 {name=l123 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1400 680 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 680 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 650 0 1 {name=l125 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1680 680 0 0 {name=l126 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1720 710 0 1 {name=l127 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1720 680 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2020 680 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 650 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 680 0 0 {name=l130 sig_type=std_logic lab=G0}
C {lab_pin.sym} 2040 710 0 1 {name=l131 sig_type=std_logic lab=G0B}
C {lab_pin.sym} 2040 680 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2340 680 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 650 0 1 {name=l133 sig_type=std_logic lab=G0B}
C {lab_pin.sym} 2320 680 0 0 {name=l134 sig_type=std_logic lab=G0}
C {lab_pin.sym} 2360 710 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 680 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 840 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l137 sig_type=std_logic lab=B0}
C {lab_pin.sym} 80 840 0 0 {name=l138 sig_type=std_logic lab=G0}
C {lab_pin.sym} 120 870 0 1 {name=l139 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 120 840 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 840 0 0 {name=M13 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l141 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 840 0 0 {name=l142 sig_type=std_logic lab=G0B}
C {lab_pin.sym} 440 870 0 1 {name=l143 sig_type=std_logic lab=B0}
C {lab_pin.sym} 440 840 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 840 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 810 0 1 {name=l145 sig_type=std_logic lab=B0}
C {lab_pin.sym} 720 840 0 0 {name=l146 sig_type=std_logic lab=G0B}
C {lab_pin.sym} 760 870 0 1 {name=l147 sig_type=std_logic lab=IN}
C {lab_pin.sym} 760 840 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 840 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 810 0 1 {name=l149 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1040 840 0 0 {name=l150 sig_type=std_logic lab=G0}
C {lab_pin.sym} 1080 870 0 1 {name=l151 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1080 840 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {Fixed part, 97 units of 16 fF, bottom plate on OUT} 0 1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1230 0 0 {name=CX[96:0] model=cap_mim_m3_1 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1200 0 1 {name=l900 sig_type=std_logic lab=IN}
C {lab_pin.sym} 100 1260 0 1 {name=l901 sig_type=std_logic lab=OUT}
T {unit 16 fF, one instance each for its own mismatch} 140 1240 0 0 0.2 0.2 {}
T {Bit 5, 32 units} 0 1340 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1470 0 0 {name=C5[31:0] model=cap_mim_m3_1 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1440 0 1 {name=l902 sig_type=std_logic lab=IN}
C {lab_pin.sym} 100 1500 0 1 {name=l903 sig_type=std_logic lab=B5}
T {Bit 4, 16 units} 0 1580 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1710 0 0 {name=C4[15:0] model=cap_mim_m3_1 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1680 0 1 {name=l904 sig_type=std_logic lab=IN}
C {lab_pin.sym} 100 1740 0 1 {name=l905 sig_type=std_logic lab=B4}
T {Bit 3, 8 units} 0 1820 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1950 0 0 {name=C3[7:0] model=cap_mim_m3_1 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1920 0 1 {name=l906 sig_type=std_logic lab=IN}
C {lab_pin.sym} 100 1980 0 1 {name=l907 sig_type=std_logic lab=B3}
T {Bit 2, 4 units} 0 2060 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2190 0 0 {name=C2[3:0] model=cap_mim_m3_1 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 2160 0 1 {name=l908 sig_type=std_logic lab=IN}
C {lab_pin.sym} 100 2220 0 1 {name=l909 sig_type=std_logic lab=B2}
T {Bit 1, 2 units} 0 2300 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2430 0 0 {name=C1[1:0] model=cap_mim_m3_1 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 2400 0 1 {name=l910 sig_type=std_logic lab=IN}
C {lab_pin.sym} 100 2460 0 1 {name=l911 sig_type=std_logic lab=B1}
T {Bit 0, 1 unit} 0 2540 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2670 0 0 {name=C0 model=cap_mim_m3_1 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 2640 0 1 {name=l912 sig_type=std_logic lab=IN}
C {lab_pin.sym} 100 2700 0 1 {name=l913 sig_type=std_logic lab=B0}
