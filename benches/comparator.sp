comparator strobed comparator offset, decision time and kickback
* =============================================================================
* comparator.sp       comparator offset, decision time and kickback
* =============================================================================
.include ../build/xschem/integrator.spice
.include ../build/xschem/comparator.spice

.param tclk  = 625n
.param ramp  = 1
.param low   = 0.06
.param high  = -0.12
.param plus  = 0
.param minus = 0

* -----------------------------------------------------------------------------
* Supply, common mode and bias
* -----------------------------------------------------------------------------
vdd_src  vdd_board 0 {vdd}
rdd      vdd_board vdd_pad 0.5
cdd      vdd_pad 0 100n
rdd_bond vdd_pad vdd 0.2
vcm_src  vcm_board 0 0.9
rcm      vcm_board vcm_pad 20
ccm      vcm_pad 0 100n
rcm_bond vcm_pad vcm 0.2
ibint    vdd ibi 2u
rbint    vdd ibi 10meg

* -----------------------------------------------------------------------------
* Strobe through the core's phase buffer
* -----------------------------------------------------------------------------
* The logic raises STB with the clock, so strobe n rises at (n + 0.5) tclk.
vstb     stb_logic 0 pulse(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rstb     stb_logic stb 200
xb_stb   stb 0 0 vdd vdd ck sky130_fd_sc_hd__buf_2
cw_stb   ck 0 20f

* -----------------------------------------------------------------------------
* Integrator as the source of VINT
* -----------------------------------------------------------------------------
* The integrator leaves reset at 2 us. Its input is then moved by charge
* through a 1 pF MIM capacitor, as the demodulator dumps Cs, so VINT steps
* by about -0.67 times the bench input.
vrst     rst_s  0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
vrstb    rstb_s 0 pwl(0 0 2u 0 2.005u {vdd})
rrst     rst_s  rst  1k
rrstb    rstb_s rstb 1k
xint     vx vint vcm ibi rst rstb vdd 0 integrator
cw_vx    vx 0 30f
cw_vint  vint 0 30f
xcin     vin_c vx sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
rin      vin_s vin_c 1k

* Ramp (ramp = 1): the input steps to low after strobe 5, then ramps to high
* over 80 strobes and back over 80 more.
vramp    vin_s vin_p pwl(0 0 3.8875u 0 3.8925u {low*ramp}
+                        53.8875u {high*ramp} 103.8875u {low*ramp})

* Pattern (ramp = 0): two strobes at minus, then four groups of three at plus
* and at minus. Levels change 330 ns after a strobe, after both of its edges.
vpattern vin_p 0 pwl(0 0 3.8875u 0 3.8925u {minus}
+ 5.0175u  {minus} 5.0225u  {plus}   6.8925u  {plus}  6.8975u  {minus}
+ 8.7675u  {minus} 8.7725u  {plus}   10.6425u {plus}  10.6475u {minus})

* -----------------------------------------------------------------------------
* Comparator with its logic load
* -----------------------------------------------------------------------------
xcmp     vint vcm ck out vdd 0 comparator
cw_out   out 0 20f
xload    out 0 0 vdd vdd out_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save vint vcm ck out vdd

* -----------------------------------------------------------------------------
* Coarse trip from a ramp of about 1.5 mV a strobe
* -----------------------------------------------------------------------------
* VINT starts near -40 mV and rises to +80 mV, because the kickback onto VINT
* moves the trip well above zero. The base and the gain found here give the
* input levels of the later runs, whose first 3.9 us are the same.
tran 0.2n 54u 0 2n
let tclk = 625n
let vdiff = v(vint) - v(vcm)
meas tran vdd_run find v(vdd) at=2u
let half = vdd_run/2
set half = "$&half"
let tat = 5.5*tclk - 2n
meas tran base find vdiff at=$&tat
let tat = 3.8875u + 10*tclk
meas tran ramp_start find vdiff at=$&tat
let tat = 3.8875u + 70*tclk
meas tran ramp_end find vdiff at=$&tat
let gain = (ramp_end - ramp_start)/(-0.18*60/80)
let tfrom = 7*tclk
meas tran t_coarse when v(out)=$half rise=1 td=$&tfrom
let strobe = floor(t_coarse/tclk - 0.5)
let tat = (strobe + 0.5)*tclk - 2n
meas tran coarse find vdiff at=$&tat
set base = "$&base"
set gain = "$&gain"
set coarse = "$&coarse"

* -----------------------------------------------------------------------------
* Offset from a fine ramp up and down, 0.0625 mV a strobe
* -----------------------------------------------------------------------------
* The trip lies between the input at the first strobe of the new decision
* and at the strobe before it.
let low = ($coarse - 2.5m - $base)/$gain
let high = ($coarse + 2.5m - $base)/$gain
alterparam low = $&low
alterparam high = $&high
reset
tran 0.05n 104u 0 0.5n
let tclk = 625n
let vdiff = v(vint) - v(vcm)
let tfrom = 7*tclk
meas tran t_up when v(out)=$half rise=1 td=$&tfrom
let tfrom = 3.8875u + 81*tclk
meas tran t_down when v(out)=$half fall=1 td=$&tfrom

let strobe = floor(t_up/tclk - 0.5)
let tat = (strobe + 0.5)*tclk - 2n
meas tran up_high find vdiff at=$&tat
let tat = tat - tclk
meas tran up_low find vdiff at=$&tat
let strobe = floor(t_down/tclk - 0.5)
let tat = (strobe + 0.5)*tclk - 2n
meas tran down_low find vdiff at=$&tat
let tat = tat - tclk
meas tran down_high find vdiff at=$&tat

let trip_up = (up_high + up_low)/2
let trip_down = (down_high + down_low)/2
let offset = (trip_up + trip_down)/2
let offset_mv = 1e3*offset
let hysteresis_mv = 1e3*(trip_up - trip_down)
let step_mv = 1e3*(up_high - up_low)
set offset = "$&offset"
set offset_mv = "$&offset_mv"
set hysteresis_mv = "$&hysteresis_mv"
set step_mv = "$&step_mv"

* -----------------------------------------------------------------------------
* Decisions at 1 mV of overdrive, kickback
* -----------------------------------------------------------------------------
let plus = ($offset + 1m - $base)/$gain
let minus = ($offset - 1m - $base)/$gain
alterparam ramp = 0
alterparam plus = $&plus
alterparam minus = $&minus
reset
tran 0.01n 13u 0 0.1n
let tclk = 625n
let vdiff = v(vint) - v(vcm)

* The kickback settles within about a nanosecond, as the latch decides, so
* this run takes steps of at most 0.1 ns. With 2 ns steps, one decision in
* twelve at 1 mV came out wrong from the time step alone.
* Strobes 8 to 19 in groups of three: the first changes the decision and
* the other two hold it. The input stands still from the second strobe of a
* group to the third, so their difference is what a decision leaves on VINT.
* The kickback is taken over the second strobe of each group.
let decision_rise = 0
let decision_fall = 0
let rises = 0
let falls = 0
let overdrive_least = 1
let overdrive_most = 0
let kick = 0
let residue = 0
let wrong = 0
let tat = 7.5*tclk + tclk - 20n
meas tran after find v(out) at=$&tat
let last = after gt $half
let n = 8
while n < 20
  let tstrobe = (n + 0.5)*tclk
  let tpre = tstrobe - 2n
  meas tran before find vdiff at=$&tpre
  let group = floor((n - 8)/3)
  let place = n - 8 - 3*group
  let high = (group - 2*floor(group/2)) eq 0
  let tat = tstrobe + tclk - 20n
  meas tran after find v(out) at=$&tat
  let state = after gt $half
  if state ne high
    let wrong = wrong + 1
  end
  if place eq 0
    let overdrive = abs(before - $offset)
    if overdrive lt overdrive_least
      let overdrive_least = overdrive
    end
    if overdrive gt overdrive_most
      let overdrive_most = overdrive
    end
  end
  if state ne last
    let tfrom = tstrobe - 10n
    meas tran t_ck when v(ck)=$half rise=1 td=$&tfrom
    meas tran t_out when v(out)=$half cross=1 td=$&tfrom
    let delay = t_out - t_ck
    if state
      let rises = rises + 1
      if delay gt decision_rise
        let decision_rise = delay
      end
    else
      let falls = falls + 1
      if delay gt decision_fall
        let decision_fall = delay
      end
    end
  end
  let last = state
  if place eq 1
    let tto = tstrobe + 600n
    meas tran kick_max max v(vint) from=$&tstrobe to=$&tto
    meas tran kick_min min v(vint) from=$&tstrobe to=$&tto
    meas tran vint_before find v(vint) at=$&tpre
    if kick_max - vint_before gt kick
      let kick = kick_max - vint_before
    end
    if vint_before - kick_min gt kick
      let kick = vint_before - kick_min
    end
    let tnext = tstrobe + tclk - 2n
    meas tran vint_next find v(vint) at=$&tnext
    if abs(vint_next - vint_before) gt residue
      let residue = abs(vint_next - vint_before)
    end
  end
  let n = n + 1
end

* A run that timed no change of either sign has no decision time.
if (rises eq 0) or (falls eq 0)
  echo "no decision of each sign to time"
  quit 1
end
let decision_ns = 1e9*decision_rise
if decision_fall gt decision_rise
  let decision_ns = 1e9*decision_fall
end
let decision_rise_ns = 1e9*decision_rise
let decision_fall_ns = 1e9*decision_fall
let overdrive_least_mv = 1e3*overdrive_least
let overdrive_most_mv = 1e3*overdrive_most
let kickback_mv = 1e3*kick
let kickback_residue_mv = 1e3*residue
let coarse_mv = 1e3*$coarse

echo "offset_mv = $offset_mv"
echo "hysteresis_mv = $hysteresis_mv"
echo "ramp_step_mv = $step_mv"
echo "coarse_trip_mv = $&coarse_mv"
echo "decision_ns = $&decision_ns"
echo "decision_rise_ns = $&decision_rise_ns"
echo "decision_fall_ns = $&decision_fall_ns"
echo "overdrive_least_mv = $&overdrive_least_mv"
echo "overdrive_most_mv = $&overdrive_most_mv"
echo "wrong_decisions = $&wrong"
echo "rises_timed = $&rises"
echo "falls_timed = $&falls"
echo "kickback_mv = $&kickback_mv"
echo "kickback_residue_mv = $&kickback_residue_mv"
rusage time
.endc
.end
