v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
slope_dac.sch       slope-current reference and steered sources
============================================================} -400 -440 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VREF}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VX}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VCM}
C {ipin.sym} -400 120 0 0 {name=p4 lab=UP}
C {ipin.sym} -400 160 0 0 {name=p5 lab=UPB}
C {ipin.sym} -400 200 0 0 {name=p6 lab=DN}
C {ipin.sym} -400 240 0 0 {name=p7 lab=DNB}
C {ipin.sym} -400 280 0 0 {name=p8 lab=CKA}
C {ipin.sym} -400 320 0 0 {name=p9 lab=CKAB}
C {ipin.sym} -400 360 0 0 {name=p10 lab=CKB}
C {ipin.sym} -400 400 0 0 {name=p11 lab=CKBB}
C {ipin.sym} -400 440 0 0 {name=p12 lab=IB}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VDD}
C {iopin.sym} -400 520 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {bias diode, 2 uA} -60 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=20 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=SA}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=IB}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {tail 1 uA, 200 um2, its mismatch sets the offset} 240 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M8 L=20 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=SB}
C {lab_pin.sym} 580 0 0 1 {name=l10 lab=IB}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {tail 1 uA, 200 um2, its mismatch sets the offset} 540 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MZ1 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=SA}
C {lab_pin.sym} 880 0 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=MZ_1}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {about 4 MOhm, OTA gm 0.4 uS} 840 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MZ2 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=MZ_1}
C {lab_pin.sym} 1180 0 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=MZ_2}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MZ3 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=MZ_2}
C {lab_pin.sym} 1480 0 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=MZ_3}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MZ4 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=MZ_3}
C {lab_pin.sym} 1780 0 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=MZ_4}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MZ5 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=MZ_4}
C {lab_pin.sym} 2080 0 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=MZ_5}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MZ6 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=MZ_5}
C {lab_pin.sym} -20 260 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=MZ_6}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MZ7 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l37 lab=MZ_6}
C {lab_pin.sym} 280 260 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 320 290 0 0 {name=l39 lab=MZ_7}
C {lab_pin.sym} 320 260 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MZ8 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l41 lab=MZ_7}
C {lab_pin.sym} 580 260 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 620 290 0 0 {name=l43 lab=MZ_8}
C {lab_pin.sym} 620 260 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MZ9 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l45 lab=MZ_8}
C {lab_pin.sym} 880 260 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 920 290 0 0 {name=l47 lab=MZ_9}
C {lab_pin.sym} 920 260 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MZ10 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l49 lab=MZ_9}
C {lab_pin.sym} 1180 260 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1220 290 0 0 {name=l51 lab=MZ_10}
C {lab_pin.sym} 1220 260 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=MZ11 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l53 lab=MZ_10}
C {lab_pin.sym} 1480 260 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1520 290 0 0 {name=l55 lab=MZ_11}
C {lab_pin.sym} 1520 260 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=MZ12 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l57 lab=MZ_11}
C {lab_pin.sym} 1780 260 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1820 290 0 0 {name=l59 lab=MZ_12}
C {lab_pin.sym} 1820 260 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=MZ13 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l61 lab=MZ_12}
C {lab_pin.sym} 2080 260 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 2120 290 0 0 {name=l63 lab=MZ_13}
C {lab_pin.sym} 2120 260 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MZ14 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l65 lab=MZ_13}
C {lab_pin.sym} -20 520 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 20 550 0 0 {name=l67 lab=MZ_14}
C {lab_pin.sym} 20 520 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MZ15 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l69 lab=MZ_14}
C {lab_pin.sym} 280 520 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 320 550 0 0 {name=l71 lab=MZ_15}
C {lab_pin.sym} 320 520 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MZ16 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l73 lab=MZ_15}
C {lab_pin.sym} 580 520 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 620 550 0 0 {name=l75 lab=MZ_16}
C {lab_pin.sym} 620 520 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MZ17 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l77 lab=MZ_16}
C {lab_pin.sym} 880 520 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 920 550 0 0 {name=l79 lab=MZ_17}
C {lab_pin.sym} 920 520 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MZ18 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l81 lab=MZ_17}
C {lab_pin.sym} 1180 520 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1220 550 0 0 {name=l83 lab=MZ_18}
C {lab_pin.sym} 1220 520 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=MZ19 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l85 lab=MZ_18}
C {lab_pin.sym} 1480 520 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1520 550 0 0 {name=l87 lab=MZ_19}
C {lab_pin.sym} 1520 520 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=MZ20 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l89 lab=MZ_19}
C {lab_pin.sym} 1780 520 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1820 550 0 0 {name=l91 lab=SB}
C {lab_pin.sym} 1820 520 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=M2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l93 lab=VCP}
C {lab_pin.sym} 2080 520 0 1 {name=l94 lab=IB}
C {lab_pin.sym} 2120 550 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 520 0 0 {name=l96 lab=VSS}
T {0.5 uA for VCP} 2040 570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=M3 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l97 lab=VCP}
C {lab_pin.sym} -20 780 0 1 {name=l98 lab=VCP}
C {lab_pin.sym} 20 750 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 20 780 0 0 {name=l100 lab=VDD}
T {narrow, VCP = VDD - 1 V} -60 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 780 0 0 {name=M4 L=8 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l101 lab=D1}
C {lab_pin.sym} 280 780 0 1 {name=l102 lab=NR}
C {lab_pin.sym} 320 810 0 0 {name=l103 lab=SA}
C {lab_pin.sym} 320 780 0 0 {name=l104 lab=VSS}
T {LVT for headroom at VREF, 64 um2} 240 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 780 0 0 {name=M5 L=8 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l105 lab=G}
C {lab_pin.sym} 580 780 0 1 {name=l106 lab=VREF}
C {lab_pin.sym} 620 810 0 0 {name=l107 lab=SB}
C {lab_pin.sym} 620 780 0 0 {name=l108 lab=VSS}
T {LVT for headroom at VREF, 64 um2} 540 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 780 0 0 {name=M6 L=8 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 810 0 0 {name=l109 lab=E1}
C {lab_pin.sym} 880 780 0 1 {name=l110 lab=D1}
C {lab_pin.sym} 920 750 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 920 780 0 0 {name=l112 lab=VDD}
T {load, 64 um2, its mismatch sets the offset} 840 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 780 0 0 {name=M7 L=8 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 810 0 0 {name=l113 lab=E2}
C {lab_pin.sym} 1180 780 0 1 {name=l114 lab=D1}
C {lab_pin.sym} 1220 750 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1220 780 0 0 {name=l116 lab=VDD}
T {load, 64 um2, its mismatch sets the offset} 1140 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 780 0 0 {name=M9 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 810 0 0 {name=l117 lab=D1}
C {lab_pin.sym} 1480 780 0 1 {name=l118 lab=VCP}
C {lab_pin.sym} 1520 750 0 0 {name=l119 lab=E1}
C {lab_pin.sym} 1520 780 0 0 {name=l120 lab=VDD}
T {cascode, OTA gain above 100} 1440 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 780 0 0 {name=M10 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 810 0 0 {name=l121 lab=G}
C {lab_pin.sym} 1780 780 0 1 {name=l122 lab=VCP}
C {lab_pin.sym} 1820 750 0 0 {name=l123 lab=E2}
C {lab_pin.sym} 1820 780 0 0 {name=l124 lab=VDD}
T {cascode, OTA gain above 100} 1740 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 780 0 0 {name=MR1 L=16 W=60 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 810 0 0 {name=l125 lab=MR_1}
C {lab_pin.sym} 2080 780 0 1 {name=l126 lab=G}
C {lab_pin.sym} 2120 750 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 2120 780 0 0 {name=l128 lab=VDD}
T {ten up units, 1.5 uA} 2040 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MR2 L=16 W=60 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l129 lab=MR_2}
C {lab_pin.sym} -20 1040 0 1 {name=l130 lab=G}
C {lab_pin.sym} 20 1010 0 0 {name=l131 lab=MR_1}
C {lab_pin.sym} 20 1040 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1040 0 0 {name=MR3 L=16 W=60 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l133 lab=RD}
C {lab_pin.sym} 280 1040 0 1 {name=l134 lab=G}
C {lab_pin.sym} 320 1010 0 0 {name=l135 lab=MR_2}
C {lab_pin.sym} 320 1040 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1040 0 0 {name=MRC L=1 W=60 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l137 lab=NR}
C {lab_pin.sym} 580 1040 0 1 {name=l138 lab=VCP}
C {lab_pin.sym} 620 1010 0 0 {name=l139 lab=RD}
C {lab_pin.sym} 620 1040 0 0 {name=l140 lab=VDD}
T {ten cascode units} 540 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1010 0 0 {name=l141 lab=NR}
C {lab_pin.sym} 880 1040 0 1 {name=l142 lab=CKA}
C {lab_pin.sym} 920 1070 0 0 {name=l143 lab=CRT}
C {lab_pin.sym} 920 1040 0 0 {name=l144 lab=VSS}
T {Cr to NR, settles in 20 ns} 840 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1040 0 0 {name=MS2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l145 lab=NR}
C {lab_pin.sym} 1180 1040 0 1 {name=l146 lab=CKAB}
C {lab_pin.sym} 1220 1010 0 0 {name=l147 lab=CRT}
C {lab_pin.sym} 1220 1040 0 0 {name=l148 lab=VDD}
T {LVT, NR at mid-rail} 1140 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1040 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 0 {name=l149 lab=CRT}
C {lab_pin.sym} 1480 1040 0 1 {name=l150 lab=CKB}
C {lab_pin.sym} 1520 1070 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1520 1040 0 0 {name=l152 lab=VSS}
T {Cr discharge} 1440 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1040 0 0 {name=MS4 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l153 lab=CRT}
C {lab_pin.sym} 1780 1040 0 1 {name=l154 lab=CKBB}
C {lab_pin.sym} 1820 1010 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1820 1040 0 0 {name=l156 lab=VDD}
T {Cr discharge} 1740 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1040 0 0 {name=CR model=cap_mim_m3_1 W=22.655 L=22.655 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1010 0 0 {name=l157 lab=CRT}
C {lab_pin.sym} 2100 1070 0 0 {name=l158 lab=VSS}
T {Cr 1.04 pF} 2040 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=CF model=cap_mim_m3_1 W=22.21 L=22.21 MF=3 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l159 lab=NR}
C {lab_pin.sym} 0 1330 0 0 {name=l160 lab=VSS}
T {3 pF, ripple and loop pole} -60 1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1300 0 0 {name=MU1 L=16 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1330 0 0 {name=l161 lab=MU_1}
C {lab_pin.sym} 280 1300 0 1 {name=l162 lab=G}
C {lab_pin.sym} 320 1270 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 320 1300 0 0 {name=l164 lab=VDD}
T {288 um2 for 1/f, Vdsat 0.2 V} 240 1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1300 0 0 {name=MU2 L=16 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1330 0 0 {name=l165 lab=MU_2}
C {lab_pin.sym} 580 1300 0 1 {name=l166 lab=G}
C {lab_pin.sym} 620 1270 0 0 {name=l167 lab=MU_1}
C {lab_pin.sym} 620 1300 0 0 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1300 0 0 {name=MU3 L=16 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1330 0 0 {name=l169 lab=UD}
C {lab_pin.sym} 880 1300 0 1 {name=l170 lab=G}
C {lab_pin.sym} 920 1270 0 0 {name=l171 lab=MU_2}
C {lab_pin.sym} 920 1300 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1300 0 0 {name=MUC L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 0 {name=l173 lab=NU}
C {lab_pin.sym} 1180 1300 0 1 {name=l174 lab=VCP}
C {lab_pin.sym} 1220 1270 0 0 {name=l175 lab=UD}
C {lab_pin.sym} 1220 1300 0 0 {name=l176 lab=VDD}
T {cascode, weak inversion} 1140 1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1300 0 0 {name=MUN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 0 {name=l177 lab=NU}
C {lab_pin.sym} 1480 1300 0 1 {name=l178 lab=UP}
C {lab_pin.sym} 1520 1330 0 0 {name=l179 lab=VX}
C {lab_pin.sym} 1520 1300 0 0 {name=l180 lab=VSS}
T {steering, minimum size} 1440 1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1300 0 0 {name=MUP1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1330 0 0 {name=l181 lab=NU}
C {lab_pin.sym} 1780 1300 0 1 {name=l182 lab=UPB}
C {lab_pin.sym} 1820 1270 0 0 {name=l183 lab=VX}
C {lab_pin.sym} 1820 1300 0 0 {name=l184 lab=VDD}
T {steering, minimum size} 1740 1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1300 0 0 {name=MUN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 0 {name=l185 lab=NU}
C {lab_pin.sym} 2080 1300 0 1 {name=l186 lab=UPB}
C {lab_pin.sym} 2120 1330 0 0 {name=l187 lab=VCM}
C {lab_pin.sym} 2120 1300 0 0 {name=l188 lab=VSS}
T {steering, minimum size} 2040 1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1560 0 0 {name=MUP2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l189 lab=NU}
C {lab_pin.sym} -20 1560 0 1 {name=l190 lab=UP}
C {lab_pin.sym} 20 1530 0 0 {name=l191 lab=VCM}
C {lab_pin.sym} 20 1560 0 0 {name=l192 lab=VDD}
T {steering, minimum size} -60 1610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1560 0 0 {name=MK1 L=16 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1590 0 0 {name=l193 lab=MK_1}
C {lab_pin.sym} 280 1560 0 1 {name=l194 lab=G}
C {lab_pin.sym} 320 1530 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 320 1560 0 0 {name=l196 lab=VDD}
T {up unit copy, 150 nA} 240 1610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1560 0 0 {name=MK2 L=16 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1590 0 0 {name=l197 lab=MK_2}
C {lab_pin.sym} 580 1560 0 1 {name=l198 lab=G}
C {lab_pin.sym} 620 1530 0 0 {name=l199 lab=MK_1}
C {lab_pin.sym} 620 1560 0 0 {name=l200 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1560 0 0 {name=MK3 L=16 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1590 0 0 {name=l201 lab=KD}
C {lab_pin.sym} 880 1560 0 1 {name=l202 lab=G}
C {lab_pin.sym} 920 1530 0 0 {name=l203 lab=MK_2}
C {lab_pin.sym} 920 1560 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1560 0 0 {name=MKC L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1590 0 0 {name=l205 lab=NG}
C {lab_pin.sym} 1180 1560 0 1 {name=l206 lab=VCP}
C {lab_pin.sym} 1220 1530 0 0 {name=l207 lab=KD}
C {lab_pin.sym} 1220 1560 0 0 {name=l208 lab=VDD}
T {cascode as MUC} 1140 1610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1560 0 0 {name=MNC L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 0 {name=l209 lab=NG}
C {lab_pin.sym} 1480 1560 0 1 {name=l210 lab=VCN}
C {lab_pin.sym} 1520 1590 0 0 {name=l211 lab=NK}
C {lab_pin.sym} 1520 1560 0 0 {name=l212 lab=VSS}
T {cascode} 1440 1610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1560 0 0 {name=MN1 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 0 {name=l213 lab=NK}
C {lab_pin.sym} 1780 1560 0 1 {name=l214 lab=NG}
C {lab_pin.sym} 1820 1590 0 0 {name=l215 lab=MN_1}
C {lab_pin.sym} 1820 1560 0 0 {name=l216 lab=VSS}
T {320 um2, matches MD} 1740 1610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1560 0 0 {name=MN2 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 0 {name=l217 lab=MN_1}
C {lab_pin.sym} 2080 1560 0 1 {name=l218 lab=NG}
C {lab_pin.sym} 2120 1590 0 0 {name=l219 lab=MN_2}
C {lab_pin.sym} 2120 1560 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MN3 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l221 lab=MN_2}
C {lab_pin.sym} -20 1820 0 1 {name=l222 lab=NG}
C {lab_pin.sym} 20 1850 0 0 {name=l223 lab=MN_3}
C {lab_pin.sym} 20 1820 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1820 0 0 {name=MN4 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1790 0 0 {name=l225 lab=MN_3}
C {lab_pin.sym} 280 1820 0 1 {name=l226 lab=NG}
C {lab_pin.sym} 320 1850 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 320 1820 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1820 0 0 {name=MDC L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1790 0 0 {name=l229 lab=ND}
C {lab_pin.sym} 580 1820 0 1 {name=l230 lab=VCN}
C {lab_pin.sym} 620 1850 0 0 {name=l231 lab=NK2}
C {lab_pin.sym} 620 1820 0 0 {name=l232 lab=VSS}
T {cascode} 540 1870 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1820 0 0 {name=MD1 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1790 0 0 {name=l233 lab=NK2}
C {lab_pin.sym} 880 1820 0 1 {name=l234 lab=NG}
C {lab_pin.sym} 920 1850 0 0 {name=l235 lab=MD_1}
C {lab_pin.sym} 920 1820 0 0 {name=l236 lab=VSS}
T {320 um2 for 1/f} 840 1870 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1820 0 0 {name=MD2 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 0 {name=l237 lab=MD_1}
C {lab_pin.sym} 1180 1820 0 1 {name=l238 lab=NG}
C {lab_pin.sym} 1220 1850 0 0 {name=l239 lab=MD_2}
C {lab_pin.sym} 1220 1820 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1820 0 0 {name=MD3 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1790 0 0 {name=l241 lab=MD_2}
C {lab_pin.sym} 1480 1820 0 1 {name=l242 lab=NG}
C {lab_pin.sym} 1520 1850 0 0 {name=l243 lab=MD_3}
C {lab_pin.sym} 1520 1820 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1820 0 0 {name=MD4 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1790 0 0 {name=l245 lab=MD_3}
C {lab_pin.sym} 1780 1820 0 1 {name=l246 lab=NG}
C {lab_pin.sym} 1820 1850 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 1820 1820 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1820 0 0 {name=MDN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 0 {name=l249 lab=ND}
C {lab_pin.sym} 2080 1820 0 1 {name=l250 lab=DN}
C {lab_pin.sym} 2120 1850 0 0 {name=l251 lab=VX}
C {lab_pin.sym} 2120 1820 0 0 {name=l252 lab=VSS}
T {steering, minimum size} 2040 1870 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2080 0 0 {name=MDP1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l253 lab=ND}
C {lab_pin.sym} -20 2080 0 1 {name=l254 lab=DNB}
C {lab_pin.sym} 20 2050 0 0 {name=l255 lab=VX}
C {lab_pin.sym} 20 2080 0 0 {name=l256 lab=VDD}
T {steering, minimum size} -60 2130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2080 0 0 {name=MDN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 2050 0 0 {name=l257 lab=ND}
C {lab_pin.sym} 280 2080 0 1 {name=l258 lab=DNB}
C {lab_pin.sym} 320 2110 0 0 {name=l259 lab=VCM}
C {lab_pin.sym} 320 2080 0 0 {name=l260 lab=VSS}
T {steering, minimum size} 240 2130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2080 0 0 {name=MDP2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2110 0 0 {name=l261 lab=ND}
C {lab_pin.sym} 580 2080 0 1 {name=l262 lab=DN}
C {lab_pin.sym} 620 2050 0 0 {name=l263 lab=VCM}
C {lab_pin.sym} 620 2080 0 0 {name=l264 lab=VDD}
T {steering, minimum size} 540 2130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2080 0 0 {name=MVP L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 2110 0 0 {name=l265 lab=VCN}
C {lab_pin.sym} 880 2080 0 1 {name=l266 lab=G}
C {lab_pin.sym} 920 2050 0 0 {name=l267 lab=VDD}
C {lab_pin.sym} 920 2080 0 0 {name=l268 lab=VDD}
T {about 150 nA} 840 2130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2080 0 0 {name=MV1 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 0 {name=l269 lab=VCN}
C {lab_pin.sym} 1180 2080 0 1 {name=l270 lab=VCN}
C {lab_pin.sym} 1220 2110 0 0 {name=l271 lab=MV_1}
C {lab_pin.sym} 1220 2080 0 0 {name=l272 lab=VSS}
T {long diode, VCN near 0.95 V} 1140 2130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2080 0 0 {name=MV2 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2050 0 0 {name=l273 lab=MV_1}
C {lab_pin.sym} 1480 2080 0 1 {name=l274 lab=VCN}
C {lab_pin.sym} 1520 2110 0 0 {name=l275 lab=VSS}
C {lab_pin.sym} 1520 2080 0 0 {name=l276 lab=VSS}
