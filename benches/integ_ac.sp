integ_ac integrator OTA loop gain and phase margin
* =============================================================================
* integ_ac.sp         integrator OTA loop gain, phase margin
* =============================================================================
.include ../build/xschem/integrator.spice

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vcm     cmsrc   0       dc 0.9 ac 1
rcm     cmsrc   vcm     1k
ibias   vdd     ib      2u
ribias  vdd     ib      10meg
vrst    rst     0       0
vrstb   rstb    0       {vdd}

* -----------------------------------------------------------------------------
* Integrator with its comparator load
* -----------------------------------------------------------------------------
* The loop is opened at the inverting input because Cint is inside the cell.
* VX is held at AC ground by cgnd and kept at its operating point by lfb, and
* the test signal enters at VCM. The response is the OTA gain with the whole
* Cint loading VINT at a feedback factor of one, which bounds the margin from
* below since the input capacitance only lowers the real feedback factor.
xint    vx      vint    vcm     ib      rst     rstb    vdd     0       integrator
ccmp    vint    0       50f
lfb     vint    vx      1g
cgnd    vx      0       1

.control
op
ac dec 40 10 1g
let loop = v(vint)/v(vcm)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gain_db find loop_db at=10
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg at=ugf_hz
let pm_deg = 180 + phase_deg
echo "pm_deg = $&pm_deg"
rusage time
.endc
.end
