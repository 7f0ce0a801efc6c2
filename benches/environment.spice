* =============================================================================
* environment.spice    HODEC bench supplies, clock and sensor bridge
* =============================================================================
.param tclk=625n c0=2p dc=0 imbalance=0 g=32 n=0 s=0
.func codebit(code, bit) {floor(code/pow(2, bit)) - 2*floor(code/pow(2, bit+1))}

* -----------------------------------------------------------------------------
* Supply, reference and common mode
* -----------------------------------------------------------------------------
* Off-chip decoupling sits behind the board and bond-wire resistance.
vdd_src  vdd_board 0 {vdd}
rdd      vdd_board vdd_pad 0.5
cdd      vdd_pad 0 100n
rdd_bond vdd_pad VDD 0.2
vref_src vref_board 0 0.9
rref     vref_board vref_pad 20
cref     vref_pad 0 100n
rref_bond vref_pad VREF 0.2
vcm_src  vcm_board 0 0.9
rcm      vcm_board vcm_pad 20
ccm      vcm_pad 0 100n
rcm_bond vcm_pad VCM 0.2

* -----------------------------------------------------------------------------
* Clock
* -----------------------------------------------------------------------------
* The first rising edge is half a period in, so each clock n rises at
* (n + 0.5) tclk and falls at (n + 1) tclk.
vclk_src clk_board 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk     clk_board CLK 50

* -----------------------------------------------------------------------------
* Sensor bridge
* -----------------------------------------------------------------------------
* Plain capacitors, so the bridge does not follow the MIM corner.
csense_p EXP INP {c0+(dc+imbalance)/2}
csense_n EXN INN {c0+(dc+imbalance)/2}
cref_p   EXN INP {c0-(dc+imbalance)/2}
cref_n   EXP INN {c0-(dc+imbalance)/2}
cpad_inp INP 0 2.5p
cpad_inn INN 0 2.5p
cpad_exp EXP 0 1p
cpad_exn EXN 0 1p

* -----------------------------------------------------------------------------
* Trim codes
* -----------------------------------------------------------------------------
* Static register outputs, each behind its driver resistance
vg5 g5_drv 0 {vdd*codebit(g, 5)}
rg5 g5_drv G5 1k
vg4 g4_drv 0 {vdd*codebit(g, 4)}
rg4 g4_drv G4 1k
vg3 g3_drv 0 {vdd*codebit(g, 3)}
rg3 g3_drv G3 1k
vg2 g2_drv 0 {vdd*codebit(g, 2)}
rg2 g2_drv G2 1k
vg1 g1_drv 0 {vdd*codebit(g, 1)}
rg1 g1_drv G1 1k
vg0 g0_drv 0 {vdd*codebit(g, 0)}
rg0 g0_drv G0 1k
vs s_drv 0 {vdd*s}
rs s_drv S 1k
vn5 n5_drv 0 {vdd*codebit(n, 5)}
rn5 n5_drv N5 1k
vn4 n4_drv 0 {vdd*codebit(n, 4)}
rn4 n4_drv N4 1k
vn3 n3_drv 0 {vdd*codebit(n, 3)}
rn3 n3_drv N3 1k
vn2 n2_drv 0 {vdd*codebit(n, 2)}
rn2 n2_drv N2 1k
vn1 n1_drv 0 {vdd*codebit(n, 1)}
rn1 n1_drv N1 1k
vn0 n0_drv 0 {vdd*codebit(n, 0)}
rn0 n0_drv N0 1k
