v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
demod.sch           flying-capacitor demodulator
============================================================} -400 -440 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VOP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VON}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VX}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VCM}
C {ipin.sym} -400 160 0 0 {name=p5 lab=TRP}
C {ipin.sym} -400 200 0 0 {name=p6 lab=TRPB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=TRN}
C {ipin.sym} -400 280 0 0 {name=p8 lab=TRNB}
C {ipin.sym} -400 320 0 0 {name=p9 lab=DMP}
C {ipin.sym} -400 360 0 0 {name=p10 lab=DMPB}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=TRP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VOP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {track p=+1} -60 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MP1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=TRPB}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=VOP}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {LVT, mid-rail at 1.7 V} 240 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=B}
C {lab_pin.sym} 580 0 0 1 {name=l10 lab=TRP}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VON}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {track p=+1} 540 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MP2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=B}
C {lab_pin.sym} 880 0 0 1 {name=l14 lab=TRPB}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=VON}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
T {LVT, mid-rail at 1.7 V} 840 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=A}
C {lab_pin.sym} 1180 0 0 1 {name=l18 lab=TRN}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=VON}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {track p=-1} 1140 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MP3 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=A}
C {lab_pin.sym} 1480 0 0 1 {name=l22 lab=TRNB}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=VON}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {LVT, mid-rail at 1.7 V} 1440 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=B}
C {lab_pin.sym} 1780 0 0 1 {name=l26 lab=TRN}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=VOP}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VSS}
T {track p=-1} 1740 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MP4 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=B}
C {lab_pin.sym} 2080 0 0 1 {name=l30 lab=TRNB}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 lab=VOP}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VDD}
T {LVT, mid-rail at 1.7 V} 2040 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=A}
C {lab_pin.sym} -20 260 0 1 {name=l34 lab=DMP}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=VX}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=VSS}
T {dump, small for injection} -60 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 260 0 0 {name=MP5 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l37 lab=A}
C {lab_pin.sym} 280 260 0 1 {name=l38 lab=DMPB}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=VX}
C {lab_pin.sym} 320 260 0 0 {name=l40 lab=VDD}
T {LVT, mid-rail at 1.7 V} 240 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 260 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l41 lab=B}
C {lab_pin.sym} 580 260 0 1 {name=l42 lab=DMP}
C {lab_pin.sym} 620 290 0 0 {name=l43 lab=VCM}
C {lab_pin.sym} 620 260 0 0 {name=l44 lab=VSS}
T {dump, bottom plate to VCM} 540 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 260 0 0 {name=MP6 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 290 0 0 {name=l45 lab=B}
C {lab_pin.sym} 880 260 0 1 {name=l46 lab=DMPB}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=VCM}
C {lab_pin.sym} 920 260 0 0 {name=l48 lab=VDD}
T {LVT, mid-rail at 1.7 V} 840 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 260 0 0 {name=C1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 230 0 0 {name=l49 lab=A}
C {lab_pin.sym} 1200 290 0 0 {name=l50 lab=B}
T {Cs 1.0 pF, top plate A} 1140 310 0 0 0.25 0.25 {}
