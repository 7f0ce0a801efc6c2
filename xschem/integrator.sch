v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
integrator.sch      Miller OTA integrator with Cint and reset
============================================================} -400 -440 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VX}
C {opin.sym} -400 40 0 0 {name=p2 lab=VINT}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VCM}
C {ipin.sym} -400 120 0 0 {name=p4 lab=IB}
C {ipin.sym} -400 160 0 0 {name=p5 lab=RST}
C {ipin.sym} -400 200 0 0 {name=p6 lab=RSTB}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {bias diode, 2 uA} -60 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M5 L=2 W=4 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=IB}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {tail 6 uA, 3x M0} 240 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M1 L=10 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=D1}
C {lab_pin.sym} 580 0 0 1 {name=l10 lab=VX}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {120 um2 for 1/f, LVT for headroom} 540 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M2 L=10 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=N1}
C {lab_pin.sym} 880 0 0 1 {name=l14 lab=VCM}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {120 um2 for 1/f, LVT for headroom} 840 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M3 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=D1}
C {lab_pin.sym} 1180 0 0 1 {name=l18 lab=D1}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {load, L=2 for gain} 1140 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M4 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=N1}
C {lab_pin.sym} 1480 0 0 1 {name=l22 lab=D1}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {load, L=2 for gain} 1440 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M6 L=2 W=8 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=VINT}
C {lab_pin.sym} 1780 0 0 1 {name=l26 lab=N1}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VDD}
T {12 uA, density of M4} 1740 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M7 L=2 W=4 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=VINT}
C {lab_pin.sym} 2080 0 0 1 {name=l30 lab=IB}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VSS}
T {sink 12 uA, 6x M0} 2040 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R1 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l33 lab=N1}
C {lab_pin.sym} 0 290 0 0 {name=l34 lab=NZ}
C {lab_pin.sym} -20 260 0 1 {name=l35 lab=VSS}
T {zero in LHP, about 2/gm6} -60 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 260 0 0 {name=C1 model=cap_mim_m3_1 W=24.34 L=24.34 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l36 lab=NZ}
C {lab_pin.sym} 300 290 0 0 {name=l37 lab=VINT}
T {Cc 1.2 pF, 6 MHz UGF} 240 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 260 0 0 {name=C2 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 230 0 0 {name=l38 lab=VX}
C {lab_pin.sym} 600 290 0 0 {name=l39 lab=VINT}
T {Cint 1.5 pF, bottom plate on VINT} 540 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 260 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l40 lab=VX}
C {lab_pin.sym} 880 260 0 1 {name=l41 lab=RST}
C {lab_pin.sym} 920 290 0 0 {name=l42 lab=VINT}
C {lab_pin.sym} 920 260 0 0 {name=l43 lab=VSS}
T {reset, LVT for mid-rail} 840 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 260 0 0 {name=M9 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l44 lab=VX}
C {lab_pin.sym} 1180 260 0 1 {name=l45 lab=RSTB}
C {lab_pin.sym} 1220 230 0 0 {name=l46 lab=VINT}
C {lab_pin.sym} 1220 260 0 0 {name=l47 lab=VDD}
T {reset, LVT for mid-rail} 1140 310 0 0 0.25 0.25 {}
