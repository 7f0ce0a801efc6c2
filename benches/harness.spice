* =============================================================================
* harness.spice        HODEC whole circuit with its control logic
* =============================================================================
.param conv_len=4 reset_end=2u

* -----------------------------------------------------------------------------
* Logic inputs
* -----------------------------------------------------------------------------
vrst_src rst_board 0 pwl(0 0 {reset_end} 0 {reset_end+2n} {vdd})
rrst     rst_board RST_N 1k
vlen11 len11 0 {vdd*codebit(conv_len, 11)}
vlen10 len10 0 {vdd*codebit(conv_len, 10)}
vlen9  len9  0 {vdd*codebit(conv_len, 9)}
vlen8  len8  0 {vdd*codebit(conv_len, 8)}
vlen7  len7  0 {vdd*codebit(conv_len, 7)}
vlen6  len6  0 {vdd*codebit(conv_len, 6)}
vlen5  len5  0 {vdd*codebit(conv_len, 5)}
vlen4  len4  0 {vdd*codebit(conv_len, 4)}
vlen3  len3  0 {vdd*codebit(conv_len, 3)}
vlen2  len2  0 {vdd*codebit(conv_len, 2)}
vlen1  len1  0 {vdd*codebit(conv_len, 1)}
vlen0  len0  0 {vdd*codebit(conv_len, 0)}

* -----------------------------------------------------------------------------
* Control logic in d_cosim
* -----------------------------------------------------------------------------
* Bridges switch at mid-supply with 0.5 ns logic delays, close to the kit's
* flip-flops, instead of the default 1 ns.
alogic_in [CLK RST_N CMP len11 len10 len9 len8 len7 len6 len5 len4 len3 len2 len1 len0]
+ [d_clk d_rst_n d_cmp d_len11 d_len10 d_len9 d_len8 d_len7 d_len6 d_len5 d_len4 d_len3 d_len2 d_len1 d_len0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [d_clk d_rst_n d_cmp d_len11 d_len10 d_len9 d_len8 d_len7 d_len6 d_len5 d_len4 d_len3 d_len2 d_len1 d_len0]
+ [d_prst d_ex d_trp d_trn d_dmp d_up d_dn d_stb d_irst d_drdy] hodec_logic
.model hodec_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hodec_cosim.vvp"]
alogic_out [d_prst d_ex d_trp d_trn d_dmp d_up d_dn d_stb d_irst d_drdy]
+ [lg_prst lg_ex lg_trp lg_trn lg_dmp lg_up lg_dn lg_stb lg_irst DRDY] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n

* Output driver resistance of the logic
rlg_prst lg_prst PRST 200
rlg_ex   lg_ex   EX   200
rlg_trp  lg_trp  TRP  200
rlg_trn  lg_trn  TRN  200
rlg_dmp  lg_dmp  DMP  200
rlg_up   lg_up   UP   200
rlg_dn   lg_dn   DN   200
rlg_stb  lg_stb  STB  200
rlg_irst lg_irst IRST 200
cdrdy    DRDY 0 5f

* -----------------------------------------------------------------------------
* Analog core
* -----------------------------------------------------------------------------
xcore VDD 0 VREF VCM CLK EXP EXN INP INN PRST EX TRP TRN DMP UP DN STB IRST CMP
+ G5 G4 G3 G2 G1 G0 S N5 N4 N3 N2 N1 N0 hodec_core
