iref_step slope-current reference step response
* =============================================================================
* iref_step.sp        slope-current reference start-up and 5% step
* =============================================================================
.include ../build/xschem/slope_dac.spice
.include ../build/xschem/integrator.spice

.param tclk  = 625n
.param tstep = 50u

* -----------------------------------------------------------------------------
* Supplies, reference and bias
* -----------------------------------------------------------------------------
* Everything starts at zero, so the bias currents ramp with the supply.
vdd     vdd     0       pwl 0 0 1u {vdd}
vref    refsrc  0       pwl 0 0 1u 0.9 {tstep} 0.9 {tstep+100n} 0.945
rref    refsrc  vref    1k
vcm     cmsrc   0       pwl 0 0 1u 0.9
rcm     cmsrc   cmsns   1k
vcmsns  cmsns   vcm     0
ibdac   vdd     ibd     pwl 0 0 1u 2u
rbdac   vdd     ibd     10meg
ibint   vdd     ibi     pwl 0 0 1u 2u
rbint   vdd     ibi     10meg

* -----------------------------------------------------------------------------
* Two-phase clocks, 1 ns edges through 1 kOhm
* -----------------------------------------------------------------------------
vcka    ckasrc  0       pulse(0 {vdd} 5n 1n 1n {tclk/2-12n} {tclk})
vckab   ckabsrc 0       pulse({vdd} 0 5n 1n 1n {tclk/2-12n} {tclk})
vckb    ckbsrc  0       pulse(0 {vdd} {tclk/2+5n} 1n 1n {tclk/2-12n} {tclk})
vckbb   ckbbsrc 0       pulse({vdd} 0 {tclk/2+5n} 1n 1n {tclk/2-12n} {tclk})
rcka    ckasrc  cka     1k
rckab   ckabsrc ckab    1k
rckb    ckbsrc  ckb     1k
rckbb   ckbbsrc ckbb    1k

* -----------------------------------------------------------------------------
* Steering and the integrator held in reset
* -----------------------------------------------------------------------------
* The up current is steered to VCM, where vcmsns measures it, and the down
* current is drawn from VX, which the integrator holds through its reset switch.
vup     up      0       0
vupb    upb     0       {vdd}
vdn     dn      0       {vdd}
vdnb    dnb     0       0
vrst    rst     0       {vdd}
vrstb   rstb    0       0

xdac    vref vx vcm up upb dn dnb cka ckab ckb ckbb ibd vdd 0 slope_dac
xint    vx vint vcm ibi rst rstb vdd 0 integrator
ccmp    vint    0       50f

.control
* the step and period are repeated here because .param is not visible below
let tclk = 625n
let tstep = 50u
let tstop = 100u
save i(vcmsns)
tran 2n 100u 0 20n

* current averaged over each clock period
linearize i(vcmsns)
let iup = -i(vcmsns)
let charge = integ(iup)
let n = length(charge)
let dt = time[1] - time[0]
let per = floor(tclk/dt + 0.5)
let cycle = (charge[per, n-1] - charge[0, n-1-per]) / (per*dt)
let tcyc = time[0, n-1-per]

* settled value before the step, final value after it
let before = mean(cycle[floor((tstep-5u)/dt), floor(tstep/dt)-per])
let after = mean(cycle[floor((tstop-10u)/dt), n-1-per])
let peak = vecmax(cycle[floor(tstep/dt), n-1-per])
let overshoot_pct = 100*(peak - after)/(after - before)

* last instant before the step that is more than 1% from the settled value
let miss = abs(cycle[0, floor(tstep/dt)-per]/before - 1) gt 0.01
let lastmiss = vecmax(miss * tcyc[0, floor(tstep/dt)-per])
let iref_settle_us = 1e6*(lastmiss + tclk)
let iup_na = 1e9*before

echo "iup_na = $&iup_na"
echo "overshoot_pct = $&overshoot_pct"
echo "iref_settle_us = $&iref_settle_us"
rusage time
.endc
.end
