v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
slope_dac.sch       slope-current reference and steered sources
============================================================} -800 -1100 0 0 0.4 0.4 {}
C {ipin.sym} -760 -900 0 0 {name=p1 lab=VREF}
C {iopin.sym} -760 -860 0 0 {name=p2 lab=VX}
C {ipin.sym} -760 -820 0 0 {name=p3 lab=VCM}
C {ipin.sym} -760 -780 0 0 {name=p4 lab=UP}
C {ipin.sym} -760 -740 0 0 {name=p5 lab=UPB}
C {ipin.sym} -760 -700 0 0 {name=p6 lab=DN}
C {ipin.sym} -760 -660 0 0 {name=p7 lab=DNB}
C {ipin.sym} -760 -620 0 0 {name=p8 lab=CKA}
C {ipin.sym} -760 -580 0 0 {name=p9 lab=CKAB}
C {ipin.sym} -760 -540 0 0 {name=p10 lab=CKB}
C {ipin.sym} -760 -500 0 0 {name=p11 lab=CKBB}
C {ipin.sym} -760 -460 0 0 {name=p12 lab=IB}
C {iopin.sym} -760 -420 0 0 {name=p13 lab=VDD}
C {iopin.sym} -760 -380 0 0 {name=p14 lab=VSS}
T {Bias} -420 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -560 0 0 {name=M3 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -590 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 -560 0 1 {name=l2 sig_type=std_logic lab=VDD}
N -320 -560 -340 -560 {}
N -340 -560 -340 -510 {}
N -340 -510 -280 -510 {}
N -280 -530 -280 -510 {}
N -280 -510 -280 -480 {}
N -280 -510 -220 -510 {}
C {lab_pin.sym} -220 -510 0 1 {name=l3 sig_type=std_logic lab=VCP}
C {sky130_fd_pr/nfet_01v8.sym} -300 -450 0 0 {name=M2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -450 0 0 {name=l4 sig_type=std_logic lab=IB}
C {lab_pin.sym} -280 -420 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -450 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {narrow, VCP = VDD - 1 V} -420 -620 0 0 0.25 0.25 {}
T {0.5 uA for VCP} -420 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=M0 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -320 -300 -340 -300 {}
N -340 -300 -340 -350 {}
N -340 -350 -280 -350 {}
N -280 -380 -280 -350 {}
N -280 -350 -280 -330 {}
C {lab_pin.sym} -280 -380 0 1 {name=l7 sig_type=std_logic lab=IB}
C {lab_pin.sym} -280 -270 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -300 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {bias diode, 2 uA} -420 -250 0 0 0.25 0.25 {}
T {Chopping clock} -500 0 0 0 0.4 0.4 {}
T {Q toggles at each CKB, so the swaps below run at half the SC clock} -500 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -420 100 0 0 {name=MDA1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -420 170 0 0 {name=MDA2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -420 240 0 0 {name=MDA3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -420 310 0 0 {name=MDA4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -270 100 0 0 {name=MDB1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -270 170 0 0 {name=MDB2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -270 240 0 0 {name=MDB3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -270 310 0 0 {name=MDB4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 70 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 340 0 0 {name=l11 sig_type=std_logic lab=VSS}
N -400 130 -400 140 {}
N -400 270 -400 280 {}
C {lab_pin.sym} -440 170 0 0 {name=l12 sig_type=std_logic lab=CKAB}
C {lab_pin.sym} -440 240 0 0 {name=l13 sig_type=std_logic lab=CKA}
C {lab_pin.sym} -400 100 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 170 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 240 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 310 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -250 70 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -250 340 0 0 {name=l19 sig_type=std_logic lab=VSS}
N -250 130 -250 140 {}
N -250 270 -250 280 {}
C {lab_pin.sym} -290 170 0 0 {name=l20 sig_type=std_logic lab=CKBB}
C {lab_pin.sym} -290 240 0 0 {name=l21 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -250 100 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -250 170 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -250 240 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -250 310 0 1 {name=l25 sig_type=std_logic lab=VSS}
N -400 200 -400 205 {}
N -400 205 -400 210 {}
N -250 200 -250 205 {}
N -250 205 -250 210 {}
C {lab_pin.sym} -440 100 0 0 {name=l26 sig_type=std_logic lab=Q}
C {lab_pin.sym} -440 310 0 0 {name=l27 sig_type=std_logic lab=Q}
N -290 100 -320 100 {}
N -290 310 -320 310 {}
N -320 100 -320 205 {}
N -320 205 -320 310 {}
N -400 205 -320 205 {lab=DM}
T {C2MOS latches with weak keepers} -470 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -420 430 0 0 {name=MDK1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -420 510 0 0 {name=MDK2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -270 430 0 0 {name=MDK3 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -270 510 0 0 {name=MDK4 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -120 430 0 0 {name=MDK5 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -120 510 0 0 {name=MDK6 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 400 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 540 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 430 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 510 0 1 {name=l31 sig_type=std_logic lab=VSS}
N -400 460 -400 470 {}
N -400 470 -400 480 {}
C {lab_pin.sym} -250 400 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -250 540 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -250 430 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -250 510 0 1 {name=l35 sig_type=std_logic lab=VSS}
N -250 460 -250 470 {}
N -250 470 -250 480 {}
C {lab_pin.sym} -100 400 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 540 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 430 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 510 0 1 {name=l39 sig_type=std_logic lab=VSS}
N -100 460 -100 470 {}
N -100 470 -100 480 {}
N -320 310 -320 380 {}
N -460 380 -320 380 {}
N -320 380 -200 380 {}
N -440 430 -460 430 {}
N -440 510 -460 510 {}
N -460 380 -460 430 {}
N -460 430 -460 510 {}
N -290 430 -320 430 {}
N -290 510 -320 510 {}
N -320 430 -320 470 {}
N -320 470 -320 510 {}
N -400 470 -320 470 {}
N -250 470 -200 470 {}
N -200 470 -200 380 {}
N -140 430 -180 430 {}
N -140 510 -180 510 {}
N -180 430 -180 470 {}
N -180 470 -180 510 {}
C {lab_pin.sym} -180 470 0 0 {name=l40 sig_type=std_logic lab=Q}
N -100 470 -40 470 {}
N -40 470 -40 300 {}
N -40 300 -160 300 {}
N -160 300 -160 230 {}
T {keepers L = 2, so the latches hold at 85 C} -470 570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -120 150 0 0 {name=MDQP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -120 230 0 0 {name=MDQN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 20 150 0 0 {name=MDQBP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20 230 0 0 {name=MDQBN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 120 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 260 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 150 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 230 0 1 {name=l44 sig_type=std_logic lab=VSS}
N -100 180 -100 190 {}
N -100 190 -100 200 {}
N -140 150 -160 150 {}
N -140 230 -160 230 {}
C {lab_pin.sym} 40 120 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 260 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 150 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 230 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 40 180 40 190 {}
N 40 190 40 200 {}
N 0 150 -20 150 {}
N 0 230 -20 230 {}
N -160 150 -160 205 {}
N -160 205 -160 230 {}
N -250 205 -160 205 {lab=DNX}
N -20 150 -20 190 {}
N -20 190 -20 230 {}
N -100 190 -60 190 {}
N -60 190 -20 190 {}
C {lab_pin.sym} -60 190 0 1 {name=l49 sig_type=std_logic lab=Q}
N 40 190 80 190 {}
C {lab_pin.sym} 80 190 0 1 {name=l50 sig_type=std_logic lab=QB}
T {Reference} -40 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -760 0 0 {name=MR1 L=20 W=32 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -690 0 0 {name=MR2 L=20 W=32 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -620 0 0 {name=MR3 L=20 W=32 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -550 0 0 {name=MR4 L=20 W=32 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -480 0 0 {name=MR5 L=20 W=32 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 120 -730 120 -720 {}
N 120 -660 120 -650 {}
N 120 -590 120 -580 {}
N 120 -520 120 -510 {}
N 80 -760 60 -760 {}
C {lab_pin.sym} 120 -760 0 1 {name=l51 sig_type=std_logic lab=VDD}
N 80 -690 60 -690 {}
C {lab_pin.sym} 120 -690 0 1 {name=l52 sig_type=std_logic lab=VDD}
N 80 -620 60 -620 {}
C {lab_pin.sym} 120 -620 0 1 {name=l53 sig_type=std_logic lab=VDD}
N 80 -550 60 -550 {}
C {lab_pin.sym} 120 -550 0 1 {name=l54 sig_type=std_logic lab=VDD}
N 80 -480 60 -480 {}
C {lab_pin.sym} 120 -480 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -790 0 0 {name=l56 sig_type=std_logic lab=VDD}
N 60 -820 60 -760 {}
N 60 -760 60 -690 {}
N 60 -690 60 -620 {}
N 60 -620 60 -550 {}
N 60 -550 60 -480 {}
T {5 x 20 um, W/L 1/31, Vov 0.4 V} -60 -440 0 0 0.25 0.25 {}
T {ten MU units in parallel, 1.5 uA} -60 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -390 0 0 {name=MRC L=1 W=60 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 120 -450 120 -420 {lab=RD}
C {lab_pin.sym} 80 -390 0 0 {name=l57 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 120 -390 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {cascode} 140 -400 0 0 0.25 0.25 {}
N 0 -300 120 -300 {}
N 120 -300 200 -300 {}
N 200 -300 280 -300 {}
N 280 -300 480 -300 {}
N 120 -360 120 -300 {lab=NR}
T {NR} 130 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -230 0 0 {name=CF model=cap_mim_m3_1 W=22.21 L=22.21 MF=3 spiceprefix=X}
N 0 -300 0 -260 {}
C {lab_pin.sym} 0 -200 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {3 pF, NR ripple 0.25 V pp} -100 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -230 0 0 {name=MS1 L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -230 0 1 {name=MS2 L=0.35 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -110 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -110 0 1 {name=MS4 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 -230 0 0 {name=l60 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 320 -230 0 1 {name=l61 sig_type=std_logic lab=CKAB}
C {lab_pin.sym} 160 -110 0 0 {name=l62 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 320 -110 0 1 {name=l63 sig_type=std_logic lab=CKBB}
C {lab_pin.sym} 200 -230 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -110 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -230 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -110 0 0 {name=l67 sig_type=std_logic lab=VDD}
N 200 -260 200 -300 {}
N 280 -260 280 -300 {}
N 200 -200 200 -170 {}
N 200 -170 200 -140 {}
N 280 -200 280 -170 {}
N 280 -170 280 -140 {}
N 200 -170 280 -170 {}
N 280 -170 380 -170 {}
C {lab_pin.sym} 200 -80 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -80 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 -110 0 0 {name=CR model=cap_mim_m3_1 W=22.655 L=22.655 MF=1 spiceprefix=X}
N 380 -170 380 -140 {lab=CRT}
C {lab_pin.sym} 380 -80 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {Cr 1.04 pF} 400 -100 0 0 0.25 0.25 {}
T {Cr onto NR in CKA, emptied in CKB} 160 -40 0 0 0.25 0.25 {}
T {W = 10, Cr settles in CKA at ss_cold} 340 -270 0 0 0.25 0.25 {}
T {Loop amplifier} 520 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -550 0 1 {name=M6 L=8 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -550 0 0 {name=M7 L=8 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -580 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -550 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -580 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -550 0 1 {name=l74 sig_type=std_logic lab=VDD}
N 620 -550 730 -550 {}
N 730 -550 840 -550 {}
T {loads W/L 0.5, so D1 sits near G} 900 -600 0 0 0.25 0.25 {}
T {and both pair drains see one voltage} 900 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -450 0 0 {name=ML1A L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -450 0 0 {name=ML1B L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -450 0 1 {name=ML2B L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -450 0 1 {name=ML2A L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -450 0 0 {name=l75 sig_type=std_logic lab=QB}
C {lab_pin.sym} 660 -450 0 0 {name=l76 sig_type=std_logic lab=Q}
C {lab_pin.sym} 800 -450 0 1 {name=l77 sig_type=std_logic lab=Q}
C {lab_pin.sym} 920 -450 0 1 {name=l78 sig_type=std_logic lab=QB}
C {lab_pin.sym} 580 -450 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -450 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -450 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -450 0 0 {name=l82 sig_type=std_logic lab=VDD}
N 580 -520 580 -500 {lab=P1}
N 580 -500 700 -500 {}
N 580 -500 580 -480 {}
N 700 -500 700 -480 {}
N 880 -520 880 -500 {lab=P2}
N 760 -500 880 -500 {}
N 760 -500 760 -480 {}
N 880 -500 880 -480 {}
N 580 -420 580 -390 {}
N 580 -390 760 -390 {}
N 760 -420 760 -390 {}
N 700 -420 700 -370 {}
N 700 -370 880 -370 {}
N 880 -420 880 -370 {}
T {loads swapped at each Q edge} 940 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -310 0 0 {name=M9 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -310 0 1 {name=M10 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -310 0 0 {name=l83 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 920 -310 0 1 {name=l84 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 580 -310 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -310 0 0 {name=l86 sig_type=std_logic lab=VDD}
N 580 -390 580 -340 {lab=E1}
N 880 -370 880 -340 {lab=E2}
T {cascodes} 940 -320 0 0 0.25 0.25 {}
N 580 -280 580 -240 {}
N 580 -240 580 -200 {}
N 880 -280 880 -240 {}
N 880 -240 880 -200 {}
N 730 -550 730 -240 {lab=D1}
N 580 -240 730 -240 {}
T {D1} 590 -265 0 0 0.25 0.25 {}
T {G} 890 -265 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -170 0 0 {name=M4 L=16 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -170 0 1 {name=M5 L=16 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -170 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -170 0 0 {name=l88 sig_type=std_logic lab=VSS}
N 480 -300 480 -170 {}
N 480 -170 540 -170 {}
N 920 -170 960 -170 {}
C {lab_pin.sym} 960 -170 0 1 {name=l89 sig_type=std_logic lab=VREF}
T {LVT pair at VREF, 256 um2, not chopped} 940 -200 0 0 0.25 0.25 {}
N 580 -140 580 -100 {}
N 580 -100 580 -40 {}
N 880 -140 880 -100 {}
N 880 -100 880 -40 {}
C {lab_pin.sym} 580 -100 0 0 {name=l90 sig_type=std_logic lab=SA}
C {lab_pin.sym} 880 -100 0 1 {name=l91 sig_type=std_logic lab=SB}
C {sky130_fd_pr/nfet_01v8.sym} 730 -90 0 0 {name=MZ[20:1] L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 750 -120 0 1 {name=l92 sig_type=std_logic lab=SA,Z[19:1]}
C {lab_pin.sym} 750 -60 0 1 {name=l93 sig_type=std_logic lab=Z[19:1],SB}
C {lab_pin.sym} 710 -90 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 750 -90 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {20 in series, 4 MOhm, gm 0.4 uS} 770 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 10 0 0 {name=MT1A L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 10 0 0 {name=MT2B L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 10 0 1 {name=MT1B L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 10 0 1 {name=MT2A L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 10 0 0 {name=l96 sig_type=std_logic lab=Q}
C {lab_pin.sym} 660 10 0 0 {name=l97 sig_type=std_logic lab=QB}
C {lab_pin.sym} 800 10 0 1 {name=l98 sig_type=std_logic lab=QB}
C {lab_pin.sym} 920 10 0 1 {name=l99 sig_type=std_logic lab=Q}
C {lab_pin.sym} 580 10 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 10 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 10 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 10 0 0 {name=l103 sig_type=std_logic lab=VSS}
N 580 -40 700 -40 {}
N 700 -40 700 -20 {}
N 580 -40 580 -20 {}
N 760 -40 880 -40 {}
N 760 -40 760 -20 {}
N 880 -40 880 -20 {}
N 580 40 580 70 {}
N 580 70 760 70 {}
N 760 40 760 70 {}
N 700 40 700 90 {}
N 700 90 880 90 {}
N 880 40 880 90 {}
T {tails swapped at each Q edge} 940 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 160 0 0 {name=M1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 1 {name=M8 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 160 0 0 {name=l104 sig_type=std_logic lab=IB}
C {lab_pin.sym} 920 160 0 1 {name=l105 sig_type=std_logic lab=IB}
C {lab_pin.sym} 580 190 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 190 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 160 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 160 0 0 {name=l109 sig_type=std_logic lab=VSS}
N 580 70 580 130 {lab=T1}
N 880 90 880 130 {lab=T2}
T {1 uA tails with small drains, because each} 600 230 0 0 0.25 0.25 {}
T {swap carries their charge across the degeneration} 600 250 0 0 0.25 0.25 {}
N 880 -240 980 -240 {lab=G}
N 980 -820 980 -240 {}
N 60 -820 980 -820 {}
N 980 -820 1060 -820 {}
N 1060 -820 1260 -820 {}
N 1260 -820 1660 -820 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -760 0 0 {name=MVP L=16 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -790 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -760 0 1 {name=l111 sig_type=std_logic lab=VDD}
N 1080 -760 1060 -760 {}
N 1060 -820 1060 -760 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -640 0 0 {name=MV1 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -570 0 0 {name=MV2 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -640 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -570 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -540 0 0 {name=l114 sig_type=std_logic lab=RVS}
N 1120 -730 1120 -700 {}
N 1120 -700 1120 -670 {}
N 1120 -610 1120 -600 {lab=MV_1}
N 1080 -640 1060 -640 {}
N 1080 -570 1060 -570 {}
N 1060 -700 1060 -640 {}
N 1060 -640 1060 -570 {}
N 1060 -700 1120 -700 {}
N 1120 -700 1180 -700 {}
C {lab_pin.sym} 1180 -700 0 1 {name=l115 sig_type=std_logic lab=VCN}
T {VCN, 150 nA} 1000 -510 0 0 0.25 0.25 {}
T {Up source} 1160 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -760 0 0 {name=MU1 L=20 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -690 0 0 {name=MU2 L=20 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -620 0 0 {name=MU3 L=20 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -550 0 0 {name=MU4 L=20 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -480 0 0 {name=MU5 L=20 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1320 -730 1320 -720 {}
N 1320 -660 1320 -650 {}
N 1320 -590 1320 -580 {}
N 1320 -520 1320 -510 {}
N 1280 -760 1260 -760 {}
C {lab_pin.sym} 1320 -760 0 1 {name=l116 sig_type=std_logic lab=VDD}
N 1280 -690 1260 -690 {}
C {lab_pin.sym} 1320 -690 0 1 {name=l117 sig_type=std_logic lab=VDD}
N 1280 -620 1260 -620 {}
C {lab_pin.sym} 1320 -620 0 1 {name=l118 sig_type=std_logic lab=VDD}
N 1280 -550 1260 -550 {}
C {lab_pin.sym} 1320 -550 0 1 {name=l119 sig_type=std_logic lab=VDD}
N 1280 -480 1260 -480 {}
C {lab_pin.sym} 1320 -480 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -790 0 0 {name=l121 sig_type=std_logic lab=VDD}
N 1260 -820 1260 -760 {}
N 1260 -760 1260 -690 {}
N 1260 -690 1260 -620 {}
N 1260 -620 1260 -550 {}
N 1260 -550 1260 -480 {}
T {one MR unit, 150 nA} 1340 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -390 0 0 {name=MUC L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1320 -450 1320 -420 {lab=UD}
C {lab_pin.sym} 1280 -390 0 0 {name=l122 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1320 -390 0 1 {name=l123 sig_type=std_logic lab=VDD}
N 1180 -300 1240 -300 {}
N 1240 -300 1320 -300 {}
N 1320 -300 1400 -300 {}
N 1400 -300 1460 -300 {}
N 1320 -360 1320 -300 {lab=NU}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 -240 0 0 {name=MUN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -240 0 1 {name=MUP1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -240 0 0 {name=MUN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -240 0 1 {name=MUP2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 -240 0 0 {name=l124 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1280 -240 0 1 {name=l125 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1360 -240 0 0 {name=l126 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1500 -240 0 1 {name=l127 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1180 -240 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 -240 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 -240 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -240 0 0 {name=l131 sig_type=std_logic lab=VDD}
N 1180 -270 1180 -300 {}
N 1240 -270 1240 -300 {}
N 1400 -270 1400 -300 {}
N 1460 -270 1460 -300 {}
N 1180 -210 1180 -180 {}
N 1240 -210 1240 -180 {}
N 1180 -180 1210 -180 {}
N 1210 -180 1240 -180 {}
N 1210 -180 1210 -150 {}
C {lab_pin.sym} 1210 -150 0 0 {name=l132 sig_type=std_logic lab=VX}
N 1400 -210 1400 -180 {}
N 1460 -210 1460 -180 {}
N 1400 -180 1430 -180 {}
N 1430 -180 1460 -180 {}
N 1430 -180 1430 -150 {}
C {lab_pin.sym} 1430 -150 0 1 {name=l133 sig_type=std_logic lab=VCM}
T {steering, minimum size} 1160 -110 0 0 0.25 0.25 {}
T {Down source} 1640 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -760 0 0 {name=MK1 L=20 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -690 0 0 {name=MK2 L=20 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -620 0 0 {name=MK3 L=20 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -550 0 0 {name=MK4 L=20 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -480 0 0 {name=MK5 L=20 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1720 -730 1720 -720 {}
N 1720 -660 1720 -650 {}
N 1720 -590 1720 -580 {}
N 1720 -520 1720 -510 {}
N 1680 -760 1660 -760 {}
C {lab_pin.sym} 1720 -760 0 1 {name=l134 sig_type=std_logic lab=VDD}
N 1680 -690 1660 -690 {}
C {lab_pin.sym} 1720 -690 0 1 {name=l135 sig_type=std_logic lab=VDD}
N 1680 -620 1660 -620 {}
C {lab_pin.sym} 1720 -620 0 1 {name=l136 sig_type=std_logic lab=VDD}
N 1680 -550 1660 -550 {}
C {lab_pin.sym} 1720 -550 0 1 {name=l137 sig_type=std_logic lab=VDD}
N 1680 -480 1660 -480 {}
C {lab_pin.sym} 1720 -480 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -790 0 0 {name=l139 sig_type=std_logic lab=VDD}
N 1660 -820 1660 -760 {}
N 1660 -760 1660 -690 {}
N 1660 -690 1660 -620 {}
N 1660 -620 1660 -550 {}
N 1660 -550 1660 -480 {}
T {one MR unit, 150 nA} 1740 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -390 0 0 {name=MKC L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1720 -450 1720 -420 {lab=KD}
C {lab_pin.sym} 1680 -390 0 0 {name=l140 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1720 -390 0 1 {name=l141 sig_type=std_logic lab=VDD}
N 1720 -360 1720 -345 {}
N 1720 -345 1720 -330 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=MNC L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -300 0 0 {name=l142 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1720 -300 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=MN1 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -130 0 0 {name=MN2 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -60 0 0 {name=MN3 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 10 0 0 {name=MN4 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1720 -170 1720 -160 {}
N 1720 -100 1720 -90 {}
N 1720 -30 1720 -20 {}
N 1680 -200 1640 -200 {}
C {lab_pin.sym} 1720 -200 0 1 {name=l144 sig_type=std_logic lab=VSS}
N 1680 -130 1640 -130 {}
C {lab_pin.sym} 1720 -130 0 1 {name=l145 sig_type=std_logic lab=VSS}
N 1680 -60 1640 -60 {}
C {lab_pin.sym} 1720 -60 0 1 {name=l146 sig_type=std_logic lab=VSS}
N 1680 10 1640 10 {}
C {lab_pin.sym} 1720 10 0 1 {name=l147 sig_type=std_logic lab=VSS}
N 1720 -270 1720 -230 {lab=NK}
C {lab_pin.sym} 1720 40 0 0 {name=l148 sig_type=std_logic lab=RNS}
N 1640 -345 1720 -345 {lab=NG}
N 1640 -345 1640 -200 {}
N 1640 -200 1640 -130 {}
N 1640 -130 1640 -60 {}
N 1640 -60 1640 10 {}
N 1640 10 1640 80 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -300 0 1 {name=MDC L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 -300 0 1 {name=l149 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1820 -300 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -200 0 1 {name=MD1 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -130 0 1 {name=MD2 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -60 0 1 {name=MD3 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 10 0 1 {name=MD4 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1820 -170 1820 -160 {}
N 1820 -100 1820 -90 {}
N 1820 -30 1820 -20 {}
N 1860 -200 1880 -200 {}
C {lab_pin.sym} 1820 -200 0 0 {name=l151 sig_type=std_logic lab=VSS}
N 1860 -130 1880 -130 {}
C {lab_pin.sym} 1820 -130 0 0 {name=l152 sig_type=std_logic lab=VSS}
N 1860 -60 1880 -60 {}
C {lab_pin.sym} 1820 -60 0 0 {name=l153 sig_type=std_logic lab=VSS}
N 1860 10 1880 10 {}
C {lab_pin.sym} 1820 10 0 0 {name=l154 sig_type=std_logic lab=VSS}
N 1820 -270 1820 -230 {lab=NK2}
C {lab_pin.sym} 1820 40 0 0 {name=l155 sig_type=std_logic lab=RDS}
N 1880 -200 1880 -130 {}
N 1880 -130 1880 -60 {}
N 1880 -60 1880 10 {}
N 1880 10 1880 80 {}
N 1640 80 1880 80 {}
T {4 x 20 um, W/L 1/20} 1740 120 0 0 0.25 0.25 {}
N 1820 -360 1820 -330 {lab=ND}
N 1820 -360 1980 -360 {}
N 1980 -360 2040 -360 {}
N 2040 -360 2180 -360 {}
N 2180 -360 2240 -360 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 -240 0 0 {name=MDN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 -240 0 1 {name=MDP1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 -240 0 0 {name=MDN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 -240 0 1 {name=MDP2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 -240 0 0 {name=l156 sig_type=std_logic lab=DN}
C {lab_pin.sym} 2080 -240 0 1 {name=l157 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 2140 -240 0 0 {name=l158 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 2280 -240 0 1 {name=l159 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1980 -240 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 -240 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 -240 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2240 -240 0 0 {name=l163 sig_type=std_logic lab=VDD}
N 1980 -270 1980 -360 {}
N 2040 -270 2040 -360 {}
N 2180 -270 2180 -360 {}
N 2240 -270 2240 -360 {}
N 1980 -210 1980 -180 {}
N 2040 -210 2040 -180 {}
N 1980 -180 2010 -180 {}
N 2010 -180 2040 -180 {}
N 2010 -180 2010 -150 {}
C {lab_pin.sym} 2010 -150 0 0 {name=l164 sig_type=std_logic lab=VX}
N 2180 -210 2180 -180 {}
N 2240 -210 2240 -180 {}
N 2180 -180 2210 -180 {}
N 2210 -180 2240 -180 {}
N 2210 -180 2210 -150 {}
C {lab_pin.sym} 2210 -150 0 1 {name=l165 sig_type=std_logic lab=VCM}
T {steering, minimum size} 1960 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1720 220 0 0 {name=RN W=0.35 L=990 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 190 0 0 {name=l201 sig_type=std_logic lab=RNS}
C {lab_pin.sym} 1720 250 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 220 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1820 220 0 0 {name=RD W=0.35 L=990 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 190 0 0 {name=l204 sig_type=std_logic lab=RDS}
C {lab_pin.sym} 1820 250 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 220 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1180 -480 0 0 {name=RV W=0.35 L=990 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1180 -510 0 0 {name=l207 sig_type=std_logic lab=RVS}
C {lab_pin.sym} 1180 -450 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 -480 0 0 {name=l209 sig_type=std_logic lab=VSS}
T {RN, RD: 1 MOhm of res_high_po (986 kOhm at tt) under each NMOS stack, 0.15 V at 150 nA,} 1660 280 0 0 0.25 0.25 {}
T {gm R near 2: the stacks' flicker at 10 Hz falls 7 times (.noise at tt: 7.9e-25 to 1.2e-25 A^2/Hz),} 1660 300 0 0 0.25 0.25 {}
T {and the mirror ratio rests partly on RN against RD. At 800 kHz the stacks' inner nodes} 1660 320 0 0 0.25 0.25 {}
T {shunt the degeneration, so the white noise there stays (5.9e-26 to 6.5e-26 A^2/Hz).} 1660 340 0 0 0.25 0.25 {}
T {RV: the same 1 MOhm under the VCN diodes lifts VCN by the same drop, so the cascodes keep their margin} 1060 -430 0 0 0.25 0.25 {}
