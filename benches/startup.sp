startup bias start-up from a supply ramp
* =============================================================================
* startup.sp           bias start-up from a 10 us supply ramp
* =============================================================================
.include ../build/xschem/bias.spice

* -----------------------------------------------------------------------------
* Supply ramp and bias
* -----------------------------------------------------------------------------
vdd  vdd 0 pwl(0 0 10u {vdd})
xbias vdd 0 ibpre ibint ibdac bias

* -----------------------------------------------------------------------------
* Consumer diodes of the preamplifier, integrator and slope DAC
* -----------------------------------------------------------------------------
vsense ibint dint 0
xdpre ibpre ibpre 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdint dint  dint  0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddac ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Final current and start time
* -----------------------------------------------------------------------------
.control
save i(vsense) i(vdd)
tran 20n 40u
meas tran ifinal find i(vsense) at=40u
meas tran isupply find i(vdd) at=40u
let target = 0.9 * ifinal
meas tran tstart when i(vsense)=$&target rise=1
let ibias_ratio = ifinal / 2u
let t_start_us  = tstart * 1e6
let idd_ua      = -isupply * 1e6
echo "ibias_ratio = $&ibias_ratio"
echo "t_start_us = $&t_start_us"
echo "idd_ua = $&idd_ua"
rusage time
.endc
.end
