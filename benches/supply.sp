supply HODEC supply current with the clock running
* =============================================================================
* supply.sp            whole-circuit supply current, one chop period
* =============================================================================
.include ../build/xschem/bias.spice
.include ../build/xschem/preamp_ota.spice
.include ../build/xschem/gain_array.spice
.include ../build/xschem/offset_array.spice
.include ../build/xschem/excite.spice
.include ../build/xschem/demod.spice
.include ../build/xschem/integrator.spice
.include ../build/xschem/slope_dac.spice
.include ../build/xschem/comparator.spice
.include ../spice/hodec_core.spice
.include environment.spice
.include harness.spice

* The window is one chop period late in the settle, when the bias, the
* reference loop and the CMFB have settled and every SC clock runs.
.param conv_len=4
.option abstol=1e-10 vntol=1e-5 chgtol=1e-13 klu
.control
save i(vdd_src) i(vref_src)
tran 20n 42u 0 50n
meas tran idd_avg  avg i(vdd_src)  from=32u to=42u
meas tran iref_avg avg i(vref_src) from=32u to=42u
let idd_ua  = -idd_avg * 1e6
let iref_ua = -iref_avg * 1e6
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
rusage time
.endc
.end
