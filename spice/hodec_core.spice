* =============================================================================
* hodec_core.spice     HODEC analog core with phase buffers
* =============================================================================
* Wire loads are estimates from the floorplan (about 0.1 fF/um of metal2 and
* metal3), placed on each net that runs between blocks. The drawn preamp_ota
* brings its own extracted wiring inside the cell, and the estimates on its
* ports stand for the routes to the next cells, so they stay.

.subckt hodec_core VDD VSS VREF VCM CLK EXP EXN INP INN
+ PRST EX TRP TRN DMP UP DN STB IRST CMP
+ G5 G4 G3 G2 G1 G0 S N5 N4 N3 N2 N1 N0

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
xbias   VDD VSS ibpre ibint ibdac bias
cw_ibp  ibpre VSS 30f
cw_ibi  ibint VSS 40f
cw_ibd  ibdac VSS 40f

* -----------------------------------------------------------------------------
* SC clocks
* -----------------------------------------------------------------------------
* Two-phase non-overlap from the bench clock, kept outside the control logic
* because the reference and the CMFB must be clocked during reset too.
xck_inv  CLK     VSS VSS VDD VDD clk_b   sky130_fd_sc_hd__inv_2
xck_nora clk_b   ckb_dl VSS VSS VDD VDD cka_n sky130_fd_sc_hd__nor2_1
xck_norb CLK     cka_dl VSS VSS VDD VDD ckb_n sky130_fd_sc_hd__nor2_1
xck_dla  cka_n   VSS VSS VDD VDD cka_dl  sky130_fd_sc_hd__dlygate4sd3_1
xck_dlb  ckb_n   VSS VSS VDD VDD ckb_dl  sky130_fd_sc_hd__dlygate4sd3_1
xck_bat  cka_n   VSS VSS VDD VDD cka     sky130_fd_sc_hd__buf_2
xck_bab  cka_n   VSS VSS VDD VDD ckab    sky130_fd_sc_hd__inv_2
xck_bbt  ckb_n   VSS VSS VDD VDD ckb     sky130_fd_sc_hd__buf_2
xck_bbb  ckb_n   VSS VSS VDD VDD ckbb    sky130_fd_sc_hd__inv_2
cw_cka   cka  VSS 30f
cw_ckab  ckab VSS 30f
cw_ckb   ckb  VSS 30f
cw_ckbb  ckbb VSS 30f

* -----------------------------------------------------------------------------
* Phase buffers
* -----------------------------------------------------------------------------
xb_prst  PRST VSS VSS VDD VDD sw_prst    sky130_fd_sc_hd__buf_4
xi_prst  PRST VSS VSS VDD VDD sw_prstb   sky130_fd_sc_hd__inv_4
xb_ex    EX   VSS VSS VDD VDD sw_ex      sky130_fd_sc_hd__buf_2
xi_ex    EX   VSS VSS VDD VDD sw_exb     sky130_fd_sc_hd__inv_2
xb_trp   TRP  VSS VSS VDD VDD sw_trp     sky130_fd_sc_hd__buf_2
xi_trp   TRP  VSS VSS VDD VDD sw_trpb    sky130_fd_sc_hd__inv_2
xb_trn   TRN  VSS VSS VDD VDD sw_trn     sky130_fd_sc_hd__buf_2
xi_trn   TRN  VSS VSS VDD VDD sw_trnb    sky130_fd_sc_hd__inv_2
xb_dmp   DMP  VSS VSS VDD VDD sw_dmp     sky130_fd_sc_hd__buf_2
xi_dmp   DMP  VSS VSS VDD VDD sw_dmpb    sky130_fd_sc_hd__inv_2
xb_up    UP   VSS VSS VDD VDD sw_up      sky130_fd_sc_hd__buf_2
xi_up    UP   VSS VSS VDD VDD sw_upb     sky130_fd_sc_hd__inv_2
xb_dn    DN   VSS VSS VDD VDD sw_dn      sky130_fd_sc_hd__buf_2
xi_dn    DN   VSS VSS VDD VDD sw_dnb     sky130_fd_sc_hd__inv_2
xb_stb   STB  VSS VSS VDD VDD sw_stb     sky130_fd_sc_hd__buf_2
xb_irst  IRST VSS VSS VDD VDD sw_irst    sky130_fd_sc_hd__buf_2
xi_irst  IRST VSS VSS VDD VDD sw_irstb   sky130_fd_sc_hd__inv_2
cw_prst  sw_prst  VSS 40f
cw_prstb sw_prstb VSS 40f
cw_ex    sw_ex    VSS 40f
cw_exb   sw_exb   VSS 40f
cw_trp   sw_trp   VSS 20f
cw_trpb  sw_trpb  VSS 20f
cw_trn   sw_trn   VSS 20f
cw_trnb  sw_trnb  VSS 20f
cw_dmp   sw_dmp   VSS 20f
cw_dmpb  sw_dmpb  VSS 20f
cw_up    sw_up    VSS 20f
cw_upb   sw_upb   VSS 20f
cw_dn    sw_dn    VSS 20f
cw_dnb   sw_dnb   VSS 20f
cw_stb   sw_stb   VSS 20f
cw_irst  sw_irst  VSS 20f
cw_irstb sw_irstb VSS 20f

* -----------------------------------------------------------------------------
* Front end
* -----------------------------------------------------------------------------
xexc  VREF sw_ex sw_exb EXP EXN VDD VSS excite
xoff  INP INN VREF sw_ex sw_exb S N5 N4 N3 N2 N1 N0 VDD VSS offset_array
xota  VDD VSS INP INN vop von VCM ibpre cka ckab ckb ckbb preamp_ota
xgp   INN vop G5 G4 G3 G2 G1 G0 sw_prst sw_prstb VDD VSS gain_array
xgn   INP von G5 G4 G3 G2 G1 G0 sw_prst sw_prstb VDD VSS gain_array
cw_vop vop VSS 40f
cw_von von VSS 40f

* -----------------------------------------------------------------------------
* Demodulator and integrator
* -----------------------------------------------------------------------------
xdem  vop von vx VCM sw_trp sw_trpb sw_trn sw_trnb sw_dmp sw_dmpb VDD VSS demod
xint  vx vint VCM ibint sw_irst sw_irstb VDD VSS integrator
xdac  VREF vx VCM sw_up sw_upb sw_dn sw_dnb cka ckab ckb ckbb ibdac VDD VSS slope_dac
xcmp  vint VCM sw_stb CMP VDD VSS comparator
cw_vx   vx   VSS 30f
cw_vint vint VSS 30f
cw_cmp  CMP  VSS 20f

.ends hodec_core
